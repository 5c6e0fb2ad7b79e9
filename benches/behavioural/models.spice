* ----------------------------------------------------------------------------
* models.spice    XSPICE bridge and gate models for behavioural blocks
* ----------------------------------------------------------------------------
.model behavioural_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model behavioural_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50e-12 t_fall=50e-12)
.model behavioural_dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=20e-12 fall_delay=20e-12)
.model behavioural_and d_and(rise_delay=200e-12 fall_delay=20e-12)
.model behavioural_or d_or(rise_delay=20e-12 fall_delay=20e-12)
.model behavioural_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model behavioural_fdiv d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=100e-12 fall_delay=100e-12)
