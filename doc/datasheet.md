# gazquad datasheet

## 1. Description

gazquad is an integer-N charge-pump PLL on SKY130 that gives four sampling clocks, I, Q,
IB and QB, at 400, 450 or 500 MHz from a 50 MHz reference, for a 6-bit, 2 GS/s four-way
time-interleaved ADC. A three-state PFD drives a current-steering charge pump into a
second-order passive filter. The filter voltage sets the current of a banded three-stage
ring through an op-amp V-to-I converter and a cascoded mirror. The ring is the
current-starved ring of the specification in its shared-rail form: its three inverters run
between one rail, fed only by the cascoded mirror, and vss, with the PMOS wells on that rail,
so the current sets the frequency and the supply hardly does. The band current passes a
gate filter with a pole near 9 kHz, bypassed while preset is high, so the band reference's
noise does not reach the ring.

The ring output passes a five-bit duty-cycle trim into a master-slave latch divide-by-2
whose outputs carry five-bit switched loads for the I-to-Q skew. Four buffers drive the ADC
and four matched taps behind them drive the feedback divider (8, 9 or 10) and the spacing
detector. The detector forms its sources from rising edges only, in both polarities where
a source measures a spacing, selects one ahead of a shared output path, and is read by a
clocked comparator whose second input pair takes a 7-bit DAC.

The logic `rtl/gazquad_ctrl.sv` runs on the reference. From reset it presets the loop,
searches the band by counting feedback edges, releases the loop, auto-zeroes the detector,
trims duty by a binary search against the auto-zero code, converts I-to-Q in both
polarities and trims skew against their mean, each search ending with a neighbour
comparison, and declares lock on phase. On request it runs the self-test: I spacing, Q
spacing and I-to-Q each converted in both polarities, solved for the four spacing errors.

The blocks and their connections are shown below.

```
ref ─►┌─────┐up/dn┌────────┐vctrl┌────────┐iring┌────┐  ┌─────────┐ck/ckb┌────────────┐  ┌─────────┐
      │ pfd ├────►│ charge ├──┬─►│vco_bias├────►│ring├─►│duty_trim├─────►│quad_divider├─►│ output  ├─► I Q IB QB
 fb ─►│     │     │ pump   │  │  └───▲────┘     └────┘  └────▲────┘      └─────▲──────┘  │buffer ×4│   to ADC
      └──┬──┘     └────────┘ ┌┴──────────┐ band[3:0]         │duty[4:0]        │skew[4:0] └────┬────┘
 early/late                  │loop_filter│◄─ preset                                           │ taps
         │     ┌──────────────────┐◄──── i tap                       ┌──────────────────┐◄─────┘
         │     │ feedback_divider │ ratio[1:0]                       │ spacing_detector │◄── ck ckb
         │     └──────────────────┘                                  └────────┬─────────┘
         ▼                                                                    ▼ avgp/avgn
   logic (gazquad_ctrl)   ◄──────────────────────────────────────────── comparator
```

Every figure in this datasheet comes from the transistor schematics, with the quadrature
divider simulated from Magic's capacitance extraction of its layout, in the run of `.ci/run`
on a clean clone of commit b5dc5e6 (the CI run), unless a line says it comes from the model
or names another run. The tuning, lock and phase-noise plots were drawn from the CI run of
commit 3bc2949, on the divider's schematic, and have not been redrawn since.

## 2. Pins

The analog top level `circuits/gazquad.spice` has the pins below. Buses are separate pins,
bit 0 first. Every digital input comes from the logic.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference, rising edge |
| bias_enable | in | enables the bias block |
| loop_enable | in | low holds the PFD reset and steers the pump current to its dump node |
| preset | in | high ties vctrl and the C1 node to vdd/2 and bypasses the band gate filter |
| ratio0, ratio1 | in | feedback division 8, 9, 10 (N = 16, 18, 20) and the pump current with it |
| band0 to band3 | in | oscillator band, binary |
| duty0 to duty4 | in | duty-cycle trim, code 16 nominal |
| skew0 to skew4 | in | I-to-Q skew trim, code 16 nominal |
| select0 to select2 | in | detector source: 0 off, 1 zero, 2 CK duty, 3 I spacing, 4 Q spacing, 5 I-to-Q |
| select3 | in | high converts I spacing, Q spacing and I-to-Q in reverse (set and reset edges swapped) and turns zero and CK duty off |
| dac0 to dac6 | in | detector DAC at the comparator's second input pair, 0.25 deg of spacing a code at 500 MHz, code 64 balanced; parked at code 0 while the detector is off |
| compare_clock | in | comparator clock, decision on the rising edge |
| i, q, ib, qb | out | sampling clocks, rising edges at 0, 90, 180 and 270 degrees |
| fb | out | feedback divider output |
| early, late | out | feedback more than about 2 ns late, or early |
| compare_out | out | comparator decision, high when avgp - avgn + dacp - dacn is above zero |
| vctrl | analog | loop filter node |
| vdd, vss | supply | 1.8 V +-5 % |

The logic `gazquad_ctrl` adds the pins below on the digital side. Its register interface is
APB-style on ref.

| Pin | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset, active low |
| fb, early, late, compare_out | in | from the analog top level |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | register access |
| prdata[7:0] | out | register read data |
| locked | out | phase lock held for 256 reference cycles with early and late low |
| ref_lost | out | sticky: the reference was missing for two feedback periods |
| bias_enable, loop_enable, preset, ratio, band, duty, skew, select, dac, compare_clock | out | to the analog top level |

