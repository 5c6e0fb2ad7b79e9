# ----------------------------------------------------------------------------
# test_measure.py   known answers for the waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gazquad import measure


def square(frequency, duty=0.5, delay=0.0, stop=40e-9, edge=50e-12, step=5e-12, high=1.8):
    """Trapezoid clock with linear edges, starting low."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    rise = edge / period
    fall_start = duty
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < fall_start, 1.0,
                              np.where(phase < fall_start + rise, 1 - (phase - fall_start) / rise, 0.0)))
    value[time < delay] = 0.0
    return time, value * high


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------
def test_crossings_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([2.5])


def test_frequency_of_known_clock():
    time, value = square(1e9)
    assert measure.frequency(time, value, 0.9, start=2e-9) == pytest.approx(1e9, rel=1e-3)
    time, value = square(0.5e9)
    assert measure.frequency(time, value, 0.9, start=2e-9) == pytest.approx(0.5e9, rel=1e-3)


def test_frequency_counts_rising_edges_only():
    # Rising edges every 1 ns while the high time grows from 215 to 800 ps, so
    # the falling edges span 1.5 % less than the rising ones.
    period, count = 1e-9, 40
    points_t, points_v = [0.0], [0.0]
    for k in range(1, count + 1):
        fall = k * period + (0.2 + 0.6 * k / count) * period
        points_t += [k * period, k * period + 10e-12, fall, fall + 10e-12]
        points_v += [0.0, 1.8, 1.8, 0.0]
    time = np.arange(0.0, (count + 1) * period, 1e-12)
    value = np.interp(time, points_t, points_v)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1e9, rel=1e-4)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, value, 0.5)


def test_flat_waveform_has_no_frequency():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.9)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------
def test_phase_error_sign_follows_lag():
    reference = np.arange(30) * 20e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(30, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(30, -30e-12))


def test_lock_error_takes_the_tail_and_the_largest_in_either_order():
    reference = np.arange(40) * 20e-9
    offsets = np.zeros(40)
    offsets[:10] = 900e-12
    offsets[25] = -40e-12
    offsets[30] = 10e-12
    worst, tail = measure.lock_error(reference, reference + offsets, cycles=20)
    assert worst == pytest.approx(40e-12)
    assert tail.size == 20
    offsets[25], offsets[30] = 10e-12, -40e-12
    worst_reversed, _ = measure.lock_error(reference, reference + offsets, cycles=20)
    assert worst_reversed == pytest.approx(40e-12)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(measure.MeasurementError):
        measure.lock_error(np.arange(5) * 20e-9, np.arange(5) * 20e-9, cycles=20)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1.0])


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------
def quadrature_edges(period, offsets_deg, count=10):
    base = np.arange(count) * period
    return [base + (90 * k + offsets_deg[k]) / 360 * period for k in range(4)]


def test_spacings_of_ideal_quadrature():
    edges = quadrature_edges(2e-9, [0, 0, 0, 0])
    assert measure.spacings(*edges) == pytest.approx([90, 90, 90, 90], abs=1e-6)


def test_spacings_see_a_late_q_edge():
    edges = quadrature_edges(2e-9, [0, 2.0, 0, 0])
    assert measure.spacings(*edges) == pytest.approx([92, 88, 90, 90], abs=1e-6)


def test_spacings_reject_swapped_phases():
    i, q, ib, qb = quadrature_edges(2e-9, [0, 0, 0, 0])
    with pytest.raises(measure.MeasurementError):
        measure.spacings(i, ib, q, qb)


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------
def test_spur_of_known_ripple():
    # 1 mV at 250 MHz/V is 250 kHz of deviation: index 5e-3 at the oscillator,
    # 2.5e-3 after the divide-by-2, sideband 1.25e-3 = -58.06 dBc.
    assert measure.spur_dbc(1e-3, 250e6, 50e6) == pytest.approx(-58.06, abs=0.01)
    assert measure.spur_dbc(2e-3, 250e6, 50e6) == pytest.approx(-58.06 + 6.02, abs=0.01)
    assert measure.spur_dbc(1e-3, 250e6, 50e6, output_division=1) == pytest.approx(-52.04, abs=0.01)


def test_spur_rejects_bad_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(1e-3, -250e6, 50e6)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(-1e-3, 250e6, 50e6)
