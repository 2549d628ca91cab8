* Dividers from VDD to RFOUT (150 ohm over 100 ohm) and to RFIN (50 ohm over 50 ohm), and 1 nF across VDD
.subckt da4 RFIN RFOUT VDD VSS
Rtop2 VDD RFOUT 150
Rbottom2 RFOUT VSS 100
Rtop1 VDD RFIN 50
Rbottom1 RFIN VSS 50
Cvdd VDD VSS 1n
.ends da4
