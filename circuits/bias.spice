* ----------------------------------------------------------------------------
* bias.spice      beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
.subckt bias enable nbias pbias vdd vss

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* The two diodes are the shared bias units, 10 uA each. The K=4 device and the
* mirror back to nbias are long, which keeps channel-length modulation, and so
* the supply dependence, small; the mirror is a little wider than 4x W/L to
* make both branches carry the same current.
xnb   nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2  l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58   ; the nbias unit
xnk   pbias nbias src   vss  sky130_fd_pr__nfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; K=4 in W/L, long for output resistance
xrs   src   vss   vss   sky130_fd_pr__res_high_po_0p69 l=31                                          ; 15k sets 10 uA
xpb   pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58  ; the pbias unit
xpm   nbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=75 l=16 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; long, ratio trimmed for equal branches

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* kick is pulled high by a weak PMOS while nbias sits at zero and pulls pbias
* down; once nbias rises the wider NMOS holds kick low.
xsp   kick  enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, under 1 uA
xsn   kick  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; overrides xsp once nbias is up
xsk   pbias kick  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few uA of kick

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xip   enb   enable vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; static, minimum
xin   enb   enable vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
* off: pbias to vdd, nbias and kick to vss
xop   pbias enable vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; holds pbias against the diodes
xon   nbias enb    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; holds nbias
xok   kick  enb    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; start-up off while disabled

.ends bias