## 3. Registers

The registers are 8 bits wide and bits not listed read 0. The self-test registers count
0.125 deg a code and hold the last result until the next self-test completes or the
sequence restarts.

| Address | Name | Bits | Reset | Access and meaning |
|---|---|---|---|---|
| 0x0 | control | ratio[1:0], auto_relock[2], selftest_start[3] | 0x02 | ratio 0, 1, 2 for N = 16, 18, 20 (3 is ignored); a change restarts the sequence. selftest_start runs the self-test when locked |
| 0x1 | band | band[3:0] | 0x08 | result of the band search, writable as an override outside the search |
| 0x2 | duty | duty[4:0] | 0x10 | result of the duty search; a write overrides it |
| 0x3 | skew | skew[4:0] | 0x10 | result of the skew search; a write overrides it |
| 0x4 | status | locked[0], lost_lock[1], ref_lost[2], cal_fail[4:3] | 0x00 | lost_lock and ref_lost are sticky and cleared by writing 1. cal_fail[0]: no band reaches the target; cal_fail[1]: a trim code or an I-to-Q conversion of the trims saturated |
| 0x5 | selftest largest | magnitude[6:0] | 0x00 | read only, the largest magnitude of the four spacing errors |
| 0x6 | selftest flags | valid[0], saturated[1], busy[2], index[4:3] | 0x00 | read only. index names the largest error (0 I to Q, 1 Q to IB, 2 IB to QB, 3 QB to I). saturated: a conversion reached the end of its range |
| 0x7 | state | state[2:0] | 0x00 | reset, preset, band, acquire, trim, lock, hold |
| 0x8 | error I to Q | error[7:0] | 0x00 | read only, signed |
| 0x9 | error Q to IB | error[7:0] | 0x00 | read only, signed |
| 0xA | error IB to QB | error[7:0] | 0x00 | read only, signed |
| 0xB | error QB to I | error[7:0] | 0x00 | read only, signed |

A missed reference edge in preset, band search or the trims restarts the sequence. While
the reference is missing the PFD and pump are disabled and vctrl holds on C1; when the
reference has toggled again for 8 cycles the sequence restarts from preset, whatever
auto_relock says. With auto_relock set, a loss of lock also restarts the sequence.

## 4. Operating conditions

The figures in this datasheet hold over the conditions below. The sign-off corners are tt
(1.80 V, 27 C), ss (1.71 V, 125 C, res/cap high) and ff (1.89 V, -40 C, res/cap low).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Output frequency (N = 16, 18, 20) | 400 | | 500 | MHz |
| Load on each of i, q, ib, qb | | 100 | | fF |

## 5. Start-up sequence

From the release of rst_n the logic steps through the states below. The times come from
the model with the logic in the blocks bench of the CI run of 4a3d269 and its ss rerun, on
the divider's schematic (N = 16, 18
and 20 at tt, ss and ff). The band search takes one more step of 1.68 us where band 1 is
fast at vdd/2 and band 0 is counted as well, as at ff and N = 16.

| State | What happens | Start (us) | Length (us) |
|---|---|---|---|
| RESET | every output at its reset value | 0 | 0.15 |
| PRESET | vctrl and the C1 node held at vdd/2, PFD and pump idle | 0.15 | 2.0 |
| BAND | binary search of the band, each step 0.4 us of settling and 64 reference cycles of count | 2.15 | 6.72 (8.40) |
| ACQUIRE | loop released, count cleared on the release edge | 8.87 | 2.0 |
| TRIM | auto-zero, duty search, I-to-Q in both polarities, skew search: 77 reference cycles | 10.87 | 1.54 |
| LOCK | locked asserted after 256 reference cycles with early and late low | 12.41 | 5.02 |

The TRIM length is the trim logic's own count, 77 reference cycles of 20 ns in the RTL trim
testbench (Icarus), with conversions deciding a bit a cycle; the later starts follow from it.

The search ends in FAIL with cal_fail[0] only where an end band misses the target by more
than vctrl can pull it from vdd/2. With 64 counts at the target, band 0 is refused at 73
counts or more and band 15 under 63. These margins are the end bands' pull at the
condition that pulls them least, so an accepted band reaches the target at every corner,
temperature and supply. The table below gives the pull in counts over tt, ss and ff at
-40, 27 and 125 C and 1.71 to 1.89 V, from the oscillator bench's deck on the ring core
with duty_trim and the extracted divider (`python3 -m gazquad.bandcurves`, curves of
896c5e8, schematic ring).

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| Band 0 pull, vdd/2 down to 0.45 V (counts at N = 16) | 9.73 | ff, 125 C, 1.71 V | 18.92 | ss, -40 C, 1.89 V |
| Band 15 pull, vdd/2 up to vdd - 0.45 V (counts at N = 20) | 2.70 | ff, 125 C, 1.71 V | 4.91 | ss, -40 C, 1.89 V |
| Band 0 count at vdd/2, N = 16 | 50.26 | ss, 125 C, 1.71 V | 67.91 | ff, 125 C, 1.89 V |
| Band 15 count at vdd/2, N = 20 | 65.85 | ss, 125 C, 1.71 V | 88.42 | ff, -40 C, 1.89 V |

