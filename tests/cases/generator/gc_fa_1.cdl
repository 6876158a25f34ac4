* gc_fa_1: mirror full adder, S = A ^ B ^ CI, CO = maj(A, B, CI)
* cob = !maj(A, B, CI) and sb = !(A B CI + cob (A + B + CI)), each with a pull-up that mirrors
* its pull-down, then an inverter on each

.SUBCKT gc_fa_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* carry pull-down
MNC1 cob A nc1 VSS sg13_lv_nmos w=0.50u l=0.13u
MNC2 nc1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNC3 nc2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNC4 nc2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNC5 cob CI nc2 VSS sg13_lv_nmos w=0.50u l=0.13u

* carry pull-up
MPC1 cob A pc1 VDD sg13_lv_pmos w=0.74u l=0.13u
MPC2 pc1 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPC3 pc2 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPC4 pc2 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPC5 cob CI pc2 VDD sg13_lv_pmos w=0.74u l=0.13u

* sum pull-down
MNS1 sb A ns1 VSS sg13_lv_nmos w=0.50u l=0.13u
MNS2 ns1 B ns2 VSS sg13_lv_nmos w=0.50u l=0.13u
MNS3 ns2 CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNS4 ns3 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNS5 ns3 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNS6 ns3 CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNS7 sb cob ns3 VSS sg13_lv_nmos w=0.50u l=0.13u

* sum pull-up
MPS1 sb A ps1 VDD sg13_lv_pmos w=0.74u l=0.13u
MPS2 ps1 B ps2 VDD sg13_lv_pmos w=0.74u l=0.13u
MPS3 ps2 CI VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPS4 ps3 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPS5 ps3 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPS6 ps3 CI VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPS7 sb cob ps3 VDD sg13_lv_pmos w=0.74u l=0.13u

* output inverters
MNO1 S sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO1 S sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNO2 CO cob VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO2 CO cob VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
