* gc_mux2_1: pass-transistor multiplexer, X = S ? A1 : A0
* the NMOS pass devices leave m at an NFS high, which the restorer inverter trips on and its
* keeper then pulls to VDD, so X swings rail to rail

.SUBCKT gc_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B

* select inverter
MNS sb S VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPS sb S VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* pass devices
MN0 m sb A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 m S A1 VSS sg13_lv_nmos w=0.74u l=0.13u

* restorer with a weak PMOS, and its keeper
MNR mb m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPR mb m VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPK m mb VDD VDD sg13_lv_pmos w=0.15u l=0.46u

* output inverter
MNO X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
