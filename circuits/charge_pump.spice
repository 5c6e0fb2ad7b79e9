* ----------------------------------------------------------------------------
* charge_pump.spice   current-steering pump with replica matching
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb enable ratio0 ratio1 nbias vctrl vdd vss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* Four nbias units (40 uA) into nine pump units, so one pump unit carries
* 4.44 uA and 16, 18 or 20 units give 71, 80 or 89 uA. Ratios are made
* from repeated identical devices because the kit models are binned in W,
* and every device on nbias is an exact copy of the bias block's unit.
xref0     pgate         nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; nbias unit, exact copy
xref1     pgate         nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; nbias unit, exact copy
xref2     pgate         nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; nbias unit, exact copy
xref3     pgate         nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; nbias unit, exact copy
xdiode0   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode1   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode2   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode3   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode4   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode5   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode6   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode7   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker
xdiode8   pgate         pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, L=1 for flicker

* ----------------------------------------------------------------------------
* Ratio select
* ----------------------------------------------------------------------------
xinv0n    ratio0b       ratio0        vss         vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static
xinv0p    ratio0b       ratio0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static
xinv1n    ratio1b       ratio1        vss         vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static
xinv1p    ratio1b       ratio1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static
xpsel0    pgate0        ratio0        pgate       vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xpoff0    pgate0        ratio0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xnsel0    sink_gate0    ratio0        sink_gate   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xnoff0    sink_gate0    ratio0b       vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xpsel1    pgate1        ratio1        pgate       vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xpoff1    pgate1        ratio1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xnsel1    sink_gate1    ratio1        sink_gate   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch
xnoff1    sink_gate1    ratio1b       vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate switch

* ----------------------------------------------------------------------------
* Up source
* ----------------------------------------------------------------------------
* 16 units always on, 2 more with ratio0 and 4 more with ratio1
xup0      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup1      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup2      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup3      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup4      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup5      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup6      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup7      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup8      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup9      source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup10     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup11     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup12     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup13     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup14     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup15     source_up     pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xup16     source_up     pgate0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio0
xup17     source_up     pgate0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio0
xup18     source_up     pgate1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio1
xup19     source_up     pgate1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio1
xup20     source_up     pgate1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio1
xup21     source_up     pgate1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit, ratio1

* ----------------------------------------------------------------------------
* Down sink
* ----------------------------------------------------------------------------
xdown0    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown1    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown2    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown3    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown4    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown5    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown6    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown7    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown8    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown9    sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown10   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown11   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown12   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown13   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown14   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown15   sink_down     sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, L=1 for flicker
xdown16   sink_down     sink_gate0    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio0
xdown17   sink_down     sink_gate0    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio0
xdown18   sink_down     sink_gate1    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio1
xdown19   sink_down     sink_gate1    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio1
xdown20   sink_down     sink_gate1    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio1
xdown21   sink_down     sink_gate1    vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit, ratio1

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* Four units of each, with quarter-width gates held on, copy the output path.
* The amplifier sets sink_gate so that the replica sits at vctrl, where its
* sink carries exactly the source current.
xrsource0 replica_up    pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xrsource1 replica_up    pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xrsource2 replica_up    pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xrsource3 replica_up    pgate         vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.2  l=1    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; pump unit
xrgate1n  replica_up    vdd           replica     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; quarter of a steering gate
xrgate1p  replica_up    vss           replica     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; quarter of a steering gate
xrgate2n  replica       vdd           replica_down vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; quarter of a steering gate
xrgate2p  replica       vss           replica_down vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; quarter of a steering gate
xrsink0   replica_down  sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit
xrsink1   replica_down  sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit
xrsink2   replica_down  sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit
xrsink3   replica_down  sink_gate     vss         vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sink unit

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* up_on = up AND enable, built as a NAND on up and a NOR on upb so that both
* gate drives are one stage from the PFD; dn is driven the same way.
xenablen  enableb       enable        vss         vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static
xenablep  enableb       enable        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static
xupnand1  up_onb        up            up_nand     vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; stacked pull-down
xupnand2  up_nand       enable        vss         vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; stacked pull-down
xupnand3  up_onb        up            vdd         vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pull-up
xupnand4  up_onb        enable        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pull-up
xupnor1   up_nor        enableb       vdd         vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; stacked pull-up
xupnor2   up_on         upb           up_nor      vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; stacked pull-up
xupnor3   up_on         upb           vss         vss  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08   ; pull-down
xupnor4   up_on         enableb       vss         vss  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08   ; pull-down
xdownnand1 down_onb      dn            down_nand   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; stacked pull-down
xdownnand2 down_nand     enable        vss         vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; stacked pull-down
xdownnand3 down_onb      dn            vdd         vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pull-up
xdownnand4 down_onb      enable        vdd         vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pull-up
xdownnor1 down_nor      enableb       vdd         vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; stacked pull-up
xdownnor2 down_on       dnb           down_nor    vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; stacked pull-up
xdownnor3 down_on       dnb           vss         vss  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08   ; pull-down
xdownnor4 down_on       enableb       vss         vss  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08   ; pull-down

