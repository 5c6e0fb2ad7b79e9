# ----------------------------------------------------------------------------
# test_loopgain.py  crossover and phase margin against hand values
# ----------------------------------------------------------------------------
import math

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
