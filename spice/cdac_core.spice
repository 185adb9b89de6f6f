* cdac_core: binary cap_cmim array, its matched hold array on REFH, and the NMOS top switch with its twin
* Ports: BP0..BP10 (BP10: the dummy unit) TOP REFH VCM PHI_TOP VSS. 1024 units of 2.35 fF, LSB = VREF/1024; every
* unit its own instance (its own mismatch draw); the MIM's top plate (PLUS) on TOP and REFH.

.subckt cu1 T B
xu T B cap_cmim w=1.2u l=1.2u  $ one unit: 2.35 fF
.ends cu1
.subckt cu2 T B
xa T B cu1
xb T B cu1
.ends cu2
.subckt cu4 T B
xa T B cu2
xb T B cu2
.ends cu4
.subckt cu8 T B
xa T B cu4
xb T B cu4
.ends cu8
.subckt cu16 T B
xa T B cu8
xb T B cu8
.ends cu16
.subckt cu32 T B
xa T B cu16
xb T B cu16
.ends cu32
.subckt cu64 T B
xa T B cu32
xb T B cu32
.ends cu64
.subckt cu128 T B
xa T B cu64
xb T B cu64
.ends cu128
.subckt cu256 T B
xa T B cu128
xb T B cu128
.ends cu256
.subckt cu512 T B
xa T B cu256
xb T B cu256
.ends cu512

.subckt cdac_core BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 TOP REFH VCM PHI_TOP VSS
xc0 TOP BP0 cu1   $ bit 0: 1 unit(s)
xc1 TOP BP1 cu2   $ bit 1: 2 unit(s)
xc2 TOP BP2 cu4   $ bit 2: 4 unit(s)
xc3 TOP BP3 cu8   $ bit 3: 8 unit(s)
xc4 TOP BP4 cu16   $ bit 4: 16 unit(s)
xc5 TOP BP5 cu32   $ bit 5: 32 unit(s)
xc6 TOP BP6 cu64   $ bit 6: 64 unit(s)
xc7 TOP BP7 cu128   $ bit 7: 128 unit(s)
xc8 TOP BP8 cu256   $ bit 8: 256 unit(s)
xc9 TOP BP9 cu512   $ bit 9: 512 unit(s)
xcd TOP BP10 cu1   $ dummy unit: samples VIN, then goes to VSS, so the array is 1024 units and LSB = VREF/1024
* hold capacitor on REFH: the same 1024 units, so C(REFH) = C(TOP); returned through 20 ohm, so REFH sees TOP's
* impedance to AC ground and every kick is common (design-failures C7, C8)
xh0 REFH HB cu1
xh1 REFH HB cu2
xh2 REFH HB cu4
xh3 REFH HB cu8
xh4 REFH HB cu16
xh5 REFH HB cu32
xh6 REFH HB cu64
xh7 REFH HB cu128
xh8 REFH HB cu256
xh9 REFH HB cu512
xhd REFH HB cu1
xrhb HB VSS VSS rppd w=16u l=1u   $ 20 ohm: matches the input switches' parallel on-resistance
* the layout rings each array with 132 dummy units on VSS; LVS drops such shorted devices, so they are not listed
* attenuation capacitors, 0.97 pF a side: keep TOP above VSS at the MSB trial, where the off switch leaks (C11)
xat1 TOP VSS cap_cmim w=16u l=20u   $ 16 x 20 um, ~483 fF
xat2 TOP VSS cap_cmim w=16u l=20u   $ straight on VSS on both sides: TOP's and REFH's impedances stay alike
xar1 REFH VSS cap_cmim w=16u l=20u  $ REFH's equal
xar2 REFH VSS cap_cmim w=16u l=20u
* top switch and twin: R_on <= 87 ohm, so R_on*C_top <= 0.3 ns at slow cold after a full-scale upward step;
* minimum L: the least R_on per charge, and in this kit a longer L leaks more
xmt TOP PHI_TOP VCM VSS sg13_lv_nmos w=72u l=0.13u ng=24   $ top switch: 72/0.13, 24 fingers of 3 um
xmr REFH PHI_TOP VCM VSS sg13_lv_nmos w=72u l=0.13u ng=24  $ twin: identical, so its kick and junction load match
.ends cdac_core
