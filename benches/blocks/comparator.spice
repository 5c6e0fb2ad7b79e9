* comparator testbench
* expects: resolution_mv kickback_mv delay_ps power_uw
* ----------------------------------------------------------------------------
* comparator.spice   clocked comparator testbench
* ----------------------------------------------------------------------------

.options method=trap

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

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
Xcmp   clk inp inn out vdd 0 comparator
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

print resolution_mv kickback_mv delay_ps power_uw
.endc
