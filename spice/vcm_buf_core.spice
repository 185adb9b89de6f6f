* vcm_buf_core: the VCM reference buffer, a five-transistor OTA with a boosted wake, its inverting input on FB
* Ports: VREF IBIAS (5 uA sunk) PD BOOST VCM FB VDD VSS. VCM = 0.4*VREF from an rhigh divider, on 90 pF of decap.
* In unity feedback with FB tied to VCM, as spice/breve_core.spice ties it; bench/vcm_loop.sp breaks the loop at FB.
* BOOST = 1 (with PD = 0): a second tail, a fast divider string and a wider mirror for the wake (R7).
* PD = 1: IBIAS, divider and tails off, VCM at VSS.

.subckt vcm_buf_core VREF IBIAS PD BOOST VCM FB VDD VSS

* --- control logic (static CMOS, from VDD) ---
xmi1p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u      $ PD inverter, P: 2x the N for a balanced edge
xmi1n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ PD inverter, N
* BON_N = NAND(BOOST, PDB): low only when BOOST = 1 and PD = 0, so the boost can never run parked.
xmb1p bon_n BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND pull-up A
xmb2p bon_n pdb VDD VDD sg13_lv_pmos w=1u l=0.13u   $ NAND pull-up B
xmb1n bon_n BOOST nb1 VSS sg13_lv_nmos w=1u l=0.13u $ NAND pull-down A (series pair, 2x width)
xmb2n nb1 pdb VSS VSS sg13_lv_nmos w=1u l=0.13u     $ NAND pull-down B
xmb3p bon bon_n VDD VDD sg13_lv_pmos w=1u l=0.13u   $ BON = not BON_N, for the fast string's NMOS tap gate
xmb3n bon bon_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ BON inverter, N

* --- divider: 0.4*VREF from five identical rhigh units (ratio exact by construction), 125 kohm each, 1.8 uA ---
xmsd VREF PD dtop VDD sg13_lv_pmos w=2u l=0.2u      $ opens in PD; ~3 kohm, 1/200 of the string; L = 0.2 um: 4x less leakage
xr5 dtop d4 VSS rhigh w=1u l=88u                    $ divider unit 5 (top)
xr4 d4 d3 VSS rhigh w=1u l=88u                      $ divider unit 4
xr3 d3 vdiv VSS rhigh w=1u l=88u                    $ divider unit 3
xr2 vdiv d1 VSS rhigh w=1u l=88u                    $ divider unit 2: VDIV = 2/5 of the string
xr1 d1 VSS VSS rhigh w=1u l=88u                     $ divider unit 1 (bottom)
xcf vdiv VSS cap_cmim w=63.2u l=63.2u               $ CF, 6.0 pF: the tail node's steps reach VDIV divided by 38
* fast string, on only while boosted: the same ratio from 5.1 kohm units charges CF in ~50 ns; off, it sits at VSS
xmsft VREF bon_n fdtop VDD sg13_lv_pmos w=49u l=0.2u ng=7  $ 24.5 x the main switch, as the strings: equal error
xrf5 fdtop fd4 VSS rhigh w=1u l=3.5u                $ fast unit 5 (top)
xrf4 fd4 fd3 VSS rhigh w=1u l=3.5u                  $ fast unit 4
xrf3 fd3 fdtap VSS rhigh w=1u l=3.5u                $ fast unit 3
xrf2 fdtap fd1 VSS rhigh w=1u l=3.5u                $ fast unit 2
xrf1 fd1 VSS VSS rhigh w=1u l=3.5u                  $ fast unit 1 (bottom)
xmtg fdtap bon vdiv VSS sg13_lv_nmos w=4u l=0.13u   $ tap gate, NMOS alone; minimum L: this NMOS leaks least

