* ----------------------------------------------------------------------------
* settling.spice  oscillator and dividers at the feedback rate
* ----------------------------------------------------------------------------
* The oscillator runs at its fitted frequency divided by osc_divide, so the
* dividers pass its edges with their fitted delay. Nothing toggles at 1 GHz,
* which lets the settling run take long time steps. The bench script
* overrides these values with the fit of its own corner, which holds for the
* band in use only, so the band inputs are not read.
.param osc_vctrl      = 0.9       ; vctrl of the fitted point (V)
.param osc_hz         = 1g        ; ring frequency there
.param osc_kvco       = 225meg    ; local gain (Hz/V)
.param osc_divide     = 20
.param vi_pole        = 30meg     ; V-to-I bandwidth
.param vi_input       = 50f       ; vco_bias input capacitance on vctrl
.param divider_delay  = 150p      ; feedback divider, clock to output

* ----------------------------------------------------------------------------
* Time step
* ----------------------------------------------------------------------------
* Between edges the settling run takes 200 ps steps. trtol = 1 makes ngspice
* shorten them at every edge. At the default of 7 and 100 ps steps the edges at
* the phase detector were placed only to within tens of ps, which scattered the
* error by about 30 ps from cycle to cycle.
.options trtol=1

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
.subckt vco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd vss
cinput  vctrl  vss    {vi_input}
btune   target vss    v = {(osc_hz + osc_kvco*(v(vctrl,vss) - osc_vctrl)) / osc_divide / 1e9}
rpole   target iring  1k
cpole   iring  vss    {1 / (6.2831853*1k*vi_pole)}
.ends vco_bias

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------
* No B-source sharpens an edge. An edge made by a B-source alone is placed
* only to within a time step, which at 100 ps steps gave 14 ps rms of feedback
* jitter, so transistors make the edges here.
.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss
bi   i   vss v = {v(ck,vss)}
bib  ib  vss v = {v(ckb,vss)}
bq   q   vss v = {v(ck,vss)}
bqb  qb  vss v = {v(ckb,vss)}
.ends quad_divider

* The delay is an RC, whose 50 % point lags a fast edge by RC ln 2. Two kit
* inverters restore the edge, and the transistor divider's own output driver
* gives fb its rise time. The phase detector reads the fb edge rate as a
* static offset: the two kit inverters alone gave a 147 ps rise (20 to 80 %)
* against 117 ps on transistors, and -13 ps in lock at tt against -6 ps. The
* copy is inverted to keep the rising edge after three inversions.
.subckt feedback_divider clk ratio0 ratio1 out vdd vss
bcopy   copy   vss    v = {v(vdd,vss) - v(clk,vss)}
rdelay  copy   slow   1k
cdelay  slow   vss    {divider_delay / (0.6931472*1k)}
xfirst  slow   vss vss vdd vdd  middle  sky130_fd_sc_hd__inv_2
xsecond middle vss vss vdd vdd  last    sky130_fd_sc_hd__inv_2
xout_n  out    last   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p  out    last   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends feedback_divider
