# ----------------------------------------------------------------------------
# test_lockfigure.py   settled lock figure, slips and the loop deck header
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gazquad import loop, measure, spice
from test_measure import square

VDD = 1.8
PERIOD = 20e-9
CYCLES = 60


def reference_edges(cycles=CYCLES):
    return 5e-9 + PERIOD * np.arange(cycles)


def end_of(reference):
    return reference[-1] + PERIOD / 2


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_constant_lag_is_settled():
    reference = reference_edges()
    lock = loop.settled_lock(reference, reference + 12e-12, end_of(reference))
    assert lock["error"] == pytest.approx(12e-12, abs=1e-15)
    assert lock["mean"] == pytest.approx(12e-12, abs=1e-15)
    assert lock["trend"] == pytest.approx(0, abs=1e-16)
    assert (lock["edges_min"], lock["edges_max"], lock["slips"]) == (1, 1, 0)
    assert lock["settled"]


def test_sign_follows_the_edge_order():
    reference = reference_edges()
    lagging = loop.settled_lock(reference, reference + 30e-12, end_of(reference))
    leading = loop.settled_lock(reference + 30e-12, reference, end_of(reference))
    assert lagging["mean"] == pytest.approx(30e-12, abs=1e-15)
    assert leading["mean"] == pytest.approx(-30e-12, abs=1e-15)
    assert leading["error"] == pytest.approx(30e-12, abs=1e-15)


def test_only_the_last_cycles_count():
    reference = reference_edges()
    offsets = np.full(CYCLES, 5e-12)
    offsets[:CYCLES - 20] = 400e-12
    lock = loop.settled_lock(reference, reference + offsets, end_of(reference))
    assert lock["error"] == pytest.approx(5e-12, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_magnitude_in_either_order(order):
    reference = reference_edges()
    tail = np.tile([3e-12, -21e-12, 8e-12, -2e-12], 5)[::order]
    offsets = np.concatenate((np.zeros(CYCLES - 20), tail))
    lock = loop.settled_lock(reference, reference + offsets, end_of(reference))
    assert lock["error"] == pytest.approx(21e-12, abs=1e-15)


def test_cut_last_cycle_is_left_out():
    reference = reference_edges()
    offsets = np.zeros(CYCLES)
    offsets[-1] = 900e-12
    lock = loop.settled_lock(reference, reference + offsets, reference[-1] + 2e-9)
    assert lock["error"] == pytest.approx(0, abs=1e-15)


# ----------------------------------------------------------------------------
# Still moving
# ----------------------------------------------------------------------------
def test_drift_is_measured_and_not_settled():
    reference = reference_edges()
    offsets = -40e-12 + 0.7e-12 * np.arange(CYCLES)
    lock = loop.settled_lock(reference, reference + offsets, end_of(reference))
    assert lock["trend"] == pytest.approx(0.7e-12, rel=0.01)
    assert not lock["settled"]
    assert lock["slips"] == 0


def test_slow_drift_under_the_bound_is_settled():
    reference = reference_edges()
    offsets = 10e-12 - 0.1e-12 * np.arange(CYCLES)
    lock = loop.settled_lock(reference, reference + offsets, end_of(reference))
    assert lock["trend"] == pytest.approx(-0.1e-12, rel=0.01)
    assert lock["settled"]


def test_settling_ring_is_not_settled():
    reference = reference_edges()
    cycle = np.arange(CYCLES)
    offsets = 300e-12 * np.exp(-cycle / 25) * np.cos(cycle / 6)
    lock = loop.settled_lock(reference, reference + offsets, end_of(reference))
    assert abs(lock["trend"]) > 0.2e-12
    assert not lock["settled"]


# ----------------------------------------------------------------------------
# Slips
# ----------------------------------------------------------------------------
def test_missing_feedback_edge_is_a_slip():
    reference = reference_edges()
    feedback = np.delete(reference + 10e-12, CYCLES - 7)
    lock = loop.settled_lock(reference, feedback, end_of(reference))
    assert (lock["slips"], lock["edges_min"], lock["edges_max"]) == (1, 0, 1)
    assert not lock["settled"]
    assert np.isnan(lock["error"])


def test_extra_feedback_edge_is_a_slip():
    reference = reference_edges()
    feedback = np.sort(np.append(reference + 10e-12, reference[-5] + 6e-9))
    lock = loop.settled_lock(reference, feedback, end_of(reference))
    assert (lock["slips"], lock["edges_min"], lock["edges_max"]) == (1, 1, 2)
    assert not lock["settled"]


def test_frequency_offset_slips_where_nearest_pairing_sees_none():
    reference = reference_edges()
    feedback = 5e-9 + PERIOD * (1 + 1 / 19) * np.arange(CYCLES)
    nearest = measure.phase_errors(reference, feedback)[-20:]
    assert np.all(np.abs(nearest) < 0.6 * PERIOD)
    lock = loop.settled_lock(reference, feedback, end_of(reference))
    assert lock["slips"] >= 1
    assert not lock["settled"]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_too_few_cycles_fail():
    reference = reference_edges(15)
    with pytest.raises(measure.MeasurementError):
        loop.settled_lock(reference, reference, end_of(reference))


@pytest.mark.parametrize("reference, feedback", [
    (np.array([1e-9, np.nan, 3e-9]), np.array([1e-9])),
    (np.array([3e-9, 2e-9, 1e-9]), np.array([1e-9])),
    (reference_edges(), np.array([2e-9, 1e-9])),
    (reference_edges(), np.array([np.inf])),
    (np.array([1e-9]), np.array([1e-9])),
])
def test_garbled_edges_fail(reference, feedback):
    with pytest.raises(measure.MeasurementError):
        loop.settled_lock(reference, feedback, 2e-6)


# ----------------------------------------------------------------------------
# Waveforms with unequal duty
# ----------------------------------------------------------------------------
def waves(reference_duty, feedback_duty, offset, stop=1.2e-6):
    time, reference = square(50e6, duty=reference_duty, stop=stop, step=10e-12, delay=5e-9)
    _, feedback = square(50e6, duty=feedback_duty, stop=stop, step=10e-12, delay=5e-9 + offset)
    phases = [square(500e6, stop=stop, step=10e-12, delay=1e-9 + k * 0.5e-9)[1] for k in range(4)]
    result = {"ref": reference, "fb": feedback, "vctrl": 0.8 + 1e5 * time,
              "idd": np.full(time.size, -3e-3)}
    result.update(dict(zip(("i", "q", "ib", "qb"), phases)))
    return time, result


@pytest.mark.parametrize("reference_duty, feedback_duty", [(0.3, 0.7), (0.7, 0.3)])
def test_rising_edges_only_with_unequal_duty(reference_duty, feedback_duty):
    time, record = waves(reference_duty, feedback_duty, -17e-12)
    figures = loop.lock_figures(time, record, VDD)
    assert figures["lock_error_ps"] == pytest.approx(17, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(-17, abs=0.5)
    assert figures["settled"]
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)


def test_vctrl_sampled_mid_cycle():
    time, record = waves(0.5, 0.5, 0.0)
    edges, vctrl = loop.vctrl_per_cycle(time, record, VDD)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, PERIOD), abs=1e-12)
    assert vctrl == pytest.approx(0.8 + 1e5 * (edges + PERIOD / 2), abs=1e-6)


