* da4 stand-in: a single-pole S21 at 5 GHz, unequal resistive ports and 10 mA from VDD at 1.2 V
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 100
Gpole VSS pole RFIN VSS 1m
Rpole pole VSS 1k
Cpole pole VSS 31.831f
Gout VSS RFOUT pole VSS 75m
Rout RFOUT VSS 200
Rdd VDD VSS 119.9
.ends da4
