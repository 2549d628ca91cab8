da4 supply current at the operating point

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

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
.endc
.end
