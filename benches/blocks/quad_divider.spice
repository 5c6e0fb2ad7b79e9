* quad_divider testbench
* expects: sp_iq_code0_deg sp_qib_code0_deg sp_ibqb_code0_deg sp_qbi_code0_deg sp_iq_code16_deg sp_qib_code16_deg sp_ibqb_code16_deg sp_qbi_code16_deg sp_iq_code31_deg sp_qib_code31_deg sp_ibqb_code31_deg sp_qbi_code31_deg skew_step_deg divides_ok_1200mhz power_uw
* ----------------------------------------------------------------------------
* quad_divider.spice   quadrature divider testbench
* ----------------------------------------------------------------------------

.options method=trap klu trtol=1

Vdd      vdd       0 {vdd}
Vdd_quad vdd_quad  0 {vdd}
Vss      vss       0 0

* ----------------------------------------------------------------------------
* Clock at 1 GHz through duty_trim
* ----------------------------------------------------------------------------
* 50 ps source edges, then two kit inverters in place of the ring's
* restoring stage. Every duty_trim runs at code 16.
Vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
Rduty_low  duty_low  vss 1k
Rduty_high duty_high vdd 1k

Xchain0a  clock_source vss vss vdd vdd chain0  sky130_fd_sc_hd__inv_2
Xchain0b  chain0       vss vss vdd vdd ring0   sky130_fd_sc_hd__inv_2
Xchain16a clock_source vss vss vdd vdd chain16 sky130_fd_sc_hd__inv_2
Xchain16b chain16      vss vss vdd vdd ring16  sky130_fd_sc_hd__inv_2
Xchain31a clock_source vss vss vdd vdd chain31 sky130_fd_sc_hd__inv_2
Xchain31b chain31      vss vss vdd vdd ring31  sky130_fd_sc_hd__inv_2

Xduty0  ring0  duty_low duty_low duty_low duty_low duty_high ck0  ckb0  vdd vss duty_trim
Xduty16 ring16 duty_low duty_low duty_low duty_low duty_high ck16 ckb16 vdd vss duty_trim
Xduty31 ring31 duty_low duty_low duty_low duty_low duty_high ck31 ckb31 vdd vss duty_trim

* ----------------------------------------------------------------------------
* Clock at 1.2 GHz from kit inverters
* ----------------------------------------------------------------------------
* duty_trim is specified to 1.1 GHz only, so the range check drives ck and
* ckb from two kit driver chains fed by complementary sources, the chains of
* the quad bench. A single inv_2 swung the drawn divider's clock only to
* 1.37 V at ss.
Vfast_true  fast_true  0 pulse(0 {vdd} 1n 50p 50p 367p 833.3p)
Vfast_comp  fast_comp  0 pulse({vdd} 0 1n 50p 50p 367p 833.3p)
Xfast_ck1   fast_true  vss vss vdd vdd ck_fast_mid  sky130_fd_sc_hd__inv_2
Xfast_ck2   ck_fast_mid  vss vss vdd vdd ck_fast  sky130_fd_sc_hd__inv_4
Xfast_ckb1  fast_comp  vss vss vdd vdd ckb_fast_mid sky130_fd_sc_hd__inv_2
Xfast_ckb2  ckb_fast_mid vss vss vdd vdd ckb_fast sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Skew codes
* ----------------------------------------------------------------------------
Rskew_low  skew_low  vss 1k
Rskew_high skew_high vdd 1k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* The code-16 divider has its own supply for the power figure.
Xquad0    ck0     ckb0     skew_low  skew_low  skew_low  skew_low  skew_low  i0    ib0    q0    qb0    vdd      vss quad_divider
Xquad16   ck16    ckb16    skew_low  skew_low  skew_low  skew_low  skew_high i16   ib16   q16   qb16   vdd_quad vss quad_divider
Xquad31   ck31    ckb31    skew_high skew_high skew_high skew_high skew_high i31   ib31   q31   qb31   vdd      vss quad_divider
Xquadfast ck_fast ckb_fast skew_low  skew_low  skew_low  skew_low  skew_high ifast ibfast qfast qbfast vdd      vss quad_divider

* The 1 GHz dividers start with ck low and the Q latch open, one of the
* divider's legal DC states. The range check starts from all outputs low,
* the state that the start-up NOR has to break.
.ic v(i0)={vdd}  v(ib0)=0  v(q0)={vdd}  v(qb0)=0
.ic v(i16)={vdd} v(ib16)=0 v(q16)={vdd} v(qb16)=0
.ic v(i31)={vdd} v(ib31)=0 v(q31)={vdd} v(qb31)=0
.ic v(ifast)=0 v(ibfast)=0 v(qfast)=0 v(qbfast)=0

