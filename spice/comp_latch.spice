* comp_latch: the comparator's clock gating, latch and SR output latch, second stage of the double-tail comparator
* Ports: CLK CMP_EN PD DP DN ACTN CMP VDD VSS. ACTN drives comp_pre's tail and resets; DP and DN from comp_pre.
* Evaluates while ACT = NOT CLK AND CMP_EN AND NOT PD; otherwise reset, both tails off.
* CMP = 1 when comp_pre's INN > INP, held until the next decision.
.subckt comp_latch CLK CMP_EN PD DP DN ACTN CMP VDD VSS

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

.ends comp_latch
