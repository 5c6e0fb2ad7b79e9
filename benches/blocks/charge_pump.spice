* charge_pump testbench
* expects: icp_r0_ua icp_r1_ua icp_r2_ua mismatch_lock_pct mismatch_range_pct disabled_leak_na up_r0_bottom_ua up_r0_top_ua up_r1_bottom_ua up_r1_top_ua up_r2_bottom_ua up_r2_top_ua mismatch_bottom_pct mismatch_top_pct node_up_pf node_dn_pf
* model: icp_r0_ua icp_r1_ua icp_r2_ua node_up_pf node_dn_pf
* ----------------------------------------------------------------------------
* charge_pump.spice   pump currents, matching and disabled leakage
* ----------------------------------------------------------------------------

.options method=trap klu reltol=1e-4 chgtol=1e-16

Vdd   vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Vbias_enable bias_enable_level 0 {vdd}
Rbias_enable bias_enable_level bias_enable 1k
Xbias bias_enable nbias pbias vdd 0 bias

* ----------------------------------------------------------------------------
* Static pump
* ----------------------------------------------------------------------------
* Codes are parameters so the control block can step them with alterparam.
.param up_on=1 down_on=0 ratio_low=0 ratio_high=1
Vup      up_level      0 {vdd*up_on}
Vupb     upb_level     0 {vdd*(1-up_on)}
Vdn      dn_level      0 {vdd*down_on}
Vdnb     dnb_level     0 {vdd*(1-down_on)}
Vratio0  ratio0_level  0 {vdd*ratio_low}
Vratio1  ratio1_level  0 {vdd*ratio_high}
Venable  enable_level  0 {vdd}
Rup      up_level      up      1k
Rupb     upb_level     upb     1k
Rdn      dn_level      dn      1k
Rdnb     dnb_level     dnb     1k
Rratio0  ratio0_level  ratio0  1k
Rratio1  ratio1_level  ratio1  1k
Renable  enable_level  enable  1k

Vhold hold 0 0.9
Rhold hold vctrl 10
Xpump up upb dn dnb enable ratio0 ratio1 nbias vctrl vdd 0 charge_pump

* ----------------------------------------------------------------------------
* Disabled pump with toggling inputs
* ----------------------------------------------------------------------------
* up and dn toggle at 100 MHz from kit inverters, dn a quarter period later,
* with the pump's own enable held low.
Vtoggle_up   toggle_up_source   0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
Vtoggle_upb  toggle_upb_source  0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vtoggle_dn   toggle_dn_source   0 pulse({vdd} 0 4.5n 100p 100p 4.9n 10n)
Vtoggle_dnb  toggle_dnb_source  0 pulse(0 {vdd} 4.5n 100p 100p 4.9n 10n)
Xtoggle_up   toggle_up_source   0 0 vdd vdd toggle_up  sky130_fd_sc_hd__inv_2
Xtoggle_upb  toggle_upb_source  0 0 vdd vdd toggle_upb sky130_fd_sc_hd__inv_2
Xtoggle_dn   toggle_dn_source   0 0 vdd vdd toggle_dn  sky130_fd_sc_hd__inv_2
Xtoggle_dnb  toggle_dnb_source  0 0 vdd vdd toggle_dnb sky130_fd_sc_hd__inv_2
Vdisable disable_level 0 0
Rdisable disable_level disable 1k

Vleak_hold leak_hold 0 0.9
Rleak_hold leak_hold leak_vctrl 10
Xleak toggle_up toggle_upb toggle_dn toggle_dnb disable ratio0 ratio1 nbias leak_vctrl vdd 0 charge_pump

* ----------------------------------------------------------------------------
* Switched nodes
* ----------------------------------------------------------------------------
* While a switch is on, the source or sink node behind it rides on vctrl and
* takes part of each pulse's charge. Its capacitance is what the pump adds to
* vctrl at 1 GHz, the rate of a pulse edge, with that switch held on, less
* what it adds with both off. Under about 300 MHz the sink side also shows the
* replica amplifier's loop through the sink gate, which a pulse does not.
* 1 kH holds vctrl at 0.9 V for the operating point and is open at 1 GHz.
.param node_up_on=0 node_down_on=0
Vnode_up      node_up_level      0 {vdd*node_up_on}
Vnode_upb     node_upb_level     0 {vdd*(1-node_up_on)}
Vnode_dn      node_dn_level      0 {vdd*node_down_on}
Vnode_dnb     node_dnb_level     0 {vdd*(1-node_down_on)}
Rnode_up      node_up_level      node_up      1k
Rnode_upb     node_upb_level     node_upb     1k
Rnode_dn      node_dn_level      node_dn      1k
Rnode_dnb     node_dnb_level     node_dnb     1k

Vnode_hold node_hold 0 0.9
Lnode_hold node_hold node_vctrl 1k
Inode      0 node_vctrl dc 0 ac 1
Xnode node_up node_upb node_dn node_dnb enable ratio0 ratio1 nbias node_vctrl vdd 0 charge_pump

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Up current is the current into vctrl, i(vhold); down current is -i(vhold).
* Each ratio gets one sweep with up held on and one with dn held on, over
* 0.45 V to vdd-0.45 V in 15 mV steps, so 0.9 V is a sweep point. The
* first and last points give the currents at the ends of the control range.
.control
op
let top = v(vdd) - 0.45
set top = $&top
set supply = $&v(vdd)

