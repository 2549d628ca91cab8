* pair, the instances of two_spirals_wrong_d.spice in the other order
.subckt pair LA1 LB1 LA2 LB2 VSS
XL2 LA2 LB2 VSS inductor2 w=8u s=2.5u d=101u nr_r=3
XL1 LA1 LB1 VSS inductor2 w=8u s=2.5u d=120u nr_r=3
.ends pair