* ----------------------------------------------------------------------------
* Wire loads as planned for the top level
* ----------------------------------------------------------------------------
Cw_ck0      ck0       vss 6f   ; 30 um each, matched
Cw_ckb0     ckb0      vss 6f
Cw_ck16     ck16      vss 6f
Cw_ckb16    ckb16     vss 6f
Cw_ck31     ck31      vss 6f
Cw_ckb31    ckb31     vss 6f
Cw_ckfast   ck_fast   vss 6f
Cw_ckbfast  ckb_fast  vss 6f

Cw_i0       i0        vss 4f   ; 20 um to each output buffer, matched
Cw_ib0      ib0       vss 4f
Cw_q0       q0        vss 4f
Cw_qb0      qb0       vss 4f
Cw_i16      i16       vss 4f
Cw_ib16     ib16      vss 4f
Cw_q16      q16       vss 4f
Cw_qb16     qb16      vss 4f
Cw_i31      i31       vss 4f
Cw_ib31     ib31      vss 4f
Cw_q31      q31       vss 4f
Cw_qb31     qb31      vss 4f
Cw_ifast    ifast     vss 4f
Cw_ibfast   ibfast    vss 4f
Cw_qfast    qfast     vss 4f
Cw_qbfast   qbfast    vss 4f

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Every phase drives a real output_buffer into 100 fF of ADC load. Each tap
* carries 8 fF of wire and 5 fF for the detector or feedback divider input.
.subckt phase_load in vdd vss
Xbuffer in out tap vdd vss output_buffer
Cadc    out vss 100f
Ctap    tap vss 13f
.ends phase_load

Xload_i0     i0      vdd vss phase_load
Xload_ib0    ib0     vdd vss phase_load
Xload_q0     q0      vdd vss phase_load
Xload_qb0    qb0     vdd vss phase_load
Xload_i16    i16     vdd vss phase_load
Xload_ib16   ib16    vdd vss phase_load
Xload_q16    q16     vdd vss phase_load
Xload_qb16   qb16    vdd vss phase_load
Xload_i31    i31     vdd vss phase_load
Xload_ib31   ib31    vdd vss phase_load
Xload_q31    q31     vdd vss phase_load
Xload_qb31   qb31    vdd vss phase_load
Xload_ifast  ifast   vdd vss phase_load
Xload_ibfast ibfast  vdd vss phase_load
Xload_qfast  qfast   vdd vss phase_load
Xload_qbfast qbfast  vdd vss phase_load

.tran 16p 14.5n 0 16p

.control
run
let half = 0.5*v(vdd)[0]

* ----------------------------------------------------------------------------
* Rising-edge spacing at codes 0, 16 and 31
* ----------------------------------------------------------------------------
* Edges are taken in order I, Q, IB, QB over two output periods from 8 ns
* on, and each spacing is the mean of the two. Degrees are of the nominal
* 2 ns output period, so a wrong division shows in the sum. With the
* default trtol the step noise on an edge is about 1 ps, so trtol is set
* to 1, which holds it near 0.3 ps.
meas tran ti_0a  when v(i0)=$&half  rise=1 td=8n
meas tran tq_0a  when v(q0)=$&half  rise=1 td=$&ti_0a
meas tran tib_0a when v(ib0)=$&half rise=1 td=$&tq_0a
meas tran tqb_0a when v(qb0)=$&half rise=1 td=$&tib_0a
meas tran ti_0b  when v(i0)=$&half  rise=1 td=$&tqb_0a
meas tran tq_0b  when v(q0)=$&half  rise=1 td=$&ti_0b
meas tran tib_0b when v(ib0)=$&half rise=1 td=$&tq_0b
meas tran tqb_0b when v(qb0)=$&half rise=1 td=$&tib_0b
meas tran ti_0c  when v(i0)=$&half  rise=1 td=$&tqb_0b
let sp_iq_code0_deg   = (tq_0a - ti_0a + tq_0b - ti_0b)*90e9
let sp_qib_code0_deg  = (tib_0a - tq_0a + tib_0b - tq_0b)*90e9
let sp_ibqb_code0_deg = (tqb_0a - tib_0a + tqb_0b - tib_0b)*90e9
let sp_qbi_code0_deg  = (ti_0b - tqb_0a + ti_0c - tqb_0b)*90e9

