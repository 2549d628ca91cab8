* pair, XL2 netlisted with an opening 1 um wider than drawn
.subckt pair LA1 LB1 LA2 LB2 VSS
XL1 LA1 LB1 VSS inductor2 w=8u s=2.5u d=120u nr_r=3
XL2 LA2 LB2 VSS inductor2 w=8u s=2.5u d=101u nr_r=3
.ends pair
