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

.subckt detector_aoi21 a b c y vdd vss
XMna y  a  s1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMnb s1 b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMnc y  c  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMpa s2 a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XMpb s2 b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
XMpc y  c  s2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
.ends detector_aoi21

.subckt detector_pass a on on_b y vdd vss
XMn  y  on   a   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum
XMp  y  on_b a   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum
.ends detector_pass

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
.subckt detector_merge a b c d e merged vdd vss
XMna merged a   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnb merged b   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnc merged c   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMnd merged d   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
XMne merged e   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; timed edge, W=4 for a third of the W=1 threshold spread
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
* comparator input on the last node. The impedance rises along the ladder, so
* the sections load each other little.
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
* The two 2R legs of one bit, the p ladder's from the bit and the n ladder's
* from its inverse. Driver widths follow the bit weight, so a driver's
* resistance against the 80 kOhm leg moves no bit by more than about 0.05
* code. The p leg pulls down through foot, which is open while the detector
* is off.
.subckt detector_dac_bit bit p_node n_node foot vdd vss wn=0.42 wp=0.84
XMn1  n_leg bit   vss  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp1  n_leg bit   vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMn2  p_leg n_leg foot vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp2  p_leg n_leg vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XRp2  p_leg p_node vss sky130_fd_pr__res_high_po_0p35 l=79.44 ; 2R, 80 kOhm
XRn2  n_leg n_node vss sky130_fd_pr__res_high_po_0p35 l=79.44 ; 2R, 80 kOhm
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
* select3 select2..0   source              latch set by      latch reset by
*   0       001        zero                ck while q low    ck while q high
*   0       010        CK duty             ck                ckb
*   0       011        I spacing           I                 IB
*   1       011        I spacing reverse   IB                I
*   0       100        Q spacing           Q                 QB
*   1       100        Q spacing reverse   QB                Q
*   0       101        I-to-Q              I or IB           Q or QB
*   1       101        I-to-Q reverse      Q or QB           I or IB
*   1 001, 1 010, x 000, x 11x   off, latch cleared, every tap gate closed
*
* avgp follows q and avgn follows qb whenever a source is on, and both follow
* q in off, so avgp - avgn rises when the reset edge of the source comes
* late. Zero toggles the latch on every rising ck edge, so q is high for
* exactly one ck period in two. Its reading carries the offsets of the latch,
* the merges, both leaves, the RC and the comparator at one set and one reset
* a period, as I spacing and Q spacing do, so auto-zero removes them from
* those two sources and from one of the two set-reset pairs of I-to-Q and CK
* duty. A reverse reading is minus the spacing plus the same shared offsets,
* so half the difference of the two polarities cancels the shared path and
* the auto-zero code and averages the set and reset routes.
*
* The DAC is not summed into the averages. Its two ladders drive dacp and
* dacn, which the comparator's second input pair takes, and one code is
* 2*vdd/128 * 4/45 = vdd/720 of dacp - dacn, a quarter of the 2*vdd/360 that
* one degree gives avgp - avgn. A code is therefore 0.25 degree of spacing at
* 500 MHz whatever vdd is, and code 64 is balanced.

.subckt spacing_detector ck ckb i ib q qb select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd vss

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
Xck_on  zero_b duty_b reverse ck_on       vdd vss detector_aoi21
Xck_onb ck_on ck_on_b                     vdd vss detector_inv
Xxor_b  q_on select0 xor_b                vdd vss detector_nand2
Xxor    xor_b xor                         vdd vss detector_inv
Xrun    i_on_b q_on_b ck_on_b run         vdd vss detector_nand3

* Polarity. Within I spacing, Q spacing and I-to-Q the eight routes need
* only four enables: reverse and reverse_b for the routes of I and QB, and
* straight_b (reverse XOR xor) and crossed_b for those of IB and Q.
Xs3b      select3 reverse_b               vdd vss detector_inv
Xs3       reverse_b reverse               vdd vss detector_inv
Xpass_f   xor_b reverse_b reverse mux     vdd vss detector_pass
Xpass_r   xor   reverse reverse_b mux     vdd vss detector_pass
Xstraight mux straight_b                  vdd vss detector_inv
Xcrossed  straight_b crossed_b            vdd vss detector_inv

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

