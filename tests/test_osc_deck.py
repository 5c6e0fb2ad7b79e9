# ----------------------------------------------------------------------------
# test_osc_deck.py   oscillator bench measurements on a known clock
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from gazquad import osc, spice

CASES = Path(__file__).resolve().parent / "cases"
BENCH = spice.ROOT / "benches" / "osc.spice"



def run_points(tmp_path, points, window=osc.POINT_WINDOW, core=False, sources=None):
    """The bench's parameter block and point loop, run on the known sources of tests/cases."""
    text = BENCH.read_text()
    start = text.index(f".include {osc.PARAMETER_FILE}")
    measure = text[start:text.rindex(".end")]
    if sources is None:
        sources = (CASES / "osc_sources.spice").read_text()
    (tmp_path / osc.PARAMETER_FILE).write_text(
        osc.parameter_header(points, window, 27.0, core=core))
    deck = sources + "\n" + measure + ".end\n"
    output = spice.run(deck, tmp_path, "osc", timeout=120)
    return osc.parse_points(output, len(points), ("freq",) if core else osc.POINT_FIGURES), output


def test_frequency_duty_swing_and_supply_of_a_known_clock(tmp_path):
    results, _ = run_points(tmp_path, [dict(band=8, vctrl=0.9, vdd=1.8), dict(band=3, vctrl=0.6, vdd=1.8)])
    for result in results:
        assert result["freq"] == pytest.approx(937.5, rel=1e-4)
        assert result["duty"] == pytest.approx(40.0, abs=0.05)
        assert result["vhigh"] == pytest.approx(1.7, abs=1e-3)
        assert result["vlow"] == pytest.approx(0.1, abs=1e-3)
        assert result["supply"] == pytest.approx(0.9, rel=1e-3)


def test_a_single_point_runs(tmp_path):
    results, _ = run_points(tmp_path, [dict(band=8, vctrl=0.9, vdd=1.8)])
    assert results[0]["freq"] == pytest.approx(937.5, rel=1e-4)
    assert results[0]["duty"] == pytest.approx(40.0, abs=0.05)


def test_core_frequency_of_a_known_clock(tmp_path):
    points = [dict(band=8, vctrl=0.9, vdd=1.8), dict(band=3, vctrl=0.6, vdd=1.71)]
    results, output = run_points(tmp_path, points, osc.CORE_WINDOW, core=True)
    for result in results:
        assert result == {"freq": pytest.approx(1250.0, rel=1e-4)}
    assert "duty_" not in output and "supply_" not in output


def test_core_frequency_without_the_core_node_fails(tmp_path):
    sources = (CASES / "osc_sources.spice").read_text()
    sources = "\n".join(line for line in sources.splitlines() if not line.startswith("vcore"))
    with pytest.raises(spice.SimulationError):
        run_points(tmp_path, [dict(band=8, vctrl=0.9, vdd=1.8)], osc.CORE_WINDOW, core=True,
                   sources=sources)


def test_bench_needs_the_trim_and_the_divider(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt duty_trim a b\n.ends\n.subckt QUAD_DIVIDER a b\n.ends\n")
    assert osc.missing_cells(cells) == []

    cells.write_text(".subckt duty_trim a b\n.ends\n* .subckt quad_divider a b\n")
    assert osc.missing_cells(cells) == ["quad_divider"]
    with pytest.raises(spice.SimulationError, match="no quad_divider cell"):
        osc.run_deck([], osc.POINT_WINDOW, tmp_path, "points", tmp_path / "header.spice", cells)

    cells.write_text("")
    assert osc.missing_cells(cells) == ["duty_trim", "quad_divider"]
