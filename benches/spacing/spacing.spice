* spacing bench: clock path, detector and comparator around gazquad_trim
* ----------------------------------------------------------------------------
* spacing.spice   clock path, detector and trim logic in d_cosim
* ----------------------------------------------------------------------------

.param clock_high=0.5n
.param stop=5u

* KLU and device bypass cut the cost of a time point by about a third. Bypass
* moved the I-to-Q reading by 0.02 deg at trtol=3.
.options method=trap klu bypass=1

Vdd    vdd    0 {vdd}
Vclk   clock_supply 0 {vdd}
Vlogic vlogic 0 {vdd}

* ----------------------------------------------------------------------------
* 1 GHz clock
* ----------------------------------------------------------------------------
* Two kit inverters on their own supply stand in for the ring's restoring
* stage. The source high time carries the ring's duty at this corner.
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p {clock_high-50p} 1n)
Xclock1 clock_source 0 0 clock_supply clock_supply clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid    0 0 clock_supply clock_supply ring_out  sky130_fd_sc_hd__inv_2
Cw_ring ring_out 0 4f

* ----------------------------------------------------------------------------
* Duty trim and quadrature divider
* ----------------------------------------------------------------------------
Xduty  ring_out duty0 duty1 duty2 duty3 duty4 ck ckb vdd 0 duty_trim
Cw_ck  ck  0 6f
Cw_ckb ckb 0 6f

Xquad  ck ckb skew0 skew1 skew2 skew3 skew4 i_core ib_core q_core qb_core vdd 0 quad_divider
Cw_i_core  i_core  0 4f
Cw_ib_core ib_core 0 4f
Cw_q_core  q_core  0 4f
Cw_qb_core qb_core 0 4f

* The source starts low, so ck is low and the Q latch open. The divider has
* several DC states, and this is the one the run starts from.
.ic v(i_core)={vdd} v(ib_core)=0 v(q_core)={vdd} v(qb_core)=0

* ----------------------------------------------------------------------------
* Output buffers, ADC loads and taps
* ----------------------------------------------------------------------------
Xbuffer_i  i_core  i  i_tap  vdd 0 output_buffer
Xbuffer_q  q_core  q  q_tap  vdd 0 output_buffer
Xbuffer_ib ib_core ib ib_tap vdd 0 output_buffer
Xbuffer_qb qb_core qb qb_tap vdd 0 output_buffer
Cadc_i  i  0 100f
Cadc_q  q  0 100f
Cadc_ib ib 0 100f
Cadc_qb qb 0 100f
Cw_i_tap  i_tap  0 8f
Cw_q_tap  q_tap  0 8f
Cw_ib_tap ib_tap 0 8f
Cw_qb_tap qb_tap 0 8f

* ----------------------------------------------------------------------------
* Reference, the logic's clock
* ----------------------------------------------------------------------------
* The trims run in lock, where the reference rises with fb. This one
* rises where the feedback divider's output does at tt (15.14 ns and every
* 20 ns after), and the I tap carries the divider's clock input as a
* dummy load instead of the divider itself, which cost a tenth of a run.
Vref    ref 0 pulse({vdd} 0 5.115n 50p 50p 9.95n 20n)
Xload_i i_tap vdd 0 detector_divider_load

* ----------------------------------------------------------------------------
* Detector and comparator
* ----------------------------------------------------------------------------
Xdetector ck ckb i_tap ib_tap q_tap qb_tap select0 select1 select2 select3
+         dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd 0 spacing_detector
Cw_avgp avgp 0 10f
Cw_avgn avgn 0 10f
Cw_dacp dacp 0 10f
Cw_dacn dacn 0 10f

Xcomparator compare_clock avgp avgn dacp dacn decision vdd 0 comparator
Xdecision   decision 0 0 vlogic vlogic decision_in sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------
* The bridges and d_cosim get 10 ps delays instead of their 1 ns defaults.
* Codes leave through 1 kOhm, compare_clock through two kit inverters.
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model trim_logic d_cosim simulation="ivlng" sim_args=["gazquad_trim_cosim.vvp"] delay=10p

Asense [ref decision] [d_ref d_decision] to_logic
Atrim  [d_ref d_decision]
+      [d_select3 d_select2 d_select1 d_select0 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+       d_compare d_duty4 d_duty3 d_duty2 d_duty1 d_duty0 d_skew4 d_skew3 d_skew2 d_skew1 d_skew0
+       d_finished]
+      trim_logic
Adrive [d_select3 d_select2 d_select1 d_select0 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+       d_compare d_duty4 d_duty3 d_duty2 d_duty1 d_duty0 d_skew4 d_skew3 d_skew2 d_skew1 d_skew0
+       d_finished]
+      [select3_source select2_source select1_source select0_source dac6_source dac5_source dac4_source
+       dac3_source dac2_source dac1_source dac0_source compare_source duty4_source duty3_source
+       duty2_source duty1_source duty0_source skew4_source skew3_source skew2_source
+       skew1_source skew0_source finished]
+      from_logic

Rselect0 select0_source select0 1k
Rselect1 select1_source select1 1k
Rselect2 select2_source select2 1k
Rselect3 select3_source select3 1k
Rdac0    dac0_source    dac0    1k
Rdac1    dac1_source    dac1    1k
Rdac2    dac2_source    dac2    1k
Rdac3    dac3_source    dac3    1k
Rdac4    dac4_source    dac4    1k
Rdac5    dac5_source    dac5    1k
Rdac6    dac6_source    dac6    1k
Rduty0   duty0_source   duty0   1k
Rduty1   duty1_source   duty1   1k
Rduty2   duty2_source   duty2   1k
Rduty3   duty3_source   duty3   1k
Rduty4   duty4_source   duty4   1k
Rskew0   skew0_source   skew0   1k
Rskew1   skew1_source   skew1   1k
Rskew2   skew2_source   skew2   1k
Rskew3   skew3_source   skew3   1k
Rskew4   skew4_source   skew4   1k
Xcompare1 compare_source  0 0 vlogic vlogic compare_clockb sky130_fd_sc_hd__inv_2
Xcompare2 compare_clockb  0 0 vlogic vlogic compare_clock  sky130_fd_sc_hd__inv_2
Cfinished finished 0 1f

.csparam stop_time={stop}

.control
* ngspice drops trtol to 1 when any XSPICE device is present, which doubles
* the time points here. Against trtol=1 at 5 ps steps, the detector read the
* I-to-Q spacing 0.65 deg off at the default of 7 and 0.22 deg off at 5, for
* 10 % more Newton iterations.
set xtrtol=5

* Only the vectors read afterwards are kept, which saves about a tenth of
* the run's time. The run ends as soon as the self-test result is valid;
* stop is only the limit for a sequence that never finishes.
save v(i) v(q) v(ib) v(qb) v(ring_out) v(avgp) v(avgn) v(finished)
stop when v(finished) > 0.9
tran 20p $&stop_time 0 20p
wrdata edges.txt v(i) v(q) v(ib) v(qb) v(ring_out) v(avgp) v(avgn)
.endc
