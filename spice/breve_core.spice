* breve_core: the breve-telemetry converter, its five analog cells and the SAR logic in d_cosim (Icarus)
* Ports: VIN VREF VDD VSS DVDD IBIAS CLK PD RST_N DOUT0..DOUT9 EOC; VREF (= VDD) the DAC reference, DVDD the logic's.
* Kit sg13g2 buffers on every logic interface; estimated wire loads until a block is drawn. Benches .include it.
.subckt breve_core VIN VREF VDD VSS DVDD IBIAS CLK PD RST_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 EOC

* --- Input buffers of the logic interface (DVDD) ---
xbclk clk_a CLK DVDD VSS sg13g2_buf_8        $ master clock: drives the comparator's gate and the logic
xbpd pd_a PD DVDD VSS sg13g2_buf_4           $ asynchronous power-down: parks every analog block at once
xbrst rst_a RST_N DVDD VSS sg13g2_buf_1      $ logic reset
xbcmp cmp_a cmp DVDD VSS sg13g2_buf_1        $ comparator output into the logic

* --- Analog to logic: adc_bridges at mid-supply, explicit 1 ps delays ---
aadc [clk_a rst_a pd_a cmp_a] [lclk lrst lpd lcmp] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* --- The SAR logic: Icarus through d_cosim. Vector order MSB first, as in rtl/sar_cosim.sv ---
* delay: the logic's clock-to-output, conservative (R9): dfrbp_1 CLK->Q 0.429 ns + buf_1 0.286 ns of the kit's
* slow Liberty, x 1.05 = 0.751 ns; d_cosim's own delay, not the wrapper's (design-failures C1)
alogic [lclk lrst lpd lcmp] [ltrk lcmpen lboost ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 leoc] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar.vvp"] delay=751e-12

* --- Logic to analog: dac_bridges with 40 ps edges ---
* while the logic is still unknown (the operating point, the first 0.75 ns) every bridge reads 0: hold (C3)
adac [ltrk lcmpen lboost ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0]
+ [trk_l cmpen_l boost_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40e-12 t_fall=40e-12
* the word and EOC go to the accelerator's logic, not to an analog block: the bridge drives the pins (C2)
adac_out [lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 leoc]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC] bridge_out

* --- Output buffers of the logic interface (DVDD), one kit cell on every bridge output into an analog block ---
xbtrk trk trk_l DVDD VSS sg13g2_buf_2         $ TRK into the phase generator of sw_in
xbcen cmp_en cmpen_l DVDD VSS sg13g2_buf_1    $ comparator enable
xbbst boost boost_l DVDD VSS sg13g2_buf_1     $ VCM buffer boost
xbd9 d9 d9_l DVDD VSS sg13g2_buf_2            $ DAC code into the driver gates
xbd8 d8 d8_l DVDD VSS sg13g2_buf_2
xbd7 d7 d7_l DVDD VSS sg13g2_buf_2
xbd6 d6 d6_l DVDD VSS sg13g2_buf_2
xbd5 d5 d5_l DVDD VSS sg13g2_buf_2
xbd4 d4 d4_l DVDD VSS sg13g2_buf_2
xbd3 d3 d3_l DVDD VSS sg13g2_buf_2
xbd2 d2 d2_l DVDD VSS sg13g2_buf_2
xbd1 d1 d1_l DVDD VSS sg13g2_buf_2
xbd0 d0 d0_l DVDD VSS sg13g2_buf_2

* --- The five analog blocks and the input reservoir ---
xsw VIN bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 trk pd_a phi_top en_drv VDD VSS sw_in
xvc VIN VSS vin_cap                        $ the input reservoir at the VIN pin, 7.5 pF
xdrv d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 en_drv bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 VREF VDD VSS cdac_drv
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi_top VSS cdac_core
xcpre top refh actn dp dn VDD VSS comp_pre                 $ comparator, stage 1
xclat clk_a cmp_en pd_a dp dn actn cmp VDD VSS comp_latch  $ comparator, stage 2 and output latch
xvcm VREF IBIAS pd_a boost vcm vcm VDD VSS vcm_buf_core   $ unity feedback: FB tied to VCM

* --- Estimated wire loads before layout (kit cparasitic; follows the corner's cap setting) ---
* TOP, REFH and the bit trunks are in cdac_core's extracted netlist
xwvcm vcm VSS cparasitic c=50f      $ VCM to both switches and the buffer
xwclk clk_a VSS cparasitic c=20f    $ clock to the comparator and logic
xwphi phi_top VSS cparasitic c=20f  $ top-switch gate line
xwen en_drv VSS cparasitic c=15f    $ driver enable across ten drivers
.ends breve_core
