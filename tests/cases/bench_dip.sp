* da4 stand-in: the single pole of bench_rolloff.sp at 5 GHz with a notch at 0.5 GHz on the pole node, so that
* S21 falls more than 3 dB below its 1 GHz value below 1 GHz and again only above it
.subckt da4 RFIN RFOUT VDD VSS
Rin RFIN VSS 100
Gpole VSS pole RFIN VSS 1m
Rpole pole VSS 1k
Cpole pole VSS 31.831f
Lnotch pole n1 100n
Cnotch n1 n2 1.01321p
Rnotch n2 VSS 300
Gout VSS RFOUT pole VSS 75m
Rout RFOUT VSS 200
Rdd VDD VSS 119.9
.ends da4