Band 0 thus counts at most 5.1 below its refusal and band 15 at least 2.9 above its own.
With ff devices at 1.89 V and 27 or 125 C, band 0 counts about 68 at vdd/2, and the logic
bench of 08bcea0 locks N = 16 in band 0 in 19.15 us at both temperatures (model, ff figures
with those oscillator curves).

## 6. Sign-off rows

The table gives each row of the specification at its worst corner in the CI run, over tt (1.80 V, 27 C), ss (1.71 V, 125 C,
res/cap high) and ff (1.89 V, -40 C, res/cap low). The oscillator rows also run each corner
at -40, 27 and 125 C, and the spacing rows take 6 mismatch samples at each corner. Every row is
met in that run, which ended `SIGNOFF PASS`.

| Row | Limit | Worst | At | Bench | Source |
|---|---|---|---|---|---|
| band_low_end | at most 800 MHz | 717.7 MHz | ff, 125 C | osc | schematic |
| band_high_end | at least 1000 MHz | 1085.4 MHz | ss, 125 C | osc | schematic |
| band_overlap | at least 20 MHz | 101.6 MHz | ss, 125 C | osc | schematic |
| supply_sensitivity | at most 0.15 % | 0.067 % | ss | osc | schematic |
| spacing_trimmed | at most 2 deg | 0.80 deg | tt, sample 5 | spacing | schematic, divider extracted |
| spacing_untrimmed (stretch) | reported | 11.04 deg | ss, sample 2 | spacing | schematic, divider extracted |
| selftest_reading | at most 1 deg | 0.56 deg | ss, sample 3 | spacing | schematic, divider extracted |
| reference_spur | at most -35 dBc | -75.7 dBc | ss | blocks | schematic |
| jitter | at most 12 ps | 9.82 ps | ss | blocks | model estimate |
| jitter_stretch | at most 10 ps | 9.82 ps | ss | blocks | model estimate |
| lock_time | at most 30 us | 19.2 us | ff | blocks | model with the logic |
| phase_margin | at least 55 deg | 60.1 deg | ss | blocks | model, measured block figures |
| loop_bandwidth | 1.6 to 2.4 MHz | 1.74 MHz | tt | blocks | model, measured block figures |
| lock_typical | at most 50 ps | 10.3 ps | tt | loop | settling run |
| lock_corners | at most 50 ps | 10.3 ps | tt | loop | settling run |
| power | at most 14 mW | 6.17 mW | tt | loop | transistor run in lock, divider extracted |
| model_agreement | at most 20 % | 16.6 % | ss | loop | model against the transistor run |
| logic_bench | 0 failures | 0 |  | logic | RTL in Icarus with the model |
| logic_reset | 0 unknown bits | 0 |  | logic | RTL in Icarus |
| flow_setup_slow | at least 0 ns | 0.205 ns | slow Liberty corner | flow | routed logic |
| flow_hold_slow | at least 0 ns | 0.264 ns | slow Liberty corner | flow | routed logic |
| flow_setup_fast | at least 0 ns | 1.863 ns | fast Liberty corner | flow | routed logic |
| flow_hold_fast | at least 0 ns | 0.093 ns | fast Liberty corner | flow | routed logic |
| flow_route | 0 violations | 0 |  | flow | routed logic |
| band_temperature_drift (project) | at most 4.5 % | 3.52 % | ss, 125 C | osc | schematic |
| vi_bandwidth (project) | at least 20 MHz | 25.2 MHz | ss, 125 C | osc | schematic |

The lock figure is the settled error of the specification's two runs: a settling run with
behavioural oscillator and dividers fitted at that corner, the idle detector and comparator
as resting stand-ins that keep their loads (trend 0.011, 0.072 and -0.021 ps a cycle over
the last 20 cycles at tt, ss and ff, one feedback edge in every cycle), and ten reference
cycles on transistors from a 1 ns reference step, which show the right count and a
correction of the right sign at every corner. Model agreement is taken on that transistor
run: 12.0 % at tt, 16.4 % at ss and 8.3 % at ff.

The reference spur is the first sideband at the output from the 50 MHz part of the control
ripple in lock, with fb held at the measured static offset, so it is the pump's own
contribution, and the measured oscillator gain at the lock point.

The next table gives every row at every corner, with the spread over temperature or
mismatch samples where a corner holds several values. Typ is the value at 27 C, or the
mean of the samples. It was written by the generator of `make datasheet` from the records
of the CI run.

