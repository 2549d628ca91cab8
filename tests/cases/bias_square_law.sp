beta multiplier of square-law devices, K = 4
* SUPPLY
Vdd vdd 0 dc 3.3

* CORE
M1 ngate ngate 0 0 nsquare w=10u l=10u
M2 pgate ngate rtop 0 nsquare w=40u l=10u
R1 rtop 0 10k
M3 ngate pgate vdd vdd psquare w=40u l=10u
M4 pgate pgate vdd vdd psquare w=40u l=10u

* MODELS WITHOUT BODY EFFECT OR CHANNEL-LENGTH MODULATION
.model nsquare nmos level=1 vto=0.5 kp=100u gamma=0 lambda=0
.model psquare pmos level=1 vto=-0.5 kp=40u gamma=0 lambda=0

* The zero-current state is a solution as well, so the operating point is started near the running one.
.nodeset v(ngate)=1 v(pgate)=2

.control
set num_threads=1
op
let gm_r = @m1[gm] * v(rtop) / @m2[id]
let core_ua = @m1[id] * 1e6
echo "gm_r = $&gm_r"
echo "core_ua = $&core_ua"
.endc
.end
