* pump_lock testbench
* expects: static_offset_ps ripple_mv ripple_fund_mv idle_drift_mv lock_residual_ps
* model: static_offset_ps
* ----------------------------------------------------------------------------
* pump_lock.spice   pfd, pump and filter at the lock point
* ----------------------------------------------------------------------------

* The net charge a cycle is a drift of a few microvolts, so the charge
* tolerance is set far below the default of 10 fC. Against a run at
* reltol=1e-5 and chgtol=1e-17 the offset at tt moved by 1 ps.
.options method=trap reltol=3e-4 chgtol=1e-16

Vdd   vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Bias and static codes
* ----------------------------------------------------------------------------
Vbias_enable bias_enable_level 0 {vdd}
Rbias_enable bias_enable_level bias_enable 1k
Xbias bias_enable nbias pbias vdd 0 bias

* ratio 2 (N = 20), filter preset off, mid band
Vratio0  ratio0_level  0 0
Vratio1  ratio1_level  0 {vdd}
Vpreset  preset_level  0 0
Vband_low  band_low_level  0 0
Vband_high band_high_level 0 {vdd}
Rratio0  ratio0_level  ratio0  1k
Rratio1  ratio1_level  ratio1  1k
Rpreset  preset_level  preset  1k
Rband0   band_low_level  band0 1k
Rband1   band_low_level  band1 1k
Rband2   band_low_level  band2 1k
Rband3   band_high_level band3 1k

* ----------------------------------------------------------------------------
* Reference and feedback
* ----------------------------------------------------------------------------
* Both inputs come from kit inverters with equal loads, so the sources are
* inverted. Ref rises at 10 ns + 20 ns * k. Fb is in phase for cycles 0-9,
* 100 ps late for cycles 10-17, and in phase again from cycle 18, where
* enable goes low. fb_shift delays the whole fb pattern, and the second run
* sets it to the static offset found by the first.
.param fb_shift=0
Vref ref_source 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Vfb  fb_source  0 pwl(
+    0.00n {vdd}
+   10.00n {vdd}   10.10n 0   20.00n 0   20.10n {vdd}
+   30.00n {vdd}   30.10n 0   40.00n 0   40.10n {vdd}
+   50.00n {vdd}   50.10n 0   60.00n 0   60.10n {vdd}
+   70.00n {vdd}   70.10n 0   80.00n 0   80.10n {vdd}
+   90.00n {vdd}   90.10n 0  100.00n 0  100.10n {vdd}
+  110.00n {vdd}  110.10n 0  120.00n 0  120.10n {vdd}
+  130.00n {vdd}  130.10n 0  140.00n 0  140.10n {vdd}
+  150.00n {vdd}  150.10n 0  160.00n 0  160.10n {vdd}
+  170.00n {vdd}  170.10n 0  180.00n 0  180.10n {vdd}
+  190.00n {vdd}  190.10n 0  200.00n 0  200.10n {vdd}
+  210.10n {vdd}  210.20n 0  220.10n 0  220.20n {vdd}
+  230.10n {vdd}  230.20n 0  240.10n 0  240.20n {vdd}
+  250.10n {vdd}  250.20n 0  260.10n 0  260.20n {vdd}
+  270.10n {vdd}  270.20n 0  280.10n 0  280.20n {vdd}
+  290.10n {vdd}  290.20n 0  300.10n 0  300.20n {vdd}
+  310.10n {vdd}  310.20n 0  320.10n 0  320.20n {vdd}
+  330.10n {vdd}  330.20n 0  340.10n 0  340.20n {vdd}
+  350.10n {vdd}  350.20n 0  360.10n 0  360.20n {vdd}
+  370.00n {vdd}  370.10n 0  380.00n 0  380.10n {vdd}
+  390.00n {vdd}  390.10n 0  400.00n 0  400.10n {vdd}
+  410.00n {vdd}  410.10n 0  420.00n 0  420.10n {vdd}
+  430.00n {vdd}  430.10n 0  440.00n 0  440.10n {vdd}
+  450.00n {vdd}  450.10n 0  460.00n 0  460.10n {vdd}
+  470.00n {vdd}  470.10n 0  480.00n 0  480.10n {vdd}
+  490.00n {vdd}  490.10n 0  500.00n 0  500.10n {vdd}
+  510.00n {vdd}  510.10n 0  520.00n 0  520.10n {vdd}
+  530.00n {vdd}  530.10n 0  540.00n 0  540.10n {vdd}
+  550.00n {vdd}  550.10n 0  560.00n 0  560.10n {vdd}
+  570.00n {vdd}  570.10n 0  580.00n 0  580.10n {vdd}
+  590.00n {vdd}  590.10n 0  600.00n 0  600.10n {vdd}
+  610.00n {vdd}  610.10n 0  620.00n 0  620.10n {vdd}
+  630.00n {vdd}  630.10n 0  640.00n 0  640.10n {vdd}
+  650.00n {vdd}  650.10n 0  660.00n 0  660.10n {vdd}
+  670.00n {vdd}  670.10n 0  680.00n 0  680.10n {vdd}
+  690.00n {vdd}  690.10n 0  700.00n 0  700.10n {vdd}
+ ) td={fb_shift}
Xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb_drive  fb_source  0 0 vdd vdd fb  sky130_fd_sc_hd__inv_2
Cref  ref 0 10f   ; 50 um of route
Cfb   fb  0 10f   ; matched to ref

