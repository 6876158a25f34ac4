* wa_rbuf_2: level-restoring buffer, X = A
* A accepts an NFS high: the input inverter trips low and its PMOS keeper then pulls A to VDD

.SUBCKT wa_rbuf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input inverter with a weak PMOS
MN1 ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 ab A VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* keeper
MPK A ab VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* drive stage, two fingers
MN2A X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2A X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2B X ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2B X ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
