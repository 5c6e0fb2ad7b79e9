* charge_pump known answer
* ----------------------------------------------------------------------------
* charge_pump_sources.spice   known pump currents and node loads
* ----------------------------------------------------------------------------
* The pump is a current into hold of 70, 80 or 90 uA at ratio 0, 1 and 2,
* 1 % more while up is on and 1 % less while dn is on, falling by 2 uA a volt
* from 0.9 V. node_vctrl carries 70 fF more while node_up is high and 35 fF
* more while node_dn is high. The expected answers are:
*   icp_r0_ua          70
*   icp_r1_ua          80
*   icp_r2_ua          90
*   mismatch_lock_pct  2        (2 % at every code and point)
*   disabled_leak_na   0.5      (0.9 V across 1.8 GOhm)
*   up_r0_bottom_ua    71.6     (70.7 + 0.9 at 0.45 V)
*   node_up_pf         0.07
*   node_dn_pf         0.035
.param vdd=1.8
Vdd      vdd      0 {vdd}
Vup      up       0 0
Vupb     upb      0 {vdd}
Vdn      dn       0 0
Vdnb     dnb      0 {vdd}
Vratio0  ratio0   0 0
Vratio1  ratio1   0 0

* pump at the hold
Vhold  hold 0 0.9
Bpump  0 hold i = (70u + 10u*v(ratio0)/v(vdd) + 20u*v(ratio1)/v(vdd) - 2u*(v(hold) - 0.9))
+ * (1.01*v(up)/v(vdd) - 0.99*v(dn)/v(vdd))

* disabled pump
Vleak_hold leak_hold 0 0.9
Rleak      vdd       leak_hold 1.8g

* switched node loads
* A capacitor's far plate follows node_vctrl while its switch node is low and
* stays at ground while it is high, so only then does it load node_vctrl.
Vnode_up   node_up   0 0
Vnode_upb  node_upb  0 {vdd}
Vnode_dn   node_dn   0 0
Vnode_dnb  node_dnb  0 {vdd}
Inode      0 node_vctrl dc 0 ac 1
Rnode      node_vctrl 0 1g
Cnode      node_vctrl 0 1p
Bup_plate  up_plate   0 v = v(node_vctrl)*(1 - v(node_up)/v(vdd))
Cup        node_vctrl up_plate 70f
Bdn_plate  dn_plate   0 v = v(node_vctrl)*(1 - v(node_dn)/v(vdd))
Cdn        node_vctrl dn_plate 35f
