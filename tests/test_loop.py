# ----------------------------------------------------------------------------
# test_loop.py    lock figures from known closed-loop waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gazquad import loop, measure, spice
from test_measure import square

VDD = 1.8
STOP = 1.2e-6


def waveforms(feedback_offset, supply_current=-2e-3):
    time, reference = square(50e6, stop=STOP, step=10e-12, delay=5e-9)
    _, feedback = square(50e6, stop=STOP, step=10e-12, delay=5e-9 + feedback_offset)
    phases = [square(500e6, stop=STOP, step=10e-12, delay=1e-9 + k * 0.5e-9)[1] for k in range(4)]
    waves = {"ref": reference, "fb": feedback, "vctrl": np.full(time.size, 0.9),
             "idd": np.full(time.size, supply_current)}
    waves.update(dict(zip(("i", "q", "ib", "qb"), phases)))
    return time, waves


def test_lock_figures_of_known_loop():
    time, waves = waveforms(12e-12)
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["spacings_deg"] == pytest.approx([90, 90, 90, 90], abs=0.1)


def test_lock_error_is_a_magnitude_with_a_signed_mean():
    time, waves = waveforms(-12e-12)
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(-12, abs=0.5)


def test_power_must_come_from_the_supply():
    time, waves = waveforms(0.0, supply_current=2e-3)
    with pytest.raises(measure.MeasurementError):
        loop.lock_figures(time, waves, VDD)


def start_up_feedback(stop=100e-9, step=10e-12):
    """Feedback with a short first period, as the divider gives after start-up."""
    time = np.arange(0.0, stop, step)
    edges = [6e-9, 18e-9, 38e-9, 58e-9, 78e-9, 98e-9]
    value = np.zeros(time.size)
    for edge in edges:
        value[(time >= edge) & (time < edge + 10e-9)] = VDD
    return time, value, edges


def test_first_reference_edge_skips_the_short_start_up_period():
    time, feedback, edges = start_up_feedback()
    edge = loop.first_reference_edge(time, feedback, VDD)
    assert edges[2] - edge == pytest.approx(1.04e-9, abs=20e-12)


def test_first_reference_edge_of_a_steady_divider():
    time, feedback = square(50e6, stop=100e-9, step=10e-12, delay=7e-9)
    edge = loop.first_reference_edge(time, feedback, VDD)
    first = measure.crossings(time, feedback, VDD / 2, "rise")[1]
    assert first - edge == pytest.approx(1.04e-9, abs=1e-12)


def test_first_reference_edge_needs_feedback():
    time = np.linspace(0, 60e-9, 100)
    with pytest.raises(measure.MeasurementError):
        loop.first_reference_edge(time, np.zeros(100), VDD)


def test_record_with_wrong_columns_fails(tmp_path):
    record = tmp_path / "loop.txt"
    record.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(spice.SimulationError):
        loop.read_record(record)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spice.SimulationError):
        loop.read_record(empty)


# ----------------------------------------------------------------------------
# Unequal duty
# ----------------------------------------------------------------------------
def test_rising_edges_only_on_every_input():
    # ref at 50 %, fb at 25 % as from the divider, and four output phases whose
    # high times differ, so a falling edge anywhere moves a figure by nanoseconds
    # or tens of degrees.
    time, waves = waveforms(12e-12)
    waves["fb"] = square(50e6, duty=0.25, stop=STOP, step=10e-12, delay=5e-9 + 12e-12)[1]
    for k, (name, duty) in enumerate(zip(("i", "q", "ib", "qb"), (0.35, 0.6, 0.45, 0.55))):
        waves[name] = square(500e6, duty=duty, stop=STOP, step=10e-12, delay=1e-9 + k * 0.5e-9)[1]
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["spacings_deg"] == pytest.approx([90, 90, 90, 90], abs=0.1)
