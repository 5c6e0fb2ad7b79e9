* ----------------------------------------------------------------------------
* spacing_detector.spice   rising-edge spacing sources and averaging
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Static gates
* ----------------------------------------------------------------------------
.subckt detector_inv a y vdd vss
XMn  y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMp  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
.ends detector_inv

.subckt detector_nand2 a b y vdd vss
XMn1 y  a  s1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMn2 s1 b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XMpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
.ends detector_nand2

.subckt detector_nand3 a b c y vdd vss
XMn1 y  a  s1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMn2 s1 b  s2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMn3 s2 c  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XMpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XMpc y  c  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
.ends detector_nand3

* ----------------------------------------------------------------------------
* Tap gate and edge delay
* ----------------------------------------------------------------------------
* gate falls on a rising tap edge and delayed follows it about 200 ps later.
* The tap device sits at the bottom of the stack, so the stack node is held
* at vss on every high tap while on is low instead of drifting on leakage.
.subckt detector_edge tap on gate delayed vdd vss
XMn1 gate on   s1  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; W=4, the gate fall is the largest route-only delay
XMn2 s1   tap  vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; W=4, the gate fall is the largest route-only delay
XMpa gate on   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; W=4 with the n stack
XMpb gate tap  vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; W=4 with the n stack
XMnd delayed gate vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; sets the pulse width, W scaled with the pulse load
XMpd delayed gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; sets the pulse width, W scaled with the pulse load
.ends detector_edge

* ----------------------------------------------------------------------------
* Steered pulse
* ----------------------------------------------------------------------------
* High from the falling gate to the rising delayed while enable_b is low. The
* gate device is nearest the output, so every pulse starts through the same
* charged stack.
.subckt detector_pulse gate delayed enable_b pulse vdd vss
XMna pulse gate     vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; ends the pulse, not timed
XMnb pulse delayed  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; ends the pulse, not timed
XMnc pulse enable_b vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; holds a disabled pulse low
XMp1 pulse gate     s1  vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; timed edge, W=4.5 keeps the slew into the W=4 merge
XMp2 s1    delayed  s2  vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; timed edge, W=4.5 keeps the slew into the W=4 merge
XMp3 s2    enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; timed edge, W=4.5 keeps the slew into the W=4 merge
.ends detector_pulse

* ----------------------------------------------------------------------------
* Pulse merge
* ----------------------------------------------------------------------------
* Ratioed NOR: each route pulls merged low through its own device and no
* stack sits on the output, so every route has the same timed edge. A stacked
* NOR gave the second input 11 ps more than the first. Current flows only
* while a pulse is high.
.subckt detector_merge a b c d merged vdd vss
XMna merged a   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnb merged b   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnc merged c   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnd merged d   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMp  merged vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; load, ratio to the route kept for a low level near 0.2 V
.ends detector_merge

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* Both halves are the same NAND3, so q and qb are a matched pair: a swap of
* set and reset swaps q and qb. run low clears it (q low, qb high). The third
* input of the q half is tied high only to match the run input.
.subckt detector_latch set_b reset_b run q qb vdd vss
XMq1  q   set_b  a1  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; three-high stack, W=6 because q and qb are not auto-zeroed
XMq2  a1  qb     a2  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; three-high stack, W=6 because q and qb are not auto-zeroed
XMq3  a2  vdd    vss vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; matches the run device
XMq4  q   set_b  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; timed edge, W=4 because q and qb are not auto-zeroed
XMq5  q   qb     vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; holds the state
XMq6  q   vdd    vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; matches the run device
XMb1  qb  reset_b b1  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; three-high stack, W=6 because q and qb are not auto-zeroed
XMb2  b1  q      b2  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; three-high stack, W=6 because q and qb are not auto-zeroed
XMb3  b2  run    vss vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; clears the latch
XMb4  qb  reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; timed edge, W=4 because q and qb are not auto-zeroed
XMb5  qb  q      vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; holds the state
XMb6  qb  run    vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; clears the latch
.ends detector_latch

