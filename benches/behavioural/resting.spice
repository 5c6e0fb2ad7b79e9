* ----------------------------------------------------------------------------
* resting.spice   idle detector and comparator, loads and currents kept
* ----------------------------------------------------------------------------
* These stand in for an idle detector (select 0, DAC at code 0) and an
* unclocked comparator only. The select and DAC inputs are not read. The
* detector's own cells (detector_inv, detector_edge, ...) come from the
* netlist included after this file.

* ----------------------------------------------------------------------------
* Spacing detector
* ----------------------------------------------------------------------------
* An idle detector holds every tap gate shut through its enables, so ck, ckb
* and the taps see only the tap gates, their edge delays and the dummy
* divider clock loads. These are placed as in the detector. Nothing else in
* it draws current at rest: the latch is cleared, the averages sit at vss and
* the parked DAC's ladders stand at vdd with the foot open.
.subckt spacing_detector ck ckb i ib q qb select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd vss

* enables held low
Xi_on     vdd             i_on                          vdd vss detector_inv
Xq_on     vdd             q_on                          vdd vss detector_inv
Xck_on    vdd vdd vss     ck_on                         vdd vss detector_aoi21

* tap gates and edge delays
Xedge_i   i               i_on  i_gate   i_delayed      vdd vss detector_edge
Xedge_ib  ib              i_on  ib_gate  ib_delayed     vdd vss detector_edge
Xedge_q   q               q_on  q_gate   q_delayed      vdd vss detector_edge
Xedge_qb  qb              q_on  qb_gate  qb_delayed     vdd vss detector_edge
Xedge_ck  ck              ck_on ck_gate  ck_delayed     vdd vss detector_edge
Xedge_ckb ckb             ck_on ckb_gate ckb_delayed    vdd vss detector_edge
Xload_q   q                                             vdd vss detector_divider_load
Xload_ib  ib                                            vdd vss detector_divider_load
Xload_qb  qb                                            vdd vss detector_divider_load

* resting outputs
rp        avgp   vss      100k
rn        avgn   vss      100k
rdp       dacp   vdd      100k
rdn       dacn   vdd      100k
.ends spacing_detector

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* The preamplifier is the comparator's own, so its bias chain and the tail
* of the DAC pair (on with refp and refn at vdd) draw their supply current.
* With clk low the StrongARM stage and the output latch are static and draw
* none, so they are left out and out rests low.
.subckt comparator clk inp inn refp refn out vdd vss
XRB   vdd      cascode  vss  sky130_fd_pr__res_xhigh_po_0p69 l=31.7
XRC   cascode  pbias_r  vss  sky130_fd_pr__res_xhigh_po_0p69 l=63.4
XM1   pbias_r  pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   tail     pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2r  tail_ref pbias_r  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3   drain_a  inp      tail vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4   drain_b  inn      tail vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3r  drain_a  refp     tail_ref vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4r  drain_b  refn     tail_ref vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM30  pre_a    cascode  drain_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM31  pre_b    cascode  drain_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRA   vdd      pre_a    vss  sky130_fd_pr__res_xhigh_po_0p69 l=23.775
XRBL  vdd      pre_b    vss  sky130_fd_pr__res_xhigh_po_0p69 l=23.775
rout  out      vss      100k
.ends comparator
