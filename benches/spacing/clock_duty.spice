* spacing bench clock: duty at ring_out through the kit drivers
* ----------------------------------------------------------------------------
* clock_duty.spice   duty of the spacing bench clock at ring_out
* ----------------------------------------------------------------------------

.param clock_high=0.5n

.options method=trap

Vdd    vdd          0 {vdd}
Vclk   clock_supply 0 {vdd}

* ----------------------------------------------------------------------------
* Clock path as in the spacing bench
* ----------------------------------------------------------------------------
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p {clock_high-50p} 1n)
Xclock1 clock_source 0 0 clock_supply clock_supply clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid    0 0 clock_supply clock_supply ring_out  sky130_fd_sc_hd__inv_2
Cw_ring ring_out 0 4f

Vcode  code_high 0 {vdd}
Rduty0 0         duty0 1k
Rduty1 0         duty1 1k
Rduty2 0         duty2 1k
Rduty3 0         duty3 1k
Rduty4 code_high duty4 1k
Xduty  ring_out duty0 duty1 duty2 duty3 duty4 ck ckb vdd 0 duty_trim
Cw_ck  ck  0 6f
Cw_ckb ckb 0 6f

Rskew0 0 skew0 1k
Rskew1 0 skew1 1k
Rskew2 0 skew2 1k
Rskew3 0 skew3 1k
Rskew4 code_high skew4 1k
Xquad  ck ckb skew0 skew1 skew2 skew3 skew4 i_core ib_core q_core qb_core vdd 0 quad_divider
Cw_i_core  i_core  0 4f
Cw_ib_core ib_core 0 4f
Cw_q_core  q_core  0 4f
Cw_qb_core qb_core 0 4f
.ic v(i_core)={vdd} v(ib_core)=0 v(q_core)={vdd} v(qb_core)=0

.control
tran 5p 16n 0 5p
let half = v(vdd)[0] / 2
meas tran rise_a when v(ring_out)=$&half rise=8
meas tran fall_a when v(ring_out)=$&half fall=1 td=$&rise_a
meas tran rise_b when v(ring_out)=$&half rise=1 td=$&fall_a
meas tran rise_c when v(ring_out)=$&half rise=12
meas tran fall_c when v(ring_out)=$&half fall=1 td=$&rise_c
meas tran rise_d when v(ring_out)=$&half rise=1 td=$&fall_c
let clock_duty_pct = 50 * ((fall_a - rise_a) / (rise_b - rise_a) + (fall_c - rise_c) / (rise_d - rise_c))
print clock_duty_pct
.endc