* Pulse routes, two a tap. The zero routes from ck follow the DAC.
Xset_i      i_gate   i_delayed   reverse      set_i      vdd vss detector_pulse
Xreset_i    i_gate   i_delayed   reverse_b    reset_i    vdd vss detector_pulse
Xreset_ib   ib_gate  ib_delayed  straight_b   reset_ib   vdd vss detector_pulse
Xset_ib     ib_gate  ib_delayed  crossed_b    set_ib     vdd vss detector_pulse
Xset_q      q_gate   q_delayed   straight_b   set_q      vdd vss detector_pulse
Xreset_q    q_gate   q_delayed   crossed_b    reset_q    vdd vss detector_pulse
Xreset_qb   qb_gate  qb_delayed  reverse      reset_qb   vdd vss detector_pulse
Xset_qb     qb_gate  qb_delayed  reverse_b    set_qb     vdd vss detector_pulse
Xset_ck     ck_gate  ck_delayed  zero         set_ck     vdd vss detector_pulse
Xreset_ckb  ckb_gate ckb_delayed zero         reset_ckb  vdd vss detector_pulse

* latch
Xset   set_i set_ib set_q set_qb set_ck           set_b   vdd vss detector_merge
Xreset reset_i reset_ib reset_q reset_qb reset_ckb reset_b vdd vss detector_merge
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

* ----------------------------------------------------------------------------
* Seven-bit DAC
* ----------------------------------------------------------------------------
* R-2R ladders of 40 kOhm with the outputs at the MSB nodes (40 kOhm each).
* The p ladder ends in a 2R to foot and the n ladder in a 2R to vdd, so the
* n ladder reads 128 - code. Ra between the outputs sets the code to
* Ra / (Ra + 2R) = 0.103 of the ladder difference, a quarter degree of
* spacing at the source gain the testbench measures (1.10 to 1.27 times
* 2*vdd/360 over the corners and crossings, 1.16 at tt). Ra sized to the
* formula alone read a code as 0.20 to 0.23 deg. A full-scale step settles
* to 0.1 code in about 7 time constants of under 1 ns at the comparator's
* second pair.
*
* A linear DAC balanced at code 64 holds 64 codes across Ra at code 0, so
* Ra cannot be left without current at code 0 by the ladders alone. The p
* ladder's pull-downs and termination therefore return through one footer
* that is open while the detector is off. The p ladder then rises to the n
* ladder's vdd, and the parked DAC (code 0) draws no current.
Xbit0   dac0 p0 n0 foot vdd vss detector_dac_bit wn=0.42 wp=0.84
Xbit1   dac1 p1 n1 foot vdd vss detector_dac_bit wn=0.42 wp=0.84
Xbit2   dac2 p2 n2 foot vdd vss detector_dac_bit wn=0.5  wp=1
Xbit3   dac3 p3 n3 foot vdd vss detector_dac_bit wn=1    wp=2
Xbit4   dac4 p4 n4 foot vdd vss detector_dac_bit wn=2    wp=4
Xbit5   dac5 p5 n5 foot vdd vss detector_dac_bit wn=4    wp=8
Xbit6   dac6 dacp dacn foot vdd vss detector_dac_bit wn=8 wp=16
XRp_end foot p0   vss sky130_fd_pr__res_high_po_0p35 l=79.44  ; 2R termination
XRn_end vdd  n0   vss sky130_fd_pr__res_high_po_0p35 l=79.44  ; 2R termination
XRp01   p0   p1   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRp12   p1   p2   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRp23   p2   p3   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRp34   p3   p4   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRp45   p4   p5   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRp56   p5   dacp vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn01   n0   n1   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn12   n1   n2   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn23   n2   n3   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn34   n3   n4   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn45   n4   n5   vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRn56   n5   dacn vss sky130_fd_pr__res_high_po_0p35 l=39.235 ; R, 40 kOhm
XRa     dacp dacn vss sky130_fd_pr__res_high_po_0p35 l=8.282  ; Ra 9.2 kOhm, a code 1.16 times vdd/720
XMfoot  foot active vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 60 Ohm, under 0.05 code of p ladder error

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
XMset_zero   set_b   set_zero   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sixth set merge input
XMreset_zero reset_b reset_zero vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sixth reset merge input

.ends spacing_detector
