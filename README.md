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
   logic (gazquad_ctrl)   ◄──────────────────────────────────────────── comparator
```

The analog top level is `circuits/gazquad.spice`. It instantiates the twelve leaf blocks
of `circuits/` and adds the estimated wire load of every net between them. The logic is
`rtl/gazquad_ctrl.sv` with its trim and self-test module `rtl/gazquad_trim.sv`.

## 2. Results

The datasheet (`doc/datasheet.md`) gives every row of the specification at every corner,
the loop parameters, the jitter by source, power by block, the block figures, every
spacing sample, the corner crossings, the drawn divider and the logic's implementation.
The table below is the sign-off run's own table of rows from `.ci/run` on a clean clone of
commit 717a77f, copied by `make datasheet`. Figures come from the transistor schematics with
the quadrature divider simulated from Magic's capacitance extraction of its layout, from the
model where a row says so, and from the flow's reports for the logic. signoff labels a row
"on the schematic" while any of its blocks is a schematic.

<!-- results: begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band over the control range (transistors) | at most 800 | 717.69 | MHz | ff temp=125 | 505.23 | 717.69 | met on the schematic |
| Highest frequency of the highest band over the control range (transistors) | at least 1000 | 1085.4 | MHz | ss temp=125 | 1085.4 | 1489.3 | met on the schematic |
| Smallest overlap of adjacent bands that reach into 0.8 to 1.0 GHz (transistors) | at least 20 | 101.6 | MHz | ss temp=125 | 101.6 | 246.74 | met on the schematic |
| Largest oscillator frequency change for a 1 % static supply change (transistors) | at most 0.15 | 0.06687 | % | ss | 0.029762 | 0.06687 | met on the schematic |
| Largest deviation of the four rising-edge spacings from 90 deg after trim (transistors) | at most 2 | 0.79671 | deg | tt sample 5 | 0.22167 | 0.79671 | met on the schematic |
| Largest deviation of the four rising-edge spacings from 90 deg before trim, reported (transistors) | no limit | 2.1387 | deg | tt sample 1 | 0.28662 | 11.038 | measured on the schematic (stretch) |
| Self-test reading of the largest spacing error against the edges, detector untrimmed (transistors) | at most 1 | 0.56272 | deg | ss sample 3 | 0.22269 | 0.56272 | met on the schematic |
| Reference spur at the output from the pump ripple in lock and the measured oscillator gain (transistors) | at most -35 | -75.71 | dBc | ss | -85.94 | -75.71 | met on the schematic |
| Integrated jitter at the output, 10 kHz to 25 MHz, worst N (model estimate) | at most 12 | 9.8207 | ps | ss | 9.8207 | 9.8207 | met on the schematic |
| Integrated jitter at the output, 10 kHz to 25 MHz, worst N, stretch (model estimate) | at most 10 | 9.8207 | ps | ss | 7.2127 | 9.8207 | met on the schematic (stretch) |
| Lock from reset including band search and spacing trim, worst N (model) | at most 30 | 19.15 | us | ff | 17.47 | 19.15 | met on the schematic |
| Loop phase margin, worst over N and the bands in use (model, measured block parameters) | at least 55 | 60.056 | deg | ss | 60.056 | 66.675 | met on the schematic |
| Open-loop unity-gain frequency over N of 16, 18 and 20 (model, measured block parameters) | at least 1.6, at most 2.4 | 1.7381 | MHz | tt | 1.7381 | 1.7381 | met on the schematic |
| Largest reference-to-feedback phase error over the last 20 reference cycles, N = 20 (transistors) | at most 50 | 10.284 | ps | tt | 10.284 | 10.284 | met on the schematic |
| Largest reference-to-feedback phase error over the last 20 reference cycles, N = 20 (transistors) | at most 50 | 10.284 | ps | tt | 9.9384 | 10.284 | met on the schematic |
| Supply power of the analog blocks in lock at 500 MHz (transistors) | at most 14 | 6.1717 | mW | tt | 6.1717 | 6.1717 | met on the schematic |
| Model against transistors on the control-voltage response to a reference phase step | at most 20 | 16.565 | % | ss | 8.8574 | 16.565 | met on the schematic |
| Failed checks of the logic's self-checking bench, including a calibration that cannot succeed | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner with 5 % derate (routed logic) | at least 0 | 0.2048 | ns | tt | 0.2048 | 0.2048 | met |
| Hold slack at the slow corner with 5 % derate (routed logic) | at least 0 | 0.2635 | ns | tt | 0.2635 | 0.2635 | met |
| Setup slack at the fast corner with 5 % derate (routed logic) | at least 0 | 1.8633 | ns | tt | 1.8633 | 1.8633 | met |
| Hold slack at the fast corner with 5 % derate (routed logic) | at least 0 | 0.0928 | ns | tt | 0.0928 | 0.0928 | met |
| Violations after detailed routing of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest frequency change at the 1 GHz point, band and vctrl held from this temperature, when the die moves to -40 or 125 C; vctrl absorbs about 4.5 % (transistors) | at most 4.5 | 3.5248 | % | ss temp=125 | 0.087782 | 3.5248 | met on the schematic |
| -3 dB bandwidth from vctrl to ring current at the 1 GHz point; 20 MHz costs under 6 deg at the 2 MHz crossover (transistors) | at least 20 | 25.18 | MHz | ss temp=125 | 25.18 | 48.364 | met on the schematic |
<!-- results: end -->

That run, of commit 717a77f on a clean clone, ended `SIGNOFF PASS` with every row met, all
three faults caught, and the divider's own configuration `SIGNOFF PASS`. It took 68.6 minutes
against 60 (rows 59.4, faults 7.3), so `ci_time` stays in `signoff/pending`: the divider's
12 um latch sample PMOS and wider trim loads, which the spacing limit needs at ss, -40 C,
1.71 V, made every bench that holds the divider about a fifth costlier. The self-test read
every spacing within 0.56 deg of the edges on all 18 samples, and the trimmed spacing was 0.22
to 0.80 deg (section 11 of the datasheet).

![Lock transient](doc/lock_transient.png)

## 3. Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45
with the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, Magic, Netgen, KLayout with
its Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and
Python 3.11 with venv. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
While rows or parts stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

The quadrature divider is the one drawn block. `make layout` builds its GDS into
`build/layout/` from `layout/quad_divider.py`. The two configurations simulate:

| Configuration | What it simulates |
|---|---|
| `signoff/gazquad.toml` | Magic's capacitance extraction of the divider (its `layout` key) in every bench that holds it (osc, blocks, loop, spacing), and the schematics of the other eleven blocks |
| `signoff/quad_divider.toml` | the divider alone: DRC, LVS and extraction of the layout, and the quad bench on the extraction with kit-driver clocks |

`signoff sim ... --schematic` runs a bench on the divider's schematic instead.

On a fresh machine, the main job (the closed loop at the typical corner, writing
`doc/lock_transient.png`) is:

    make setup loop

The loop deck does not start from reset. It starts from the band and vctrl that put the
oscillator at 1 GHz, solved and refined by the same run, with the trim codes at mid-scale
and the reference stepped 1 ns ahead, so only the phase step settles. The settled figure
comes from a settling run with behavioural oscillator and dividers fitted at that corner,
and the count and sign from ten reference cycles on transistors (`--whole` runs the whole
transistor deck instead, about 45 minutes). Lock from reset, with band search and trims,
is the model's lock_time with the logic.

The tests, then the whole sign-off run with the list of open items, are:

    make check

It runs `signoff/gazquad.toml` and, beside it, `signoff/quad_divider.toml` (DRC, LVS and
extraction of the drawn divider and its quad bench), and prints the divider's report after
the main one.

`make plots` redraws the tuning curves and `make noise` the phase noise at ss, both through
`signoff sim`. `make layout-picture` redraws the divider's layout plot, `make flow` runs the
logic through the stock OpenROAD flow into `build/flow`, and `make datasheet` writes the
datasheet's rows by corner from the last sign-off run. `python3 -m gazquad.blockrun NAME --corner tt` runs one block's testbench
from `benches/blocks/`, and `python3 -m gazquad.crossings` the corner crossings. `make spacing-cold`
runs the spacing bench at ss, -40 C, 1.71 V with its six samples. `python3 -m gazquad.bandcurves`
prints the band search's end-band margins from the recorded band curves, and given an osc run's
cell netlist it measures the curves again (about 108 CPU-minutes).

## 4. Benches

Every bench is a command that `signoff` runs once at each corner (osc also at -40, 27 and
125 C, spacing for each of 6 mismatch samples; logic and flow once). The blocks and loop benches run
their independent decks side by side where cores stand idle, each deck one ngspice thread.
The CPU times below come from the clean-clone run of 717a77f, with all benches sharing the
machine's 8 cores. A spacing sample's wall time is its own printed figure, and the other
walls run from each run's folder to its log.

| Bench | What it runs | CPU a run (s) | Wall a run, largest (s) | minutes |
|---|---|---|---|---|
| osc | bias, vco_bias, ring and duty_trim loaded by the extracted quad_divider: band ends, the 800, 900 and 1000 MHz points at +-1 % supply, drift to the other temperatures, V-to-I bandwidth | 102 to 180 | 242 | 30 |
| spacing | clock path, extracted divider, buffers, detector and comparator with the trim logic in d_cosim, on a 50 MHz reference | 911 to 958 at tt, 757 to 805 at ss, 1157 to 1198 at ff | 1230 | 150 |
| blocks | every block testbench (the detector's in seven parts), the tuning table, the trim deck, the model with the logic, the jitter estimate | 1252 to 1628 | 1432 | 100 |
| loop | the loop's block testbenches (as far as the model's figures) and tuning, the vctrl load, the settling run with resting stand-ins for the idle detector and comparator, ten transistor cycles in lock, the model on the same start | 729 to 949 | 861 | 75 |
| logic | the cocotb cases on the model and the Icarus reset test | 66 | 67 | 10 |
| flow | gazquad_ctrl through the stock OpenROAD flow, four threads | 853 | 385 | 40 |
| quad (`signoff/quad_divider.toml`) | the extracted divider over its skew-code search | about 150 a corner | 193 for its rows | 30 |

The rows took 26,600 CPU-s (443 CPU-minutes), against 23,000 in the clean-clone run of d927e38
with the earlier divider. The 18 spacing samples take 17,300 CPU-s of them, against the 10,800
that 10 CPU-minutes a sample would allow (`spacing` in `signoff/pending`), and the divider's
12 um sample PMOS added about a fifth to every bench that holds it. Every bench's `minutes` is at least 2.5 times the largest wall time above.

## 5. Documents

The design notes (`doc/design_notes.md`) keep every design failure met with its cause and
fix. The review findings and the runs or tests that cover them are in
`doc/design_review.rst`. Everything not met or not built yet is listed in
`signoff/pending`, which CI prints.
