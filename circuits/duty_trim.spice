* ----------------------------------------------------------------------------
* duty_trim.spice   clock duty-cycle trim and ck/ckb splitter
* ----------------------------------------------------------------------------

.subckt duty_trim in duty0 duty1 duty2 duty3 duty4 ck ckb vdd vss

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* The input inverter charges the ramp node through R/2 of poly. The code
* ladder moves the ramp centre, so a fixed slicer crosses it earlier on one
* edge and later on the other. The step follows R*C, not transistor speed.
XMdrvp    drive    in       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=1  ; 0.86 kOhm on, 14 % of the 6k ramp resistor at tt
XMdrvn    drive    in       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on at tt, the slicer trip point takes up the difference
XRramp0   drive    ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; two ladder units in parallel, R/2 = 6k
XRramp1   drive    ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; second unit, ratio to the ladder exact
XCramp    ramp     vss      sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4  ; 11.5 fF, with the poly and slicer load sets 0.5 % a code

* ----------------------------------------------------------------------------
* Code ladder
* ----------------------------------------------------------------------------
* Each bit drives a 2R leg through an inverter, and the termination goes to
* vdd, so code 16 centres the ramp at vdd/2 and a higher code lowers it,
* which lengthens the ck high time. Every resistor is the same 12k unit.
XMcode0p  code0    duty0    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=1  ; 0.7 kOhm on, 3 % of a 2R leg at tt
XMcode0n  code0    duty0    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on, 2 % of a 2R leg at tt
XMcode1p  code1    duty1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=1  ; 0.7 kOhm on, 3 % of a 2R leg at tt
XMcode1n  code1    duty1    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on, 2 % of a 2R leg at tt
XMcode2p  code2    duty2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=1  ; 0.7 kOhm on, 3 % of a 2R leg at tt
XMcode2n  code2    duty2    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on, 2 % of a 2R leg at tt
XMcode3p  code3    duty3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=1  ; 0.7 kOhm on, 3 % of a 2R leg at tt
XMcode3n  code3    duty3    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on, 2 % of a 2R leg at tt
XMcode4p  code4    duty4    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=1  ; 0.7 kOhm on, 3 % of a 2R leg at tt
XMcode4n  code4    duty4    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; 0.4 kOhm on, 2 % of a 2R leg at tt
XRterm0   vdd      term     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R termination, first unit
XRterm1   term     ladder0  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R termination, second unit
XRleg0a   code0    leg0     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 0, first unit
XRleg0b   leg0     ladder0  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 0, second unit
XRser0    ladder0  ladder1  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; series R
XRleg1a   code1    leg1     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 1, first unit
XRleg1b   leg1     ladder1  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 1, second unit
XRser1    ladder1  ladder2  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; series R
XRleg2a   code2    leg2     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 2, first unit
XRleg2b   leg2     ladder2  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 2, second unit
XRser2    ladder2  ladder3  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; series R
XRleg3a   code3    leg3     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 3, first unit
XRleg3b   leg3     ladder3  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 3, second unit
XRser3    ladder3  ladder4  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; series R
XRleg4a   code4    leg4     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 4, first unit
XRleg4b   leg4     ladder4  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg of bit 4, second unit
XRout     ladder4  ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; ladder output 24k, 0.29 of the ramp conductance

* ----------------------------------------------------------------------------
* Slicer
* ----------------------------------------------------------------------------
XMslp     slice    ramp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78   ps=2.78   nf=1  ; trip point set for 50 % at code 16, tt
XMsln     slice    ramp     vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nf=1  ; small, 2 fF on the ramp and little crossbar current
XMrsp     mid      slice    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; restores the slow slicer edges
XMrsn     mid      slice    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1  ; restores the slow slicer edges

* ----------------------------------------------------------------------------
* Splitter
* ----------------------------------------------------------------------------
* One path has an inverter, the other an always-on transmission gate of the
* same size, so ck and ckb leave with nearly the same delay.
XMsap     splita   mid      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1  ; same size as the transmission gate
XMsan     splita   mid      vss      vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1  ; same size as the transmission gate
XMtgn     splitb   vdd      mid      vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   nf=1  ; delay near one inverter
XMtgp     splitb   vss      mid      vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   nf=1  ; delay near one inverter
XMptp     pretrue  splita   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; fan-out 2 to the ck driver
XMptn     pretrue  splita   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1  ; fan-out 2 to the ck driver
XMpcp     precomp  splitb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; matches the true path
XMpcn     precomp  splitb   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1  ; matches the true path
XMxtp     pretrue  precomp  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1  ; weak cross-coupling, pulls the crossings together
XMxtn     pretrue  precomp  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1  ; weak cross-coupling, minimum width
XMxcp     precomp  pretrue  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1  ; weak cross-coupling, pulls the crossings together
XMxcn     precomp  pretrue  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1  ; weak cross-coupling, minimum width

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
XMckp     ck       pretrue  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=1  ; about 40 ps edges into 20 fF of latch clock
XMckn     ck       pretrue  vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; about 40 ps edges into 20 fF of latch clock
XMcbp     ckb      precomp  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   nf=1  ; same as the ck driver
XMcbn     ckb      precomp  vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   nf=1  ; same as the ck driver

.ends duty_trim
