* gc_nand2_1: Y = !(A & B)

.SUBCKT gc_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

MNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
