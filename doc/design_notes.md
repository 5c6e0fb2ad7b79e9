# gazquad design notes

Each entry is a design failure met while building a block or closing the loop: what
failed, its cause and its fix. Entries marked open are not fixed yet and stand in
`signoff/pending` where they miss a row. Every figure here comes from the transistor
schematics (or, in section 8, the behavioural blocks where named), in the block's own
testbench run by `python3 -m gazquad.blockrun`, the osc bench, or the closed-loop deck of
`benches/gazquad_bench.py loop`, at the corner given. None comes from the model or an
extracted layout.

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
