inductor2 model at the measured SG13G2 2 nH octagon without its leads: w = 12 um, s = 3 um, d = 200 um, 2 turns

.include models/inductor2.lib

* PORTS
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* CIRCUIT
* No leads: the reference plane of the measurement is taken at the spiral.
Xspiral p1 p2 0 inductor2 w=12u s=3u d=200u nr_r=2

.control
set num_threads=1
sp dec 100 0.1g 20g
set wr_singlescale
set wr_vecnames
wrdata spiral_sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