<!-- rows by corner: begin -->
| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| band_low_end | tt, -40 to 125 C | 569.1 | 586.1 | 608.9 | MHz | at most 800 | schematic |
| band_low_end | ss, -40 to 125 C | 505.2 | 517.4 | 530 | MHz | at most 800 | schematic |
| band_low_end | ff, -40 to 125 C | 653.4 | 684.2 | 717.7 | MHz | at most 800 | schematic |
| band_high_end | tt, -40 to 125 C | 1233 | 1273 | 1294 | MHz | at least 1000 | schematic |
| band_high_end | ss, -40 to 125 C | 1085 | 1124 | 1144 | MHz | at least 1000 | schematic |
| band_high_end | ff, -40 to 125 C | 1426 | 1472 | 1489 | MHz | at least 1000 | schematic |
| band_overlap | tt, -40 to 125 C | 129 | 164.4 | 187 | MHz | at least 20 | schematic |
| band_overlap | ss, -40 to 125 C | 101.6 | 126.9 | 141.1 | MHz | at least 20 | schematic |
| band_overlap | ff, -40 to 125 C | 166.8 | 212.5 | 246.7 | MHz | at least 20 | schematic |
| supply_sensitivity | tt |  | 0.02976 |  | % | at most 0.15 | schematic |
| supply_sensitivity | ss |  | 0.06687 |  | % | at most 0.15 | schematic |
| supply_sensitivity | ff |  | 0.03588 |  | % | at most 0.15 | schematic |
| spacing_trimmed | tt, 6 mismatch samples | 0.2217 | 0.491 | 0.7967 | deg | at most 2 | schematic |
| spacing_trimmed | ss, 6 mismatch samples | 0.3557 | 0.583 | 0.7571 | deg | at most 2 | schematic |
| spacing_trimmed | ff, 6 mismatch samples | 0.3493 | 0.5152 | 0.6675 | deg | at most 2 | schematic |
| spacing_untrimmed | tt, 6 mismatch samples | 0.3746 | 2.16 | 5.535 | deg | reported | schematic |
| spacing_untrimmed | ss, 6 mismatch samples | 0.2866 | 4.44 | 11.04 | deg | reported | schematic |
| spacing_untrimmed | ff, 6 mismatch samples | 1.097 | 3.006 | 4.55 | deg | reported | schematic |
| selftest_reading | tt, 6 mismatch samples | 0.2285 | 0.3237 | 0.4195 | deg | at most 1 | schematic |
| selftest_reading | ss, 6 mismatch samples | 0.3223 | 0.4031 | 0.5627 | deg | at most 1 | schematic |
| selftest_reading | ff, 6 mismatch samples | 0.2227 | 0.3504 | 0.4574 | deg | at most 1 | schematic |
| reference_spur | tt |  | -85.94 |  | dBc | at most -35 | schematic |
| reference_spur | ss |  | -75.71 |  | dBc | at most -35 | schematic |
| reference_spur | ff |  | -83.53 |  | dBc | at most -35 | schematic |
| jitter | ss |  | 9.821 |  | ps | at most 12 | model, block figures from the schematic |
| jitter_stretch | tt |  | 7.497 |  | ps | at most 10 | model, block figures from the schematic |
| jitter_stretch | ss |  | 9.821 |  | ps | at most 10 | model, block figures from the schematic |
| jitter_stretch | ff |  | 7.213 |  | ps | at most 10 | model, block figures from the schematic |
| lock_time | tt |  | 17.47 |  | us | at most 30 | model, block figures from the schematic |
| lock_time | ss |  | 17.47 |  | us | at most 30 | model, block figures from the schematic |
| lock_time | ff |  | 19.15 |  | us | at most 30 | model, block figures from the schematic |
| phase_margin | tt |  | 65.58 |  | deg | at least 55 | model, block figures from the schematic |
| phase_margin | ss |  | 60.06 |  | deg | at least 55 | model, block figures from the schematic |
| phase_margin | ff |  | 66.67 |  | deg | at least 55 | model, block figures from the schematic |
| loop_bandwidth | tt |  | 1.738 |  | MHz | at least 1.6, at most 2.4 | model, block figures from the schematic |
| lock_typical | tt |  | 10.28 |  | ps | at most 50 | schematic |
| lock_corners | tt |  | 10.28 |  | ps | at most 50 | schematic |
| lock_corners | ss |  | 9.938 |  | ps | at most 50 | schematic |
| lock_corners | ff |  | 10.23 |  | ps | at most 50 | schematic |
| power | tt |  | 6.172 |  | mW | at most 14 | schematic |
| model_agreement | tt |  | 11.84 |  | % | at most 20 | schematic |
| model_agreement | ss |  | 16.57 |  | % | at most 20 | schematic |
| model_agreement | ff |  | 8.857 |  | % | at most 20 | schematic |
| logic_bench | tt |  | 0 |  |  | at most 0 | RTL |
| logic_reset | tt |  | 0 |  |  | at most 0 | RTL |
| flow_setup_slow | tt |  | 0.2048 |  | ns | at least 0 | flow report |
| flow_hold_slow | tt |  | 0.2635 |  | ns | at least 0 | flow report |
| flow_setup_fast | tt |  | 1.863 |  | ns | at least 0 | flow report |
| flow_hold_fast | tt |  | 0.0928 |  | ns | at least 0 | flow report |
| flow_route | tt |  | 0 |  |  | at most 0 | flow report |
| band_temperature_drift | tt, -40 to 125 C | 1.431 | 1.431 | 1.901 | % | at most 4.5 | schematic |
| band_temperature_drift | ss, -40 to 125 C | 2.246 | 2.246 | 3.525 | % | at most 4.5 | schematic |
| band_temperature_drift | ff, -40 to 125 C | 0.08778 | 0.8173 | 0.8173 | % | at most 4.5 | schematic |
| vi_bandwidth | tt, -40 to 125 C | 29.01 | 38 | 40.03 | MHz | at least 20 | schematic |
| vi_bandwidth | ss, -40 to 125 C | 25.18 | 30.7 | 32.16 | MHz | at least 20 | schematic |
| vi_bandwidth | ff, -40 to 125 C | 35.64 | 45.04 | 48.36 | MHz | at least 20 | schematic |
<!-- rows by corner: end -->

## 7. Loop parameters

