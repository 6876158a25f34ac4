* gc_inv_4: inverter in four fingers, Y = !A

.SUBCKT gc_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNB Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPB Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNC Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPC Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MND Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPD Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
