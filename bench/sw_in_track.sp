* sw_in_track: input switches and phase generator on the real DAC array
* sw_in drives cdac_core; VIN through a 100 ohm rppd, VCM 0.4*vdd through 50 ohm, EN_DRV on 97 fF. Full-scale steps
* up (track 23-43.84 ns) and down (53.84-74.68 ns), a 20 mV/ns ramp 0 -> vdd -> 0 from 88 ns, PD high at 222 ns.
* Prints, in ps: tau_fNN_ps (at NN % of VDD) and tau_samp_fNN_ps (the sampling lag), tau_mid_ps, tau_spread_ps,
* tau_{msb,lsb,src}_mid_ps and the phase gaps t_*_ps; in LSB: track_err_lsb, top_res_lsb, samp_err_lsb (the larger),
* samp_err_up_lsb and samp_err_dn_lsb (after the up and the down step); in V: g_boost_mid_v (g - VIN at mid-rail) and
* pd_h_v; pd_*_mv, i_pd_swin_ua; and dev_volts.dat (every node of sw_in and every device's drain current) for
* meas/dev_volts.tcl.

* cdac_core from its file where sw_in and vin_cap alone are cells (signoff/sw_in.toml); signoff/breve.toml's drawn core
* takes its place there.
.include ../spice/cdac_core.spice
.param s_ramp = 20e6
.param t_up = {vdd/s_ramp}

vdd vdd 0 {vdd}
vsw vdd vdd_sw 0                                   $ ammeter on sw_in's supply
vtrk trk_src 0 pwl(0 0 3n 0 3.1n {vdd} 13n {vdd} 13.1n 0 23n 0 23.1n {vdd} 43.84n {vdd} 43.94n 0
+ 53.84n 0 53.94n {vdd} 74.68n {vdd} 74.78n 0 84.68n 0 84.78n {vdd})
xbtrk trk trk_src vdd 0 sg13g2_buf_1
vpd pd_src 0 pwl(0 0 222n 0 222.1n {vdd})
xbpd pd pd_src vdd 0 sg13g2_buf_1
vin vsrc 0 pwl(0 0 15n 0 15.1n {vdd} 46n {vdd} 46.1n 0 88n 0 {88n+t_up} {vdd} {90n+t_up} {vdd}
+ {90n+2*t_up} 0)
xrin vsrc vin 0 rppd w=4u l=1.27u                 $ 100 ohm source
vvcm vcm_src 0 {0.4*vdd}
xrvcm vcm_src vcm 0 rppd w=8u l=1.27u              $ 50 ohm: the VCM buffer's output
xcen en_drv 0 cap_cmim w=8u l=8u                   $ 97 fF: ten driver enables

xsw vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk pd phi_top en_drv vdd_sw 0 sw_in
xvc vin 0 vin_cap                                 $ the input reservoir, 7.5 pF on VIN
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top 0 cdac_core
* A second array, its top switch off, measures the array's attenuation alpha = dTOP/dBP (cdac_core's attenuation
* capacitor and the switch's junction): its bottom plates step by 0.1 V at 200 ns.
vba ba 0 pwl(0 0 200n 0 200.1n 0.1)
xdaca ba ba ba ba ba ba ba ba ba ba ba topa refha vcm 0 0 cdac_core

.csparam vddc = {vdd}
.csparam tup = {t_up}
* largest time step 300 ps: the same figures as 20 ps within 0.3 ps and 0.002 LSB, a third of the CPU (design-failures T2)
.param tmax = 300p
.csparam tmaxc = {tmax}

* The top plate and REFH float between capacitors at the start (hold): the operating point starts them at VCM.
.ic v(top)={0.4*vdd} v(refh)={0.4*vdd} v(topa)={0.4*vdd} v(refha)={0.4*vdd}
.control
save v(topa) v(xdac.hb) v(vsrc) v(vin) v(top) v(refh) v(trk) v(pd) v(phi_top) v(en_drv) v(xsw.g) v(xsw.h) i(vsw)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10) v(vdd_sw)
* sw_in's devices and inner nodes as this run has them (the schematic's, or the extracted layout's fingers, which
* the extraction renumbers): swn, swp and swnodes from the netlist, by meas/sw_devices.tcl
shell tclsh $ROOT/meas/sw_devices.tcl sw_in sw_devices.cir
source sw_devices.cir
* its inner nodes, saved here, written for meas/dev_volts.tcl after the run
foreach n $swnodes
  save v(xsw.$n)
end
* every device's (or finger's) drain current, the PSP's ids, for the conducting VDS (R16)
set idn = .nsg13_lv_nmos[ids]
set idp = .nsg13_lv_pmos[ids]
foreach d $swn
  save @n.xsw.$d$idn
end
foreach d $swp
  save @n.xsw.$d$idp
end
tran 20p 255n 0 $&tmaxc

* --- every node of sw_in, for the device voltages (meas/dev_volts.tcl)
set dvnames = ( )
foreach n $swnodes
  let n_$n = v(xsw.$n)
  set dvnames = ( $dvnames n_$n )
