* ----------------------------------------------------------------------------
* gazquad.spice   top level: PLL, trims, taps and detector
* ----------------------------------------------------------------------------
* Wire loads are estimates at 0.2 fF per um of planned route, written beside
* each net. Leaf blocks come from their own files.

.subckt gazquad ref bias_enable loop_enable preset ratio0 ratio1
+ band0 band1 band2 band3 duty0 duty1 duty2 duty3 duty4
+ skew0 skew1 skew2 skew3 skew4 select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 compare_clock
+ i q ib qb fb early late compare_out vctrl vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias bias_enable nbias pbias vdd vss bias
cw_nbias   nbias   vss 40f   ; 200 um to the pump
cw_pbias   pbias   vss 20f   ; 100 um to vco_bias

* ----------------------------------------------------------------------------
* Phase detector, pump and filter
* ----------------------------------------------------------------------------
xpfd ref fb loop_enable up upb dn dnb early late vdd vss pfd
cw_up      up      vss 4f    ; 20 um
cw_upb     upb     vss 4f
cw_dn      dn      vss 4f
cw_dnb     dnb     vss 4f
cw_ref     ref     vss 10f   ; 50 um from the pad driver

xpump up upb dn dnb loop_enable ratio0 ratio1 nbias vctrl vdd vss charge_pump
xfilter vctrl preset vdd vss loop_filter
cw_vctrl   vctrl   vss 20f   ; 100 um across the filter

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd vss vco_bias
cw_iring   iring   vss 10f   ; 50 um rail into the ring
xring iring ring_out vdd vss ring
cw_ring    ring_out vss 4f   ; 20 um

* ----------------------------------------------------------------------------
* Duty trim and quadrature divider
* ----------------------------------------------------------------------------
xduty ring_out duty0 duty1 duty2 duty3 duty4 ck ckb vdd vss duty_trim
cw_ck      ck      vss 6f    ; 30 um, matched with ckb
cw_ckb     ckb     vss 6f

xquad ck ckb skew0 skew1 skew2 skew3 skew4 i_core ib_core q_core qb_core vdd vss quad_divider
cw_i_core  i_core  vss 4f    ; 20 um each, matched
cw_ib_core ib_core vss 4f
cw_q_core  q_core  vss 4f
cw_qb_core qb_core vss 4f

* ----------------------------------------------------------------------------
* Output buffers with taps
* ----------------------------------------------------------------------------
xbuffer_i  i_core  i  i_tap  vdd vss output_buffer
xbuffer_q  q_core  q  q_tap  vdd vss output_buffer
xbuffer_ib ib_core ib ib_tap vdd vss output_buffer
xbuffer_qb qb_core qb qb_tap vdd vss output_buffer
cw_i_tap   i_tap   vss 8f    ; 40 um to detector and divider, matched
cw_q_tap   q_tap   vss 8f
cw_ib_tap  ib_tap  vss 8f
cw_qb_tap  qb_tap  vss 8f

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
xdivider i_tap ratio0 ratio1 fb vdd vss feedback_divider
cw_fb      fb      vss 20f   ; 100 um back to the phase detector

* ----------------------------------------------------------------------------
* Spacing detector and comparator
* ----------------------------------------------------------------------------
xdetector ck ckb i_tap ib_tap q_tap qb_tap select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd vss spacing_detector
cw_avgp    avgp    vss 10f   ; 50 um, matched
cw_avgn    avgn    vss 10f
cw_dacp    dacp    vss 10f   ; 50 um, matched
cw_dacn    dacn    vss 10f
xcomparator compare_clock avgp avgn dacp dacn compare_out vdd vss comparator

.ends gazquad
