* spacing_detector testbench
* expects: zero_offset_mv dac_step_mv dac_step_deg gain_mv_per_deg gain_ratio settle_ns dac_settle_ns ripple_mv ripple_deg
* expects: i_spacing_deg q_spacing_deg xor_deg ck_duty_deg
* ----------------------------------------------------------------------------
* spacing_detector.spice   spacing detector testbench
* ----------------------------------------------------------------------------

* trtol=1 and 10 ps steps hold the readings to 0.2 mV and the gain to 1 % of
* runs at 2.5 ps. The default trtol at 20 ps read the gain 50 % high.
.options method=trap trtol=1

Vdd    vdd    0 {vdd}
Vlogic vlogic 0 {vdd}

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------
* Each phase is a kit inverter into its own output buffer with the ADC's
* 100 fF, so the detector sees real tap edges. Rising taps at 500 MHz: I near
* 0.6 ns, Q 0.5 ns later, then IB and QB. The I tap also clocks the real
* feedback divider. ck and ckb come from kit inverters at 1 GHz.
Vi     i_source   0 pulse({vdd} 0 0.5n 50p 50p 950p 2n)
Vq     q_source   0 pulse({vdd} 0 1.0n 50p 50p 950p 2n)
Vib    ib_source  0 pulse({vdd} 0 1.5n 50p 50p 950p 2n)
Vqb    qb_source  0 pulse({vdd} 0 2.0n 50p 50p 950p 2n)
Vck    ck_source  0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
Vckb   ckb_source 0 pulse({vdd} 0 1.0n 50p 50p 450p 1n)

Xdrive_i  i_source  0 0 vlogic vlogic i_in  sky130_fd_sc_hd__inv_2
Xdrive_q  q_source  0 0 vlogic vlogic q_in  sky130_fd_sc_hd__inv_2
Xdrive_ib ib_source 0 0 vlogic vlogic ib_in sky130_fd_sc_hd__inv_2
Xdrive_qb qb_source 0 0 vlogic vlogic qb_in sky130_fd_sc_hd__inv_2
Xbuffer_i  i_in  i_out  i  vdd 0 output_buffer
Xbuffer_q  q_in  q_out  q  vdd 0 output_buffer
Xbuffer_ib ib_in ib_out ib vdd 0 output_buffer
Xbuffer_qb qb_in qb_out qb vdd 0 output_buffer
Cadc_i  i_out  0 100f
Cadc_q  q_out  0 100f
Cadc_ib ib_out 0 100f
Cadc_qb qb_out 0 100f
Cw_i    i      0 8f
Cw_q    q      0 8f
Cw_ib   ib     0 8f
Cw_qb   qb     0 8f

Rratio0 ratio0 0 1k
Rratio1 ratio1 0 1k
Xdivider i ratio0 ratio1 fb vdd 0 feedback_divider
Cw_fb   fb 0 20f

Xck    ck_source  0 0 vlogic vlogic ck  sky130_fd_sc_hd__inv_2
Xckb   ckb_source 0 0 vlogic vlogic ckb sky130_fd_sc_hd__inv_2
Cw_ck   ck  0 6f
Cw_ckb  ckb 0 6f

