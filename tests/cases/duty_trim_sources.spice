* duty_trim known answer
* ----------------------------------------------------------------------------
* duty_trim_sources.spice   known clocks for the duty_trim measurements
* ----------------------------------------------------------------------------
* 1 GHz clocks with 50 ps edges at 42, 46 and 58 % duty. ckb16 falls 4 ps
* before ck16 rises, ck16 rises 333 ps after in16, and a 7.2 kOhm load on
* vdd16 draws 250 uA. The expected answers are:
*   duty_code0_pct 42, duty_code16_pct 46, duty_code31_pct 58
*   step_pct 0.516129, ck_ckb_skew_ps 4, delay_ps 333, power_uw 450
.param vdd=1.8
Vdd    vdd    0 {vdd}
Vdd16  vdd16  0 {vdd}
Rload  vdd16  0 7.2k
Vck0   ck0    0 pulse(0 {vdd} 1n 50p 50p 370p 1n)
Vck16  ck16   0 pulse(0 {vdd} 1n 50p 50p 410p 1n)
Vck31  ck31   0 pulse(0 {vdd} 1n 50p 50p 530p 1n)
Vckb16 ckb16  0 pulse({vdd} 0 0.996n 50p 50p 450p 1n)
Vin16  in16   0 pulse(0 {vdd} 0.667n 50p 50p 600p 1n)
