# ----------------------------------------------------------------------------
# test_osc.py     band coverage, solver, point parser and bench deck
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gazquad import osc, spice


def table(spans, control_range=(0.45, 1.35)):
    bands = [dict(band=k, f_low_mhz=low, f_high_mhz=high,
                  kvco_mhz_per_v=(high - low) / (control_range[1] - control_range[0]))
             for k, (low, high) in enumerate(spans)]
    return dict(control_range=list(control_range), bands=bands)


EVEN = table([(700 + 25 * k, 925 + 25 * k) for k in range(16)])


def point_lines(count, freq=1000.0):
    lines = []
    for index in range(count):
        lines += [f"freq_{index} = {freq + index:.6e}", f"duty_{index} = 4.900000e+01",
                  f"vhigh_{index} = 1.790000e+00", f"vlow_{index} = 1.000000e-02",
                  f"supply_{index} = 2.300000e+00"]
    return lines


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------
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


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------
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


def test_coverage_gap_below_the_window_edge_band_fails():
    # bands 0 to 3 end at 790 MHz and band 4 starts at 810 MHz: no band reaches
    # 805 MHz although every row of the old figure passed
    spans = [(600, 700), (650, 740), (700, 770), (720, 790)]
    spans += [(810 + 40 * k, 1010 + 40 * k) for k in range(12)]
    fmin, fmax, overlap = osc.coverage(table(spans))
    assert fmin == 600
    assert fmax == 1010 + 40 * 11
    assert overlap == pytest.approx(-20.0)


def test_coverage_gap_inside_the_window_is_negative():
    spans = [(700 + 25 * k, 925 + 25 * k) for k in range(16)]
    for k in range(8, 16):
        spans[k] = (spans[k][0] + 300, spans[k][1] + 300)    # band 8 starts at 1200 MHz
    for k in range(8):
        spans[k] = (spans[k][0], min(spans[k][1], 950.0))      # nothing above 950 MHz
    overlap = osc.coverage(table(spans))[2]
    assert overlap < 0
    assert overlap == pytest.approx(-250.0)


def test_coverage_rejects_garbled_tables():
    with pytest.raises(ValueError):
        osc.coverage(table([(700, 1100)]))
    with pytest.raises(ValueError):
        osc.coverage(table([(700, float("nan")), (800, 1100)]))
    with pytest.raises(ValueError):
        osc.coverage(table([(600, 700), (650, 750)]))      # nothing meets the window


# ----------------------------------------------------------------------------
# Supply and drift figures
# ----------------------------------------------------------------------------
def test_supply_change_takes_the_largest_either_way():
    assert osc.supply_change([1000.0], [999.0], [1000.5]) == pytest.approx(0.1)
    assert osc.supply_change([1000.0], [1000.5], [999.0]) == pytest.approx(0.1)
    assert osc.supply_change([800.0, 1000.0], [800.4, 1000.0], [800.0, 1002.0]) == pytest.approx(0.2)
    assert osc.supply_change([800.0, 1000.0], [800.0, 1000.0], [801.6, 1001.0]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        osc.supply_change([0.0], [1.0], [1.0])
    with pytest.raises(ValueError):
        osc.supply_change([1000.0, 900.0], [1000.0], [1000.0])


def test_temperature_drift_takes_the_largest_either_way():
    assert osc.temperature_drift(1000.0, [1050.0, 980.0]) == pytest.approx(5.0)
    assert osc.temperature_drift(1000.0, [980.0, 1050.0]) == pytest.approx(5.0)
    assert osc.temperature_drift(1000.0, [955.0]) == pytest.approx(4.5)
    with pytest.raises(ValueError):
        osc.temperature_drift(1000.0, [])
    with pytest.raises(ValueError):
        osc.temperature_drift(0.0, [1000.0])


# ----------------------------------------------------------------------------
# Point parser
# ----------------------------------------------------------------------------
def test_parser_reads_every_point():
    output = "\n".join(["Circuit: gazquad oscillator bench"] + point_lines(2) + ["bandwidth = 3.5e+01"])
    results = osc.parse_points(output, 2)
    assert [result["freq"] for result in results] == [1000.0, 1001.0]
    assert results[1]["duty"] == 49.0
    assert osc.parse_bandwidth(output) == 35.0


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                     # a figure missing
    lambda lines: [line for line in lines if not line.startswith("freq_1")],
    lambda lines: lines + ["freq_0 = 1.0e+03"],                   # printed twice
    lambda lines: lines + ["freq_7 = 1.0e+03"],                   # a point never run
    lambda lines: [line.replace("freq_1 = 1.001000e+03", "freq_1 = 1.0.1") for line in lines],
    lambda lines: [line.replace("duty_0 = 4.900000e+01", "duty_0 = nan") for line in lines],
    lambda lines: [line.replace("freq_0 = 1.000000e+03", "freq_0 = -1.0e+03") for line in lines],
    lambda lines: [line.replace("vlow_1 = 1.000000e-02", "vlow_1 = inf") for line in lines],
    lambda lines: [],
])
def test_parser_rejects_garbled_output(edit):
    with pytest.raises(spice.SimulationError):
        osc.parse_points("\n".join(edit(point_lines(2))), 2)


