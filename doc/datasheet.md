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
detector. The detector forms its sources from rising edges only, selects one ahead of a
shared output path with a 7-bit DAC at its last pole, and is read by a clocked comparator.

The logic `rtl/gazquad_ctrl.sv` runs on the reference. From reset it presets the loop,
searches the band by counting feedback edges, releases the loop, auto-zeroes the detector,
trims duty and skew by one-polarity binary searches that end with a neighbour comparison,
and declares lock on phase. On request it runs the self-test, three conversions solved for
the four spacing errors.

Every figure in this datasheet comes from the transistor schematics (the drawn divider is
not yet in the loop) in runs of `.ci/run` on clean clones, unless a line says it comes from
the model. Sections 4 and 8 and the detector line of section 7 come from the run of commit
84ae582 (the widened detector gates), whose loop bench stopped at ss. The loop rows at ss
come from `signoff sim signoff/gazquad.toml loop --corner ss` of commit 47d6281, with the
narrower detector. The other sections come from the run of commit 3bc2949, whose blocks
and oscillator figures the later runs repeat.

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
| dac0 to dac6 | in | detector DAC, code 64 adds nothing |
| compare_clock | in | comparator clock, decision on the rising edge |
| i, q, ib, qb | out | sampling clocks, rising edges at 0, 90, 180 and 270 degrees |
| fb | out | feedback divider output |
| early, late | out | feedback more than about 2 ns late, or early |
| compare_out | out | comparator decision, high when avgp is above avgn |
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

The registers are 8 bits wide. Bits not listed read 0.

| Address | Name | Bits | Reset | Access and meaning |
|---|---|---|---|---|
| 0x0 | control | ratio[1:0], auto_relock[2], selftest_start[3] | 0x02 | ratio 0, 1, 2 for N = 16, 18, 20 (3 is ignored); a change restarts the sequence. selftest_start runs the self-test when locked |
| 0x1 | band | band[3:0] | 0x08 | result of the band search, writable as an override outside the search |
| 0x2 | duty | duty[4:0] | 0x10 | result of the duty search; a write overrides it |
| 0x3 | skew | skew[4:0] | 0x10 | result of the skew search; a write overrides it |
| 0x4 | status | locked[0], lost_lock[1], ref_lost[2], cal_fail[4:3] | 0x00 | lost_lock and ref_lost are sticky and cleared by writing 1. cal_fail[0]: no band reaches the target; cal_fail[1]: a trim code saturated |
| 0x5 | selftest error | error[7:0] | 0x00 | signed, 0.25 deg a code, the largest of the four spacing errors |
| 0x6 | selftest flags | valid[0], saturated[1], busy[2] | 0x00 | read only |
| 0x7 | state | state[2:0] | 0x00 | reset, preset, band, acquire, trim, lock, hold |

A missed reference edge in preset, band search or the trims restarts the sequence. While
the reference is missing the PFD and pump are disabled and vctrl holds on C1; when the
reference has toggled again for 8 cycles the sequence restarts from preset, whatever
auto_relock says. With auto_relock set, a loss of lock also restarts the sequence.

## 4. Sign-off rows

The table gives each row of the specification at its worst corner in the CI run, over tt
(1.80 V, 27 C), ss (1.71 V, 125 C, res/cap high) and ff (1.89 V, -40 C, res/cap low). The
oscillator rows also run each corner at -40, 27 and 125 C, and the spacing rows take 6
mismatch samples at each corner. Rows that miss stand in `signoff/pending` with their reason.

