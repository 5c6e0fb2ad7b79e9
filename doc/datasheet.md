# gazquad datasheet

## 1. Description

gazquad is an integer-N charge-pump PLL on SKY130 that gives four sampling clocks, I, Q,
IB and QB, at 400, 450 or 500 MHz from a 50 MHz reference, for a 6-bit, 2 GS/s four-way
time-interleaved ADC. A three-state PFD drives a current-steering charge pump into a
second-order passive filter. The filter voltage sets the current of a banded three-stage
ring through an op-amp V-to-I converter and a cascoded mirror, so the ring runs from its
own rail and its frequency does not follow the supply. The ring output passes a
five-bit duty-cycle trim into a master-slave latch divide-by-2 whose outputs carry
five-bit switched loads for the I-to-Q skew. Four buffers drive the ADC and four matched
taps behind them drive the feedback divider (8, 9 or 10) and the spacing detector. The
detector forms its sources from rising edges only and is read by a clocked comparator.

Every figure in this datasheet comes from the transistor schematics (no layout is drawn
yet), simulated by ngspice through `signoff run signoff/gazquad.toml` in CI, unless a
line says it comes from the linear loop model. The logic that sequences band search,
trims and lock is not built yet, so codes are set by the testbenches.

## 2. Pins

The top level `circuits/gazquad.spice` has the pins below. Buses are separate pins, bit 0
first.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference, rising edge |
| bias_enable | in | enables the bias block |
| loop_enable | in | low holds the PFD reset and steers the pump current to its dump node |
| preset | in | high ties vctrl and the C1 node to vdd/2 |
| ratio0, ratio1 | in | feedback division 8, 9, 10 (N = 16, 18, 20) and pump current 71, 80, 89 uA |
| band0 to band3 | in | oscillator band, binary |
| duty0 to duty4 | in | duty-cycle trim, code 16 nominal |
| skew0 to skew4 | in | I-to-Q skew trim, code 16 nominal |
| select0 to select2 | in | detector source: 0 off, 1 zero, 2 CK duty, 3 I spacing, 4 Q spacing, 5 I-to-Q |
| dac0 to dac6 | in | detector DAC, code 64 adds nothing |
| compare_clock | in | comparator clock, decision on the rising edge |
| i, q, ib, qb | out | sampling clocks, rising edges at 0, 90, 180 and 270 degrees |
| fb | out | feedback divider output |
| early, late | out | feedback more than about 2 ns late, or early, sampled after ref or fb |
| compare_out | out | comparator decision, high when avgp is above avgn |
| vctrl | analog | loop filter node |
| vdd, vss | supply | 1.8 V +-5 % |

## 3. Sign-off rows

The rows of the specification that the current design measures are below. A row reads at
its worst corner over tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the
oscillator rows also run each corner at -40, 27 and 125 C.

| Row | Limit | Worst | At | Bench |
|---|---|---|---|---|
| band_low_end | at most 800 MHz | 699.2 MHz | ff, 125 C | osc |
| band_high_end | at least 1000 MHz | 1101.7 MHz | ss, 125 C | osc |
| band_overlap | at least 20 MHz | 98.1 MHz | ss, 125 C | osc |
| supply_sensitivity | at most 0.15 % | 0.072 % | ss | osc |
| reference_spur | at most -35 dBc | -78.6 dBc | ff | blocks |
| phase_margin | at least 55 deg | 57.5 deg | ss | blocks (linear loop model) |
| loop_bandwidth | 1.6 to 2.4 MHz | 1.85 MHz | tt | blocks (linear loop model) |
| lock_typical | at most 50 ps | 18.2 ps | tt | loop |
| lock_corners | at most 50 ps | 37.2 ps | ss | loop |
| power | at most 14 mW | 5.16 mW | tt | loop |
| band_temperature_drift (project) | at most 4.5 % | 6.17 %, missed | ss | osc |
| vi_bandwidth (project) | at least 20 MHz | 22.6 MHz | ss | osc |

The reference spur is the first sideband at the output from the 50 MHz component of the
control ripple in lock (pump_lock testbench) and the measured Kvco of the 1 GHz band,
with the index halved by the output divide-by-2.

The rows for spacing after trim, the self-test reading, jitter, lock time from reset, the
model's agreement, the logic and its flow are open. Each stands in `signoff/pending` with
its reason.

## 4. Loop parameters

The loop gain is taken from the block benches of each corner: the pump current at each
ratio, R1, C1 and C2 measured on the filter bench, the oscillator gain of the band that
serves each output frequency, and the V-to-I bandwidth as a pole. The crossover and phase
margin are the exact unity-gain point of the open loop of architecture section 3 (linear
loop model).

