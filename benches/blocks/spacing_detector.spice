* spacing_detector testbench
* expects: zero_offset_mv dac_step_mv gain_mv_per_deg settle_ns ripple_mv i_spacing_mv q_spacing_mv xor_mv
* ----------------------------------------------------------------------------
* spacing_detector.spice   spacing detector testbench
* ----------------------------------------------------------------------------

.options method=trap

Vdd    vdd    0 {vdd}
Vlogic vlogic 0 {vdd}

* ----------------------------------------------------------------------------
* Taps and clocks
* ----------------------------------------------------------------------------
* Kit inverters stand in for the buffer taps, so each source is the inverse
* of its tap. Rising tap edges: I at 0.5 ns, Q at 1.0111 ns (2 degrees late),
* IB at 1.5 ns, QB at 2.0 ns, period 2 ns; ck rises at 0.5 ns and ckb at 1.0 ns,
* period 1 ns. The I tap also carries the feedback divider's clock inverter
* (its stated equivalent, with 8 fF for the divider's clock driver).
Vi     i_source   0 pulse({vdd} 0 0.5n     50p 50p 950p 2n)
Vq     q_source   0 pulse({vdd} 0 1.01111n 50p 50p 950p 2n)
Vib    ib_source  0 pulse({vdd} 0 1.5n     50p 50p 950p 2n)
Vqb    qb_source  0 pulse({vdd} 0 2.0n     50p 50p 950p 2n)
Vck    ck_source  0 pulse({vdd} 0 0.5n     50p 50p 450p 1n)
Vckb   ckb_source 0 pulse({vdd} 0 1.0n     50p 50p 450p 1n)
Xi     i_source   0 0 vlogic vlogic i   sky130_fd_sc_hd__inv_2
Xq     q_source   0 0 vlogic vlogic q   sky130_fd_sc_hd__inv_2
Xib    ib_source  0 0 vlogic vlogic ib  sky130_fd_sc_hd__inv_2
Xqb    qb_source  0 0 vlogic vlogic qb  sky130_fd_sc_hd__inv_2
Xck    ck_source  0 0 vlogic vlogic ck  sky130_fd_sc_hd__inv_2
Xckb   ckb_source 0 0 vlogic vlogic ckb sky130_fd_sc_hd__inv_2
Xdivn  div_ckb i 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdivp  div_ckb i vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cdiv   div_ckb 0 8f

* ----------------------------------------------------------------------------
* Select and DAC codes
* ----------------------------------------------------------------------------
* First run, Q 2 degrees late (select code, DAC code): 0-50 ns zero 64,
* 50-100 ns zero 65, 100-150 ns I spacing 64, 150-220 ns I-to-Q 64.
* Second run, Q on time: 0-50 ns I-to-Q 64, 50-100 ns Q spacing 64.
Vsel0  select0_source 0 pwl(0 {vdd} 1u {vdd})
Vsel1  select1_source 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
Vsel2  select2_source 0 pwl(0 0 150n 0 150.1n {vdd})
Vdac0  dac0_source    0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
Rsel0  select0_source select0 1k
Rsel1  select1_source select1 1k
Rsel2  select2_source select2 1k
Rdac0  dac0_source    dac0    1k
Rdac1  0   dac1 1k
Rdac2  0   dac2 1k
Rdac3  0   dac3 1k
Rdac4  0   dac4 1k
Rdac5  0   dac5 1k
Rdac6  vdd dac6 1k

* ----------------------------------------------------------------------------
* Detector and its comparator load
* ----------------------------------------------------------------------------
* The comparator is held idle (clk low through 1 kOhm) so that the averages
* carry no decision kickback.
Xdet   ck ckb i ib q qb select0 select1 select2 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+      avgp avgn vdd 0 spacing_detector
Cwp    avgp 0 10f
Cwn    avgn 0 10f
Rclk   0 clk_idle 1k
Xcmp   clk_idle avgp avgn decision vdd 0 comparator

* Averaging nodes start near their running level (0.45 vdd) instead of the
* off-state level near vdd, to shorten the first window.
.ic v(xdet.avg1p)={0.45*vdd} v(xdet.avg2p)={0.45*vdd} v(avgp)={0.45*vdd}
.ic v(xdet.avg1n)={0.45*vdd} v(xdet.avg2n)={0.45*vdd} v(avgn)={0.45*vdd}

.control
* first run, Q 2 degrees late
tran 20p 220n 0 20p
let dif = v(avgp) - v(avgn)
meas tran zero_avg avg dif from=40n to=50n
meas tran step_avg avg dif from=90n to=100n
meas tran i_avg avg dif from=140n to=150n
meas tran i_max max dif from=140n to=150n
meas tran i_min min dif from=140n to=150n
meas tran xor_late avg dif from=210n to=220n

* second run, Q on time
let supply = v(vdd)[0]
alter @Vq[pulse] = [ $&supply 0 1.0n 50p 50p 950p 2n ]
alter @Vsel0[pwl] = [ 0 $&supply 50n $&supply 50.1n 0 ]
alter @Vsel1[pwl] = [ 0 0 1u 0 ]
alter @Vsel2[pwl] = [ 0 $&supply 1u $&supply ]
alter @Vdac0[pwl] = [ 0 0 1u 0 ]
tran 20p 100n 0 20p
let dif = v(avgp) - v(avgn)
meas tran xor_ontime avg dif from=40n to=50n
meas tran q_avg avg dif from=90n to=100n
let gain = (tran1.xor_late - xor_ontime) / 2

* settling of the first run's I-to-Q window to 0.1 degree
setplot tran1
let gain_mv_per_deg = 1e3 * tran2.gain
let tolerance = 0.1 * tran2.gain
let error = abs(dif - xor_late)
meas tran settled when error=$&tolerance cross=last from=150n to=220n
let settle_ns = 1e9 * (settled - 150n)

let zero_offset_mv = 1e3 * zero_avg
let dac_step_mv = 1e3 * (step_avg - zero_avg)
let ripple_mv = 1e3 * (i_max - i_min)
let i_spacing_mv = 1e3 * i_avg
let q_spacing_mv = 1e3 * tran2.q_avg
let xor_mv = 1e3 * xor_late
print zero_offset_mv dac_step_mv gain_mv_per_deg settle_ns ripple_mv
print i_spacing_mv q_spacing_mv xor_mv
.endc
