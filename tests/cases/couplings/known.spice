* quad_divider, couplings with a known answer
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
X0 i ck i_sample_n vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=2.77 as=0.77 ps=2.77 w=2 l=0.15
X1 ib ck ib_sample_n vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=2.77 as=0.77 ps=2.77 w=2 l=0.15
Cw0 ck i 1.2e-15
Cw1 i ck 0.05f
Cw2 ck ib 1.15e-15
Cw3 i load_i4 2.0e-15
Cw4 load_i4 ib 5.0e-16
Cw5 i q 4.0e-16
Cw6 ib qb 3.0e-16
Cw7 i ib 1.0e-15
Cw8 i vss 3.0e-15
Cw9 ib vss 2.8e-15
Cw10 ib q_both_low 2.5e-16
Cw11 i i_both_low 1.0e-16
Cw12 i i_sample_p 1.1e-15
Cw13 ib_sample_p ib 1.0e-15
Cw14 ck q 1.0e-15
Cw15 ck qb 7.0e-16
Cw16 q qb 1.2e-15
Cw17 q vss 3.0e-15
Cw18 qb vss 3.0e-15 $ **FLOATING
Cw19 q_both_low qb 2.0e-16
Cw20 ck ckb 2.2e-15
.ends quad_divider
