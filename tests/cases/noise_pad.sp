* A matched T pad of 6.02 dB from RFIN to RFOUT, 50 ohm, loss 4
.subckt da4 RFIN RFOUT VDD VSS
Rseries1 RFIN middle 16.666667
Rshunt middle VSS 66.666667
Rseries2 middle RFOUT 16.666667
Rdd VDD VSS 1k
.ends da4