* ----------------------------------------------------------------------------
* Steering gates
* ----------------------------------------------------------------------------
* Transmission gates of low-threshold devices, because a plain PMOS or NMOS
* gate does not conduct across the whole control range.
xupvn     source_up     up_on         vctrl       vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 65 mV or less at 89 uA
xupvp     source_up     up_onb        vctrl       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 65 mV or less at 89 uA
xupdn     source_up     up_onb        dump        vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 65 mV or less at 89 uA
xupdp     source_up     up_on         dump        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 65 mV or less at 89 uA
xdownvn   vctrl         down_on       sink_down   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 65 mV or less at 89 uA
xdownvp   vctrl         down_onb      sink_down   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 65 mV or less at 89 uA
xdowndn   dump          down_onb      sink_down   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 65 mV or less at 89 uA
xdowndp   dump          down_on       sink_down   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 65 mV or less at 89 uA

* ----------------------------------------------------------------------------
* Amplifier bias
* ----------------------------------------------------------------------------
xtailref  tail_gate     nbias         tail_mid    vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; two units in series, about 5 uA
xtailref2 tail_mid      nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; second of the pair
xtaildiode tail_gate     tail_gate     vdd         vdd  sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; low overdrive for input headroom

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* Both input pairs work in the middle of the range, the PMOS pair alone
* near 0.45 V and the NMOS pair alone near vdd-0.45 V. Their drain
* currents are summed in the mirrors, so the output swings rail to rail.
xrantail  ra_ntail      nbias         ra_mid      vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; two units in series, about 5 uA
xrantail2 ra_mid        nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; second of the pair
xran1     ra_pa         replica       ra_ntail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
xran2     ra_pb         vctrl         ra_ntail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
xraptail  ra_ptail      tail_gate     vdd         vdd  sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; 5 uA
xrap1     ra_nc         replica       ra_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; input pair
xrap2     ra_nd         vctrl         ra_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; input pair
xrapa     ra_pa         ra_pa         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; lvt keeps the NMOS pair drains high
xrapb     ra_pb         ra_pb         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; lvt keeps the NMOS pair drains high
xrapc     ra_nc         ra_pb         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; mirror
xranc     ra_nc         ra_nc         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xrand     ra_nd         ra_nd         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xrane     ra_pa         ra_nd         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xrapo     sink_gate     ra_pa         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; output
xrano     sink_gate     ra_nc         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; output
xmiller   sink_gate     replica       sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF Miller, about 60 ns settling

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
xdantail  da_ntail      nbias         da_mid      vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; two units in series, about 5 uA
xdantail2 da_mid        nbias         vss         vss  sky130_fd_pr__nfet_01v8      w=5.5  l=5.5  ad=1.595  as=1.595  pd=11.58  ps=11.58  ; second of the pair
xdan1     da_pa         vctrl         da_ntail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
xdan2     da_pb         dump          da_ntail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
xdaptail  da_ptail      tail_gate     vdd         vdd  sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; 5 uA
xdap1     da_nc         vctrl         da_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; input pair
xdap2     da_nd         dump          da_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; input pair
xdapa     da_pa         da_pa         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; lvt keeps the NMOS pair drains high
xdapb     da_pb         da_pb         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; lvt keeps the NMOS pair drains high
xdapc     da_nc         da_pb         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; mirror
xdanc     da_nc         da_nc         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xdand     da_nd         da_nd         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xdane     da_pa         da_nd         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
xdapo     dump          da_pa         vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; output
xdano     dump          da_nc         vss         vss  sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; output
xdump     dump          vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF holds dump through the pulses of lock

.ends charge_pump