# ----------------------------------------------------------------------------
# Deck header
# ----------------------------------------------------------------------------
def test_parameters_follow_the_bench_body(tmp_path):
    values = loop.closed_values(9, 0.8455, 41.2e-9, 2.4e-6)
    text = loop.deck("closed loop", tmp_path / "h.spice", tmp_path / "c.spice", values)
    body = text.index("pulse({vdd} 0 {first_edge}")
    header = text.index(".param first_edge  = 4.120000e-08")
    assert body < header < text.rindex(".end\n")
    assert ".param band        = 9" in text
    assert text.startswith("* closed loop\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.deck("closed loop", tmp_path / "h.spice", tmp_path / "c.spice",
                  loop.open_values(8, 0.9, 80e-9), bench=tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Short run started in lock
# ----------------------------------------------------------------------------
def pulses(time, edges, width=5e-9, edge=50e-12):
    """Clock of given rising-edge times with linear edges."""
    value = np.zeros(time.size)
    for start in edges:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value = np.maximum(value, rise - fall)
    return value * VDD


def inlock_record(errors, slope, output_hz=500e6, drop=None):
    stop = 15e-9 + 10.5 * PERIOD
    time = np.arange(0.0, stop, 10e-12)
    reference = 15e-9 + PERIOD * np.arange(11)
    feedback = reference + np.asarray(errors)
    if drop is not None:
        feedback = np.delete(feedback, drop)
    _, output = square(output_hz, stop=stop, step=10e-12, delay=0.3e-9)
    record = {"ref": pulses(time, reference), "fb": pulses(time, feedback, width=2e-9),
              "vctrl": 0.85 + slope * time, "idd": np.full(time.size, -2.5e-3),
              "i": output, "q": output, "ib": output, "qb": output}
    return time, record


def shrinking(first=200e-12):
    return first * np.exp(-np.arange(11) / 6)


def test_inlock_correction_of_right_sign():
    time, record = inlock_record(shrinking(), 2e4)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["right"]
    assert check["error_first_ps"] == pytest.approx(200, abs=0.5)
    assert check["error_last_ps"] == pytest.approx(200 * np.exp(-9 / 6), abs=0.5)
    assert (check["feedback_edges_per_cycle_min"], check["feedback_edges_per_cycle_max"]) == (1, 1)
    assert (check["output_edges_per_feedback_min"], check["output_edges_per_feedback_max"]) == (10, 10)
    assert check["vctrl_change_mv"] == pytest.approx(2e4 * 9.5 * PERIOD * 1e3, rel=1e-3)
    assert check["vctrl_first_step_mv"] == pytest.approx(2e4 * 0.5 * PERIOD * 1e3, rel=1e-3)
    assert check["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_inlock_early_feedback_needs_falling_vctrl():
    time, record = inlock_record(-shrinking(), -2e4)
    assert loop.inlock_figures(time, record, VDD, 10)["right"]
    time, record = inlock_record(-shrinking(), 2e4)
    assert not loop.inlock_figures(time, record, VDD, 10)["right"]


def test_inlock_overshoot_keeps_the_first_step():
    time, record = inlock_record(200e-12 * np.cos(np.arange(11) / 3.5), 0.0)
    record["vctrl"] = 0.85 + 3e-3 * np.sin(2 * np.pi * (time - 15e-9) / (12 * PERIOD))
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["vctrl_change_mv"] < 0 < check["vctrl_first_step_mv"]
    assert check["right"]


def test_inlock_growing_error_is_wrong():
    time, record = inlock_record(shrinking()[::-1], 2e4)
    assert not loop.inlock_figures(time, record, VDD, 10)["right"]


def test_inlock_missing_feedback_edge_is_wrong():
    time, record = inlock_record(shrinking(), 2e4, drop=4)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["feedback_edges_per_cycle_min"] == 0
    assert not check["right"]


def test_inlock_wrong_output_count_is_wrong():
    time, record = inlock_record(shrinking(), 2e4, output_hz=450e6)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["output_edges_per_feedback_min"] == 9
    assert not check["right"]


def test_inlock_overshoot_past_zero_is_right():
    # fb late by 81 ps, corrected through zero to -98 ps by the last cycle
    errors = np.concatenate((81e-12 * np.cos(np.arange(11) * np.pi / 9.5)[:10], [-98e-12]))
    errors[9] = -98e-12
    time, record = inlock_record(errors, 0.0)
    record["vctrl"] = 0.85 + 3e-3 * np.sin(2 * np.pi * (time - 15e-9) / (16 * PERIOD))
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["error_last_ps"] == pytest.approx(-98, abs=0.5)
    assert check["correction_ps"] < 0
    assert check["right"]


@pytest.mark.parametrize("sign", [1, -1])
def test_inlock_correction_away_from_zero_is_wrong(sign):
    # vctrl moves the right way but the error grows at its first change
    errors = sign * 200e-12 * (1 + 0.2 * np.arange(11))
    time, record = inlock_record(errors, sign * 2e4)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert check["correction_cycle"] == 1
    assert check["correction_ps"] == pytest.approx(sign * 40, abs=0.5)
    assert not check["right"]
    time, record = inlock_record(sign * 200e-12 * (1 - 0.2 * np.arange(11)), sign * 2e4)
    assert loop.inlock_figures(time, record, VDD, 10)["right"]


def test_inlock_late_first_correction_is_found():
    errors = np.array([500, 498, 420, 300, 180, 80, 10, -30, -50, -55, -50]) * 1e-12
    time, record = inlock_record(errors, 2e4)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert (check["correction_cycle"], check["correction_ps"]) == (2, pytest.approx(-80, abs=0.5))
    assert check["right"]


def test_inlock_correction_beyond_zero_is_wrong():
    errors = np.array([200, -260, 250, -240, 230, -220, 210, -200, 190, -180, 170]) * 1e-12
    time, record = inlock_record(errors, 2e4)
    assert not loop.inlock_figures(time, record, VDD, 10)["right"]


def test_inlock_without_correction_is_wrong():
    time, record = inlock_record(np.full(11, 200e-12) + np.arange(11) * 1e-12, 2e4)
    check = loop.inlock_figures(time, record, VDD, 10)
    assert math.isnan(check["correction_cycle"])
    assert not check["right"]


@pytest.mark.parametrize("errors, step, expected", [
    ([100e-12, 95e-12, 60e-12], 1.0, (2, -40e-12)),
    ([-100e-12, -95e-12, -60e-12], -1.0, (2, 40e-12)),
])
def test_first_correction_known_answer(errors, step, expected):
    index, change = loop.first_correction(errors)
    assert (index, change) == (expected[0], pytest.approx(expected[1], abs=1e-15))
    assert loop.correction_right(errors, step)
    assert not loop.correction_right(errors, -step)


@pytest.mark.parametrize("errors", [[], [100e-12], [math.nan, 1e-12, 2e-12], [0.0, 1e-12]])
def test_first_correction_garbled_fails(errors):
    with pytest.raises(measure.MeasurementError):
        loop.first_correction(errors)


def test_inlock_garbled_record_fails():
    time, record = inlock_record(shrinking(), 2e4)
    record["vctrl"][100] = math.nan
    with pytest.raises(measure.MeasurementError):
        loop.inlock_figures(time, record, VDD, 10)
    time, record = inlock_record(shrinking(), 2e4)
    record["fb"] = record["fb"][:-5]
    with pytest.raises(measure.MeasurementError):
        loop.inlock_figures(time, record, VDD, 10)


def test_inlock_counts_i_between_feedback_edges():
    # A 1 ns step pulls I half its period against the reference, so one reference
    # cycle holds 11 rising edges of I, while every feedback period holds 10.
    errors = 1e-9 * np.exp(-np.arange(11) / 3)
    time, record = inlock_record(errors, 2e4)
    feedback = 15e-9 + PERIOD * np.arange(11) + errors
    starts = np.concatenate([edge - 0.4e-9 + 2e-9 * np.arange(10)
                             for edge in np.concatenate((feedback, [feedback[-1] + PERIOD]))])
    record["i"] = pulses(time, starts, width=1e-9)
    check = loop.inlock_figures(time, record, VDD, 10)
    reference = 15e-9 + PERIOD * np.arange(10)
    per_reference = [np.sum((starts >= edge - PERIOD / 2) & (starts < edge + PERIOD / 2))
                     for edge in reference]
    assert max(per_reference) == 11
    assert (check["output_edges_per_feedback_min"], check["output_edges_per_feedback_max"]) == (10, 10)
    assert check["right"]


def test_inlock_needs_its_cycles():
    time, record = inlock_record(shrinking(), 2e4)
    with pytest.raises(measure.MeasurementError):
        loop.inlock_figures(time, record, VDD, 12)


# ----------------------------------------------------------------------------
# Behavioural oscillator and dividers of the settling run
# ----------------------------------------------------------------------------
SETTLING_DECK = """* settling cells
.include {header}
.include {library}
.include {ring}
.include {settling}
.param osc_vctrl=0.85 osc_hz=1.0e9 osc_kvco=250e6 vi_pole=30e6 vi_input=50f
.param divider_delay={delay}
vdd vdd 0 {{vdd}}
vctrl vctrl_source 0 {vctrl}
rctrl vctrl_source vctrl 1k
xvco vctrl 0 0 0 0 0 0 iring vdd 0 vco_bias
xring iring ring_out vdd 0 ring
vclock clock 0 pulse(0 {{vdd}} 10n 20p 20p 9.98n 20n)
xdivider clock 0 0 fb vdd 0 feedback_divider
.ic v(xring.x)=1 v(xring.y)=0
.options method=trap
.tran 100p 1u 0 100p
.control
run
wrdata settling.txt v(ring_out) v(clock) v(fb)
.endc
.end
"""


def settling_edges(tmp_path, vctrl, delay):
    behavioural = spice.ROOT / "benches" / "behavioural"
    header = tmp_path / "header.spice"
    header.write_text(spice.design_header(spice.Corner("tt")))
    deck = SETTLING_DECK.format(header=header, library=spice.CELL_LIBRARY,
                                ring=behavioural / "ring.spice", vctrl=vctrl, delay=delay,
                                settling=behavioural / "settling.spice")
    spice.run(deck, tmp_path, "settling")
    table = np.array(spice.read_table(tmp_path / "settling.txt"))
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return [measure.crossings(time[keep], table[keep, column], VDD / 2, "rise")
            for column in (1, 3, 5)]


@pytest.mark.parametrize("vctrl, delay", [(0.85, 150e-12), (0.95, 400e-12)])
def test_settling_cells_run_at_the_fitted_rate(tmp_path, vctrl, delay):
    ring, clock, feedback = settling_edges(tmp_path, vctrl, delay)
    ring = ring[ring > 200e-9]
    periods = np.diff(ring)
    assert 1 / np.mean(periods) == pytest.approx((1.0e9 + 250e6 * (vctrl - 0.85)) / 20, rel=2e-3)
    assert np.std(periods) < 1e-12
    # the restoring stages add 170 ps behind a 150 ps RC and 270 ps behind 400 ps
    # at tt, and the rising clock edge gives the rising fb edge
    lag = feedback[:10] - clock[:10]
    assert np.all((lag > delay + 100e-12) & (lag < delay + 300e-12))
