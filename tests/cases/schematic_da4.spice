* a two-stage line of da4's form, for the schematic check
.subckt da4_bias VDD VSS OUT
XM1 OUT OUT VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4
XM2 start VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
.ends da4_bias

.subckt gain_cell_nf8 D G VSS
XM1 D G VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4
XM2 D G VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4
XM3 VSS VSS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2
.ends gain_cell_nf8

.subckt da4_decap VDD VSS
XM1 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
.ends da4_decap

.subckt da4 RFIN RFOUT VDD VSS
XC1 g1 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL2 g1 RFIN VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC3 g1 RFIN VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
XL4 g1 g2 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XC5 g2 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL6 g2 gt VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC7 g2 gt VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
Xbias VDD VSS bias da4_bias
Xcell1 d1 g1 VSS gain_cell_nf8
Xcell2 d2 g2 VSS gain_cell_nf8
Xdecap VDD VSS da4_decap
.ends da4
