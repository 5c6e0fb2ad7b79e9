* ----------------------------------------------------------------------------
* output_buffer.spice   sampling clock driver with matched tap
* ----------------------------------------------------------------------------
.subckt output_buffer in out tap vdd vss

* first stage
Xs1_n    mid    in     vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; largest share of rise mismatch, W*L=0.6
Xs1_p    mid    in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  ; keeps the input near 10 fF

* output stage, 100 fF of ADC sampling load plus wire
Xs2_n    out    mid    vss    vss  sky130_fd_pr__nfet_01v8 w=9    l=0.15 nf=1 ad=2.61   as=2.61   pd=18.58  ps=18.58  ; fall slew near the rise slew
Xs2_p    out    mid    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; rise slew 50 to 80 ps into 130 fF, all corners

* tap for the feedback divider and spacing detector
* Its first stage sees the slow out edge, so it is sized for threshold
* matching rather than speed. It adds about 12 fF to out.
Xt1_n    tapb   out    vss    vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  ; W*L=0.9, sets the rising tap edge
Xt1_p    tapb   out    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  ; low threshold, W*L=0.9
Xt2_n    tap    tapb   vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drives 5 to 20 fF
Xt2_p    tap    tapb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; drives 5 to 20 fF

.ends output_buffer
