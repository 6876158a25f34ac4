* deliberately garbled: a MOS line with no model
.SUBCKT bad A Y VDD VSS
M1 Y A VSS VSS w=0.74u l=0.13u
.ENDS
