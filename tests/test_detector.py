# ----------------------------------------------------------------------------
# test_detector.py   detector testbench parts and their figures
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from gazquad import blockrun, detector, spice

BENCH = spice.ROOT / "benches" / "blocks" / "spacing_detector.spice"
STEP_S = 10e-12
TAU_S = 8e-9
GAIN = 8.8e-3             # V a degree


def settling_wave(start, stop, final, kick, tau=TAU_S):
    """Time and a reading that steps at start and settles to final with tau."""
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    value = np.where(time < start, final + kick, final + kick * np.exp(-(time - start) / tau))
    return time, value


def known_readings():
    return {
        "xor":       {"supply": 1.8, "xor_a": 18.0e-3, "xor_r": -20.0e-3, "dac_step_mv": 2.3,
                      "dac_settle_ns": 9.0, "dac_settle_step_ns": 7.0, "dac_settle_full_ns": 9.0},
        "xor_late":  {"xor_b": 18.0e-3 + 2 * GAIN, "xor_b_r": -20.0e-3 + 1.9 * GAIN},
        "i_spacing": {"zero_c": -2.4e-3, "i_c": -2.4e-3 + 0.5 * GAIN, "i_r": -2.4e-3 - 1.5 * GAIN},
        "q_spacing": {"q_d": -2.4e-3 + 1.0 * GAIN, "q_r": -2.4e-3 - 3.0 * GAIN},
        "ck_duty":   {"ck_e": -2.4e-3 - 0.25 * GAIN},
        "ripple":    {"ripple_mv": 1.76},
        "idle":      {"dac_idle_ua": 3.4e-3},
    }


def known_averages(readings):
    """Each source step settles with TAU_S from a kick of 5 degrees' reading."""
    averages = {}
    for part, final, start, stop in detector.SETTLING.values():
        averages[part] = settling_wave(start, stop, readings[part][final], 5 * GAIN)
    return averages


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settling_of_a_known_exponential():
    time, value = settling_wave(90e-9, 180e-9, 0.1, 0.05)
    settled = detector.settling_time(time, value, 0.1, 0.005, 90e-9, 180e-9)
    assert settled == pytest.approx(TAU_S * math.log(10), rel=2e-3)


def test_last_crossing_takes_the_last_of_a_ringing_reading():
    time = np.linspace(0, 10e-9, 1001)
    value = np.cos(2 * np.pi * time / 4e-9) * np.exp(-time / 3e-9)
    crossing = detector.last_crossing(time, np.abs(value), 0.1, 0, 10e-9)
    assert abs(value[np.searchsorted(time, crossing)]) == pytest.approx(0.1, abs=2e-3)
    assert np.all(np.abs(value[time > crossing + 0.02e-9]) < 0.1)


def test_a_reading_that_never_leaves_its_tolerance_fails():
    time, value = settling_wave(90e-9, 180e-9, 0.1, 0.0)
    with pytest.raises(spice.SimulationError):
        detector.settling_time(time, value, 0.1, 0.005, 90e-9, 180e-9)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_figures_of_known_readings():
    readings = known_readings()
    figures = detector.figures(readings, known_averages(readings))
    assert figures["gain_mv_per_deg"] == pytest.approx(8.8)
    assert figures["gain_ratio"] == pytest.approx(GAIN / 0.01)
    assert figures["zero_offset_mv"] == pytest.approx(-2.4)
    assert figures["i_spacing_deg"] == pytest.approx(0.5)
    assert figures["q_spacing_deg"] == pytest.approx(1.0)
    assert figures["ck_duty_deg"] == pytest.approx(-0.25)
    assert figures["xor_deg"] == pytest.approx((18.0e-3 + 2.4e-3) / GAIN)
    assert figures["i_spacing_reverse_deg"] == pytest.approx(-1.5)
    assert figures["i_spacing_chopped_deg"] == pytest.approx(1.0)
    assert figures["q_spacing_chopped_deg"] == pytest.approx(2.0)
    assert figures["xor_chopped_deg"] == pytest.approx(19.0e-3 / GAIN)
    assert figures["reverse_gain_ratio"] == pytest.approx(0.95)
    assert figures["dac_step_deg"] == pytest.approx(2.3 / 8.8)
    assert figures["ripple_deg"] == pytest.approx(0.1)
    # a kick of 5 degrees settles to 0.1 degree after tau ln 50
    for name in detector.SETTLING:
        assert figures[name] == pytest.approx(1e9 * TAU_S * math.log(50), rel=2e-3)
    assert figures["settle_ns"] == max(figures[name] for name in detector.SETTLING)
    assert set(figures) == set(spice.expected_figures(BENCH.read_text()))


