* ----------------------------------------------------------------------------
* vco_bias.spice  V-to-I converter, band currents and cascoded mirror
* ----------------------------------------------------------------------------
.subckt vco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd vss

* ----------------------------------------------------------------------------
* Bias taps
* ----------------------------------------------------------------------------
* Only op-amp tails, level-shift and cascode bias come from pbias. The ring
* current is set by resistors, apart from about 3 % that follows the bias.
xpt1  tail1 pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units, copies of the bias diode
xpt1b tail1 pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 more, 40 uA so the pair outweighs its loads in noise
xpl1  o2    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units
xpt2  tail2 pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units
xpl2  q2    pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units
xpn   nline pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units
xpz   vref  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=22 l=2.75 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2 units

* sink line
xnd   nline nline vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, W*L=128
xnf   shift nline vss   vss  sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA, W*L=64
xnc   vcg   nline vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA
* The V-to-I follower always carries 20 uA, so the mirror pole stays above
* 20 MHz at the bottom of the control range.
xnm   sense nline vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, W*L=128

* ----------------------------------------------------------------------------
* Control input
* ----------------------------------------------------------------------------
* vctrl is shifted down by one Vgs (about 0.43 V at tt) and divided by 3, so
* the op-amp sees 0 to 0.32 V and the mirror diode above keeps its headroom.
* The follower sits in its own p-well on its source (deep n-well) to keep the
* shift small; vctrl sees only its gate.
xnsh  vdd   vctrl shift shift sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; W*L=100 as the pair
* 200k over 100k of matched xhigh poly, only the ratio counts. The MIM caps
* in the same ratio keep the division flat above the resistor corner; the
* op-amp input adds 0.14 pF of MOS capacitance, kept small against 2 pF.
xrc1  shift third vss   sky130_fd_pr__res_xhigh_po_0p35 l=35   ; 200k
xrc2  third vss   vss   sky130_fd_pr__res_xhigh_po_0p35 l=17.5 ; 100k
xcc3  shift third sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1     ; 1.07 pF
xcc4  third vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     ; 2.0 pF, plus 0.14 pF of pair gate

* ----------------------------------------------------------------------------
* V-to-I
* ----------------------------------------------------------------------------
* The op-amp holds sense at (vctrl - Vgs)/3, so the ring gets (vctrl - Vgs)/3R
* on top of the band current. The second stage runs at the current density of
* the first-stage load, so the pair drains match and the offset does not move
* with vdd.
xp1a  o1a   sense tail1 vdd  sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; W*L=100 for flicker, lvt for 0 V input
xp1b  o1    third tail1 vdd  sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; as xp1a
xn1a  o1a   o1a   vss   vss  sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA at the density of xn2, W*L=64, so o1a and the pair headroom stay put
xn1b  o1    o1a   vss   vss  sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as xn1a
xn2   o2    o1    vss   vss  sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; density of xn1a, so o1 sits at o1a
xcc1  o2    m1    sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6                                          ; 0.55 pF Miller, 0.7 dB peaking at ss
xrz1  m1    o1    vss   sky130_fd_pr__res_high_po_0p69 l=4                                          ; 2.3k zero
xnv   dv    o2    sense vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt keeps o2 below vdd-0.2 V at 170 uA
xrv   sense vss   vss   sky130_fd_pr__res_high_po_1p41 l=6.4                                        ; 1.75k, 160 uA over the range
xpdv  dv    dv    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 1:1 for a fast mirror pole, W*L=256

* ----------------------------------------------------------------------------
* Band reference
* ----------------------------------------------------------------------------
* The band unit is a fraction of Vgs(M1) across a high poly resistor, the
* kind used in the V-to-I, so the bands follow the resistor and hardly the
* bias block. M1 runs above its zero-temperature-coefficient point, so its
* Vgs rises with temperature, and its W/L trims that slope.
xm1   vref  vref  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4.5 l=7 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 20 uA, W*L=31.5, W/L sets the Vgs temperature coefficient
* The lower leg is high poly (+0.054 %/K) under an xhigh poly upper leg, so
* the ratio rises with temperature. With Vgs(M1) this offsets the ring's
* slowing when hot. Note that ngspice drops the temperature coefficient of
* the kit's xhigh poly body, an expression resistor, so this ratio's drift
* must be checked against silicon.
xrz2a vref  vband vss   sky130_fd_pr__res_xhigh_po_0p35 l=105   ; about 770k in the model
xrz2b vband vlow  vss   sky130_fd_pr__res_high_po_0p35  l=117.5 ; 118k
xrz2c vlow  vss   vss   sky130_fd_pr__res_high_po_0p35  l=117.5 ; 118k

