* ring impulse sensitivity testbench
* ----------------------------------------------------------------------------
* isf.spice       charge kicks into a ring node and the ring rail
* ----------------------------------------------------------------------------
.param band_code=8 vcontrol=0.9
.param kick_charge=2f kick_width=20p kick_start=30n
.param ring_spacing=6.4n ring_kicks=28 rail_spacing=9.4n rail_kicks=8
.param step_time=5p

* KLU is left out, since with it this run diverged at ss.
.options method=trap

Vdd     vdd     0  {vdd}
Vdl     vdl     0  {vdd}

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
Venable enable_level 0 {vdd}
Renable enable_level enable 1k
Xbias   enable nbias pbias vdd 0 bias

* The filter holds vctrl; 1 GOhm sets its level without loading it.
Vcontrol control 0 {vcontrol}
Rcontrol control vctrl 1G
Vpreset  preset_level 0 0
Rpreset  preset_level preset 1k
Xfilter  vctrl preset vdd 0 loop_filter

Vband0  band0_level 0 {vdd*(floor(band_code/1) - 2*floor(band_code/2))}
Vband1  band1_level 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband2  band2_level 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vband3  band3_level 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Rband0  band0_level band0 1k
Rband1  band1_level band1 1k
Rband2  band2_level band2 1k
Rband3  band3_level band3 1k

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
Xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd 0 vco_bias
Vsense  iring rail 0
Xring   rail out vdd 0 ring
Cwire   out 0 10f

Vduty4  duty4_level 0 {vdd}
Rduty4  duty4_level duty4 1k
Rduty0  duty0 0 1k
Rduty1  duty1 0 1k
Rduty2  duty2 0 1k
Rduty3  duty3 0 1k
Xduty   out duty0 duty1 duty2 duty3 duty4 ck ckb vdl 0 duty_trim

* 20 fF on each of ck and ckb for the divider clock inputs and wire. The
* divider itself is left out because it costs 75 % more time a step and does
* not reach the ring nodes.
Cck     ck  0 20f
Cckb    ckb 0 20f

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* A 1 V pulse train is scaled into current pulses of kick_charge each. The
* first ring_kicks go into ring node p1, the next rail_kicks into the rail.
* The spacing is a whole number of periods and a fraction, so successive
* kicks land at well-spread phases of the cycle.
.param ring_end={kick_start + (ring_kicks - 0.5)*ring_spacing}
.param rail_start={kick_start + ring_kicks*ring_spacing}
.param rail_end={rail_start + (rail_kicks - 0.5)*rail_spacing}
.param stop_time={rail_start + rail_kicks*rail_spacing}
.param kick_current={kick_charge/kick_width}
Vring_train ring_train 0 pulse(0 1 {kick_start} 1p 1p {kick_width - 1p} {ring_spacing})
Vrail_train rail_train 0 pulse(0 1 {rail_start} 1p 1p {kick_width - 1p} {rail_spacing})
Rring_train ring_train 0 1k
Rrail_train rail_train 0 1k
Bring_kick 0 xring.p1 i = {kick_current}*v(ring_train)*(time < {ring_end} ? 1 : 0)
Brail_kick 0 rail     i = {kick_current}*v(rail_train)*(time > {rail_start - 1n} && time < {rail_end} ? 1 : 0)

.ic v(xring.p1)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.csparam step_time={step_time}
.csparam stop_time={stop_time}

.control
save v(xring.p1) v(rail) v(ring_train) v(rail_train) i(vsense)
tran $&step_time $&stop_time 0 $&step_time
meas tran rail_mean avg v(rail) from=10n to=$&stop_time
meas tran ring_current avg i(vsense) from=10n to=$&stop_time
print rail_mean ring_current
wrdata isf.txt v(xring.p1) v(rail) v(ring_train) v(rail_train)
.endc