| Quantity | tt | ss | ff |
|---|---|---|---|
| Pump current, ratio 0 / 1 / 2 (uA) | 70.2 / 79.0 / 87.8 | 69.5 / 78.1 / 86.7 | 72.3 / 81.3 / 90.4 |
| R1 (kOhm) | 12.6 | 15.1 | 10.5 |
| C1, C2 (pF) | 28.7, 1.81 | 32.2, 2.03 | 25.4, 1.60 |
| Kvco at 800 / 900 / 1000 MHz (MHz/V) | 261 / 241 / 225 | 189 / 171 / 155 | 339 / 320 / 304 |
| V-to-I bandwidth at 1000 MHz (MHz) | 34.9 | 22.6 | 47.0 |
| Crossover, N = 16 / 18 / 20 (MHz) | 2.12 / 1.98 / 1.85 | 1.79 / 1.63 / 1.50 | 2.41 / 2.29 / 2.19 |
| Phase margin, N = 16 / 18 / 20 (deg) | 58.9 / 59.3 / 59.6 | 57.5 / 58.1 / 58.8 | 59.6 / 59.8 / 59.9 |

R1 was raised from the plan's 12 kOhm to 12.6 kOhm so that the crossover sits about the
2 MHz centre over N at tt with the measured oscillator gain and pump currents.

## 5. Block figures

The table gives the block benches' figures at each corner (bench `blocks`).

| Figure | tt | ss | ff |
|---|---|---|---|
| PFD up/down overlap at zero error (ps) | 240 | 315 | 189 |
| PFD output for a 1 ns offset (ps) | 1010 | 1014 | 1009 |
| PFD pulses with loop_enable low | 0 | 0 | 0 |
| early with fb 3 ns late, late with fb 3 ns early | 1, 1 | 1, 1 | 1, 1 |
| Pump up/down mismatch at 0.9 V, over the range (%) | 0.002, 0.10 | 0.08, 0.13 | 0.006, 0.11 |
| Net pump current with loop_enable low (nA) | 0.0003 | 0.067 | 0.0004 |
| Static phase offset in lock (ps) | -0.9 | -1.6 | -4.9 |
| vctrl ripple in lock, peak to peak (mV) | 2.0 | 2.6 | 1.9 |
| 50 MHz component of the ripple (mV) | 0.025 | 0.049 | 0.077 |
| vctrl drift over 10 cycles with loop_enable low (mV) | 0.012 | 0.074 | 0.001 |
| Preset settling of vctrl and the C1 node (us) | 0.46 | 0.69 | 0.29 |
| Bias unit current (uA), change for 1 % supply (%) | 10.08, 0.12 | 9.94, 0.10 | 10.43, 0.12 |
| Duty step per code (%), duty at code 16 (%) | 0.50, 49.8 | 0.69, 52.6 | 0.34, 49.0 |
| Skew step per code (deg) | 0.55 | 0.40 | 0.49 |
| Buffer rising delay (ps), mismatch between phases, 1 sigma (ps) | 104, 0.78 | 129, 0.99 | 81, 0.56 |
| Feedback divider delay (ps) | 293 | 386 | 228 |
| Detector settling to 0.1 deg (ns), gain (mV/deg) | 47.6, 8.8 | 43.8, 10.6 | 39.5, 10.4 |
| Comparator resolution, kickback through 100 kOhm (mV) | 0.30, 1.9 | 0.30, 1.6 | 0.30, 3.0 |

The buffer mismatch is an estimate from 40 copies with the kit's mismatch models at one
fixed seed.

## 6. Trims

The trims act in the right direction at every corner. The table gives the four rising-edge
spacings at tt with one trim at code 0, 16 or 31 and the other at 16 (bench `blocks`, trim
deck driven from a 1 GHz clock through kit inverters).

| Codes | I to Q | Q to IB | IB to QB | QB to I |
|---|---|---|---|---|
| duty 0, skew 16 | 76.5 | 103.6 | 76.4 | 103.5 |
| duty 16, skew 16 | 90.5 | 89.5 | 90.5 | 89.5 |
| duty 31, skew 16 | 103.9 | 76.1 | 103.9 | 76.1 |
| duty 16, skew 0 | 80.8 | 99.2 | 80.8 | 99.2 |
| duty 16, skew 31 | 99.7 | 80.3 | 99.7 | 80.3 |

At mid-scale the I-to-Q spacing is 94.2 deg at ss and 88.1 deg at ff, inside the range of
either trim. In the closed loop at tt with both codes at 16 the spacings were 90.2, 89.8,
90.2 and 89.8 deg (bench `loop`). The search that sets the codes belongs to the logic,
which is not built yet.
