* pd_current: current into the analog macro's VDD, VREF and bias inputs while parked, clock stopped
* 30 cycles of conversion, then PD high and the clock stopped low two cycles later; averaged over the last 200 ns
* of 700 ns of transient (no latch left metastable). DVDD is not counted. Prints i_pd_ua.
.include ../spice/breve_core.spice

.param fclk=96e6
.param tclk={1/fclk}
.param lsb={vdd/1024}
.param tpd={30*tclk}
.param tstop={700n}

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}
* The bias reference is the accelerator's, not the macro's: its own supply, so its 5 uA is not counted.
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibm pbias vddb vddb sg13_lv_pmos w=4u l=2u
vibias ibm ibias 0

* Clock: 32 cycles, then stopped low.
vclk clks 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk} 32)
xrclk clks clk 0 rppd w=6.6u l=1u
vrst rsts 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
xrrst rsts rst_n 0 rppd w=3.3u l=1u
vpd pds 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})
xrpd pds pd 0 rppd w=3.3u l=1u
vin vins 0 {512.5*lsb}
xrin vins vin 0 rppd w=3.3u l=1u

xdut vin vref vdd 0 dvdd ibias clk pd rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc breve_core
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

* The top plate and REFH float between capacitors while the logic is still unknown (hold): the operating
* point starts them at VCM.
.ic v(xdut.top)={0.4*vdd} v(xdut.refh)={0.4*vdd}
.options xtrtol=7
.tran 100p {tstop}
.control
save v(vdd) i(vvdd) i(vvref) i(vibias)
run
meas tran i_vdd avg i(vvdd) from=500n to=700n
meas tran i_vref avg i(vvref) from=500n to=700n
meas tran i_bias avg i(vibias) from=500n to=700n
let i_pd_ua = 1e6 * (i_bias - i_vdd - i_vref)
print i_pd_ua
.endc
