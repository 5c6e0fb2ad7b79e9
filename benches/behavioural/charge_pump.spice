* ----------------------------------------------------------------------------
* charge_pump.spice  behavioural pump, 71/80/89 uA by ratio
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb enable ratio0 ratio1 nbias vctrl vdd vss
bpump vss vctrl i = {(v(enable,vss) > 0.9) * (71u + 9u*(v(ratio0,vss) > 0.9) + 18u*(v(ratio1,vss) > 0.9))
+ * (0.5*(1 + tanh(20*(v(up,vss) - 0.9))) - 0.5*(1 + tanh(20*(v(dn,vss) - 0.9))))}
.ends charge_pump
