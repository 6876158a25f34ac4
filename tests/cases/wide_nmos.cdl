* wa_rbuf_2 with one NMOS wider than the row, which must be split into fingers

.SUBCKT wa_rbuf_2 A X VDD VSS
MN1 X A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
