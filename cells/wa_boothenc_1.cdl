* wa_boothenc_1: radix-4 Booth encoder of one digit (Y2IP1, Y2I, Y2IM1) into the one-hot controls
* ZERO, PX, MX, P2X and M2X, after "A Low-Power 16x16-b Parallel Multiplier Utilizing Pass-Transistor
* Logic", Section II: a pass-transistor XOR of Y2IM1 and Y2I with its inverse, feeding
* pass-transistor AND-NAND stages for ZERO, PX and MX (equations (1) to (3)); P2X and M2X of
* Table I through the same XOR.
*   ZERO = !(Y2IM1 ^ Y2I) & !(Y2IM1 ^ Y2IP1)    PX = (Y2IM1 ^ Y2I) & !Y2IP1    MX = (Y2IM1 ^ Y2I) & Y2IP1
*   P2X = Y2IM1 & Y2I & !Y2IP1                   M2X = !Y2IM1 & !Y2I & Y2IP1
* Every pass stage is a transmission gate, so every node swings from rail to rail, and each output
* is the NAND of a pair, restored and driven by an inverter, because it feeds a wa_clbuf or a kit
* gate. The inputs drive gates only: where an input's value passes a channel, a buffered copy does.

.SUBCKT wa_boothenc_1 Y2IM1 Y2I Y2IP1 ZERO PX MX P2X M2X VDD VSS
*.PININFO Y2IM1:I Y2I:I Y2IP1:I ZERO:O PX:O MX:O P2X:O M2X:O VDD:B VSS:B

* input copies: ab = !Y2IM1, aa = Y2IM1, bb = !Y2I, cb = !Y2IP1, cc = Y2IP1
MNA1 ab Y2IM1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPA1 ab Y2IM1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNA2 aa ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA2 aa ab VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MNB1 bb Y2I VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPB1 bb Y2I VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNC1 cb Y2IP1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPC1 cb Y2IP1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNC2 cc cb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPC2 cc cb VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* XOR-XNOR pair: x = Y2IM1 ^ Y2I = Y2I ? ab : aa, and xn = !x
MNX1 x Y2I ab VSS sg13_lv_nmos w=0.74u l=0.13u
MPX1 x bb ab VDD sg13_lv_pmos w=1.06u l=0.13u
MNX2 x bb aa VSS sg13_lv_nmos w=0.74u l=0.13u
MPX2 x Y2I aa VDD sg13_lv_pmos w=1.06u l=0.13u
MNXI xn x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPXI xn x VDD VDD sg13_lv_pmos w=1.06u l=0.13u

* qn = Y2I ^ Y2IP1 = Y2I ? cb : cc, for ZERO
MNQ1 qn Y2I cb VSS sg13_lv_nmos w=0.50u l=0.13u
MPQ1 qn bb cb VDD sg13_lv_pmos w=0.74u l=0.13u
MNQ2 qn bb cc VSS sg13_lv_nmos w=0.50u l=0.13u
MPQ2 qn Y2I cc VDD sg13_lv_pmos w=0.74u l=0.13u

* r = !(Y2I & !Y2IP1) for P2X, s = !(!Y2I & Y2IP1) for M2X
MNR1 r Y2I nr VSS sg13_lv_nmos w=0.50u l=0.13u
MNR2 nr cb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPR1 r Y2I VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MPR2 r cb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNS1 s bb ns VSS sg13_lv_nmos w=0.50u l=0.13u
MNS2 ns Y2IP1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPS1 s bb VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MPS2 s Y2IP1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* NAND halves of the AND-NAND pairs: each passes its second term where the first is 1, and the
* first term, which is then 0 and so the NAND 1, where it is not
* ZEROn = xn ? qn : x
MNZ1 zn xn qn VSS sg13_lv_nmos w=0.50u l=0.13u
MPZ1 zn x qn VDD sg13_lv_pmos w=0.74u l=0.13u
MNZ2 zn x x VSS sg13_lv_nmos w=0.50u l=0.13u
MPZ2 zn xn x VDD sg13_lv_pmos w=0.74u l=0.13u
* PXn = x ? cc : xn
MNP1 pn x cc VSS sg13_lv_nmos w=0.50u l=0.13u
MPP1 pn xn cc VDD sg13_lv_pmos w=0.74u l=0.13u
MNP2 pn xn xn VSS sg13_lv_nmos w=0.50u l=0.13u
MPP2 pn x xn VDD sg13_lv_pmos w=0.74u l=0.13u
* MXn = x ? cb : xn
MNM1 mn x cb VSS sg13_lv_nmos w=0.50u l=0.13u
MPM1 mn xn cb VDD sg13_lv_pmos w=0.74u l=0.13u
MNM2 mn xn xn VSS sg13_lv_nmos w=0.50u l=0.13u
MPM2 mn x xn VDD sg13_lv_pmos w=0.74u l=0.13u
* P2Xn = xn ? r : x
MNT1 tn xn r VSS sg13_lv_nmos w=0.50u l=0.13u
MPT1 tn x r VDD sg13_lv_pmos w=0.74u l=0.13u
MNT2 tn x x VSS sg13_lv_nmos w=0.50u l=0.13u
MPT2 tn xn x VDD sg13_lv_pmos w=0.74u l=0.13u
* M2Xn = xn ? s : x
MNU1 un xn s VSS sg13_lv_nmos w=0.50u l=0.13u
MPU1 un x s VDD sg13_lv_pmos w=0.74u l=0.13u
MNU2 un x x VSS sg13_lv_nmos w=0.50u l=0.13u
MPU2 un xn x VDD sg13_lv_pmos w=0.74u l=0.13u

* output inverters
MNOZ ZERO zn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPOZ ZERO zn VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MNOP PX pn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPOP PX pn VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MNOM MX mn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPOM MX mn VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MNOT P2X tn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPOT P2X tn VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MNOU M2X un VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPOU M2X un VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ENDS
