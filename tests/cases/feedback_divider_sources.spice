* feedback_divider known answer
* ----------------------------------------------------------------------------
* feedback_divider_sources.spice   known clocks for the divider measurements
* ----------------------------------------------------------------------------
* clk2 at 500 MHz and clk3 at 700 MHz, outputs at 1/8, 1/9, 1/10 of 500 MHz
* and 1/10 of 700 MHz with 20 to 40 % duty. fb2 rises 326 ps after a clk2
* rise, and a 29.16 kOhm load on vdivider draws 61.7 uA. The expected
* answers are ratio_r0 8, ratio_r1 9, ratio_r2 10, delay_ps 326,
* fmax_ok_700mhz 1 and power_uw 111.1.
.param vdd=1.8
Vdd      vdd      0 {vdd}
Vdivider vdivider 0 {vdd}
Rload    vdivider 0 29.16k
Vclk2 clk2 0 pulse(0 {vdd} 0.3n 50p 50p 950p 2n)
Vclk3 clk3 0 pulse(0 {vdd} 0.3n 50p 50p 664.3p 1.4286n)
Vfb0  fb0  0 pulse(0 {vdd} 0.626n 50p 50p 3.2n 16n)
Vfb1  fb1  0 pulse(0 {vdd} 0.626n 50p 50p 6.4n 18n)
Vfb2  fb2  0 pulse(0 {vdd} 0.626n 50p 50p 4n 20n)
Vfb3  fb3  0 pulse(0 {vdd} 0.5n 50p 50p 5n 14.286n)
