* feedback_divider testbench
* expects: ratio_r0 ratio_r1 ratio_r2 delay_ps fmax_ok_700mhz power_uw
* model: delay_ps
* ----------------------------------------------------------------------------
* feedback_divider.spice   division ratios, delay and speed
* ----------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vss      vss      0        0
Vdivider vdivider 0        {vdd}
.options method=trap klu

* static ratio codes
Rhigh    high     vdd      1k
Rlow     low      0        1k

* I clock chains
* Each divider gets its own kit inverter and output buffer, so its clk is a
* real tap with 40 um of route and one input of an idle spacing detector.
Vslow    slow     0        pulse({vdd} 0 0.3n 50p 50p 950p 2n)
Vfast    fast     0        pulse({vdd} 0 0.3n 50p 50p 664.3p 1.4286n)
Xdrive0  slow     vss vss vdd vdd in0 sky130_fd_sc_hd__inv_2
Xbuffer0 in0      adc0     clk0     vdd      vss  output_buffer
Cadc0    adc0     0        120f
Ctap0    clk0     0        8f
Xdrive1  slow     vss vss vdd vdd in1 sky130_fd_sc_hd__inv_2
Xbuffer1 in1      adc1     clk1     vdd      vss  output_buffer
Cadc1    adc1     0        120f
Ctap1    clk1     0        8f
Xdrive2  slow     vss vss vdd vdd in2 sky130_fd_sc_hd__inv_2
Xbuffer2 in2      adc2     clk2     vdd      vss  output_buffer
Cadc2    adc2     0        120f
Ctap2    clk2     0        8f
Xdrive3  fast     vss vss vdd vdd in3 sky130_fd_sc_hd__inv_2
Xbuffer3 in3      adc3     clk3     vdd      vss  output_buffer
Cadc3    adc3     0        120f
Ctap3    clk3     0        8f

* The four taps share the inputs of one idle detector, the ratio 2 divider on
* its I input as in the top level. An idle detector holds its tap gates shut
* through its enable inverters, so the taps see only the tap gates and the
* dummy divider clock loads, and these are placed here as in the detector.
* The dummy loads make the IB, Q and QB taps a little heavier than in the top
* level.
Xdetector_i_on    vdd  detector_i_on                   vdd vss detector_inv
Xdetector_q_on    vdd  detector_q_on                   vdd vss detector_inv
Xdetector_i       clk2 detector_i_on i_gate  i_delayed  vdd vss detector_edge
Xdetector_ib      clk0 detector_i_on ib_gate ib_delayed vdd vss detector_edge
Xdetector_q       clk1 detector_q_on q_gate  q_delayed  vdd vss detector_edge
Xdetector_qb      clk3 detector_q_on qb_gate qb_delayed vdd vss detector_edge
Xdetector_load_ib clk0                                  vdd vss detector_divider_load
Xdetector_load_q  clk1                                  vdd vss detector_divider_load
Xdetector_load_qb clk3                                  vdd vss detector_divider_load

* dividers at ratio 0, 1 and 2, and ratio 2 at 700 MHz
* The ratio 2 divider at 500 MHz is on its own supply for the power figure.
Xdivider0 clk0     low      low      fb0      vdd      vss  feedback_divider
Xdivider1 clk1     high     low      fb1      vdd      vss  feedback_divider
Xdivider2 clk2     low      high     fb2      vdivider vss  feedback_divider
Xdivider3 clk3     low      high     fb3      vdd      vss  feedback_divider

* PFD inputs
* Each output carries 100 um of route to one input of a real PFD, held reset
* with enable low as during the band search. The ref and fb inputs of the PFD
* are built alike, so two PFDs load all four dividers.
Rpfd_enable pfd_enable 0 1k
Xpfd_a    fb0      fb2 pfd_enable up_a upb_a dn_a dnb_a early_a late_a vdd vss pfd
Xpfd_b    fb1      fb3 pfd_enable up_b upb_b dn_b dnb_b early_b late_b vdd vss pfd
Cfb0      fb0      0        20f
Cfb1      fb1      0        20f
Cfb2      fb2      0        20f
Cfb3      fb3      0        20f

