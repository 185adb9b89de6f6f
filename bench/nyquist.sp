* nyquist: the whole breve-telemetry converter on a full-scale sine near Nyquist, eight conversions
.include ../spice/breve_core.spice

.param fclk=96e6
.param tclk={1/fclk}
* After the four conversions that the logic holds while the VCM boost runs (R11), flagged conversion n samples at
* (52.5 + 12 n) T: conversion 0 is a warm-up at mid-scale, 1..8 take a 3.75 MHz sine (15/32 of the sampling rate)
* at -0.5 dBFS about vdd/2. Its phase steps 168.75 degrees a conversion, so the eight sweep the levels and slopes of
* a quarter period (R37): 78.75, 247.5, 56.25, 225, 33.75, 202.5, 11.25 and 180 degrees, from 0.98 of the amplitude
* at a fifth of the largest slope to mid-scale at the largest. The sine starts at its rising zero crossing 5.6 T
* before conversion 1 samples, while conversion 0 decides its bits.
.param fnyq={15/32*fclk/12}
.param anyq={10**(-0.5/20)*vdd/2}
.param tnyq={(52.5+12-5.6)*tclk}
.param tstop={(52.5+12*8+10.5)*tclk+2n}

* Supplies: VDD, VREF (= VDD, its own pin) and DVDD (logic).
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}

* Bias: a 5 uA reference into a kit PMOS diode, mirrored by a matched kit PMOS into IBIAS (its own supply).
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibias pbias vddb vddb sg13_lv_pmos w=4u l=2u

* Clock: 100 ps edges through 50 ohm (kit rppd); first rising edge at T/2.
vclk clks 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xrclk clks clk 0 rppd w=6.6u l=1u
* Reset released at T, between the first two rising edges; PD low.
vrst rsts 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
xrrst rsts rst_n 0 rppd w=3.3u l=1u
vpd pds 0 0
xrpd pds pd 0 rppd w=3.3u l=1u

* Input: mid-scale, then the sine from tnyq, from a 100 ohm source (kit rppd).
vin vins vsin {vdd/2}
vsin vsin 0 sin(0 {anyq} {fnyq} {tnyq} 0 0)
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

* As bench/staircase.sp: TOP and REFH start at VCM, VCM from its operating point; xtrtol 7; largest step 300 ps.
.ic v(xdut.top)={0.4*vdd} v(xdut.refh)={0.4*vdd}
.options xtrtol=7
.param tmax=300p
.tran 20p {tstop} 0 {tmax}
.control
save v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vin)
+ v(xdut.vcm)
run
wrdata nyquist.dat v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vin) v(xdut.vcm)
.endc
