gain_cell small-signal figures at VGS = 0.6 V and VDS = 0.6 V

* SOURCES
Vg g 0 dc 0.6 ac 1
Vd d 0 dc 0.6 ac 0

* CIRCUIT
X1 d g 0 gain_cell

.control
set num_threads=1
op
print -i(vd)

* GATE DRIVEN, DRAIN AC GROUNDED
ac lin 1 100meg 100meg
let gm_ms = -real(i(vd)) * 1e3
let cin_ff = -imag(i(vg)) / (2 * pi * 100e6) * 1e15
print gm_ms cin_ff

* DRAIN DRIVEN, GATE AC GROUNDED
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 100meg 100meg
let cout_ff = -imag(i(vd)) / (2 * pi * 100e6) * 1e15
let gds_ms = -real(i(vd)) * 1e3
print cout_ff gds_ms
.endc
.end
