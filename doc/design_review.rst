.. ----------------------------------------------------------------------------
.. design_review.rst   design-review findings and what covers them
.. ----------------------------------------------------------------------------

=======================
gazquad design review
=======================

1. Plan review, first round
===========================

The plan was reviewed before design work by reviewers who had no part in it.
Every finding below was accepted and fixed in the plan. The last column names
the run or the open item (a key of ``signoff/pending``) that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - PFD and pump running during preset and band search move vctrl by about
       0.9 V through a weak preset divider, so the search ends at the edge of
       pull-in.
     - ``enable`` on pfd and charge_pump, held off until the loop is released;
       preset divider of 1.75 kOhm Thevenin driving vctrl and the C1 node.
     - Bench ``blocks``: ``pfd_idle_pulses`` (0 with enable low),
       ``charge_pump_disabled_leak_na`` and ``pump_lock_idle_drift_mv``;
       ``loop_filter_preset_settle_us``. Bench ``logic``: every lock case
       checks that ``loop_enable`` stays low in PRESET and BAND.
   * - R2
     - serious
     - Kit flip-flops make up/down overlap 0.6 to 1.1 ns at ss, so pump
       mismatch gives 35 to 54 ps of static offset.
     - PFD of NAND flip-flops with one AOI21 reset gate; pump ratios of
       identical units with replica feedback.
     - Bench ``blocks`` at every corner: ``pfd_overlap_ps``,
       ``charge_pump_mismatch_lock_pct``, ``charge_pump_mismatch_range_pct``,
       ``pump_lock_static_offset_ps``.
   * - R3
     - serious
     - A ring run from vdd through starving devices moves about 1 % for a 1 %
       supply step.
     - Current-fed ring on its own rail, wells on the rail, restoring stage
       comparing two ring nodes.
     - Bench ``osc``: ``supply_pct`` (row ``supply_sensitivity``), with the
       transistor bias block on the same supply.
   * - R4
     - serious
     - Small current-setting devices give 13 to 18 ps of integrated jitter.
     - L of at least 2 um and W*L of at least 30 um^2 on every current-setting
       device, 100 um^2 on the op-amp pair.
     - Bench ``blocks``: ``jitter_model_ps`` (row ``jitter``), one noise
       line for each current-setting device. Missed at ss, listed in
       ``signoff/pending``.
   * - R5
     - serious
     - Two 5 ns poles leave 1.4 deg of ripple in a duty reading, sampled at a
       fixed phase.
     - Three 5 ns poles, and decisions clocked from the reference at the phase
       that fb has in lock.
     - Bench ``blocks``: ``spacing_detector_ripple_deg``. Bench
       ``spacing``: decisions clocked from a reference aligned with fb, row
       ``selftest_reading``.
   * - R6
     - moderate
     - One-bit decisions leave the comparator offset uncancelled.
     - Auto-zero through the detector's zero source; comparator offset sigma
       of 1.5 mV or less.
     - Bench ``blocks``: ``spacing_detector_zero_offset_mv``. Bench
       ``spacing``: rows ``spacing_trimmed`` and ``selftest_reading``.
   * - R7
     - serious
     - Detector tapped ahead of the output buffers sees neither their mismatch
       nor the feedback divider's load.
     - Four identical taps behind the buffers feed the detector; the I tap
       also feeds the feedback divider.
     - Bench ``loop``: the whole deck runs the detector and the feedback
       divider from the buffer taps (``circuits/gazquad.spice``).
   * - R8
     - serious
     - A frequency-count lock detector declares lock with the loop railed and
       misses slow slips.
     - Lock on phase: running count within 1 and the PFD's ``early`` low for
       256 cycles; counter sampled on ref's falling edge.
     - Bench ``logic``: cases ``lock_refused_fast``, ``slow_slip_relock_clear``
       and ``slow_slip_relock_set``, and every normal lock case.
   * - R9
     - serious
     - A lost reference is never flagged because the logic runs on it.
     - Watchdog on fb sets ``ref_lost``, clears ``locked`` and disables the
       PFD and pump.
     - Bench ``logic``: cases ``reference_lost_relock_clear`` and
       ``reference_lost_relock_set``.
   * - R10
     - moderate
     - The plan's crossover ignored C1/(C1+C2) and the passive spread, and a
       MOS C1 loses most of its value near 0.5 V.
     - Pump 71/80/89 uA; C1 and C2 of kit MIM; loop designed from the
       measured oscillator gain.
     - Bench ``blocks``: ``loop_filter_c1_pf`` and ``loop_filter_c2_pf``
       (MIM), ``charge_pump_icp_r0_ua`` to ``_r2_ua``, and the exact crossover
       ``bandwidth_model_mhz`` and ``phase_margin_model_deg`` from the
       measured Kvco of that corner.
   * - R11
     - serious
     - The plan's CI time was 370 to 840 core-minutes.
     - Measured cost per transistor-step; short block benches; ``minutes`` on
       every bench.
     - The CPU and wall time of every bench in the last full CI run, in the
       README.

