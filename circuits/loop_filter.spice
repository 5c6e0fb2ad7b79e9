* ----------------------------------------------------------------------------
* loop_filter.spice   second-order loop filter with preset
* ----------------------------------------------------------------------------
.subckt loop_filter vctrl preset vdd vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
* R1 = 11.5 kOhm, 48.7 um of 1.41 um high-resistance poly. The MIM unit is
* 29.8 um square, 1.794 pF. C1 = 24 units = 43.1 pF and C2 = 0.60 pF, so
* C1/C2 = 72. The wide zero-pole spread pays for the V-to-I converter's lag
* (about 15 ns at tt, 11 deg at 2 MHz), which a C1/C2 of 16 left at 50 deg
* of margin. Bottom plates go to vss.
xr1       vctrl           integral  vss  sky130_fd_pr__res_high_po_1p41 l=48.7 ; 11.5 kOhm, crossover 1.8 to 2.1 MHz over N at tt
xc1_0     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_1     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_2     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_3     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_4     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_5     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_6     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_7     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_8     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_9     integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_10    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_11    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_12    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_13    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_14    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_15    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_16    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_17    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_18    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_19    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_20    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_21    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_22    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc1_23    integral        vss       sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 ; C1 unit
xc2       vctrl           vss       sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 ; C2, 0.60 pF

* ----------------------------------------------------------------------------
* Preset divider
* ----------------------------------------------------------------------------
* Two 3.5 kOhm halves, 1.75 kOhm Thevenin. With preset low the bottom switch
* is open, no current flows and middle sits at vdd.
xrtop     vdd             middle    vss  sky130_fd_pr__res_high_po_1p41 l=14 ; 3.5 kOhm
xrbottom  middle          divider_low vss sky130_fd_pr__res_high_po_1p41 l=14 ; 3.5 kOhm
xbottom   divider_low     preset    vss             vss  sky130_fd_pr__nfet_01v8      w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58  ; about 15 Ohm, 2 mV of error

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
* NMOS only. With middle at vdd and the gate at vss, each switch is held off
* by a gate-source voltage of -vctrl, which keeps hot leakage off the filter.
* A transmission gate leaves its PMOS near zero Vgs there and leaks 0.1 uA
* at ff and 125 C.
xpresetv  middle          preset    vctrl           vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; Ron below 1 kOhm at vdd/2, cold
xpreseti  middle          preset    integral        vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; Ron below 1 kOhm at vdd/2, cold

.ends loop_filter
