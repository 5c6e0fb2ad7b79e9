* ----------------------------------------------------------------------------
* quad_divider.spice   quadrature divide-by-2 with skew trim loads
* ----------------------------------------------------------------------------

.subckt quad_divider ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdd vss

* ----------------------------------------------------------------------------
* I latch, transparent while ck is high
* ----------------------------------------------------------------------------
* Every output is driven from its own side, so i and ib rise through
* identical paths and the hold pair only acts while the latch is opaque.
XMi_sample_data_p    i_sample_p    q             vdd           vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; rising edge is a sampling instant; 12 um holds I-to-IB to 0.44 deg sigma at ss, -40 C
XMi_sample_clock_p   i             ckb           i_sample_p    vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; same as the data device
XMi_sample_clock_n   i             ck            i_sample_n    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; falls within the half period at ss with twice the wire
XMi_sample_data_n    i_sample_n    q             vss           vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; same as the clock device
XMib_sample_data_p   ib_sample_p   qb            vdd           vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; rising edge is a sampling instant; 12 um holds I-to-IB to 0.44 deg sigma at ss, -40 C
XMib_sample_clock_p  ib            ckb           ib_sample_p   vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; same as the data device
XMib_sample_clock_n  ib            ck            ib_sample_n   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; falls within the half period at ss with twice the wire
XMib_sample_data_n   ib_sample_n   qb            vss           vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; same as the clock device
XMi_hold_data_p      i_hold_p      ib            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMi_hold_clock_p     i             ck            i_hold_p      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMi_hold_clock_n     i             ckb           i_hold_n      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMi_hold_data_n      i_hold_n      ib            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMib_hold_data_p     ib_hold_p     i             vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMib_hold_clock_p    ib            ck            ib_hold_p     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMib_hold_clock_n    ib            ckb           ib_hold_n     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMib_hold_data_n     ib_hold_n     i             vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum

* ----------------------------------------------------------------------------
* Q latch, transparent while ck is low
* ----------------------------------------------------------------------------
XMq_sample_data_p    q_sample_p    ib            vdd           vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; rising edge is a sampling instant; 12 um holds I-to-IB to 0.44 deg sigma at ss, -40 C
XMq_sample_clock_p   q             ck            q_sample_p    vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; same as the data device
XMq_sample_clock_n   q             ckb           q_sample_n    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; falls within the half period at ss with twice the wire
XMq_sample_data_n    q_sample_n    ib            vss           vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; same as the clock device
XMqb_sample_data_p   qb_sample_p   i             vdd           vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; rising edge is a sampling instant; 12 um holds I-to-IB to 0.44 deg sigma at ss, -40 C
XMqb_sample_clock_p  qb            ck            qb_sample_p   vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58  nf=1  ; same as the data device
XMqb_sample_clock_n  qb            ckb           qb_sample_n   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; falls within the half period at ss with twice the wire
XMqb_sample_data_n   qb_sample_n   i             vss           vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   nf=1  ; same as the clock device
XMq_hold_data_p      q_hold_p      qb            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMq_hold_clock_p     q             ckb           q_hold_p      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMq_hold_clock_n     q             ck            q_hold_n      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMq_hold_data_n      q_hold_n      qb            vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMqb_hold_data_p     qb_hold_p     q             vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMqb_hold_clock_p    qb            ckb           qb_hold_p     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; keeper, twice the NMOS
XMqb_hold_clock_n    qb            ck            qb_hold_n     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum
XMqb_hold_data_n     qb_hold_n     q             vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; keeper, minimum

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A state with i = ib (or q = qb) is an equilibrium of the matched loop,
* and the simulator never leaves it. A NOR flags both outputs of a pair low
* and pulls one output of the other latch down (qb for the i pair), because
* the keepers alone do not separate a pair within a half period at ff. The
* NOR has two mirrored PMOS stacks and each pull-down has a dummy on the
* opposite output, so all four outputs carry the same load and the rising
* edges stay matched.
* i pair
XMi_nor_p1           i_nor_a       i             vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; long, keeps the NOR low while the outputs cross
XMi_nor_p2           i_both_low    ib            i_nor_a       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; same as p1
XMi_nor_p3           i_nor_b       ib            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; mirrored stack, equal gate load
XMi_nor_p4           i_both_low    i             i_nor_b       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; same as p1
XMi_nor_n1           i_both_low    i             vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; drives the kick, sized with it
XMi_nor_n2           i_both_low    ib            vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; same as n1
XMi_kick             qb            i_both_low    vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; breaks all-low at ss, 1.2 GHz; off in operation
XMi_kick_dummy       q             vss           vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; matches the kick drain on qb
* q pair
XMq_nor_p1           q_nor_a       q             vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; long, keeps the NOR low while the outputs cross
XMq_nor_p2           q_both_low    qb            q_nor_a       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; same as p1
XMq_nor_p3           q_nor_b       qb            vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; mirrored stack, equal gate load
XMq_nor_p4           q_both_low    q             q_nor_b       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; same as p1
XMq_nor_n1           q_both_low    q             vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; drives the kick, sized with it
XMq_nor_n2           q_both_low    qb            vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; same as n1
XMq_kick             ib            q_both_low    vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; breaks all-low at ss, 1.2 GHz; off in operation
XMq_kick_dummy       i             vss           vss           vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   nf=1  ; matches the kick drain on ib

