* transmission-gate xor2, Y = A ^ B
* B and its inverse bn enter diffusion, A and its inverse an steer the two gates

.SUBCKT xor2_tg A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* input inverters
MNA an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB bn B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPB bn B VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* B passes while A is low, bn while A is high
MN1 Y an B VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y A B VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 Y A bn VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y an bn VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
