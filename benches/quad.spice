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
* Two identical kit driver chains, the second started half a period later,
* give ck and ckb equal edges and an exact half-period offset.
Vck_source  ck_source  0 pulse(0 {vdd} 0    20p 20p 480p 1n)
Vckb_source ckb_source 0 pulse(0 {vdd} 500p 20p 20p 480p 1n)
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
.ic v(i_core)={vdd} v(ib_core)=0 v(q_core)=0 v(qb_core)={vdd}

.control
set num_threads=1
set appendwrite
set wr_singlescale
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 1p 12n 6n 1p
  wrdata quad_edges.txt v(i_core) v(q_core) v(ib_core) v(qb_core)
  let code = code + 1
end
.endc

.end
