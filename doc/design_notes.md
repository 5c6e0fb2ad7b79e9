# gazquad design notes

Each entry is a design failure met while building a block or closing the loop: what
failed, its cause and its fix. Entries marked open are not fixed yet and stand in
`signoff/pending` where they miss a row. Every figure here comes from the transistor
schematics (or, in section 8, the behavioural blocks where named), in the block's own
testbench run by `python3 -m gazquad.blockrun`, the osc bench, or the closed-loop deck of
`benches/gazquad_bench.py loop`, at the corner given. Jitter, phase margin, lock time and
model agreement come from the model fed by the block figures of the same run, and say so.
None comes from an extracted layout.

## 1. Oscillator core (bias, vco_bias, ring)

| What failed | Cause | Fix |
|---|---|---|
| Mirrors and sources short of headroom | Standard PMOS needs 1.0 to 1.3 V of Vsg at these currents, and lvt PMOS has a poor output resistance | Standard L = 2 um sources, diodes at vdd - 1.25 V, vctrl shifted down one Vgs and divided by 3 ahead of an lvt-input op-amp |
| Ring rail at 1.4 V at ss and -40 C | Standard ring PMOS thresholds | Ring PMOS lvt at its minimum length of 0.35 um (not 0.3 um), rail about 0.3 V lower |
| Output duty 33 to 45 %, spread 27 to 53 % over corners | Adjacent ring nodes cross near the top on one edge and near the bottom on the other | One buffered ring node compared with the average of all three, AC-coupled into self-biased cross-coupled inverters, 48 to 50 % |
| vctrl to ring-current bandwidth 8 to 9 MHz, about 11 deg at the crossover | The high-value vctrl divider made a low pole | MIM capacitors across the divider in its ratio and a 1:1 mirror, 35 MHz at tt and 23 MHz hot |
| Supply sensitivity 0.17 to 0.26 % at ff, 125 C, 1.71 V | Op-amp offset moved with vdd, and the band reference device ran out of headroom | Second stage sized to the first stage's load density, lvt band reference device, 0.098 % |
| Fixed-band drift of 10.8 % over temperature | The ring slows by about 0.1 %/K at constant current | Band reference voltage with a positive temperature coefficient, 3 to 6 % |
| Bias current followed the supply | Channel-length modulation of the long devices | Longer devices |
| Open: band 15 Kvco 147 MHz/V at ss against 150 designed, ss top end 1102 MHz against 1100 designed | Band current and ring gain fall together at ss and 125 C | None yet, both inside the bound rows |

## 2. Phase detector (pfd)

| What failed | Cause | Fix |
|---|---|---|
| Up/down overlap 541 ps at tt | Reset through a NAND, an inverter chain, an enable gate and a clear driver, with Q driving the output stage | Enable folded into one AOI21 reset gate and an isolation inverter on Q, 190 to 330 ps |
| 1 ns offset read as 1055 ps at ss, up and dn unequal | Reset delay depended on how long a state had been set | clear_b next to the output in every NAND stack, both stack orders in the AOI, larger isolation inverter, 1005 to 1014 ps |
| up/upb skew -13 to -16 ps | The pass gate in the up path was faster than the inverter it matches | Pass gate shrunk to 0.6/1.2 um, -5 to -9 ps |
| early/late delay 3.4 ns at ss and -40 C | xhigh poly temperature coefficient and late switching at slow and cold | One RC stage of high poly, thresholds 1.3 to 2.3 ns |

## 3. Charge pump and loop filter

| What failed | Cause | Fix |
|---|---|---|
| Up/down mismatch about 9 % | The kit's models are binned in W, so mirrors of unequal width were up to 15 % off | Every ratio built from repeated identical units |
| Steering gate open across part of the control range | PMOS threshold about 1.0 V | Low-threshold transmission gates |
| Static offset moved from -27 to -2 ps with tolerances | The default chgtol (10 fC) exceeds the charge of one cycle | chgtol = 1e-16 in the lock testbench |
| 124 nA into vctrl at ff, 125 C, -29 ps of offset | Preset transmission gates with the divider midpoint floating left the PMOS near zero Vgs | NMOS-only preset switches, divider midpoint held at vdd when off, 0.2 nA |
| Idle drift read as leakage | The filter was still settling (R1 against C1 and C2 in series) | Window starts 6 cycles after enable falls |
| Open: static mismatch 2.74 % at ff, 125 C, 1.71 V | With one side held on, the dump buffer cannot carry the whole current and the low-threshold gates leak | None yet; in lock the offset there is -9.7 ps |

## 4. Duty trim (duty_trim)

| What failed | Cause | Fix |
|---|---|---|
| 1.31 % per code, 2.6 times the wanted range | The input inverter's resistance added to the ramp resistor, poly and slicer capacitance to the ramp capacitor | Stronger input inverter, two ramp resistor units in parallel, a series unit at the ladder output, MIM cut from 32 to 11.5 fF |
| ck lost at ss with xhigh poly | Not found | Reverted to high poly |
| 0.23 % step at the mid-scale code change | Code inverter on-resistance was a few percent of a ladder leg | Code inverters widened to 2/5 um, 0.36 % |
| Open: step per code 0.34 % at ff, 0.50 % at tt, 0.69 % at ss, ck-ckb skew 12 ps at ss and -40 C | The step follows poly and MIM | None yet |

## 5. Quadrature divider (quad_divider)

| What failed | Cause | Fix |
|---|---|---|
| No division from the operating point | The matched loop leaves the symmetric state (i = ib, q = qb) invariant | Start-up NOR with a pull-down |
| I against IB moved by 0.3 to 2 deg | Unequal gate and drain loading from the tie-breaker, in one version a precharged node | Mirrored NOR stacks and dummy pull-downs on the opposite outputs, 0.002 deg |
| Still stuck at ff and -40 C | The keepers could not separate a pull-down on the same pair's complement in half a period | Pull down the other latch's output (qb for the i pair, ib for the q pair) |
| 2.5 deg per code, 270 ps delay | Switch parasitics of an NMOS switch and MOS capacitor load far above the 0.3 fF a step needs | Source/drain-switched PMOS varactors and a stronger latch PMOS |
| 0.45 deg offset at code 16 | Varactor charge bounced the control lines | Code drivers sized with the bit weight, the fixed unit on its own driver |
| 0.3 deg between I-Q and IB-QB in the testbench | ngspice's default trtol | trtol = 1 and spacings averaged over two periods |
| Open: 0.40 deg per code at ss and 125 C (range about +-6 deg), code-16 spacing 93.7 deg at ss and 87.9 deg at ff | The ck duty from duty_trim into this load | None yet |

## 6. Output buffer and feedback divider

| What failed | Cause | Fix |
|---|---|---|
| 1.9 ps rising-edge mismatch between phases at ss | The first-stage NMOS dominates | First-stage NMOS widened to 4 um |
| 1.58 ps and 83.6 ps slew at ss and -40 C | Partly each copy's own driver in the testbench | Resistive feed in the testbench, 9/20 um output stage |
| Divider operating point fell back to a slow transient start | TSPC qb nodes float | .ic on the qb nodes with the clock low |
| An illegal start state did not hold with uic | The supply step upset the floating nodes | Testbench without uic, clocks starting low |
| Ratio 9 read as 9.006 | About 10 ps of interpolation noise | Ratio taken as the mean of two periods |

## 7. Spacing detector and comparator

| What failed | Cause | Fix |
|---|---|---|
| Comparator hysteresis about 15 mV | The NAND latch on the StrongARM outputs loaded them by its own state | Inverters ahead of a NOR latch, resolution 0.3 mV |
| Kickback 14.9 mV | Preamplifier gate-drain capacitance | NMOS cascodes biased from a tap on the bias resistor, 1.7 mV |
| Zero offset 27 to 33 mV | A transmission gate tying the two sides skewed the n-side duty | Matched tristate from the same latch on the n side and a disabled dummy on the p side, 0.35 mV |
| Detector testbench started metastable | Latches between states, averaging nodes near vdd at the operating point | .ic at 0.45 vdd on the six averaging nodes |

## 8. Closing the loop

The loop was closed first on behavioural blocks (`benches/behavioural/`, never included
by a sign-off bench) and then on transistors. Because one closed-loop run on transistors
takes tens of minutes, the swap was made in two steps rather than block by block: every
block but the spacing detector on transistors (the detector as its behavioural idle load),
then the whole transistor set. Neither step broke lock.

| What failed | Cause | Fix |
|---|---|---|
| Behavioural loop stopped with "timestep too small" after 1 us | The ring integrated its phase into a node that grew to thousands of cycles, so reltol swamped the phase | Quadrature oscillator of two integrators with amplitude regulation |
| Behavioural phase integrator singular in the operating point | A current into a capacitor has no DC path | 1 TOhm across each integrator and an .ic on both states |
| Closed loop three times slower with the detector than without | The first-cut detector's off state left nodes floating (singular matrix in the operating point) and used voltage-dependent xhigh poly | Detector reworked: every node driven in the off state, high poly instead of xhigh poly. Open: the deck is still about twice as slow with the idle detector, and the extra Newton iterations appear once the comparator's inputs are driven |
| Trim-code deck lost its operating point (gmin and source stepping failed) | Five first-cut detectors with floating nodes | Detector reworked |
| Trim-code deck read 78.4 deg at mid-scale | One kit inverter drove all five duty_trim inputs, so its slow edges skewed the clock duty | Each setting has its own input driver, 90.5 deg |
| A 3 us closed-loop run took 35 minutes of wall time at tt | About 7 to 25 us of CPU per transistor and time step at 20 ps steps, over 1,100 transistors | A 60 ns open-loop run finds the first feedback edge, the reference then starts 1 ns ahead of it, and the closed loop runs 1.2 us |
| Crossover at N = 20 would sit near 1.8 MHz with the first-cut filter | Measured Kvco of the 1 GHz band at tt is about 225 MHz/V, not the 250 MHz/V of the plan | R1 raised from 12 to 12.6 kOhm, from the measured Kvco and pump currents |
| Closed loop at tt and ss missed lock (168 and 361 ps over the last 20 cycles) | The feedback divider's first period after start-up is short (12 ns at ss), so a reference aligned to the first feedback edge met the second one 7 ns late, and the PFD ran from t = 0 with no reference | The reference is aligned to the first steady feedback edge of the open-loop run, and loop_enable rises 3 ns ahead of the first reference edge, as the logic releases the loop; the run is 1.4 us |

## 9. Spacing detector rework

| What failed | Cause | Fix |
|---|---|---|
| Readings took 62 to 90 ns to settle to 0.1 deg, and the testbench failed at ss | The RC ladder loaded itself and the comparator added 110 fF at the last node | Impedance raised by 3.5 each section (4, 4 and 5 ns), the comparator's capacitance counted in the last pole, 40 to 48 ns |
| I tap 1.7 to 2.0 ps late against the others | Only the I tap carries the feedback divider's clock input | A matched dummy inverter load on the q, ib and qb inputs of the detector |
| Q spacing read -0.5 to -0.8 deg with Q on time | Short settling window and floating latch state | Latches cleared in the off state, -0.1 deg |
| Open: I spacing reads -0.27 deg at tt and about -1 deg at ss and -40 C, zero offset -2 to -2.9 mV | I/IB load balance not exact; the DAC at code 64 has one driver high in one ladder and seven in the other | None yet; auto-zero removes the offset |

