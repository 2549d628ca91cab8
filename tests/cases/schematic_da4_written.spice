* da4, written by towpath
.subckt da4_bias VDD VSS OUT
XM1 ngate ngate VSS VSS sg13_lv_nmos w=13.5u l=1.5u ng=3
XM2 pgate ngate rtop VSS sg13_lv_nmos w=54u l=1.5u ng=12
XR3 rtop VSS VSS rppd w=2u l=9.745u b=0
XM4 ngate pgate VDD VDD sg13_lv_pmos w=160u l=1u ng=16
XM5 pgate pgate VDD VDD sg13_lv_pmos w=160u l=1u ng=16
XM6 OUT pgate VDD VDD sg13_lv_pmos w=640u l=1u ng=64
XM7 OUT OUT VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4
XM8 pgate start ngate VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 start ngate VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM10 start VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
.ends da4_bias

.subckt gain_cell_nf32 D G VSS
XM1 D G VSS VSS sg13_lv_nmos w=72u l=0.13u ng=16
XM2 D G VSS VSS sg13_lv_nmos w=72u l=0.13u ng=16
XM3 VSS VSS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM4 VSS VSS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2
.ends gain_cell_nf32

.subckt da4_decap VDD VSS
XM1 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM2 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM3 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM4 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM5 VSS VDD VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM6 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM7 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM8 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM9 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM10 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM11 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM12 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM13 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM14 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM15 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM16 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM17 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM18 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM19 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM20 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM21 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM22 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM23 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM24 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM25 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM26 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM27 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM28 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM29 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM30 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM31 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM32 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM33 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM34 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM35 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM36 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM37 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM38 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM39 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM40 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM41 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM42 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM43 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM44 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM45 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM46 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM47 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XM48 VSS damped VSS VSS sg13_lv_nmos w=250u l=1u ng=50
XR49 VDD damped VSS rsil w=4u l=5.37u b=0
XR50 VDD damped VSS rsil w=4u l=5.37u b=0
XR51 VDD damped VSS rsil w=4u l=5.37u b=0
XR52 VDD damped VSS rsil w=4u l=5.37u b=0
.ends da4_decap

.subckt da4 RFIN RFOUT VDD VSS
XC1 g1 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL2 g1 RFIN VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC3 g1 RFIN VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
XL4 g1 g2 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XR5 g1 g2 VSS rppd w=2u l=1.465u b=0
XL6 g2 g3 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XR7 g2 g3 VSS rppd w=2u l=1.465u b=0
XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XR9 g3 g4 VSS rppd w=2u l=1.465u b=0
XC10 g4 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL11 g4 gt VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC12 g4 gt VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
XR13 gt gc VSS rppd w=3u l=2.045u b=0
XR14 gt gc VSS rppd w=3u l=2.045u b=0
XR15 gt gc VSS rppd w=3u l=2.045u b=0
XR16 gt gc VSS rppd w=3u l=2.045u b=0
XC17 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC18 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC19 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC20 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC21 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC22 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC23 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC24 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC25 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC26 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC27 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC28 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XC29 gc VSS VSS cap_rfcmim w=74.315u l=74.315u wfeed=5u
XR30 bias gc VSS rppd w=1u l=3.6u b=0
XR31 VDD dt VSS rppd w=3u l=2.045u b=0
XR32 VDD dt VSS rppd w=3u l=2.045u b=0
XR33 VDD dt VSS rppd w=3u l=2.045u b=0
XR34 VDD dt VSS rppd w=3u l=2.045u b=0
XC35 d1 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL36 d1 dt VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC37 d1 dt VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
XL38 d1 d2 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XL39 d2 d3 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XL40 d3 d4 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2
XC41 d4 VSS VSS cap_rfcmim w=7.845u l=7.845u wfeed=5u
XL42 d4 RFOUT VSS inductor2 w=8u s=2.5u d=103.9u nr_r=1
XC43 d4 RFOUT VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u
XC44 d2 VSS VSS cap_rfcmim w=9.68u l=9.68u wfeed=5u
XC45 d3 VSS VSS cap_rfcmim w=9.68u l=9.68u wfeed=5u
Xbias VDD VSS bias da4_bias
Xcell1 d1 g1 VSS gain_cell_nf32
Xcell2 d2 g2 VSS gain_cell_nf32
Xcell3 d3 g3 VSS gain_cell_nf32
Xcell4 d4 g4 VSS gain_cell_nf32
Xdecap VDD VSS da4_decap
.ends da4