Venable enable_level 0 pwl(0 0 2n 0 2.1n {vdd} 365n {vdd} 365.1n 0)
Renable enable_level enable 1k

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
Xpfd    ref fb enable up upb dn dnb early late vdd 0 pfd
Cup     up  0 4f   ; 20 um each
Cupb    upb 0 4f
Cdn     dn  0 4f
Cdnb    dnb 0 4f
Xpump   up upb dn dnb enable ratio0 ratio1 nbias vctrl vdd 0 charge_pump
Xfilter vctrl preset vdd 0 loop_filter
Cvctrl  vctrl 0 20f   ; 100 um across the filter
.ic v(vctrl)=0.9 v(xfilter.integral)=0.9

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* vco_bias is the real load on vctrl. The ring behind it is replaced by a
* 5 kOhm poly resistor, which only sets the mirror's operating point.
Xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd 0 vco_bias
Xring_load iring 0 0 sky130_fd_pr__res_high_po_1p41 l=20
Xearly_load early 0 0 vdd vdd early_logic sky130_fd_sc_hd__inv_1
Xlate_load  late  0 0 vdd vdd late_logic  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each window is one whole reference cycle, k from 5 ns + 20 ns * k, so the
* ripple cancels from the difference of two averages and the drift a cycle
* is the net charge a cycle over the filter capacitance. The in-phase and
* the 100 ps late segments give that charge and the pump current on the same
* capacitance, and the offset is where the net charge goes through zero.
* Two cycles after a phase change, and six after enable falls, are left for
* R1 against C1 and C2 in series (20 ns, 27 ns at ss).
.control
* The loop model takes the offset alone, so its run ends after cycle 17,
* still past the last window it reads.
if $?model_figures
  tran 10p 380n 0 100p
else
  tran 10p 710n 0 100p
end

meas tran cycle3  avg v(vctrl) from=65n  to=85n
meas tran cycle9  avg v(vctrl) from=185n to=205n
meas tran cycle12 avg v(vctrl) from=245n to=265n
meas tran cycle17 avg v(vctrl) from=345n to=365n
let drift_in_phase = (cycle9 - cycle3)/6
let drift_late = (cycle17 - cycle12)/5
let pump_step = drift_late - drift_in_phase
let static_offset_ps = -100*drift_in_phase/pump_step

if $?model_figures
  echo idle drift left out for the loop model
else
  meas tran cycle24 avg v(vctrl) from=485n to=505n
  meas tran cycle34 avg v(vctrl) from=685n to=705n
  let idle_drift_mv = 1000*abs(cycle34 - cycle24)
  print idle_drift_mv
end

* A late fb that does not raise the drift means a dead pump or a swapped
* sign. The offset and every figure at the lock point are then left
* unprinted, so the bench fails.
if pump_step > 0
  print static_offset_ps

  * The loop model takes the offset alone, so its run ends here.
  if $?model_figures
    echo lock point left out for the loop model
  else
    * lock point: fb moved by the static offset, so no net charge flows a
    * cycle and what remains on vctrl is the pump's own ripple. The run goes
    * past the last window because ngspice biases an average that ends on the
    * final time point differently, which would read as a drift.
    let shift = static_offset_ps*1e-12
    alterparam fb_shift = $&shift
    reset
    tran 10p 210n 0 100p

    meas tran lock3 avg v(vctrl) from=65n  to=85n
    meas tran lock9 avg v(vctrl) from=185n to=205n
    let drift_lock = (lock9 - lock3)/6
    let lock_residual_ps = -100*drift_lock/tran1.pump_step

    meas tran ripple_top    max v(vctrl) from=185n to=205n
    meas tran ripple_bottom min v(vctrl) from=185n to=205n
    let ripple_mv = 1000*(ripple_top - ripple_bottom)

    * 50 MHz component over cycles 4-9, any residual drift removed
    let level = v(vctrl) - drift_lock*time/20n
    let in_phase = level*cos(2*pi*50e6*time)
    let quadrature = level*sin(2*pi*50e6*time)
    meas tran cosine integ in_phase   from=85n to=205n
    meas tran sine   integ quadrature from=85n to=205n
    let ripple_fund_mv = 1000*sqrt(cosine^2 + sine^2)*2/120n
    print ripple_mv ripple_fund_mv lock_residual_ps
  end
end
.endc