The loop gain is taken from the block testbenches of each corner in the blocks bench (CI
run of 4a3d269, ss from its rerun, on the divider's schematic). The crossover and phase
margin come from the model with the V-to-I pole and its delay, the vctrl load and the sampling at the reference edges.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Pump current, ratio 0 / 1 / 2 (uA) | 70.0 / 78.8 / 87.5 | 70.9 / 79.7 / 88.5 | 70.3 / 79.1 / 87.8 |
| R1 (kOhm) | 11.49 | 13.76 | 9.60 |
| C1, C2 (pF) | 43.1, 0.61 | 48.3, 0.69 | 38.1, 0.54 |
| Oscillator gain at the 1 GHz lock point (MHz/V) | 222 | 155 | 304 |
| V-to-I pole at N = 20 (MHz), delay beyond it (ns) | 33.1, 10.5 | 22.7, 15.3 | 46.1, 7.2 |
| Crossover, N = 16 / 18 / 20 (MHz) | 2.01 / 1.87 / 1.81 | 1.82 / 1.69 / 1.52 | 2.29 / 2.12 / 1.99 |
| Phase margin, N = 16 / 18 / 20 (deg) | 65.6 / 66.0 / 65.4 | 60.2 / 60.9 / 62.8 | 66.7 / 66.9 / 67.1 |
| Lock time from reset, worst N (us) | 16.9 | 16.9 | 18.6 |

The loop bandwidth row binds at tt only. At ss the crossover at N = 20 is 1.52 MHz, which
phase margin holds.

## 8. Jitter

Integrated jitter from 10 kHz to 25 MHz at the output is a model estimate: the ring's
impulse sensitivity from charge kicks in one transient, the noise of every current-setting
device from `.noise` at the cycle's bias points, and the closed-loop transfer of the same
run. The figures come from the blocks bench (CI run of 4a3d269, ss from its rerun, on the
divider's schematic). The worst N is
16 at every corner.

| Source (ps rms at N = 16) | tt | ss | ff |
|---|---|---|---|
| V-to-I converter | 6.64 | 8.88 | 6.50 |
| ring switching devices | 1.26 | 2.56 | 0.63 |
| band reference through the gate filter | 1.85 | 2.14 | 1.70 |
| pump | 1.84 | 1.95 | 1.78 |
| mirror, cascode | 1.50, 0.50 | 1.12, 0.58 | 1.46, 0.41 |
| bias, loop filter | 0.94, 0.71 | 0.75, 0.79 | 0.84, 0.71 |
| total, N = 16 / 18 / 20 | 7.51 / 6.60 / 6.07 | 9.82 / 8.81 / 7.59 | 7.22 / 6.28 / 5.61 |

The plot gives the phase noise at ss by source. It was drawn from the blocks bench of the
CI run of commit 3bc2949 (`make noise` redraws it).

![Phase noise by source at ss](phase_noise.png)

## 9. Power

The table gives the supply power by block at tt in lock at 500 MHz, all from the clean-clone
run of 717a77f.
Each block figure comes from its testbench in the blocks bench, where the block has its
own supply and its real loads. The osc bench gives the ring, vco_bias and the bias block
together, at the 1 GHz point at 27 C (band 8, 1008.0 MHz), since its deck feeds all three
from one supply and duty_trim and quad_divider from another. The rest is the difference
to the whole transistor run in lock of the loop bench (N = 20, 100 fF on each output, the
reference driver on its own supply).

| Block | Conditions | Power (mW) |
|---|---|---|
| ring, vco_bias, bias | osc bench, 1 GHz point | 2.508 |
| duty_trim | 1 GHz input, code 16, driving a quad_divider | 0.721 |
| quad_divider (extracted) | 1 GHz clock, skew code 16, output buffers as load | 0.757 |
| output_buffer, four | 500 MHz, 100 fF and 20 fF of route each, 0.420 mW a buffer | 1.681 |
| feedback_divider | ratio 2 from a 500 MHz tap | 0.108 |
| pfd, pump, filter, idle detector and comparator (difference) | | 0.396 |
| whole IP in lock | loop bench, transistor run in lock | 6.172 |

The comparator takes 0.038 mW in its testbench, clocked at 50 MHz. The loop deck holds
compare_clock low, so the comparator is idle in the difference. The logic is not in the
transistor figure. The flow's report gives it separately (section 15).

## 10. Block figures

The table gives the block testbenches' figures at each corner (blocks bench of the clean-clone
run of f2c4ae8; the duty and skew rows, which the divider's 12 um stack moved, from the
clean-clone run of 717a77f, extracted divider).

| Figure | tt | ss | ff |
|---|---|---|---|
| PFD up/down overlap at zero error (ps) | 240 | 315 | 189 |
| PFD output for a 1 ns offset (ps) | 1010 | 1014 | 1009 |
| PFD pulses with loop_enable low | 0 | 0 | 0 |
| early with fb 3 ns late, late with fb 3 ns early | 1, 1 | 1, 1 | 1, 1 |
| Pump mismatch at the lock point, over the range (%) | 0.002, 0.10 | 0.08, 0.13 | 0.007, 0.11 |
| Up current at 0.45 V and vdd - 0.45 V, ratio 2 (uA) | 88.6, 85.5 | 90.0, 86.7 | 88.9, 85.7 |
| Net pump current with loop_enable low (nA) | 0.0003 | 0.067 | 0.0004 |
| Static phase offset in lock (ps) | -2.2 | -10.2 | -5.4 |
| vctrl ripple in lock, peak to peak (mV) | 4.3 | 6.0 | 4.1 |
| Preset settling of vctrl and the C1 node (us) | 0.66 | 1.00 | 0.41 |
| Bias unit current (uA), change for 1 % supply (%), start-up (ns) | 9.91, 0.15, 116 | 10.17, 0.12, 197 | 9.86, 0.16, 72 |
| Duty step per code (%), duty at code 16 (%) | 0.50, 48.2 | 0.70, 51.8 | 0.34, 47.3 |
| Skew step per code (deg) | 0.39 | 0.38 | 0.33 |
| Buffer rising delay (ps), rising mismatch 1 sigma (ps) | 104, 0.72 | 129, 0.94 | 81, 0.52 |
| Feedback divider delay (ps) | 333 | 431 | 261 |
| Detector gain against 2*a*vdd/360, settling to 0.1 deg (ns), ripple (deg) | 1.13, 65, 0.09 | 1.09, 87, 0.08 | 1.13, 54, 0.15 |
| Comparator resolution, kickback (mV) | 0.30, 1.9 | 0.30, 1.6 | 0.30, 3.0 |

The buffer mismatch is an estimate from 40 copies with the kit's mismatch models at one
fixed seed.

## 11. Spacing, trims and self-test

The spacing bench runs duty_trim, quad_divider, buffers, detector and comparator on
transistors with the trim and self-test logic in d_cosim, from a 1 GHz clock that carries the
ring's measured duty. The logic runs on a 50 MHz reference at the phase that fb has in lock.
The table gives every sample of the clean-clone run of 717a77f (schematics with the extracted
divider). The self-test column is the
largest difference, over the four spacings, between a solved error and the same spacing from
the edges. The two trims act on the I-to-Q mode only, so the I-to-IB and Q-to-QB errors are
set by matching alone, and the self-test reports them without a code to correct them.

The trims run only in the start-up sequence, and their codes are then held, so the spacing
after trim holds at the temperature and supply of that sequence. A later change of
temperature or supply moves the spacing, and codes carried from one end of the temperature
range to the other fail the 2 deg limit. At ss, for example, duty code 16 gives a ck duty of
52.2 % at 125 C and 46.9 % at -40 C (duty_trim testbench on its schematic, blocks bench of the
clean-clone run of 516a929 and the crossings page), and that alone moves the I-to-Q spacing by about 10 deg at
held codes. Restart the sequence from reset to trim again.

| Corner, sample | Before trim (deg) | After trim (deg) | Self-test against edges (deg) | I-to-IB (deg) | Q-to-QB (deg) |
|---|---|---|---|---|---|
| tt 1 | 2.14 | 0.30 | 0.39 | 0.13 | 0.15 |
| tt 2 | 5.54 | 0.54 | 0.41 | 0.06 | 0.30 |
| tt 3 | 0.84 | 0.22 | 0.42 | 0.17 | 0.01 |
| tt 4 | 3.30 | 0.73 | 0.23 | 0.15 | 0.13 |
| tt 5 | 0.78 | 0.80 | 0.25 | 0.56 | 0.17 |
| tt 6 | 0.37 | 0.36 | 0.23 | 0.09 | 0.47 |
| ss 1 | 1.45 | 0.76 | 0.40 | 0.14 | 0.24 |
| ss 2 | 11.04 | 0.58 | 0.45 | 0.19 | 0.35 |
| ss 3 | 5.15 | 0.36 | 0.56 | 0.17 | 0.06 |
| ss 4 | 0.29 | 0.64 | 0.35 | 0.19 | 0.10 |
| ss 5 | 4.15 | 0.72 | 0.34 | 0.89 | 0.26 |
| ss 6 | 4.56 | 0.45 | 0.32 | 0.18 | 0.69 |
| ff 1 | 3.93 | 0.67 | 0.46 | 0.09 | 0.05 |
| ff 2 | 1.10 | 0.35 | 0.31 | 0.10 | 0.29 |
| ff 3 | 2.21 | 0.48 | 0.22 | 0.13 | 0.15 |
| ff 4 | 4.55 | 0.52 | 0.38 | 0.11 | 0.29 |
| ff 5 | 3.31 | 0.43 | 0.39 | 0.40 | 0.01 |
| ff 6 | 2.93 | 0.65 | 0.34 | 0.18 | 0.20 |

The trims move the spacings in the right direction at every corner. The table gives the
I-to-Q spacing with one trim at code 0, 16 or 31 and the other at 16 (trim deck of the
blocks bench of the clean-clone run of 717a77f, extracted divider, 1 GHz kit-driver clock).

| Codes | tt | ss | ff |
|---|---|---|---|
| duty 0 | 75.0 | 76.8 | 76.0 |
| duty 16, skew 16 | 89.6 | 93.3 | 86.2 |
| duty 31 | 103.3 | 108.3 | 96.3 |
| skew 0 | 82.9 | 86.6 | 80.9 |
| skew 31 | 95.9 | 99.7 | 91.5 |

## 12. Corner crossings

Every block testbench and the oscillator bench were run once outside CI at ss -40 C, ff
125 C 1.71 V, ss with low res/cap and ff with high res/cap. The figures and the commands
are on the crossings page (doc/crossings.md, generated by `python3 -m gazquad.crossings`).
That page was made before the divider's 12 um sample PMOS and wider trim loads, so its
quad_divider and duty_trim figures are those of the earlier divider (skew step 0.71 deg a
code at ss, -40 C there, 0.49 deg in the probe decks of the present one). Every bench ran and printed every figure. Three oscillator figures miss a row's limit there:
supply change 0.45 % (ss, res/cap low) and 0.159 % (ff, 125 C, 1.71 V) against 0.15 %, from
the bias cell's headroom, and fixed-band drift 5.15 % (ff, res/cap high) against 4.5 %. The
pump current spreads from 42 to 159 uA over the crossings, and the loop rows are not judged
there, since the blocks bench takes no res/cap option. These cases stand in
`signoff/pending`.

The spacing bench also runs at ss, -40 C, 1.71 V with its six samples (`make spacing-cold`,
schematic with the extracted divider, outside CI). The table gives each sample of that run
on 48358e5. Every sample read the ring's duty at ring_out within 0.2 points at its first
run, and no trim code saturated, so cal_fail[1] stayed low on every sample. The I-to-IB and
Q-to-QB errors, which no code trims, spread 0.54 and 0.43 deg sigma at this crossing (probe
decks of the clock path on 48358e5, extracted divider, 40 mismatch seeds, worst 1.26 and
1.11 deg).

| Sample | Before trim (deg) | After trim (deg) | Self-test against edges (deg) | I-to-IB (deg) | Q-to-QB (deg) | Duty code | Skew code |
|---|---|---|---|---|---|---|---|
| 1 | 9.14 | 0.68 | 0.81 | 0.21 | 0.18 | 25 | 9 |
| 2 | 2.77 | 0.70 | 0.45 | 0.24 | 0.44 | 17 | 6 |
| 3 | 5.38 | 0.61 | 0.75 | 0.25 | 0.10 | 21 | 9 |
| 4 | 10.31 | 0.49 | 0.53 | 0.32 | 0.15 | 26 | 9 |
| 5 | 6.21 | 1.14 | 0.51 | 1.10 | 0.25 | 21 | 13 |
| 6 | 6.66 | 0.70 | 0.32 | 0.19 | 0.67 | 22 | 10 |

At ff, 125 C, 1.71 V the spacing bench's samples 1 to 4 trim to 0.18 to 0.66 deg with skew codes
7 to 10 and no saturated code.

## 13. Tuning and lock

The tuning curves at tt and 27 C come from the osc bench (`make plots` redraws them). The
lock transient comes from the loop bench at tt, with the settling run on behavioural
oscillator and dividers and the transistor run started in lock (`make loop` redraws it).
Both plots were drawn from the CI run of commit 3bc2949.

![Tuning curves](tuning_curves.png)

![Lock transient](lock_transient.png)

## 14. Layout of the quadrature divider

The quadrature divider is the one drawn block. `layout/quad_divider.py` draws it in two rows,
one latch a row. In each row the two outputs of a latch lie on either side of the sample line,
each with a fixed load line outside it, and their links span the same tracks, so i and ib,
and q and qb, have the same neighbours and equal wire. The cell measures 63.7 by 36.8 um.
The figures below come from `signoff run signoff/quad_divider.toml` on commit 48358e5,
where the kit's DRC (KLayout and Magic) and LVS pass and Magic's capacitance
extraction gives the wire below.

| Net | i | ib | q | qb | ck | ckb |
|---|---|---|---|---|---|---|
| Wire (fF) | 22.1 | 22.0 | 23.3 | 23.2 | 20.6 | 20.6 |

`python3 -m gazquad.couplings` lists each output's coupling to every neighbour beside its
partner's coupling to the mirror net. The largest difference is 0.096 fF between i and ib
and 0.110 fF between q and qb, against 1.31 and 1.41 fF on a drawing whose pairs were not
mirror images. The NOR
outputs are counted with vss there, since both sit at vss while the divider runs.

The quad bench drives the extracted divider from a 1 GHz clock of equal edges through kit
drivers, loads each output with an output buffer, and searches the skew code that centres
the four rising-edge spacings. The table gives the code found, the largest deviation of the
four spacings from 90 deg there (row divider_spacing, at most 0.5 deg) and the I-to-IB and
Q-to-QB deviations from 180 deg, which no trim code acts on. A code moves the spacing by
0.40, 0.43 and 0.34 deg at tt, ss and ff.

| Corner | Skew code | Spacing error (deg) | I to IB (deg) | Q to QB (deg) |
|---|---|---|---|---|
| tt | 16 | 0.058 | 0.017 | 0.017 |
| ss | 16 | 0.022 | 0.017 | 0.027 |
| ff | 16 | 0.078 | 0.016 | 0.011 |

Mismatch moves I-to-IB and Q-to-QB by 0.54 and 0.43 deg at 1 sigma at ss, -40 C, 1.71 V, with
duty_trim, the buffers and the taps' loads around the extracted divider (probe decks outside
sign-off on 48358e5, 40 seeds, section 12).