## 10. Jitter estimate

These rows come from the jitter estimate of the blocks bench (model estimate from the ring's
impulse sensitivity and `.noise` of the oscillator, bias and pump schematics), run outside
signoff at the corner given with the pump, filter, PFD and loop figures of that corner's own
block benches.

| What failed | Cause | Fix |
|---|---|---|
| Open: jitter estimate 36.2 ps at ss (N = 20, blocks bench) and 28.3 ps at tt (N = 20), against 12 ps | The band current is 18 units mirrored from one reference unit, so the thermal noise of the band reference divider (xrz2a to xrz2c) and of the band op-amp loads reaches the ring rail 18 times over (34.5 ps at ss, 27.1 ps at tt) | None yet. A copy of vco_bias with 200 kOhm of xhigh poly in series with the band mirror gates and 8 pF of MIM from them to vdd gave 11.0 ps at ss with typed-in loop figures (band 2.3 ps, V-to-I 10.1 ps at N = 16). Its 4 us time constant is longer than PRESET, so the gate needs a bypass while the bias starts |
| `.noise` with the ring at its DC trip point held the rail at 1.34 V against 1.00 V while running (tt), with the cascode in triode | A stopped ring passes its current only as crowbar current at the trip point | A shunt from the rail to vss, set by bisection in the deck so the operating point meets the running average of a 40 ns transient; the shunt is left out of every noise class |
| ngspice wrote the total output noise only | Per-device vectors need `option noiseall` and the points-per-summary argument of `noise` | Both are given in the deck |
| Kick steps read 0.1 to 0.3 ps off with a straight-line edge fit | The oscillator is still settling from its forced start (about 0.04 % of frequency over 30 ns) | A common quadratic drift is fitted with each step; edge residuals about 10 fs |
| Kick phases bunched in threes | Kick spacing from the interpolated band table, 1.2 % off the running period | Spacing from the period measured in the noise deck's transient |

## 11. Logic (gazquad_ctrl)

These rows come from the logic bench (`benches/logic/run.py`), which runs the RTL in Icarus
under cocotb around the edge-by-edge model with its recorded tt figures.

| What failed | Cause | Fix |
|---|---|---|
| The watchdog flagged a missing reference 0.1 us after reset and restarted the sequence | The fb domain left reset before the reference counter had moved, so its first fb periods saw no reference edge | The watchdog is armed by the first reference edge that it sees |
| The running count settled at -1 after acquisition, one count from refusing lock, and the first correction took a whole period | The loop was released just after a rising edge of ref, so the PFD always saw fb first and pulled it back to the next reference edge | Enable and preset change on the falling edge of ref, so the PFD moves fb at most half a period and the count settles at 0 |
| The pump ran four fb periods after the reference stopped | Two synchroniser stages and the two-period rule for a missing reference | One sampling flop, whose input is steady for half a period around fb in lock, and a pump pause on the first fb period without a reference edge. The pump now runs two fb periods (about 0.12 V on C1 at tt) |
| The model stopped with "no divider threshold crossing" after a write that lowered N | The model's divider phase was already past its new threshold | The bench hands a new ratio to the model just after the next fb edge, where the divider loads its modulus |
| A band curve 0.5 % slow at the top rail did not slip in the model | The model's V-to-I states run past the rail that clamps vctrl, by about 1 % of frequency | The slip case sets the curve 2 % slow at the rail. Open: the model's rail |

## 12. Block testbenches, real loads and crossings

The rows below come from the block testbenches in `benches/blocks/` and the trim-code
deck `benches/trims.spice`, run with `python3 -m gazquad.blockrun` at the corner or
crossing named. Crossings move temperature and supply (ss at -40 C, ff at 125 C and
1.71 V) or the passives against the transistors (`--rescap low` with ss, `--rescap high`
with ff).

| What failed | Cause | Fix |
|---|---|---|
| Pump current 56, 63 and 70 uA at tt in place of 71, 80 and 89 uA | The bias unit grew to 5.5/5.5 um while the pump kept 2/2 um nbias copies, and the kit's binned models give the smaller device less current at equal W/L | Pump reference and the three amplifier tails rebuilt from exact copies of the unit (each tail two units in series): 70.0, 78.8 and 87.5 uA at tt |
| The bias testbench read 8.0 uA on nbias against 9.9 uA on pbias | Its meters and loads were still copies of the old units | Meters and loads made copies of the new units: 9.9 and 10.0 uA at tt |
| Bias start-up not measured at ss with res/cap low (testbench error) | Start-up there takes 1.81 us, past the 400 ns window | Window set to 2 us, the preset time. Open: start-up and a supply dependence of 1.8 % at that crossing, against 0.12 to 0.22 % elsewhere |
| Open: pump current 52.8 to 158.6 uA at N = 20 over the crossings (0.60 to 1.81 times tt) | The beta-multiplier current follows 1/(mobility R^2), and the pump copies it | None yet. Icp times R1 comes to 1.63 times tt at ss with res/cap low and 0.67 times at ff with res/cap high, near both ends of the 0.66 to 1.75 window of the phase-margin design. Kvco at the crossings is not measured |
| Open: up/down mismatch 2.3 % at 0.9 V and 3.4 % over the range at ff, 125 C, 1.71 V | Not analysed yet | None; the static offset there is -8.6 ps, inside the 20 ps budget |
| The spur testbench measured net charge a cycle, not the pump's ripple in lock | fb was held at 0 ps, 1 to 9 ps off the lock point | A second run moves fb by the measured static offset; the residual is 0.04 ps at tt and at most 1.0 ps at the crossings |
| Averages over a window that ends on the final time point read about 6 uV low in ngspice | ngspice's own end-of-run handling of `meas avg` | Both pump_lock runs go 5 ns past their last window; the known-answer test in `tests/test_spice.py` catches a return |
| Feedback divider delay 326 ps at tt against the 293 ps recorded | The PFD input was a kit inv_4 with 5 fF; the real PFD with 100 um of route loads it more | Every divider testbench output drives a real PFD input |
| Output buffer mismatch estimate moved between 0.55 and 0.83 ps at tt with no change to the buffer | Every device in the deck draws from one seeded stream, so adding the detector load changed the buffers' draws | None; the figure is a 40-copy estimate and moves by that much between draws |
| The trim-code deck cost 337 s of CPU at tt and was past the blocks bench's time limit at every corner in the review's run | 26 ns of simulated time, of which the first 6 ns already give settled spacings (the spacings at 6, 10 and 12 ns agree to 0.01 deg) | Deck moved to `benches/trims.spice` with 14.2 ns of run, 223 s of CPU at tt on the same circuits. With the top-level wire loads now in the deck, mid-scale reads 89.4 and 90.6 deg against 90.5 and 89.5 deg before |

## 13. Oscillator bench, band coverage and drift

The oscillator bench is the plain deck `benches/osc.spice`, which `benches/osc.py` runs through
`signoff sim signoff/gazquad.toml osc --corner C -j 1`. Drift attempts were screened with a
short sweep through the same deck (bands 7 and 9 at tt, 12 and 14 at ss, 4 and 6 at ff, vctrl
at vdd/2, -40, 27 and 125 C, largest change between two temperatures) from a scratch script
that the project does not keep.

| What failed | Cause | Fix |
|---|---|---|
| Bands 0 to 3 ending at 790 MHz and band 4 starting at 810 MHz passed all coverage rows | Overlap was taken only between adjacent bands that both reach 800 to 1000 MHz | Overlap taken wherever adjacent bands hand over inside the window, a gap as a negative overlap |
| Drift points ran at 85 C in place of 125 C | ngspice's compose reads "125 -40" as one difference | Temperatures passed in kelvin, every column positive |
| Fixed-band drift 6.2 % at ss, 5.3 % at ss -40 C, 4.9 % at tt 125 C | The band reference rose too little with temperature. ngspice also drops the kit's xhigh poly temperature coefficient (an expression resistor), so only high poly moves | Lower divider leg all high poly, M1 4.5/7 um, band resistor 16.3 um: 3.5 % worst (ss, 125 C) |
| nbias and pbias units of 4 and 16 um2 | Sized before the flicker rule | 5.5/5.5 and 11/2.75 um, xrs 26 um and xpm 72 um for 9.9 to 10.2 uA, vco_bias taps copies of the new unit |
| Open: at the crossings, supply sensitivity 0.157 % (ff, 125 C, 1.71 V) and 0.445 % (ss, res/cap low), V-to-I bandwidth 19.9 MHz (ff, 125 C, 1.71 V), drift 4.77 % (ff, res/cap high) | Not analysed yet | None yet |

The drift attempts gave these figures (worst of the two bands in the sweep, or the bench).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| start | committed circuit, sweep | 4.9 % | 6.2 % | 3.9 % |
| 1 | lower leg three quarters high poly, sweep | 3.7 % | 5.0 % | 2.8 % |
| 2 | lower leg all high poly (2 x 117.5 um), sweep | 2.8 % | 4.0 % | 2.2 % |
| 3a | and M1 4/14 um, band resistor 19.6 um, sweep | 1.3 % | 2.2 % | 1.4 % |
| 3a | the same with the new bias units, bench | 3.4 % | 2.0 % | 5.9 % (missed) |
| 3b | M1 4.5/7 um, band resistor 16.3 um, bench | 1.8 % | 3.5 % | 0.9 % |

The final bench figures at -40, 27 and 125 C are below.

| Corner | Drift % | Supply % | V-to-I MHz | fmin MHz | fmax MHz | Overlap MHz |
|---|---|---|---|---|---|---|
| tt | 1.34, 1.11, 1.75 | 0.038, 0.034, 0.047 | 36.6, 34.3, 26.4 | 562.9, 581.4, 605.4 | 1285.0, 1264.6, 1226.4 | 185.7, 163.0, 129.7 |
| ss | 3.05, 2.27, 3.52 | 0.053, 0.041, 0.065 | 29.7, 28.2, 23.0 | 498.0, 512.1, 526.4 | 1134.1, 1115.3, 1079.1 | 142.8, 128.1, 102.7 |
| ff | 0.94, 0.86, 0.26 | 0.037, 0.038, 0.047 | 44.8, 43.2, 31.7 | 646.9, 679.3, 714.7 | 1479.2, 1464.1, 1418.7 | 244.6, 213.0, 161.7 |

## 14. Trim logic and spacing bench

These rows come from the spacing bench (`benches/spacing.py`), run at tt through `signoff sim`
with two mismatch samples, and from 30 to 100 ns pieces of the same deck.