* ----------------------------------------------------------------------------
* Trim code drivers
* ----------------------------------------------------------------------------
* load_q<k> follows skew<k> and enables the q pair loads, load_i<k> is its
* complement. Driver width follows the bit weight, so every control line
* sees the same bounce from the varactor channel charge.
XMdrive_i0_p         load_i0       skew0         vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; unit driver
XMdrive_i0_n         load_i0       skew0         vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; unit driver
XMdrive_q0_p         load_q0       load_i0       vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; unit driver
XMdrive_q0_n         load_q0       load_i0       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; unit driver
XMdrive_i1_p         load_i1       skew1         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1  ; 2x unit driver
XMdrive_i1_n         load_i1       skew1         vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; 2x unit driver
XMdrive_q1_p         load_q1       load_i1       vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1  ; 2x unit driver
XMdrive_q1_n         load_q1       load_i1       vss           vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; 2x unit driver
XMdrive_i2_p         load_i2       skew2         vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    nf=1  ; 4x unit driver
XMdrive_i2_n         load_i2       skew2         vss           vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1  ; 4x unit driver
XMdrive_q2_p         load_q2       load_i2       vdd           vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    nf=1  ; 4x unit driver
XMdrive_q2_n         load_q2       load_i2       vss           vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1  ; 4x unit driver
XMdrive_i3_p         load_i3       skew3         vdd           vdd  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15  ad=1.9488  as=1.9488  pd=14.02  ps=14.02  nf=1  ; 8x unit driver
XMdrive_i3_n         load_i3       skew3         vss           vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    nf=1  ; 8x unit driver
XMdrive_q3_p         load_q3       load_i3       vdd           vdd  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15  ad=1.9488  as=1.9488  pd=14.02  ps=14.02  nf=1  ; 8x unit driver
XMdrive_q3_n         load_q3       load_i3       vss           vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    nf=1  ; 8x unit driver
XMdrive_i4_p         load_i4       skew4         vdd           vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15  ad=3.8976  as=3.8976  pd=27.46  ps=27.46  nf=1  ; 16x unit driver
XMdrive_i4_n         load_i4       skew4         vss           vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  ad=1.9488  as=1.9488  pd=14.02  ps=14.02  nf=1  ; 16x unit driver
XMdrive_q4_p         load_q4       load_i4       vdd           vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15  ad=3.8976  as=3.8976  pd=27.46  ps=27.46  nf=1  ; 16x unit driver
XMdrive_q4_n         load_q4       load_i4       vss           vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  ad=1.9488  as=1.9488  pd=14.02  ps=14.02  nf=1  ; 16x unit driver
* fixed unit, on for the i pair and off for the q pair
XMdrive_ifix_p       load_i_fixed  vss           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; unit driver
XMdrive_ifix_n       load_i_fixed  vss           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; unit driver
XMdrive_qfix_p       load_q_fixed  vdd           vdd           vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  ; unit driver
XMdrive_qfix_n       load_q_fixed  vdd           vss           vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  ; unit driver

