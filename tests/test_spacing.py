# ----------------------------------------------------------------------------
# test_spacing.py   trim events and spacing errors
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gazquad import measure, spacing

CASES = Path(__file__).resolve().parent / "cases"


def quadrature(spacings_deg, period=2e-9, periods=12, edge=60e-12, step=4e-12, high=1.8,
               high_fraction=(0.45, 0.55, 0.47, 0.52)):
    """Four phases with the given rising-edge spacings and unequal high times."""
    time = np.arange(0.0, periods * period, step)
    starts = np.concatenate(([0.0], np.cumsum(spacings_deg[:3]))) / 360 * period + 0.3e-9
    waves = []
    for start, fraction in zip(starts, high_fraction):
        phase = ((time - start) % period) / period
        rise = edge / period
        value = np.where(phase < rise, phase / rise,
                         np.where(phase < fraction, 1.0,
                                  np.where(phase < fraction + rise, 1 - (phase - fraction) / rise, 0.0)))
        waves.append(value * high)
    return time, waves


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------
GOOD_LOG = """\
Circuit: * spacing bench
trim_event start 110.0000
trim_event decision 250.0000 select 1 dac 64 duty 16 skew 16 out 1
trim_event decision 290.0000 select 1 dac 32 duty 16 skew 16 out 0
trim_event decision 400.0000 select 2 dac 40 duty 16 skew 16 out 1
trim_event done 1400.0000 zero 40 duty 13 skew 17 saturated 0 target 45 forward 30 reverse 61
trim_event selftest 1450.0000
trim_event decision 1500.0000 select 11 dac 40 duty 13 skew 17 out 0
trim_event valid 2300.0000 errors 3 -6 1 2 largest 6 index 1 saturated 0 forward 38 41 36 reverse 42 39 44
"""


def test_events_known_answer():
    result = spacing.sequence(spacing.parse_events(GOOD_LOG))
    assert result["start_s"] == pytest.approx(110e-9)
    assert result["zero_end_s"] == pytest.approx(290e-9)
    assert result["done_s"] == pytest.approx(1400e-9)
    assert result["selftest_s"] == pytest.approx(1450e-9)
    assert result["valid_s"] == pytest.approx(2300e-9)
    assert (result["zero_code"], result["duty_code"], result["skew_code"]) == (40, 13, 17)
    assert (result["skew_target"], result["skew_forward"], result["skew_reverse"]) == (45, 30, 61)
    assert result["selftest_codes"] == (3, -6, 1, 2)
    assert (result["selftest_largest"], result["selftest_index"]) == (6, 1)
    assert result["forward"] == (38, 41, 36)
    assert result["reverse"] == (42, 39, 44)
    assert result["decisions"] == 4


def test_events_garbled_line_fails():
    with pytest.raises(spacing.EventError):
        spacing.parse_events(GOOD_LOG.replace("duty 13 skew 17 out", "duty 13 skew out"))
    with pytest.raises(spacing.EventError):
        spacing.parse_events(GOOD_LOG.replace("errors 3 -6 1 2", "errors 3 -6 1"))
    with pytest.raises(spacing.EventError):
        spacing.parse_events(GOOD_LOG.replace("forward 38 41 36", "forward 38 x 36"))
    with pytest.raises(spacing.EventError):
        spacing.parse_events(GOOD_LOG.replace("target 45 forward", "target 45 target 46 forward"))
    with pytest.raises(spacing.EventError):
        spacing.parse_events("trim_event done soon zero 1\n")
    with pytest.raises(spacing.EventError):
        spacing.sequence(spacing.parse_events(GOOD_LOG.replace("index 1", "index 4")))


def test_events_missing_or_out_of_order_fail():
    without_valid = "\n".join(line for line in GOOD_LOG.splitlines() if "valid" not in line)
    with pytest.raises(spacing.EventError):
        spacing.sequence(spacing.parse_events(without_valid))
    with pytest.raises(spacing.EventError):
        spacing.parse_events(GOOD_LOG.replace(" reverse 42 39 44", ""))
    swapped = GOOD_LOG.replace("selftest 1450.0000", "selftest 1300.0000")
    with pytest.raises(spacing.EventError):
        spacing.sequence(spacing.parse_events(swapped))
    with pytest.raises(spacing.EventError):
        spacing.sequence([])


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------
def read_case(name):
    return (CASES / "spacing" / name).read_text()


def test_log_stopped_on_valid_counts_reversals():
    assert spacing.check_log(read_case("stopped.log")) == (2, True)
    assert spacing.check_log(read_case("stopped_iteration.log")) == (2, True)


def test_log_that_ran_to_the_limit_did_not_stop():
    assert spacing.check_log(read_case("limit.log")) == (0, False)


def test_log_pause_without_the_breakpoint_fails():
    with pytest.raises(spacing.EventError):
        spacing.check_log(read_case("interrupted.log"))
    # a convergence failure before the breakpoint is not part of the stop
    early = read_case("stopped_iteration.log").replace(
        "trim_event start 39.1210", "trim_event start 39.1210\ndoAnalyses: Too many iterations without convergence")
    with pytest.raises(spacing.EventError):
        spacing.check_log(early)