| What failed | Cause | Fix |
|---|---|---|
| The spacing deck took 157 time points a ns, twice the same deck without the logic | ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present | `set xtrtol=7` before the transient |
| Every run logs "time reversal in Icarus Shim VPI" just after a logic output changes | ngspice rejects a time point that the shim has already passed | The bench counts these lines and does not fail on them. The logic inputs move only on fb and compare_out edges |
| I to Q reads -1.78 deg at a 20 ps step, -2.14 at 10 ps, -2.18 at 5 ps and -2.81 at 40 ps (codes 16, tt, no mismatch) | Step error in the clock path | 20 ps kept for cost. The detector and the measurement see the same edges, so the error moves the untrimmed figure only |
| Self-test readings 1 to 2 deg off the edges while the searches trimmed to 0.4 and 1.3 deg | A DAC step settles with about 20 ns (the DAC drags the 1 pF second section through 40 kOhm), and conversion steps waited one cycle | Conversion steps of 8 codes or more wait 3 cycles and steps of 4 codes wait 2. Open: not yet rerun on transistors |
| Open: about 0.5 CPU-s a simulated ns, so about 24 CPU-minutes a sample against 10 | 590 transistors at 4.3 Newton iterations a time point, with the detector making up half of the devices | None yet |

## 15. Loop model and loop filter

| What failed | Cause | Fix |
|---|---|---|
| The linear model gave 59 deg at tt while the transistor loop overshot a 1 ns step by 222 ps (model 164 to 173 ps) | The V-to-I path lags by about 15.5 ns at tt: a 32 MHz pole and 10.8 ns beyond it, from its phase at 1 to 10 MHz and confirmed by a 30 mV vctrl step on the running oscillator (15.3 ns). The model counted the pole alone, 3 deg at 2 MHz against the 11.5 deg measured | Model counts the pole and delay, the local oscillator gain, the vco_bias input and vctrl wire (0.074 pF) and the sampling at the reference edges. The edge-by-edge model then overshoots by 210 ps (165 ps without the delay) and agrees with the transistor vctrl within 7.8 % |
| Phase margin 50.2 deg at tt (N = 16) once the V-to-I phase is counted | C1/C2 = 16 gives at most 62.7 deg from the filter | Filter redesigned: R1 11.5 kOhm, C1 24 units (43.1 pF), C2 0.60 pF. The linear model with the tt block figures gives 64 to 65 deg and 1.8 to 2.1 MHz; not yet confirmed by a blocks run |
| 180 + angle(G) read 346 deg for a loop with a negative margin | Wrapped angle | Phase summed term by term, a margin over 180 deg rejected |

## 16. Spacing detector rework

These rows come from the detector testbench (`python3 -m gazquad.blockrun spacing_detector`)
and short copies of the closed-loop deck at tt, on the transistor schematics.

| What failed | Cause | Fix |
|---|---|---|
| Set and reset pulses of 400 ps overlapped in the I-to-Q source | The pulse delay stage was too slow for 500 ps event spacing | Shorter delay stage and a wider latch |
| I-to-Q read 4 deg with the phases on time | A stacked NOR merging the pulses gave its second input 11 ps more delay | Ratioed NOR |
| A disabled select disturbed the select node | Its data still toggled and shared charge through the off devices | Enable devices placed at the output |
| Averaged readings off by about 2 ps | ngspice's default trtol at 20 ps steps | trtol = 1 with 10 ps steps in the testbench |
| Open: I-to-Q gain 1.14 times 2*a*vdd/360 | About 1.3 ps of edge memory in the leaf driver at 500 ps event spacing | None yet; a 3 times stronger driver gave 1.12 |
| Open: a DAC step settles in about 26 ns and a source change in about 61 ns at tt | The DAC drives the 1 pF second section through the 40 kOhm third section | None yet; gazquad_trim waits longer after large DAC steps |
| Open: the idle detector costs 1.61 times per loop time step (1.67 with `bypass=1`) against 1.3, from 60 ns copies of the in-lock deck at tt run side by side with and without it (17.97 against 11.15 ms a point) | The 228 detector transistors add 34 % to the deck's 670, and each costs about as much evaluated static as switching. Its poly resistors are not the cost: linear resistors in their place gave the same time | None yet. Fewer detector transistors (the spare pulse routes and the decode) is the way left |
| Open: the same ratio measured again with each copy alone on the machine (build/lead/f13v), and 1.51 with the widened detector gates of the second spacing attempt (side by side): 1.61 (61.5 against 40.2 s, 3658 against 3851 points), 1.61 with `bypass=1`, and 1.51 with KLU (that pair side by side) | Cutting the detector group by group shows no single group dominating: the decode and tap gates add little, the pulse routes about 6 s, the latch and selects 4 to 7 s, the averages 2 to 4 s and the DAC about 6 s. Load and factor time both grow by about 1.5 to 2 times | None yet: the ratio needs about half the detector's transistors gone |
| A detector testbench with KLU and `bypass=1` ran 27 % faster but moved the gain ratio from 1.142 to 1.191 and the settling from 60.7 to 70.5 ns | Bypass skips device updates that the averaged readings depend on | KLU alone is exact here (same figures to six digits, 11 % faster); bypass is kept out of the block testbenches |

## 17. Closed-loop bench

These rows come from the loop bench (`benches/gazquad_bench.py loop`) at tt and ss.

| What failed | Cause | Fix |
|---|---|---|
| A settled whole-deck run took 45 minutes at tt (7.9 ps settled, 2.4 us) | 130,734 steps at about 18.6 ms each | The specification's two runs: settling with behavioural oscillator and dividers, ten cycles on transistors in lock |
| XSPICE behavioural dividers gave no saving | Twice as many time steps | Dividers from B-sources with kit inverters on their outputs |
| Edges made by B-sources alone gave 14 ps rms jitter at 100 ps steps | The step size quantised the threshold crossing | Edges restored by two kit inverters |
| The settling run read -72 ps of offset at tt | The fitted divider's slow RC edge crossed the PFD's threshold away from vdd/2 | Two kit inverters restore the edge; the settled figure is then 68.9 ps, still over 50 ps |
| An `.ic` with a `{param}` value on a node the behavioural blocks lack stopped ngspice | ngspice evaluates it before it checks the node | The divider nodes start at a fixed 1.7 V |
| At ss the in-lock run overshoots (+81 to -98 ps), so its sign check failed | The check compared the last cycle with the first | See section 18 |

## 18. Lock figure and model agreement

These rows come from the loop bench (`signoff sim signoff/gazquad.toml loop`) at tt, ss and ff, on
the transistor schematics, with the settling run's oscillator and dividers behavioural where named.

| What failed | Cause | Fix |
|---|---|---|
| The settling run read 68.9 ps at tt where the whole transistor deck settled to 7.9 ps | Numerical: at 100 ps steps and the default trtol the edges at the phase detector were placed to tens of ps, so the error scattered from -70 to +7 ps a cycle while vctrl stayed within 1 mV | `.options trtol=1` in the settling cells: the scatter falls to about 2 ps (20 ps steps at the default trtol give the same at twice the cost) |
| The settling run still settled about -13 ps off at tt | The fitted divider's two kit inverters gave fb a 147 ps rise against 117 ps from the transistor divider, and the phase detector reads the edge rate as a static offset (the vctrl load was ruled out: -12.9 ps with it) | The behavioural divider ends in the transistor divider's own output driver (115 ps rise): -6.3 ps mean, 7.9 ps worst, as the whole deck |
| Open: the blocks bench's phase margin counts 0.09 pF on vctrl, not the lagging 0.4 pF (tt, ff) or plain 0.33 pF (ss) that the loop deck's AC run finds | The load fit lives in the loop bench | None yet; the lagging part is bootstrapped below about 30 MHz, so it moves the margin at 2 MHz little |
| The ss settling run had not settled at 2.4 us (trend 0.24 ps a cycle) | The loop is slower at ss and the tail after the 1 ns step takes about 40 cycles | Settling run stop 3.0 us at every corner |
| model_error_pct read 58.6 % at tt | The model started at exactly 1 GHz while the transistor ring ran 0.27 MHz fast, the in-lock step reached the PFD as 94 ps in place of 1 ns, and the model missed the lagging load of the V-to-I input | Model anchored to the open-loop frequency of the same run, the 1 ns step in the in-lock run, and the vctrl load fitted from an AC run of the loop deck (about 0.05 pF plus 0.4 pF lagging by 5 ns): 13.5 % at tt, 18.8 % at ff |
| model_error_pct 30.8 % at ss (third attempt) | The load deck held vctrl through 1 GOhm, and at 125 C the leakage on vctrl moved it from 0.816 to 0.598 V. The operating point then took ngspice's transient fallback, which left the V-to-I follower unbiased, so the fit read a plain 0.33 pF. In the in-lock run the input is bootstrapped at ss as at tt (0.052 pF plain and 0.305 pF lagging by 5.0 ns) | The load deck holds vctrl with 1 kH, exact at DC and open from 1 MHz: 0.051 pF plain and 0.40 pF lagging by 7.5 ns at ss, tt and ff unchanged. The load fit fails when the transient fallback was needed. 15.7 % at ss on the CI run's record |
| The pump delivered 12 to 25 % less charge a pulse than Icp times the width difference | While a switch is on, the pump's source or sink node rides on vctrl and leaves with its share when steered back to dump | The charge_pump testbench measures both nodes at 1 GHz (0.068 and 0.033 pF at ss) and the model adds them to vctrl while up or dn is on. Loop bench at ss (build/par/loop-ss): 16.4 %; on the CI run's records tt 10.2 % and ff 9.2 % |
| The loop bench at ss stopped in a clean-clone CI run: the vctrl load deck's operating point needed the transient fallback again | With the widened detector gates the operating point failed gmin and source stepping at ss (no single widened cell alone was the cause) | `.options rshunt=1e12` in the load deck: source stepping converges, and the load fit is the same to six digits at tt, ss and ff as with the narrower detector |
| Open: the dump node swings 148 mV under vctrl at each pulse and rings back to +115 mV before the next (ss) | The dump buffer slews, so a linear model left 47 mV rms of 64 mV | Not modelled; driven by the recorded dump waveform the model reads 5.2 % at ss |
| The in-lock run's I count read 11 edges in one reference cycle and voided the lock figure | The 1 ns step moved I across a reference edge | I counted between feedback edges |
| The reference driver's delay was taken as 40 ps where it is about 146 ps at tt | The edge search assumed it | None yet; the figures print the first error actually seen |

## 19. Band gate filter and jitter

These rows come from the blocks bench at ss and tt (jitter, margin and lock time from the model
with the block figures of the same run) and from `benches/jitter/settle.spice` run by hand.

