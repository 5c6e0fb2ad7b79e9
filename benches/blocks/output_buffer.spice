* output_buffer testbench
* expects: delay_rise_ps delay_fall_ps slew_rise_ps tap_delay_ps power_uw sigma_rise_ps sigma_tap_ps
* ----------------------------------------------------------------------------
* output_buffer.spice   delay, slew, power and mismatch
* ----------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vss      vss      0        0
Vbuffer  vbuffer  0        {vdd}
.options method=trap klu
.option seed=11

* quad divider stand-in
* A kit inverter driven with 50 ps edges stands for one latch output at 500 MHz.
Vsource  source   0        pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
Xdrive   source   vss vss vdd vdd in  sky130_fd_sc_hd__inv_2

* buffer under test, on its own supply for the power figure
Xbuffer  in       out      tap      vbuffer  vss  output_buffer

* ADC sampling load 100 fF and about 100 um of route at 0.2 fF/um
Cadc     out      0        100f
Cwire    out      0        20f

* tap load as the I tap in the top level: 40 um of route, the feedback
* divider at ratio 2 and the I input of an idle spacing detector. The divider
* output carries only its route, since the PFD is two stages from the tap.
Ctapwire tap      0        8f
Rratio1  ratio1   vdd      1k
Rratio0  ratio0   0        1k
Xdivider tap      ratio0   ratio1   fb       vdd      vss  feedback_divider
Cfb      fb       0        20f
Rquiet   quiet    0        1k
Xdetect  quiet    quiet    tap      quiet    quiet    quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ avgp avgn dacp dacn vdd vss spacing_detector
Cavgp    avgp     0        10f
Cavgn    avgn     0        10f
Cdacp    dacp     0        10f
Cdacn    dacn     0        10f

