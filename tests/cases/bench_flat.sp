* da4 stand-in whose S21 is flat to 60 GHz
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 100
Gout VSS RFOUT RFIN VSS 75m
Rout RFOUT VSS 200
Rdd VDD VSS 119.9
.ends da4
