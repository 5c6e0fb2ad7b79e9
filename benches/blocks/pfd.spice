* pfd testbench
* expects: overlap_ps up_width_ps dn_width_ps idle_pulses early_lag_3ns early_lock late_lead_3ns late_lock up_minus_dn_ps up_pair_skew_ps dn_pair_skew_ps
* model: overlap_ps
* ----------------------------------------------------------------------------
* pfd.spice      phase-frequency detector testbench
* ----------------------------------------------------------------------------

.options method=trap klu

Vdd   vdd 0 {vdd}
Vss   vss 0 0

* ----------------------------------------------------------------------------
* Reference and feedback drivers
* ----------------------------------------------------------------------------
* Both inputs come from kit inverters, so the sources are inverted. Ref
* rises at 10 ns + 20 ns * k. Fb follows with the phase offset of its
* segment: 0 ns (cycles 0-3), +1 ns (4-7), +3 ns late (8-11), 3 ns early
* (12-15), then +3 ns with enable low (16-19).
Vref  ref_source 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
Vfb   fb_source  0 pwl(
+ 0n {vdd}
+     10n {vdd}   10.1n 0         20n 0       20.1n {vdd}
+     30n {vdd}   30.1n 0         40n 0       40.1n {vdd}
+     50n {vdd}   50.1n 0         60n 0       60.1n {vdd}
+     70n {vdd}   70.1n 0         80n 0       80.1n {vdd}
+     91n {vdd}   91.1n 0        101n 0      101.1n {vdd}
+    111n {vdd}  111.1n 0        121n 0      121.1n {vdd}
+    131n {vdd}  131.1n 0        141n 0      141.1n {vdd}
+    151n {vdd}  151.1n 0        161n 0      161.1n {vdd}
+    173n {vdd}  173.1n 0        183n 0      183.1n {vdd}
+    193n {vdd}  193.1n 0        203n 0      203.1n {vdd}
+    213n {vdd}  213.1n 0        223n 0      223.1n {vdd}
+    233n {vdd}  233.1n 0        243n 0      243.1n {vdd}
+    247n {vdd}  247.1n 0        257n 0      257.1n {vdd}
+    267n {vdd}  267.1n 0        277n 0      277.1n {vdd}
+    287n {vdd}  287.1n 0        297n 0      297.1n {vdd}
+    307n {vdd}  307.1n 0        317n 0      317.1n {vdd}
+    333n {vdd}  333.1n 0        343n 0      343.1n {vdd}
+    353n {vdd}  353.1n 0        363n 0      363.1n {vdd}
+    373n {vdd}  373.1n 0        383n 0      383.1n {vdd}
+    393n {vdd}  393.1n 0        403n 0      403.1n {vdd}
+ )
Xrefdrive ref_source vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Xfbdrive  fb_source  vss vss vdd vdd fb  sky130_fd_sc_hd__inv_2
Cref  ref 0 4f    ; 20 um of route
Cfb   fb  0 4f    ; 20 um of route

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Venable enable_source 0 pwl(0 0 5n 0 5.1n {vdd} 320n {vdd} 320.1n 0)
Renable enable_source enable 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xpfd ref fb enable up upb dn dnb early late vdd vss pfd

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The charge pump with its bias, ratio code 2, and vctrl held at mid-range by
* a stiff source in place of the loop filter. Each pump input carries 20 um of
* route. A kit inverter stands in for the logic input on early and late.
Vbias_enable  bias_enable_level 0 {vdd}
Rbias_enable  bias_enable_level bias_enable 1k
Xbias bias_enable nbias pbias vdd vss bias

Vratio0 ratio0_level 0 0
Vratio1 ratio1_level 0 {vdd}
Rratio0 ratio0_level ratio0 1k
Rratio1 ratio1_level ratio1 1k
Vhold   hold 0 {vdd/2}
Rhold   hold vctrl 10
Xpump up upb dn dnb enable ratio0 ratio1 nbias vctrl vdd vss charge_pump

Cup   up  0 4f
Cupb  upb 0 4f
Cdn   dn  0 4f
Cdnb  dnb 0 4f
Xearlyload early vss vss vdd vdd early_logic sky130_fd_sc_hd__inv_1
Xlateload  late  vss vss vdd vdd late_logic  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
* The loop model takes the overlap alone, so its run ends after cycle 3.
if $?model_figures
  tran 10p 90n 0 20p
else
  tran 10p 410n 0 20p
end
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let quarter = vdd_level/4

* zero phase error, cycle 3
meas tran up_width trig v(up) val=$&half rise=1 td=65n targ v(up) val=$&half fall=1 td=65n
meas tran dn_width trig v(dn) val=$&half rise=1 td=65n targ v(dn) val=$&half fall=1 td=65n
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
let overlap_ps = (up_width_ps gt dn_width_ps)*up_width_ps + (up_width_ps le dn_width_ps)*dn_width_ps
meas tran up_pair_skew trig v(upb) val=$&half fall=1 td=65n targ v(up) val=$&half rise=1 td=65n
meas tran dn_pair_skew trig v(dnb) val=$&half fall=1 td=65n targ v(dn) val=$&half rise=1 td=65n
let up_pair_skew_ps = up_pair_skew*1e12
let dn_pair_skew_ps = dn_pair_skew*1e12
meas tran early_aligned find v(early) at=88n
meas tran late_aligned find v(late) at=88n
let early_lock = early_aligned gt half
let late_lock = late_aligned gt half

if $?model_figures
  print overlap_ps
else
  * fb 1 ns late, cycle 7
  meas tran up_late trig v(up) val=$&half rise=1 td=145n targ v(up) val=$&half fall=1 td=145n
  meas tran dn_late trig v(dn) val=$&half rise=1 td=145n targ v(dn) val=$&half fall=1 td=145n
  let up_minus_dn_ps = (up_late - dn_late)*1e12

  * fb 3 ns late, cycle 11, and 3 ns early, cycle 15
  meas tran early_lagging find v(early) at=248n
  meas tran late_leading find v(late) at=318n
  let early_lag_3ns = early_lagging gt half
  let late_lead_3ns = late_leading gt half

  * enable low from 320 ns: count up and dn pulses above a quarter of vdd. An
  * output already high when the window opens counts as one pulse.
  let window = (time gt 325n) * (time lt 410n)
  let points = length(time)
  let up_high = (v(up) gt quarter) * window
  let dn_high = (v(dn) gt quarter) * window
  let up_steps = up_high[1,points-1] - up_high[0,points-2]
  let dn_steps = dn_high[1,points-1] - dn_high[0,points-2]
  let up_rises = (up_steps gt 0.5)
  let dn_rises = (dn_steps gt 0.5)
  let idle_pulses = mean(up_rises)*length(up_rises) + mean(dn_rises)*length(dn_rises)

  print overlap_ps up_width_ps dn_width_ps up_pair_skew_ps dn_pair_skew_ps
  print up_minus_dn_ps
  print early_lock late_lock early_lag_3ns late_lead_3ns
  print idle_pulses
end
.endc
