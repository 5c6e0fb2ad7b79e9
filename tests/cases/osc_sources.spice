* osc known answer
* ----------------------------------------------------------------------------
* osc_sources.spice   known ring output for the osc bench measurements
* ----------------------------------------------------------------------------
* out is a 937.5 MHz clock with 50 ps edges, 40 % duty at the half-supply
* crossings and levels 0.1 V and 1.7 V. A 3.6 kOhm load on vdd draws 0.9 mW
* at 1.8 V. The expected answers are freq 937.5 MHz, duty 40 %, vhigh 1.7 V,
* vlow 0.1 V and supply 0.9 mW. Every source that the bench alters is here.
* xring.p1 stands in for the ring core, a 1250 MHz clock from 0.05 to 1.05 V,
* so a count on the core reads 1250 MHz where one on out reads 937.5 MHz.
vdd      vdd      0 {vdd}
vdl      vdl      0 {vdd}
venable  venable  0 {vdd}
vduty4   dutysrc4 0 {vdd}
vband0   bandsrc0 0 0
vband1   bandsrc1 0 0
vband2   bandsrc2 0 0
vband3   bandsrc3 0 0
vcontrol control  0 dc {vctrl} ac 1
rload    vdd      0 3.6k
rcontrol control  0 1k
vout     out      0 pulse(0.1 1.7 1n 50p 50p 376.67p 1.066667n)
vcore    xring.p1 0 pulse(0.05 1.05 1n 50p 50p 350p 0.8n)
vsense   sense    0 0
.options method=trap
.save v(out) i(vdd) i(vsense)
