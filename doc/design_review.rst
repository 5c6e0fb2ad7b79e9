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
       ``loop_filter_preset_settle_us``. The logic's sequence is open
       (``logic``).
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
     - Open: ``gazquad:spec:jitter`` (model estimate not built).
   * - R5
     - serious
     - Two 5 ns poles leave 1.4 deg of ripple in a duty reading, sampled at a
       fixed phase.
     - Three 5 ns poles, three reference cycles a decision, decisions clocked
       from the feedback divider in the spacing bench.
     - Open: ``spacing`` (spacing bench) and ``gazquad:spec:selftest_reading``.
   * - R6
     - moderate
     - One-bit decisions leave the comparator offset uncancelled.
     - Auto-zero through the detector's zero source; comparator offset sigma
       of 1.5 mV or less.
     - Open: ``spacing``, ``gazquad:spec:spacing_trimmed``.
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
     - Open: ``logic``.
   * - R9
     - serious
     - A lost reference is never flagged because the logic runs on it.
     - Watchdog on fb sets ``ref_lost``, clears ``locked`` and disables the
       PFD and pump.
     - Open: ``logic``.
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
     - The CPU time of every bench at tt, in the README.

2. Plan review, second round
============================

The second round worked cases through the plan by reading only. Each case was
then run on the shortest bench that shows it where a bench exists. The figures in
this table come from the transistor schematics in the CI run of ``signoff run``,
except the earlier drift of 10.8 %, from an osc bench run while designing.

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
       across the range, since vctrl absorbs only about 60 MHz.
     - The band current's reference voltage carries a positive temperature
       coefficient against the ring's slowing, which takes the fixed-band drift
       from 10.8 % to 3 to 6 %. Not yet enough at ss.
     - Bench ``osc``: ``drift_pct`` against the project row
       ``band_temperature_drift`` (4.5 % at most). It misses at ss (6.2 %)
       and stands in ``signoff/pending``.
   * - C2
     - serious
     - A self-test built on duty cycle reads only half of a rising-edge error
       and reads falling-edge errors that the ADC never sees.
     - Detector sources formed from rising edges only: each is a pair of
       matched set-reset latches set by one tap's rising edge and reset by
       another's, with set and reset swapped between the pair.
     - ``circuits/spacing_detector.spice``; its reading is open
       (``gazquad:spec:selftest_reading``).
   * - C3
     - moderate
     - Recovery after a lost reference is undefined, and a sticky flag that
       gates the pump blocks relock.
     - The PFD and pump are gated by live reference detection, the sequence
       restarts from PRESET when the reference returns, and the sticky flag
       is status only, cleared by a register write.
     - Open: ``logic``.
   * - C4
     - serious
     - ``early`` sees only late feedback, so lock can be declared with the
       oscillator 0.3 % fast.
     - Second flip-flop ``late`` sampling up or dn on fb delayed by about
       2 ns; lock requires both low.
     - Bench ``blocks``: ``pfd_late_lead_3ns`` and ``pfd_early_lag_3ns``.
       The logic's use of both is open (``logic``).
   * - C5
     - serious
     - The supply bench without the bias block misses its supply sensitivity.
     - The transistor bias block is in every ``osc`` run on the same vdd.
     - Bench ``osc``: ``supply_pct``.
   * - C6
     - moderate
     - The phase margin ignores the lag of the V-to-I converter and mirror.
     - The vctrl-to-ring-current bandwidth is measured at each corner and
       enters the crossover and phase margin as a pole.
     - Bench ``osc``: ``vi_bandwidth_mhz``; bench ``blocks``:
       ``phase_margin_model_deg``.