![Quadrature divider layout](plots/quad_divider_layout.png)

### 14.1 The drawn divider in the loop

Every bench of `signoff/gazquad.toml` that holds the divider (osc, blocks, loop, spacing)
simulates its extraction. Each deck starts the divider in the state that its clock level
gives, by `.ic` in a transient and by 1 kH holds where an AC analysis needs the same
operating point, and a run fails if its operating point needs the simulator's transient
fallback. The table compares the figures on the divider's schematic (CI run of 4a3d269 and
its ss reruns) with those on the extraction (CI run of f2c4ae8), both with the 8 um latch
sample PMOS and the 0.5 um load unit that the divider had then; sections 9 to 12 give the
figures of the present divider.

| Figure | Corner | Schematic divider | Extracted divider |
|---|---|---|---|
| Skew step per code (deg), divider testbench | tt, ss, ff | 0.49, 0.56, 0.41 | 0.51, 0.54, 0.43 |
| Largest spacing error before trim (deg), 6 samples | tt, ss, ff | 5.04, 10.90, 6.91 | 4.83, 10.34, 6.17 |
| Largest spacing error after trim (deg), 6 samples | tt, ss, ff | 0.81, 1.76, 0.70 | 0.69, 1.32, 0.91 |
| Self-test against the edges, largest (deg), 6 samples | tt, ss, ff | 1.55, 2.50, 1.52 | 1.33, 2.57, 1.66 |
| Power in lock (mW), transistor run | tt, ss | 5.67, 5.44 | 5.98, 5.70 |
| quad_divider power (mW), 1 GHz, code 16 | tt | 0.483 | 0.653 |
| duty_trim power (mW), driving one divider | tt | 0.531 | 0.676 |
| Settled lock error (ps), settling run | tt, ss, ff | 8.13, 8.95, 10.71 | 7.41, 9.17, 10.28 |
| Model agreement (%) | tt, ss, ff | 10.6, 16.6, 8.8 | 10.4, 16.4, 7.9 |
| Lowest band's low end (MHz), corner's own temperature | tt, ss, ff | 586.1, 530.1, 653.6 | 586.1, 530.1, 653.7 |
| Highest band's high end (MHz), corner's own temperature | tt, ss, ff | 1272, 1084.1, 1488.7 | 1271.7, 1084.1, 1488.6 |

