* 50 ohm across RFIN, a noiseless 100 mS transconductance from RFIN to RFOUT, 50 ohm across RFOUT
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Gcell RFOUT VSS RFIN VSS 100m
Rout RFOUT VSS 50
Rdd VDD VSS 1k
.ends da4
