da4 S-parameters, two 50 ohm ports from 0.05 to 60 GHz

* SUPPLY LEAD
Vdd supply 0 dc {vdd}
Llead supply lead 1n
Rlead lead VDD 0.1

* PORTS
* An EMF of 2 V behind 50 ohm sends an incident wave of 1 V, so with the other port matched and undriven
* S11 = v(port1) - 1 and S21 = v(port2). The reference planes lie outside the DC blocks.
Vport1 drive1 0 dc 0 ac 2
Rport1 drive1 port1 50
Cblock1 port1 RFIN 1n
Vport2 drive2 0 dc 0 ac 0
Rport2 drive2 port2 50
Cblock2 port2 RFOUT 1n

* DA4
Xdut RFIN RFOUT VDD 0 da4

.control
set num_threads=1

* PORT 1 DRIVEN, THEN PORT 2
* meas with when crashes ngspice 45 on an sp plot, so the S-parameters come from two ac sweeps. The grid is
* linear in steps of 10 MHz. It holds 0.05, 0.1, 1, 8 and 60 GHz as points, and every figure taken at or up to a
* band edge is read at the edge itself. The steps are 0.23% of the frequency at 4.3 GHz and 0.06% at 16 GHz,
* where the least mu of a line without its stabiliser dips sharply.
ac lin 5996 0.05g 60g
set forward = $curplot
alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac lin 5996 0.05g 60g
let s11 = {$forward}.v(port1) - 1
let s21 = {$forward}.v(port2)
let s12 = v(port1)
let s22 = v(port2) - 1

* GAIN AND BANDWIDTH
let s21db = db(s21)
let ghz = frequency / 1e9
meas ac s21_1g_db find s21db at=1g
let s21_3db_level = s21_1g_db - 3
meas ac bw3db_ghz find ghz when s21db=s21_3db_level fall=1 from=1g

* MATCH AND FLATNESS, 0.1 TO 8 GHZ
let s11db = db(s11)
let s22db = db(s22)
meas ac s11_worst_db max s11db from=0.1g to=8g
meas ac s22_worst_db max s22db from=0.1g to=8g
meas ac s21_max_db max s21db from=0.1g to=8g
meas ac s21_min_db min s21db from=0.1g to=8g
let flatness_db = (s21_max_db - s21_min_db) / 2
print flatness_db

* STABILITY FACTOR
let delta = s11 * s22 - s12 * s21
let mu = (1 - mag(s11)^2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
meas ac mu_min min mu from=0.05g to=60g
.endc
.end
