* quad_divider, unequal couplings of either sign
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
Cw0 i ck 1.30f
Cw1 ib ck 1.20f
Cw2 i ckb 1.10f
Cw3 ib ckb 1.35f
Cw4 i vss 3.60f
Cw5 ib vss 3.20f
Cw6 q ck 1.00f
Cw7 qb ck 1.55f
Cw8 q ckb 1.40f
Cw9 qb ckb 1.10f
Cw10 q vss 3.00f
Cw11 qb vss 3.00f
.ends quad_divider
