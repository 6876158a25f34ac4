* wa_cmp42_1: 4-2 compressor of NFS and FS multiplexers
* S = P0^P1^P2^P3^CIN (FS), COUT = maj(P0,P1,P2) (NFS), C = maj(P0^P1^P2,P3,CIN) (NFS)
* P1, P3 and CIN enter only level restorers (inverter with a weak pull-up keeper)
* the restored copies drive only gates of the XOR and sum pass devices, because at vdd - 0.55 on
* the slow corner a restorer sinks a few microamps and could not pull a chain of pass nodes in 2 ns

.SUBCKT wa_cmp42_1 P0 P1 P2 P3 CIN S C COUT VDD VSS
*.PININFO P0:I P1:I P2:I P3:I CIN:I S:O C:O COUT:O VDD:B VSS:B

* restorer for P1
MNR1 p1b P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPR1 p1b P1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPK1 P1 p1b VDD VDD sg13_lv_pmos w=0.15u l=0.46u
MNT1 p1r p1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPT1 p1r p1b VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* restorer for P3
MNR3 p3b P3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPR3 p3b P3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPK3 P3 p3b VDD VDD sg13_lv_pmos w=0.15u l=0.46u
MNT3 p3r p3b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPT3 p3r p3b VDD VDD sg13_lv_pmos w=1.06u l=0.13u

* restorer for CIN
MNRC cinb CIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPRC cinb CIN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPKC CIN cinb VDD VDD sg13_lv_pmos w=0.15u l=0.46u
MNTC cinr cinb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPTC cinr cinb VDD VDD sg13_lv_pmos w=1.06u l=0.13u

* input buffers for P0 and P2
MNI0 p0b P0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI0 p0b P0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNI2 p2b P2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI2 p2b P2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNB2 p2r p2b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPB2 p2r p2b VDD VDD sg13_lv_pmos w=1.06u l=0.13u

* x1 = P0 ^ P1
MNX1A x1 p1b P0 VSS sg13_lv_nmos w=0.50u l=0.13u
MPX1A x1 p1r P0 VDD sg13_lv_pmos w=0.74u l=0.13u
MNX1B x1 p1r p0b VSS sg13_lv_nmos w=0.50u l=0.13u
MPX1B x1 p1b p0b VDD sg13_lv_pmos w=0.74u l=0.13u
MNI1 x1b x1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI1 x1b x1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* x2 = P2 ^ P3
MNX2A x2 p3b p2r VSS sg13_lv_nmos w=0.50u l=0.13u
MPX2A x2 p3r p2r VDD sg13_lv_pmos w=0.74u l=0.13u
MNX2B x2 p3r p2b VSS sg13_lv_nmos w=0.50u l=0.13u
MPX2B x2 p3b p2b VDD sg13_lv_pmos w=0.74u l=0.13u
MNI3 x2b x2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI3 x2b x2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* x3 = x1 ^ x2
MNX3A x3 x1 x2b VSS sg13_lv_nmos w=0.50u l=0.13u
MPX3A x3 x1b x2b VDD sg13_lv_pmos w=0.74u l=0.13u
MNX3B x3 x1b x2 VSS sg13_lv_nmos w=0.50u l=0.13u
MPX3B x3 x1 x2 VDD sg13_lv_pmos w=0.74u l=0.13u
MNI4 x3b x3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPI4 x3b x3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* sum: sb = !(x3 ^ CIN), S = !sb
MNSA sb x3 cinr VSS sg13_lv_nmos w=0.50u l=0.13u
MPSA sb x3b cinr VDD sg13_lv_pmos w=0.74u l=0.13u
MNSB sb x3b cinb VSS sg13_lv_nmos w=0.50u l=0.13u
MPSB sb x3 cinb VDD sg13_lv_pmos w=0.74u l=0.13u
MNO S sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO S sb VDD VDD sg13_lv_pmos w=1.06u l=0.13u

* NFS carries through single NMOS pass devices
MNCO1 COUT x1 p2r VSS sg13_lv_nmos w=0.74u l=0.13u
MNCO0 COUT x1b p1r VSS sg13_lv_nmos w=0.74u l=0.13u
MNC1 C x3 cinr VSS sg13_lv_nmos w=0.74u l=0.13u
MNC0 C x3b p3r VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
