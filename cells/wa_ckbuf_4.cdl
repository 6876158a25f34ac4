* wa_ckbuf_4: clock buffer, X = A, rise and fall delays matched into four flip-flop clock pins

.SUBCKT wa_ckbuf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input inverter, two fingers either side of ab
MN1A ab A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MP1A ab A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MN1B ab A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MP1B ab A VDD VDD sg13_lv_pmos w=0.70u l=0.13u

* drive stage, four fingers
MN2A X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2A X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2B X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2B X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2C X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2C X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2D X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2D X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
