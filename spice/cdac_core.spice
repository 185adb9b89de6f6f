* cdac_core: binary cap_cmim array (512..1 + 1 dummy unit), NMOS top-plate switch TOP-VCM, and its twin:
* an identical NMOS switch REFH-VCM onto a hold capacitor made of the same units, so REFH and TOP see the
* same switch kick, the same VCM noise and the same time constant to VCM (design review R2, R3).
* Every unit is its own cap_cmim instance (no m=), so each draws its own mismatch.
* PLUS (the MIM's top electrode) is on TOP / REFH: the sensitive node gets the plate with least parasitic.
*
* Unit: 1.2 um x 1.2 um cap_cmim: 1.44 um2 x 1.5 fF/um2 + 4.8 um x 0.04 fF/um = 2.35 fF; 1024 units = 2.41 pF.
* the unit's 1%.um/sqrt(area) mismatch (0.83 % a unit) gives an MSB DNL sigma of 0.83%*sqrt(512)/1 LSB = 0.19 LSB.
* An attenuation capacitor of 0.97 pF on TOP, and its equal on REFH, keeps TOP above VSS: with the array alone
* (alpha = 0.96) the MSB trial of an input near VREF put TOP at -0.06 to -0.1 V, where the off top switch, its
* source now TOP, conducts 1-2 uA at fast hot (110 C): codes near VREF read 4-6 LSB low (doc/design-failures.md,
* C11). With it alpha = 2.41 / (2.41 + 0.97 + ~0.1 of switch, comparator and wire) = 0.69, and TOP's lowest point
* is VCM - alpha * VREF/2 = +0.07 V at fast (the switch then leaks ~25 nA for one cycle: 0.06 LSB).
* kT/C of the 3.5 pF on each plate is 34 uV rms (48 uV for TOP and REFH together), under the 60 uV budget.
* The cost: the comparator sees 0.69 of each LSB, so its noise and offset count 1/0.69 = 1.45x at the input.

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
* Hold capacitor on REFH: the same 1024 units as the array. The switch, the comparator input and the wire load
* are identical on both sides, so C(REFH) equals C(TOP) by construction.
* Its bottom plates return to VSS through HB and a 20 ohm kit resistor: TOP reaches AC ground through the array
* and, behind it, the eleven input switches in parallel while sampling (tau 45 ps / 2.41 pF = 19 ohm at typical)
* and the bit drivers while the bits are decided (sized to 19 ohm, cdac_drv), and REFH must see the same, or a
* kick splits differently between the two: the switches' channel charge at the sampling edge (-1.3 LSB at typical
* with the hold units straight on VSS) and the comparator's kickback at every decision (-1.5 to -2 LSB with
* 80-95 ohm drivers; doc/design-failures.md, C7 and C8). No DC current flows in the resistor.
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
* Layout (layout/cdac_core.py): each array sits in a ring of 132 dummy units, both plates on VSS, so every unit
* has the same neighbours. LVS drops such shorted devices, so they are not listed here; the extracted netlist
* holds them, with no effect on any node.
* Attenuation capacitors, straight on VSS on both sides, so TOP's and REFH's impedances to AC ground stay alike
* (both fall to (2.41/3.48)^2 x 20 = 9.6 ohm). Two 16 x 20 um cap_cmim a side: 2 x (480 fF + 2.9 fF) = 0.97 pF.
xat1 TOP VSS cap_cmim w=16u l=20u
xat2 TOP VSS cap_cmim w=16u l=20u
xar1 REFH VSS cap_cmim w=16u l=20u
xar2 REFH VSS cap_cmim w=16u l=20u
* Top-plate switch. Sized for the large-signal transfer after a full-scale upward step: the top plate is pushed
* ~0.8 V above VCM and must return within the track phase; R_on*C_top <= 0.3 ns at slow cold with C_top = 3.5 pF
* needs R_on <= 87 ohm with only VDD - VCM - 30 mV = 0.65 V of gate drive less body effect (the 48 um first cut was sized for 125 ohm).
* Minimum L: the lowest R_on per charge, and in this kit a longer L leaks more, not less (0.3 um: 5x at fast hot).
xmt TOP PHI_TOP VCM VSS sg13_lv_nmos w=72u l=0.13u ng=24   $ top switch: 72/0.13, 24 fingers of 3 um
xmr REFH PHI_TOP VCM VSS sg13_lv_nmos w=72u l=0.13u ng=24  $ twin: identical, so its kick and junction load match
.ends cdac_core
