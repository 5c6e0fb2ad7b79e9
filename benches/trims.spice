* trim codes testbench
* ----------------------------------------------------------------------------
* trims.spice     output spacings at trim codes 0, mid and full scale
* ----------------------------------------------------------------------------

.options method=trap klu

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
.param code_low=0 code_mid=16 code_high=31
.param clock_period=1n

Vdd        vdd          0 {vdd}
Vdd_clock  clock_supply 0 {vdd}
Vclock     clock_source 0 pulse(0 {vdd} 1n 50p 50p {clock_period/2 - 50p} {clock_period})

* ----------------------------------------------------------------------------
* One trim setting
* ----------------------------------------------------------------------------
* Everything from the ring's restoring stage to the taps, wired and loaded
* as in the top level, with the ADC's 100 fF on each phase. Each code bit is
* a static source behind 1 kOhm.
.subckt trim_setting clock_source clock_supply i q ib qb vdd vss duty=16 skew=16
Vduty0 duty0_level vss {vdd*(floor(duty/1)  - 2*floor(duty/2))}
Vduty1 duty1_level vss {vdd*(floor(duty/2)  - 2*floor(duty/4))}
Vduty2 duty2_level vss {vdd*(floor(duty/4)  - 2*floor(duty/8))}
Vduty3 duty3_level vss {vdd*(floor(duty/8)  - 2*floor(duty/16))}
Vduty4 duty4_level vss {vdd*(floor(duty/16) - 2*floor(duty/32))}
Vskew0 skew0_level vss {vdd*(floor(skew/1)  - 2*floor(skew/2))}
Vskew1 skew1_level vss {vdd*(floor(skew/2)  - 2*floor(skew/4))}
Vskew2 skew2_level vss {vdd*(floor(skew/4)  - 2*floor(skew/8))}
Vskew3 skew3_level vss {vdd*(floor(skew/8)  - 2*floor(skew/16))}
Vskew4 skew4_level vss {vdd*(floor(skew/16) - 2*floor(skew/32))}
Rduty0 duty0_level duty0 1k
Rduty1 duty1_level duty1 1k
Rduty2 duty2_level duty2 1k
Rduty3 duty3_level duty3 1k
Rduty4 duty4_level duty4 1k
Rskew0 skew0_level skew0 1k
Rskew1 skew1_level skew1 1k
Rskew2 skew2_level skew2 1k
Rskew3 skew3_level skew3 1k
Rskew4 skew4_level skew4 1k

* 1 GHz through two kit inverters of its own, as the ring's restoring stage
Xclock1 clock_source vss vss clock_supply clock_supply clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid    vss vss clock_supply clock_supply ring_out  sky130_fd_sc_hd__inv_2
Cring   ring_out     vss 4f    ; 20 um

Xduty ring_out duty0 duty1 duty2 duty3 duty4 ck ckb vdd vss duty_trim
Cck     ck      vss 6f    ; 30 um, matched with ckb
Cckb    ckb     vss 6f

Xquad ck ckb skew0 skew1 skew2 skew3 skew4 i_core ib_core q_core qb_core vdd vss quad_divider
Ci_core  i_core  vss 4f   ; 20 um each
Cib_core ib_core vss 4f
Cq_core  q_core  vss 4f
Cqb_core qb_core vss 4f

Xbuffer_i  i_core  i  i_tap  vdd vss output_buffer
Xbuffer_q  q_core  q  q_tap  vdd vss output_buffer
Xbuffer_ib ib_core ib ib_tap vdd vss output_buffer
Xbuffer_qb qb_core qb qb_tap vdd vss output_buffer
Cadc_i     i       vss 100f
Cadc_q     q       vss 100f
Cadc_ib    ib      vss 100f
Cadc_qb    qb      vss 100f
Ci_tap     i_tap   vss 8f    ; 40 um to detector and divider
Cq_tap     q_tap   vss 8f
Cib_tap    ib_tap  vss 8f
Cqb_tap    qb_tap  vss 8f