| Row | Limit | Worst | At | Bench | Source |
|---|---|---|---|---|---|
| band_low_end | at most 800 MHz | 718.0 MHz | ff, 125 C | osc | schematic |
| band_high_end | at least 1000 MHz | 1084.1 MHz | ss, 125 C | osc | schematic |
| band_overlap | at least 20 MHz | 101.7 MHz | ss, 125 C | osc | schematic |
| supply_sensitivity | at most 0.15 % | 0.065 % | ss | osc | schematic |
| spacing_trimmed | at most 2 deg | 2.47 deg, missed (1 of 18 samples over) | ss, sample 1 | spacing | schematic |
| spacing_untrimmed (stretch) | reported | 8.12 deg | ss, sample 2 | spacing | schematic |
| selftest_reading | at most 1 deg | 4.92 deg, missed (3 of 18 samples over) | ss, sample 5 | spacing | schematic |
| reference_spur | at most -35 dBc | -75.7 dBc | ss | blocks | schematic |
| jitter | at most 12 ps | 9.81 ps | ss | blocks | model estimate |
| jitter_stretch | at most 10 ps | 9.81 ps | ss | blocks | model estimate |
| lock_time | at most 30 us | 18.6 us | ff | blocks | model with the logic |
| phase_margin | at least 55 deg | 60.2 deg | ss | blocks | model, measured block figures |
| loop_bandwidth | 1.6 to 2.4 MHz | 1.81 MHz | tt | blocks | model, measured block figures |
| lock_typical | at most 50 ps | 7.9 ps | tt | loop | settling run |
| lock_corners | at most 50 ps | 12.3 ps | ss | loop | settling run (ss from the narrower detector's run) |
| power | at most 14 mW | 5.31 mW | tt | loop | transistor run in lock |
| model_agreement | at most 20 % | 16.4 % | ss | loop | model against the transistor run (ss from the narrower detector's run) |
| logic_bench | 0 failures | 0 | | logic | RTL in Icarus with the model |
| logic_reset | 0 unknown bits | 0 | | logic | RTL in Icarus |
| flow rows | | not built | | | |
| band_temperature_drift (project) | at most 4.5 % | 3.57 % | ss, 125 C | osc | schematic |
| vi_bandwidth (project) | at least 20 MHz | 25.4 MHz | ss, 125 C | osc | schematic |

The lock figure is the settled error of the specification's two runs: a settling run with
behavioural oscillator and dividers fitted at that corner (trend 0.035, 0.109 and 0.020 ps
a cycle over the last 20 cycles at tt, ss and ff, one feedback edge in every cycle), and
ten reference cycles on transistors from a 1 ns reference step, which show the right
count and a correction of the right sign at every corner. Model agreement is taken on that
transistor run: 9.8 % at tt, 16.4 % at ss and 9.2 % at ff.

The reference spur is the first sideband at the output from the 50 MHz part of the control
ripple in lock, with fb held at the measured static offset, so it is the pump's own
contribution, and the measured oscillator gain at the lock point.

## 5. Loop parameters

The loop gain is taken from the block testbenches of each corner in the blocks bench of
the CI run. The crossover and phase margin come from the model with the V-to-I pole and its
delay, the vctrl load and the sampling at the reference edges.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Pump current, ratio 0 / 1 / 2 (uA) | 70.0 / 78.8 / 87.5 | 70.9 / 79.7 / 88.5 | 70.3 / 79.1 / 87.8 |
| R1 (kOhm) | 11.49 | 13.76 | 9.60 |
| C1, C2 (pF) | 43.1, 0.61 | 48.3, 0.69 | 38.1, 0.54 |
| Oscillator gain at the 1 GHz lock point (MHz/V) | 222 | 155 | 304 |
| V-to-I pole at N = 20 (MHz), delay beyond it (ns) | 33.1, 10.5 | 22.7, 15.3 | 46.1, 7.2 |
| Crossover, N = 16 / 18 / 20 (MHz) | 2.01 / 1.87 / 1.81 | 1.82 / 1.69 / 1.52 | 2.29 / 2.13 / 1.99 |
| Phase margin, N = 16 / 18 / 20 (deg) | 65.6 / 66.0 / 65.4 | 60.2 / 60.9 / 62.8 | 66.7 / 66.9 / 67.1 |
| Lock time from reset, worst N (us) | 16.9 | 16.9 | 18.6 |

The loop bandwidth row binds at tt only. At ss the crossover at N = 20 is 1.52 MHz, which
phase margin holds.

## 6. Jitter

Integrated jitter from 10 kHz to 25 MHz at the output is a model estimate: the ring's
impulse sensitivity from charge kicks in one transient, the noise of every current-setting
device from `.noise` at the cycle's bias points, and the closed-loop transfer of the same
run. The worst N is 16 at every corner.

| Source (ps rms at N = 16) | tt | ss | ff |
|---|---|---|---|
| V-to-I converter | 6.66 | 8.87 | 6.48 |
| ring switching devices | 1.27 | 2.55 | 0.63 |
| band reference through the gate filter | 1.85 | 2.13 | 1.69 |
| pump | 1.84 | 1.95 | 1.78 |
| mirror, cascode | 1.51, 0.50 | 1.12, 0.58 | 1.46, 0.41 |
| bias, loop filter | 0.95, 0.72 | 0.75, 0.79 | 0.84, 0.71 |
| total, N = 16 / 18 / 20 | 7.53 / 6.61 / 6.08 | 9.81 / 8.80 / 7.58 | 7.20 / 6.28 / 5.60 |

The plot gives the phase noise at ss by source (blocks bench of the CI run, `make noise`
redraws it).

![Phase noise by source at ss](phase_noise.png)

## 7. Block figures

The table gives the block testbenches' figures at each corner (blocks bench of the CI run).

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
| Duty step per code (%), duty at code 16 (%) | 0.50, 49.9 | 0.69, 52.6 | 0.35, 49.1 |
| Skew step per code (deg) | 0.55 | 0.40 | 0.49 |
| Buffer rising delay (ps), rising mismatch 1 sigma (ps) | 104, 0.68 | 129, 0.88 | 81, 0.49 |
| Feedback divider delay (ps) | 326 | 426 | 261 |
| Detector gain against 2*a*vdd/360, settling to 0.1 deg (ns), ripple (deg) | 1.10, 53, 0.07 | 1.13, 62, 0.04 | 1.11, 46, 0.14 |
| Comparator resolution, kickback (mV) | 0.30, 1.9 | 0.30, 1.6 | 0.30, 3.0 |

The buffer mismatch is an estimate from 40 copies with the kit's mismatch models at one
fixed seed.

## 8. Spacing, trims and self-test

The spacing bench runs duty_trim, quad_divider, buffers, feedback divider, detector and
comparator on transistors with the trim and self-test logic in d_cosim, from a 1 GHz clock
that carries the ring's measured duty. The table gives every sample of the CI run. The two
trims act on the I-to-Q mode only, so the I-to-IB and Q-to-QB errors are set by matching
alone, and the self-test reports them without a code to correct them.

| Corner, sample | Before trim (deg) | After trim (deg) | Self-test against edges (deg) | I-to-IB (deg) | Q-to-QB (deg) |
|---|---|---|---|---|---|
| tt 1 | 4.19 | 1.86 | 0.14 | 1.49 | 0.54 |
| tt 2 | 3.91 | 0.59 | 0.16 | 0.19 | 0.52 |
| tt 3 | 1.46 | 0.84 | 0.34 | 0.27 | 0.15 |
| tt 4 | 5.31 | 0.95 | 0.45 | 0.61 | 0.26 |
| tt 5 | 1.35 | 1.61 | 0.64 | 1.48 | 0.70 |
| tt 6 | 3.46 | 1.41 | 0.16 | 1.07 | 0.82 |
| ss 1 | 2.42 | 2.47 | 0.78 | 2.82 | 0.89 |
| ss 2 | 8.12 | 0.58 | 0.08 | 0.42 | 0.07 |
| ss 3 | 3.68 | 1.55 | 0.05 | 0.19 | 0.36 |
| ss 4 | 2.41 | 0.41 | 0.09 | 0.47 | 0.10 |
| ss 5 | 4.59 | 1.92 | 4.92 | 2.27 | 1.03 |
| ss 6 | 2.05 | 1.18 | 0.07 | 0.99 | 0.36 |
| ff 1 | 5.93 | 1.04 | 2.79 | 1.06 | 0.60 |
| ff 2 | 0.64 | 0.37 | 0.38 | 0.10 | 0.45 |
| ff 3 | 4.29 | 1.23 | 1.98 | 0.28 | 0.26 |
| ff 4 | 6.40 | 0.59 | 0.34 | 0.44 | 0.15 |
| ff 5 | 3.79 | 0.97 | 0.03 | 1.12 | 0.52 |
| ff 6 | 5.90 | 1.09 | 0.16 | 0.82 | 0.88 |

The trims move the spacings in the right direction at every corner. The table gives the
I-to-Q spacing with one trim at code 0, 16 or 31 and the other at 16 (trim deck of the
blocks bench in the CI run, 1 GHz kit-driver clock).

| Codes | tt | ss | ff |
|---|---|---|---|
| duty 0 | 75.7 | 80.0 | 76.0 |
| duty 16, skew 16 | 89.4 | 92.4 | 86.4 |
| duty 31 | 102.6 | 103.6 | 95.9 |
| skew 0 | 80.0 | 85.2 | 78.5 |
| skew 31 | 98.4 | 99.4 | 94.1 |

## 9. Corner crossings

Every block testbench and the oscillator bench were run once outside CI at ss -40 C, ff
125 C 1.71 V, ss with low res/cap and ff with high res/cap. The figures and the commands
are on the crossings page (doc/crossings.md, generated by `python3 -m gazquad.crossings`).
Every bench ran and printed every figure. Three oscillator figures miss a row's limit there:
supply change 0.45 % (ss, res/cap low) and 0.159 % (ff, 125 C, 1.71 V) against 0.15 %, from
the bias cell's headroom, and fixed-band drift 5.15 % (ff, res/cap high) against 4.5 %. The
pump current spreads from 42 to 159 uA over the crossings, and the loop rows are not judged
there, since the blocks bench takes no res/cap option. These cases stand in
`signoff/pending`.

## 10. Tuning

The tuning curves at tt and 27 C come from the osc bench of the CI run (`make plots`
redraws them). The lock transient comes from the loop bench at tt of the same run: the
settling run with behavioural oscillator and dividers, and the transistor run started in
lock (`make loop` redraws it).

![Tuning curves](tuning_curves.png)

![Lock transient](lock_transient.png)
