* quad bench: drawn quadrature divider over the skew codes
* ----------------------------------------------------------------------------
* quad.spice      quadrature divider spacing against skew code
* ----------------------------------------------------------------------------

.param code=16
.options method=trap

Vdd    vdd          0 {vdd}
Vclk   clock_supply 0 {vdd}

* ----------------------------------------------------------------------------
* 1 GHz clock pair
* ----------------------------------------------------------------------------
* Two identical kit driver chains give ck and ckb equal edges and an exact
* half-period offset. The ckb source starts high and falls at once, so ck
* and ckb are complementary from the operating point on.
Vck_source  ck_source  0 pulse(0     {vdd} 0 20p 20p 480p 1n)
Vckb_source ckb_source 0 pulse({vdd} 0     0 20p 20p 480p 1n)
Xck1  ck_source  0 0 clock_supply clock_supply ck_mid  sky130_fd_sc_hd__inv_2
Xck2  ck_mid     0 0 clock_supply clock_supply ck      sky130_fd_sc_hd__inv_4
Xckb1 ckb_source 0 0 clock_supply clock_supply ckb_mid sky130_fd_sc_hd__inv_2
Xckb2 ckb_mid    0 0 clock_supply clock_supply ckb     sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Skew code
* ----------------------------------------------------------------------------
Vskew0 skew0_source 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
Vskew1 skew1_source 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vskew2 skew2_source 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vskew3 skew3_source 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vskew4 skew4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Rskew0 skew0_source skew0 1k
Rskew1 skew1_source skew1 1k
Rskew2 skew2_source skew2 1k
Rskew3 skew3_source skew3 1k
Rskew4 skew4_source skew4 1k

* ----------------------------------------------------------------------------
* Divider and output buffers
* ----------------------------------------------------------------------------
Xquad ck ckb skew0 skew1 skew2 skew3 skew4 i_core ib_core q_core qb_core vdd 0 quad_divider

Xbuffer_i  i_core  i  i_tap  vdd 0 output_buffer
Xbuffer_q  q_core  q  q_tap  vdd 0 output_buffer
Xbuffer_ib ib_core ib ib_tap vdd 0 output_buffer
Xbuffer_qb qb_core qb qb_tap vdd 0 output_buffer
Cadc_i  i  0 100f
Cadc_q  q  0 100f
Cadc_ib ib 0 100f
Cadc_qb qb 0 100f

* Start in a legal state, ck low with the Q latch open, so the window below
* sees the settled sequence and not the start-up kick.
.ic v(i_core)={vdd} v(ib_core)=0 v(q_core)={vdd} v(qb_core)=0

.control
set num_threads=1
set appendwrite
set wr_singlescale

* Search of the skew code
* The worst deviation from 90 deg is convex in the code, so each step
* compares a code with the next one and keeps the half that holds the
* smaller. A code runs once; the best one is then compared with both
* neighbours. The reader takes the best code from the written runs, and the
* measures go to a file so that the log carries no figure of their own.
* Each spacing is ranked as the reader takes it, averaged over two output
* periods at each output's own mid-swing. Single edges at vdd/2 ranked codes
* 15 and 16 the other way round at tt, and code 17 was never run.
let worst = vector(32) * 0 - 1
let low = 0
let high = 31
let step = 0
while step < 7
  if low < high
    let first = floor((low + high) / 2)
    let second = first + 1
  else
    let first = low - 1
    let second = low + 1
  end
  foreach side first second
    let code = $side
    if code >= 0 & code <= 31
      if worst[code] < 0
        alterparam code = $&code
        reset
        tran 1p 12n 6n 1p
        wrdata quad_edges.txt v(i_core) v(q_core) v(ib_core) v(qb_core)
+              v(skew0) v(skew1) v(skew2) v(skew3) v(skew4)
        let level_i  = (vecmax(v(i_core))  + vecmin(v(i_core)))  / 2
        let level_q  = (vecmax(v(q_core))  + vecmin(v(q_core)))  / 2
        let level_ib = (vecmax(v(ib_core)) + vecmin(v(ib_core))) / 2
        let level_qb = (vecmax(v(qb_core)) + vecmin(v(qb_core))) / 2
        meas tran rise_i1  when v(i_core)=$&level_i   rise=1 > quad_measures.txt
        meas tran rise_q1  when v(q_core)=$&level_q   rise=1 td=$&rise_i1 > quad_measures.txt
        meas tran rise_ib1 when v(ib_core)=$&level_ib rise=1 td=$&rise_q1 > quad_measures.txt
        meas tran rise_qb1 when v(qb_core)=$&level_qb rise=1 td=$&rise_ib1 > quad_measures.txt
        meas tran rise_i2  when v(i_core)=$&level_i   rise=1 td=$&rise_qb1 > quad_measures.txt
        meas tran rise_q2  when v(q_core)=$&level_q   rise=1 td=$&rise_i2 > quad_measures.txt
        meas tran rise_ib2 when v(ib_core)=$&level_ib rise=1 td=$&rise_q2 > quad_measures.txt
        meas tran rise_qb2 when v(qb_core)=$&level_qb rise=1 td=$&rise_ib2 > quad_measures.txt
        meas tran rise_i3  when v(i_core)=$&level_i   rise=1 td=$&rise_qb2 > quad_measures.txt
        let error_iq   = abs((rise_q1 - rise_i1 + rise_q2 - rise_i2) / 4n * 360 - 90)
        let error_qib  = abs((rise_ib1 - rise_q1 + rise_ib2 - rise_q2) / 4n * 360 - 90)
        let error_ibqb = abs((rise_qb1 - rise_ib1 + rise_qb2 - rise_ib2) / 4n * 360 - 90)
        let error_qbi  = abs((rise_i2 - rise_qb1 + rise_i3 - rise_qb2) / 4n * 360 - 90)
        compose errors values $&error_iq $&error_qib $&error_ibqb $&error_qbi
        let worst[code] = vecmax(errors)
      end
    end
  end
  if low < high
    if worst[second] < worst[first]
      let low = second
    else
      let high = first
    end
  end
  let step = step + 1
end
.endc

.end
