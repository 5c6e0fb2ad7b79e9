* feedback_divider testbench
* expects: ratio_r0 ratio_r1 ratio_r2 delay_ps fmax_ok_700mhz power_uw
* ----------------------------------------------------------------------------
* feedback_divider.spice   division ratios, delay and speed
* ----------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vss      vss      0        0
Vdivider vdivider 0        {vdd}
.options method=trap

* static ratio codes
Rhigh    high     vdd      1k
Rlow     low      0        1k

* I clock chains
* Each divider gets its own kit inverter and output buffer, so its clk is a
* real I tap loaded as in the top level (detector input and route 15 fF).
Vslow    slow     0        pulse({vdd} 0 0.3n 50p 50p 950p 2n)
Vfast    fast     0        pulse({vdd} 0 0.3n 50p 50p 664.3p 1.4286n)
Xdrive0  slow     vss vss vdd vdd in0 sky130_fd_sc_hd__inv_2
Xbuffer0 in0      adc0     clk0     vdd      vss  output_buffer
Cadc0    adc0     0        120f
Ctap0    clk0     0        15f
Xdrive1  slow     vss vss vdd vdd in1 sky130_fd_sc_hd__inv_2
Xbuffer1 in1      adc1     clk1     vdd      vss  output_buffer
Cadc1    adc1     0        120f
Ctap1    clk1     0        15f
Xdrive2  slow     vss vss vdd vdd in2 sky130_fd_sc_hd__inv_2
Xbuffer2 in2      adc2     clk2     vdd      vss  output_buffer
Cadc2    adc2     0        120f
Ctap2    clk2     0        15f
Xdrive3  fast     vss vss vdd vdd in3 sky130_fd_sc_hd__inv_2
Xbuffer3 in3      adc3     clk3     vdd      vss  output_buffer
Cadc3    adc3     0        120f
Ctap3    clk3     0        15f

* dividers at ratio 0, 1 and 2, and ratio 2 at 700 MHz
* The ratio 2 divider at 500 MHz is on its own supply for the power figure.
Xdivider0 clk0     low      low      fb0      vdd      vss  feedback_divider
Xdivider1 clk1     high     low      fb1      vdd      vss  feedback_divider
Xdivider2 clk2     low      high     fb2      vdivider vss  feedback_divider
Xdivider3 clk3     low      high     fb3      vdd      vss  feedback_divider

* PFD fb input
* The PFD's fb pin carries about 5.5 um of gates, so a kit inv_4 (6.6 um)
* stands in for it, with 5 fF of route.
Xfb0      fb0      vss vss vdd vdd fbb0 sky130_fd_sc_hd__inv_4
Cfb0      fb0      0        5f
Xfb1      fb1      vss vss vdd vdd fbb1 sky130_fd_sc_hd__inv_4
Cfb1      fb1      0        5f
Xfb2      fb2      vss vss vdd vdd fbb2 sky130_fd_sc_hd__inv_4
Cfb2      fb2      0        5f
Xfb3      fb3      vss vss vdd vdd fbb3 sky130_fd_sc_hd__inv_4
Cfb3      fb3      0        5f

* illegal start state
* Every divider starts from the pattern 01010 on its flip-flops, which is
* outside all three counting cycles. It reaches its cycle within five
* clocks, well before the measurements start at 12 ns.
.ic v(xdivider0.qb0)={vdd} v(xdivider0.qb1)=0 v(xdivider0.qb2)={vdd} v(xdivider0.qb3)=0 v(xdivider0.qb4)={vdd}
.ic v(xdivider1.qb0)={vdd} v(xdivider1.qb1)=0 v(xdivider1.qb2)={vdd} v(xdivider1.qb3)=0 v(xdivider1.qb4)={vdd}
.ic v(xdivider2.qb0)={vdd} v(xdivider2.qb1)=0 v(xdivider2.qb2)={vdd} v(xdivider2.qb3)=0 v(xdivider2.qb4)={vdd}
.ic v(xdivider3.qb0)={vdd} v(xdivider3.qb1)=0 v(xdivider3.qb2)={vdd} v(xdivider3.qb3)=0 v(xdivider3.qb4)={vdd}

.control
tran 25p 74n 0 25p
let half = 0.5 * v(vdd)[0]

* clock periods at the divider pins
meas tran slow_cycles trig v(clk2) val=half rise=5 targ v(clk2) val=half rise=25
let slow_period = slow_cycles / 20
meas tran fast_cycles trig v(clk3) val=half rise=5 targ v(clk3) val=half rise=25
let fast_period = fast_cycles / 20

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

* clk rise to out rise at ratio 2
* The launching clk edge is the last one before the out edge. The delay is
* far below one clock period, so whole periods are removed from the span.
meas tran span trig v(clk2) val=half rise=1 td=12n targ v(fb2) val=half rise=1 td=12n
let delay_ps = (span - floor(span / slow_period) * slow_period) * 1e12

* power at ratio 2, one output period
meas tran supply avg i(vdivider) from=12n to=32n
let power_uw = -supply * v(vdd)[0] * 1e6

print ratio_r0 ratio_r1 ratio_r2 delay_ps fmax_ok_700mhz power_uw
.endc