2. Plan review, second round
============================

The second round worked cases through the plan by reading only. Each case is
now run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - A band chosen at one temperature may not hold lock after the die warms
       across the range, since vctrl absorbs only about 4.5 %.
     - The band current's reference voltage carries a positive temperature
       coefficient against the ring's slowing.
     - Bench ``osc`` at -40, 27 and 125 C: ``drift_pct`` against the project
       row ``band_temperature_drift``.
   * - C2
     - serious
     - A self-test built on duty cycle reads only half of a rising-edge error
       and reads falling-edge errors that the ADC never sees.
     - Detector sources formed from rising edges only: each is a pair of
       matched set-reset latches set by one tap's rising edge and reset by
       another's.
     - Bench ``spacing``: row ``selftest_reading``, the self-test's reading
       against the rising edges of the same run.
   * - C3
     - moderate
     - Recovery after a lost reference is undefined, and a sticky flag that
       gates the pump blocks relock.
     - The sequence restarts from PRESET when the reference returns, and
       ``ref_lost`` is status only, cleared by writing 1.
     - Bench ``logic``: cases ``reference_lost_relock_clear``,
       ``reference_lost_relock_set`` and ``reference_gap_in_band``.
   * - C4
     - serious
     - ``early`` sees only late feedback, so lock can be declared with the
       oscillator 0.3 % fast.
     - Second flip-flop ``late``; lock needs both low.
     - Bench ``blocks``: ``pfd_late_lead_3ns`` and ``pfd_early_lag_3ns``.
       Bench ``logic``: case ``lock_refused_fast``.
   * - C5
     - serious
     - The supply bench without the bias block misses its supply sensitivity.
     - The transistor bias block is in every ``osc`` run on the same vdd.
     - Bench ``osc``: ``supply_pct``. Fault
       ``tests/faults/ring_wells_on_vdd.patch`` must fail
       ``supply_sensitivity``.
   * - C6
     - moderate
     - The phase margin ignores the lag of the V-to-I converter and mirror.
     - The V-to-I pole and its delay beyond it are fitted at each corner and
       enter the phase margin.
     - Bench ``osc``: ``vi_bandwidth_mhz``. Bench ``blocks``:
       ``phase_margin_model_deg``. Test ``test_vi_fit_recovers_pole_and_delay``.

3. Review of the first loop on transistors
==========================================