* ----------------------------------------------------------------------------
* Leaf select
* ----------------------------------------------------------------------------
* Tristate inverter. Every input of both leaves is this cell, so a source
* sees the same path whichever input carries it. The enable devices sit at
* the output so a disabled input whose data still toggles cannot share
* charge with the select node, which read as 15 % extra gain in I-to-Q.
.subckt detector_select data enable enable_b out vdd vss
XMn1 out enable   s1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; timed edge, W=2 for matching
XMn2 s1  data     vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; timed edge, W=2 for matching
XMp1 out enable_b s2  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed edge, W=4 for matching
XMp2 s2  data     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed edge, W=4 for matching
.ends detector_select

* ----------------------------------------------------------------------------
* Leaf and three-pole average
* ----------------------------------------------------------------------------
* Sections of 1.5 kOhm / 3 pF, 5 kOhm / 1 pF and 40 kOhm / 50 fF with the
* comparator input and the DAC resistor on the last node. The impedance rises
* along the ladder, so the sections load each other little.
.subckt detector_average in average vdd vss
XMan  sharp  in    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; W=1, since W=0.5 spreads 44 mV in threshold
XMap  sharp  in    vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; W=2 for matching
XMbn  buffer sharp vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; sharp edges at the driver gate
XMbp  buffer sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58 ; sharp edges at the driver gate
XMn   drive buffer vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58  ; about 400 Ohm, part of the first section
XMp   drive buffer vdd vdd sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 400 Ohm, part of the first section
XR1   drive first  vss sky130_fd_pr__res_high_po_0p69 l=2.065  ; 1.5 kOhm
XC1   first  vss       sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 ; 3 pF
XR2   first  second vss sky130_fd_pr__res_high_po_0p69 l=9.485 ; 5 kOhm
XC2   second vss       sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF
XR3   second average vss sky130_fd_pr__res_high_po_0p69 l=83.69 ; 40 kOhm
XC3   average vss      sky130_fd_pr__cap_mim_m3_1 w=5     l=5     ; 50 fF beside the comparator input
.ends detector_average

* ----------------------------------------------------------------------------
* DAC bit
* ----------------------------------------------------------------------------
* One R-2R stage of each ladder. The p ladder takes the bit, the n ladder its
* inverse, so a code step moves the averages apart.
.subckt detector_dac_bit bit p_node p_next n_node n_next vdd vss
XMn1  n_leg bit   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 kOhm against a 200 kOhm leg
XMp1  n_leg bit   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 kOhm against a 200 kOhm leg
XMn2  p_leg n_leg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 kOhm against a 200 kOhm leg
XMp2  p_leg n_leg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 kOhm against a 200 kOhm leg
XRp2  p_leg  p_node vss sky130_fd_pr__res_high_po_0p35 l=199.7 ; 2R, 200 kOhm
XRp   p_node p_next vss sky130_fd_pr__res_high_po_0p35 l=99.37 ; R, 100 kOhm
XRn2  n_leg  n_node vss sky130_fd_pr__res_high_po_0p35 l=199.7 ; 2R, 200 kOhm
XRn   n_node n_next vss sky130_fd_pr__res_high_po_0p35 l=99.37 ; R, 100 kOhm
.ends detector_dac_bit

* ----------------------------------------------------------------------------
* Divider clock load
* ----------------------------------------------------------------------------
* Same inverter as the feedback divider's clock input, with 8 fF for the
* gates of its clock driver, so q, ib and qb are loaded as the I tap is.
.subckt detector_divider_load tap vdd vss
XMn  load tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as the divider clock inverter
XMp  load tap vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; same as the divider clock inverter
XC   load vss          sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF
.ends detector_divider_load

