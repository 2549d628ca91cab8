* pair, two spirals of three turns, XL1 with the wider opening
.subckt pair LA1 LB1 LA2 LB2 VSS
XL1 LA1 LB1 VSS inductor2 w=8u s=2.5u d=120u nr_r=3
XL2 LA2 LB2 VSS inductor2 w=8u s=2.5u d=100u nr_r=3
.ends pair
