* bias testbench
* expects: bias_ua nbias_ua supply_pct startup_ns off_nbias_mv off_pbias_mv
* ----------------------------------------------------------------------------
* bias.spice      bias testbench: current, supply, start-up, enable
* ----------------------------------------------------------------------------
.options method=trap klu

Vdd     vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Always-on instance: current and supply dependence
* ----------------------------------------------------------------------------
Von     onsrc   0  {vdd}
Ron     onsrc   enon 1k
xbiason enon nbon pbon vdd 0 bias

* One unit from each output into a meter whose drain tracks its own rail, so
* the reading is the reference alone and not the meter's output resistance.
* Every meter and load is an exact copy of the block's own unit.
xpmeter pdrain pbon vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
vpmeter vdd pdrain 1.2
xnmeter ndrain nbon 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=5.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
vnmeter ndrain 0 0.8

* ----------------------------------------------------------------------------
* Switched instance: off state and start-up
* ----------------------------------------------------------------------------
Venable ensrc   0  pwl(0 0 20n 0 20.1n {vdd})
Renable ensrc   enable 1k
xbias   enable nbias pbias vdd 0 bias

xpstart sdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
vpstart vdd sdrain 1.2

* Six more units hang on each line, as the pump, op-amps and comparator will,
* so the start-up sees their gate capacitance.
xpload  pl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2.75 ad=19.14 as=19.14 pd=132.58 ps=132.58
rpload  pl 0 10k
xnload  nl nbias 0 0 sky130_fd_pr__nfet_01v8 w=33 l=5.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
rnload  vdd nl 10k

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
* enable is low at t=0, so the operating point holds the off state
op
let off_nbias_mv = v(nbias)*1e3
let off_pbias_mv = (v(vdd) - v(pbias))*1e3
let bias_ua = -i(vpmeter)*1e6
let nbias_ua = -i(vnmeter)*1e6
print off_nbias_mv off_pbias_mv bias_ua nbias_ua

* the meters track vdd, so only the reference moves
let vnom = v(vdd)
let vhigh = vnom*1.01
set nominal = "$&vnom"
alter vdd dc = $&vhigh
op
let supply_pct = abs(-i(vpmeter)*1e6 - op1.bias_ua)/op1.bias_ua*100
print supply_pct

* start-up to 90 % of the steady current, within the 2 us that preset lasts
alter vdd dc = $nominal
tran 0.2n 2u
let ip = -i(vpstart)
let level = 0.9*op1.bias_ua*1e-6
meas tran tstart when ip=$&level rise=1 td=20n
let startup_ns = (tstart - 20.1n)*1e9
print startup_ns
.endc