| What failed | Cause | Fix |
|---|---|---|
| Jitter estimate 36.2 ps at ss against 12 ps | The band mirror gate carried the thermal noise of the band divider, the band op-amp loads and the diode into all 18 band units | 1 MOhm of xhigh poly from the diode to the mirror gates and 8 pF of MIM to vdd, a pole near 9 kHz: 11.0 ps at ss, the band term 2.2 ps |
| The filtered gate needed 155 ns to settle even with a bypass, so a band step was still 0.5 % off after 0.4 us | 18 pF of gate and filter against a one-unit reference diode | Reference branch at four units; bypass an lvt NMOS across the resistor while preset is high: 0.0004 % off at 0.4 us at ss |
| Releasing preset caught 0.8 % of frequency error on the filter at ss, decaying over 20 us | The logic steps the band 10 ns before preset falls | The bypass gate follows preset through 1 MOhm and 0.5 pF, so it stays on about 0.3 us longer: residual 0.04 % |
| Jitter 11.0 ps left 8 % of margin, and the V-to-I converter's op-amp loads gave most of it | Channel noise of the first-stage loads | Second tail unit, loads 16/4 at the same density, Miller cap 0.55 pF: 9.81 ps at ss (V-to-I 8.9 ps), 7.53 ps at tt |
| Open: 2.0 us after bias_enable the ring current is 1.0 % low at ss (0.12 % high at tt), against 0.1 % by the end of PRESET | pbias itself is 6 mV from its final value at ss, and the band reference and the V-to-I shift follow it | None yet; the bias cell needs a faster tail. The first band count then starts about 0.4 % low at ss, a quarter of a count in 64 |
| Open: the jitter estimate's rail check, the ring's charge response on its rail against 2 pi times its static frequency per current, reads 13.7 % at ss against under 0.3 % at tt and ff (blocks bench of the run of 4a3d269 and of 3a9e01e) | Not diagnosed | None yet |

## 20. Spacing bench

These rows come from the spacing bench (`signoff sim signoff/gazquad.toml spacing --samples 6`) at
tt, ss and ff, and from short probe decks of the same circuit at tt.

| What failed | Cause | Fix |
|---|---|---|
| A sample cost about 24 CPU-minutes | 2.92 us of transient at 0.5 CPU-s a ns | KLU and `bypass=1` (25 % and 15 to 25 %), the run ends when the self-test is valid, and the comparator is strobed on the falling fb edge so a wait of N cycles leaves N - 0.5 to settle: about 2.0 us and 9.3 to 12.9 CPU-minutes a sample |
| A run ended before the self-test was valid | Fixed stop time | `stop when` on a `finished` output of the logic wrapper; 2.6 us is only a limit, past which the bench fails |
| The detector read I-to-Q 0.65 deg away from a fine-step reference | trtol 7 misplaced the leaf and latch edges | xtrtol 5: 0.22 deg from the reference for 10 % more iterations |
| The self-test read 0.3 to 2.2 deg off the edges | DAC steps waited one cycle against a 10 ns settling constant | Waits from the measured settling: start 5 cycles, source 4, duty 2, skew 3, DAC 2 |
| After trim, 3 of 6 samples over 2 deg at tt and ss; self-test reading off the edges by up to 6.3 deg (first attempt) | After mismatch the detector read its I spacing, Q spacing and I-to-Q sources up to 1.7, 2.3 and 4.9 deg off the edges, against 0.2 deg budgeted outside the auto-zero. Probe decks of each sample with fixed codes, one device group at a time set back to its matched threshold, found on sample 3 (tt) set merge 1.54, latch 1.11, n-leaf select 0.68, n-leaf inverters 0.48, Q edge gate 0.46 and reset merge 0.28 deg of the I-to-Q offset; the worst device is the IB set route's merge input (+67.5 mV against a 20.4 mV sigma at W = 1). The kit's nfet threshold spread grows faster than 1/sqrt(W*L) at small W (20 mV at W = 1, 44 mV at 0.5, 55 mV at 0.42) | Every timed device of the edge gates, pulses, merges, latch, leaf selects and leaf inverters made wider, with no device added (second attempt): both rows met at tt, spacing_trimmed met at ff, and the I-to-Q offset spread about halved (rms 1.99 to 0.90 deg at tt, 2.44 to 1.08 at ss, 1.61 to 0.82 at ff) |
| spacing_trimmed 2.47 deg at ss sample 1 (0.41 to 2.47 at ss, second attempt) | That sample's I-to-IB pair was 2.82 deg off 180, which no code acts on and which alone leaves 1.86 deg after a perfect trim, and the detector read I-to-Q 0.99 deg low | The divider's timed devices widened (section 23): 0.93 deg on that pair. With the detector of the next row, spacing_trimmed is met at every corner (third attempt: 0.23 to 0.81 deg at tt, 0.45 to 1.76 at ss, 0.25 to 0.70 at ff) |
| selftest_reading 4.92 deg at ss sample 5, 2.79 and 1.98 deg at ff samples 1 and 3 (second attempt) | The three readings shared an offset of 0.7 to 1 deg, and QB to I is solved as minus half their sum, so it moved 1.5 times as much. The zero source fed q to both leaves, so the latch halves, the merges' common part and the n-leaf select were never auto-zeroed | Zero made a latch toggled by every rising ck edge (set while q is low, reset while q is high), read with q on the p leaf and qb on the n leaf as every other source, so the auto-zero covers the latch, merges, leaves, RC and comparator at one set and one reset a period (third attempt). I and Q spacing lose the shared term: rms reading error at ss 0.90 to 0.29 deg (I) and 0.71 to 0.33 deg (Q) |
| The first cut of the toggled zero read -0.37 deg at ss nominal, and the n leaf ran 4.8 ps behind the p leaf | The n-leaf select's enables came from run, whose latch devices couple every latch edge into it, and the two zero-route enables loaded q and qb unequally | The n-leaf enables have their own inverters with 100 fF each, and both zero routes are enabled by a NAND2 of the same kind, reading the leaf inputs, so q and qb carry equal loads |
| Wider leaf selects made the I-to-Q offset worse (up to -2.46 deg at ss sample 3) | The same coupling from run, stronger with wider selects | Not taken; the selects stay at W = 2 and 4 um |
| 20 fF on the zero-route enables gave zero readings of -2.1 to +2.3 deg under mismatch | A minimum NAND2 into 28 fF had not settled by the next ck edge, so the route's delay followed the NAND's mismatch | The caps removed; the enables read leaf_p and leaf_n, which settle after the latch |
| The QB edge gate alone put 0.5 deg on Q spacing at ss sample 5 | The gate node falls slowly behind two pulse cells and the delay inverter, so its stack's threshold sets the delay | Edge gate devices from W = 2 to 4 um on all six taps, so the tap loads stay equal |
| Open: selftest_reading 2.50 deg at ss (0.01 to 2.50, 3 of 6 over 1), 1.55 at tt and 1.52 at ff (third attempt) | I-to-Q sets and resets twice a period and zero once, so one set-reset pair of latch, merge and leaf mismatch stays in I-to-Q (rms 0.77 deg at ss). After trim two errors of opposite sign are often close in size, so a solve error of 0.3 to 0.9 deg swaps which one is reported and the signed comparison costs 1.3 to 2.5 deg | None after three attempts: wider timed devices (second), the toggled zero (third), and the first cells. A swapped I-to-Q source on the spare routes, with the logic averaging both polarities, is the step left |
| Open: a spacing sample costs 642 to 1202 CPU-s in the third attempt's runs against 600 | The detector grew from 228 to 262 transistors (about 11 % of a sample's cost, measured side by side), and the runs shared a loaded machine | None yet |
| Open: the detector testbench's DAC step reads 2.11 mV a code where 2.32 mV is settled | It averages 20 to 30 ns after the step, and the step settles with 10 ns | None yet |

## 21. Corner crossings

The crossings page (`python3 -m gazquad.crossings`, doc/crossings.md) runs every block testbench and
the osc bench at ss -40 C, ff 125 C 1.71 V, ss with low res/cap and ff with high res/cap. Every
bench ran and printed every figure. The misses are listed in `signoff/pending`.

| What failed | Cause | Fix |
|---|---|---|
| Oscillator supply change 0.45 % at ss with low res/cap, against 0.15 % | The bias cell's K=4 device leaves saturation at 18.1 uA and 1.71 V (VDS 0.200 V against VDSAT 0.243 V), so the bias current follows vdd (1.80 %) | None yet; the bias cell needs headroom for 18 uA at 1.71 V and 125 C |
| Oscillator supply change 0.159 % at ff, 125 C and 1.71 V | The same, milder | None yet |
| Fixed-band drift 5.15 % at ff with high res/cap, against 4.5 % | Not diagnosed | None yet |
| Pump current 42 to 159 uA over the crossings, mismatch 2.31 % at ff 125 C 1.71 V | The pump mirrors the bias unit, whose current follows R and mobility apart at the crossings | None yet; the loop rows are not judged at the crossings, since the blocks bench takes no res/cap option |

## 22. CI time

These rows come from `.ci/run` on clean clones of commits 3bc2949 and 84ae582, and from `signoff sim` runs of the blocks and loop benches at tt.

| What failed | Cause | Fix |
|---|---|---|
| The whole run took 66 minutes against 60 (rows 49, faults 16, 355 CPU-minutes) | `signoff` starts the runs in the order of the specification's rows, so the blocks and loop runs (15 to 22 minutes each) start after the 18 spacing samples (9 to 12 minutes each). The faults then rerun the blocks bench at tt alone | The decks of the blocks and loop runs side by side (next rows) |
| The blocks run at tt took 17 minutes in the faults and the loop runs 16 to 22 minutes at the end of the rows, with most cores idle | Each run's decks went one after another, though the block testbenches, the trims deck and the band table share nothing, nor do the transistor run in lock and the settling run | The blocks and loop runs start their independent decks side by side, at most four at once, each deck one ngspice thread in its own folder, with each deck's CPU counted to its own thread. Alone at tt: blocks 7.1 minutes, loop 8.8 |
| With the decks side by side at all times, a clean-clone CI run took 57 minutes (rows 50, faults 7) and the ff spacing samples took up to 23 minutes of wall time | While the blocks runs started their extra decks, 14 runs shared 8 cores, the spacing samples slowed and the loop runs, queued behind them, started later | A deck beyond the first starts only while the run queue shows an idle core (`/proc/loadavg`), so the extra decks use the cores left idle at the end of the rows and during the faults; the spacing bench's `minutes` raised to 60. The clean-clone run of 3a9e01e then took 53 minutes |
| Open: the clean-clone run of 4a3d269 took 74 minutes (specification rows 63, faults 11) | The resized divider and the third detector made every transistor deck dearer: spacing 735 to 1042 CPU-s a sample, blocks 1431 to 1633 and loop 1372 to 1752 CPU-s a run, against 539 to 829, 1043 to 1188 and 866 to 1073 in the run of 3a9e01e. The flow adds 720 CPU-s, and the blocks, loop and flow runs start only after the 18 spacing samples | None yet. About 480 CPU-minutes do not fit 60 minutes on 8 cores even when packed perfectly, so the decks themselves must get cheaper, the spacing sample first |
| Open: the clean-clone runs of f84a16e and f2c4ae8, with the extracted divider in every deck, took 57 and 65 minutes | The two runs hold the same decks but for the osc holds, yet the spacing samples, blocks and loop runs took 8 to 20 % more CPU in the second (spacing 577 to 1018 against 515 to 805 CPU-s a sample). The run sits at its limit within the spread of one machine's speed | None yet. The spacing sample's cost comes down by design in the self-test rework (DAC after the averaging RC), which is the largest share of the run |

