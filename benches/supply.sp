da4 supply rejection at 100 MHz, AC on the far end of the supply lead

* SUPPLY LEAD
Vdd supply 0 dc {vdd} ac 1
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

* RFOUT AGAINST THE VDD PIN
* v(VDD) is the pin's own AC voltage, behind the lead, not the 1 V at the source.
ac lin 1 0.1g 0.1g
let vdd_rejection_db = -db(v(RFOUT) / v(VDD))
print vdd_rejection_db
.endc
.end