* mismatch set
* 40 copies with the same loads, each fed through its own 2 kOhm from one
* source with 50 ps edges. A resistive feed keeps driver mismatch out of the
* figure. Mismatch is switched on only in the second run. The 18 fF on each
* tap stands for the divider clock, the detector input and the route, since
* forty dividers and detectors would cost more than the rest of the bench.
Vcopies  copies   0        pulse({vdd} 0 0.5n 50p 50p 950p 2n)
Rfeed1    copies in1 2k
Xcopy1    in1 out1 tap1 vdd vss output_buffer
Cout1     out1 0 120f
Ctap1     tap1 0 18f
Rfeed2    copies in2 2k
Xcopy2    in2 out2 tap2 vdd vss output_buffer
Cout2     out2 0 120f
Ctap2     tap2 0 18f
Rfeed3    copies in3 2k
Xcopy3    in3 out3 tap3 vdd vss output_buffer
Cout3     out3 0 120f
Ctap3     tap3 0 18f
Rfeed4    copies in4 2k
Xcopy4    in4 out4 tap4 vdd vss output_buffer
Cout4     out4 0 120f
Ctap4     tap4 0 18f
Rfeed5    copies in5 2k
Xcopy5    in5 out5 tap5 vdd vss output_buffer
Cout5     out5 0 120f
Ctap5     tap5 0 18f
Rfeed6    copies in6 2k
Xcopy6    in6 out6 tap6 vdd vss output_buffer
Cout6     out6 0 120f
Ctap6     tap6 0 18f
Rfeed7    copies in7 2k
Xcopy7    in7 out7 tap7 vdd vss output_buffer
Cout7     out7 0 120f
Ctap7     tap7 0 18f
Rfeed8    copies in8 2k
Xcopy8    in8 out8 tap8 vdd vss output_buffer
Cout8     out8 0 120f
Ctap8     tap8 0 18f
Rfeed9    copies in9 2k
Xcopy9    in9 out9 tap9 vdd vss output_buffer
Cout9     out9 0 120f
Ctap9     tap9 0 18f
Rfeed10   copies in10 2k
Xcopy10   in10 out10 tap10 vdd vss output_buffer
Cout10    out10 0 120f
Ctap10    tap10 0 18f
Rfeed11   copies in11 2k
Xcopy11   in11 out11 tap11 vdd vss output_buffer
Cout11    out11 0 120f
Ctap11    tap11 0 18f
Rfeed12   copies in12 2k
Xcopy12   in12 out12 tap12 vdd vss output_buffer
Cout12    out12 0 120f
Ctap12    tap12 0 18f
Rfeed13   copies in13 2k
Xcopy13   in13 out13 tap13 vdd vss output_buffer
Cout13    out13 0 120f
Ctap13    tap13 0 18f
Rfeed14   copies in14 2k
Xcopy14   in14 out14 tap14 vdd vss output_buffer
Cout14    out14 0 120f
Ctap14    tap14 0 18f
Rfeed15   copies in15 2k
Xcopy15   in15 out15 tap15 vdd vss output_buffer
Cout15    out15 0 120f
Ctap15    tap15 0 18f
Rfeed16   copies in16 2k
Xcopy16   in16 out16 tap16 vdd vss output_buffer
Cout16    out16 0 120f
Ctap16    tap16 0 18f
Rfeed17   copies in17 2k
Xcopy17   in17 out17 tap17 vdd vss output_buffer
Cout17    out17 0 120f
Ctap17    tap17 0 18f
Rfeed18   copies in18 2k
Xcopy18   in18 out18 tap18 vdd vss output_buffer
Cout18    out18 0 120f
Ctap18    tap18 0 18f
Rfeed19   copies in19 2k
Xcopy19   in19 out19 tap19 vdd vss output_buffer
Cout19    out19 0 120f
Ctap19    tap19 0 18f
Rfeed20   copies in20 2k
Xcopy20   in20 out20 tap20 vdd vss output_buffer
Cout20    out20 0 120f
Ctap20    tap20 0 18f
Rfeed21   copies in21 2k
Xcopy21   in21 out21 tap21 vdd vss output_buffer
Cout21    out21 0 120f
Ctap21    tap21 0 18f
Rfeed22   copies in22 2k
Xcopy22   in22 out22 tap22 vdd vss output_buffer
Cout22    out22 0 120f
Ctap22    tap22 0 18f
Rfeed23   copies in23 2k
Xcopy23   in23 out23 tap23 vdd vss output_buffer
Cout23    out23 0 120f
Ctap23    tap23 0 18f
Rfeed24   copies in24 2k
Xcopy24   in24 out24 tap24 vdd vss output_buffer
Cout24    out24 0 120f
Ctap24    tap24 0 18f
Rfeed25   copies in25 2k
Xcopy25   in25 out25 tap25 vdd vss output_buffer
Cout25    out25 0 120f
Ctap25    tap25 0 18f
Rfeed26   copies in26 2k
Xcopy26   in26 out26 tap26 vdd vss output_buffer
Cout26    out26 0 120f
Ctap26    tap26 0 18f
Rfeed27   copies in27 2k
Xcopy27   in27 out27 tap27 vdd vss output_buffer
Cout27    out27 0 120f
Ctap27    tap27 0 18f
Rfeed28   copies in28 2k
Xcopy28   in28 out28 tap28 vdd vss output_buffer
Cout28    out28 0 120f
Ctap28    tap28 0 18f
Rfeed29   copies in29 2k
Xcopy29   in29 out29 tap29 vdd vss output_buffer
Cout29    out29 0 120f
Ctap29    tap29 0 18f
Rfeed30   copies in30 2k
Xcopy30   in30 out30 tap30 vdd vss output_buffer
Cout30    out30 0 120f
Ctap30    tap30 0 18f
Rfeed31   copies in31 2k
Xcopy31   in31 out31 tap31 vdd vss output_buffer
Cout31    out31 0 120f
Ctap31    tap31 0 18f
Rfeed32   copies in32 2k
Xcopy32   in32 out32 tap32 vdd vss output_buffer
Cout32    out32 0 120f
Ctap32    tap32 0 18f
Rfeed33   copies in33 2k
Xcopy33   in33 out33 tap33 vdd vss output_buffer
Cout33    out33 0 120f
Ctap33    tap33 0 18f
Rfeed34   copies in34 2k
Xcopy34   in34 out34 tap34 vdd vss output_buffer
Cout34    out34 0 120f
Ctap34    tap34 0 18f
Rfeed35   copies in35 2k
Xcopy35   in35 out35 tap35 vdd vss output_buffer
Cout35    out35 0 120f
Ctap35    tap35 0 18f
Rfeed36   copies in36 2k
Xcopy36   in36 out36 tap36 vdd vss output_buffer
Cout36    out36 0 120f
Ctap36    tap36 0 18f
Rfeed37   copies in37 2k
Xcopy37   in37 out37 tap37 vdd vss output_buffer
Cout37    out37 0 120f
Ctap37    tap37 0 18f
Rfeed38   copies in38 2k
Xcopy38   in38 out38 tap38 vdd vss output_buffer
Cout38    out38 0 120f
Ctap38    tap38 0 18f
Rfeed39   copies in39 2k
Xcopy39   in39 out39 tap39 vdd vss output_buffer
Cout39    out39 0 120f
Ctap39    tap39 0 18f
Rfeed40   copies in40 2k
Xcopy40   in40 out40 tap40 vdd vss output_buffer
Cout40    out40 0 120f
Ctap40    tap40 0 18f