def test_a_missing_reading_fails():
    readings = known_readings()
    del readings["q_spacing"]["q_r"]
    with pytest.raises(spice.SimulationError, match="q_r"):
        detector.figures(readings, known_averages(readings))


def test_swapped_gain_readings_fail():
    readings = known_readings()
    late, forward = readings["xor_late"]["xor_b"], readings["xor"]["xor_a"]
    readings["xor_late"]["xor_b"], readings["xor"]["xor_a"] = forward, late
    with pytest.raises(spice.SimulationError, match="not positive"):
        detector.figures(readings, known_averages(readings))


def test_a_missing_average_fails():
    readings = known_readings()
    averages = known_averages(readings)
    del averages["i_spacing"]
    with pytest.raises(spice.SimulationError, match="i_spacing"):
        detector.figures(readings, averages)


def test_written_averages_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / detector.AVERAGE
    path.write_text(" 0 1e-3\n 1e-11 2e-3\n 1e-11 2e-3\n 2e-11 4e-3\n")
    time, value = detector.read_average(path)
    assert time.tolist() == [0, 1e-11, 2e-11] and value.tolist() == [1e-3, 2e-3, 4e-3]
    path.write_text(" 0 1e-3 0 5e-3\n 1e-11 2e-3 1e-11 6e-3\n")
    with pytest.raises(spice.SimulationError):
        detector.read_average(path)
    path.write_text(" 0 1e-3\n 2e-11 2e-3\n 1e-11 4e-3\n")
    with pytest.raises(spice.SimulationError):
        detector.read_average(path)


# ----------------------------------------------------------------------------
# Bench parts
# ----------------------------------------------------------------------------
def test_parts_of_a_bench():
    body = "Vdd vdd 0 1.8\n* part: one\n.control\ntran 1n 2n\n.endc\n* part: two\n.control\nop\n.endc\n"
    parts = spice.bench_parts(body)
    assert list(parts) == ["one", "two"]
    assert parts["one"] == "Vdd vdd 0 1.8\n* part: one\n.control\ntran 1n 2n\n.endc\n"
    assert parts["two"] == "Vdd vdd 0 1.8\n* part: two\n.control\nop\n.endc\n"
    assert spice.bench_parts("Vdd vdd 0 1.8\n.control\nop\n.endc\n") == {
        "": "Vdd vdd 0 1.8\n.control\nop\n.endc\n"}


@pytest.mark.parametrize("body", [
    "* part: one\n.control\nop\n.endc\n* part: one\n.control\nop\n.endc\n",    # named twice
    "* part: one\n.control\nop\n.endc\n* part: two\n",                        # no control
    "* part: one two\n.control\nop\n.endc\n",                                 # two names
    "* part:\n.control\nop\n.endc\n",                                         # no name
])
def test_garbled_parts_fail(body):
    with pytest.raises(spice.SimulationError):
        spice.bench_parts(body)


def test_the_detector_bench_prints_the_readings_of_each_part():
    parts = spice.bench_parts(spice.bench_body(BENCH))
    assert list(parts) == list(detector.READINGS)
    for part, body in parts.items():
        own = body[body.index(f"* part: {part}"):]
        printed = [name for line in own.splitlines() if line.startswith("print ")
                   for name in line.split()[1:]]
        assert printed == list(detector.READINGS[part]), part
        written = re.findall(r"^wrdata (\S+) dif$", own, re.MULTILINE)
        needed = any(entry[0] == part for entry in detector.SETTLING.values())
        assert written == ([detector.AVERAGE] if needed else []), part


def test_a_bench_in_parts_needs_its_figures_formed(tmp_path, monkeypatch):
    monkeypatch.setattr(blockrun, "COMBINED", {})
    with pytest.raises(spice.SimulationError, match="parts"):
        blockrun.bench_decks("spacing_detector", spice.Corner("tt"), tmp_path, tmp_path / "h",
                             tmp_path / "n")
