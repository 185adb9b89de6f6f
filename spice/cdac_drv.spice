* cdac_drv: split-gate bottom-plate drivers of the binary DAC
* Ports: D0..D9 EN_DRV BP0..BP10 VREF VDD VSS. EN_DRV = 1: BP_i = VREF for D_i = 1, VSS for D_i = 0, BP10 at VSS;
* EN_DRV = 0 (tracking, power-down): high-Z. Gate logic from VDD, output stage between VREF and VSS.
* Sized for the kickback, not the settling: TOP's resistance to AC ground equals REFH's 20 ohm (design-failures C8).

* one bit: NAND2(D, EN) drives the PMOS, NOR2(D, EN_B) the NMOS, so the stage is never half-driven;
* wn, wp in ngn, ngp fingers of ~3-4 um (gate resistance); the gates at a sixth to a tenth of the stage they drive
.subckt cdac_bit D EN EN_B BP VREF VDD VSS wn=0.5u wp=1.2u wgn=0.3u wgp=0.6u ngn=1 ngp=1
* NAND2 (D, EN) -> GP: low turns the PMOS on (BP to VREF) only when D = 1 and EN = 1
xpa GP D VDD VDD sg13_lv_pmos w={wgp} l=0.13u        $ NAND pull-up, parallel pair: wgp to match the NAND's fall
xpb GP EN VDD VDD sg13_lv_pmos w={wgp} l=0.13u
xna GP D na VSS sg13_lv_nmos w={2*wgn} l=0.13u       $ NAND pull-down, series pair: twice the width
xnb na EN VSS VSS sg13_lv_nmos w={2*wgn} l=0.13u
* NOR2 (D, EN_B) -> GN: high turns the NMOS on (BP to VSS) only when D = 0 and EN = 1
xpc pc D VDD VDD sg13_lv_pmos w={2*wgp} l=0.13u      $ NOR pull-up, series pair: twice the width
xpd GN EN_B pc VDD sg13_lv_pmos w={2*wgp} l=0.13u
xnc GN D VSS VSS sg13_lv_nmos w={wgn} l=0.13u        $ NOR pull-down, parallel pair
xnd GN EN_B VSS VSS sg13_lv_nmos w={wgn} l=0.13u
* Output stage
xmp BP GP VREF VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}       $ to VREF; PMOS ~3x weaker per um: wp = 3.2 x wn
xmn BP GN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}        $ to VSS
.ends cdac_bit

.subckt cdac_drv D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 EN_DRV BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 VREF VDD VSS
xpi EN_B EN_DRV VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  $ drives 10 NOR gates, ~80 fF, in ~50 ps
xni EN_B EN_DRV VSS VSS sg13_lv_nmos w=4u l=0.13u
* TOP's resistance = sum_i (C_i/C)^2 R_i = R_9 C_9/C with every R_i C_i equal: an MSB of 40 ohm gives 20 ohm
xb9 D9 EN_DRV EN_B BP9 VREF VDD VSS cdac_bit wn=16u wp=51.2u wgn=2.5u wgp=5u ngn=4 ngp=16   $ MSB: 40 ohm (typ)
xb8 D8 EN_DRV EN_B BP8 VREF VDD VSS cdac_bit wn=8u wp=25.6u wgn=1.2u wgp=2.5u ngn=2 ngp=8   $ half the MSB
xb7 D7 EN_DRV EN_B BP7 VREF VDD VSS cdac_bit wn=4u wp=12.8u wgn=0.6u wgp=1.2u ngn=1 ngp=4   $ a quarter
xb6 D6 EN_DRV EN_B BP6 VREF VDD VSS cdac_bit wn=2u wp=6.4u wgn=0.3u wgp=0.6u ngn=1 ngp=2   $ halving bit by bit to bit 4
xb5 D5 EN_DRV EN_B BP5 VREF VDD VSS cdac_bit wn=1u wp=3.2u wgn=0.3u wgp=0.6u
xb4 D4 EN_DRV EN_B BP4 VREF VDD VSS cdac_bit wn=0.5u wp=1.6u wgn=0.3u wgp=0.6u
* Bits 3..0: minimum devices, 1.5 % of the array: < 1 ohm of TOP's resistance; R_on*C ~ 4 kohm x 19 fF = 0.08 ns
xb3 D3 EN_DRV EN_B BP3 VREF VDD VSS cdac_bit wn=0.3u wp=1.2u wgn=0.3u wgp=0.6u
xb2 D2 EN_DRV EN_B BP2 VREF VDD VSS cdac_bit wn=0.3u wp=1.2u wgn=0.3u wgp=0.6u
xb1 D1 EN_DRV EN_B BP1 VREF VDD VSS cdac_bit wn=0.3u wp=1.2u wgn=0.3u wgp=0.6u
xb0 D0 EN_DRV EN_B BP0 VREF VDD VSS cdac_bit wn=0.3u wp=1.2u wgn=0.3u wgp=0.6u
* Dummy unit: pulled to VSS while the drivers are enabled, like a bit whose code is 0.
xmd BP10 EN_DRV VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ same as bit 0's pull-down
.ends cdac_drv