@pytest.mark.parametrize("output", ["", "bandwidth = 1e+01\nbandwidth = 2e+01",
                                    "bandwidth = x", "bandwidth = -5.0", "bandwidth = nan"])
def test_bandwidth_parser_rejects_garbled_output(output):
    with pytest.raises(spice.SimulationError):
        osc.parse_bandwidth(output)


# ----------------------------------------------------------------------------
# Deck and parameter header
# ----------------------------------------------------------------------------
def test_parameter_header_lists_every_point_in_order():
    points = [dict(band=3, vctrl=0.5, vdd=1.8), dict(band=12, vctrl=1.25, vdd=1.71, temp=-40)]
    text = osc.parameter_header(points, (20e-9, 50e-9), 125, ac_point=1)
    assert ".param band=3 vctrl=0.500000 vdd=1.800000 temp=125" in text
    assert ".param tstart=2e-08 tstop=5e-08" in text
    assert "ac_point=1" in text
    assert "core=0 points=2" in text
    assert "compose point_band   values 3 12 12\n" in text
    assert "compose point_vctrl  values 0.500000 1.250000 1.250000\n" in text
    assert "compose point_kelvin values 0 233.15 233.15\n" in text
    text = osc.parameter_header(points[:1], (6e-9, 16e-9), 27, core=True)
    assert "core=1 points=1" in text
    assert "compose point_band   values 3 3\n" in text
    with pytest.raises(ValueError):
        osc.parameter_header([], (20e-9, 50e-9), 27)
    with pytest.raises(ValueError):
        osc.parameter_header([dict(band=3, vctrl=-0.1, vdd=1.8)], (20e-9, 50e-9), 27)
    with pytest.raises(ValueError):
        osc.parameter_header([dict(band=3, vctrl=0.9, vdd=1.8, temp=-300)], (20e-9, 50e-9), 27)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
    assert osc.header_temperature(header) == 125.0
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(spice.SimulationError):
        osc.header_temperature(header)
    header.write_text(".temp hot\n")
    with pytest.raises(spice.SimulationError):
        osc.header_temperature(header)


def test_deck_has_title_parameters_and_netlist():
    text = osc.deck_text()
    assert text.splitlines()[0] == "* gazquad oscillator bench"
    for name in ("band", "vctrl", "temp", "tstart", "tstop"):
        assert f".param {name} " in text
    netlist = osc.netlist(True)
    assert "xring   rail out vdd 0 ring" in netlist
    assert ".control" not in netlist
    assert ".save v(out) i(vdd) i(vsense) v(rail)\n" in netlist


def test_the_ac_point_runs_in_its_own_deck_with_the_divider_held(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt duty_trim a\n.ends\n.subckt quad_divider a\n.ends\n")
    decks = {}

    def run(text, workdir, name):
        decks[Path(workdir).name] = text
        if Path(workdir).name.endswith("_ac"):
            return "bandwidth = 3.1e+01\n"
        return "\n".join(point_lines(2))

    monkeypatch.setattr(osc.spice, "run", run)
    points = [dict(band=8, vctrl=0.9, vdd=1.8), dict(band=9, vctrl=0.8, vdd=1.8)]
    results, bandwidth = osc.run_deck(points, osc.POINT_WINDOW, tmp_path, "points", header, cells,
                                      ac_point=1)
    assert [result["freq"] for result in results] == [1000.0, 1001.0] and bandwidth == 31.0
    assert sorted(decks) == ["points", "points_ac"]
    # the holds only where the AC analysis needs the divider's state, never in a transient
    assert "lhold_i " not in decks["points"] and "ac_point=-1" in (tmp_path / "points" / osc.PARAMETER_FILE).read_text()
    assert "lhold_ib  ib    high  1k" in decks["points_ac"]
    assert decks["points_ac"].rstrip().endswith(".end")
    parameters = (tmp_path / "points_ac" / osc.PARAMETER_FILE).read_text()
    assert "transient=0 ac_point=1" in parameters
