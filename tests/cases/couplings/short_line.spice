* quad_divider, a capacitor line without its value
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
Cw0 i ck 1.30f
Cw1 ib ck
Cw2 q ck 1.00f
Cw3 qb ck 1.00f
.ends quad_divider
