* ----------------------------------------------------------------------------
* feedback_divider.spice   TSPC divide by 8, 9 or 10
* ----------------------------------------------------------------------------
.subckt feedback_divider clk ratio0 ratio1 out vdd vss

* clock buffer
Xcka_n   ckb    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; about 2.5 fF on the I tap
Xcka_p   ckb    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; about 2.5 fF on the I tap
Xckd_n   ck     ckb    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 20 um of flop clock gates
Xckd_p   ck     ckb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; sharp clock edges for TSPC

* Five positive-edge TSPC flip-flops form a twisted ring of four stages for
* divide by 8 and five for 10, and for 9 the feedback also takes q3. Each
* flip-flop gives qb = not d, and its qb node floats while clk is low, so an
* inverter isolates it and gives q = d.

* flip-flop 0
Xf0p1    a0     d0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; input pull-up, two in series
Xf0p2    x0     ck     a0     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; input pull-up, two in series
Xf0n1    x0     d0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; small pull-down
Xf0p3    y0     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; precharge while clk is low
Xf0n2    y0     x0     b0     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; fast evaluation keeps the qb dip short
Xf0n3    b0     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; fast evaluation keeps the qb dip short
Xf0p4    qb0    y0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; qb rise is the timed edge
Xf0n4    qb0    ck     c0     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; weak, limits the dip while y falls
Xf0n5    c0     y0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; weak, limits the dip while y falls
Xf0n6    q0     qb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; isolates the dynamic node
Xf0p6    q0     qb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; isolates the dynamic node

* flip-flop 1
Xf1p1    a1     q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf1p2    x1     ck     a1     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf1n1    x1     q0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf1p3    y1     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf1n2    y1     x1     b1     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf1n3    b1     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf1p4    qb1    y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf1n4    qb1    ck     c1     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf1n5    c1     y1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf1n6    q1     qb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf1p6    q1     qb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0

* flip-flop 2
Xf2p1    a2     d2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf2p2    x2     ck     a2     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf2n1    x2     d2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf2p3    y2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf2n2    y2     x2     b2     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf2n3    b2     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf2p4    qb2    y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf2n4    qb2    ck     c2     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf2n5    c2     y2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf2n6    q2     qb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf2p6    q2     qb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0

* flip-flop 3
Xf3p1    a3     q2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf3p2    x3     ck     a3     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf3n1    x3     q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf3p3    y3     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf3n2    y3     x3     b3     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf3n3    b3     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf3p4    qb3    y3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf3n4    qb3    ck     c3     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf3n5    c3     y3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf3n6    q3     qb3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf3p6    q3     qb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0

* flip-flop 4
Xf4p1    a4     q3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf4p2    x4     ck     a4     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf4n1    x4     q3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf4p3    y4     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0
Xf4n2    y4     x4     b4     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf4n3    b4     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf4p4    qb4    y4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as flip-flop 0
Xf4n4    qb4    ck     c4     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf4n5    c4     y4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf4n6    q4     qb4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as flip-flop 0
Xf4p6    q4     qb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as flip-flop 0

* ratio decode, high for divide by 8
Xdec_n0  eight  ratio0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static input
Xdec_n1  eight  ratio1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static input
Xdec_p0  dec    ratio0 vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static input
Xdec_p1  eight  ratio1 dec    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static input

* ring feedback d0 = not((q3 or ratio1) and (q4 or eight))
Xfb_n0   d0     q3     e      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xfb_n1   d0     ratio1 e      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xfb_n2   e      q4     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xfb_n3   e      eight  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xfb_p0   g      q3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xfb_p1   d0     ratio1 g      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xfb_p2   h      q4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xfb_p3   d0     eight  h      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series

* start-up correction d2 = q1 or (q0 and q2)
* The majority-like term breaks every cycle except the wanted one, so the
* divider starts from any state for every ratio.
Xsc_n0   m      q0     k      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xsc_n1   k      q2     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two in series
Xsc_n2   m      q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; single device
Xsc_p0   j      q0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xsc_p1   j      q2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xsc_p2   m      q1     j      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series
Xsc_n3   d2     m      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; minimum inverter
Xsc_p3   d2     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; minimum inverter

* output driver for the PFD
Xout_n   out    q4     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; PFD fb pin and route, about 15 fF
Xout_p   out    q4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; out rise is the edge the PFD compares

.ends feedback_divider
