* demo, no turns at all
.subckt demo LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2.5u d=120u nr_r=0
.ends demo
