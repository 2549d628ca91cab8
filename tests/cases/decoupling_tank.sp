.subckt da4_decap VDD VSS
C1 VDD VSS 100p
.ends da4_decap