The clean-clone run of 516a929, with the chopped self-test, took its rows 82 minutes: spacing
1049 to 1693 CPU-s a sample (twice the cycles of the earlier samples), blocks 1444 to 1901 and
loop 922 to 1181 CPU-s a run, the blocks and loop runs again starting after the 18 samples.
The clean-clone run of cd50f37 (section 28) took its rows 61 minutes and 27,800 CPU-s:
spacing 789 to 1352 CPU-s a sample (18,000 in all), osc 66 to 122, blocks 1308 to 1741 and
loop 984 to 1197 a run, the flow 307 s of wall time on four threads. The last ff samples,
started after 31 minutes, and the blocks and loop runs behind them set the end of the rows.
The landing run of 26551d7 took 97 minutes in all (faults 847 s), on a machine about a quarter
slower than the one of cd50f37. The clean-clone run of d927e38 (sections 29 to 31) took 59.9
minutes: rows 51 (23,000 CPU-s, spacing 648 to 1048 CPU-s a sample and 14,400 in all, osc 99
to 159, blocks 1188 to 1546 and loop 635 to 838 a run) and faults 8. That meets the 60 minutes
on this machine only, with no margin for a slower one.

## 23. Quadrature divider layout

These rows come from `layout/quad_divider.py` and `signoff run signoff/quad_divider.toml`, with
the quad bench (`signoff sim signoff/quad_divider.toml quad`) on the schematic and on Magic's
capacitance extraction of the layout, and from short probe decks on the extracted netlist.
Couplings come from `python3 -m gazquad.couplings build/extracted/quad_divider.spice`, which
compares each output with its partner neighbour by neighbour, the partner's neighbour taken as
the mirror net. It counts i_both_low and q_both_low with vss, because both sit at vss while the
divider runs and the gate of each kick mirrors the gate of its dummy (vss).

| What failed | Cause | Fix |
|---|---|---|
| DRC li.5 (148 KLayout and 592 Magic hits) | The local interconnect over a contact column stopped 0.065 um past the end contacts, against 0.08 um | The column's li1 runs 0.165 um past the first and last contact centres |
| The extracted divider lost the divided clock at 1 GHz (first layout, one channel, 168 by 22.6 um) | 58 to 68 fF of wire on each output, 19 fF of it between adjacent output tracks, and 44 to 50 fF on each clock | Loads wired in an upper channel, drivers moved out of the output span, narrow tracks: 31 fF an output and 19 fF a clock, still out of lock (next row) |
| The extracted divider was still out of lock at tt (142.2 by 24.8 um); only code 10 held the 2 ns period | With 31 fF on each output and 19 fF on each clock the latch could not finish a transition in half a clock period. The schematic held lock only up to about 20 fF added on each output and 15 fF on each clock at tt, and lost it at ss with that much | Sample devices from 3 and 1 um to 8 and 4 um, and a two-row floorplan (next rows) |
| The schematic divider's rising-edge mismatch between i and ib, and between q and qb, was 0.42 deg (1 sigma, 12 seeds at ss), 1.26 deg at 3 sigma, beside the 2.82 deg I-to-IB sample of the spacing bench | 1 um timed NMOS and 3 um PMOS at minimum length with slow edges at ss | Same resize: 0.20 and 0.25 deg (1 sigma, 24 seeds at ss, extracted) |
| The stronger latch halved the trim step (0.28 deg a code) | A stronger driver moves less for the same load | Varactor unit 0.5 by 0.36 um in place of 0.42 by 0.18 um: 0.50 deg a code, range -8.1 to +7.8 deg at tt |
| DRC met2.2 and difftap.3, and an LVS short between i and ib, on early two-row drawings | Notches between same-net via pads, start-up strips in adjacent columns, a link on a varactor column | Same-net pads bridged, the pull-downs split into two mirrored strips, the link moved one column in |
| i and ib, and q and qb, coupled unequally to the clocks (2.19 against 1.86 fF), 0.2 deg on I-to-IB at ss | i's track ran closer to ckb than ib's, and the met3 clock links passed q on one side and qb on the other | Load lines placed between the clock lines and the outputs, the two clock links side by side in the centre: couplings within 0.1 fF |
| Open: each output still carries 20.5 to 21.8 fF of wire (63.7 by 33.2 um) | Straps, the varactor gate bar and its link (about 4.3 fF) and the fringe of the larger devices | None needed for the rows: at ss the extracted divider holds lock with the wire doubled (0.215 deg) and loses it at three times |
| Open: ck and ckb rise in 92 ps at tt and 107 ps at ss (20 to 80 %) in place of 66 and 77 ps, and the duty at code 16 moves from 49.99 to 49.43 % | The clock gates grew from 10.5 to 26.5 um on each clock, and duty_trim's output drivers were not changed | None yet. The duty trim covers the shift, and doubling duty_trim's output drivers would restore the edges |
| The loop bench stopped at ss in the same run: the vctrl load deck's operating point needed the transient fallback | The same operating-point trouble with the resized divider's schematic, where 1 TOhm shunts had sufficed before | 10 GOhm shunts in the load deck (`rshunt=1e10`), 0.02 % of vctrl's admittance at 1 MHz: gmin stepping converges at ss |
| With the extracted divider in the gazquad benches, the whole-chip operating point failed gmin and source stepping in the vctrl load deck, the trims deck and some spacing samples; the transient fallback ran over 10 minutes in the load deck, and one ss spacing sample did not finish its self-test by 2.6 us | The divider has several DC states (section 25), and gmin stepping settled on a different one with each netlist and corner | A start state for the divider in every deck (section 25). The gazquad benches now simulate the extraction |
| The blocks bench stopped at ss in the clean-clone run of 4a3d269: the 1.2 GHz range check of the divider testbench found no rising i edge | From all outputs low at ss the resized divider never started: i and ib stayed near 0.3 V and qb swung only 0.84 to 1.57 V, because the 0.42 um start-up kick could not pull qb down against the 8 um sample stack | Kick, its dummy and the NOR pull-downs 1.5 um wide in the schematic and the layout (DRC and LVS pass): the divider starts and divides at 1.2 GHz at ss (probe deck of that testbench; 3 um gives the same edges) |
| The quad bench took 9 to 18 minutes a corner on a loaded machine | It ran all 32 skew codes, 12 ns each at 1 ps steps | The deck searches the code: each step compares a code with the next, since the worst spacing error is convex in the code, and the best is compared with both neighbours. 8 runs in place of 32 at tt, same code and figure (0.118 deg at 16) |
| The outputs of a pair were not mirror images. i lay beside load_i4 and ib beside load_i_fixed (q and qb alike), and the met3 links of i, ib, q and qb measured 13.38, 12.54, 20.94 and 20.10 um. i coupled 1.97 fF to load_i4 against 0.67 fF for ib, and qb 2.08 fF against 0.66 fF for q (couplings reader). The quad bench on the extracted layout gave I-to-IB 0.041 and 0.047 deg and Q-to-QB 0.087 and 0.120 deg at tt and ss | Each output had a different load line as its outer neighbour, and the output on the lower line landed its link two lines further from the other row than its partner | The fixed load line drawn on both sides of each pair and tied at both ends, with the sample line between the two outputs. The two links of a pair span the same lines, the shorter one running on past its landing. Every coupling is now within 0.1 fF of its partner's (couplings reader, largest 0.085 fF for i and ib and 0.098 fF for q and qb, both on vss with the NOR outputs). The quad bench on the extracted layout gives I-to-IB 0.005 and 0.019 deg and Q-to-QB 0.026 and 0.018 deg at ss and ff, against 0.047 and 0.029 deg and 0.120 and 0.077 deg before, and divider_spacing 0.035 and 0.165 deg against 0.149 and 0.233 deg. For tt see the open row below |
| With the pairs mirrored and q above the sample line as before, Q-to-QB stayed at 0.128 deg at ss (quad bench on the extracted layout) | qb was the lower output and carried the kick. Its P straps ran longer beside the NOR output's strap, and the kick's gate strap runs to line 2 where the dummy's stops at line 0. Together qb had 0.24 fF more than q on vss and the NOR outputs (couplings reader) | The output with the kick (ib, qb) placed above the sample line in both rows, so that the two effects oppose each other (0.10 fF, couplings reader) |
| Clock links moved out to the varactor ends of the latch coupled 0.59 fF more to i than to ib on ck (2.55 against 1.96 fF, couplings reader) | Each clock link ran 1.5 um beside an output link for 13 um, and nothing else on met3 lies between them | Clock links kept side by side in the centre, where both output tracks pass under them (ck 1.80 against 1.73 fF) |
| An LVS short of i to i_both_low and of qb to q_both_low when the NOR outputs moved onto the sample line | The NOR output's N strap and an output's P gate strap share a column, and the N strap then rose past the end of the P strap | NOR outputs kept on their line below the load lines |
| Reordering the NOR and kick devices so that each output had one strap column from the N row to the P row raised the wire on q and qb to 23.15 fF (couplings reader) | The NOR output's P strap then ran beside a full column of each output, and the two output columns faced each other across a column with no N strap | The former device order kept |
| The second fixed load line raised the wire to 21.3 to 22.7 fF an output (couplings reader) | Every P strap and link grew by one 0.42 um track pitch | The channel placed 0.17 um above the N gate pads and its top line 0.50 um under the P row (no via on that line lies under a P gate), DRC and LVS clean. i, ib, q and qb carry 20.83, 20.71, 22.06 and 21.93 fF against 21.00, 20.77, 21.89 and 22.06 fF before (couplings reader), and the cell is 63.7 by 32.8 um |
| The quad bench at tt gave no figure on this drawing, because code 16 was never compared with code 17 | The deck ranked codes by single edges at vdd/2, the reader by the mean over the window at each output's mid-swing. The deck's measure on the run's written edges gave 0.219 deg at code 15 and 0.247 deg at 16, where the reader gave 0.370 and 0.096 deg, so the search turned away from 16 | The deck ranks each code as the reader does, on two output periods at each output's own mid-swing. `signoff sim signoff/quad_divider.toml quad` then gives 0.096, 0.035 and 0.165 deg at tt, ss and ff (codes 16, 16 and 15), I-to-IB 0.010, 0.005 and 0.019 deg and Q-to-QB 0.021, 0.026 and 0.018 deg |


## 24. Logic through the stock flow

These rows come from `signoff sim signoff/gazquad.toml flow --corner tt`, which runs
`flow/run.sh` (the stock OpenROAD flow on sky130hd with the slow and fast Liberty corners) and
reads the flow's own reports.

| What failed | Cause | Fix |
|---|---|---|
| Setup at the slow corner on ref_clk, -8.71 ns after synthesis and -4.80 ns after the flow's repair | Both stages of the fb count synchroniser loaded on the falling edge of ref, which left half a period for the Gray decode, the count arithmetic and the band and lock decisions (about 18 ns at ss, 1.60 V) | The second stage loads on the rising edge. Every rising edge still sees the count sampled 1.5 periods before, so the sequence is the same cycle for cycle (logic bench 0 failures, 0 unknown bits) |
| Setup at the slow corner from compare_out, -3.17 ns, then -0.57 and -0.086 ns | The SDC gave compare_out a fixed 5 ns after the falling edge and ignored the strobe's own delay, 2.39 ns routed at the slow corner, 1.02 ns of it in the clock tree | The half period is split into 3.0 ns for the strobe, 1.0 ns for the comparator (about twice its 511 ps at ss in the blocks bench) and the rest for the logic: +0.126 ns |
| The flow's final-report hook failed on a variable | The flow sources the hook inside a procedure | `flow/corners.tcl` keeps its work inside its own procedure |
| Open: the flow reports 1.58 mW at the slow and 2.29 mW at the fast corner against 0.3 mW in the plan's power budget | The figure is vectorless. With no data switching the clock tree and the 229 flip-flop clock pins alone draw about 0.9 mW at 50 MHz | None yet. Clock gating of the trim and self-test registers in lock would cut it. The analog power row does not include the logic |

