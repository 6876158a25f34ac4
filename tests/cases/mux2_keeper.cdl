* pass-transistor mux2 with a keeper, Y = S ? B : A
* NMOS pass devices drive m, an inverter restores it to mn with a weak PMOS keeper on m

.SUBCKT mux2_keeper A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B

* select inverter
MNS sn S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPS sn S VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* pass devices
MNA m sn A VSS sg13_lv_nmos w=0.74u l=0.13u
MNB m S B VSS sg13_lv_nmos w=0.74u l=0.13u

* restorer and keeper
MN1 mn m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 mn m VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPK m mn VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output inverter
MN2 Y mn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y mn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