* --- bias: IBIAS (5 uA sunk) -> NMOS diode -> NMOS leg (5 uA) -> PMOS diode -> tail (x11) ---
xmsi IBIAS pdb nbd VSS sg13_lv_nmos w=2u l=0.13u    $ IBIAS switch, opens in PD; 2 um: drop < 5 mV
xmnd nbd nbd VSS VSS sg13_lv_nmos w=2u l=2u         $ NMOS diode, L = 2 um for output resistance
xmnpd nbd PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ grounds the NMOS mirror gate in PD
xmnl pbd nbd VSS VSS sg13_lv_nmos w=2u l=2u         $ NMOS leg, 1:1: 5 uA into the PMOS diode
xmpd pbd pbd VDD VDD sg13_lv_pmos w=5u l=0.5u       $ PMOS diode, 0.5 uA/sq (moderate inversion, Vdsat ~ 0.12 V)
xmppu pbd pdb VDD VDD sg13_lv_pmos w=1u l=0.13u     $ pulls the tail gates to VDD in PD (on when PDB = 0)
xmpt ntail pbd VDD VDD sg13_lv_pmos w=55u l=0.5u ng=11  $ tail: 11 x the diode, 60 uA
xmpb ntail bon_n VDD VDD sg13_lv_pmos w=12u l=0.5u  $ boost tail: gate to VSS, full drive from release; L = 0.5 um

* --- OTA: PMOS pair (bulk on its source: no body effect, more headroom), NMOS mirror load ---
xmp1 nmir vdiv ntail ntail sg13_lv_pmos w=60u l=0.5u ng=6  $ + input: 0.25 uA/sq, weak inversion for gm/Id
xmp2 VCM FB ntail ntail sg13_lv_pmos w=60u l=0.5u ng=6     $ inverting input (output side), fed back from VCM
xmn1 nmir nmir VSS VSS sg13_lv_nmos w=6u l=2u              $ mirror diode: W/L 3 puts VGS at VCM: offset < 2 mV
xmn2 VCM nmir VSS VSS sg13_lv_nmos w=6u l=2u               $ mirror output, equal to the diode
* mirror extension, joined while BON = 1 (W/L 12 in all): VGS ~ VCM at the boosted current
xmn1x nmir ngx VSS VSS sg13_lv_nmos w=18u l=2u ng=3        $ diode-side extension, 3 x the base device
xmn2x VCM ngx VSS VSS sg13_lv_nmos w=18u l=2u ng=3         $ output-side extension, equal
xmxgn nmir bon ngx VSS sg13_lv_nmos w=1u l=0.13u           $ extension gate to NMIR while boosted (TG, N)
xmxgp nmir bon_n ngx VDD sg13_lv_pmos w=1u l=0.13u         $ extension gate TG, P
xmxpd ngx bon_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ grounds the extension gate when not boosted
xmvpd VCM PD VSS VSS sg13_lv_nmos w=1u l=0.13u             $ parks VCM at VSS in PD (discharged, defined state)

* --- decoupling: 90 pF on VCM for the kick at track start (R3); 12 under the PCell's 8 pF limit ---
* PLUS (top plate) on VCM, MINUS (bottom plate, with the substrate parasitic) on VSS
xcd1 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 1 of 12, 7.53 pF
xcd2 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 2 of 12, 7.53 pF
xcd3 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 3 of 12, 7.53 pF
xcd4 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 4 of 12, 7.53 pF
xcd5 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 5 of 12, 7.53 pF
xcd6 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 6 of 12, 7.53 pF
xcd7 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 7 of 12, 7.53 pF
xcd8 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 8 of 12, 7.53 pF
xcd9 VCM VSS cap_cmim w=70.8u l=70.8u     $ decap 9 of 12, 7.53 pF
xcd10 VCM VSS cap_cmim w=70.8u l=70.8u    $ decap 10 of 12, 7.53 pF
xcd11 VCM VSS cap_cmim w=70.8u l=70.8u    $ decap 11 of 12, 7.53 pF
xcd12 VCM VSS cap_cmim w=70.8u l=70.8u    $ decap 12 of 12, 7.53 pF
.ends vcm_buf_core

