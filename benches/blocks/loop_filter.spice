* loop_filter testbench
* expects: preset_settle_us preset_error_mv r1_kohm c1_pf c2_pf
* ----------------------------------------------------------------------------
* loop_filter.spice   preset settling and passive values
* ----------------------------------------------------------------------------

.options method=trap klu

Vdd   vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Preset from both rails
* ----------------------------------------------------------------------------
* Preset rises at 100 ns. One filter starts with vctrl and C1 at 0 V, the
* other with both at vdd.
Vpreset preset_level 0 pulse(0 {vdd} 100n 100p 100p 3u 10u)
Rpreset preset_level preset 1k
Xlow  start_low  preset vdd 0 loop_filter
Xhigh start_high preset vdd 0 loop_filter
.ic v(start_low)=0 v(xlow.integral)=0 v(start_high)={vdd} v(xhigh.integral)={vdd}

* ----------------------------------------------------------------------------
* Passive values
* ----------------------------------------------------------------------------
* A third filter with preset low is driven by a unit AC current. The 1 GOhm
* only sets its DC level and is taken out of the admittance.
Vidle idle_level 0 0
Ridle idle_level idle 1k
Xprobe probe idle vdd 0 loop_filter
Vmiddle middle 0 {vdd/2}
Rlevel middle probe 1G
Iprobe 0 probe dc 0 ac 1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Settling is the last entry into +-10 mV of vdd/2, counted from the preset
* edge, worst of the four nodes. The error is the worst node 2 us after it.
* C2 is the susceptance at 100 MHz. At 1 MHz, with C2 removed, the
* remaining branch is R1 in series with C1.
.control
tran 1n 2.2u
let half = v(vdd)[0]/2
let below = half - 0.01
let above = half + 0.01
meas tran low_vctrl     when v(start_low)=$&below cross=last
meas tran low_integral  when v(xlow.integral)=$&below cross=last
meas tran high_vctrl    when v(start_high)=$&above cross=last
meas tran high_integral when v(xhigh.integral)=$&above cross=last
meas tran low_vctrl_end     find v(start_low) at=2.1u
meas tran low_integral_end  find v(xlow.integral) at=2.1u
meas tran high_vctrl_end    find v(start_high) at=2.1u
meas tran high_integral_end find v(xhigh.integral) at=2.1u

let low = (low_vctrl + low_integral + abs(low_vctrl - low_integral))/2
let high = (high_vctrl + high_integral + abs(high_vctrl - high_integral))/2
let preset_settle_us = 1e6*((low + high + abs(low - high))/2 - 100n)

let error_a = abs(low_vctrl_end - half)
let error_b = abs(low_integral_end - half)
let error_c = abs(high_vctrl_end - half)
let error_d = abs(high_integral_end - half)
let error_low = (error_a + error_b + abs(error_a - error_b))/2
let error_high = (error_c + error_d + abs(error_c - error_d))/2
let preset_error_mv = 1000*(error_low + error_high + abs(error_low - error_high))/2
print preset_settle_us preset_error_mv

ac lin 1 100e6 100e6
let c2 = imag(1/v(probe) - 1e-9)/(2*pi*100e6)

ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let branch = 1/(1/v(probe) - 1e-9 - j(omega*ac1.c2))
let r1_kohm = real(branch)/1000
let c1_pf = -1e12/(omega*imag(branch))
let c2_pf = 1e12*ac1.c2
print r1_kohm c1_pf c2_pf
.endc
