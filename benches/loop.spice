* gazquad closed loop, N = 20
* ----------------------------------------------------------------------------
* loop.spice      whole IP in closed or open loop
* ----------------------------------------------------------------------------
* The bench script appends its own .param lines after this deck. ngspice takes
* the last definition of a parameter, so the values below are defaults only.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param band          = 12
.param vctrl_start   = 0.9
.param first_edge    = 40n       ; first falling edge of the source, so ref rises
.param enable_lead   = 3n        ; loop_enable ahead of the first reference edge
.param stop          = 2.4u
.param max_step      = 20p
.param duty          = 16
.param skew          = 16
.param ratio         = 2
.param select        = 0
.param reverse       = 0
.param dac           = 0
.param reference_hz  = 50meg
.param source_edge   = 100p

.param period        = {1/reference_hz}
.param release       = {first_edge - enable_lead}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The reference driver has its own supply, so vdd carries the IP alone.
vdd             vdd               0 {vdd}
vdd_reference   reference_supply  0 {vdd}

* ----------------------------------------------------------------------------
* Reference through a kit inverter
* ----------------------------------------------------------------------------
* The open-loop runs set enable_lead far negative, so loop_enable stays low
* while ref runs and its driver delay can be read.
vreference reference_source 0 pulse({vdd} 0 {first_edge} {source_edge} {source_edge}
+ {period/2 - source_edge} {period})
xreference reference_source 0 0 reference_supply reference_supply ref sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
vbias_enable    bias_enable_source     0 {vdd}
rbias_enable    bias_enable_source     bias_enable     1k
vloop_enable    loop_enable_source     0 pwl(0 0 {release} 0 {release + source_edge} {vdd})
rloop_enable    loop_enable_source     loop_enable     1k
vpreset         preset_source          0 0
rpreset         preset_source          preset          1k
vcompare_clock  compare_clock_source   0 0
rcompare_clock  compare_clock_source   compare_clock   1k

* ----------------------------------------------------------------------------
* Static codes through 1 kOhm
* ----------------------------------------------------------------------------
.param band0   = {band - 2*floor(band/2)}
.param band1   = {floor(band/2) - 2*floor(band/4)}
.param band2   = {floor(band/4) - 2*floor(band/8)}
.param band3   = {floor(band/8) - 2*floor(band/16)}
.param ratio0  = {ratio - 2*floor(ratio/2)}
.param ratio1  = {floor(ratio/2) - 2*floor(ratio/4)}
.param duty0   = {duty - 2*floor(duty/2)}
.param duty1   = {floor(duty/2) - 2*floor(duty/4)}
.param duty2   = {floor(duty/4) - 2*floor(duty/8)}
.param duty3   = {floor(duty/8) - 2*floor(duty/16)}
.param duty4   = {floor(duty/16) - 2*floor(duty/32)}
.param skew0   = {skew - 2*floor(skew/2)}
.param skew1   = {floor(skew/2) - 2*floor(skew/4)}
.param skew2   = {floor(skew/4) - 2*floor(skew/8)}
.param skew3   = {floor(skew/8) - 2*floor(skew/16)}
.param skew4   = {floor(skew/16) - 2*floor(skew/32)}
.param select0 = {select - 2*floor(select/2)}
.param select1 = {floor(select/2) - 2*floor(select/4)}
.param select2 = {floor(select/4) - 2*floor(select/8)}
.param select3 = {reverse}
.param dac0    = {dac - 2*floor(dac/2)}
.param dac1    = {floor(dac/2) - 2*floor(dac/4)}
.param dac2    = {floor(dac/4) - 2*floor(dac/8)}
.param dac3    = {floor(dac/8) - 2*floor(dac/16)}
.param dac4    = {floor(dac/16) - 2*floor(dac/32)}
.param dac5    = {floor(dac/32) - 2*floor(dac/64)}
.param dac6    = {floor(dac/64) - 2*floor(dac/128)}