* ----------------------------------------------------------------------------
* Select and DAC codes
* ----------------------------------------------------------------------------
* Every run starts off and selects its source at 1 ns, so a reading never
* carries the kick of an earlier source. Runs, in order:
*   1  I-to-Q, Q on time, code 64, then code 96 from 90 ns
*   2  I-to-Q, Q 2 degrees late, code 64
*   3  zero to 90 ns, then I spacing (zero toggles its latch from the
*      first ck edge, and its averages take as long as a source's to settle)
*   4  Q spacing
*   5  CK duty
*   6  I spacing with the taps at 400 MHz, for the ripple
Vsel0  select0_source 0 pwl(0 0 1n 0 1.1n {vdd})
Vsel1  select1_source 0 pwl(0 0 1u 0)
Vsel2  select2_source 0 pwl(0 0 1n 0 1.1n {vdd})
Vdac5  dac5_source    0 pwl(0 0 90n 0 90.1n {vdd})
Rsel0  select0_source select0 1k
Rsel1  select1_source select1 1k
Rsel2  select2_source select2 1k
Rdac0  0   dac0 1k
Rdac1  0   dac1 1k
Rdac2  0   dac2 1k
Rdac3  0   dac3 1k
Rdac4  0   dac4 1k
Rdac5  dac5_source dac5 1k
Rdac6  vdd dac6 1k

* ----------------------------------------------------------------------------
* Detector and comparator
* ----------------------------------------------------------------------------
* The comparator is held idle (clk low through 1 kOhm), so the averages carry
* no decision kickback.
Xdet   ck ckb i ib q qb select0 select1 select2 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+      avgp avgn vdd 0 spacing_detector
Cw_avgp avgp 0 10f
Cw_avgn avgn 0 10f
Rclk    0 clk_idle 1k
Xcmp    clk_idle avgp avgn decision vdd 0 comparator
Cw_out  decision 0 5f

* The averages start at mid-supply, near where every source settles.
.ic v(xdet.xaverage_p.first)={vdd/2} v(xdet.xaverage_p.second)={vdd/2} v(avgp)={vdd/2}
.ic v(xdet.xaverage_n.first)={vdd/2} v(xdet.xaverage_n.second)={vdd/2} v(avgn)={vdd/2}

.control
* run 1
tran 10p 120n 0 10p
let supply = v(vdd)[0]
let formula = 2 * 0.918 * supply / 360
let dif = v(avgp) - v(avgn)
meas tran xor_a  avg dif from=70n  to=90n
meas tran step_a avg dif from=110n to=120n

* run 2
alter @Vq[pulse] = [ $&supply 0 1.011111n 50p 50p 950p 2n ]
alter @Vdac5[pwl] = [ 0 0 1u 0 ]
tran 10p 90n 0 10p
let supply = v(vdd)[0]
let dif = v(avgp) - v(avgn)
meas tran xor_b avg dif from=70n to=90n
let gain = (xor_b - tran1.xor_a) / 2
let tolerance = 0.1 * gain
let error = abs(dif - xor_b)
meas tran xor_settled when error=$&tolerance cross=last from=1n to=90n

* run 3
alter @Vq[pulse] = [ $&supply 0 1.0n 50p 50p 950p 2n ]
alter @Vsel1[pwl] = [ 0 0 90n 0 90.1n $&supply ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
tran 10p 180n 0 10p
let supply = v(vdd)[0]
let dif = v(avgp) - v(avgn)
meas tran zero_c avg dif from=80n  to=90n
meas tran i_c    avg dif from=170n to=180n

* run 4
alter @Vsel0[pwl] = [ 0 0 1u 0 ]
alter @Vsel1[pwl] = [ 0 0 1u 0 ]
alter @Vsel2[pwl] = [ 0 0 1n 0 1.1n $&supply ]
tran 10p 50n 0 10p
let supply = v(vdd)[0]
let dif = v(avgp) - v(avgn)
meas tran q_d avg dif from=40n to=50n

* run 5
alter @Vsel1[pwl] = [ 0 0 1n 0 1.1n $&supply ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
tran 10p 50n 0 10p
let supply = v(vdd)[0]
let dif = v(avgp) - v(avgn)
meas tran ck_e avg dif from=40n to=50n

* run 6
alter @Vi[pulse]  = [ $&supply 0 0.5n   50p 50p 1.2n 2.5n ]
alter @Vq[pulse]  = [ $&supply 0 1.125n 50p 50p 1.2n 2.5n ]
alter @Vib[pulse] = [ $&supply 0 1.75n  50p 50p 1.2n 2.5n ]
alter @Vqb[pulse] = [ $&supply 0 2.375n 50p 50p 1.2n 2.5n ]
alter @Vsel0[pwl] = [ 0 0 1n 0 1.1n $&supply ]
tran 10p 50n 0 10p
let dif = v(avgp) - v(avgn)
meas tran ripple_max max dif from=47.5n to=50n
meas tran ripple_min min dif from=47.5n to=50n

let gain = tran2.gain
let zero = tran3.zero_c
let zero_offset_mv = 1e3 * zero
let dac_step_mv = 1e3 * (tran1.step_a - tran1.xor_a) / 32
let gain_mv_per_deg = 1e3 * gain
let gain_ratio = gain / tran1.formula
let dac_step_deg = dac_step_mv / gain_mv_per_deg
let settle_ns = 1e9 * (tran2.xor_settled - 1n)
let ripple_mv = 1e3 * (ripple_max - ripple_min)
let ripple_deg = 0.5 * ripple_mv / gain_mv_per_deg
let i_spacing_deg = (tran3.i_c - zero) / gain
let q_spacing_deg = (tran4.q_d - zero) / gain
let xor_deg = (tran1.xor_a - zero) / gain
let ck_duty_deg = (tran5.ck_e - zero) / gain

* conversion step: run 1 from code 64 to 96 at 90 ns, to 0.1 degree
setplot tran1
let tolerance = 0.1 * tran2.gain
let error = abs(dif - step_a)
meas tran dac_settled when error=$&tolerance cross=last from=90n to=120n
let dac_settle_ns = 1e9 * (dac_settled - 90n)
setplot tran6
let dac_settle_ns = tran1.dac_settle_ns
print zero_offset_mv dac_step_mv dac_step_deg gain_mv_per_deg gain_ratio settle_ns dac_settle_ns
print ripple_mv ripple_deg i_spacing_deg q_spacing_deg xor_deg ck_duty_deg
.endc