## 25. The drawn divider in every deck

These rows come from short operating-point decks of the loop deck's start and of the vctrl
load deck, on the schematic and on Magic's capacitance extraction of the divider at tt, ss and
ff (`tests/test_operating_point.py` keeps them), and from `signoff sim signoff/gazquad.toml`
runs of the osc, blocks, loop and spacing benches on the extraction.

| What failed | Cause | Fix |
|---|---|---|
| The operating point of the vctrl load deck without shunts took 413 s at ss on the extraction and ended on the transient fallback (vctrl 0.18 V against its 0.9 V hold), and at ff gmin stepping settled on i 0.69, ib 0.46, q 0.86 and qb 0.87 V | The divider has several DC states. With the ring at its DC point ck sits high and the Q latch holds through its keepers alone, whose balanced point is a DC solution as good as either stored state, and gmin stepping drifts towards it | Every transient deck that holds the divider sets i, ib, q and qb with `.ic` in the state that the clock level at the start gives: (0, vdd, vdd, 0) with ck high where the ring starts the clock (loop deck), (vdd, 0, vdd, 0) with ck low where a kit-driver source starts low (trims, spacing, the divider and duty trim testbenches, the quad bench). The loop deck's state is dropped for the settling run, whose behavioural divider drives its outputs from sources |
| A `.nodeset` on the same four outputs did not choose the state: at ff the extraction still settled on the mid-rail state and the schematic needed source stepping | A nodeset only guides the first Newton iterations, and gmin stepping starts again from its own path once they fail. `.ic` is not applied to the operating point of an AC analysis at all | The decks with an AC analysis (vctrl load, and osc for the V-to-I bandwidth) hold the outputs through 1 kH inductors, short at DC and 6 GOhm from 1 MHz up, as they already held vctrl. The load deck prints each hold's current, and a current over 1 uA fails the run, since the state held must be one of the divider's own (at most 20 nA at ss, 1 nA at tt) |
| With the high holds tied to vdd itself, the load deck at tt failed gmin and source stepping on the extraction, while the same holds on a source of their own converged by dynamic gmin stepping | Not found. The two forms are the same circuit, and only the matrix ordering differs | The high holds have their own source, in the load deck and in the osc deck, where the point loop alters it with vdd |
| The 10 GOhm shunts in the load deck hid the choice of state | See the first row | Removed. The runners fail any deck whose operating point needs the transient fallback |
| The divider testbench's 1.2 GHz range check at ss failed on the extraction: i and ib rose every 3.3 ns and swung only from 0.33 V, from all outputs low or from a legal state alike | The check drove each clock from one kit inv_2, which swung the extracted divider's clock, 20 fF of wire more than the schematic's, only to 1.37 V at 1.2 GHz. The schematic's clock rose in 176 ps from the same driver | Each clock from an inv_2 and an inv_4, the chains of the quad bench: the extracted divider divides at 1.2 GHz at ss from all outputs low, every output period within 0.5 % of 1.667 ns (probe of that testbench) |
| The trims deck's operating point needed the transient fallback at tt on the extraction | The feedback dividers' dynamic nodes had no start state, as the loop deck gives them | The same `.ic` as in the loop deck on each setting's feedback divider, and in the spacing deck. The trims deck then converges at ss and ff without gmin stepping (probe of that deck) |
| The osc bench at ff and 125 C failed in the clean-clone run of f84a16e: a 30 ns point ended in "timestep too small" at its last time point, on duty_trim's slice node | The 1 kH holds stayed in every transient of the osc deck. Without them the same point runs (probe of that point) | The osc deck starts the divider by `.ic` in its transients, and an AC point runs as its own deck, the only one with the holds (`gazquad/osc.py`). The osc bench then runs at 125 C at tt, ss and ff |

## 26. Spacing detector: chopped sources and the DAC at the comparator

I spacing, Q spacing and I-to-Q are converted in both polarities. With select3 high the latch
sets on the edge that the forward source resets on, so a reverse reading is minus the spacing
plus the same shared offsets, and half the difference of the two readings cancels the latch,
leaves, RC, comparator, DAC and auto-zero code. The former spare routes of I and QB carry the
reverse polarity, so every tap has one set and one reset route and both merges take five route
inputs and the zero device. Four enables serve the eight routes: select3 and its inverse for
the routes of I and QB, and select3 XOR the I-to-Q decode (a pass-gate multiplexer) for those of
IB and Q. select3 also turns zero and CK duty off through the AOI gate that drives ck_on. The
decode grew by 14 transistors and the merges by 2.

The DAC no longer reaches the averaging nodes. Two R-2R ladders of 40 kOhm drive dacp and dacn
into the comparator's second input pair, and 9.2 kOhm of the same poly between them sets one
code to 1.16 times vdd/720 of dacp - dacn. The source gives 1.10 to 1.27 times 2*vdd/360 a
degree (1.16 at tt), so a code is 0.25 deg of spacing at 500 MHz, and the reading is a resistor
ratio. The second pair is the signal
pair's device with its own tail into the same cascodes, and the loads were halved to 75 kOhm,
so the preamplifier keeps its 0.57 V drop and its load pole is twice as fast as a split tail
on the old loads would give.

These rows come from the detector and comparator testbenches (`python3 -m gazquad.blockrun`)
at tt, and from a DC mismatch deck of 60 comparators at tt with the kit's mismatch switched on.

| What failed | Cause | Fix |
|---|---|---|
| A DAC code step settled in 26.4 ns at tt (blockrun at the parent commit), against 8 ns for a strobe 10 ns after the step | The DAC drove the 1 pF second section through the 40 kOhm third section | DAC at the comparator's second pair from a 3.6 kOhm differential source: 2.54 ns for 64 to 96 and 2.80 ns for 0 to 127 at tt |
| A linear DAC balanced at code 64 cannot draw zero current at code 0 with a resistor between its outputs | At code 0 the two ladders sit at vss and vdd and 64 codes stand across Ra | The p ladder's pull-downs and termination return through one footer (W = 20, about 60 Ohm) gated by the detector's active enable. Parked at code 0 with the detector off, both ladders rise to vdd and Ra and the termination carry 3.4 nA at tt |
| The second pair's weight read exactly 1 | The comparator testbench reads its ramp at clk edges, 0.2 mV apart, so a 10 mV reference resolved the weight to 2 % only | Reference of -40 mV, 0.5 % resolution |
| A code read 0.196 to 0.226 deg of spacing at the corners and crossings with Ra = 7.8 kOhm | Ra was sized to the formula 2*vdd/360 a degree, but the leaves' swing gives 1.10 to 1.27 times that | Ra raised to 9.2 kOhm, which scales a code by 1.16, the source gain at tt; the spread over corners stays, about 7 % either way |
| Open: the preamplifier's offset is 2.26 mV sigma at tt (60 mismatch samples, both pairs balanced, DC) against 1.5 mV | Two pairs of W*L = 20 add as the root sum, and each pair gives about 1.6 mV, not the 1 mV the size was chosen for | None yet. Every reading is taken against the auto-zero code and the self-test chops it out, so it costs range, not accuracy. Pairs of W*L = 40 would halve the variance but double the capacitance on the last averaging node |
| Open: the averages settle in 67.2 ns at tt, 85.5 ns at ss and 87.5 ns at ss and -40 C after a source step (the worst of a start from mid-supply, zero to I spacing, and I-to-Q forward to reverse), against the 50 ns the logic waits (65.3 ns at tt at the parent commit) | The slowest pole of the interacting three-pole RC, which removing the DAC resistors did not move | None yet. The logic waits for a source step need 4 cycles, or the RC a lower impedance |

## 27. Chopped self-test and registered comparator

The trim logic now registers compare_out in one flop and acts on it a cycle later. A DAC step
is strobed on the falling edge half a cycle after it and acted on two cycles after it, a duty
step three, a skew step or a source change four, and the first decision after the detector was
off five. Before the skew search, I-to-Q is converted in both polarities at skew code 16, and
the search runs against the mean of the two balance codes with the half-code correction, so
the I-to-Q route's offset stays out of the trim. The search's first decision is taken from
that forward conversion. The self-test converts I spacing, Q spacing and I-to-Q forward and
reverse, five bits each around the auto-zero code, and takes each reading as the reverse code
minus the forward code in 0.125 deg units, in which both truncations cancel. The four solved
errors, the largest magnitude and its index are registers. One trim takes 86 reference cycles
(31 decisions) and one self-test 74 (30 decisions), against about 50 and 43 before.

The self-test figure is now judged spacing by spacing: each solved error against the same
spacing from the edges of the same run. The bench clock's high time is corrected for its two
kit inverters by a short run of the clock path before each sample, and the sample fails if the
duty at ring_out stands more than 0.2 points from the ring duty it carries.

These rows come from `signoff sim signoff/gazquad.toml spacing --corner ss --samples 6` with
the divider extracted, from a nominal tt run of `benches/spacing.py`, and from
`signoff sim signoff/gazquad.toml osc` at every corner, all with Ra = 7.8 kOhm (section 26).

| What failed | Cause | Fix |
|---|---|---|
| selftest_reading 2.57 deg at ss sample 6, 9 of 18 samples over 1 (third attempt, clean-clone run of f2c4ae8) | I-to-Q kept one set-reset pair outside the auto-zero (1.1 deg rms), and the signed largest reading was compared with the signed largest edge error, which can belong to another spacing | Every self-test source converted in both polarities and the figure taken per spacing (fourth attempt): 0.39 to 0.74 deg at ss over 6 samples, readings minus edges within -0.84 to +0.63 deg; 0.49 deg at tt nominal |
| The bench clock read 48.48 % at ring_out at tt against the 49.33 % it stands for | The two kit inverters shorten the high time by about 0.85 point | A short run of the clock path measures the shift and the source takes it back: 49.42 % at tt, 49.52 to 49.56 % at ss |
| The recorded ring duty at ff and -40 C stood 0.16 point from a fresh osc run | The table came from an osc run on the divider's schematic | Table taken from the osc runs on the extraction, and `python3 -m gazquad.ringduty` fails `make check` when the sign-off run's osc bench differs by more than 0.1 point |
| The settling run with the idle detector and comparator replaced by resting stand-ins (189 against about 500 CPU-s) did not settle at ss in the clean-clone run of 516a929: trend 0.275 ps a cycle against 0.2, error 12.4 ps, so lock_corners had no figure there and the run ended SIGNOFF FAIL | Not diagnosed. The stand-ins also drop the comparator's two tails from the bias line that feeds the pump | Reverted: the settling run keeps the transistor detector and comparator |
| Open: a spacing sample costs 1558 to 1689 CPU-s at ss with seven samples side by side on 8 cores, and 1719 CPU-s at tt nominal, against 600 | 160 logic cycles (3.3 us) against 93, at the same cost a time point (150 ns windows of the new and the old deck side by side: 47.9 and 46.5 s) | None yet. The conversions are already narrowed to the trimmed residual (five bits in the self-test, six for the reverse pre-skew conversion) |

