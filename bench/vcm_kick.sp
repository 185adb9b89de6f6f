* vcm_kick: VCM at the sampling instant under a full-scale alternating input (design review R3)
* The analog part as in dac_settling; TRK and D from sources through kit buffers, 0.751 ns late: the MSB trial in
* cycle 2, then the final code at once (VCM sees the plates' charge at track start alone). The input alternates codes
* 20 and 1003, ten conversions. Prints, at conversions 2..9, vcm_err_mv_cN (mV) and vcm_slope_mv_ns_cN (mV/ns, over
* 1 ns ending 0.2 ns before the instant), and the worst: vcm_err_mv, vcm_slope_mv_ns, vcm_kick_mv.
.param fclk=96e6
.param tclk={1/fclk}
.param lsb={vdd/1024}
.param tcq=0.751n
.param tedge=40p
.param tstop={(12*9+3)*tclk}
* largest time step 1 ns: the same VCM errors and slopes as 100 ps within 0.01 mV, half the CPU (design-failures T2)
.param tmax=1n

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}
* The bias reference is the accelerator's, not the macro's: its own supply, so its 5 uA is not counted.
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibias pbias vddb vddb sg13_lv_pmos w=4u l=2u

* Input: code 20's centre in even conversions, code 1003's in odd ones, 1 ns edges, ~3 ns after each sampling edge.
vin vins 0 pulse({20.5*lsb} {1003.5*lsb} {2*tclk+4n} 1n 1n {12*tclk-1n} {24*tclk})
xrin vins vin 0 rppd w=3.3u l=1u

* TRK: high in cycles 0-1 of every conversion (the run starts tracking, so the operating point is defined).
vtrk trks 0 pulse({vdd} 0 {2*tclk+tcq} {tedge} {tedge} {10*tclk-tedge} {12*tclk})
xbtrk trk trks dvdd 0 sg13g2_buf_2

* D, a period of two conversions (24 T). The run starts as if a conversion of code 1003 had just ended.
* code 20 = 00_0001_0100, code 1003 = 11_1110_1011; MSB trial 10_0000_0000 in cycle 2 of both.
* D9: 1 (trial) in cycle 2 of an even conversion, 0 from its cycle 3 to cycle 2 of the odd one, then 1 on.
vd9 d9s 0 pulse({vdd} 0 {3*tclk+tcq} {tedge} {tedge} {11*tclk-tedge} {24*tclk})
* D8 D7 D6 D5 D3 D1 D0 (set in 1003 only): 0 from cycle 2 of an even conversion to cycle 3 of the odd one.
vdh dhs 0 pulse({vdd} 0 {2*tclk+tcq} {tedge} {tedge} {13*tclk-tedge} {24*tclk})
* D4 D2 (set in 20 only): 1 from cycle 3 of an even conversion to cycle 2 of the odd one.
vdl dls 0 pulse(0 {vdd} {3*tclk+tcq} {tedge} {tedge} {11*tclk-tedge} {24*tclk})
* One kit buffer a bit, as in breve_core.
xbd9 d9 d9s dvdd 0 sg13g2_buf_2
xbd8 d8 dhs dvdd 0 sg13g2_buf_2
xbd7 d7 dhs dvdd 0 sg13g2_buf_2
xbd6 d6 dhs dvdd 0 sg13g2_buf_2
xbd5 d5 dhs dvdd 0 sg13g2_buf_2
xbd4 d4 dls dvdd 0 sg13g2_buf_2
xbd3 d3 dhs dvdd 0 sg13g2_buf_2
xbd2 d2 dls dvdd 0 sg13g2_buf_2
xbd1 d1 dhs dvdd 0 sg13g2_buf_2
xbd0 d0 dhs dvdd 0 sg13g2_buf_2

xsw vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk 0 phi_top en_drv vdd 0 sw_in
xvc vin 0 vin_cap                                 $ the input reservoir, 7.5 pF on VIN
xdrv d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 en_drv bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 vref vdd 0 cdac_drv
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top 0 cdac_core
* The comparator's first stage as the array's load, in reset (ACTN high: tail off, DP and DN at VSS).
xcpre top refh vdd dp dn vdd 0 comp_pre
xvcm vref ibias 0 0 vcm vcm vdd 0 vcm_buf_core

* Estimated wire loads, as in spice/breve_core.spice (TOP, REFH and the bit trunks are in cdac_core's extraction).
xwvcm vcm 0 cparasitic c=50f
xwphi phi_top 0 cparasitic c=20f
xwen en_drv 0 cparasitic c=15f

.options xtrtol=7
.tran 100p {tstop} 0 {tmax}
* The clock period as a node, for the measures of the control section (which can't read .param values).
vptclk ptclk 0 {tclk}

.control
save v(vcm) v(phi_top) v(top) v(refh) v(vdd) v(vin) v(en_drv) v(ptclk)
run
let half = v(vdd)[0] / 2
let vnom = 0.4 * v(vdd)[0]
let err_w = 0
let slope_w = 0
let kick_w = 0
let n = 2
while n <= 9
  let k = n + 1
  meas tran ts when v(phi_top)=$&half fall=$&k
  let ta = ts - 1.2n
  let tb = ts - 0.2n
  meas tran v_ts find v(vcm) at=$&ts
  meas tran v_a find v(vcm) at=$&ta
  meas tran v_b find v(vcm) at=$&tb
  let tc0 = ts - 12 * v(ptclk)[0]
  meas tran v_hi max v(vcm) from=$&tc0 to=$&ts
  meas tran v_lo min v(vcm) from=$&tc0 to=$&ts
  let e = (v_ts - vnom) * 1e3
  let s = (v_b - v_a) * 1e3
  let kk = max(abs(v_hi - vnom), abs(v_lo - vnom)) * 1e3
  echo "vcm_err_mv_c$&n = $&e"
  echo "vcm_slope_mv_ns_c$&n = $&s"
  if abs(e) > abs(err_w)
    let err_w = e
  end
  if abs(s) > abs(slope_w)
    let slope_w = s
  end
  if kk > kick_w
    let kick_w = kk
  end
  let n = n + 1
end
let vcm_err_mv = err_w
let vcm_slope_mv_ns = slope_w
let vcm_kick_mv = kick_w
print vcm_err_mv
print vcm_slope_mv_ns
print vcm_kick_mv
.endc
