* wa_clbuf_8: control-line buffer, X = A, for a select line across a row of selectors

.SUBCKT wa_clbuf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input inverter, two fingers either side of ab
MN1A ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1A ab A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1B ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1B ab A VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* drive stage, eight fingers
MN2A X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2A X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2B X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2B X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2C X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2C X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2D X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2D X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2E X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2E X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2F X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2F X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2G X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2G X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2H X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2H X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