.control
* nominal run
* The run starts from uic, because the operating point of the divider's
* dynamic nodes fails gmin and source stepping and costs more than the
* transient. Every node settles within the first cycle.
tran 2p 8n 0 10p uic
let supply_v = v(vdd)[0]
let half = 0.5 * supply_v
let low = 0.2 * supply_v
let high = 0.8 * supply_v
meas tran rise_delay trig v(in) val=half rise=2 targ v(out) val=half rise=2
meas tran fall_delay trig v(in) val=half fall=2 targ v(out) val=half fall=2
meas tran rise_slew trig v(out) val=low rise=2 targ v(out) val=high rise=2
meas tran tap_rise trig v(out) val=half rise=2 targ v(tap) val=half rise=2
meas tran supply avg i(vbuffer) from=3.5n to=7.5n
let delay_rise_ps = rise_delay * 1e12
let delay_fall_ps = fall_delay * 1e12
let slew_rise_ps = rise_slew * 1e12
let tap_delay_ps = tap_rise * 1e12
let power_uw = -supply * supply_v * 1e6
print delay_rise_ps delay_fall_ps slew_rise_ps tap_delay_ps power_uw

* mismatch run
* The kit's mismatch term is switched on and every instance draws its own
* sample (fixed seed). sigma_rise_ps (in to out) and sigma_tap_ps (out to
* tap) are the spread between two phases, sqrt(2) times that of one copy.
destroy all
alterparam MC_MM_SWITCH=1
reset
tran 2p 8n 0 10p uic
let half = 0.5 * v(vdd)[0]
let chain = vector(40)
let branch = vector(40)
let k = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  meas tran copy_rise trig v(in$n) val=half rise=2 targ v(out$n) val=half rise=2
  meas tran copy_tap trig v(out$n) val=half rise=2 targ v(tap$n) val=half rise=2
  let chain[k] = copy_rise
  let branch[k] = copy_tap
  unlet copy_rise copy_tap
  let k = k + 1
end
let sigma_rise_ps = sqrt(2 * mean((chain - mean(chain))^2) * 40 / 39) * 1e12
let sigma_tap_ps = sqrt(2 * mean((branch - mean(branch))^2) * 40 / 39) * 1e12
print sigma_rise_ps sigma_tap_ps
.endc
