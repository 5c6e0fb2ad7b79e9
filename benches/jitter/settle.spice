* band gate settling testbench
* ----------------------------------------------------------------------------
* settle.spice    ring current and frequency after enable and band steps
* ----------------------------------------------------------------------------
.param enable_start=0 enable_time=100n preset_fall=10u band_time=2.5u
.param band_before=8 band_after=4 vcontrol=0.855
.param stop_time=3u step_time=20p

.options method=trap

Vdd     vdd     0  {vdd}
Vdl     vdl     0  {vdd}

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* bias_enable, preset and the band bits come as the logic drives them, each
* through 1k with 100 ps edges. vctrl sits at its preset level. enable_start=1
* starts the run from the operating point with the bias on.
.param edge=100p
Venable enable_level 0 pwl(0 {vdd*enable_start} {enable_time} {vdd*enable_start} {enable_time + edge} {vdd})
Renable enable_level enable 1k
Vpreset preset_level 0 pwl(0 {vdd} {preset_fall} {vdd} {preset_fall + edge} 0)
Rpreset preset_level preset 1k

.param bit0_before={floor(band_before/1) - 2*floor(band_before/2)}
.param bit1_before={floor(band_before/2) - 2*floor(band_before/4)}
.param bit2_before={floor(band_before/4) - 2*floor(band_before/8)}
.param bit3_before={floor(band_before/8) - 2*floor(band_before/16)}
.param bit0_after={floor(band_after/1) - 2*floor(band_after/2)}
.param bit1_after={floor(band_after/2) - 2*floor(band_after/4)}
.param bit2_after={floor(band_after/4) - 2*floor(band_after/8)}
.param bit3_after={floor(band_after/8) - 2*floor(band_after/16)}
Vband0  band0_level 0 pwl(0 {vdd*bit0_before} {band_time} {vdd*bit0_before} {band_time + edge} {vdd*bit0_after})
Vband1  band1_level 0 pwl(0 {vdd*bit1_before} {band_time} {vdd*bit1_before} {band_time + edge} {vdd*bit1_after})
Vband2  band2_level 0 pwl(0 {vdd*bit2_before} {band_time} {vdd*bit2_before} {band_time + edge} {vdd*bit2_after})
Vband3  band3_level 0 pwl(0 {vdd*bit3_before} {band_time} {vdd*bit3_before} {band_time + edge} {vdd*bit3_after})
Rband0  band0_level band0 1k
Rband1  band1_level band1 1k
Rband2  band2_level band2 1k
Rband3  band3_level band3 1k

Vcontrol control 0 {vcontrol}
Rcontrol control vctrl 10k

* ----------------------------------------------------------------------------
* Bias, oscillator and loads
* ----------------------------------------------------------------------------
Xbias     enable nbias pbias vdd 0 bias
Xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd 0 vco_bias
Vsense    iring rail 0
Xring     rail out vdd 0 ring
Cwire     out 0 10f

Vduty4  duty4_level 0 {vdd}
Rduty4  duty4_level duty4 1k
Rduty0  duty0 0 1k
Rduty1  duty1 0 1k
Rduty2  duty2 0 1k
Rduty3  duty3 0 1k
Xduty   out duty0 duty1 duty2 duty3 duty4 ck ckb vdl 0 duty_trim
Cck     ck  0 20f
Cckb    ckb 0 20f

.ic v(xring.p1)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The record holds the ring output, the rail current and the bias nodes.
* Frequency comes from the output's rising edges over a sliding window.
.csparam step_time={step_time}
.csparam stop_time={stop_time}

.control
save v(out) i(vsense) v(xvco_bias.dband) v(xvco_bias.dgate) v(pbias) v(xvco_bias.vband) v(xvco_bias.sense)
tran $&step_time $&stop_time 0 $&step_time
wrdata settle.txt v(out) i(vsense) v(xvco_bias.dband) v(xvco_bias.dgate) v(pbias) v(xvco_bias.vband) v(xvco_bias.sense)
.endc
