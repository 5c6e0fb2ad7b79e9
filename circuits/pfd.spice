* ----------------------------------------------------------------------------
* pfd.spice      three-state phase-frequency detector
* ----------------------------------------------------------------------------
.subckt pfd ref fb enable up upb dn dnb early late vdd vss

* ----------------------------------------------------------------------
* up state, edge-triggered on ref
* ----------------------------------------------------------------------
Xup1na        up_s1     up_s4     up1_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup1nb        up1_x     up_s2     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup1pa        up_s1     up_s4     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup1pb        up_s1     up_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2na        up_s2     up_s1     up2_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup2nb        up2_x     clear_b   up2_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup2nc        up2_z     ref       vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup2pa        up_s2     up_s1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2pb        up_s2     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup2pc        up_s2     ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3na        up_s3     up_s2     up3_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup3nb        up3_x     ref       up3_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup3nc        up3_z     up_s4     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup3pa        up_s3     up_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3pb        up_s3     ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup3pc        up_s3     up_s4     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup4na        up_s4     up_s3     up4_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup4nb        up4_x     clear_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup4pa        up_s4     up_s3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup4pb        up_s4     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup5na        up_q      up_s2     up5_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup5nb        up5_x     up_qb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xup5pa        up_q      up_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup5pb        up_q      up_qb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup6na        up_qb     up_q      up6_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup6nb        up6_x     up_s3     up6_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup6nc        up6_z     clear_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xup6pa        up_qb     up_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup6pb        up_qb     up_s3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xup6pc        up_qb     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up

* ----------------------------------------------------------------------
* dn state, edge-triggered on fb
* ----------------------------------------------------------------------
Xdn1na        dn_s1     dn_s4     dn1_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn1nb        dn1_x     dn_s2     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn1pa        dn_s1     dn_s4     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn1pb        dn_s1     dn_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2na        dn_s2     dn_s1     dn2_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn2nb        dn2_x     clear_b   dn2_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn2nc        dn2_z     fb        vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn2pa        dn_s2     dn_s1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2pb        dn_s2     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn2pc        dn_s2     fb        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3na        dn_s3     dn_s2     dn3_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn3nb        dn3_x     fb        dn3_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn3nc        dn3_z     dn_s4     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn3pa        dn_s3     dn_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3pb        dn_s3     fb        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn3pc        dn_s3     dn_s4     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn4na        dn_s4     dn_s3     dn4_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn4nb        dn4_x     clear_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn4pa        dn_s4     dn_s3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn4pb        dn_s4     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn5na        dn_q      dn_s2     dn5_x     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn5nb        dn5_x     dn_qb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xdn5pa        dn_q      dn_s2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn5pb        dn_q      dn_qb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn6na        dn_qb     dn_q      dn6_x     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn6nb        dn6_x     dn_s3     dn6_z     vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn6nc        dn6_z     clear_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stack of three, three times the unit
Xdn6pa        dn_qb     dn_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn6pb        dn_qb     dn_s3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdn6pc        dn_qb     clear_b   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up

* ----------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------
Xbothna       both_b    up_q      both_x    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xbothnb       both_x    dn_q      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xbothpa       both_b    up_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xbothpb       both_b    dn_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xdelay1n      delay1    both_b    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset delay
Xdelay1p      delay1    both_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset delay
Xdelay2n      delay2    delay1    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset delay
Xdelay2p      delay2    delay1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset delay
Xgatena       clear     delay2    gate_x    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xgatenb       gate_x    enable    vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice the unit
Xgatepa       clear     delay2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xgatepb       clear     enable    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit pull-up
Xclearn       clear_b   clear     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives six gate inputs
Xclearp       clear_b   clear     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; drives six gate inputs

* ----------------------------------------------------------------------
* up outputs
* ----------------------------------------------------------------------
Xupan         up_x      up_q      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xupap         up_x      up_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 
Xupbn         up        up_x      vss       vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pump switch gate
Xupbp         up        up_x      vdd       vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump switch gate
Xuptn         up_y      vdd       up_q      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the first inverter
Xuptp         up_y      vss       up_q      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the first inverter
Xupcn         upb       up_y      vss       vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pump switch gate
Xupcp         upb       up_y      vdd       vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump switch gate

