* wake: power-down release of the whole breve-telemetry converter and its first conversions
* Parked with VCM at 0 V and the clock running; PD released at trel; the input at code `code`'s centre (1023: the MSB
* trial takes TOP lowest). meas/wake_post.tcl scores every word EOC flags: t_wake_ns and bad_words (> 2 LSB off);
* the deck prints VCM at each sampling instant and TOP's lowest point in each MSB cycle.
.include ../spice/breve_core.spice

.param fclk=96e6
.param tclk={1/fclk}
.param lsb={vdd/1024}
.param code=1023
* PD released at 4.25 T (between clock edges); eight conversions follow (the logic flags the last four).
.param trel={4.25*tclk}
.param tstop={trel+(3+12*8)*tclk+2n}
* The clock period as a node, for the measures of the control section (which can't read .param values).
vptclk ptclk 0 {tclk}

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vdvdd dvdd 0 {vdd}
* The bias reference is the accelerator's, not the macro's: its own supply, so its 5 uA is not counted.
vvddb vddb 0 {vdd}
iref pbias 0 5u
xmbd pbias pbias vddb vddb sg13_lv_pmos w=4u l=2u
xmbm ibias pbias vddb vddb sg13_lv_pmos w=4u l=2u

vclk clks 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xrclk clks clk 0 rppd w=6.6u l=1u
* Reset released at T; PD released at trel.
vrst rsts 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
xrrst rsts rst_n 0 rppd w=3.3u l=1u
vpd pds 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
xrpd pds pd 0 rppd w=3.3u l=1u
vin vins 0 {(code+0.5)*lsb}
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

* VCM discharged while parked.
.ic v(xdut.vcm)=0

* The top plate and REFH float between capacitors while the logic is still unknown (hold): the operating
* point starts them at VCM.
.ic v(xdut.top)={0.4*vdd} v(xdut.refh)={0.4*vdd}
.options xtrtol=7
* Largest time step 300 ps: with none, ngspice never stepped over .tran's first argument (20 ps); the same codes
* at every corner with 300 ps, at 45% of the CPU (design-failures T1).
.param tmax=300p
.tran 20p {tstop} 0 {tmax}
.control
save v(vdd) v(pd) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.vcm) v(xdut.trk) v(xdut.top) v(ptclk)
run
wrdata wake.dat v(pd) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vcm)
* Each conversion after release: sampling instant (TRK falling; TRK stays high while parked), VCM there, and
* TOP's lowest point over the MSB cycle that follows (below VSS the off top switch leaks, design review R11).
let half = v(vdd)[0] / 2
let tc = v(ptclk)[0]
let k = 1
while k <= 8
  meas tran ts when v(xdut.trk)=$&half fall=$&k
  let te = ts + tc
  meas tran vcm_s find v(xdut.vcm) at=$&ts
  meas tran top_lo min v(xdut.top) from=$&ts to=$&te
  let ts_ns = ts * 1e9
  echo "conversion $&k sampled at $&ts_ns ns: VCM $&vcm_s V, TOP lowest $&top_lo V in the MSB cycle"
  let k = k + 1
end
.endc
