* wa_rbuf_2 whose output port is named Y, not the catalogue's X

.SUBCKT wa_rbuf_2 A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
