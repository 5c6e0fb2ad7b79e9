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
* Every mirror from nbias or pbias must be built from exact copies of its
* unit. A 2/2 NMOS under the 5.5/5.5 diode carries about 22 % less current, so
* equal W/L alone is not enough with the kit's binned models.
xnb   nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=5.5 l=5.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; the nbias unit, W*L=30 for flicker
xnk   pbias nbias src   vss  sky130_fd_pr__nfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; K=4 in W/L, long for output resistance
xrs   src   vss   vss   sky130_fd_pr__res_high_po_0p69 l=26                                          ; 12.7k sets 10 uA
xpb   pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=11 l=2.75 ad=3.19 as=3.19  pd=22.58 ps=22.58  ; the pbias unit, W*L=30 for flicker
xpm   nbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=72 l=16 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; long, ratio trimmed for equal branches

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