def test_log_failure_lines_fail():
    with pytest.raises(spacing.EventError):
        spacing.check_log(read_case("failed.log"))
    garbled = read_case("stopped.log").replace("(2.7913e-07->2.791266104e-07)", "(soon)")
    with pytest.raises(spacing.EventError):
        spacing.check_log(garbled)
    twice = read_case("stopped.log").replace("ngspice-45 done", "2 : condition met: stop  when v(finished) > 0.9")
    with pytest.raises(spacing.EventError):
        spacing.check_log(twice)


# ----------------------------------------------------------------------------
# Spacings and errors
# ----------------------------------------------------------------------------
def test_window_spacings_known_answer():
    wanted = [93.0, 88.5, 91.0, 87.5]
    time, waves = quadrature(wanted)
    result = spacing.window_spacings(time, waves, 0.9, 2e-9, 22e-9)
    assert result == pytest.approx(wanted, abs=0.02)


def test_window_spacings_swapped_phase_is_seen():
    wanted = [93.0, 88.5, 91.0, 87.5]
    time, waves = quadrature(wanted)
    swapped = [waves[0], waves[2], waves[1], waves[3]]
    with pytest.raises(measure.MeasurementError):
        spacing.window_spacings(time, swapped, 0.9, 2e-9, 22e-9)


def test_window_excludes_edges_outside_it():
    time, early = quadrature([80.0, 100.0, 80.0, 100.0])
    _, late = quadrature([92.0, 88.0, 92.0, 88.0])
    split = 10e-9
    waves = [np.where(time < split, a, b) for a, b in zip(early, late)]
    result = spacing.window_spacings(time, waves, 0.9, 12e-9, 23e-9)
    assert result == pytest.approx([92.0, 88.0, 92.0, 88.0], abs=0.02)
    with pytest.raises(measure.MeasurementError):
        spacing.window_spacings(time, waves, 0.9, 12e-9, 12e-9)


def test_errors_and_largest_with_sign_in_both_orders():
    errors = spacing.errors_deg([91.0, 87.5, 92.0, 89.5])
    assert errors == pytest.approx([1.0, -2.5, 2.0, -0.5])
    assert spacing.largest(errors) == pytest.approx(-2.5)
    assert spacing.largest(errors[::-1]) == pytest.approx(-2.5)
    assert spacing.largest([0.3, 1.2]) == pytest.approx(1.2)
    assert spacing.largest([1.2, 0.3]) == pytest.approx(1.2)


def test_errors_reject_garbled_spacings():
    with pytest.raises(measure.MeasurementError):
        spacing.errors_deg([90.0, 90.0, 90.0])
    with pytest.raises(measure.MeasurementError):
        spacing.errors_deg([90.0, 90.0, 90.0, np.nan])
    with pytest.raises(measure.MeasurementError):
        spacing.errors_deg([90.0, 90.0, 90.0, 45.0])
    with pytest.raises(measure.MeasurementError):
        spacing.largest([])


def test_pair_errors_known_answer():
    i_ib, q_qb = spacing.pair_errors([1.0, -2.5, 2.0, -0.5])
    assert i_ib == pytest.approx(-1.5)
    assert q_qb == pytest.approx(-0.5)


def test_reading_edges_known_answer():
    assert spacing.reading_edges([1.0, -2.5, 2.0, -0.5]) == pytest.approx((-1.5, -0.5, 3.0))
    assert spacing.reading_edges([-0.5, 2.0, -2.5, 1.0]) == pytest.approx((1.5, -0.5, -3.0))


def test_selftest_error_is_per_spacing():
    edges = [0.50, -1.01, 0.20, 0.31]
    # the self-test reads every spacing within 0.125 deg except Q->IB
    assert spacing.selftest_error_deg((4, -6, 2, 2), edges) == pytest.approx(0.26)
    # both orders of a pair of opposite sign: the swapped reading scores the
    # sum of the two, not the difference of the two largest
    swapped = [-1.01, 1.25, 0.0, -0.24]
    assert spacing.selftest_error_deg((10, -8, 0, -2), swapped) == pytest.approx(2.26)
    assert spacing.selftest_error_deg((-8, 10, 0, -2), swapped) == pytest.approx(0.01)
    # a factor of two in the scale is seen
    assert spacing.selftest_error_deg((8, -16, 4, 4), [1.0, -2.0, 0.5, 0.5]) == pytest.approx(0.0)
    assert spacing.selftest_error_deg((16, -32, 8, 8), [1.0, -2.0, 0.5, 0.5]) == pytest.approx(2.0)


def test_selftest_error_rejects_garbled_input():
    with pytest.raises(measure.MeasurementError):
        spacing.selftest_error_deg((1, 2, 3), [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(measure.MeasurementError):
        spacing.selftest_error_deg((1, 2, 3, 4), [0.0, float("nan"), 0.0, 0.0])


def test_chopped_readings_known_answer():
    readings = spacing.chopped_readings_deg((38, 41, 36), (42, 39, 48))
    assert readings == pytest.approx([0.5, -0.25, 1.5])
    with pytest.raises(measure.MeasurementError):
        spacing.chopped_readings_deg((38, 41), (42, 39, 48))


def test_largest_must_match_the_errors():
    spacing.check_largest((3, -6, 1, 2), 6, 1)
    spacing.check_largest((-6, 3, 1, 2), 6, 0)
    with pytest.raises(spacing.EventError):
        spacing.check_largest((3, -6, 1, 2), 6, 0)
    with pytest.raises(spacing.EventError):
        spacing.check_largest((3, -6, 1, 2), 3, 0)

