* da4 stand-in whose gate and drain line settle as single poles after the VDD ramp
.subckt da4 RFIN RFOUT VDD VSS
Egate gsource VSS VDD VSS 0.5
Rfeed gsource g1 10k
Vtap g1 RFIN dc 0
Rline VDD d4 2k
Cline d4 VSS 1n
Rout RFOUT VSS 1k
Rdd VDD VSS 240
.ends da4
