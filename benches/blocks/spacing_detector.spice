* spacing_detector testbench
* expects: zero_offset_mv dac_step_mv dac_step_deg gain_mv_per_deg gain_ratio settle_ns dac_settle_ns ripple_mv ripple_deg
* expects: i_spacing_deg q_spacing_deg xor_deg ck_duty_deg
* expects: i_spacing_reverse_deg q_spacing_reverse_deg xor_reverse_deg
* expects: i_spacing_chopped_deg q_spacing_chopped_deg xor_chopped_deg
* expects: settle_start_ns settle_source_ns settle_reverse_ns dac_settle_step_ns dac_settle_full_ns dac_idle_ua
* expects: reverse_gain_ratio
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
* The sources below select I-to-Q from off at 1 ns, reversed at 90 ns, with
* the DAC at code 64. Each part alters what it needs from there, so a reading
* never carries the kick of an earlier source.
Vsel0  select0_source 0 pwl(0 0 1n 0 1.1n {vdd})
Vsel1  select1_source 0 pwl(0 0 1u 0)
Vsel2  select2_source 0 pwl(0 0 1n 0 1.1n {vdd})
Vsel3  select3_source 0 pwl(0 0 90n 0 90.1n {vdd})
Vdac0  dac0_source    0 pwl(0 0 1u 0)
Vdac1  dac1_source    0 pwl(0 0 1u 0)
Vdac2  dac2_source    0 pwl(0 0 1u 0)
Vdac3  dac3_source    0 pwl(0 0 1u 0)
Vdac4  dac4_source    0 pwl(0 0 1u 0)
Vdac5  dac5_source    0 pwl(0 0 1u 0)
Vdac6  dac6_source    0 pwl(0 {vdd} 1u {vdd})
Rsel0  select0_source select0 1k
Rsel1  select1_source select1 1k
Rsel2  select2_source select2 1k
Rsel3  select3_source select3 1k
Rdac0  dac0_source dac0 1k
Rdac1  dac1_source dac1 1k
Rdac2  dac2_source dac2 1k
Rdac3  dac3_source dac3 1k
Rdac4  dac4_source dac4 1k
Rdac5  dac5_source dac5 1k
Rdac6  dac6_source dac6 1k

* ----------------------------------------------------------------------------
* Detector and comparator
* ----------------------------------------------------------------------------
* The comparator is held idle (clk low through 1 kOhm), so the averages carry
* no decision kickback. Its second pair is the DAC's load.
Xdet   ck ckb i ib q qb select0 select1 select2 select3
+      dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd 0 spacing_detector
Cw_avgp avgp 0 10f
Cw_avgn avgn 0 10f
Cw_dacp dacp 0 10f
Cw_dacn dacn 0 10f
Rclk    0 clk_idle 1k
Xcmp    clk_idle avgp avgn dacp dacn decision vdd 0 comparator
Cw_out  decision 0 5f

* The averages start at mid-supply, near where every source settles.
.ic v(xdet.xaverage_p.first)={vdd/2} v(xdet.xaverage_p.second)={vdd/2} v(avgp)={vdd/2}
.ic v(xdet.xaverage_n.first)={vdd/2} v(xdet.xaverage_n.second)={vdd/2} v(avgn)={vdd/2}

* ----------------------------------------------------------------------------
* Parts
* ----------------------------------------------------------------------------
* Each part below runs as its own deck. The figures that take readings of
* more than one part (the gain, the readings in degrees and the source
* settling) are formed from the printed readings and the written averages by
* gazquad/detector.py, so the readings are printed to eight digits.
.control
set numdgt=8
.endc

