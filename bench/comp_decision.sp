comp_decision: comparator decision time at 1 mV overdrive, loaded as in the converter
* CLK falling through 50 % to CMP crossing vdd/2, +/-1 mV alternating every cycle, common mode 0.4*vdd, +30, -30 mV.
* INP and INN float on the array's TOP and REFH, as in conversion: each segment of eight cycles samples the common
* mode through the top switch and its twin, then steps the bottom plates; the kickback lands on floating nodes.
* Prints, through meas/comp_decision_post.tcl, t_dec_cm{0,p,m}_{rise,fall}_ns and the worst, t_dec_ns; p_comp_uw;
* and od_cm{0,p,m}_{rise,fall}_mv, the overdrive at the comparator as each scored evaluation starts.

.param tclk = '1/96e6'
.param tseg = '8*tclk'
.param vcm0 = '0.4*vdd'
.param vod = 1m
* TOP's share of a bottom-plate step, comparator in reset: 0.704, from this bench's od figures (signoff sim
* signoff/comp.toml, typ_1v20_27, comparator extracted: 0.9994-1.0005 mV)
.param alpha = 0.704
.param vbs = 'vod/alpha'
* the logic's clock-to-output (spice/breve_core.spice): trial bits and PHI_TOP move this long after CLK rises
.param tq = 0.751n
* top switches open 3 ns into each segment's cycle 0: 2.25 ns closed, 7 R_on*C at slow; the plates move 0.3 ns later
.param toff = 3n

* ---- supplies: the comparator's own (measured), and the bench's (clock buffer, switch driver, load cell) ----
vdd  vdd  0 'vdd'
vddc vddc 0 'vdd'

* ---- clock: pulse source, 100 ps edges, through a kit buffer; falls at tclk/2 + k*tclk ----
vclk clk_src 0 pulse('vdd' 0 'tclk/2' 100p 100p 'tclk/2-100p' 'tclk')
xbclk clkc clk_src vdd 0 sg13g2_buf_4

* ---- VCM: the buffer's 90 pF decap node, three steps; eight cycles a common mode, the last two of each scored ----
vcm  cm 0 pwl(0 'vcm0' '8*tclk+0.3n' 'vcm0' '8*tclk+0.4n' 'vcm0+30m' '16*tclk+0.3n' 'vcm0+30m'
+ '16*tclk+0.4n' 'vcm0-30m')

* ---- PHI_TOP: high from tq to toff in each segment's cycle 0 (and from t = 0), through a kit buffer ----
vphi phi_src 0 pulse('vdd' 0 'toff' 40p 40p 'tseg-toff+tq-40p' 'tseg')
xbphi phi phi_src vdd 0 sg13g2_buf_8     $ as the phase generator's 20 um pull-down: ~0.2 pF in ~50 ps
xwphi phi 0 cparasitic c=20f             $ gate line, as in spice/breve_core.spice