end
let p_vin = v(vin)
let p_trk = v(trk)
let p_pd = v(pd)
let p_phi_top = v(phi_top)
let p_en_drv = v(en_drv)
let p_vdd = v(vdd_sw)
let p_vss = 0*v(vin)
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let p_bp$k = v(bp$k)
end
set inames = ( )
foreach d $swn
  let i_$d = @n.xsw.$d$idn
  set inames = ( $inames i_$d )
end
foreach d $swp
  let i_$d = @n.xsw.$d$idp
  set inames = ( $inames i_$d )
end
set wr_vecnames
set wr_singlescale
wrdata dev_volts.dat $dvnames
+ p_vin p_trk p_pd p_phi_top p_en_drv p_vdd p_vss p_bp0 p_bp1 p_bp2 p_bp3 p_bp4 p_bp5 p_bp6 p_bp7 p_bp8 p_bp9 p_bp10 $inames
unset wr_vecnames
unset wr_singlescale
let half = vddc/2
let lsb = vddc/1024
let bpw = (512*v(bp9)+256*v(bp8)+128*v(bp7)+64*v(bp6)+32*v(bp5)+16*v(bp4)+8*v(bp3)+4*v(bp2)+2*v(bp1)+v(bp0)+v(bp10))/1024
let dtr = v(top)-v(refh)
meas tran ta0 find v(topa) at=199n
meas tran ta1 find v(topa) at=210n
let alpha = (ta1 - ta0)/0.1

* --- tracking error after the full-scale steps: when the TRK source starts to fall, 20.84 ns after it rose
*     and before any edge of the track end reaches the array; the whole sampled error at PHI_TOP falling through
*     0.05*vdd (top and twin switches off, TGs not yet moving), from the charge kept on TOP
let v05 = 0.05*vddc
let err_max = 0
let res_max = 0
let smp_max = 0
let smp_dir = vector(2)
let kd = 0
foreach tdv 43.84e-9 74.68e-9
  let tb = $tdv
  meas tran bwb find bpw at=$&tb
  meas tran vsb find v(vsrc) at=$&tb
  meas tran dtb find dtr at=$&tb
  meas tran ts when v(phi_top)=$&v05 fall=1 td=$&tb
  meas tran bws find bpw at=$&ts
  meas tran vss find v(vsrc) at=$&ts
  meas tran tps find v(top) at=$&ts
  meas tran rhs find v(refh) at=$&ts
  meas tran hbs find v(xdac.hb) at=$&ts
  let e1 = (bwb - vsb)/lsb
  let e2 = dtb/lsb
  let e3 = ((bws - vss) - (tps - rhs)/alpha - hbs)/lsb
  if abs(e1) > abs(err_max)
    let err_max = e1
  end
  if abs(e2) > abs(res_max)
    let res_max = e2
  end
  if abs(e3) > abs(smp_max)
    let smp_max = e3
  end
  let smp_dir[kd] = e3
  let kd = kd + 1
end
let track_err_lsb = err_max
let top_res_lsb = res_max
let samp_err_lsb = smp_max
* each step alone, for the model's sampling error by step direction (R19): 0 -> VDD, then VDD -> 0
let samp_err_up_lsb = smp_dir[0]
let samp_err_dn_lsb = smp_dir[1]
print track_err_lsb top_res_lsb samp_err_lsb samp_err_up_lsb samp_err_dn_lsb alpha

* --- track end: PHI_TOP to g (the TG opens with its NMOS), TG gates to EN_DRV, TRK to EN_DRV; worst of the two
let g1 = 1
let g2 = 1
foreach tdv 43e-9 74e-9
  meas tran tk when v(trk)=$&half fall=1 td=$tdv
  meas tran tp when v(phi_top)=$&half fall=1 td=$tdv
  meas tran tg when v(xsw.g)=$&half fall=1 td=$tdv
  meas tran th when v(xsw.h)=$&half rise=1 td=$tdv
  meas tran te when v(en_drv)=$&half rise=1 td=$tdv
  let tlast = tg
  if th > tg
    let tlast = th
  end
  let a1 = (tg - tp)*1e12
  let a4 = (th - tp)*1e12
  let a2 = (te - tlast)*1e12
  let a3 = (te - tk)*1e12
  if $&g1 > 0
    let t_top_to_tg_ps = a1
    let t_top_to_pgate_ps = a4
    let t_tg_to_drv_ps = a2
    let t_trk_to_drv_ps = a3
    let g1 = 0
  else
    if a1 < t_top_to_tg_ps
      let t_top_to_tg_ps = a1
    end
    if a4 < t_top_to_pgate_ps
      let t_top_to_pgate_ps = a4
    end
    if a2 < t_tg_to_drv_ps
      let t_tg_to_drv_ps = a2
    end
    if a3 > t_trk_to_drv_ps
      let t_trk_to_drv_ps = a3
    end
  end
end
print t_top_to_tg_ps t_top_to_pgate_ps t_tg_to_drv_ps t_trk_to_drv_ps