The first loop on transistors was reviewed from its netlists, benches, tests
and documents, and its dynamics were rebuilt from textbook equations and
compared with the closed-loop records. F21 to F25 came from a review of the
revised plan. Tests named below are in ``tests/``; benches run under
``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The I spacing source read through a leaf that auto-zero never saw,
       about 0.6 deg at 3 sigma.
     - Sources selected ahead of one shared output path, so the one auto-zero
       covers every source.
     - ``circuits/spacing_detector.spice``. Bench ``spacing``: rows
       ``spacing_trimmed`` and ``selftest_reading``.
   * - F2
     - moderate
     - The detector gain was averaged over a window still settling, 4 to 22 %
       off 2*a*vdd/360.
     - Both windows after the same history, at least three settling times,
       checked against the formula.
     - Bench ``blocks``: ``spacing_detector_gain_ratio`` (1.14 at tt, listed
       as open in the design notes).
   * - F3
     - serious
     - A wrapped phase read 346 deg where the margin is -13.7 deg.
     - Phase summed term by term; a margin over 180 deg rejected.
     - Tests ``test_negative_margin_is_not_read_as_a_large_one`` and
       ``test_phase_runs_on_past_minus_180_with_delay``.
   * - F4
     - serious
     - Bands 0 to 3 ending at 790 MHz and band 4 starting at 810 MHz passed
       every coverage row.
     - Coverage as the union of bands over 800 to 1000 MHz.
     - Tests ``test_coverage_gap_inside_the_window_is_negative`` and
       ``test_coverage_gap_below_the_window_edge_band_fails``.
   * - F5
     - minor
     - The pump current was printed at 0.9 V only.
     - Up current printed at 0.45 V and vdd - 0.45 V.
     - Bench ``blocks``: ``charge_pump_up_r0_bottom_ua`` to
       ``charge_pump_mismatch_top_pct``.
   * - F6
     - moderate
     - Bias units of 4 and 16 um^2 against W*L of at least 30 um^2.
     - Units enlarged with W/L kept.
     - ``circuits/bias.spice``; bench ``blocks``: ``jitter_model_ps`` lists
       each bias device.
   * - F7
     - minor
     - Comments beside devices claimed what they did not give.
     - Comments rewritten with each block change.
     - Read in the block files; no automated check.
   * - F8
     - serious
     - Drift and V-to-I bandwidth were judged only at each corner's own
       temperature.
     - ``at = {temp = [-40, 27, 125]}`` on both project rows.
     - ``signoff/gazquad.toml``; bench ``osc``.
   * - F9
     - moderate
     - Block benches loaded their block with stand-ins.
     - Each block loaded by its real next stage.
     - ``benches/blocks/*.spice``; the ``osc`` bench loads ck and ckb with the
       quad_divider.
   * - F10
     - serious
     - Every test waveform was a 50 % square, and several parsers had no
       garbled-input test.
     - Unequal duty in test signals, garbled-input tests, short known-answer
       decks.
     - Tests ``test_rising_edges_only_with_unequal_duty``,
       ``test_rising_edges_only_on_every_input``,
       ``test_parser_rejects_garbled_output`` and the known-clock decks of
       ``test_osc_deck.py`` and ``test_spice.py``.
   * - F11
     - moderate
     - ``make loop`` and ``make plots`` built their own corner header.
     - Both through ``signoff sim``.
     - ``Makefile``.
   * - F12
     - minor
     - The README misdescribed the loop's start.
     - The README says where the loop deck starts.
     - README section 3.
   * - F13
     - serious
     - The idle detector doubled the closed-loop cost per time step.
     - Detector idle with every node driven and nothing toggling.
     - A 60 ns copy of the in-lock deck with and without the detector,
       recorded in the design notes, section 16. Open: 1.51 times with the
       widened detector gates, and the same per point with the third
       attempt's detector (``idle_detector_cost`` in ``signoff/pending``).
       The settling run takes resting stand-ins that keep the detector's tap
       loads (design notes, section 31, bench ``loop``); the in-lock
       transistor run keeps the whole detector.
   * - F14
     - moderate
     - The osc, trims and loop decks existed only as Python strings, and the
       detector netlist was generated.
     - Plain ngspice decks with ``.param`` values; the detector written by
       hand.
     - ``benches/osc.spice``, ``benches/trims.spice``, ``benches/loop.spice``,
       ``circuits/spacing_detector.spice``.
   * - F15
     - serious
     - The transistor loop overshot the 1 ns step by 222 ps against 164 to
       173 ps from the model.
     - The V-to-I pole and delay, the vctrl load, the local oscillator gain and
       the sampling counted; the filter redesigned for 55 deg.
     - Bench ``blocks``: ``phase_margin_model_deg``. Bench ``loop``: row
       ``model_agreement``. Tests ``test_delay_and_load_cost_their_phase``
       and ``test_sampling_costs_about_a_degree_at_2_mhz``.
   * - F16
     - serious
     - lock_error_ps was the settling tail, and nearest-edge pairing hid a
       slip.
     - Settled error with its trend over the last 20 cycles and one feedback
       edge in every reference cycle, from the specification's two runs.
     - Bench ``loop``: rows ``lock_typical`` and ``lock_corners``. Tests in
       ``test_lockfigure.py``.
   * - F17
     - moderate
     - The spur bench held fb 0.9 to 4.9 ps off the lock point.
     - fb offset by the measured static offset; the figure is the pump's own
       contribution.
     - Bench ``blocks``: ``pump_lock_static_offset_ps`` and ``spur_dbc``.
   * - F18
     - moderate
     - I-to-IB and Q-to-QB are set by matching alone, and no code acts on
       them.
     - Budget line of 0.9 deg; both printed per sample.
     - Bench ``spacing``: ``i_ib_error_deg`` and ``q_qb_error_deg``; the
       datasheet. On the drawn divider, the quad bench of
       ``signoff/quad_divider.toml`` (extracted layout, tt, ss and ff:
       divider_spacing at the best code, which includes I-to-IB and Q-to-QB,
       both also printed) and a 24-seed mismatch probe of the extracted
       netlist at ss (0.20 and 0.25 deg, 1 sigma), design notes section 23.
       The spacing bench of ``signoff/gazquad.toml`` simulates the
       extraction, so its per-sample I-to-IB and Q-to-QB include the
       layout.
   * - F19
     - minor
     - The ring is current-fed from one shared rail.
     - The datasheet states the shared-rail form.
     - The datasheet, oscillator section.
   * - F20
     - minor
     - NumPy 1.26 was allowed and python3-venv was not installed.
     - NumPy 2 required; ``.ci/run`` installs python3-venv.
     - ``requirements.txt`` and ``.ci/run``.
   * - F21
     - serious
     - Swapped decisions made a spacing sample cost about 32 CPU-minutes.
     - Shared path with one auto-zero, about 35 decisions, a kit-driver clock
       in place of the ring.
     - Bench ``spacing``: ``cpu_s`` of every sample, and its ``minutes``.
   * - F22
     - serious
     - A sign-only search inside the offset lands a full step from zero.
     - One-polarity searches after auto-zero, each ending with a neighbour
       comparison.
     - ``rtl/gazquad_trim.sv``; bench ``spacing``: row ``spacing_trimmed``;
       bench ``logic``: case ``trim_saturates``.
   * - F23
     - serious
     - A running count never restarted leaves lock undeclared.
     - Count cleared on the release edge and on every restart.
     - Bench ``logic``: every normal lock case and ``slow_slip_relock_clear``.
       Fault ``tests/faults/logic_count_not_cleared.patch`` must fail
       ``logic_bench``.
   * - F24
     - moderate
     - Unequal tap loads read as I spacing.
     - Equal loads on all four taps.
     - ``circuits/gazquad.spice`` and the spacing deck; bench ``spacing``.
   * - F25
     - serious
     - A reference gap of up to 7 periods in BAND passed the watchdog.
     - Missing reference detected in the fb domain within two fb periods;
       any missed edge in PRESET, BAND or the trims restarts the sequence.
     - Bench ``logic``: cases ``reference_gap_in_band`` and
       ``reference_lost_relock_clear``.
   * - F26
     - serious
     - ``.ci/run`` on a clean clone ended SIGNOFF FAIL with benches past
       their ``minutes``.
     - Every bench's ``minutes`` at least 2.5 times its wall time in a full CI
       run; the blocks and loop runs take idle cores for their independent
       decks.
     - The CPU and wall time of every bench from the last full CI run, in the
       README. The clean-clone run of 3a9e01e took 53 minutes. Open: the
       run of 4a3d269, with the resized divider, the third detector and the
       flow, took 74 minutes. With the extracted divider in every deck the
       runs of f84a16e and f2c4ae8 took 57 and 65 minutes, and the runs of
       d927e38 and b5dc5e6 59.9 and 59.75 minutes, with no margin for a
       slower machine (``ci_time`` in ``signoff/pending``).

4. Review of the calibrated loop, the logic, the flow and the drawn divider
============================================================================

Four reviewers each read one part of the project at commit 16395e7 and ran
short cases of their own. F46 to F50 came from a review of architecture
revision 4. Rows whose fix is not built yet say so, and the row of the
specification that they bear on stays in ``signoff/pending`` where it misses.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F27
     - serious
     - The self-test figure compared the largest reading with the largest edge
       error, which can belong to different spacings (2.26 deg at ss sample 1).
     - The figure becomes the largest difference, spacing by spacing, between
       the solved errors and the edges of the same run; the registers report
       all four solved errors.
     - ``spacing.selftest_error_deg`` (spacing bench, every sample) and
       ``tests/test_spacing.py`` (per-spacing figure with a swapped pair of
       opposite sign in both orders, a scale of two, garbled inputs); the
       registers in ``tests/test_trim_logic.py`` and the logic bench's
       ``selftest_errors`` case.
   * - F28
     - serious
     - The I-to-Q source is the one set-reset pair that the auto-zero does not
       cover; every per-spacing miss has an I-to-Q error of 1.1 deg or more.
     - I-to-Q converted in both polarities, the logic taking half the
       difference.
     - Spacing bench (readings minus edges printed per sample) and the trim
       testbench's shared and route offsets in ``tests/test_trim_logic.py``.
   * - F29
     - moderate
     - The spacing bench's clock sits 0.6 to 1.0 points below the ring duty it
       stands for, and the ring duties are constants from an older osc run.
     - Source high time corrected for its drivers, the run failed beyond 0.2
       points, the duties' source named and tested.
     - ``clock_duty_pct`` and its 0.2-point check in every spacing sample;
       ``python3 -m gazquad.ringduty`` in ``make check`` against the run's osc
       bench, with ``tests/test_ringduty.py``.
   * - F30
     - moderate
     - 60 of 97 feedback cycles of a spacing sample wait for the averaging RC.
     - DAC summed after the RC, so a DAC decision settles in one cycle.
     - Detector testbench ``dac_settle_step_ns`` and ``dac_settle_full_ns``
       (2.2 to 3.5 ns at the corners and crossings). A conversion now decides
       a bit a cycle, the DAC showing the next trial from the decision
       register. The sample's cost stays open (``spacing`` in
       ``signoff/pending``).
   * - F31
     - moderate
     - The auto-zero's truncation enters QB->I with weight 1.5.
     - Chopped sources with a half-code correction in the solve.
     - Chopped readings, in which the two truncations cancel; the trim
       testbench's offset sweep in ``tests/test_trim_logic.py``.
   * - F32
     - serious
     - compare_out drives the search state with no register and 0.126 ns of
       slow-corner slack.
     - compare_out registered in one flop and acted on a cycle later.
     - ``tests/test_trim_logic.py`` (the testbench scrambles compare_out once
       the flop has taken it) and the flow's slack rows with compare_out
       constrained as an asynchronous input.
   * - F33
     - moderate
     - One missed reference edge at N = 20 in BAND, PRESET or the trims sets
       ``pause`` but not ``missing``.
     - A missed edge in BAND found by counting I cycles between reference
       edges (F49); the one-edge case in the logic bench.
     - Not built yet.
   * - F34
     - serious
     - No logic case exercises ``early``.
     - A case with a steady count and a static offset over 2 ns, in which lock
       is refused.
     - Not built yet.
   * - F35
     - moderate
     - The count check reads the RTL's own ``running`` and the slip check is
       shorter than requalifying, so neither can fail.
     - The bench counts fb and reference edges itself; the slip check is held
       at least 8 us.
     - Not built yet.
   * - F36
     - moderate
     - With the count two or more off after acquisition, the sequence waits in
       LOCK with no end.
     - Lock timeout with a status bit and a restart under ``auto_relock``.
     - Not built yet.
   * - F37
     - serious
     - The bias cell's K=4 device leaves saturation at ss with low res/cap,
       125 C and 1.71 V.
     - Diodes of lower overdrive, at least 100 mV of VDS - VDSAT at every
       crossing.
     - Not built yet (``crossing_supply_ss_rescap_low`` and
       ``crossing_supply_ff_hot_low`` in ``signoff/pending``).
   * - F38
     - serious
     - Icp*R1 moves 1.41 to 1.63 times at the crossings, where the margin falls
       to 47 to 54.5 deg.
     - Pump reference of V/R on the same poly as R1; the loop parameters run
       at the crossings.
     - Not built yet.
   * - F39
     - moderate
     - The settling run's behavioural V-to-I lacks the delay and the lagging
       load that the same run measures.
     - Delay and lagging load in the behavioural cell, its first ten cycles
       held against the transistor run.
     - Not built yet.
   * - F40
     - serious
     - model_error_pct compares vctrl once a cycle and passes models with no
       V-to-I delay or C1 doubled.
     - The C1 node compared as well, a frequency-step case, and the step lag
       held against the pole and delay.
     - Not built yet.
   * - F41
     - moderate
     - The jitter estimate's rail check reads 13.7 % at ss, and several blocks
       are not counted.
     - Rail check diagnosed, kicks at N = 16, uncounted blocks named.
     - Not built yet.
   * - F42
     - serious
     - The divider has several DC states, so the whole-chip operating point
       failed with the extracted divider.
     - ``.ic`` on i, ib, q and qb in every transient deck that holds the
       divider, agreeing with the clock level at the start; 1 kH holds on the
       outputs in the decks whose AC analysis needs the same state (vctrl load,
       osc); the shunts removed; the divider's ``layout`` key in
       ``signoff/gazquad.toml``.
     - ``tests/test_operating_point.py`` (loop deck start and vctrl load deck
       at tt, ss and ff, schematic and extraction). Every deck run through the
       project's runners fails on the transient fallback, and the load deck on
       a hold current over 1 uA. Benches ``osc``, ``blocks``, ``loop`` and
       ``spacing`` simulate the extracted divider.
   * - F43
     - moderate
     - The outputs were not mirror images: i beside load_i4 and ib beside
       load_i_fixed, links of unequal length.
     - Each pair drawn about the sample line with the same neighbours and
       links of equal length.
     - ``python3 -m gazquad.couplings`` on the extraction (largest difference
       between partners 0.085 fF for i and ib, 0.098 fF for q and qb, against
       1.31 and 1.41 fF before). Bench ``quad`` of
       ``signoff/quad_divider.toml``: ``i_ib_error_deg`` and
       ``q_qb_error_deg``.
   * - F44
     - minor
     - The layout fault's header said the varactors on the strap float.
     - Header made true: only the outer diffusion of the edge finger of q's
       16-unit varactor floats.
     - ``tests/faults/quad_load_via_missing.patch``, caught by ``lvs``.
   * - F45
     - minor
     - The README said every bench simulates the divider's extraction while
       the gazquad benches simulated its schematic.
     - The gazquad benches now simulate the extraction, and the README says
       what each configuration simulates.
     - README, sections 2 and 3.
   * - F46
     - serious
     - The skew search on one polarity of I-to-Q puts half that route's offset
       on every spacing.
     - Both polarities converted at the start of SKEW, the search run against
       the auto-zero code plus their mean.
     - ``tests/test_trim_logic.py`` (an I-to-Q route offset of -2.27 deg
       left out of the trim) and ``spacing.trimmed_error_deg`` in every
       sample.
   * - F47
     - serious
     - The two polarities share no pulse cell or merge input, so route
       mismatch is halved, not cancelled.
     - I and Q spacing chopped as well; truncating conversions with a
       half-code correction in the solve.
     - Detector testbench reverse readings and ``reverse_gain_ratio``; the
       spacing bench's readings minus edges.
   * - F48
     - serious
     - A registered comparator with one-cycle waits acts on a strobe taken
       before the DAC moved.
     - DAC after the averaging RC. In a conversion the DAC shows the next
       trial from the decision register, strobed half a cycle later; a source
       change waits 5 cycles, a start 6, a duty step 3 and a skew step 4
       (4 and 5 for steps of 4 codes or more).
     - Detector testbench DAC settling against the half cycle before the
       strobe; the trim testbench's settling check at every strobe
       (``tests/test_trim_logic.py``). The first strobe after a source step
       comes 70 ns after it, against the 55 to 87 ns the averages take, open
       in the design notes.
   * - F49
     - serious
     - Logic clocked by ref cannot time its own missing edge.
     - In BAND, I cycles counted between reference edges; elsewhere the
       fb-domain watchdog, with the one-edge gap stated.
     - Not built yet.
   * - F50
     - serious
     - The rebase lets ``locked`` return on a slipping loop.
     - ``locked`` dropped after 16 cycles of early or late, 2^14 cycles before
       it returns, a railed case at 0.03 % in the logic bench.
     - Not built yet.

5. Faults found after sign-off
==============================

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - ff, 1.89 V, 27 C, N = 16: band 0 counts 68 at vdd/2, the fixed
       4-count margin refuses it, and the PLL never locks.
     - End-band margins from the least pull: refused at 73 and under 63 counts.
     - Logic bench ``lock_n16_ff_27c`` and ``lock_n16_ff_125c``.
   * - P2
     - moderate
     - ss, -40 C, 1.71 V: I-to-IB, Q-to-QB spread 0.71 deg sigma;
       other draws trimmed to 2.05 deg.
     - Latch sample PMOS 8 to 12 um, loads 1.24 times: 0.54 deg sigma.
     - ``make spacing-cold``: 0.49 to 1.14 deg.
