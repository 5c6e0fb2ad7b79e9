* ----------------------------------------------------------------------------
* ring.spice      current-fed three-stage ring and restoring stage
* ----------------------------------------------------------------------------
.subckt ring iring out vdd vss

* ----------------------------------------------------------------------------
* Ring core
* ----------------------------------------------------------------------------
* Wells sit on the ring rail, so the swing and the delay are set by the mirror
* current alone and vdd does not reach the ring nodes. The PMOS is lvt at its
* shortest length, 0.35, which lowers the rail by about 0.3 V and leaves the
* cascoded mirror its headroom at 1.71 V.
xn1  p2   p1   vss   vss   sky130_fd_pr__nfet_01v8     w=14   l=0.3  ad=4.06   as=4.06   pd=28.58 ps=28.58 ; L=0.3 switching, W sets 1 GHz at 0.57 mA
xp1  p2   p1   iring iring sky130_fd_pr__pfet_01v8_lvt w=42   l=0.35 ad=12.18  as=12.18  pd=84.58 ps=84.58 ; 3x NMOS for equal edges
xn2  p3   p2   vss   vss   sky130_fd_pr__nfet_01v8     w=14   l=0.3  ad=4.06   as=4.06   pd=28.58 ps=28.58 ; as xn1
xp2  p3   p2   iring iring sky130_fd_pr__pfet_01v8_lvt w=42   l=0.35 ad=12.18  as=12.18  pd=84.58 ps=84.58 ; as xp1
xn3  p1   p3   vss   vss   sky130_fd_pr__nfet_01v8     w=14   l=0.3  ad=4.06   as=4.06   pd=28.58 ps=28.58 ; as xn1
xp3  p1   p3   iring iring sky130_fd_pr__pfet_01v8_lvt w=42   l=0.35 ad=12.18  as=12.18  pd=84.58 ps=84.58 ; as xp1

xcrail iring vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; 1.2 pF, rail ripple small, 2.4 ns with the ring

* wire loads, about 25 um a node
cw1  p1    vss 5f
cw2  p2    vss 5f
cw3  p3    vss 5f
cwr  iring vss 5f

* ----------------------------------------------------------------------------
* Restoring stage
* ----------------------------------------------------------------------------
* Each ring node drives one small inverter on the ring rail. The ring then
* sees only rail-referenced gate loads, and the comparators, whose input
* capacitance moves with vdd, hang on the buffered nodes, where a change only
* moves a static delay.
xqn1 q1   p1   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 1/7 of the ring stage
xqp1 q1   p1   iring iring sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 1/7 of the ring stage
xqn2 q2   p2   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xqn1
xqp2 q2   p2   iring iring sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; as xqp1
xqn3 q3   p3   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xqn1
xqp3 q3   p3   iring iring sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; as xqp1

* q1 is compared with the average of the three buffered nodes, a steady level
* in the middle of the swing, so both edges are decided at the same common
* mode and the decision point does not follow vdd. Two adjacent nodes would
* cross near the top on one edge and near the bottom on the other.
xra  q1   mean vss sky130_fd_pr__res_high_po_0p35 l=60 ; 60k, light load on the buffer
xrb  q2   mean vss sky130_fd_pr__res_high_po_0p35 l=60 ; as xra
xrc  q3   mean vss sky130_fd_pr__res_high_po_0p35 l=60 ; as xra
xcm  mean vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10    ; 0.2 pF, 4 ns against a 1 ns period

* Two matched comparators take q1-mean with opposite signs. The tails run from
* a grounded gate because the block has no bias port; their vdd dependence
* only moves a static delay.
xta  ta   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 30 to 100 uA, follows vdd, enough swing at ss -40 C
xpa1 ma   q1   ta   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; lvt for the 0.5 V common mode
xpa2 ya   mean ta   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; as xpa1
xna1 ma   ma   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; minimum, fast mirror
xna2 ya   ma   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xna1

xtb  tb   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xta
xpb1 mb   mean tb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; as xpa1
xpb2 yb   q1   tb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; as xpa1
xnb1 mb   mb   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xna1
xnb2 yb   mb   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xna1

* q2 and q3 get the gate load that q1 sees
xpd2 vdd  q2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; dummy, as xpa1
xpd3 vdd  q3   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; dummy, as xpa1

* The comparator outputs swing 0 to about 1.3 V with unequal edges, and that
* swing moves with the corner. Each is AC-coupled into an inverter biased at
* its own trip point by a 185k feedback resistor (6 ns against a 1 ns
* period), so the decision sits in the middle of the swing at every corner.
xkca ya   ia   sky130_fd_pr__cap_mim_m3_1 w=4 l=4          ; 32 fF, 6x the inverter gate
xkcb yb   ib   sky130_fd_pr__cap_mim_m3_1 w=4 l=4          ; as xkca
xkra a1   ia   vss  sky130_fd_pr__res_xhigh_po_0p35 l=30   ; 185k
xkrb b1   ib   vss  sky130_fd_pr__res_xhigh_po_0p35 l=30   ; as xkra

* first inverters, cross-coupled at full strength so a1 and b1 switch together
xa1n a1   ia   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; small load on the coupling cap
xa1p a1   ia   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2x for a mid-rail trip point
xb1n b1   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xa1n
xb1p b1   ib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xa1p
xc1n b1   a1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; equal to the forward inverter
xc1p b1   a1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xc1n
xc2n a1   b1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xc1n
xc2p a1   b1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xc1n

* second inverters, cross-coupled at half strength
xa2n a2   a1   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; taper 2
xa2p a2   a1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; taper 2
xb2n b2   b1   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xa2n
xb2p b2   b1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; as xa2p
xc3n b2   a2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; half of xa2n
xc3p b2   a2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; half of xa2p
xc4n a2   b2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as xc3n
xc4p a2   b2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; as xc3p

* output driver; the b side drives a matched dummy load
xa3n out  a2   vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; drives duty_trim and 10 fF of wire
xa3p out  a2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 2x NMOS
xb3n b3   b2   vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; as xa3n
xb3p b3   b2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; as xa3p
xcb3 b3   vss  sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7      ; 15 fF, as the load on out

.ends ring
