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

The datasheet (`doc/datasheet.md`) gives every row of the specification at its worst
corner, the loop parameters, the jitter by source, the block figures, every spacing sample
and the corner crossings, from runs of `.ci/run` on clean clones (transistor schematics;
the drawn divider is not yet in the loop), each section naming its run. The last complete
run, of commit 84ae582, ended `SIGNOFF FAIL` because its loop bench stopped at ss on the
vctrl load deck's operating point, which commit 3a9e01e mends. Apart from that, every row is
met except spacing_trimmed (2.47 deg at ss against 2, 1 of 18 samples) and selftest_reading
(4.92 deg at ss against 1, 3 of 18 samples), and the flow rows are not built. Jitter (9.81 ps
at ss, a model estimate), phase margin (60.2 deg), lock time (18.6 us), settled lock error
(7.9 ps at tt, 9.7 ps at ff), power (5.31 mW) and model agreement (9.8 % at tt, 9.2 % at ff;
16.4 % at ss from a separate loop run) are met.

![Lock transient](doc/lock_transient.png)

## 3. Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45
with the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, Magic, Netgen, KLayout with
its Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and
Python 3.11 with venv. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
While rows or parts stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

The quadrature divider is the one drawn block. `make layout` builds its GDS into
`build/layout/` from `layout/quad_divider.py`, and every bench that uses the divider
simulates Magic's capacitance extraction of it.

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
from `benches/blocks/`, and `python3 -m gazquad.crossings` the corner crossings.

## 4. Benches

Every bench is a command that `signoff` runs once at each corner (osc also at -40, 27 and
125 C, spacing for each of 6 mismatch samples; logic once). The blocks and loop benches run
their independent decks side by side where cores stand idle, each deck one ngspice thread.
The times below come from the clean-clone run of commit 3a9e01e, with all benches sharing the
machine's 8 cores.

| Bench | What it runs | CPU a run (s) | Wall a run, largest (s) | minutes |
|---|---|---|---|---|
| osc | bias, vco_bias, ring and duty_trim loaded by the quad_divider: band ends, the 800, 900 and 1000 MHz points at +-1 % supply, drift to the other temperatures, V-to-I bandwidth | 169 to 253 | 257 | 30 |
| spacing | clock path, divider, buffers, feedback divider, detector and comparator with the trim logic in d_cosim | 539 to 829 | 918 | 60 |
| blocks | every block testbench, the tuning table, the trim deck, the model with the logic, the jitter estimate | 1043 to 1188 | 1088 | 60 |
| loop | the loop's block testbenches and tuning, the vctrl load, the settling run and ten transistor cycles in lock, the model on the same start | 866 to 1073 | 909 | 60 |
| logic | the cocotb cases on the model and the Icarus reset test | 64 | 71 | 10 |

That run took 53 minutes, of which 46 went to the specification rows and 6.5 to the three
faults. Every
bench's `minutes` is at least 2.5 times the largest wall time above.

## 5. Documents

The design notes (`doc/design_notes.md`) keep every design failure met with its cause and
fix. The review findings and the runs or tests that cover them are in
`doc/design_review.rst`. Everything not met or not built yet is listed in
`signoff/pending`, which CI prints.
