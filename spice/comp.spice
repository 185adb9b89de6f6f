* comp: two-stage dynamic latched comparator (double tail, after Schinkel et al., ISSCC 2007), flipped for a
* low input common mode: PMOS input pair on a PMOS tail, NMOS-tailed latch, NOR SR latch behind two equal
* inverters on the latch outputs.
*
* Ports: INP INN CLK CMP_EN PD CMP VDD VSS
*   INP  DAC top plate (TOP), INN held reference (REFH); common mode 0.4*VDD +/- 30 mV
*   CMP  = 1 when INN > INP (VIN above the DAC trial); held by the SR latch from the end of one evaluation
*        until the next evaluation's decision
*   The internal clock ACT = NOT CLK AND CMP_EN AND NOT PD (gated here; CMP_EN changes only while CLK is high).
*   ACT = 1: evaluate. ACT = 0 (CLK high, CMP_EN low or PD high): reset; both tails off, so in power-down the
*   cell draws leakage only and the SR latch keeps the last decision.
*
* Operation
*   Reset (ACT = 0, ACTN = 1): MT1 off, MR1/MR2 hold DP/DN at VSS; DP/DN low turn MP5/MP6 on, so OA/OB sit at
*   VDD; MT2 off; SA = SB = 0 and the NOR latch holds.
*   Evaluate (ACT = 1): MT1 on; the pair charges DP/DN at rates set by the input; the side with the lower gate
*   voltage (more current) rises first. INN > INP: DP rises first, MP5 turns off first, the latch (MT2 now on)
*   pulls OA low and OB returns to VDD; OA = 0 -> SA = 1 sets the NOR latch: CMP = 1.
*
* Budgets (architecture.md): 2.0 ns at 1 mV at slow cold, offset sigma <= 3 mV, <= 60 uW at 96 MHz; noise
* <= 300 uV rms referred to the ADC input (vn/alpha) at every corner (design review R12; the plan's 250 uV was
* at the comparator, at typical). The noise fix costs the 60 uW: 84 uW at typical (the macro's active power
* 0.191 mW against 0.4 mW, staircase at typical). Kit mismatch (sg13g2_moslv_mismatch.lib): sigma(dVt) of
* one PMOS = 2.2 mV*um/sqrt(WL), one NMOS = 3.9 mV*um/sqrt(WL).
* Devices: sg13_lv (1.2 V core), as/ad from the kit's pre-layout estimate (w, ng).
*
* Schematic figures (bench/comp_decision.sp, comp_offset.sp, comp_noise.sp), typ / slow cold / fast hot:
*   decision at 1 mV, worst of VCM, VCM +/- 30 mV and both polarities: 1.27 / 1.61 / 1.14 ns
*   supply power at 96 MHz, CMP toggling every cycle:                  84 / 71 / 101 uW
*   offset sigma, 30 kit mismatch samples, typical:                    1.42 mV (2.08 with the 16u pair)
*   noise at the comparator's input, .noise estimate:                   143 / 119 / 179 uV rms
*   array attenuation alpha, the pair evaluating on TOP:                0.664 / 0.668 / 0.661
*   noise referred to the ADC input (vn/alpha), .noise estimate:        215 / 178 / 271 uV rms
*   input capacitance of each input, evaluating / reset (typical):      178 / 79 fF
*   power-down (PD = 1, clock stopped), fast hot:                       ~0.1 uA of leakage (16u pair);
*                                      the macro's pd_current with this cell 1.48 uA (1.47 with the 16u pair)