* illegal start state
* Every divider starts from the pattern 01010 on its flip-flops, which is
* outside all three counting cycles. It reaches its cycle within five
* clocks, well before the measurements start at 12 ns.
.ic v(xdivider0.qb0)={vdd} v(xdivider0.qb1)=0 v(xdivider0.qb2)={vdd} v(xdivider0.qb3)=0 v(xdivider0.qb4)={vdd}
.ic v(xdivider1.qb0)={vdd} v(xdivider1.qb1)=0 v(xdivider1.qb2)={vdd} v(xdivider1.qb3)=0 v(xdivider1.qb4)={vdd}
.ic v(xdivider2.qb0)={vdd} v(xdivider2.qb1)=0 v(xdivider2.qb2)={vdd} v(xdivider2.qb3)=0 v(xdivider2.qb4)={vdd}
.ic v(xdivider3.qb0)={vdd} v(xdivider3.qb1)=0 v(xdivider3.qb2)={vdd} v(xdivider3.qb3)=0 v(xdivider3.qb4)={vdd}

.control
* The loop model takes the delay alone, so its run ends after the 25th slow
* clock.
if $?model_figures
  tran 25p 55n 0 25p
else
  tran 25p 74n 0 25p
end
let half = 0.5 * v(vdd)[0]

* clock periods at the divider pins
meas tran slow_cycles trig v(clk2) val=half rise=5 targ v(clk2) val=half rise=25
let slow_period = slow_cycles / 20
meas tran fast_cycles trig v(clk3) val=half rise=5 targ v(clk3) val=half rise=25
let fast_period = fast_cycles / 20

* clk rise to out rise at ratio 2
* The launching clk edge is the last one before the out edge. The delay is
* far below one clock period, so whole periods are removed from the span.
meas tran span trig v(clk2) val=half rise=1 td=12n targ v(fb2) val=half rise=1 td=12n
let delay_ps = (span - floor(span / slow_period) * slow_period) * 1e12

if $?model_figures
  print delay_ps
else
  * division ratios after 12 ns
  * Two periods are averaged. If they differ by half a clock or more the count
  * is uneven and 100 is added, so it cannot read as the right ratio.
  meas tran first0 trig v(fb0) val=half rise=1 td=12n targ v(fb0) val=half rise=2 td=12n
  meas tran second0 trig v(fb0) val=half rise=2 td=12n targ v(fb0) val=half rise=3 td=12n
  let ratio_r0 = (first0 + second0) / (2 * slow_period) + 100 * (abs(first0 - second0) gt 0.5 * slow_period)
  meas tran first1 trig v(fb1) val=half rise=1 td=12n targ v(fb1) val=half rise=2 td=12n
  meas tran second1 trig v(fb1) val=half rise=2 td=12n targ v(fb1) val=half rise=3 td=12n
  let ratio_r1 = (first1 + second1) / (2 * slow_period) + 100 * (abs(first1 - second1) gt 0.5 * slow_period)
  meas tran first2 trig v(fb2) val=half rise=1 td=12n targ v(fb2) val=half rise=2 td=12n
  meas tran second2 trig v(fb2) val=half rise=2 td=12n targ v(fb2) val=half rise=3 td=12n
  let ratio_r2 = (first2 + second2) / (2 * slow_period) + 100 * (abs(first2 - second2) gt 0.5 * slow_period)
  meas tran first3 trig v(fb3) val=half rise=1 td=12n targ v(fb3) val=half rise=2 td=12n
  meas tran second3 trig v(fb3) val=half rise=2 td=12n targ v(fb3) val=half rise=3 td=12n
  let ratio_fast = (first3 + second3) / (2 * fast_period) + 100 * (abs(first3 - second3) gt 0.5 * fast_period)
  let fmax_ok_700mhz = abs(ratio_fast - 10) lt 0.01

  * power at ratio 2, one output period
  meas tran supply avg i(vdivider) from=12n to=32n
  let power_uw = -supply * v(vdd)[0] * 1e6

  print ratio_r0 ratio_r1 ratio_r2 delay_ps fmax_ok_700mhz power_uw
end
.endc
