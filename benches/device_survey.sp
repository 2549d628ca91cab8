sg13_lv_nmos survey at tt, 27 C, VDS = 0.6 V, L = 0.13 um, W = 10 um in 10 fingers

.lib cornerMOSlv.lib mos_tt
.temp 27

* SOURCES
Vg g 0 dc 0.6 ac 1
Vd d 0 dc 0.6 ac 0

* CIRCUIT
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10

.control
set num_threads=1

* Each figure is echoed at once, because a vector of one analysis is out of reach after the next.
foreach step 50 60 70
  let vgs = $step / 100
  alter vg dc = $&vgs

  * BIAS
  op
  let id_ua_um = -i(vd) * 1e6 / 10
  echo "id_ua_um_$step = $&id_ua_um"

  * GATE DRIVEN, DRAIN AC GROUNDED
  alter @vg[acmag] = 1
  alter @vd[acmag] = 0
  ac lin 1 100meg 100meg
  let gm_ms_um = -real(i(vd)) * 1e3 / 10
  let cin_ff_um = -imag(i(vg)) / (2 * pi * 100e6) * 1e15 / 10
  echo "gm_ms_um_$step = $&gm_ms_um"
  echo "cin_ff_um_$step = $&cin_ff_um"

  * DRAIN DRIVEN, GATE AC GROUNDED
  alter @vg[acmag] = 0
  alter @vd[acmag] = 1
  ac lin 1 100meg 100meg
  let gds_ms_um = -real(i(vd)) * 1e3 / 10
  let cout_ff_um = -imag(i(vd)) / (2 * pi * 100e6) * 1e15 / 10
  echo "gds_ms_um_$step = $&gds_ms_um"
  echo "cout_ff_um_$step = $&cout_ff_um"
end
.endc
.end
