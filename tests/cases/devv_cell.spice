* devv_cell: a two-device test cell for tests/dev_volts.test
.subckt tc A G VDD VSS
xn1 A G n1 VSS sg13_lv_nmos w=1u l=0.13u   $ pull-down
xp1 n1 G
+ VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends tc
