da4 noise figure at 2 GHz from a 50 ohm source

* SUPPLY LEAD
Vdd supply 0 dc {vdd}
Llead supply lead 1n
Rlead lead VDD 0.1

* PORTS
* Both port resistors are noiseless. The source's own noise at 290 K is put back from the simulated gain in
* the control block, and the load's noise is left out, because it belongs to the load and not to da4.
Vsource drive1 0 dc 0 ac 1
Rport1 drive1 port1 50 noisy=0
Cblock1 port1 RFIN 1n
Rport2 port2 0 50 noisy=0
Cblock2 port2 RFOUT 1n

* DA4
Xdut RFIN RFOUT VDD 0 da4

.control
set num_threads=1

* OUTPUT NOISE ACROSS THE LOAD
* inoise_spectrum is the output noise referred back to the EMF of vsource, so onoise over inoise is the gain
* from the source to the load.
noise v(port2) vsource lin 1 2g 2g
let source_density = 4 * 1.380649e-23 * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2
let nf_2g_db = 10 * log10((onoise_spectrum^2 + source_density) / source_density)
print nf_2g_db
.endc
.end
