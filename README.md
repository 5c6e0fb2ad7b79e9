# gazquad

gazquad is a quadrature sampling-clock PLL on SKY130 for a 6-bit, 2 GS/s four-way
time-interleaved ADC. From a 50 MHz reference it delivers I, Q, IB and QB at 400, 450 or
500 MHz, and the ADC samples on all four rising edges. A banded three-stage current-fed
ring runs at 0.8 to 1.0 GHz and feeds a duty-cycle trim and a master-slave latch
divide-by-2 with trim loads. Four output buffers drive the ADC, and matched taps behind
them feed the feedback divider and the spacing detector, so that trim and self-test see
the edges that the ADC sees. Every analog block is a hand-written SPICE subcircuit on the
kit's 1.8 V devices.

## 1. Block diagram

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
   logic (not built yet)  ◄──────────────────────────────────────────── comparator
```

The top level is `circuits/gazquad.spice`. It instantiates the twelve leaf blocks of
`circuits/` and adds the estimated wire load of every net between them.

## 2. Results

The table gives each row of the specification at its worst corner, from the whole
`signoff run signoff/gazquad.toml` in CI on the transistor schematics (no layout is drawn
yet). Phase margin and bandwidth come from the linear loop model with the block figures
that the same run measured. The last two rows are the project's own.

| Row | Limit | Figure | Worst at | Bench | Source |
|---|---|---|---|---|---|
| band_low_end | at most 800 MHz | 699.2 MHz | ff, 125 C | osc | schematic |
| band_high_end | at least 1000 MHz | 1101.7 MHz | ss, 125 C | osc | schematic |
| band_overlap | at least 20 MHz | 98.1 MHz | ss, 125 C | osc | schematic |
| supply_sensitivity | at most 0.15 % | 0.072 % | ss | osc | schematic |
| reference_spur | at most -35 dBc | -78.6 dBc | ff | blocks | schematic |
| phase_margin | at least 55 deg | 57.5 deg | ss | blocks | model, measured block parameters |
| loop_bandwidth | 1.6 to 2.4 MHz | 1.85 MHz (N = 20) | tt | blocks | model, measured block parameters |
| lock_typical | at most 50 ps | 18.2 ps | tt | loop | schematic |
| lock_corners | at most 50 ps | 37.2 ps | ss | loop | schematic |
| power | at most 14 mW | 5.16 mW | tt | loop | schematic |
| spacing_trimmed, selftest_reading | 2 deg, 1 deg | open | | spacing (not built) | |
| jitter, lock_time, model_agreement | 12 ps, 30 us, 20 % | open | | model (not built) | |
| logic_bench, logic_reset, flow rows | | open | | logic and flow (not built) | |
| band_temperature_drift | at most 4.5 % | 6.17 % (missed) | ss | osc | schematic |
| vi_bandwidth | at least 20 MHz | 22.6 MHz | ss | osc | schematic |

The closed loop runs the whole transistor deck at N = 20: the reference enters through a
kit inverter from a source with 100 ps edges, every block is transistors with the trim
codes at mid-scale and the detector off, and the run starts from the preset band and vctrl
with the reference 1 ns ahead of the feedback. The lock transient at tt from that run is
below, and the tuning curves (band ends at tt, 27 C) come from the same run's osc bench.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

The datasheet (`doc/datasheet.md`) gives the block figures at every corner.

## 3. Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45
with the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11 with venv. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. While rows or parts stand in
`signoff/pending`, the run ends `SIGNOFF OPEN`.

On a fresh machine, the main job (the closed loop on transistors at the typical corner,
writing `doc/lock_transient.png`) is:

    make setup loop

The tests, then the whole sign-off run with the list of open items, are:

    make check

`make plots` reruns the oscillator bench at tt and redraws `doc/tuning_curves.png`.
`python3 -m gazquad.blockrun NAME --corner tt` runs one block's testbench from
`benches/blocks/`. `python3 benches/gazquad_bench.py loop --behavioural pfd,ring,...`
runs the closed loop with the named blocks from `benches/behavioural/`, which no sign-off
bench includes.

## 4. Benches

Every bench is a command that `signoff` runs once at each corner (osc also at -40, 27 and
125 C). The CPU times below are of the tt runs in that CI run, with the machine's 8
cores shared by all the benches of the run. The whole run took 25 minutes of wall time
and 108 minutes of CPU.

| Bench | Command | What it runs | CPU at tt |
|---|---|---|---|
| osc | `benches/osc.py` | bias, vco_bias, ring and duty_trim: band ends, the 800, 900 and 1000 MHz points at +-1 % supply, drift to the other temperature, V-to-I bandwidth | 90 s |
| blocks | `benches/gazquad_bench.py blocks` | every block testbench in `benches/blocks/`, the oscillator gain, the loop gain over N, the trim-code deck | 573 s |
| loop | `benches/gazquad_bench.py loop` | the oscillator gain, a 80 ns open-loop run, then 1.4 us of the whole transistor deck (about 980 transistors) | 1202 s CPU, 1058 s wall for the closed loop |

The block testbenches took, at tt: pfd 36 s, charge_pump 18 s, pump_lock 38 s,
loop_filter 0.3 s, bias 0.5 s, duty_trim 1.3 s, quad_divider 25 s, output_buffer 9 s,
feedback_divider 18 s, spacing_detector 74 s and comparator 7 s. One time step of the
closed loop costs about 15 ms (about 15 us per transistor), twice the 7 us that the plan
assumed. In 50 ns runs of the closed-loop deck made while designing (not part of CI),
the idle spacing detector accounted for about half of that cost.

## 5. Documents

The design notes (`doc/design_notes.md`) keep every design failure met with its cause and
fix. The review findings and the runs that cover them are in `doc/design_review.rst`.
Everything not met or not built yet is listed in `signoff/pending`, which CI prints.
