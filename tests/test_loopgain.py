# ----------------------------------------------------------------------------
# test_loopgain.py  crossover and phase margin against hand values
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from gazquad import loopgain

FIRST_CUT = dict(r1=12e3, c1=28.7e-12, c2=1.8e-12)


def test_first_cut_crossover_matches_hand_value():
    # By hand at 1.99 MHz: |Z| = 4.42 / (1.25e7 * 30.5 pF * 1.032) = 11.24 kOhm,
    # so |G| = 89 uA * 11.24 kOhm * 250 MHz/V / (20 * 1.25e7) = 1.00.
    frequency, margin = loopgain.crossover(89e-6, 250e6, 20, **FIRST_CUT)
    assert frequency == pytest.approx(1.99e6, rel=0.01)
    zero = 1 / (2 * math.pi * 12e3 * 28.7e-12)
    pole = 1 / (2 * math.pi * 12e3 * 28.7e-12 * 1.8e-12 / 30.5e-12)
    expected = math.degrees(math.atan(frequency / zero) - math.atan(frequency / pole))
    assert margin == pytest.approx(expected, abs=0.1)


def test_double_gain_moves_crossover_up():
    low, _ = loopgain.crossover(89e-6, 250e6, 20, **FIRST_CUT)
    high, _ = loopgain.crossover(2 * 89e-6, 250e6, 20, **FIRST_CUT)
    assert 1.6 < high / low < 2.1


def test_vi_pole_costs_its_phase():
    _, bare = loopgain.crossover(89e-6, 250e6, 20, **FIRST_CUT)
    frequency, slowed = loopgain.crossover(89e-6, 250e6, 20, vi_pole_hz=10e6, **FIRST_CUT)
    assert bare - slowed == pytest.approx(math.degrees(math.atan(frequency / 10e6)), abs=0.5)


@pytest.mark.parametrize("pump", [0.0, -89e-6, float("nan")])
def test_bad_parameters_fail(pump):
    with pytest.raises(loopgain.LoopError):
        loopgain.crossover(pump, 250e6, 20, **FIRST_CUT)


def test_farthest_from_picks_either_side_in_both_orders():
    assert loopgain.farthest_from([1.9, 2.5, 1.7], 2.0) == 2.5
    assert loopgain.farthest_from([1.7, 2.5, 1.9], 2.0) == 2.5
    assert loopgain.farthest_from([2.1, 1.5], 2.0) == 1.5
    assert loopgain.farthest_from([1.5, 2.1], 2.0) == 1.5
    with pytest.raises(loopgain.LoopError):
        loopgain.farthest_from([], 2.0)


# ----------------------------------------------------------------------------
# Phase without wrapping, sampling and the step
# ----------------------------------------------------------------------------
def test_negative_margin_is_not_read_as_a_large_one():
    # R1 = 2 kOhm puts the zero at 2.8 MHz, and the 1.5 MHz V-to-I pole takes the rest:
    # 180 + angle(G) reads about 346 deg here, where the margin is negative.
    frequency, margin = loopgain.crossover(89e-6, 250e6, 20, 2e3, 28.7e-12, 1.8e-12,
                                           vi_pole_hz=1.5e6)
    angle = math.degrees(cmath.phase(loopgain.open_loop(frequency, 89e-6, 250e6, 20, 2e3,
                                                        28.7e-12, 1.8e-12, vi_pole_hz=1.5e6)))
    assert 180 + angle > 300
    assert -20 < margin < -10
    _, sampled = loopgain.crossover(89e-6, 250e6, 20, 2e3, 28.7e-12, 1.8e-12,
                                    vi_pole_hz=1.5e6, reference_hz=50e6)
    assert sampled < 0


def test_phase_runs_on_past_minus_180_with_delay():
    phases = loopgain.phase_deg([1e6, 100e6, 1e9], 89e-6, 250e6, 20, vi_pole_hz=30e6,
                                vi_delay=2e-9, **FIRST_CUT)
    assert phases[0] > phases[1] > phases[2]
    assert phases[2] < -720


def test_delay_and_load_cost_their_phase():
    _, bare = loopgain.crossover(89e-6, 250e6, 20, **FIRST_CUT)
    frequency, delayed = loopgain.crossover(89e-6, 250e6, 20, vi_delay=2e-9, **FIRST_CUT)
    assert bare - delayed == pytest.approx(360 * frequency * 2e-9, abs=0.05)
    _, loaded = loopgain.crossover(89e-6, 250e6, 20, extra_load=0.1e-12, **FIRST_CUT)
    assert 0.2 < bare - loaded < 1.0


def test_sampling_costs_about_a_degree_at_2_mhz():
    _, bare = loopgain.crossover(89e-6, 250e6, 20, **FIRST_CUT)
    _, sampled = loopgain.crossover(89e-6, 250e6, 20, reference_hz=50e6, **FIRST_CUT)
    assert 0.5 < bare - sampled < 2
    with pytest.raises(loopgain.LoopError):
        loopgain.crossover(89e-6, 250e6, 20, reference_hz=0.0, **FIRST_CUT)


def test_integral_step_starts_and_ends_at_zero():
    times = [0.0, 50e-9, 100e-6]
    change = loopgain.integral_step(times, 1e-9, 89e-6, 250e6, 20, reference_hz=50e6, **FIRST_CUT)
    assert change[0] == pytest.approx(0.0, abs=1e-9)
    assert change[1] > 1e-3
    assert change[2] == pytest.approx(0.0, abs=1e-9)
    late = loopgain.integral_step(times, -1e-9, 89e-6, 250e6, 20, reference_hz=50e6, **FIRST_CUT)
    assert late[1] == pytest.approx(-change[1])


def test_integral_step_area_is_the_charge_over_the_gain():
    # The C1 node settles back once the frequency error has paid back the step, and
    # its area is step * N / Kvco (the phase the oscillator must make up).
    times = np.linspace(0, 40e-6, 400001)
    change = loopgain.integral_step(times, 1e-9, 89e-6, 250e6, 20, reference_hz=50e6, **FIRST_CUT)
    area = np.trapezoid(change, times)
    assert area == pytest.approx(1e-9 * 50e6 * 20 / 250e6, rel=0.01)
