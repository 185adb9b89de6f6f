* comp: double-tail dynamic latched comparator, PMOS input pair, NOR SR latch output
* After Schinkel et al. (ISSCC 2007), flipped for the low input common mode (0.4*VDD +/- 30 mV).
* Ports: INP (TOP) INN (REFH) CLK CMP_EN PD CMP VDD VSS. CMP = 1 when INN > INP, held until the next decision.
* Evaluates while ACT = NOT CLK AND CMP_EN AND NOT PD; otherwise reset, both tails off.

* ---- stage 1: integrating preamplifier (own subcircuit, so bench/comp_noise.sp can bias it) ----
.subckt comp_pre INP INN ACTN DP DN VDD VSS
xmt1 TS ACTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   $ tail, not wider: its drop keeps the pair near moderate inversion
xm1 DP INP TS VDD sg13_lv_pmos w=56u l=0.5u ng=28     $ input pair: wide for gm/Id (noise); not wider: its gate lowers alpha
xm2 DN INN TS VDD sg13_lv_pmos w=56u l=0.5u ng=28     $ L = 0.5u against the kit's length mismatch; bulk on the common n-well
xmr1 DP ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u        $ reset of DP: 1u for the ~0.1 pF on DP (~0.3 ns)
xmr2 DN ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u        $ reset of DN
* CD1/CD2: vn^2 = 4kT*gamma/((gm/Id)*C*Vx), so C sets the noise against the integration time
xcd1 DP VSS cap_cmim w=6u l=6u                        $ 55 fF: the noise budget at fast hot, the worst corner; MIM: linear
xcd2 DN VSS cap_cmim w=6u l=6u                        $ equal to CD1
.ends comp_pre

.subckt comp INP INN CLK CMP_EN PD CMP VDD VSS

* ---- clock gating: ACT = NOR(CLK, ENB), ENB = NAND(CMP_EN, NOT PD) ----
xpdi_p PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u      $ PD -> PDB, static: minimum size
xpdi_n PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ minimum size
xen_pa ENB CMP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ NAND(CMP_EN, PDB) = ENB, static: minimum size
xen_pb ENB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u      $ minimum size
xen_na ENB CMP_EN en_x VSS sg13_lv_nmos w=0.5u l=0.13u  $ two in series: 0.5u each
xen_nb en_x PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ two in series
xnor_pa act_x ENB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ series PMOS of the NOR, ENB side: ACT's rise is the timed edge
xnor_pb ACT CLK act_x VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ CLK side: drives MT2 and the ACTN inverter (~10 fF) in ~40 ps
xnor_na ACT CLK VSS VSS sg13_lv_nmos w=1u l=0.13u          $ CLK rising ends the evaluation; not timed
xnor_nb ACT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ disable path, static
xai_p ACTN ACT VDD VDD sg13_lv_pmos w=2u l=0.13u           $ turns MT1 off at reset
xai_n ACTN ACT VSS VSS sg13_lv_nmos w=2u l=0.13u           $ turns MT1 on, the timed edge: ~30 ps into MT1's ~10 fF gate

* ---- stage 1: integrating preamplifier (subcircuit comp_pre above) ----
xpre INP INN ACTN DP DN VDD VSS comp_pre

* ---- stage 2: latch (NMOS tail), reset and released by MP5/MP6 from DP/DN ----
xmp5 OA DP VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4   $ strong: holds the latch off until DP/DN near VDD - |Vtp|
xmp6 OB DN VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4   $ offset share 0.5 mV at the input for the pair
xmn3 OA OB LS VSS sg13_lv_nmos w=1.5u l=0.75u      $ long: offset share goes as 1/L at fixed W/L (0.95 mV for the pair)
xmn4 OB OA LS VSS sg13_lv_nmos w=1.5u l=0.75u      $ not 1u x 1u: too little gm, slow regeneration
xmp3 OA OB VDD VDD sg13_lv_pmos w=1u l=0.3u        $ restores the winner after the decision: small; L for length mismatch
xmp4 OB OA VDD VDD sg13_lv_pmos w=1u l=0.3u        $ the same
xmt2 LS ACT VSS VSS sg13_lv_nmos w=1u l=0.13u      $ latch tail, 1u: limits the fight with MP5/MP6 while DP/DN ramp (power)

* ---- output inverters and NOR SR latch: equal loads on OA and OB at every decision (design-failures comp 1) ----
xia_p SA OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u          $ OA falling -> SA rising
xia_n SA OA VSS VSS sg13_lv_nmos w=1.5u l=0.13u          $ strong pull-down: threshold 0.52 V, below the common sag of OA/OB
xib_p SB OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u          $ the same on OB: equal loads
xib_n SB OB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* SA = 1 sets CMP, SB = 1 clears it, SA = SB = 0 holds; CMP drives a kit sg13g2_buf_1 (~3 fF) and the other NOR
xq_pa q_x SB VDD VDD sg13_lv_pmos w=2u l=0.13u           $ series PMOS, twice the unit for the stack
xq_pb CMP CMPB q_x VDD sg13_lv_pmos w=2u l=0.13u         $ CMPB falling -> CMP rising
xq_na CMP SB VSS VSS sg13_lv_nmos w=0.7u l=0.13u         $ SB rising -> CMP falling, one gate delay
xq_nb CMP CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ hold
xqb_pa qb_x SA VDD VDD sg13_lv_pmos w=2u l=0.13u         $ series PMOS
xqb_pb CMPB CMP qb_x VDD sg13_lv_pmos w=2u l=0.13u
xqb_na CMPB SA VSS VSS sg13_lv_nmos w=0.7u l=0.13u       $ SA rising -> CMPB falling
xqb_nb CMPB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ hold

.ends comp
