* staircase: the whole breve-telemetry converter on a six-level staircase
* After the four conversions that the logic holds while the VCM boost runs (R11), one warm-up conversion at the
* last level, then two at each of six code centres; VCM preset. Prints p_active_mw (mW); meas/staircase_post.tcl
* reads staircase.dat and prints each code, its error and err_max_lsb.
.include ../spice/breve_core.spice

.param fclk=96e6
.param tclk={1/fclk}
.param lsb={vdd/1024}
* Levels: codes, equal to meas/levels.tcl
.param c1=6 c2=1019 c3=513 c4=423 c5=682 c6=194
* Flagged conversion n samples at (52.5 + 12 n) T, after the four held ones; the level for conversions 2k-1
* and 2k is set 3 ns after conversion 2k-2 has sampled, so each new level is tracked from the previous
* conversion's DAC state.
.param ts1={(52.5+24*0)*tclk+3n} ts2={(52.5+24*1)*tclk+3n} ts3={(52.5+24*2)*tclk+3n}
.param ts4={(52.5+24*3)*tclk+3n} ts5={(52.5+24*4)*tclk+3n} ts6={(52.5+24*5)*tclk+3n}
.param tstop={207*tclk+2n}

* Supplies: VDD, VREF (= VDD, its own pin) and DVDD (logic), each its own source so each current is measured.
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}

* Bias: a 5 uA reference into a kit PMOS diode, mirrored by a matched kit PMOS into IBIAS.
* The bias reference is the accelerator's, not the macro's: its own supply, so its 5 uA is not counted.
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibm pbias vddb vddb sg13_lv_pmos w=4u l=2u
vibias ibm ibias 0

* Clock: 100 ps edges through 50 ohm (kit rppd); first rising edge at T/2.
vclk clks 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xrclk clks clk 0 rppd w=6.6u l=1u
* Reset released at T, between the first two rising edges; PD low.
vrst rsts 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
xrrst rsts rst_n 0 rppd w=3.3u l=1u
vpd pds 0 0
xrpd pds pd 0 rppd w=3.3u l=1u

* Input: the staircase from a 100 ohm source (kit rppd), 1 ns steps.
vin vins 0 pwl(0 {(c6+0.5)*lsb}
+ {ts1} {(c6+0.5)*lsb} {ts1+1n} {(c1+0.5)*lsb}
+ {ts2} {(c1+0.5)*lsb} {ts2+1n} {(c2+0.5)*lsb}
+ {ts3} {(c2+0.5)*lsb} {ts3+1n} {(c3+0.5)*lsb}
+ {ts4} {(c3+0.5)*lsb} {ts4+1n} {(c4+0.5)*lsb}
+ {ts5} {(c4+0.5)*lsb} {ts5+1n} {(c5+0.5)*lsb}
+ {ts6} {(c5+0.5)*lsb} {ts6+1n} {(c6+0.5)*lsb})
xrin vins vin 0 rppd w=3.3u l=1u

xdut vin vref vdd 0 dvdd ibias clk pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc breve_core

* Each DOUT pin and EOC carries the wire to the accelerator's logic.
xwq0 dout0 0 cparasitic c=10f
xwq1 dout1 0 cparasitic c=10f
xwq2 dout2 0 cparasitic c=10f
xwq3 dout3 0 cparasitic c=10f
xwq4 dout4 0 cparasitic c=10f
xwq5 dout5 0 cparasitic c=10f
xwq6 dout6 0 cparasitic c=10f
xwq7 dout7 0 cparasitic c=10f
xwq8 dout8 0 cparasitic c=10f
xwq9 dout9 0 cparasitic c=10f
xwqe eoc 0 cparasitic c=10f

* Active analog power: VDD, VREF and the bias input, over seven whole conversions after the boost
* (flagged conversions 5..11, from the sampling edge of conversion 5), at 8 MS/s and 1.2 V at typical.
* The clock period as a node, for the measures of the control section (which can't read .param values).
vptclk ptclk 0 {tclk}

* XSPICE devices make ngspice cut trtol to 1; the logic's events are exact, so the default of 7 serves.
* The top plate and REFH float between capacitors while the logic is still unknown (hold): the operating
* point starts them at VCM. VCM itself starts from its operating point (preset).
.ic v(xdut.top)={0.4*vdd} v(xdut.refh)={0.4*vdd}
.options xtrtol=7
* Largest time step 300 ps: with none, ngspice never stepped over .tran's first argument (20 ps); the same codes
* at every corner with 300 ps, at 45% of the CPU (design-failures T1).
.param tmax=300p
.tran 20p {tstop} 0 {tmax}
.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(eoc) v(vin)
+ v(xdut.vcm) v(xdut.top) v(xdut.refh) v(clk) v(ptclk) i(vvdd) i(vvref) i(vibias)
run
let tp1 = (52.5 + 12 * 5) * v(ptclk)[0]
let tp2 = (52.5 + 12 * 12) * v(ptclk)[0]
meas tran i_vdd avg i(vvdd) from=$&tp1 to=$&tp2
meas tran i_vref avg i(vvref) from=$&tp1 to=$&tp2
meas tran i_bias avg i(vibias) from=$&tp1 to=$&tp2
let p_active_mw = 1e3 * v(vdd)[0] * (i_bias - i_vdd - i_vref)
print p_active_mw
wrdata staircase.dat v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vin) v(xdut.vcm)
.endc
