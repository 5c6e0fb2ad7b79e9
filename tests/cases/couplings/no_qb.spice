* quad_divider, no capacitor on qb
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
X0 qb ck qb_sample_n vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=2.77 as=0.77 ps=2.77 w=2 l=0.15
Cw0 i ck 1.30f
Cw1 ib ck 1.20f
Cw2 q ck 1.00f
.ends quad_divider
