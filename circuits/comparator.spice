* ----------------------------------------------------------------------------
* comparator.spice   preamplifier, StrongARM latch and output SR latch
* ----------------------------------------------------------------------------
*
* out is high when (inp - inn) + (refp - refn) is above zero at the rising clk
* edge, and holds while clk is low.

.subckt comparator clk inp inn refp refn out vdd vss

* ----------------------------------------------------------------------------
* Preamplifier bias
* ----------------------------------------------------------------------------
* The tail current and the load resistors are the same kind of poly, so the
* load drop stays near 0.5 * (vdd - Vgs) over process and temperature.
XRB   vdd      cascode  vss  sky130_fd_pr__res_xhigh_po_0p69 l=31.7 ; 100 kOhm, cascode gate 0.4 V below vdd
XRC   cascode  pbias_r  vss  sky130_fd_pr__res_xhigh_po_0p69 l=63.4 ; 200 kOhm, about 3.8 uA in all
XM1   pbias_r  pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias diode, L=2 as the unit
XM2   tail     pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, 2 units, about 7.6 uA
XM2r  tail_ref pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference pair's tail, equal to the signal pair's

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
XM3   drain_a  inp      tail vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W*L=20 for offset sigma near 1 mV
XM4   drain_b  inn      tail vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W*L=20 for offset sigma near 1 mV
* The DAC's pair is the signal pair's device into the same cascodes with the
* same sign, so one millivolt of refp - refn weighs as one of inp - inn.
XM3r  drain_a  refp     tail_ref vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same device as XM3
XM4r  drain_b  refn     tail_ref vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same device as XM4
* The cascodes keep the latch's kick on pre_a and pre_b off the input gates.
XM30  pre_a    cascode  drain_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode, wide for a low drain swing
XM31  pre_b    cascode  drain_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode, wide for a low drain swing
* Halved loads carry both tails at the old drop, so the StrongARM input keeps
* its headroom, and the load pole follows a DAC step twice as fast as
* a split tail on the old loads would.
XRA   vdd      pre_a    vss  sky130_fd_pr__res_xhigh_po_0p69 l=23.775 ; 75 kOhm, gain about 5 from each pair
XRBL  vdd      pre_b    vss  sky130_fd_pr__res_xhigh_po_0p69 l=23.775 ; 75 kOhm, gain about 5 from each pair

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* pre_a falls when inp rises, so the pre_b side discharges first and y_b falls.
XM5   strong   clk      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clocked tail, fast start
XM6   x_a      pre_a    strong vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W*L=1.2, offset divided by the preamp gain
XM7   x_b      pre_b    strong vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W*L=1.2, offset divided by the preamp gain
XM8   y_a      y_b      x_a  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, small capacitance
XM9   y_b      y_a      x_b  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, small capacitance
XM10  y_a      y_b      vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, small capacitance
XM11  y_b      y_a      vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, small capacitance
XM12  y_a      clk      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, only needs 10 ns
XM13  y_b      clk      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, only needs 10 ns
XM14  x_a      clk      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, removes memory of the last decision
XM15  x_b      clk      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, removes memory of the last decision

* ----------------------------------------------------------------------------
* Output SR latch
* ----------------------------------------------------------------------------
* Inverters give y_a and y_b loads that do not depend on the latch state. A
* NAND latch loaded straight onto them gave 15 mV of hysteresis at pre_a/pre_b.
XM16  set      y_b      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM17  set      y_b      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XM18  reset    y_a      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM19  reset    y_a      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum

* NOR latch, set and reset both low while clk is low
XM20  q_s      reset    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up, twice the width
XM21  q        qb       q_s  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up, twice the width
XM22  q        reset    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM23  q        qb       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM32  qb_s     set      vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up, twice the width
XM33  qb       q        qb_s vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up, twice the width
XM34  qb       set      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM35  qb       q        vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum

* output buffer and a matching dummy on qb
XM24  out_b    q        vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XM25  out_b    q        vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XM26  dummy    qb       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal load on the latch sides
XM27  dummy    qb       vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal load on the latch sides
XM28  out      out_b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a logic input and wire
XM29  out      out_b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives a logic input and wire

.ends comparator
