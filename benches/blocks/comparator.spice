* comparator testbench
* expects: resolution_mv kickback_mv delay_ps power_uw
* expects: reference_resolution_mv reference_gain reference_kickback_mv
* ----------------------------------------------------------------------------
* comparator.spice   clocked comparator testbench
* ----------------------------------------------------------------------------

.options method=trap klu

Vdd    vdd    0 {vdd}
Vlogic vlogic 0 {vdd}
.param common={vdd/2}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* 50 MHz through a kit inverter on its own supply, so the comparator's power
* is read alone. clk rises near 5 ns + 20 ns * k.
Vclk   clk_source 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
Xclk   clk_source 0 0 vlogic vlogic clk sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Differential steps of 20 mV at 10 ns and 50 ns (decided at 25 or 45 ns, and
* at 65 or 85 ns), then a ramp from -2 mV at 95 ns to +2 mV at 495 ns, about
* common mode vdd/2. Each input comes through 100 kOhm and the 50 fF MIM of
* the averaging node's last pole, a stated equivalent of the spacing
* detector's output.
Vinp   inp_source 0 pwl(0 {common-5m} 10n {common-5m} 10.1n {common+5m}
+                       50n {common+5m} 50.1n {common-5m} 95n {common-1m} 495n {common+1m})
Vinn   inn_source 0 pwl(0 {common+5m} 10n {common+5m} 10.1n {common-5m}
+                       50n {common-5m} 50.1n {common+5m} 95n {common+1m} 495n {common-1m})
XRp    inp_source inp 0 sky130_fd_pr__res_xhigh_po_0p69 l=31.7
XRn    inn_source inn 0 sky130_fd_pr__res_xhigh_po_0p69 l=31.7
XCp    inp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCn    inn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* The second pair sits at the DAC's common mode vdd/2 through 1.8 kOhm a
* side, the DAC's 3.6 kOhm differential source resistance. The second run
* sets refp - refn to -40 mV and moves the ramp by +40 mV, so the flip point
* moves by 40 mV times the second pair's weight against the first. The ramp
* is read at one clk edge in 0.2 mV, so the weight is resolved to 0.5 %.
.param reference=0
Vrefp  refp_source 0 {common + reference/2}
Vrefn  refn_source 0 {common - reference/2}
Rrefp  refp_source refp 1.8k
Rrefn  refn_source refn 1.8k
Cwrefp refp 0 10f
Cwrefn refn 0 10f

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
Xcmp   clk inp inn refp refn out vdd 0 comparator
Xload  out 0 0 vlogic vlogic load_out sky130_fd_sc_hd__inv_2

.control
tran 20p 500n 0 20p
let half = 0.5 * v(vdd)[0]

* decision delay, from the clk edge before each output edge
meas tran out_rise when v(out)=$&half rise=1 td=10n
let search = out_rise - 15n
meas tran rise_edge when v(clk)=$&half rise=1 td=$&search
meas tran out_fall when v(out)=$&half fall=1 td=50n
let search = out_fall - 15n
meas tran fall_edge when v(clk)=$&half rise=1 td=$&search
let rise_delay = out_rise - rise_edge
let fall_delay = out_fall - fall_edge
let delay_ps = 0.5e12 * (rise_delay + fall_delay + abs(rise_delay - fall_delay))

* flip point of the ramp
let difference = v(inp_source) - v(inn_source)
meas tran flip when v(out)=$&half rise=1 td=100n
let search = flip - 15n
meas tran edge when v(clk)=$&half rise=1 td=$&search
meas tran flip_input find difference at=$&edge
let resolution_mv = 1e3 * flip_input

* kickback through 100 kOhm
let kick_p = abs(v(inp) - v(inp_source))
let kick_n = abs(v(inn) - v(inn_source))
meas tran peak_p max kick_p from=100n to=495n
meas tran peak_n max kick_n from=100n to=495n
let kickback_mv = 0.5e3 * (peak_p + peak_n + abs(peak_p - peak_n))

* supply power over 15 cycles
meas tran supply avg i(Vdd) from=105n to=405n
let power_uw = -1e6 * supply * v(vdd)[0]

* kickback on the second pair through the DAC's resistance
let kick_refp = abs(v(refp) - v(refp_source))
let kick_refn = abs(v(refn) - v(refn_source))
meas tran peak_refp max kick_refp from=100n to=495n
meas tran peak_refn max kick_refn from=100n to=495n
let reference_kickback_mv = 0.5e3 * (peak_refp + peak_refn + abs(peak_refp - peak_refn))

* second pair at -40 mV, ramp moved by +40 mV
let supply = v(vdd)[0]
let centre = supply / 2
alter @Vrefp[dc] = $&centre - 20m
alter @Vrefn[dc] = $&centre + 20m
let low_p = centre + 19m
let low_n = centre - 19m
let high_p = centre + 21m
let high_n = centre - 21m
alter @Vinp[pwl] = [ 0 $&low_p 95n $&low_p 495n $&high_p ]
alter @Vinn[pwl] = [ 0 $&low_n 95n $&low_n 495n $&high_n ]
tran 20p 500n 0 20p
let half = 0.5 * v(vdd)[0]
let difference = v(inp_source) - v(inn_source)
meas tran flip when v(out)=$&half rise=1 td=100n
let search = flip - 15n
meas tran edge when v(clk)=$&half rise=1 td=$&search
meas tran flip_input find difference at=$&edge
let shift = flip_input - tran1.flip_input
let reference_resolution_mv = 1e3 * (flip_input - 40m)
let reference_gain = shift / 40m
let resolution_mv = tran1.resolution_mv
let kickback_mv = tran1.kickback_mv
let delay_ps = tran1.delay_ps
let power_uw = tran1.power_uw
let reference_kickback_mv = tran1.reference_kickback_mv
print resolution_mv kickback_mv delay_ps power_uw
print reference_resolution_mv reference_gain reference_kickback_mv
.endc
