# ----------------------------------------------------------------------------
# gazquad_ctrl.sdc   clocks, ports and crossings of the logic
# ----------------------------------------------------------------------------
current_design gazquad_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# fb is the ring over N. Its period is set by the fastest top band at the
# fast corner (1.48 GHz over 16) with some room, not by the 50 MHz it has in
# lock, because the band search counts it before the loop is closed.
set ref_period     20.0
set fb_period      10.0
set crossing_delay  5.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Register port and outputs
# ----------------------------------------------------------------------------
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  -clock ref_clk -max 6.0 $bus_inputs
set_input_delay  -clock ref_clk -min 0.5 $bus_inputs

set control_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ne "compare_clock"} {
        lappend control_outputs $port
    }
}
set_output_delay -clock ref_clk -max 6.0 $control_outputs
set_output_delay -clock ref_clk -min 0.0 $control_outputs

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# The strobe rises on the falling edge of ref and ends on the next rising
# edge. It keeps 3.0 ns to leave (about 1 ns of it is the clock tree at the
# slow corner), so the comparator has most of the half period.
set_output_delay -clock ref_clk -clock_fall 0.0 [get_ports compare_clock]
set_max_delay 3.0 -from [get_cells {trim.strobe_fall* trim.strobe_rise*}] \
    -to [get_ports compare_clock]

# compare_out feeds one flop alone, taken on the rising edge that ends the
# strobe. In a conversion the DAC pins follow that flop within the cycle, and
# the sequencer acts on it a cycle later. A decision near balance can still be
# regenerating at that edge, so the input is treated as asynchronous: a bound
# of a quarter reference period into the flop and no hold check.
set compare_input [get_ports compare_out]
set_input_delay -clock ref_clk 0.0 $compare_input
set_max_delay 5.0 -ignore_clock_latency -from $compare_input \
    -to [get_cells {trim.compare_held*}]
set_false_path -hold -from $compare_input

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# The reset and the detector flags enter through synchronisers. They keep a
# bound of a quarter reference period and have no hold check.
set async_inputs [get_ports {rst_n early late}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Gray counts and the missing flag cross between ref and fb. Each keeps a
# bound of half an fb period, so a sampled count is never more than one step
# off.
set_max_delay $crossing_delay -ignore_clock_latency \
    -from [get_clocks fb] -to [get_cells {fb_gray_meta* missing_meta*}]
set_false_path -hold -from [get_clocks fb] -to [get_cells {fb_gray_meta* missing_meta*}]

set_max_delay $crossing_delay -ignore_clock_latency \
    -from [get_clocks ref_clk] -to [get_cells {ref_gray_sample*}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_cells {ref_gray_sample*}]

# The watchdog drives the enable, lock and status pins straight from the fb
# domain. The pins are bounded like the other outputs, within half a
# reference period of the fb edge.
set watchdog_outputs [get_ports {loop_enable locked ref_lost prdata[*]}]
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency \
    -from [get_clocks fb] -to $watchdog_outputs
set_false_path -hold -from [get_clocks fb] -to $watchdog_outputs