* ----------------------------------------------------------------------
* dn outputs
* ----------------------------------------------------------------------
Xdnan         dn_x      dn_q      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xdnap         dn_x      dn_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 
Xdnbn         dn        dn_x      vss       vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pump switch gate
Xdnbp         dn        dn_x      vdd       vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump switch gate
Xdntn         dn_y      vdd       dn_q      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the first inverter
Xdntp         dn_y      vss       dn_q      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches the first inverter
Xdncn         dnb       dn_y      vss       vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pump switch gate
Xdncp         dnb       dn_y      vdd       vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump switch gate

* ----------------------------------------------------------------------
* pulse sense
* ----------------------------------------------------------------------
Xanyna        any_b     up_q      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit pull-down
Xanynb        any_b     dn_q      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit pull-down
Xanypa        any_b     up_q      any_x     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, twice the unit
Xanypb        any_x     dn_q      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, twice the unit

* ----------------------------------------------------------------------
* early flag, samples on ref plus 2 ns
* ----------------------------------------------------------------------
Xearlyin      early_in  ref       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlyip      early_in  ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlyr early_in early_rc vss sky130_fd_pr__res_xhigh_po_0p35 l=8.0 ; 2 ns delay
Xearlyc early_rc vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 2 ns delay
Xearlyk1n     early_k1  early_rc  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlyk1p     early_k1  early_rc  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlyk2n     early_ckb early_k1  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlyk2p     early_ckb early_k1  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlyk3n     early_ck  early_ckb vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlyk3p     early_ck  early_ckb vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlymn      early_m   early_ckb any_b     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlymp      early_m   early_ck  any_b     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlym1n     early_mb  early_m   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlym1p     early_mb  early_m   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlym2n     early_mf  early_mb  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlym2p     early_mf  early_mb  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlymfn     early_m   early_ck  early_mf  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlymfp     early_m   early_ckb early_mf  vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlysn      early_s   early_ck  early_mb  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlysp      early_s   early_ckb early_mb  vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlys1n     early_sb  early_s   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlys1p     early_sb  early_s   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlys2n     early_sf  early_sb  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlys2p     early_sf  early_sb  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlysfn     early_s   early_ckb early_sf  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlysfp     early_s   early_ck  early_sf  vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xearlyon      early     early_sb  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xearlyop      early     early_sb  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 

* ----------------------------------------------------------------------
* late flag, samples on fb plus 2 ns
* ----------------------------------------------------------------------
Xlatein       late_in   fb        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlateip       late_in   fb        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlater late_in late_rc vss sky130_fd_pr__res_xhigh_po_0p35 l=8.0 ; 2 ns delay
Xlatec late_rc vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 2 ns delay
Xlatek1n      late_k1   late_rc   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatek1p      late_k1   late_rc   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlatek2n      late_ckb  late_k1   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatek2p      late_ckb  late_k1   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlatek3n      late_ck   late_ckb  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatek3p      late_ck   late_ckb  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlatemn       late_m    late_ckb  any_b     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatemp       late_m    late_ck   any_b     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatem1n      late_mb   late_m    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatem1p      late_mb   late_m    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlatem2n      late_mf   late_mb   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatem2p      late_mf   late_mb   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatemfn      late_m    late_ck   late_mf   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatemfp      late_m    late_ckb  late_mf   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatesn       late_s    late_ck   late_mb   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatesp       late_s    late_ckb  late_mb   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlates1n      late_sb   late_s    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlates1p      late_sb   late_s    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlates2n      late_sf   late_sb   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlates2p      late_sf   late_sb   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatesfn      late_s    late_ckb  late_sf   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlatesfp      late_s    late_ck   late_sf   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 
Xlateon       late      late_sb   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 
Xlateop       late      late_sb   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 

.ends pfd
