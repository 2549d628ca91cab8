* demo, track width written as a word
.subckt demo LA LB VSS
XL1 LA LB VSS inductor2 w=eight s=2.5u d=120u nr_r=3
.ends demo
