* gazquad oscillator bench
* ----------------------------------------------------------------------------
* osc.spice       oscillator bench: ring with its bias, trim and divider
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vdd comes from the corner header. The script's parameter file, included
* below the netlist, overrides these and lists the points to run; a point
* runs at temp unless it names a temperature of its own.
.param band     = 8
.param vctrl    = 0.9
.param temp     = 27
.param tstart   = 20n
.param tstop    = 50n
.param tstep    = 20p
.param transient = 1
.param core     = 0
.param points   = 1
.param ac_point = -1

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vdl     vdl     0  {vdd}
venable venable 0  {vdd}
renable venable enable 1k
xbias   enable nbias pbias vdd 0 bias

* ----------------------------------------------------------------------------
* Control and band inputs
* ----------------------------------------------------------------------------
* vctrl is the loop filter node, driven through 10k
vcontrol control 0  dc {vctrl} ac 1
rcontrol control vctrl 10k

* band code through 1k
vband0  bandsrc0 0  {vdd*(floor(band/1) - 2*floor(band/2))}
rband0  bandsrc0 band0 1k
vband1  bandsrc1 0  {vdd*(floor(band/2) - 2*floor(band/4))}
rband1  bandsrc1 band1 1k
vband2  bandsrc2 0  {vdd*(floor(band/4) - 2*floor(band/8))}
rband2  bandsrc2 band2 1k
vband3  bandsrc3 0  {vdd*(floor(band/8) - 2*floor(band/16))}
rband3  bandsrc3 band3 1k

* preset low, as in lock, so the band gates sit behind their filter
vpreset presetsrc 0  0
rpreset presetsrc preset 1k

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd 0 vco_bias
vsense  iring   rail  0
xring   rail out vdd 0 ring
* out wire, about 50 um
cwire   out 0 10f

* duty_trim at code 16 on its own supply source
vduty4  dutysrc4 0  {vdd}
rduty4  dutysrc4 duty4 1k
rduty0  duty0 0 1k
rduty1  duty1 0 1k
rduty2  duty2 0 1k
rduty3  duty3 0 1k
xduty   out duty0 duty1 duty2 duty3 duty4 ck ckb vdl 0 duty_trim
cck     ck  0 6f
cckb    ckb 0 6f

* quad_divider at skew code 16 loads ck and ckb; its outputs carry their wire
* and an output buffer's input, about 10 fF
rskew4  dutysrc4 skew4 1k
rskew0  skew0 0 1k
rskew1  skew1 0 1k
rskew2  skew2 0 1k
rskew3  skew3 0 1k
xquad   ck ckb skew0 skew1 skew2 skew3 skew4 i ib q qb vdl 0 quad_divider
ci      i  0 14f
cib     ib 0 14f
cq      q  0 14f
cqb     qb 0 14f


* the ring starts from one node held low in the operating point
.ic v(xring.p1)=0

* The divider has several DC states. The ring start gives ck high, so the
* I latch is open and i and ib follow q and qb. A deck with an AC point and
* no transient holds the same state through inductors (gazquad/osc.py).
.ic v(i)=0 v(ib)={vdd} v(q)={vdd} v(qb)=0
.options method=trap
.save v(out) i(vdd) i(vsense) v(rail)

* ----------------------------------------------------------------------------
* Run parameters and point list
* ----------------------------------------------------------------------------
.include osc_parameters.spice

* The ring core is saved here, below the netlist that other decks reuse with
* their own saves. The default solver stays: with KLU the operating point at
* ss and ff, 27 C, overflowed a kit resistor's body expression on its way.
.save v(xring.p1)

.csparam run_temp      = {temp}
.csparam run_tstart    = {tstart}
.csparam run_tstop     = {tstop}
.csparam run_tstep     = {tstep}
.csparam run_transient = {transient}
.csparam run_core      = {core}
.csparam run_points    = {points}
.csparam run_ac_point  = {ac_point}

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Each point prints freq_i (MHz, mean over the whole periods in the window),
* duty_i (% of the last period), vhigh_i, vlow_i (V) and supply_i (mW). The
* point named by ac_point also gets the vctrl to ring current bandwidth (MHz).
* With core set, freq_i alone is printed, counted on the ring node p1 at the
* middle of its swing. The core settles in a few ns, while out lags behind the
* restoring stage's 6 ns coupling, so a short window serves the frequency.
.control
let index = 0
while index < run_points
  let supply = point_vdd[index]
  let code = point_band[index]
  let celsius = run_temp
  if point_kelvin[index] > 0
    let celsius = point_kelvin[index] - 273.15
  end
  let control_level = point_vctrl[index]
  option temp=$&celsius
  alter vdd dc=$&supply
  alter vdl dc=$&supply
  alter venable dc=$&supply
  alter vduty4 dc=$&supply
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vband0 dc=$&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vband1 dc=$&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vband2 dc=$&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vband3 dc=$&level
  alter vcontrol dc=$&control_level

  if run_transient > 0
    tran $&run_tstep $&run_tstop

    * edges of out, or of the ring core
    * The core count starts at the second edge, because meas can misplace a
    * crossing that lies within a time step of td by several ps.
    if run_core > 0
      meas tran peak max v(xring.p1) from=$&run_tstart to=$&run_tstop
      meas tran trough min v(xring.p1) from=$&run_tstart to=$&run_tstop
      let half = (peak + trough)/2
      let probe = v(xring.p1)
      let lead = 2
    else
      let half = supply/2
      let probe = v(out)
      let lead = 1
    end
    meas tran first when probe=$&half rise=$&lead td=$&run_tstart
    let next = lead + 1
    meas tran second when probe=$&half rise=$&next td=$&run_tstart
    let edges = floor((run_tstop - first)/(second - first)) - 1
    let count = edges + lead - 1
    meas tran last when probe=$&half rise=$&count td=$&run_tstart
    let freq_{$&index} = (edges - 1)/(last - first)/1e6

    * waveform of out
    if run_core > 0
      print freq_{$&index}
    else
      let late = edges - 1
      meas tran final when probe=$&half rise=$&late td=$&run_tstart
      meas tran fall when probe=$&half fall=1 td=$&final
      meas tran high max v(out) from=$&run_tstart to=$&run_tstop
      meas tran low min v(out) from=$&run_tstart to=$&run_tstop
      meas tran current avg i(vdd) from=$&run_tstart to=$&run_tstop
      let duty_{$&index} = 100*(fall - final)/(last - final)
      let vhigh_{$&index} = high
      let vlow_{$&index} = low
      let supply_{$&index} = -current*supply*1e3
      print freq_{$&index} duty_{$&index} vhigh_{$&index} vlow_{$&index} supply_{$&index}
    end
    destroy all
  end

  if index eq run_ac_point
    ac dec 40 10k 10g
    let gain = db(i(vsense))
    meas ac reference find gain at=10k
    let corner = reference - 3
    meas ac edge when gain=$&corner fall=1
    let bandwidth = edge/1e6
    print bandwidth
    destroy all
  end

  let index = index + 1
end
.endc

.end