* ----------------------------------------------------------------------------
* Switched loads
* ----------------------------------------------------------------------------
* PMOS varactors: gate on the output, source and drain on the control line.
* With the line at vdd the channel inverts below vdd - |Vtp| and loads the
* rising edge; with the line at vss it never inverts. The fixed unit puts
* 16 units on each pair at code 16 (i pair 32 - code units, q pair code).
* i
XMi_load0            load_i0       i             load_i0       vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; unit: 0.34 deg a code at ff, -40 C keeps +-5.4 deg of range there, 0.50 at ss, -40 C; long to halve the overlap load
XMi_load1            load_i1       i             load_i1       vdd  sky130_fd_pr__pfet_01v8 w=1.24  l=0.36  ad=0.3596  as=0.3596  pd=3.06   ps=3.06   nf=1  ; 2 units
XMi_load2            load_i2       i             load_i2       vdd  sky130_fd_pr__pfet_01v8 w=2.48  l=0.36  ad=0.7192  as=0.7192  pd=5.54   ps=5.54   nf=1  ; 4 units
XMi_load3            load_i3       i             load_i3       vdd  sky130_fd_pr__pfet_01v8 w=4.96  l=0.36  ad=1.4384  as=1.4384  pd=10.5   ps=10.5   nf=1  ; 8 units
XMi_load4            load_i4       i             load_i4       vdd  sky130_fd_pr__pfet_01v8 w=9.92  l=0.36  ad=2.8768  as=2.8768  pd=20.42  ps=20.42  nf=1  ; 16 units
XMi_load_fixed       load_i_fixed  i             load_i_fixed  vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; one unit
* ib
XMib_load0           load_i0       ib            load_i0       vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; unit: 0.34 deg a code at ff, -40 C keeps +-5.4 deg of range there, 0.50 at ss, -40 C; long to halve the overlap load
XMib_load1           load_i1       ib            load_i1       vdd  sky130_fd_pr__pfet_01v8 w=1.24  l=0.36  ad=0.3596  as=0.3596  pd=3.06   ps=3.06   nf=1  ; 2 units
XMib_load2           load_i2       ib            load_i2       vdd  sky130_fd_pr__pfet_01v8 w=2.48  l=0.36  ad=0.7192  as=0.7192  pd=5.54   ps=5.54   nf=1  ; 4 units
XMib_load3           load_i3       ib            load_i3       vdd  sky130_fd_pr__pfet_01v8 w=4.96  l=0.36  ad=1.4384  as=1.4384  pd=10.5   ps=10.5   nf=1  ; 8 units
XMib_load4           load_i4       ib            load_i4       vdd  sky130_fd_pr__pfet_01v8 w=9.92  l=0.36  ad=2.8768  as=2.8768  pd=20.42  ps=20.42  nf=1  ; 16 units
XMib_load_fixed      load_i_fixed  ib            load_i_fixed  vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; one unit
* q
XMq_load0            load_q0       q             load_q0       vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; unit: 0.34 deg a code at ff, -40 C keeps +-5.4 deg of range there, 0.50 at ss, -40 C; long to halve the overlap load
XMq_load1            load_q1       q             load_q1       vdd  sky130_fd_pr__pfet_01v8 w=1.24  l=0.36  ad=0.3596  as=0.3596  pd=3.06   ps=3.06   nf=1  ; 2 units
XMq_load2            load_q2       q             load_q2       vdd  sky130_fd_pr__pfet_01v8 w=2.48  l=0.36  ad=0.7192  as=0.7192  pd=5.54   ps=5.54   nf=1  ; 4 units
XMq_load3            load_q3       q             load_q3       vdd  sky130_fd_pr__pfet_01v8 w=4.96  l=0.36  ad=1.4384  as=1.4384  pd=10.5   ps=10.5   nf=1  ; 8 units
XMq_load4            load_q4       q             load_q4       vdd  sky130_fd_pr__pfet_01v8 w=9.92  l=0.36  ad=2.8768  as=2.8768  pd=20.42  ps=20.42  nf=1  ; 16 units
XMq_load_fixed       load_q_fixed  q             load_q_fixed  vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; one unit
* qb
XMqb_load0           load_q0       qb            load_q0       vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; unit: 0.34 deg a code at ff, -40 C keeps +-5.4 deg of range there, 0.50 at ss, -40 C; long to halve the overlap load
XMqb_load1           load_q1       qb            load_q1       vdd  sky130_fd_pr__pfet_01v8 w=1.24  l=0.36  ad=0.3596  as=0.3596  pd=3.06   ps=3.06   nf=1  ; 2 units
XMqb_load2           load_q2       qb            load_q2       vdd  sky130_fd_pr__pfet_01v8 w=2.48  l=0.36  ad=0.7192  as=0.7192  pd=5.54   ps=5.54   nf=1  ; 4 units
XMqb_load3           load_q3       qb            load_q3       vdd  sky130_fd_pr__pfet_01v8 w=4.96  l=0.36  ad=1.4384  as=1.4384  pd=10.5   ps=10.5   nf=1  ; 8 units
XMqb_load4           load_q4       qb            load_q4       vdd  sky130_fd_pr__pfet_01v8 w=9.92  l=0.36  ad=2.8768  as=2.8768  pd=20.42  ps=20.42  nf=1  ; 16 units
XMqb_load_fixed      load_q_fixed  qb            load_q_fixed  vdd  sky130_fd_pr__pfet_01v8 w=0.62  l=0.36  ad=0.1798  as=0.1798  pd=1.82   ps=1.82   nf=1  ; one unit

.ends quad_divider
