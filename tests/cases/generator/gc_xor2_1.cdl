* gc_xor2_1: transmission-gate XOR, Y = A ^ B
* with A low the gate pair passes B to Y, and with A high the pair MPX, MNX inverts B between
* the rails A and ab, so both inputs reach diffusion and B sits in both rows

.SUBCKT gc_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* inverter for A
MNI ab A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI ab A VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* transmission gate, on while A is low
MNT Y ab B VSS sg13_lv_nmos w=0.74u l=0.13u
MPT Y A B VDD sg13_lv_pmos w=1.12u l=0.13u

* inverter of B fed from A and ab
MNX Y B ab VSS sg13_lv_nmos w=0.74u l=0.13u
MPX Y B A VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
