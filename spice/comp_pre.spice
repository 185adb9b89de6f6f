* comp_pre: the comparator's integrating preamplifier, first stage of the double-tail comparator
* After Schinkel et al. (ISSCC 2007), flipped for the low input common mode (0.4*VDD +/- 30 mV).
* Ports: INP (TOP) INN (REFH) ACTN DP DN VDD VSS. Integrates while ACTN is low (from comp_latch); DP and DN
* held at VSS while it is high. A leaf cell of its own, so bench/comp_noise.sp can bias it alone.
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
