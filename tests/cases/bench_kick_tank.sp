* A parallel tank on the kicked node, R 1 kohm, L 1 nH, C 1 pF: 5.03 GHz, envelope exp(-t/(2RC)), 2RC = 2 ns
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Rout RFOUT VSS 50
Rvdd VDD VSS 1k
Rt d2 VSS 1k
Lt d2 VSS 1n
Ct d2 VSS 1p
.ends da4