* part: xor
* I-to-Q, Q on time. The DAC steps from code 64 to 96 at 20 ns, to 0 at
* 45 ns, to 127 at 60 ns and back to 64 at 95 ns.
.control
let high = @vdd[dc]
alter @Vdac0[pwl] = [ 0 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac1[pwl] = [ 0 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac2[pwl] = [ 0 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac3[pwl] = [ 0 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac4[pwl] = [ 0 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac5[pwl] = [ 0 0 20n 0 20.1n $&high 45n $&high 45.1n 0 60n 0 60.1n $&high 95n $&high 95.1n 0 ]
alter @Vdac6[pwl] = [ 0 $&high 45n $&high 45.1n 0 60n 0 60.1n $&high ]
tran 10p 180n 0 10p
let supply = v(vdd)[0]
let dif = v(avgp) - v(avgn)
let ladder = v(dacp) - v(dacn)
meas tran xor_a   avg dif    from=70n  to=90n
meas tran xor_r   avg dif    from=170n to=180n
meas tran code64  avg ladder from=170n to=180n
meas tran code96  avg ladder from=40n  to=45n
meas tran code127 avg ladder from=90n  to=95n
let step = (code96 - code64) / 32
let tolerance = 0.1 * abs(step)
let error = abs(ladder - code96)
meas tran step_settled when error=$&tolerance cross=last from=20n to=45n
let error = abs(ladder - code127)
meas tran full_settled when error=$&tolerance cross=last from=60n to=95n
let dac_step_mv = 1e3 * step
let dac_settle_step_ns = 1e9 * (step_settled - 20n)
let dac_settle_full_ns = 1e9 * (full_settled - 60n)
let dac_settle_ns = 0.5 * (dac_settle_step_ns + dac_settle_full_ns + abs(dac_settle_step_ns - dac_settle_full_ns))
wrdata average.txt dif
print supply xor_a xor_r
print dac_step_mv dac_settle_ns dac_settle_step_ns dac_settle_full_ns
.endc

* part: xor_late
* I-to-Q, Q 2 degrees late
.control
let high = @vdd[dc]
alter @Vq[pulse] = [ $&high 0 1.011111n 50p 50p 950p 2n ]
tran 10p 180n 0 10p
let dif = v(avgp) - v(avgn)
meas tran xor_b   avg dif from=70n  to=90n
meas tran xor_b_r avg dif from=170n to=180n
wrdata average.txt dif
print xor_b xor_b_r
.endc

* part: i_spacing
* Zero to 90 ns, I spacing to 180 ns, then I spacing reversed
.control
let high = @vdd[dc]
alter @Vsel1[pwl] = [ 0 0 90n 0 90.1n $&high ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
alter @Vsel3[pwl] = [ 0 0 180n 0 180.1n $&high ]
tran 10p 270n 0 10p
let dif = v(avgp) - v(avgn)
meas tran zero_c avg dif from=80n  to=90n
meas tran i_c    avg dif from=170n to=180n
meas tran i_r    avg dif from=260n to=270n
wrdata average.txt dif
print zero_c i_c i_r
.endc

* part: q_spacing
* Q spacing, reversed at 90 ns
.control
alter @Vsel0[pwl] = [ 0 0 1u 0 ]
tran 10p 180n 0 10p
let dif = v(avgp) - v(avgn)
meas tran q_d avg dif from=80n  to=90n
meas tran q_r avg dif from=170n to=180n
print q_d q_r
.endc

* part: ck_duty
* CK duty
.control
let high = @vdd[dc]
alter @Vsel0[pwl] = [ 0 0 1u 0 ]
alter @Vsel1[pwl] = [ 0 0 1n 0 1.1n $&high ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
alter @Vsel3[pwl] = [ 0 0 1u 0 ]
tran 10p 50n 0 10p
let dif = v(avgp) - v(avgn)
meas tran ck_e avg dif from=40n to=50n
print ck_e
.endc

* part: ripple
* I spacing with the taps at 400 MHz
.control
let high = @vdd[dc]
alter @Vi[pulse]  = [ $&high 0 0.5n   50p 50p 1.2n 2.5n ]
alter @Vq[pulse]  = [ $&high 0 1.125n 50p 50p 1.2n 2.5n ]
alter @Vib[pulse] = [ $&high 0 1.75n  50p 50p 1.2n 2.5n ]
alter @Vqb[pulse] = [ $&high 0 2.375n 50p 50p 1.2n 2.5n ]
alter @Vsel1[pwl] = [ 0 0 1n 0 1.1n $&high ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
alter @Vsel3[pwl] = [ 0 0 1u 0 ]
tran 10p 50n 0 10p
let dif = v(avgp) - v(avgn)
meas tran ripple_max max dif from=47.5n to=50n
meas tran ripple_min min dif from=47.5n to=50n
let ripple_mv = 1e3 * (ripple_max - ripple_min)
print ripple_mv
.endc

* part: idle
* Off at code 0; the parked DAC's current is read from Ra and the p termination
.control
alter @Vsel0[pwl] = [ 0 0 1u 0 ]
alter @Vsel2[pwl] = [ 0 0 1u 0 ]
alter @Vsel3[pwl] = [ 0 0 1u 0 ]
alter @Vdac6[pwl] = [ 0 0 1u 0 ]
tran 10p 5n 0 10p
let across_a = abs(v(dacp) - v(dacn)) / 7.8e3
let across_end = abs(v(xdet.foot) - v(xdet.p0)) / 80e3
meas tran idle_a avg across_a from=4n to=5n
meas tran idle_end avg across_end from=4n to=5n
let dac_idle_ua = 1e6 * (idle_a + idle_end)
print dac_idle_ua
.endc