* --- track start: EN_DRV falls, PHI_TOP rises, the TGs close (the worst of the two)
foreach tdv 22.9e-9 53.7e-9
  meas tran tk when v(trk)=$&half rise=1 td=$tdv
  meas tran te when v(en_drv)=$&half fall=1 td=$tdv
  meas tran tp when v(phi_top)=$&half rise=1 td=$tdv
  meas tran tg when v(xsw.g)=$&half rise=1 td=$tdv
  meas tran th when v(xsw.h)=$&half fall=1 td=$tdv
  let tfirst = tg
  if th < tg
    let tfirst = th
  end
  let b1 = (tp - te)*1e12
  let b2 = (tfirst - tp)*1e12
  if $&g2 > 0
    let t_drv_to_top_ps = b1
    let t_top_to_tgon_ps = b2
    let g2 = 0
  else
    if b1 < t_drv_to_top_ps
      let t_drv_to_top_ps = b1
    end
    if b2 < t_top_to_tgon_ps
      let t_top_to_tgon_ps = b2
    end
  end
end
print t_drv_to_top_ps t_top_to_tgon_ps

* --- tracking time constant against level, from the ramps (up from 88 ns, down from 90 ns + t_up): in a steady
*     ramp the bottom plates lag the pin by R_i*C_i*S, so the charge-weighted lag over the pin's slope at that instant
*     is the array's sum(C_i*R_i*C_i)/Ctot; mean of the up and down ramps, so a static offset cancels. Levels are
*     fractions of VDD, VSS to VREF at every corner (R19): 2 % and 98 % are the nearest to the rails that the pin
*     crosses on a steady ramp while the source stays within 0..VREF (it lags the source by about 1 ns).
let tdn = 89e-9 + tup
let tmax = 0
let tmin = 1e9
let kk = 0
let dvin = deriv(v(vin))
compose fr values 0.02 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.98 0.5
* The sampling lag tau_samp_fNN_ps, for the model: the same from the value that opening the top switch would keep,
* bpw - (TOP - REFH)/alpha - hb, so the tracking current's drop across the top switch counts too (R19).
let vsmp = bpw - (v(top) - v(refh))/alpha - v(xdac.hb)
foreach nm f02_ps f10_ps f20_ps f30_ps f40_ps f50_ps f60_ps f70_ps f80_ps f90_ps f98_ps half_ps
  let lv = fr[kk]*vddc
  let kk = kk + 1
  meas tran tu when v(vin)=$&lv rise=1 td=88e-9
  meas tran bu find bpw at=$&tu
  meas tran qu find vsmp at=$&tu
  meas tran su find dvin at=$&tu
  meas tran td when v(vin)=$&lv fall=1 td=$&tdn
  meas tran bd find bpw at=$&td
  meas tran qd find vsmp at=$&td
  meas tran sdn find dvin at=$&td
  let sd = -sdn
  let tau = 0.5*((lv - bu)/su + (bd - lv)/sd)*1e12
  let taus = 0.5*((lv - qu)/su + (qd - lv)/sd)*1e12
  if tau > tmax
    let tmax = tau
  end
  if tau < tmin
    let tmin = tau
  end
  echo "tau_$nm = $&tau"
  echo "tau_samp_$nm = $&taus"
end
* the last pass was vdd/2: bits 9 and 0 alone, and the lag behind the source instead of the pin
let tau_mid_ps = tau
meas tran b9u find v(bp9) at=$&tu
meas tran b9d find v(bp9) at=$&td
meas tran b0u find v(bp0) at=$&tu
meas tran b0d find v(bp0) at=$&td
meas tran vsu find v(vsrc) at=$&tu
meas tran vsd find v(vsrc) at=$&td
let tau_msb_mid_ps = 0.5*((lv - b9u)/su + (b9d - lv)/sd)*1e12
let tau_lsb_mid_ps = 0.5*((lv - b0u)/su + (b0d - lv)/sd)*1e12
let tau_src_mid_ps = 0.5*((vsu - bu)/su + (bd - vsd)/sd)*1e12
let tau_up_mid_ps = (lv - bu)/su*1e12
let tau_dn_mid_ps = (bd - lv)/sd*1e12
print tau_mid_ps tau_msb_mid_ps tau_lsb_mid_ps tau_src_mid_ps tau_up_mid_ps tau_dn_mid_ps
* the boost that the g line's capacitance leaves: g - VIN at mid-rail, mean of the two ramps
meas tran gmu find v(xsw.g) at=$&tu
meas tran gmd find v(xsw.g) at=$&td
let g_boost_mid_v = 0.5*(gmu + gmd) - lv
print g_boost_mid_v
let tau_spread_ps = tmax - tmin
print tau_spread_ps

* --- power-down: parked levels and supply current
meas tran pphi find v(phi_top) at=245n
meas tran pg find v(xsw.g) at=245n
meas tran ph find v(xsw.h) at=245n
meas tran pen find v(en_drv) at=245n
let pd_phi_top_mv = pphi*1e3
let pd_g_mv = pg*1e3
let pd_en_drv_mv = pen*1e3
let pd_h_v = ph
print pd_phi_top_mv pd_g_mv pd_en_drv_mv pd_h_v
meas tran ipd avg i(vsw) from=245n to=255n
let i_pd_swin_ua = abs(ipd)*1e6
print i_pd_swin_ua
.endc
.end
