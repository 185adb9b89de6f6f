* sw_in_aperture: the sampling instant, from the CLK pin's rising edge to the top switch opening
* The clock as bench/staircase.sp drives it (100 ps edges, 50 ohm) into the kit buffer that breve_core puts on CLK,
* loaded by the comparator's latch and the wire; the logic's path to TRK as in breve_core (adc_bridge, the 0.751 ns
* clock-to-output, dac_bridge with 40 ps edges, the kit buffer on TRK); sw_in's phase generator on the array's switch
* gates. Prints t_samp_ps, from the start of the CLK edge to PHI_TOP falling through vdd/2 (bottom-plate sampling:
* the top plate's charge is kept from there), and t_trk_ps, to TRK falling; the model's sampling instant (R19).
.include ../spice/sw_in.spice
.include ../spice/vin_cap.spice
.include ../spice/comp_latch.spice
.param t0=10n

vvdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* One rising clock edge at t0 after 9 ns of tracking; the clock buffer's load as in breve_core.
vclk clks 0 pwl(0 0 {t0} 0 {t0+100p} {vdd})
xrclk clks clk 0 rppd w=6.6u l=1u                   $ 50 ohm, as bench/staircase.sp
xbclk clk_a clk dvdd 0 sg13g2_buf_8
xwclk clk_a 0 cparasitic c=20f
xclat clk_a 0 0 0 0 actn cmp vdd 0 comp_latch        $ the latch's clock input, CMP_EN low as while tracking

* The logic: TRK falls at the rising edge after its clock-to-output (spice/breve_core.spice, d_cosim delay).
aadc [clk_a] [lclk] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
ainv lclk ltrk logic_co
.model logic_co d_inverter rise_delay=751e-12 fall_delay=751e-12
adac [ltrk] [trk_l] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40e-12 t_fall=40e-12
xbtrk trk trk_l dvdd 0 sg13g2_buf_2

* Input at mid-scale from 100 ohm; VCM from 50 ohm (the buffer's output); EN_DRV on the drivers' 97 fF.
vin vins 0 {vdd/2}
xrin vins vin 0 rppd w=3.3u l=1u
vvcm vcm_src 0 {0.4*vdd}
xrvcm vcm_src vcm 0 rppd w=8u l=1.27u
xcen en_drv 0 cap_cmim w=8u l=8u

xsw vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk 0 phi_top en_drv vdd 0 sw_in
xvc vin 0 vin_cap                                 $ the input reservoir, 7.5 pF on VIN
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top 0 cdac_core
xwphi phi_top 0 cparasitic c=20f
xwen en_drv 0 cparasitic c=15f

.csparam vddc = {vdd}
.csparam tedge = {t0}
.ic v(top)={0.4*vdd} v(refh)={0.4*vdd}
.options xtrtol=7
.tran 20p {t0+3n}
.control
save v(phi_top) v(trk)
run
let half = vddc/2
meas tran tp when v(phi_top)=$&half fall=1 td=$&tedge
meas tran tk when v(trk)=$&half fall=1 td=$&tedge
let t_samp_ps = (tp - tedge)*1e12
let t_trk_ps = (tk - tedge)*1e12
print t_samp_ps t_trk_ps
.endc
.end
