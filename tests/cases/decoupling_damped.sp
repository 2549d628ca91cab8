.subckt da4_decap VDD VSS
C1 VDD VSS 15p
R1 VDD damped 2.9
C2 damped VSS 135p
.ends da4_decap
