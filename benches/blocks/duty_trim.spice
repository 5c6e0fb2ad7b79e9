* duty_trim testbench
* expects: duty_code0_pct duty_code16_pct duty_code31_pct step_pct ck_ckb_skew_ps delay_ps power_uw
* ----------------------------------------------------------------------------
* duty_trim.spice   duty-cycle trim testbench
* ----------------------------------------------------------------------------

.options method=trap klu

Vdd    vdd   0 {vdd}
Vdd16  vdd16 0 {vdd}
Vss    vss   0 0

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
* 1 GHz, 50 % at the 50 % crossings, 50 ps edges. Each instance has its
* own two kit inverters in place of the ring's restoring stage.
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
Xdrive0a  clock_source vss vss vdd vdd clock0  sky130_fd_sc_hd__inv_2
Xdrive0b  clock0       vss vss vdd vdd in0     sky130_fd_sc_hd__inv_2
Xdrive16a clock_source vss vss vdd vdd clock16 sky130_fd_sc_hd__inv_2
Xdrive16b clock16      vss vss vdd vdd in16    sky130_fd_sc_hd__inv_2
Xdrive31a clock_source vss vss vdd vdd clock31 sky130_fd_sc_hd__inv_2
Xdrive31b clock31      vss vss vdd vdd in31    sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Codes 0, 16 and 31
* ----------------------------------------------------------------------------
Rc0b0  code0_0  vss 1k
Rc0b1  code0_1  vss 1k
Rc0b2  code0_2  vss 1k
Rc0b3  code0_3  vss 1k
Rc0b4  code0_4  vss 1k
Rc16b0 code16_0 vss 1k
Rc16b1 code16_1 vss 1k
Rc16b2 code16_2 vss 1k
Rc16b3 code16_3 vss 1k
Rc16b4 code16_4 vdd 1k
Rc31b0 code31_0 vdd 1k
Rc31b1 code31_1 vdd 1k
Rc31b2 code31_2 vdd 1k
Rc31b3 code31_3 vdd 1k
Rc31b4 code31_4 vdd 1k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* The code-16 instance has its own supply for the power figure.
Xtrim0  in0  code0_0  code0_1  code0_2  code0_3  code0_4  ck0  ckb0  vdd   vss duty_trim
Xtrim16 in16 code16_0 code16_1 code16_2 code16_3 code16_4 ck16 ckb16 vdd16 vss duty_trim
Xtrim31 in31 code31_0 code31_1 code31_2 code31_3 code31_4 ck31 ckb31 vdd   vss duty_trim

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each trim drives a quad_divider at skew code 16 over 30 um of matched
* route. The divider outputs carry only their 20 um of route, since the
* output buffers behind them are two stages from the trim.
Rskew_low  skew_low  vss 1k
Rskew_high skew_high vdd 1k
Cck0   ck0   0 6f
Cckb0  ckb0  0 6f
Cck16  ck16  0 6f
Cckb16 ckb16 0 6f
Cck31  ck31  0 6f
Cckb31 ckb31 0 6f
Xquad0  ck0  ckb0  skew_low skew_low skew_low skew_low skew_high i0  ib0  q0  qb0  vdd vss quad_divider
Xquad16 ck16 ckb16 skew_low skew_low skew_low skew_low skew_high i16 ib16 q16 qb16 vdd vss quad_divider
Xquad31 ck31 ckb31 skew_low skew_low skew_low skew_low skew_high i31 ib31 q31 qb31 vdd vss quad_divider
* The source starts low, so every ck starts low with the Q latch open. The
* divider has several DC states, and this is the one each load starts from.
.ic v(i0)={vdd}  v(ib0)=0  v(q0)={vdd}  v(qb0)=0
.ic v(i16)={vdd} v(ib16)=0 v(q16)={vdd} v(qb16)=0
.ic v(i31)={vdd} v(ib31)=0 v(q31)={vdd} v(qb31)=0
Ci0   i0   0 4f
Cib0  ib0  0 4f
Cq0   q0   0 4f
Cqb0  qb0  0 4f
Ci16  i16  0 4f
Cib16 ib16 0 4f
Cq16  q16  0 4f
Cqb16 qb16 0 4f
Ci31  i31  0 4f
Cib31 ib31 0 4f
Cq31  q31  0 4f
Cqb31 qb31 0 4f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
tran 10p 14n 0 20p
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* one settled cycle from 10 ns
meas tran rise_first_0 when v(ck0)=$&half rise=1 td=10n
meas tran fall_0 when v(ck0)=$&half fall=1 td=$&rise_first_0
meas tran rise_next_0 when v(ck0)=$&half rise=1 td=$&fall_0
meas tran rise_first_16 when v(ck16)=$&half rise=1 td=10n
meas tran fall_16 when v(ck16)=$&half fall=1 td=$&rise_first_16
meas tran rise_next_16 when v(ck16)=$&half rise=1 td=$&fall_16
meas tran rise_first_31 when v(ck31)=$&half rise=1 td=10n
meas tran fall_31 when v(ck31)=$&half fall=1 td=$&rise_first_31
meas tran rise_next_31 when v(ck31)=$&half rise=1 td=$&fall_31
let duty_code0_pct = 100*(fall_0 - rise_first_0)/(rise_next_0 - rise_first_0)
let duty_code16_pct = 100*(fall_16 - rise_first_16)/(rise_next_16 - rise_first_16)
let duty_code31_pct = 100*(fall_31 - rise_first_31)/(rise_next_31 - rise_first_31)
let step_pct = (duty_code31_pct - duty_code0_pct)/31

* code 16 edges
let skew_window = rise_first_16 - 200p
meas tran ckb_fall when v(ckb16)=$&half fall=1 td=$&skew_window
let ck_ckb_skew_ps = (rise_first_16 - ckb_fall)*1e12
meas tran in_rise when v(in16)=$&half rise=1 td=10n
meas tran ck_rise when v(ck16)=$&half rise=1 td=$&in_rise
let delay_ps = (ck_rise - in_rise)*1e12

* code 16 supply, whole cycles
meas tran supply_current avg i(Vdd16) from=10n to=14n
let power_uw = -supply_current*vdd_level*1e6

print duty_code0_pct duty_code16_pct duty_code31_pct step_pct
print ck_ckb_skew_ps delay_ps power_uw
.endc
