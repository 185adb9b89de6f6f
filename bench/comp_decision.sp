comp_decision: comparator decision time at 1 mV overdrive, loaded as in the converter
* CLK falling through 50 % to CMP crossing vdd/2, +/-1 mV alternating every cycle, common mode 0.4*vdd, +30, -30 mV.
* Prints, through meas/comp_decision_post.tcl, t_dec_cm{0,p,m}_{rise,fall}_ns and the worst, t_dec_ns; and p_comp_uw.

.param tclk = '1/96e6'
.param vcm0 = '0.4*vdd'
.param vod = 1m

* ---- supplies: the comparator's own (measured), and the bench's (clock buffer, load cell) ----
vdd  vdd  0 'vdd'
vddc vddc 0 'vdd'

* ---- clock: pulse source, 100 ps edges, through a kit buffer; falls at tclk/2 + k*tclk ----
vclk clk_src 0 pulse('vdd' 0 'tclk/2' 100p 100p 'tclk/2-100p' 'tclk')
xbclk clkc clk_src vdd 0 sg13g2_buf_4

* ---- inputs: common mode (three steps) + differential square wave, through kit resistors onto the caps ----
* cycle k even: INN > INP (CMP = 1), odd: INN < INP; inputs change 0.3 ns after CLK rises, RC 0.8 ns;
* eight cycles a common mode, the last two of each scored
vcm  cm 0 pwl(0 'vcm0' '8*tclk+0.3n' 'vcm0' '8*tclk+0.4n' 'vcm0+30m' '16*tclk+0.3n' 'vcm0+30m'
+ '16*tclk+0.4n' 'vcm0-30m')
vdp  srcp cm pulse('-vod/2' 'vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
vdn  srcn cm pulse('vod/2' '-vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
xrp  srcp inp 0 rppd w=1u l=1u           $ ~330 ohm
xrn  srcn inn 0 rppd w=1u l=1u
xctop inp 0 cap_cmim w=40u l=40u         $ 2.4 pF: the top plate
xchld inn 0 cap_cmim w=40u l=40u         $ 2.4 pF: the hold capacitor

* ---- device under test and its load ----
xcpre inp inn actn dp dn vddc 0 comp_pre
xclat clkc vdd 0 dp dn actn cmp vddc 0 comp_latch
xload cmp_buf cmp vdd 0 sg13g2_buf_1     $ the logic's input cell

.csparam vddv = 'vdd'

.control
save v(clkc) v(cmp) i(vddc)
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
.endc
.end
