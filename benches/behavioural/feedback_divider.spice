* ----------------------------------------------------------------------------
* feedback_divider.spice  behavioural divide-by-10 (ratio 2 only)
* ----------------------------------------------------------------------------
.subckt feedback_divider clk ratio0 ratio1 out vdd vss
abridge [clk] [dclk] behavioural_adc
adivide dclk dout behavioural_fdiv
aout [dout] [out] behavioural_dac
.ends feedback_divider
