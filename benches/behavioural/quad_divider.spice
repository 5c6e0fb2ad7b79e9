* ----------------------------------------------------------------------------
* quad_divider.spice  behavioural master-slave divide-by-2
* ----------------------------------------------------------------------------
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
abridge [ck ckb] [dck dckb] behavioural_adc
aloopi dqb dck none none di dib behavioural_dff
aloopq di dckb none none dq dqbx behavioural_dff
ainvert dq dqb behavioural_inverter
anone none behavioural_pulldown_q
.model behavioural_pulldown_q d_pulldown(load=1e-15)
aout [di dib dq dqbx] [i ib q qb] behavioural_dac
.ends quad_divider
