* da4 stand-in: a passive T of 3 nH in, 100 ohm shunt and 100 ohm with 0.3 nH out, whose S11 rises over the whole
* band and whose mu falls from 0.3 GHz to 60 GHz
.subckt da4 RFIN RFOUT VDD VSS
Lin RFIN mid 3n
Rshunt mid VSS 100
Rout mid out 100
Lout out RFOUT 0.3n
Rdd VDD VSS 119.9
.ends da4
