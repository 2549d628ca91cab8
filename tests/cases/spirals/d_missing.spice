* demo, inductor2 without its opening
.subckt demo LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2.5u nr_r=3
.ends demo
