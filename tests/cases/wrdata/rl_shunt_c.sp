series R and L between the ports with a shunt C at port 1
* SOURCES
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
* CIRCUIT
R1 p1 mid 1.5
L1 mid p2 1.7n
C1 p1 0 30f
.control
sp dec 4 0.1G 20G
set wr_singlescale
set wr_vecnames
wrdata rl_shunt_c.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