xp2a  q1a   bsens tail2 vdd  sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; W*L=100 for flicker
xp2b  q1    vband tail2 vdd  sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; as xp2a
xn3a  q1a   q1a   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; W*L=32 for flicker
xn3b  q1    q1a   vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xn3a
xn4   q2    q1    vss   vss  sky130_fd_pr__nfet_01v8     w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; density of xn3a, so q1 sits at q1a
xcc2  q2    m2    sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                              ; 0.39 pF Miller
xrz2  m2    q1    vss   sky130_fd_pr__res_high_po_0p69 l=4                                          ; 2.3k zero
xnb   dband q2    bsens vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; inside the loop, 4 units wide for 4 units of current
* The reference branch carries 4 units, so that xpdb is stiff enough to
* settle the band gates in about 35 ns while preset shorts xrf.
xrba  bsens vss   vss   sky130_fd_pr__res_high_po_0p69 l=16.3                                       ; 8.2k a unit, four in parallel set the band unit
xrbb  bsens vss   vss   sky130_fd_pr__res_high_po_0p69 l=16.3                                       ; as xrba
xrbc  bsens vss   vss   sky130_fd_pr__res_high_po_0p69 l=16.3                                       ; as xrba
xrbd  bsens vss   vss   sky130_fd_pr__res_high_po_0p69 l=16.3                                       ; as xrba
xpdb  dband dband vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 4 units, W*L=256

* ----------------------------------------------------------------------------
* Band gate filter
* ----------------------------------------------------------------------------
* Noise on the band gates from the band divider, the band op-amp and xpdb
* moves all 18 units of band current at once. xrf against xcf and the gates
* puts a pole near 9 kHz, far under the loop bandwidth, so only the band
* sources' own noise is left. preset shorts xrf through PRESET and the band
* search, so the gates follow the bias start and every band step at the
* speed of xpdb.
xrf   dband dgate vss   sky130_fd_pr__res_xhigh_po_0p35 l=136        ; 1.0M, 18 us with xcf and 10 pF of gates
xcf   dgate vdd   sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2         ; 8 pF, to vdd as the gates are, so vdd steps do not reach the sources
xsn   dband hold  dgate vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; well under the 2k of xpdb when on, minimum L for little channel charge

* The logic steps the band 10 ns before preset falls. xrd and xcd keep the
* bypass on for about 0.3 us after preset falls, so that last step settles
* before xrf takes over. The slow gate also returns the channel charge to
* dband rather than the filtered side.
xrd   preset hold vss   sky130_fd_pr__res_xhigh_po_0p35 l=136        ; 1.0M
xcd   hold  vss   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8         ; 0.5 pF, 0.5 us with xrd

* ----------------------------------------------------------------------------
* Mirror outputs into the cascode source
* ----------------------------------------------------------------------------
xpov  csum  dv    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; V-to-I, 1:1
xpbs  csum  dgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=320 l=2 ad=92.8  as=92.8  pd=640.58 ps=640.58 ; base, 10 units
xpb0  sb0   dgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=32  l=2 ad=9.28  as=9.28  pd=64.58  ps=64.58  ; 1 unit
xpb1  sb1   dgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=64  l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 2 units
xpb2  sb2   dgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 4 units
xpb3  sb3   dgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=256 l=2 ad=74.24 as=74.24 pd=512.58 ps=512.58 ; 8 units

* series switches, on when the band bit is high
xps0  csum  bn0   sb0   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; a few mV at 24 uA
xps1  csum  bn1   sb1   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 ; scaled with the source
xps2  csum  bn2   sb2   vdd  sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 ; scaled with the source
xps3  csum  bn3   sb3   vdd  sky130_fd_pr__pfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58 ; scaled with the source

* band bit inverters
xii0p bn0   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; static, minimum
xii0n bn0   band0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; static, minimum
xii1p bn1   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; static, minimum
xii1n bn1   band1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; static, minimum
xii2p bn2   band2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; static, minimum
xii2n bn2   band2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; static, minimum
xii3p bn3   band3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; static, minimum
xii3n bn3   band3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; static, minimum

* ----------------------------------------------------------------------------
* Cascode
* ----------------------------------------------------------------------------
* The gate sits one lvt diode drop below vdd, so the mirror drains stay 0.35
* to 0.45 V below vdd whatever vdd does. The cascode sets no current, so L stays
* short; lvt lets the rail reach 1.2 V at 1.71 V.
xpc   iring vcg   csum  vdd  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58   as=58   pd=400.58 ps=400.58 ; low saturation voltage at 0.8 mA
xpcb  vcg   vcg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58 as=0.58 pd=4.58   ps=4.58   ; 0.35 to 0.45 V above the cascode Vsg at 20 uA

.ends vco_bias