vband0    band0_source    0 {vdd*band0}
rband0    band0_source    band0    1k
vband1    band1_source    0 {vdd*band1}
rband1    band1_source    band1    1k
vband2    band2_source    0 {vdd*band2}
rband2    band2_source    band2    1k
vband3    band3_source    0 {vdd*band3}
rband3    band3_source    band3    1k
vratio0   ratio0_source   0 {vdd*ratio0}
rratio0   ratio0_source   ratio0   1k
vratio1   ratio1_source   0 {vdd*ratio1}
rratio1   ratio1_source   ratio1   1k
vduty0    duty0_source    0 {vdd*duty0}
rduty0    duty0_source    duty0    1k
vduty1    duty1_source    0 {vdd*duty1}
rduty1    duty1_source    duty1    1k
vduty2    duty2_source    0 {vdd*duty2}
rduty2    duty2_source    duty2    1k
vduty3    duty3_source    0 {vdd*duty3}
rduty3    duty3_source    duty3    1k
vduty4    duty4_source    0 {vdd*duty4}
rduty4    duty4_source    duty4    1k
vskew0    skew0_source    0 {vdd*skew0}
rskew0    skew0_source    skew0    1k
vskew1    skew1_source    0 {vdd*skew1}
rskew1    skew1_source    skew1    1k
vskew2    skew2_source    0 {vdd*skew2}
rskew2    skew2_source    skew2    1k
vskew3    skew3_source    0 {vdd*skew3}
rskew3    skew3_source    skew3    1k
vskew4    skew4_source    0 {vdd*skew4}
rskew4    skew4_source    skew4    1k
vselect0  select0_source  0 {vdd*select0}
rselect0  select0_source  select0  1k
vselect1  select1_source  0 {vdd*select1}
rselect1  select1_source  select1  1k
vselect2  select2_source  0 {vdd*select2}
rselect2  select2_source  select2  1k
vselect3  select3_source  0 {vdd*select3}
rselect3  select3_source  select3  1k
vdac0     dac0_source     0 {vdd*dac0}
rdac0     dac0_source     dac0     1k
vdac1     dac1_source     0 {vdd*dac1}
rdac1     dac1_source     dac1     1k
vdac2     dac2_source     0 {vdd*dac2}
rdac2     dac2_source     dac2     1k
vdac3     dac3_source     0 {vdd*dac3}
rdac3     dac3_source     dac3     1k
vdac4     dac4_source     0 {vdd*dac4}
rdac4     dac4_source     dac4     1k
vdac5     dac5_source     0 {vdd*dac5}
rdac5     dac5_source     dac5     1k
vdac6     dac6_source     0 {vdd*dac6}
rdac6     dac6_source     dac6     1k

* ----------------------------------------------------------------------------
* The IP and the ADC sampling load
* ----------------------------------------------------------------------------
xdut ref bias_enable loop_enable preset ratio0 ratio1
+ band0 band1 band2 band3 duty0 duty1 duty2 duty3 duty4
+ skew0 skew1 skew2 skew3 skew4 select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 compare_clock
+ i q ib qb fb early late compare_out vctrl vdd 0 gazquad

cload_i   i   0 100f
cload_q   q   0 100f
cload_ib  ib  0 100f
cload_qb  qb  0 100f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* The filter's integrating node starts with vctrl, the TSPC divider's dynamic
* nodes in a legal state and the ring away from its metastable point. ngspice
* ignores a node that the behavioural blocks lack, but fails on it where the
* value is a parameter, so the divider's high level is a fixed 1.7 V.
.ic v(vctrl)={vctrl_start} v(xdut.xfilter.integral)={vctrl_start}
.ic v(xdut.xdivider.qb0)=1.7 v(xdut.xdivider.qb1)=0 v(xdut.xdivider.qb2)=1.7
+ v(xdut.xdivider.qb3)=0 v(xdut.xdivider.qb4)=1.7
.ic v(xdut.xring.p1)=0 v(xdut.xring.x)=1 v(xdut.xring.y)=0

* The quadrature divider has several DC states, among them one with i, ib, q
* and qb near mid-rail, which gmin stepping found at ff. The ring start above
* gives ck high, so the I latch is open and i and ib follow q and qb.
.ic v(xdut.i_core)=0 v(xdut.ib_core)={vdd} v(xdut.q_core)={vdd} v(xdut.qb_core)=0

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.options method=trap
.save v(ref) v(fb) v(vctrl) i(vdd) v(i) v(q) v(ib) v(qb)
.tran {max_step} {stop} 0 {max_step}

.control
run
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd) v(i) v(q) v(ib) v(qb)
.endc
