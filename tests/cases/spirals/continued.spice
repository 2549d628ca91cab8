* demo, inductor2 split over continuation lines with comments between
.subckt demo LA LB VSS
* the spiral
XL1 LA LB VSS
+ inductor2 w=8u s=2.5u
+ d=120u NR_R = 3 ; three turns
RX LA LB 1k
.ends demo
