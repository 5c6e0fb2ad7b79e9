* ----------------------------------------------------------------------------
* pfd.spice     three-state phase-frequency detector
* ----------------------------------------------------------------------------
.subckt pfd ref fb enable up upb dn dnb early late vdd vss

* ----------------------------------------------------------------------------
* up state, set on the rising edge of ref
* ----------------------------------------------------------------------------
* A six-NAND edge-triggered flip-flop with D tied high. clear_b is placed next
* to the output in every stack, so the reset delay does not depend on how long
* the state has been set.
Xup1na      up_s1      up_s4      up1_m      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup1nb      up1_m      up_s2      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup1pa      up_s1      up_s4      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup1pb      up_s1      up_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2na      up_s2      clear_b    up2_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup2nb      up2_m1     up_s1      up2_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup2nc      up2_m2     ref        vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup2pa      up_s2      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2pb      up_s2      up_s1      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2pc      up_s2      ref        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3na      up_s3      up_s2      up3_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup3nb      up3_m1     ref        up3_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup3nc      up3_m2     up_s4      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup3pa      up_s3      up_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3pb      up_s3      ref        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3pc      up_s3      up_s4      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup4na      up_s4      clear_b    up4_m      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup4nb      up4_m      up_s3      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup4pa      up_s4      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup4pb      up_s4      up_s3      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup5na      up_q       up_s2      up5_m      vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xup5nb      up5_m      up_qb      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xup5pa      up_q       up_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xup5pb      up_q       up_qb      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xup6na      up_qb      clear_b    up6_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup6nb      up6_m1     up_q       up6_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup6nc      up6_m2     up_s3      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xup6pa      up_qb      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup6pb      up_qb      up_q       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup6pc      up_qb      up_s3      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up

* ----------------------------------------------------------------------------
* dn state, set on the rising edge of fb
* ----------------------------------------------------------------------------
Xdn1na      dn_s1      dn_s4      dn1_m      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn1nb      dn1_m      dn_s2      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn1pa      dn_s1      dn_s4      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn1pb      dn_s1      dn_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2na      dn_s2      clear_b    dn2_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn2nb      dn2_m1     dn_s1      dn2_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn2nc      dn2_m2     fb         vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn2pa      dn_s2      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2pb      dn_s2      dn_s1      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2pc      dn_s2      fb         vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3na      dn_s3      dn_s2      dn3_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn3nb      dn3_m1     fb         dn3_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn3nc      dn3_m2     dn_s4      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn3pa      dn_s3      dn_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3pb      dn_s3      fb         vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3pc      dn_s3      dn_s4      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn4na      dn_s4      clear_b    dn4_m      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn4nb      dn4_m      dn_s3      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn4pa      dn_s4      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn4pb      dn_s4      dn_s3      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn5na      dn_q       dn_s2      dn5_m      vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xdn5nb      dn5_m      dn_qb      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xdn5pa      dn_q       dn_s2      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xdn5pb      dn_q       dn_qb      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; drives the reset gate and outputs
Xdn6na      dn_qb      clear_b    dn6_m1     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn6nb      dn6_m1     dn_q       dn6_m2     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn6nc      dn6_m2     dn_s3      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; stack of three, three times the unit
Xdn6pa      dn_qb      clear_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn6pb      dn_qb      dn_q       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn6pc      dn_qb      dn_s3      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
* The overlap is the loop delay from up_q and dn_q through clear_b back to Q,
* about 0.19 ns at ff and 0.32 ns at ss. Both stack orders are used in the
* pull-down to give up_q and dn_q the same load. enable low holds clear_b low.
Xenablen    enable_b   enable     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static input
Xenablep    enable_b   enable     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static input
Xclearna    clear_b    up_q       clear_m1   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the overlap
Xclearnb    clear_m1   dn_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the overlap
Xclearnc    clear_b    dn_q       clear_m2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the overlap
Xclearnd    clear_m2   up_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the overlap
Xclearne    clear_b    enable_b   vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the reset
Xclearpa    clear_b    up_q       clear_m3   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; release is not critical
Xclearpb    clear_b    dn_q       clear_m3   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; release is not critical
Xclearpc    clear_m3   enable_b   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; release is not critical

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------
* upb takes two inverters and up a pass gate and one inverter, so each pair
* crosses within a few ps.
Xupin       up_x       up_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; keeps the output load off Q
Xupip       up_x       up_q       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; keeps the output load off Q
Xupan       up_y       up_x       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first stage of the complement
Xupap       up_y       up_x       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; first stage of the complement
Xupbn       upb        up_y       vss        vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; pump switch gate and route
Xupbp       upb        up_y       vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; pump switch gate and route
Xuptn       up_z       vdd        up_x       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 ; delay of the first complement stage
Xuptp       up_z       vss        up_x       vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98 ; delay of the first complement stage
Xupcn       up         up_z       vss        vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; pump switch gate and route
Xupcp       up         up_z       vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; pump switch gate and route
Xdnin       dn_x       dn_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; keeps the output load off Q
Xdnip       dn_x       dn_q       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; keeps the output load off Q
Xdnan       dn_y       dn_x       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first stage of the complement
Xdnap       dn_y       dn_x       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; first stage of the complement
Xdnbn       dnb        dn_y       vss        vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; pump switch gate and route
Xdnbp       dnb        dn_y       vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; pump switch gate and route
Xdntn       dn_z       vdd        dn_x       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 ; delay of the first complement stage
Xdntp       dn_z       vss        dn_x       vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98 ; delay of the first complement stage
Xdncn       dn         dn_z       vss        vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; pump switch gate and route
Xdncp       dn         dn_z       vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; pump switch gate and route

