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
* Oscillator
* ----------------------------------------------------------------------------
.subckt vco_bias vctrl band0 band1 band2 band3 pbias iring vdd vss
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

* The delay is an RC, whose 50 % point lags a fast edge by RC ln 2, and two kit
* inverters restore the edge. The PFD would otherwise fire on the slow RC edge
* away from vdd/2 and the settled error would read the PFD threshold.
.subckt feedback_divider clk ratio0 ratio1 out vdd vss
bcopy   copy   vss    v = {v(clk,vss)}
rdelay  copy   slow   1k
cdelay  slow   vss    {divider_delay / (0.6931472*1k)}
xfirst  slow   vss vss vdd vdd  middle  sky130_fd_sc_hd__inv_2
xsecond middle vss vss vdd vdd  out     sky130_fd_sc_hd__inv_2
.ends feedback_divider
