* gc_a21oi_1: Y = !((A1 & A2) | B1)

.SUBCKT gc_a21oi_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B

MNA1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB1 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
