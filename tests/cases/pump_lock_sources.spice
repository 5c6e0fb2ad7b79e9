* pump_lock known answer
* ----------------------------------------------------------------------------
* pump_lock_sources.spice   known vctrl for the pump_lock measurements
* ----------------------------------------------------------------------------
* vctrl = 0.9 V + drift + 1.5 mV sine at 50 MHz. The drift is -30 uV a
* reference cycle while fb is in phase, +90 uV a cycle while it is 100 ps
* late and +50 uV a cycle after enable falls. Moving fb by fb_shift moves the
* in-phase drift along the same line, so the expected answers are:
*   static_offset_ps  25       (zero net charge at 30/120 of 100 ps)
*   ripple_mv         3.0      (peak to peak of the sine)
*   ripple_fund_mv    1.5      (amplitude of the sine)
*   idle_drift_mv     0.5      (ten cycles at 50 uV)
*   lock_residual_ps  0
.param vdd=1.8 fb_shift=0
.param in_phase=-30u late=90u idle=50u amplitude=1.5m
.param slope={in_phase + (late - in_phase)*fb_shift/100p}
Vdd   vdd 0 {vdd}
Bvctrl vctrl 0 v = 0.9 + amplitude*sin(2*pi*50e6*time + 0.7)
+ + (time < 205n ? slope*time/20n
+   : (time < 365n ? slope*205n/20n + late*(time - 205n)/20n
+   : slope*205n/20n + late*160n/20n + idle*(time - 365n)/20n))
