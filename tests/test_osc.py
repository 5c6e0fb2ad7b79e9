# ----------------------------------------------------------------------------
# test_osc.py     band table figures and the tuning solver
# ----------------------------------------------------------------------------
import pytest

from gazquad import osc


def table(spans, control_range=(0.45, 1.35)):
    bands = [dict(band=k, f_low_mhz=low, f_high_mhz=high,
                  kvco_mhz_per_v=(high - low) / (control_range[1] - control_range[0]))
             for k, (low, high) in enumerate(spans)]
    return dict(control_range=list(control_range), bands=bands)


EVEN = table([(700 + 25 * k, 925 + 25 * k) for k in range(16)])


def test_solver_puts_vctrl_nearest_mid_range():
    band, vctrl = osc.solve(EVEN, 1000.0)
    # 1000 MHz sits at mid-range (0.9 V) of the band spanning 887.5 to 1112.5 MHz;
    # the nearest band there is band 7.5, so bands 7 and 8 tie within 0.05 V.
    assert band in (7, 8)
    assert abs(vctrl - 0.9) <= 0.05 + 1e-9
    low, high = EVEN["bands"][band]["f_low_mhz"], EVEN["bands"][band]["f_high_mhz"]
    assert low + (vctrl - 0.45) / 0.9 * (high - low) == pytest.approx(1000.0)


def test_solver_fails_out_of_range():
    with pytest.raises(ValueError):
        osc.solve(EVEN, 1500.0)


def test_coverage_of_known_table():
    fmin, fmax, overlap = osc.coverage(EVEN)
    assert fmin == 700
    assert fmax == 925 + 25 * 15
    assert overlap == pytest.approx(200.0)


def test_coverage_finds_the_smallest_overlap_in_either_order():
    spans = [(700 + 25 * k, 925 + 25 * k) for k in range(16)]
    spans[8] = (900.0, 1000.0)           # overlaps band 9 (925..1150) by 75 MHz
    assert osc.coverage(table(spans))[2] == pytest.approx(75.0)
    spans = [(700 + 25 * k, 925 + 25 * k) for k in range(16)]
    spans[9] = (990.0, 1150.0)           # band 8 (900..1125) overlaps it by 135 MHz
    spans[10] = (1130.0, 1200.0)         # band 9 overlaps this by 20 MHz, but 1130 > 1000
    assert osc.coverage(table(spans))[2] == pytest.approx(135.0)


def test_supply_change_takes_the_largest_either_way():
    assert osc.supply_change([1000.0], [999.0], [1000.5]) == pytest.approx(0.1)
    assert osc.supply_change([1000.0], [1000.5], [999.0]) == pytest.approx(0.1)
    assert osc.supply_change([800.0, 1000.0], [800.4, 1000.0], [800.0, 1002.0]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        osc.supply_change([0.0], [1.0], [1.0])