* ----------------------------------------------------------------------------
* Spacing detector
* ----------------------------------------------------------------------------
* select2..0   source         latch set by      latch reset by
*   001        zero           ck while q low    ck while q high
*   010        CK duty        ck                ckb
*   011        I spacing      I                 IB
*   100        Q spacing      Q                 QB
*   101        I-to-Q         I or IB           Q or QB
*   000, 11x   off, latch cleared, every tap gate closed
*
* avgp follows q and avgn follows qb whenever a source is on, and both follow
* q in off, so avgp - avgn rises when the reset edge of the source comes
* late. Zero toggles the latch on every rising ck edge, so q is high for
* exactly one ck period in two. Its reading carries the offsets of the latch,
* the merges, both leaves, the RC and the comparator at one set and one reset
* a period, as I spacing and Q spacing do, so auto-zero removes them from
* those two sources and from one of the two set-reset pairs of I-to-Q and CK
* duty. The DAC raises avgp and lowers avgn as its code rises and code 64
* adds nothing. One code is 2*vdd*(1-a)/128 of avgp - avgn and one degree
* 2*a*vdd/360, with the source share a = 0.918, so a code is about 0.25
* degree of spacing at 500 MHz whatever vdd is.

.subckt spacing_detector ck ckb i ib q qb select0 select1 select2
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn vdd vss

* select decode
Xs0b    select0 s0b                       vdd vss detector_inv
Xs1b    select1 s1b                       vdd vss detector_inv
Xs2b    select2 s2b                       vdd vss detector_inv
Xs12    select1 select2 s12_b             vdd vss detector_nand2
Xi_onb  select0 s12_b zero_b i_on_b       vdd vss detector_nand3
Xi_on   i_on_b i_on                       vdd vss detector_inv
Xq_onb  select2 s1b q_on_b                vdd vss detector_nand2
Xq_on   q_on_b q_on                       vdd vss detector_inv
Xduty_b select1 s0b s2b duty_b            vdd vss detector_nand3
Xck_on  zero_b duty_b ck_on               vdd vss detector_nand2
Xck_onb ck_on ck_on_b                     vdd vss detector_inv
Xxor_b  q_on select0 xor_b                vdd vss detector_nand2
Xxor    xor_b xor                         vdd vss detector_inv
Xrun    i_on_b q_on_b ck_on_b run         vdd vss detector_nand3

* tap gates and edge delays
Xedge_i   i   i_on  i_gate   i_delayed   vdd vss detector_edge
Xedge_ib  ib  i_on  ib_gate  ib_delayed  vdd vss detector_edge
Xedge_q   q   q_on  q_gate   q_delayed   vdd vss detector_edge
Xedge_qb  qb  q_on  qb_gate  qb_delayed  vdd vss detector_edge
Xedge_ck  ck  ck_on ck_gate  ck_delayed  vdd vss detector_edge
Xedge_ckb ckb ck_on ckb_gate ckb_delayed vdd vss detector_edge
Xload_q   q  vdd vss detector_divider_load
Xload_ib  ib vdd vss detector_divider_load
Xload_qb  qb vdd vss detector_divider_load

* Pulse routes. IB and Q change role in I-to-Q, so they have two routes
* each. I and QB carry a disabled spare route, so all four taps see two. The
* zero routes from ck follow the DAC.
Xset_i      i_gate   i_delayed   vss          set_i      vdd vss detector_pulse
Xspare_i    i_gate   i_delayed   vdd          spare_i    vdd vss detector_pulse
Xreset_ib   ib_gate  ib_delayed  xor          reset_ib   vdd vss detector_pulse
Xset_ib     ib_gate  ib_delayed  xor_b        set_ib     vdd vss detector_pulse
Xset_q      q_gate   q_delayed   xor          set_q      vdd vss detector_pulse
Xreset_q    q_gate   q_delayed   xor_b        reset_q    vdd vss detector_pulse
Xreset_qb   qb_gate  qb_delayed  vss          reset_qb   vdd vss detector_pulse
Xspare_qb   qb_gate  qb_delayed  vdd          spare_qb   vdd vss detector_pulse
Xset_ck     ck_gate  ck_delayed  zero         set_ck     vdd vss detector_pulse
Xreset_ckb  ckb_gate ckb_delayed zero         reset_ckb  vdd vss detector_pulse

