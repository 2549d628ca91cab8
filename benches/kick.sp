da4 kicked transient, a 0.1 mA, 20 ps current pulse into the second drain node

* SUPPLY LEAD
Vdd supply 0 dc {vdd}
Llead supply lead 1n
Rlead lead VDD 0.1

* PORTS
Rport1 port1 0 50
Cblock1 port1 RFIN 1n
Rport2 port2 0 50
Cblock2 port2 RFOUT 1n

* DA4
Xdut RFIN RFOUT VDD 0 da4

* KICK
Ikick 0 xdut.d2 pulse(0 0.1m 1n 5p 5p 20p 1)

.control
set num_threads=1

* The ringing right after the kick against the ringing 8 ns later: a ratio under 1 decays.
tran 0.5p 11n 0 0.5p
meas tran early pp v(xdut.d2) from=1.1n to=3n
meas tran late pp v(xdut.d2) from=9n to=11n
let ring_early_v = early
let ring_late_v = late
let kick_growth = late / early
print ring_early_v ring_late_v kick_growth
.endc
.end
