da4 start-up from a 1 us VDD ramp, 50 ohm source and load through 1 nF DC blocks

* SUPPLY RAMP AND LEAD
Vdd supply 0 dc 0 pwl(0 0 1u {vdd})
Llead supply lead 1n
Rlead lead VDD 0.1

* PORTS
Vsource source 0 dc 0
Rsource source port1 50
Cblock1 port1 RFIN 1n
Rload port2 0 50
Cblock2 port2 RFOUT 1n

* DA4
Xdut RFIN RFOUT VDD 0 da4

.control
set num_threads=1

* RAMP AND SETTLING
* The largest step is held at 10 ns so that the last crossing into each 1% band is placed within 0.01 us.
tran 10n 150u 0 10n
let last = length(time) - 1
let idd_end_ma = -i(vdd)[last] * 1e3
echo "idd_end_ma = $&idd_end_ma"

* WAVEFORMS FOR THE START-UP READING
* g1 is the gate node that the input DC block charges through, and d4 the lowest and last node of the
* drain line to settle.
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.g1) v(xdut.d4)
.endc
.end