* latch
Xset   set_i set_ib set_q set_ck         set_b   vdd vss detector_merge
Xreset reset_ib reset_q reset_qb reset_ckb reset_b vdd vss detector_merge
Xlatch set_b reset_b run latch_q latch_qb vdd vss detector_latch

* Leaf inputs. The n leaf takes qb whenever a source is on, zero included,
* and q in off, so the idle averages sit together. The p leaf has a
* disabled input on qb, so q and qb carry equal loads.
Xp_q    latch_q  vdd    vss    leaf_p vdd vss detector_select
Xp_qb   latch_qb vss    vdd    leaf_p vdd vss detector_select
Xn_q    latch_q  idle   active leaf_n vdd vss detector_select
Xn_qb   latch_qb active idle   leaf_n vdd vss detector_select

* leaves and averages
Xaverage_p leaf_p avgp vdd vss detector_average
Xaverage_n leaf_n avgn vdd vss detector_average

* Seven-bit DAC. The p ladder ends in a 2R to vss and the n ladder in a 2R
* to vdd, so the n ladder reads 128 - code and code 64 is balanced.
XRp_end vss    p0 vss sky130_fd_pr__res_high_po_0p35 l=199.7 ; 2R termination
XRn_end vdd    n0 vss sky130_fd_pr__res_high_po_0p35 l=199.7 ; 2R termination
Xbit0   dac0 p0 p1 n0 n1 vdd vss detector_dac_bit
Xbit1   dac1 p1 p2 n1 n2 vdd vss detector_dac_bit
Xbit2   dac2 p2 p3 n2 n3 vdd vss detector_dac_bit
Xbit3   dac3 p3 p4 n3 n4 vdd vss detector_dac_bit
Xbit4   dac4 p4 p5 n4 n5 vdd vss detector_dac_bit
Xbit5   dac5 p5 p6 n5 n6 vdd vss detector_dac_bit
Xbit6   dac6 p6 p7 n6 n7 vdd vss detector_dac_bit
XRp_sum p7     avgp vss sky130_fd_pr__res_high_po_0p35 l=322.9 ; 323 kOhm, with the ladder's 200 kOhm sets the share
XRn_sum n7     avgn vss sky130_fd_pr__res_high_po_0p35 l=322.9 ; 323 kOhm, with the ladder's 200 kOhm sets the share

* ----------------------------------------------------------------------------
* Zero source and leaf enables
* ----------------------------------------------------------------------------
* These instances follow the DAC so that the mismatch draws of every device
* above keep their place in a sample.
Xzero_b  select0 s1b s2b zero_b           vdd vss detector_nand3
Xzero    zero_b zero                      vdd vss detector_inv

* The n leaf enables get their own inverters and 100 fF each, so neither the
* latch's run devices nor the select's own edges move them. Driven from run,
* they bounced with every latch edge and the n leaf ran about 5 ps behind the
* p leaf at ss.
Xidle    run idle                         vdd vss detector_inv
Xactive  idle active                      vdd vss detector_inv
XCidle   idle   vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 ; 100 fF
XCactive active vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 ; 100 fF

* Each zero route is enabled by the latch state it changes, read at the leaf
* inputs, which settle after the latch does. The route opened by an edge is
* then still shut when that edge's own pulse window closes, so it cannot fire
* on the same ck edge. Both leaf inputs carry one NAND input.
Xhold_set   zero leaf_p set_zero_off      vdd vss detector_nand2
Xhold_reset zero leaf_n reset_zero_off    vdd vss detector_nand2
Xset_zero   ck_gate ck_delayed set_zero_off   set_zero   vdd vss detector_pulse
Xreset_zero ck_gate ck_delayed reset_zero_off reset_zero vdd vss detector_pulse
XMset_zero   set_b   set_zero   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fifth set merge input
XMreset_zero reset_b reset_zero vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fifth reset merge input

.ends spacing_detector
