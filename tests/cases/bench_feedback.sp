* da4 stand-in with positive feedback through Rf and its output returned to VDD, as Rd returns the drain line
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 100
Rf RFIN RFOUT 1k
Gout VSS RFOUT RFIN VSS 50m
Cout RFOUT VSS 0.2p
Rout RFOUT VDD 100
.ends da4