* ratio 0
alter vratio0 dc = 0
alter vratio1 dc = 0
alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
dc vhold 0.45 $top 0.015
let current = i(vhold)
meas dc at_lock find current at=0.9
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vhold 0.45 $top 0.015
let current = -i(vhold)
meas dc at_lock find current at=0.9

* ratio 1
alter vratio0 dc = $supply
alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
dc vhold 0.45 $top 0.015
let current = i(vhold)
meas dc at_lock find current at=0.9
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vhold 0.45 $top 0.015
let current = -i(vhold)
meas dc at_lock find current at=0.9

* ratio 2
alter vratio0 dc = 0
alter vratio1 dc = $supply
alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
dc vhold 0.45 $top 0.015
let current = i(vhold)
meas dc at_lock find current at=0.9
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vhold 0.45 $top 0.015
let current = -i(vhold)
meas dc at_lock find current at=0.9

* The loop model takes the currents and the switched nodes alone, so its run
* leaves out the disabled pump and the ends of the range.
if $?model_figures
  echo disabled pump left out for the loop model
else
  * disabled pump, ten toggle periods
  tran 20p 125n 0 200p
  meas tran leak avg i(vleak_hold) from=22n to=122n
end

let icp_r0_ua = 1e6*(dc1.at_lock + dc2.at_lock)/2
let icp_r1_ua = 1e6*(dc3.at_lock + dc4.at_lock)/2
let icp_r2_ua = 1e6*(dc5.at_lock + dc6.at_lock)/2
if $?model_figures
  print icp_r0_ua icp_r1_ua icp_r2_ua
else
  let mismatch_lock_pct = 200*abs(dc5.at_lock - dc6.at_lock)/(dc5.at_lock + dc6.at_lock)
  let spread0 = vecmax(200*abs(dc1.current - dc2.current)/(dc1.current + dc2.current))
  let spread1 = vecmax(200*abs(dc3.current - dc4.current)/(dc3.current + dc4.current))
  let spread2 = vecmax(200*abs(dc5.current - dc6.current)/(dc5.current + dc6.current))
  let spread01 = (spread0 + spread1 + abs(spread0 - spread1))/2
  let mismatch_range_pct = (spread01 + spread2 + abs(spread01 - spread2))/2
  let disabled_leak_na = 1e9*abs(leak)
  print icp_r0_ua icp_r1_ua icp_r2_ua mismatch_lock_pct mismatch_range_pct disabled_leak_na

  * ends of the control range, first and last sweep points
  let last = length(dc1.current) - 1
  let up_r0_bottom_ua = 1e6*dc1.current[0]
  let up_r0_top_ua = 1e6*dc1.current[last]
  let up_r1_bottom_ua = 1e6*dc3.current[0]
  let up_r1_top_ua = 1e6*dc3.current[last]
  let up_r2_bottom_ua = 1e6*dc5.current[0]
  let up_r2_top_ua = 1e6*dc5.current[last]
  let bottom0 = 200*abs(dc1.current[0] - dc2.current[0])/(dc1.current[0] + dc2.current[0])
  let bottom1 = 200*abs(dc3.current[0] - dc4.current[0])/(dc3.current[0] + dc4.current[0])
  let bottom2 = 200*abs(dc5.current[0] - dc6.current[0])/(dc5.current[0] + dc6.current[0])
  let top0 = 200*abs(dc1.current[last] - dc2.current[last])/(dc1.current[last] + dc2.current[last])
  let top1 = 200*abs(dc3.current[last] - dc4.current[last])/(dc3.current[last] + dc4.current[last])
  let top2 = 200*abs(dc5.current[last] - dc6.current[last])/(dc5.current[last] + dc6.current[last])
  let bottom01 = (bottom0 + bottom1 + abs(bottom0 - bottom1))/2
  let mismatch_bottom_pct = (bottom01 + bottom2 + abs(bottom01 - bottom2))/2
  let top01 = (top0 + top1 + abs(top0 - top1))/2
  let mismatch_top_pct = (top01 + top2 + abs(top01 - top2))/2
  print up_r0_bottom_ua up_r0_top_ua up_r1_bottom_ua up_r1_top_ua up_r2_bottom_ua up_r2_top_ua
  print mismatch_bottom_pct mismatch_top_pct
end

* switched nodes at ratio 2, the last code set above
alter vnode_up dc = 0
alter vnode_upb dc = $supply
alter vnode_dn dc = 0
alter vnode_dnb dc = $supply
ac lin 1 1e9 1e9
let off_pf = 1e12*imag(1/v(node_vctrl))/(2*pi*1e9)
set off_pf = $&off_pf
alter vnode_up dc = $supply
alter vnode_upb dc = 0
ac lin 1 1e9 1e9
let node_up_pf = 1e12*imag(1/v(node_vctrl))/(2*pi*1e9) - $off_pf
print node_up_pf
alter vnode_up dc = 0
alter vnode_upb dc = $supply
alter vnode_dn dc = $supply
alter vnode_dnb dc = 0
ac lin 1 1e9 1e9
let node_dn_pf = 1e12*imag(1/v(node_vctrl))/(2*pi*1e9) - $off_pf
print node_dn_pf
.endc