meas tran ti_16a  when v(i16)=$&half  rise=1 td=8n
meas tran tq_16a  when v(q16)=$&half  rise=1 td=$&ti_16a
meas tran tib_16a when v(ib16)=$&half rise=1 td=$&tq_16a
meas tran tqb_16a when v(qb16)=$&half rise=1 td=$&tib_16a
meas tran ti_16b  when v(i16)=$&half  rise=1 td=$&tqb_16a
meas tran tq_16b  when v(q16)=$&half  rise=1 td=$&ti_16b
meas tran tib_16b when v(ib16)=$&half rise=1 td=$&tq_16b
meas tran tqb_16b when v(qb16)=$&half rise=1 td=$&tib_16b
meas tran ti_16c  when v(i16)=$&half  rise=1 td=$&tqb_16b
let sp_iq_code16_deg   = (tq_16a - ti_16a + tq_16b - ti_16b)*90e9
let sp_qib_code16_deg  = (tib_16a - tq_16a + tib_16b - tq_16b)*90e9
let sp_ibqb_code16_deg = (tqb_16a - tib_16a + tqb_16b - tib_16b)*90e9
let sp_qbi_code16_deg  = (ti_16b - tqb_16a + ti_16c - tqb_16b)*90e9

meas tran ti_31a  when v(i31)=$&half  rise=1 td=8n
meas tran tq_31a  when v(q31)=$&half  rise=1 td=$&ti_31a
meas tran tib_31a when v(ib31)=$&half rise=1 td=$&tq_31a
meas tran tqb_31a when v(qb31)=$&half rise=1 td=$&tib_31a
meas tran ti_31b  when v(i31)=$&half  rise=1 td=$&tqb_31a
meas tran tq_31b  when v(q31)=$&half  rise=1 td=$&ti_31b
meas tran tib_31b when v(ib31)=$&half rise=1 td=$&tq_31b
meas tran tqb_31b when v(qb31)=$&half rise=1 td=$&tib_31b
meas tran ti_31c  when v(i31)=$&half  rise=1 td=$&tqb_31b
let sp_iq_code31_deg   = (tq_31a - ti_31a + tq_31b - ti_31b)*90e9
let sp_qib_code31_deg  = (tib_31a - tq_31a + tib_31b - tq_31b)*90e9
let sp_ibqb_code31_deg = (tqb_31a - tib_31a + tqb_31b - tib_31b)*90e9
let sp_qbi_code31_deg  = (ti_31b - tqb_31a + ti_31c - tqb_31b)*90e9

let skew_step_deg = (sp_iq_code31_deg - sp_iq_code0_deg)/31

* ----------------------------------------------------------------------------
* Division at 1.2 GHz
* ----------------------------------------------------------------------------
* Four output periods on I and on Q must each come within 1 % of twice the
* clock period, and Q must lag I by 60 to 120 degrees.
meas tran fast_i1 when v(ifast)=$&half rise=1 td=4n
meas tran fast_i5 when v(ifast)=$&half rise=5 td=4n
meas tran fast_q1 when v(qfast)=$&half rise=1 td=$&fast_i1
meas tran fast_q5 when v(qfast)=$&half rise=5 td=$&fast_i1
let fast_period = 2*833.3p
let fast_lag_deg = (fast_q1 - fast_i1)/fast_period*360
let fast_i_error = abs((fast_i5 - fast_i1)/(4*fast_period) - 1)
let fast_q_error = abs((fast_q5 - fast_q1)/(4*fast_period) - 1)
let divides_ok_1200mhz = (fast_i_error lt 0.01) and (fast_q_error lt 0.01) and (fast_lag_deg gt 60) and (fast_lag_deg lt 120)

* ----------------------------------------------------------------------------
* Power of the code-16 divider
* ----------------------------------------------------------------------------
* Two whole output periods. Clock drivers and output buffers are on vdd.
meas tran quad_current avg i(Vdd_quad) from=8n to=12n
let power_uw = -quad_current*v(vdd)[0]*1e6

print sp_iq_code0_deg sp_qib_code0_deg sp_ibqb_code0_deg sp_qbi_code0_deg
print sp_iq_code16_deg sp_qib_code16_deg sp_ibqb_code16_deg sp_qbi_code16_deg
print sp_iq_code31_deg sp_qib_code31_deg sp_ibqb_code31_deg sp_qbi_code31_deg
print skew_step_deg divides_ok_1200mhz power_uw
.endc
