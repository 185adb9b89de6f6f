* source_impedance: the largest source resistance that VIN tolerates, on the input switches and the real DAC array
* sw_in on cdac_core as in sw_in_track; VIN from a source through a kit rppd of rsrc ohm at typical, 0.1 pF of route.
* Prints, in LSB after 2T of tracking: err_up_lsb, err_dn_lsb and track_err_lsb (the larger) for steps at track
* start, kick_up_lsb, kick_dn_lsb and kick_err_lsb for steps at the sampling edge; i_pin_lo_ua, i_pin_hi_ua (out of
* VIN at the tracks' end); from the ramp tau_total_ps, tau_array_ps (from the pin), c_vin_pf; r_src_ohm.

.param rsrc = 100
.param tclk = {1/96e6}
.param wsrc = 4u
* rppd: 260 ohm a square at typical on w + 6 nm, and a head of 35 ohm.um at each end (the kit's resistors_mod.lib)
.param lsrc = {(rsrc - 2*35e-6/wsrc)*(wsrc + 6n)/260}
* time line, T = 1/96 MHz: ta, td: TRK rises as the source steps (up, down); tb, tc: the source stepped 1 ns after
* the last track (down, up), in the hold; te: a long track, the ramp 0 -> vdd -> 0 from tr0, each half in t_half
.param ta = 13n
.param tb = {ta + 12*tclk}
.param tc = {tb + 12*tclk}
.param td = {tc + 2*tclk + 3n}
.param te = {td + 2*tclk + 2n}
.param tr0 = {te + 1n}
.param t_half = {max(30n, 7*11p*rsrc)}
.param tstop = {tr0 + 1.9*t_half + 0.2n}

vdd vdd 0 {vdd}
vtrk trk_src 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0
+ {ta} 0 {ta+0.1n} {vdd} {ta+2*tclk} {vdd} {ta+2*tclk+0.1n} 0
+ {tb} 0 {tb+0.1n} {vdd} {tb+2*tclk} {vdd} {tb+2*tclk+0.1n} 0
+ {tc} 0 {tc+0.1n} {vdd} {tc+2*tclk} {vdd} {tc+2*tclk+0.1n} 0
+ {td} 0 {td+0.1n} {vdd} {td+2*tclk} {vdd} {td+2*tclk+0.1n} 0
+ {te} 0 {te+0.1n} {vdd})
xbtrk trk trk_src vdd 0 sg13g2_buf_1
vpd pd_src 0 0
xbpd pd pd_src vdd 0 sg13g2_buf_1
vin vsrc 0 pwl(0 0 {ta} 0 {ta+0.1n} {vdd} {ta+2*tclk+1n} {vdd} {ta+2*tclk+1.1n} 0
+ {tb+2*tclk+1n} 0 {tb+2*tclk+1.1n} {vdd} {td} {vdd} {td+0.1n} 0
+ {tr0} 0 {tr0+t_half} {vdd} {tr0+2*t_half} 0)
xrin vsrc vin 0 rppd w={wsrc} l={lsrc}             $ the source: rsrc at typical
xwin vin 0 cparasitic c=100f                        $ ~1 mm route to the macro pin
vvcm vcm_src 0 {0.4*vdd}
xrvcm vcm_src vcm 0 rppd w=8u l=1.27u              $ 50 ohm: the VCM buffer's output
xcen en_drv 0 cap_cmim w=8u l=8u                   $ 97 fF: ten driver enables
* a copy of the source resistor, for its value at this corner
vrm rm_src 0 0.1
xrm rm_src 0 0 rppd w={wsrc} l={lsrc}

xsw vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk pd phi_top en_drv vdd 0 sw_in
xvc vin 0 vin_cap                                 $ the input reservoir, 7.5 pF on VIN
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top 0 cdac_core

.csparam vddc = {vdd}
.csparam tac = {ta}
.csparam tbc = {tb}
.csparam tcc = {tc}
.csparam tdc = {td}
.csparam ttrk = {2*tclk}
.csparam tr0c = {tr0}
.csparam thalf = {t_half}
.csparam tstopc = {tstop}

* The top plate and REFH float between capacitors at the start (hold): the operating point starts them at VCM;
* the bottom plates start at VIN = 0, as after a conversion of code 0.
.ic v(top)={0.4*vdd} v(refh)={0.4*vdd} v(bp0)=0 v(bp1)=0 v(bp2)=0 v(bp3)=0 v(bp4)=0 v(bp5)=0 v(bp6)=0
+ v(bp7)=0 v(bp8)=0 v(bp9)=0 v(bp10)=0
.control
save v(vsrc) v(vin) i(vin) i(vrm) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10)
* 20 ps output step; steps up to 100 ps where nothing moves (the truncation error sets them at every edge)
tran 20p $&tstopc 0 100p
let lsb = vddc/1024
let bpw = (512*v(bp9)+256*v(bp8)+128*v(bp7)+64*v(bp6)+32*v(bp5)+16*v(bp4)+8*v(bp3)+4*v(bp2)+2*v(bp1)+v(bp0)+v(bp10))/1024

* --- tracking error 2T after each full-scale step: at track start (ta, td) and at the sampling edge (tb, tc)
let k = 0
foreach tdv $&tac $&tbc $&tcc $&tdc
  let tt = $tdv + ttrk
  meas tran bwx find bpw at=$&tt
  meas tran vsx find v(vsrc) at=$&tt
  meas tran ix find i(vin) at=$&tt
  let ex = (bwx - vsx)/lsb
  if k = 0
    let err_up_lsb = ex
    let i_pin_hi_ua = ix*1e6
  end
  if k = 1
    let kick_dn_lsb = ex
  end
  if k = 2
    let kick_up_lsb = ex
  end
  if k = 3
    let err_dn_lsb = ex
    let i_pin_lo_ua = ix*1e6
  end
  let k = k + 1
end
let track_err_lsb = err_up_lsb
if abs(err_dn_lsb) > abs(err_up_lsb)
  let track_err_lsb = err_dn_lsb
end
let kick_err_lsb = kick_up_lsb
if abs(kick_dn_lsb) > abs(kick_up_lsb)
  let kick_err_lsb = kick_dn_lsb
end
print err_up_lsb err_dn_lsb track_err_lsb kick_up_lsb kick_dn_lsb kick_err_lsb
print i_pin_lo_ua i_pin_hi_ua

* --- time constants and the pin's capacitance, from the ramp
let slope = vddc/thalf
let tm1 = tr0c + 0.9*thalf
let tm2 = tr0c + 1.9*thalf
meas tran bu find bpw at=$&tm1
meas tran su find v(vsrc) at=$&tm1
meas tran pu find v(vin) at=$&tm1
meas tran iu find i(vin) at=$&tm1
meas tran bd find bpw at=$&tm2
meas tran sd find v(vsrc) at=$&tm2
meas tran pdn find v(vin) at=$&tm2
meas tran idn find i(vin) at=$&tm2
let tau_total_ps = 0.5*((su - bu) + (bd - sd))/slope*1e12
let tau_array_ps = 0.5*((pu - bu) + (bd - pdn))/slope*1e12
let c_vin_pf = 0.5*(abs(iu) + abs(idn))/slope*1e12
meas tran irm find i(vrm) at=$&tm1
let r_src_ohm = 0.1/abs(irm)
print tau_total_ps tau_array_ps c_vin_pf r_src_ohm
.endc
.end
