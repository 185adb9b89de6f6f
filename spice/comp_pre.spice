* comp_pre: integrating preamplifier, first stage of the double-tail comparator (after Schinkel et al., ISSCC 2007)
* Flipped for the low input common mode (0.4*VDD +/- 30 mV); a leaf cell of its own for bench/comp_noise.sp.
.subckt comp_pre INP INN ACTN DP DN VDD VSS
xmt1 TS ACTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   $ tail, not wider: its drop keeps the pair near moderate inversion
xmts TS ACTN TSK VSS sg13_lv_nmos w=0.3u l=0.13u    $ parks TS at VSS while ACTN is high (reset, power-down): the pair off, no current
xmtk TSK VDD VSS VSS sg13_lv_nmos w=0.15u l=10u    $ long: a 5 ns reset drops TS 60-80 mV, not to VSS: +1 % decision time (design-failures B5)
xm1 DP INP TS VDD sg13_lv_pmos w=56u l=0.5u ng=28     $ input pair: wide for gm/Id (noise); not wider: its gate lowers alpha
xm2 DN INN TS VDD sg13_lv_pmos w=56u l=0.5u ng=28     $ L = 0.5u against the kit's length mismatch; bulk on the common n-well
xmr1 DP ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u        $ reset of DP: 1u for the ~0.1 pF on DP (~0.3 ns)
xmr2 DN ACTN VSS VSS sg13_lv_nmos w=1u l=0.13u        $ reset of DN
* CD1/CD2: vn^2 = 4kT*gamma/((gm/Id)*C*Vx), so C sets the noise against the integration time
xcd1 DP VSS cap_cmim w=6u l=6u                        $ 55 fF: the noise budget at fast hot, the worst corner; MIM: linear
xcd2 DN VSS cap_cmim w=6u l=6u                        $ equal to CD1
.ends comp_pre