## 28. Conversions a bit a cycle, and the bench costs

In a conversion the decision register holds the comparator's answer on the present trial a
cycle before the sequencer acts on it. The DAC now shows the next trial from that register at
once, and the strobe follows on the next falling edge, so a conversion decides a bit every
cycle instead of every second one. No state takes compare_out unregistered, and the DAC still
has the half cycle (10 ns) to settle that it had before (2.2 to 3.5 ns needed). The first strobe
after a source change now comes 3.5 cycles after it, and 4.5 after the detector starts from
off, a cycle later than before. A search step of 4 codes or more waits a cycle longer (duty 4,
skew 5). One trim takes 77 reference cycles and one self-test 56, against 86 and 74, and a
spacing sample ends at 2.78 us against 3.32.

These rows come from `signoff sim signoff/gazquad.toml spacing --corner ss --samples 2` (and tt,
ff) with the divider extracted, each step against the same two samples, and from the trim
testbench (tests/test_trim_logic.py).

| What failed | Cause | Fix |
|---|---|---|
| With the earlier waits, the auto-zero at ss sample 2 ended at 63 where a later first strobe reads 65, and the pre-skew I-to-Q forward conversion at 64 where it reads 58 | The first decision was strobed 70 ns after the detector started and 50 ns after a source change, inside the averages' settling (section 26), and a binary search cannot undo a wrong first decision: the code ends at the edge of the half it chose | First strobes a cycle later, at 90 and 70 ns |
| With a bit a cycle and the earlier first waits, ss sample 2's Q spacing forward conversion ended 4 codes high (self-test 0.72 deg against 0.60) | Its second decision came 70 ns after the source change | The same later first strobe, which puts the second decision at 90 ns, as before |
| With the later first strobes alone, ss samples 1 and 2 trimmed to 1.00 and 0.82 deg against 0.52 and 0.41 | The skew step from code 8 to 12 (about 18 codes of the I-to-Q reading) was strobed 50 ns after it and read on the wrong side of a target 4 codes away, so the search ended a code high (I-to-Q mode +0.57 deg) | Search steps of 4 codes or more wait a cycle longer, and the trim testbench requires that settling of such steps: ss samples 1 and 2 then trimmed to 0.52 and 0.86 deg, self-test 0.39 and 0.49 deg; tt samples 1 and 2 0.46 and 0.44, self-test 0.09 and 0.21 |
| Open: ss sample 2 keeps an I-to-Q mode of +0.55 deg after trim | The chopped I-to-Q reading stands 0.49 deg from the edges, and the skew search trims to that reading | None yet. It is inside the 2 deg of spacing_trimmed |

The osc, blocks and loop benches were made cheaper in the same step, each figure compared with
the earlier run of the same bench at tt, ss and ff (`signoff sim`, one corner at a time).

| What failed | Cause | Fix |
|---|---|---|
| An osc run cost 192 to 337 CPU-s, 12 runs a sign-off run | The band ends and the supply and drift points each ran 30 ns, counted on `out` from 8 ns | Frequencies are counted on the ring core (xring.p1) from its second rising edge after 6 ns up to 17 ns; duty, swing and power at the 1000 MHz point still come from `out` over 20 to 50 ns. An osc run then costs 94 to 124 CPU-s |
| The earlier band ends read up to 0.14 % low (ss, 125 C, against a 30 to 70 ns count on the core) | `out` keeps drifting for about 30 ns after the core settles, through the restoring stage's 185 kOhm and 32 fF | The core count above reads within 0.02 % of settled. fmax at ss moved by +0.11 % and Kvco by up to 0.6 %, the earlier figures' own error |
| The 1000 MHz point at tt and 27 C moved from band 9 to band 8 with the settled band table (drift 1.09 to 1.43 %, V-to-I bandwidth 35.9 to 38.0 MHz, power 2.46 to 2.51 mW) | Bands 8 and 9 put vctrl 0.068 and 0.0685 V from mid-range, and the solver takes the nearer | Open: a tie of under 1 mV decides the band at tt; every osc row holds in either band |
| The osc bench gave no figures at ss and ff, 27 C, in the clean-clone run of cd50f37 ("1.63579e+269, 2 out of range for ^" in b.xvco_bias.xrc2.x0.brbody) | With KLU, the operating point's Newton steps overflowed the body expression of a kit resistor | The osc decks keep the default solver, which cost about 6 % more; `signoff sim` at ss and ff, 27 C, then passed |
| `meas` placed a crossing within one time step of its window start about 7 ps late | ngspice's interpolation at the window's first point | The core count starts at the second edge after the window start |
| The feedback divider testbench loaded its taps with a whole idle detector (74 CPU-s at tt) | Only the detector's tap gates, their enable inverters and the dummy divider loads see the taps | The taps carry those devices alone: 33 CPU-s, delay moved by 0.001 ps at tt and 0.038 ps at ff |
| The charge pump testbench re-expanded the kit models at every code (56 CPU-s at tt) | `alterparam` with `reset` | Codes stepped by `alter`: 21 CPU-s, every figure unchanged but a leakage 3000 times below the current tolerance |
| KLU moved the pump-lock offset (-2.244 to -2.386 ps), the detector's reverse settling (1.2 ns), the ring's impulse sensitivity at ss, the loop's model agreement at ff (8.13 to 8.37 %), and the trims deck with the detector's input devices alone moved the ff spacings by 0.10 deg | Each a figure read near a threshold or a staircase, or a load that is not equivalent at ff (not diagnosed) | Those decks keep the default solver and the whole detector. The other block testbenches and the trims deck use KLU (figures within 5 to 6 digits, 15 to 40 % cheaper), and the loop's start runs each testbench only as far as the model's figures |
| Open: the detector testbench still costs 456 to 793 CPU-s a corner | Its readings still move 0.2 to 0.6 mV per 10 ns at every window end, so no window can be shortened without moving them | None yet |

## 29. The spacing sample's cost, by block

A spacing sample costs about 1 ms of CPU a Newton iteration, 4.4 iterations a time point and
13 ps a time point over its 2.8 us. The rows below come from 400 ns copies of the tt sample 1
deck of the clean-clone run of 6697f2a, each with one block taken out or one option changed,
run four at a time beside other work (transient analysis time against 138 s for the deck as it
stands), and from `signoff sim signoff/gazquad.toml spacing --corner tt --samples 0`.

| Change to the 400 ns deck | Analysis time | Time points (rejected) |
|---|---|---|
| None | 138 s | 29,947 (3,296) |
| Detector and comparator out, averages loaded by resistors | 57 s | 30,721 (3,624) |
| Comparator alone out | 133 s | 29,949 (3,287) |
| Feedback divider out, ideal logic clock | 123 s | 30,372 (3,276) |
| Output buffers and ADC loads out | 114 s | 25,497 (379) |
| Schematic divider in place of the extraction | 141 s | 31,477 (4,266) |
| `reltol=2e-3` | 123 s | 25,682 (807) |
| `vntol=1e-5 abstol=1e-10` | 133 s | 29,940 (3,291) |
| Largest step 50 ps in place of 20 ps | 152 s | 31,503 (7,699) |
| `method=gear` | 201 s | 45,937 (10,920) |
| `xtrtol=7` | 130 s | 26,511 (1,203) |

The detector's 279 transistors take about 60 % of a sample. No option buys much without moving
the readings (section 26 has the trtol runs), and the buffers and the ADC loads are the
product's. The feedback divider only clocked the logic, whose clock in the product is the
reference, so the bench now drives the logic from an ideal 50 MHz source that rises where fb
did at tt (15.14 ns and every 20 ns after), and the I tap carries the detector's dummy divider
load like the other three. With mismatch off at tt the sample then cost 908 against 1053 CPU-s
side by side, untrimmed 0.184 against 0.194 deg (the I tap's load now equals the others'),
trimmed 0.186 against 0.189 deg, self-test 0.162 against 0.169 deg, every code the same.
Note that the mismatch draws follow the netlist, so every sample of the bench is a new draw
from this change on (tt sample 2: self-test 0.61 deg, trimmed 0.44 deg).

Two thirds of a sample's 139 cycles wait for the averages. The averages of the detector
testbench's run 3 (tt) show why: a source change throws a kick of 39 mV (zero to I spacing)
and 70 mV (I spacing forward to reverse) into the difference, although the readings before
and after it lie within 1 mV, because the latch holds its old state up to the next edge of the
new route. The kick decays with the ladder's dominant time constant of about 15 ns, down to
1.2 mV 80 ns after the change. A linear model of the ladder (the averaging RC with its driver,
400 MHz ripple 1.92 mV) puts the best four-section ladder within the same ripple and 4.2 pF at
a 1 % kick decay of 41 ns against 60 ns, worth about a cycle a source change and a search step
(about 16 % of a sample). A source change timed to the latch state, or a leaf held through the
change, would remove the kick itself. Neither is built yet.

| What failed | Cause | Fix |
|---|---|---|
| The clean-clone run of 26551d7 ended with a failed ring-duty check: the spacing bench's table held 49.11 % at ff, 27 C against the osc bench's 49.31 % | The osc bench now runs the 1000 MHz point alone on the band table counted on the ring core, so the point's band and vctrl, and with them its duty, moved at ff, 27 C. Spacing runs at ff use -40 C, so no sample used the stale entry | The table takes every duty from the osc runs of 6697f2a (ff, 27 C 49.31 %, tt 49.37 %, the others within 0.02 point) |

## 30. The blocks bench in parts

These rows come from `signoff sim signoff/gazquad.toml blocks --corner tt` at 13e2098 and at
1f4b277, each run alone beside other work, and from the detector testbench run by itself
(`python3 -m gazquad.blockrun spacing_detector`) at ss and ff before and after.

The blocks run's first stage was set by the detector testbench, whose seven transients (915 ns
at 10 ps steps) ran one after another in one ngspice run of 598 CPU-s, while every other deck
of that stage could have ended beside it in about 270 s. The testbench now holds seven parts
(`* part:` lines), each its own deck, taken up beside the other decks longest first. The gain,
the readings in degrees and the source settlings, which take readings of more than one part,
are formed in gazquad/detector.py from the printed readings and the written averages, with the
same last-crossing rule as `meas`. Every figure matched the single deck to its printed digits
at tt, ss and ff. The trims deck (195 s) now sets the first stage, and the faults rerun this
bench at tt alone.