* ----------------------------------------------------------------------------
* pulse sense
* ----------------------------------------------------------------------------
Xanyna      any_b      up_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on Q
Xanynb      any_b      dn_q       vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on Q
Xanypa      any_b      up_q       any_m      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xanypb      any_m      dn_q       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit

* ----------------------------------------------------------------------------
* early flag, any pulse sampled about 2 ns after ref
* ----------------------------------------------------------------------------
* The delay is a poly resistor into a MIM cap. early is set when fb lags ref by
* more than 1.7 ns at tt (1.3 ns at ff, 1.9 ns at ss), and late when fb leads
* by as much. Slow and cold the threshold grows to 2.3 ns, because the first
* inverter switches late on the slow edge.
Xearlyin    early_in   ref        vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on ref
Xearlyip    early_in   ref        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on ref
Xearlyr     early_in   early_rc   vss        sky130_fd_pr__res_high_po_0p35 l=43 ; 44 kOhm
Xearlyc     early_rc   vss        sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 62 fF, RC = 2.7 ns
Xearlyk1n   early_k1   early_rc   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slow input edge
Xearlyk1p   early_k1   early_rc   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, slow input edge
Xearlyk2n   early_ckb  early_k1   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlyk2p   early_ckb  early_k1   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xearlyk3n   early_ck   early_ckb  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlyk3p   early_ck   early_ckb  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xearlymn    early_m    early_ckb  any_b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlymp    early_m    early_ck   any_b      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlym1n   early_mb   early_m    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlym1p   early_mb   early_m    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xearlym2n   early_mf   early_mb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xearlym2p   early_mf   early_mb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xearlymfn   early_m    early_ck   early_mf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlymfp   early_m    early_ckb  early_mf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlysn    early_s    early_ck   early_mb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlysp    early_s    early_ckb  early_mb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlys1n   early_sb   early_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlys1p   early_sb   early_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xearlys2n   early_sf   early_sb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xearlys2p   early_sf   early_sb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xearlysfn   early_s    early_ckb  early_sf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlysfp   early_s    early_ck   early_sf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xearlyon    early      early_sb   vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a logic input
Xearlyop    early      early_sb   vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives a logic input

* ----------------------------------------------------------------------------
* late flag, any pulse sampled about 2 ns after fb
* ----------------------------------------------------------------------------
Xlatein     late_in    fb         vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on fb
Xlateip     late_in    fb         vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on fb
Xlater      late_in    late_rc    vss        sky130_fd_pr__res_high_po_0p35 l=43 ; 44 kOhm
Xlatec      late_rc    vss        sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 62 fF, RC = 2.7 ns
Xlatek1n    late_k1    late_rc    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slow input edge
Xlatek1p    late_k1    late_rc    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, slow input edge
Xlatek2n    late_ckb   late_k1    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatek2p    late_ckb   late_k1    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xlatek3n    late_ck    late_ckb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatek3p    late_ck    late_ckb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xlatemn     late_m     late_ckb   any_b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatemp     late_m     late_ck    any_b      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatem1n    late_mb    late_m     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatem1p    late_mb    late_m     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xlatem2n    late_mf    late_mb    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xlatem2p    late_mf    late_mb    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xlatemfn    late_m     late_ck    late_mf    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatemfp    late_m     late_ckb   late_mf    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatesn     late_s     late_ck    late_mb    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatesp     late_s     late_ckb   late_mb    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlates1n    late_sb    late_s     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlates1p    late_sb    late_s     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xlates2n    late_sf    late_sb    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xlates2p    late_sf    late_sb    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xlatesfn    late_s     late_ckb   late_sf    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlatesfp    late_s     late_ck    late_sf    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlateon     late       late_sb    vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a logic input
Xlateop     late       late_sb    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives a logic input

.ends pfd
