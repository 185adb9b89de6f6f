* dac_settling: MSB-cycle settling of the DAC, from EN_DRV rising to the top plate within 0.5 LSB of its final value
* sw_in, cdac_drv, cdac_core (loaded by the comparator in reset) and vcm_buf_core (FB on VCM) as in the converter; the input at code
* 0's centre, so the MSB trial moves TOP the most (~0.54 V). Prints step_mv, alpha and t_settle_ns.
* The blocks other than cdac_core from these files where it alone is a cell (signoff/cdac_core.toml).
.include ../spice/sw_in.spice
.include ../spice/vin_cap.spice
.include ../spice/cdac_drv.spice
.include ../spice/comp_pre.spice
.include ../spice/vcm_buf_core.spice
.param fclk=96e6
.param tclk={1/fclk}
.param lsb={vdd/1024}
.param ttrk={25n}
.param tstop={ttrk+12n}
* largest time step 10 ps: t_settle within 0.3 ps of 5 ps at all three corners (20 ps read 4 ps early at fast), 60% of the CPU (design-failures T2)
.param tmax=10p

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}
* The bias reference is the accelerator's, not the macro's: its own supply, so its 5 uA is not counted.
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibias pbias vddb vddb sg13_lv_pmos w=4u l=2u

* Input at code 0's centre from a 100 ohm source (kit rppd).
vin vins 0 {0.5*lsb}
xrin vins vin 0 rppd w=3.3u l=1u

* TRK and D9 from the logic through the interface buffers; tracking ends at ttrk, D9 = 1 from the same edge.
* The logic's conservative clock-to-Q (0.751 ns, the d_cosim delay in spice/breve_core.spice) is in the sources' delay.
vtrk trks 0 pwl(0 {vdd} {ttrk+0.751n} {vdd} {ttrk+0.791n} 0)
xbtrk trk trks dvdd 0 sg13g2_buf_2
vd9 d9s 0 pwl(0 0 {ttrk+0.751n} 0 {ttrk+0.791n} {vdd})
xbd9 d9 d9s dvdd 0 sg13g2_buf_2
vd0 dlo 0 0
xbdl dl dlo dvdd 0 sg13g2_buf_2

xsw vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk 0 phi_top en_drv vdd 0 sw_in
xvc vin 0 vin_cap                                 $ the input reservoir, 7.5 pF on VIN
xdrv dl dl dl dl dl dl dl dl dl d9 en_drv bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 vref vdd 0 cdac_drv
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top 0 cdac_core
* The comparator's first stage as the array's load, in reset (ACTN high: tail off, DP and DN at VSS).
xcpre top refh vdd dp dn vdd 0 comp_pre
xvcm vref ibias 0 0 vcm vcm vdd 0 vcm_buf_core

* Estimated wire loads, as in spice/breve_core.spice (TOP, REFH and the bit trunks are in cdac_core's extraction).
xwvcm vcm 0 cparasitic c=50f
xwphi phi_top 0 cparasitic c=20f
xwen en_drv 0 cparasitic c=15f

.options xtrtol=7
.tran 5p {tstop} 0 {tmax}
* The times of the run, for the measures of the control section (which can't read .param values).
vpt pttrk 0 {ttrk}
vps ptstop 0 {tstop}

.control
save v(top) v(en_drv) v(trk) v(pttrk) v(ptstop) v(vdd)
run
let t0 = v(pttrk)[0]
let t1 = v(ptstop)[0]
let half = v(vdd)[0] / 2
meas tran t_en when v(en_drv)=$&half rise=1
meas tran v_final find v(top) at=$&t1
meas tran v_start find v(top) at=$&t0
* 0.5 LSB as the top plate sees it: the attenuation alpha of the array follows from the MSB step itself.
let alpha = (v_final - v_start) / (v(vdd)[0] / 2 - 0.5 * v(vdd)[0] / 1024)
let band = 0.5 * alpha * v(vdd)[0] / 1024
let err = abs(v(top) - v_final)
meas tran t_last when err=$&band fall=last
let t_settle_ns = (t_last - t_en) * 1e9
let step_mv = (v_final - v_start) * 1e3
print step_mv
print alpha
print t_settle_ns
.endc
