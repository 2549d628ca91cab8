* demo, half a turn more than can be drawn
.subckt demo LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2.5u d=120u nr_r=2.5
.ends demo
