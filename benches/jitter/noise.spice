* oscillator and pump noise testbench
* ----------------------------------------------------------------------------
* noise.spice     device noise at the lock point: rail current and pump
* ----------------------------------------------------------------------------
.param band_code=8 vcontrol=0.9 ratio_low=0 ratio_high=1
.csparam vcontrol_mid={vcontrol}
.csparam vcontrol_low={vcontrol - 0.01}
.csparam vcontrol_high={vcontrol + 0.01}

* KLU is left out, since with it the noise analyses wrote no device contributions.
.options method=trap noiseall

Vdd     vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* One bias block feeds both the pump and the V-to-I, as on the chip.
Venable enable_level 0 {vdd}
Renable enable_level enable 1k
Xbias   enable nbias pbias vdd 0 bias

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* The filter sits on vctrl with the pump taken off, so R1's noise reaches the
* V-to-I as it does between pump pulses. 1 GOhm sets the level and is left
* out of every class.
Vcontrol control 0 {vcontrol} ac 1
Rcontrol control vctrl 1G
Vpreset  preset_level 0 0
Rpreset  preset_level preset 1k
Xfilter  vctrl preset vdd 0 loop_filter

Vband0  band0_level 0 {vdd*(floor(band_code/1) - 2*floor(band_code/2))}
Vband1  band1_level 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband2  band2_level 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vband3  band3_level 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Rband0  band0_level band0 1k
Rband1  band1_level band1 1k
Rband2  band2_level band2 1k
Rband3  band3_level band3 1k

Xvco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd 0 vco_bias
Vsense  iring rail 0
Xring   rail out vdd 0 ring
Cwire   out 0 10f
Hrail   rail_probe 0 vsense 1

Vdl     vdl     0  {vdd}
Vduty4  duty4_level 0 {vdd}
Rduty4  duty4_level duty4 1k
Rduty0  duty0 0 1k
Rduty1  duty1 0 1k
Rduty2  duty2 0 1k
Rduty3  duty3 0 1k
Xduty   out duty0 duty1 duty2 duty3 duty4 ck ckb vdl 0 duty_trim
Cck     ck  0 20f
Cckb    ckb 0 20f

* A ring at its DC trip point holds the rail about 0.3 V above the level it
* averages while running, which would push the cascode into triode. Rshunt
* is set in the run so the operating point puts the rail at its running
* average, so the current-setting devices sit at their bias of the cycle.
* It is a bench element and is left out of every class.
.param rail_shunt=1e12
Rshunt  rail 0 {rail_shunt}
.ic v(xring.p1)=0

* Unit AC currents into ring node p2 and into the rail give the impedances
* that turn the ring devices' output noise back into their drain noise.
Inode   0 xring.p2 dc 0 ac 0
Irail   0 rail     dc 0 ac 0

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------
* Up and down held on, as during the overlap of every reference cycle, into
* a source at the lock-point vctrl.
Vup      up_level      0 {vdd}
Vupb     upb_level     0 0
Vdn      dn_level      0 {vdd}
Vdnb     dnb_level     0 0
Vratio0  ratio0_level  0 {vdd*ratio_low}
Vratio1  ratio1_level  0 {vdd*ratio_high}
Vpump_on pump_on_level 0 {vdd}
Rup      up_level      up      1k
Rupb     upb_level     upb     1k
Rdn      dn_level      dn      1k
Rdnb     dnb_level     dnb     1k
Rratio0  ratio0_level  ratio0  1k
Rratio1  ratio1_level  ratio1  1k
Rpump_on pump_on_level pump_on 1k
Vhold    hold 0 {vcontrol}
Vpump    hold pump_out 0
Xpump    up upb dn dnb pump_on ratio0 ratio1 nbias pump_out vdd 0 charge_pump
Hpump    pump_probe 0 vpump 1

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* sqrnoise keeps every contribution in A^2/Hz or V^2/Hz, so a negative
* density shows up instead of turning into NaN.
.control
set filetype=ascii
set sqrnoise

* running rail level
tran 20p 40n
meas tran rail_running avg v(rail) from=20n to=40n
let half = v(vdd)[0]/2
meas tran edge_first when v(out)=$&half rise=2 td=20n
meas tran edge_last when v(out)=$&half rise=12 td=20n
let period = (edge_last - edge_first)/10
set target = "$&rail_running"
set ring_period = "$&period"
destroy all

* shunt by bisection in log10(ohm)
set low = 2.5
set high = 7
repeat 30
  let middle = ($low + $high)/2
  set middle_text = "$&middle"
  let value = exp(middle*2.302585093)
  alter rshunt = $&value
  op
  if v(rail) > $target
    set high = "$middle_text"
  else
    set low = "$middle_text"
  end
  destroy all
end

* transconductance of the V-to-I
alter vcontrol dc = $&vcontrol_low
op
let current = i(vsense)
set current_low = "$&current"
alter vcontrol dc = $&vcontrol_high
op
let current = i(vsense)
set current_high = "$&current"
alter vcontrol dc = $&vcontrol_mid
op
let vi_gm = ($current_high - $current_low)/($&vcontrol_high - $&vcontrol_low)
let rail_target = $target
let rail_level = v(rail)
let ring_current = i(vsense)
let pump_current = i(vpump)
let ring_period = $ring_period
print rail_target rail_level ring_current pump_current vi_gm ring_period

noise v(rail_probe) vcontrol dec 10 1k 1g 1
setplot previous
write noise_rail.raw

noise v(pump_probe) vcontrol dec 10 1k 1g 1
setplot previous
write noise_pump.raw

noise v(xring.p2) vcontrol dec 10 1k 1g 1
setplot previous
write noise_node.raw

alter inode ac=1
ac dec 10 1k 1g
write impedance_node.raw v(xring.p2)
alter inode ac=0
alter irail ac=1
ac dec 10 1k 1g
write impedance_rail.raw v(xring.p2)
.endc