| What failed | Cause | Fix |
|---|---|---|
| The blocks run at tt took 846 s alone (1430 CPU-s), 598 CPU-s of it in the detector testbench | Its seven transients ran one after another in one ngspice run | Seven decks run side by side: same figures, and the run took 443 s (1274 CPU-s) |
| The band table of the blocks and loop benches cost 151 CPU-s at tt (ss 122, ff 165) | 32 points counted on `out` over 8 to 30 ns | Counted on the ring core over the osc bench's window: 87, 72 and 101 CPU-s. Band ends up to 0.12 % higher and Kvco -0.02 to +0.40 %, the known low reading of `out` |
| With that table the 1000 MHz point at tt moved from band 9 to band 8 (N = 20 bandwidth 1.815 to 1.734 MHz, model margin 65.44 to 65.58 deg, loop lock error 9.86 ps against 7.41 in the clean-clone run of cd50f37) | The tie of section 28, now in the blocks and loop benches too: bands 8 and 9 put vctrl 0.0680 and 0.0685 V from mid-range | Open, as in section 28. Lock times are unchanged, and ss and ff keep their bands |
| Open: no part of the detector testbench can be shortened | The readings still move 0.3 to 1.0 mV per 10 ns at every window end at tt | None. The longest part (159 s) is shorter than the trims deck |

## 31. Resting stand-ins in the settling run

These rows come from `signoff sim signoff/gazquad.toml loop` at tt, ss and ff on 9fc2621, from
400 ns copies of the settling deck at tt run side by side, and from the whole ff settling run
repeated from the same start with the whole detector.

The settling run already takes the ring and dividers behaviourally, so the idle detector and
comparator were nearly half its transistors. They never switch in lock, yet every device is
evaluated at every Newton iteration: a point cost 1.75 times as much with them as without
(65.4 against 37.3 CPU-s for 400 ns, 5968 against 5983 points, about 5.1 iterations a point in
both). The run now takes resting stand-ins (benches/behavioural/resting.spice). They keep the
tap gates with their edge delays and the dummy divider clock loads, held shut by the
detector's own enables, and the comparator's preamplifier with its supply current. The latch,
pulse routes, averages and DAC are left out, since they are static at rest. The stand-ins hold
only with the detector off and the comparator unclocked, as the loop deck drives them. The
in-lock transistor run keeps the whole detector.

| What failed | Cause | Fix |
|---|---|---|
| The stand-ins of 516a929 left the settling run unsettled at ss (trend 0.275 ps a cycle against 0.2) | They dropped the tap loads. The feedback edge then moved 29 ps, and the cycle-to-cycle scatter of the settled error rose from 1.14 to 3.6 ps rms at ss, which the 20-cycle trend fit read as a slope (standard error 0.093 ps a cycle). The comparator takes no current from the bias line, since its preamplifier biases itself | Stand-ins that keep the tap loads: lock_error_ps 9.86, 8.79 and 9.95 ps at tt, ss and ff against 8.00, 9.44 and 9.76 with the whole detector, mean error within 0.23 ps, trend under 0.06 ps a cycle, no slips |
| The settling run cost 441, 409 and 442 CPU-s at tt, ss and ff in the clean-clone run of cd50f37 | The idle detector and comparator above | 197, 195 and 213 CPU-s |
| The loop's start ran the pump-lock testbench to 710 ns and the whole charge-pump testbench for the model's few figures | No `* model:` cut in those testbenches | The model runs end at the figures the model takes (pump lock 380 ns), 22 to 27 CPU-s less a corner, every model figure unchanged |
| Open: the in-lock run still costs 1.43 times a point with the whole idle detector (100 ns copies at tt, 75.4 against 52.8 CPU-s, power within 0.03 uW, feedback edges within 0.3 ps) | The same device count | None yet; that run measures the chip as built |

The loop bench then took 678, 623 and 789 CPU-s at tt, ss and ff against 1090, 984 and 1197.

## 32. End-band margins of the band search

These rows come from the logic bench (`benches/logic/run.py`) on the model with the recorded
ff figures, and from the band curves of `python3 -m gazquad.bandcurves` (the osc deck on the
ring core with duty_trim and the extracted divider, every band at five control voltages over
tt, ss and ff, -40, 27 and 125 C and 1.71, 1.80 and 1.89 V, about 108 CPU-minutes).

The search counts each band with vctrl preset to vdd/2, so it sees the end bands only there.
An end band that misses the target at vdd/2 can still reach it through vctrl, and the
margins say how far. Band 0 pulls 9.73 to 18.92 counts down from vdd/2 and band 15 2.70 to
4.91 counts up, both least at ff, 125 C, 1.71 V and most at ss, -40 C, 1.89 V.

| What failed | Cause | Fix |
|---|---|---|
| With ff devices at 1.89 V and 27 C, N = 16 ended in FAIL with cal_fail[0] and never locked (logic bench lock_n16_ff_27c). At 125 C band 0 counts 67.9 on these curves and passed | Band 0 runs at 847.6 MHz at vdd/2 there and counts 68, and the fixed margin of 4 counts refused it, though it locks at vctrl 0.80 V (0.76 V at 125 C). The model's ff figures hold the oscillator at -40 C, where band 0 counts 66.9 | Margins from the band curves, below |
| A bottom margin of 20 counts, from the condition that pulls band 0 furthest, let no_band_too_fast end its search in band 0 and release the loop | The case shifts every band by a fixed frequency, so band 0 pulls only 13 % there and counts 76.7. A margin wide enough for every condition accepts bands that cannot reach the target at the others | Each margin from the condition that pulls its band least: band 0 refused at 73 counts or more (9.73 counts of pull), band 15 under 63 (2.70 counts, less one for the window's phase). Over the whole grid band 0 counts at most 67.91 and band 15 at least 65.85 at vdd/2, so every corner, temperature and supply is accepted, and whatever is accepted reaches the target at every one of them |
| With band 0 6 % fast at the release, the release check failed at 125 C: loop_enable rose 20 ns after preset fell | The watchdog holds the pump off for an fb period without a reference edge, about one in 17 while fb runs 6 % fast, and that period spanned the release edge | Expected behaviour. The check now requires loop_enable at the first sample with the watchdog clear after preset falls, which is the same edge where no pause is held |

The logic bench locks N = 16 in band 0 in 19.15 us at 27 and 125 C, as at -40 C, with
0 failures in all 27 cases.

## 33. Spacing at slow and cold

These rows come from `make spacing-cold` (the spacing bench at ss, -40 C, 1.71 V with its six
samples) on 88547d2, on 0d72ed4 and on 48358e5, the spacing bench at
ff, -40 C (samples 1 and 2) and at ff, 125 C, 1.71 V (six samples on the first try, four on
48358e5), the clean-clone run of bb069ea, the quad bench, and
probe decks of the clock path at ss, -40 C, 1.71 V: duty_trim, the extracted divider, the
four buffers, the taps with their detector and divider loads, codes duty 24 and skew 10
(skew 8 and 12 for the step), MC_MM_SWITCH on with seeds 1 to 40, or off with a 10 mV gate
offset on one device at a time.

| What failed | Cause | Fix |
|---|---|---|
| Three of six samples stopped on the bench's duty check at this crossing (ring_out 47.98 % against 48.25 %) | The 5 ps clock deck sets the source, and the spacing deck's 20 ps steps read ring_out 0.28 points lower here. A clock deck at 20 ps (0d72ed4) let the six run, but put four of six ff samples 0.22 to 0.29 points off in the CI run of e6ecfb2, since at ff the spacing deck's reading drifts by 0.14 points as the trims switch. The check stands at the numerical noise of 20 ps steps on the kit drivers' edges | The 5 ps deck still sets the source. A sample whose own reading misses by more than 0.2 points runs once more with the source moved by the miss, and fails if it misses again. On the present divider every sample here read within 0.2 points at its first run, so no second run was needed |
| A deck with other mismatch draws trimmed to 2.05 deg on its worst sample at this crossing, with a saturated code on every sample. The project's bench never showed it: its six samples trimmed to 0.51 to 1.28 deg with no saturated code (0d72ed4) | The I-to-IB and Q-to-QB spreads, which no code trims, were 0.71 deg sigma here (40 seeds, worst 1.92 and 1.79 deg) against at most 0.64 and 0.72 deg on the six ss samples at 125 C. The latch sample PMOS carried about 60 % of that variance and the buffers' first-stage NMOS about 30 %, since both act on the slow i_core rise (246 ps, 20 to 80 %). A skew step of 0.65 deg a code added up to a third of a degree | All eight latch sample PMOS from 8 to 12 um (the P row's strips from 4 to 6 um, the cell 63.7 by 36.8 um). Wider buffers or ck drivers alone gave under a tenth |
| That first try left the skew codes near the low end at ff: 5 and 2 on samples 1 and 2 at -40 C, 3 to 10 at 125 C and 1.71 V | The wider stack drives the trim loads harder, so the skew step fell by a third at every corner (0.28 deg a code at ff in the quad bench, 0.41 at ss, -40 C), while the I-to-Q offset that the skew search meets after the duty search stays near -3 deg at every corner run (-3.1 and -3.9 deg on those ff samples) | Every trim load 1.24 times wider (unit 0.62 um): the step is 0.34 deg a code at ff, -40 C, so the range reaches -5.4 deg there, and 0.49 at ss, -40 C |
| The layout with a 0.625 um load unit failed the kit's DRC: 64 off-grid licon, li and mcon vertices | The contact rows centre on each strip, and half of 0.625 um is off the 5 nm grid | Unit 0.62 um (1.24 times in place of 1.25), every strip width a multiple of 0.02 um |
| test_operating_point failed on the divider's schematic at tt: the vctrl load deck's operating point needed the transient fallback | With the outputs held in the state ck gives, four stack nodes (q_sample_p, qb_sample_n, i_hold_p, ib_hold_n) sit between two devices that are off, and the wider PMOS left gmin and source stepping without a solution | A .nodeset for those four nodes in the load deck; the test passes at every corner on both views |
| The clean-clone run of bb069ea signed off, then stopped on the ring-duty check: the osc bench read 49.12 % at ff, 27 C against the table's 49.31 % | The wider divider loads duty_trim more, which moved the band and vctrl of the osc bench's 1 GHz point at ff, 27 C. No spacing sample runs there | That entry takes 49.12 % from the run; the others stand within 0.06 points of it |

With both changes the probe decks give 0.54 and 0.43 deg sigma for I-to-IB and Q-to-QB at
ss, -40 C, 1.71 V (40 seeds, worst 1.26 and 1.11 deg), with i_core rising in 181 ps. The
divider draws 18 % more current there and loads ck with 5.5 fF more. The quad bench still
centres the spacings at code 16 at tt, ss and ff (0.058, 0.022 and 0.078 deg). At this
crossing the six samples trim to 0.49 to 1.14 deg, codes 17 to 26 for duty and 6 to 13 for
skew, with no saturated code. The self-test reads within 0.81 deg of the edges. In the
clean-clone run of bb069ea the 18 sign-off samples trim to 0.22 to 0.80 deg with skew codes 4
to 13 at tt, 5 to 10 at ss and 5 to 11 at ff, and duty codes up to 29 of 31 at ff. The new
divider costs the benches that hold it about a fifth more CPU (spacing 17,970 CPU-s against
14,400 in that run; a 0.6 us piece of an ff sample took 15 % more CPU beside the earlier
divider's on the same machine), and the run took 70.7 minutes against 60.

The root-sum-square of each device's slope times its threshold spread gave 0.74 and 0.70 deg
on the first drawing, within the 40-seed sampling error of the measured spreads. The models
vary the threshold alone (voff and toxe do not vary). The detector's tap devices move neither
the outputs nor the taps.
