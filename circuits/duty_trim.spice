* ----------------------------------------------------------------------------
* duty_trim.spice   clock duty-cycle trim and ck/ckb splitter
* ----------------------------------------------------------------------------

.subckt duty_trim in duty0 duty1 duty2 duty3 duty4 ck ckb vdd vss

* input inverter
XMdrvp   drive    in       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 4x below the ramp resistor
XMdrvn   drive    in       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; same strength as the PMOS

* ramp resistor, three ladder units in parallel (R/3)
XRramp0  drive    ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; ratio to the ladder sets the range
XRramp1  drive    ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XCramp   ramp     vss      sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4  ; 18 fF, ramp 120 ps with R/4

* code inverters
XMcode0p code0    duty0    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; static, minimum
XMcode0n code0    duty0    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMcode1p code1    duty1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMcode1n code1    duty1    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMcode2p code2    duty2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMcode2n code2    duty2    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMcode3p code3    duty3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMcode3n code3    duty3    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMcode4p code4    duty4    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMcode4n code4    duty4    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* R-2R ladder into the ramp node
* The termination goes to vdd, so code 16 centres the ramp at vdd/2.
XRterm0  vdd      term     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R termination
XRterm1  term     ladder0  vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRleg0a  code0    leg0     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg
XRleg0b  leg0     ladder0  vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRser0   ladder0  ladder1  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; R series
XRleg1a  code1    leg1     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg
XRleg1b  leg1     ladder1  vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRser1   ladder1  ladder2  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; R series
XRleg2a  code2    leg2     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg
XRleg2b  leg2     ladder2  vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRser2   ladder2  ladder3  vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; R series
XRleg3a  code3    leg3     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg
XRleg3b  leg3     ladder3  vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRser3   ladder3  ladder4     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; R series
XRleg4a  code4    leg4     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; 2R leg
XRleg4b  leg4     ladder4     vss  sky130_fd_pr__res_high_po_0p35 l=11.07
XRout    ladder4  ramp     vss  sky130_fd_pr__res_high_po_0p35 l=11.07  ; output series R

* slicer and restoring inverter
XMslp    slice    ramp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  ; small gate load on the ramp
XMsln    slice    ramp     vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; trip point near vdd/2
XMrsp    mid      slice    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMrsn    mid      slice    vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* splitter, inverter against transmission gate
XMsap    splita   mid      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XMsan    splita   mid      vss      vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMtgn    splitb   vdd      mid      vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1  ; always on, matches the inverter delay
XMtgp    splitb   vss      mid      vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XMpt_p   pretrue  splita   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMpt_n   pretrue  splita   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMpc_p   precomp  splitb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMpc_n   precomp  splitb   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* weak cross-coupled pair
XMxtp    pretrue  precomp  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  ; aligns the two crossings
XMxtn    pretrue  precomp  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxcp    precomp  pretrue  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMxcn    precomp  pretrue  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* clock drivers
XMckp    ck       pretrue  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 20 fF latch clock load
XMckn    ck       pretrue  vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMcbp    ckb      precomp  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMcbn    ckb      precomp  vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.ends duty_trim
