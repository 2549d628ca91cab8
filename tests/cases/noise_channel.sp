sg13_lv_nmos drain noise, one half of a 32-finger gain cell at da4's bias at tt

* The drain is held through a noiseless 1 ohm, so its voltage is the drain noise current in ohms.
XM1 drain gate 0 0 sg13_lv_nmos w=72u l=0.13u ng=16
Vgate gate 0 dc 0.592 ac 1
Vline line 0 dc 0.547
Rsense line drain 1 noisy=0

.control
set num_threads=1
noise v(drain) vgate lin 1 2g 2g
let gm_ac = onoise_spectrum / inoise_spectrum
let gamma = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * gm_ac)
print gamma
.endc
.end