* ---- stage 1: integrating preamplifier (PMOS pair, PMOS tail), its own subcircuit so that the noise
* bench (bench/comp_noise.sp) can bias this very stage at mid-integration ----
.subckt comp_pre INP INN ACTN DP DN VDD VSS
* MT1: switch tail, 4u x 0.13u. Not wider: its drop lowers TS, so the pair runs nearer moderate inversion
* (higher gm/Id, more preamp gain before the latch fires). 8u -> 4u cut the latch's input-referred share
* by a quarter for +90 ps at slow cold; 2u would cost another 200 ps. With the 56u pair, 6u integrates
* faster: 186 against 179 uV at fast hot, for 1.47 against 1.61 ns at slow cold (comp_noise, comp_decision).
xmt1 TS ACTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* M1/M2: input pair, 56u x 0.5u, 28 fingers of 2 um. Wide for gm/Id: the pair runs in moderate inversion,
* so at the same tail a wider pair has more gm, and the noise of an integrating stage goes as 1/(gm/Id)
* (white density at fast hot 9.1 nV/sqrt(Hz) at 16u, 6.4 at 40u, 6.0 at 48u, 5.7 at 56u; at the ADC input,
* with CD sized for each, 296 uV at 40u / 6.5u, 286 at 48u / 6u, 271 at 56u / 6u: comp_noise, fast hot).
* Not wider: the gate capacitance also lowers alpha, and the kickback grows. Pelgrom: WL = 28 um2 ->
* sigma(dVt) of the pair = sqrt(2) x 2.2/sqrt(28) = 0.59 mV. L = 0.5u, not shorter: the kit's length
* mismatch (2 nm a device, not scaled by area) is 0.4 % of current at 0.5u (0.8 % at 0.25u; a 16u x 0.25u
* pair measured no better than 8u x 0.5u).
* Input capacitance, equal on INP and INN, so it loads TOP and REFH alike: 79 fF in reset (pair off),
* 178 fF while evaluating (comp_noise, typical; 23 and 59 fF at 16u), i.e. 2.3 % and 5 % of the ~3.5 pF on
* TOP. The DAC's charge is shared with the evaluating pair, so alpha falls from 0.687 to 0.664 at typical.
* Bulk on VDD (the common n-well).
xm1 DP INP TS VDD sg13_lv_pmos w=56u l=0.5u ng=28
xm2 DN INN TS VDD sg13_lv_pmos w=56u l=0.5u ng=28
* MR1/MR2: reset DP/DN to VSS while ACT = 0; small, but 1u (0.6u before) for the ~0.1 pF now on DP/DN
* (CD, the 56u pair's drains): by hand ~0.3 ns of time constant against 4.2 ns of reset at 120 MHz.
xmr1 DP ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr2 DN ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u
* CD1/CD2: integration capacitors on DP/DN, beside the devices' own (pair drains, MP5/MP6 gates).
* Noise of an integrating stage: vn^2 = 4kT*gamma/((gm/Id)*C*Vx) (Vx ~ 0.6*VDD, where the latch fires),
* so C sets the noise against the integration time, and C*VDD^2 the preamp's energy a decision.
* 6u x 6u = 55 fF (1.5 fF/um2 + 0.04 fF/um): 271 uV at the ADC input at fast hot, the worst corner (5.5u:
* 278 uV for 1.56 against 1.61 ns at slow cold; the 4.5u of the 16u pair: 448 uV). MIM: linear over the
* 0..VDD ramp; its 1%.um/sqrt(A) mismatch (0.17 %) is ~0.1 mV at the input.
xcd1 DP VSS cap_cmim w=6u l=6u
xcd2 DN VSS cap_cmim w=6u l=6u
.ends comp_pre

.subckt comp INP INN CLK CMP_EN PD CMP VDD VSS

* ---- clock gating: ACT = NOR(CLK, ENB), ENB = NAND(CMP_EN, NOT PD) ----
* PD inverter and the enable NAND: static during an evaluation, so minimum-width devices.
xpdi_p PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u      $ PD -> PDB, static: minimum size
xpdi_n PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ minimum size
xen_pa ENB CMP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ NAND(CMP_EN, PDB) = ENB, static: minimum size
xen_pb ENB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u      $ minimum size
xen_na ENB CMP_EN en_x VSS sg13_lv_nmos w=0.5u l=0.13u  $ two in series: 0.5u each
xen_nb en_x PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ two in series
* NOR(CLK, ENB) = ACT: CLK falling -> ACT rising through the two series PMOS, the timed edge, so they are the
* wide ones (2 x 3u drive MT2 and the ACTN inverter, ~10 fF, in ~40 ps).
xnor_pa act_x ENB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ series PMOS of the NOR, ENB side (static low)
xnor_pb ACT CLK act_x VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ series PMOS of the NOR, CLK side: the timed edge
xnor_na ACT CLK VSS VSS sg13_lv_nmos w=1u l=0.13u          $ CLK rising ends the evaluation; not timed
xnor_nb ACT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ disable path, static
* ACTN = NOT ACT drives MT1 (4u) and MR1/MR2: falling edge timed, so the NMOS is the wide one.
xai_p ACTN ACT VDD VDD sg13_lv_pmos w=2u l=0.13u           $ turns MT1 off at reset
xai_n ACTN ACT VSS VSS sg13_lv_nmos w=2u l=0.13u           $ turns MT1 on: ~30 ps into MT1's ~10 fF gate

* ---- stage 1: integrating preamplifier (subcircuit comp_pre above) ----
xpre INP INN ACTN DP DN VDD VSS comp_pre

* ---- stage 2: latch (NMOS tail), reset and driven by MP5/MP6 from DP/DN ----
* MP5/MP6: pull OA/OB to VDD while DP/DN are low (reset), and release them as DP/DN rise: the preamp's
* imbalance becomes the latch's initial imbalance. The latch can only regenerate once MP5/MP6 are weak
* (gm(MN3) x r(MP5) > 1), so wide MP5/MP6 hold it off until DP/DN are near VDD - |Vtp| and the preamp's gain
* has built up. 8u x 0.2u: a gate shift on MP5 moves the offset by 0.22x; sigma(dVt) 1.7 mV a device
* -> 0.5 mV at the input for the pair. (2u x 0.2u let the latch fire at DP ~ 0.3 V: 11 mV offset sigma,
* 9 mV of it from the latch pair.)
xmp5 OA DP VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4
xmp6 OB DN VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4
* Cross-coupled NMOS 1.5u x 0.75u: their input-referred share goes as gm/sqrt(WL), i.e. as 1/L at a fixed
* W/L, so long: sensitivity 0.18x, sigma(dVt) 3.7 mV -> 0.95 mV at the input for the pair (2u x 0.5u:
* 1.8 mV; 1u x 0.2u: the dominant 8 mV). Not 1u x 1u: too little gm, a slow regeneration from a deep
* common-mode sag of OA/OB (1.79 ns at slow cold against 1.57 ns here).
xmn3 OA OB LS VSS sg13_lv_nmos w=1.5u l=0.75u
xmn4 OB OA LS VSS sg13_lv_nmos w=1.5u l=0.75u
* Cross-coupled PMOS 1u x 0.3u: restore the winning side to VDD; they conduct only after the decision
* (offset sensitivity ~0), so small, with L = 0.3u against the kit's length mismatch.
xmp3 OA OB VDD VDD sg13_lv_pmos w=1u l=0.3u
xmp4 OB OA VDD VDD sg13_lv_pmos w=1u l=0.3u
* MT2: latch tail, on while ACT = 1. 1u x 0.13u: it also limits the current that MP5/MP6 and the latch fight
* with while DP/DN ramp (2u: 21 uA of the latch's average at typical, 63 uW at fast hot; 1u: 17 uA, 59 uW)
* for 70 ps more at slow cold.
xmt2 LS ACT VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- output buffers and SR latch (NOR pair) ----
* OA/OB each drive one inverter. During reset both inverters are in the same state (OA = OB = 1, SA = SB = 0)
* whatever the latch holds, so OA and OB see equal loads at every decision (a NAND latch on OA/OB directly
* loads them by its state and gives the comparator a memory).
* Skewed to a low threshold (0.52 V at typical, against 0.62 V for PMOS 1u / NMOS 0.5u): before the latch
* splits, OA and OB sag together, the loser to ~0.52 V; at the old threshold both SA and SB rose, the NOR
* latch glitched at every evaluation and its kick gave a memory of the previous decision (decisions
* alternated at 10 uV, fast hot). 0.3u / 2u (0.48 V) cost 110 ps at slow cold for little more margin.
xia_p SA OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u          $ OA falling -> SA rising
xia_n SA OA VSS VSS sg13_lv_nmos w=1.5u l=0.13u          $ strong pull-down: low threshold
xib_p SB OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u          $ the same on OB: equal loads
xib_n SB OB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* NOR SR latch: SA = 1 sets CMP, SB = 1 clears it; SA = SB = 0 (reset) holds.
* CMP = NOR(SB, CMPB), CMPB = NOR(SA, CMP). CMP drives a kit sg13g2_buf_1 (~3 fF) and the other NOR.
xq_pa q_x SB VDD VDD sg13_lv_pmos w=2u l=0.13u           $ series PMOS, twice the unit for the stack
xq_pb CMP CMPB q_x VDD sg13_lv_pmos w=2u l=0.13u         $ CMPB falling -> CMP rising
xq_na CMP SB VSS VSS sg13_lv_nmos w=0.7u l=0.13u         $ SB rising -> CMP falling, one gate delay
xq_nb CMP CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ hold
xqb_pa qb_x SA VDD VDD sg13_lv_pmos w=2u l=0.13u         $ series PMOS
xqb_pb CMPB CMP qb_x VDD sg13_lv_pmos w=2u l=0.13u
xqb_na CMPB SA VSS VSS sg13_lv_nmos w=0.7u l=0.13u       $ SA rising -> CMPB falling
xqb_nb CMPB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ hold

.ends comp