* the feedback divider at N = 20 on the I tap, and the idle detector with
* the DAC parked at code 0
Xdivider i_tap vss vdd fb vdd vss feedback_divider
Cfb      fb    vss 20f   ; 100 um back to the phase detector
Xdetector ck ckb i_tap ib_tap q_tap qb_tap vss vss vss vss
+ vss vss vss vss vss vss vss avgp avgn dacp dacn vdd vss spacing_detector
Cavgp    avgp  vss 10f
Cavgn    avgn  vss 10f
Cdacp    dacp  vss 10f
Cdacn    dacn  vss 10f
.ends trim_setting

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The record's column order, duty0 mid duty31 skew0 skew31, is the order
* that gazquad/trims.py reads.
Xduty0  clock_source clock_supply duty0_i  duty0_q  duty0_ib  duty0_qb  vdd 0 trim_setting duty={code_low}  skew={code_mid}
Xmid    clock_source clock_supply mid_i    mid_q    mid_ib    mid_qb    vdd 0 trim_setting duty={code_mid}  skew={code_mid}
Xduty31 clock_source clock_supply duty31_i duty31_q duty31_ib duty31_qb vdd 0 trim_setting duty={code_high} skew={code_mid}
Xskew0  clock_source clock_supply skew0_i  skew0_q  skew0_ib  skew0_qb  vdd 0 trim_setting duty={code_mid}  skew={code_low}
Xskew31 clock_source clock_supply skew31_i skew31_q skew31_ib skew31_qb vdd 0 trim_setting duty={code_mid}  skew={code_high}

* ----------------------------------------------------------------------------
* Divider state
* ----------------------------------------------------------------------------
* The source starts low, so ck is low, the Q latch is open and q and qb
* follow ib and i. The quadrature divider has several DC states, and this
* is the one each setting starts from.
.ic v(xduty0.i_core)={vdd}  v(xduty0.ib_core)=0  v(xduty0.q_core)={vdd}  v(xduty0.qb_core)=0
.ic v(xmid.i_core)={vdd}    v(xmid.ib_core)=0    v(xmid.q_core)={vdd}    v(xmid.qb_core)=0
.ic v(xduty31.i_core)={vdd} v(xduty31.ib_core)=0 v(xduty31.q_core)={vdd} v(xduty31.qb_core)=0
.ic v(xskew0.i_core)={vdd}  v(xskew0.ib_core)=0  v(xskew0.q_core)={vdd}  v(xskew0.qb_core)=0
.ic v(xskew31.i_core)={vdd} v(xskew31.ib_core)=0 v(xskew31.q_core)={vdd} v(xskew31.qb_core)=0

* The feedback divider's dynamic nodes start in a legal state as in the loop
* deck. Without them the operating point needed the transient fallback.
.ic v(xduty0.xdivider.qb0)={vdd}  v(xduty0.xdivider.qb1)=0  v(xduty0.xdivider.qb2)={vdd}
+   v(xduty0.xdivider.qb3)=0      v(xduty0.xdivider.qb4)={vdd}
.ic v(xmid.xdivider.qb0)={vdd}    v(xmid.xdivider.qb1)=0    v(xmid.xdivider.qb2)={vdd}
+   v(xmid.xdivider.qb3)=0        v(xmid.xdivider.qb4)={vdd}
.ic v(xduty31.xdivider.qb0)={vdd} v(xduty31.xdivider.qb1)=0 v(xduty31.xdivider.qb2)={vdd}
+   v(xduty31.xdivider.qb3)=0     v(xduty31.xdivider.qb4)={vdd}
.ic v(xskew0.xdivider.qb0)={vdd}  v(xskew0.xdivider.qb1)=0  v(xskew0.xdivider.qb2)={vdd}
+   v(xskew0.xdivider.qb3)=0      v(xskew0.xdivider.qb4)={vdd}
.ic v(xskew31.xdivider.qb0)={vdd} v(xskew31.xdivider.qb1)=0 v(xskew31.xdivider.qb2)={vdd}
+   v(xskew31.xdivider.qb3)=0     v(xskew31.xdivider.qb4)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Four output periods after 6 ns. Every setting has settled by then, and
* the spacings at 6, 10 and 12 ns agree to 0.01 deg at tt.
.tran 20p 14.2n 0 20p
.control
run
wrdata trims.txt v(duty0_i) v(duty0_q) v(duty0_ib) v(duty0_qb) v(mid_i) v(mid_q) v(mid_ib) v(mid_qb) v(duty31_i) v(duty31_q) v(duty31_ib) v(duty31_qb) v(skew0_i) v(skew0_q) v(skew0_ib) v(skew0_qb) v(skew31_i) v(skew31_q) v(skew31_ib) v(skew31_qb)
.endc
