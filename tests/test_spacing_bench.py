# ----------------------------------------------------------------------------
# test_spacing_bench.py   the spacing bench's clock: ring_out duty and reruns
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import spacing as bench
from gazquad import measure, spice


def square(duty, periods=40, period=1e-9, points=2000):
    """A 0/1 square wave of this duty, rising at each whole period."""
    time = np.arange(periods * points) * period / points
    phase = (time / period) % 1.0
    return time, (phase < duty).astype(float)


def test_ring_out_duty_known_answer():
    time, wave = square(0.48)
    assert bench.ring_out_duty(time, wave, 0.5) == pytest.approx(48.0, abs=0.1)
    time, wave = square(0.25)
    assert bench.ring_out_duty(time, wave, 0.5) == pytest.approx(25.0, abs=0.1)


def test_ring_out_duty_inverted_wave_reads_the_other_duty():
    time, wave = square(0.30)
    assert bench.ring_out_duty(time, 1.0 - wave, 0.5) == pytest.approx(70.0, abs=0.1)


def test_ring_out_duty_without_edges_fails():
    time = np.linspace(0, 40e-9, 1000)
    with pytest.raises(measure.MeasurementError):
        bench.ring_out_duty(time, np.zeros_like(time), 0.5)


def readings(*values):
    """A run_once that returns its call's clock_high and the next reading."""
    calls = []

    def run_once(clock_high):
        calls.append(clock_high)
        return ("run", len(calls)), values[len(calls) - 1]
    return run_once, calls


def test_reading_within_tolerance_runs_once():
    run_once, calls = readings(49.45)
    result, reading, count = bench.run_at_ring_duty(run_once, 0.49e-9, 49.31)
    assert (result, reading, count) == (("run", 1), 49.45, 1)
    assert calls == [0.49e-9]


def test_high_reading_shortens_the_source_for_the_second_run():
    run_once, calls = readings(49.61, 49.35)
    result, reading, count = bench.run_at_ring_duty(run_once, 0.49e-9, 49.31)
    assert count == 2 and result == ("run", 2) and reading == 49.35
    assert calls[1] == pytest.approx(0.49e-9 - 0.30e-11, rel=1e-9)


def test_low_reading_lengthens_the_source():
    run_once, calls = readings(47.98, 48.30)
    bench.run_at_ring_duty(run_once, 0.48e-9, 48.25)
    assert calls[1] == pytest.approx(0.48e-9 + 0.27e-11, rel=1e-9)


def test_two_misses_fail():
    run_once, calls = readings(47.98, 47.90)
    with pytest.raises(spice.SimulationError, match="after 2 runs"):
        bench.run_at_ring_duty(run_once, 0.48e-9, 48.25)
    assert len(calls) == 2