The extraction adds about 20 fF of wire to each output and each clock. The divider and the
duty trim that drives it take 0.17 and 0.15 mW more at tt, and the divider testbench's
1.2 GHz check needs a kit driver chain in place of one inv_2 to swing the clock. The ring's
band ends do not move, since the oscillator bench loads the ring through the duty trim's
buffers. Every row stays within its limit where it did on the schematic, and selftest_reading
misses on both.

## 15. Logic implementation

The logic runs through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`, bench
`flow`), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
with a 5 % derate on cells and nets. Both lie outside the supply range on the pessimistic
side, since the kit has no Liberty at 125 C or 1.71 V.

The table gives the flow's figures in the CI run (bench `flow`, routed logic, four threads),
the same as `signoff sim signoff/gazquad.toml flow --corner tt` on 08bcea0.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack (ns) | 0.205 | 1.863 |
| Hold slack (ns) | 0.264 | 0.093 |
| Power (mW) | 2.59 | 3.75 |

Detailed routing leaves no violation. The power is the total of `report_power` in the
flow's final report (6_finish.rpt), on routed parasitics with the tool's default switching
activity, not a simulated one. It rose from 1.58 mW at the slow corner when the DAC outputs
began to follow the decision register through the trial-code logic: the default activity of
compare_out now reaches that logic and the output pins in every cycle, where in lock the
detector is off and nothing there toggles.

## 16. Known limitations

The items below are open in `signoff/pending` or noted in the design notes.

- The detector's averages settle in 55 to 87 ns after a large source step, against the 70 ns
  from a source change to the logic's first strobe (detector testbench through
  `python3 -m gazquad.blockrun` at every corner and crossing, schematic). The second decision
  comes at 90 ns, and the readings stay within 0.56 deg of the edges on all 18 samples
  (section 11).
- The comparator's offset is 2.26 mV sigma against 1.5 mV (a DC deck of 60 mismatch samples
  at tt, schematic). The auto-zero and the chopped readings remove it, so it costs
  conversion range only.
- The trims act on the I-to-Q mode only. The I-to-IB and Q-to-QB errors are set by matching
  alone and are reported per sample.
- The trims run only in the start-up sequence and then hold their codes, so the spacing after
  trim holds only at the temperature and supply of the last start-up (section 11).
- A spacing sample costs 12.6 to 20.0 CPU-minutes in the CI run against the 10 the plan
  allows: the chopped self-test and the pre-skew I-to-Q pair take 139 logic cycles even with
  a bit decided every cycle, two thirds of them waiting for the averages after a kick at each
  source change, and the detector takes about 60 % of a sample's CPU. The idle detector makes
  the in-lock transistor run about 1.5 times as costly a time step, against 1.3.
- At the crossings, the bias cell's K=4 device leaves saturation at 1.71 V with low res/cap
  or at ff and 125 C, so the oscillator's supply change reaches 0.45 % and 0.159 % against
  0.15 %, and the fixed-band drift with ff devices and high res/cap is 5.15 % against 4.5 %.
- The logic's power in the flow's report is vectorless and exceeds the plan's 0.3 mW budget,
  since the clock tree and the flip-flops' clock pins alone take about 0.9 mW at 50 MHz.
- The divider's clock gates slow ck and ckb: they rose in 92 ps at tt (20 to 80 %) against
  66 ps when the gates grew from 10.5 to 26.5 um a clock, and the 12 um sample PMOS (34.5 um
  a clock) slow them by a further 9 % (probe deck of the clock path at tt, extracted divider, 129 against 118 ps
  at its own threshold). The duty trim covers the duty shift, 0.4 point at code 16 at tt.
