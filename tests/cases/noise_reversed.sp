* noise_amplifier.sp turned round: the transconductance runs from RFOUT to RFIN
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 50
Gcell RFIN VSS RFOUT VSS 100m
Rout RFOUT VSS 50
Rdd VDD VSS 1k
.ends da4