* ---- the bottom plates: every driver in parallel, ~20 ohm to the rails, as one node BT ----
* BT at 0 while TOP samples, then +/-vbs: cycle k even TOP low (INN > INP, CMP = 1), odd TOP high; steps tq after
* CLK rises, 40 ps edges (the bridges'), cycle 0's 0.3 ns after PHI_TOP falls (TGs, then EN_DRV)
vbt bt_src 0 pwl(0 'vbs' 'tq+0.1n' 'vbs' 'tq+0.14n' 0 'toff+0.3n' 0 'toff+0.34n' '-vbs'
+ 'tclk+tq' '-vbs' 'tclk+tq+40p' 'vbs' '2*tclk+tq' 'vbs' '2*tclk+tq+40p' '-vbs'
+ '3*tclk+tq' '-vbs' '3*tclk+tq+40p' 'vbs' '4*tclk+tq' 'vbs' '4*tclk+tq+40p' '-vbs'
+ '5*tclk+tq' '-vbs' '5*tclk+tq+40p' 'vbs' '6*tclk+tq' 'vbs' '6*tclk+tq+40p' '-vbs'
+ '7*tclk+tq' '-vbs' '7*tclk+tq+40p' 'vbs' 'tseg' 'vbs') r=0
xrbt bt_src bt 0 rppd w=16u l=1u         $ 20 ohm: the ten drivers in parallel (design-failures C8)
xwbss bt 0 cparasitic c=495.6f           $ extracted: the bit lines to VSS, all eleven (HB's mirror)

* ---- TOP: cdac_core's array and attenuation, with the extracted wiring ----
* wiring from `signoff extract signoff/cdac_core.toml cdac_core` (commit 230392a, extracted layout)
xctop top bt cap_cmim w=1.2u l=1.2u m=1024   $ the 1024 units of 2.35 fF, 2.41 pF; m: one mismatch draw (the row is nominal)
xwtbp top bt cparasitic c=505.9f             $ extracted: TOP to the bit lines, all eleven
xat1 top 0 cap_cmim w=16u l=20u              $ attenuation, ~483 fF
xat2 top 0 cap_cmim w=16u l=20u
xwtss top 0 cparasitic c=85.7f               $ extracted: TOP to VSS
xwtcm top cm cparasitic c=9.4f               $ extracted: TOP to VCM
xwtph top phi cparasitic c=1.5f              $ extracted: TOP to PHI_TOP
xwtrh top refh cparasitic c=2.2f             $ extracted: TOP to REFH
xmt top phi cm 0 sg13_lv_nmos w=72u l=0.13u ng=24   $ top switch, as in cdac_core: its junction floats on TOP

* ---- REFH: the hold array returned through 20 ohm, its attenuation, the twin switch ----
xchld refh hb cap_cmim w=1.2u l=1.2u m=1024  $ the same 1024 units
xwrhb refh hb cparasitic c=505.9f            $ extracted: REFH to the hold array's bottom plate
xwhb hb 0 cparasitic c=494.7f                $ extracted: the hold array's bottom plate to VSS
xrhb hb 0 0 rppd w=16u l=1u                  $ 20 ohm, as in cdac_core
xar1 refh 0 cap_cmim w=16u l=20u
xar2 refh 0 cap_cmim w=16u l=20u
xwrss refh 0 cparasitic c=85.7f              $ extracted: REFH to VSS
xwrcm refh cm cparasitic c=9.4f              $ extracted: REFH to VCM
xwrph refh phi cparasitic c=1.5f             $ extracted: REFH to PHI_TOP
xmr refh phi cm 0 sg13_lv_nmos w=72u l=0.13u ng=24  $ twin switch, identical

* ---- device under test and its load ----
xcpre top refh actn dp dn vddc 0 comp_pre
xclat clkc vdd 0 dp dn actn cmp vddc 0 comp_latch
xload cmp_buf cmp vdd 0 sg13g2_buf_1     $ the logic's input cell

.csparam vddv = 'vdd'

.control
save v(clkc) v(cmp) i(vddc) v(top) v(refh)
tran 10p 250.5n
let tc = 1/96e6
let vh = vddv/2
* the edges are timed by meas/comp_decision_post.tcl
wrdata comp_decision.dat v(clkc) v(cmp)
let t1 = tc
let t2 = 24*tc
meas tran i_comp avg i(vddc) from=$&t1 to=$&t2
let p_comp_uw = -i_comp*vddv*1e6
echo "p_comp_uw = $&p_comp_uw"
* overdrive as CLK starts to fall in each scored cycle: REFH - TOP in even cycles, TOP - REFH in odd
let vdiff = v(top) - v(refh)
let ta = 6.5*tc
meas tran d6 find vdiff at=$&ta
let ta = 7.5*tc
meas tran d7 find vdiff at=$&ta
let ta = 14.5*tc
meas tran d14 find vdiff at=$&ta
let ta = 15.5*tc
meas tran d15 find vdiff at=$&ta
let ta = 22.5*tc
meas tran d22 find vdiff at=$&ta
let ta = 23.5*tc
meas tran d23 find vdiff at=$&ta
let od = -d6*1e3
echo "od_cm0_rise_mv = $&od"
let od = d7*1e3
echo "od_cm0_fall_mv = $&od"
let od = -d14*1e3
echo "od_cmp_rise_mv = $&od"
let od = d15*1e3
echo "od_cmp_fall_mv = $&od"
let od = -d22*1e3
echo "od_cmm_rise_mv = $&od"
let od = d23*1e3
echo "od_cmm_fall_mv = $&od"
.endc
.end
