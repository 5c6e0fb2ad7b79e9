# ----------------------------------------------------------------------------
# test_bandcurves.py  band curves and end-band margins
# ----------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest

from gazquad import bandcurves


def bands(vdd, bottom=(800.0, 960.0, 1000.0), top=(960.0, 1000.0, 1080.0)):
    """Sixteen curves; band 0 and band 15 at the low end, vdd/2 and the high end."""
    voltages = bandcurves.knots(vdd)
    curves = []
    for band in range(16):
        ends = bottom if band == 0 else top if band == 15 else (700.0 + 30 * band, 0, 900.0 + 30 * band)
        low, middle, high = ends
        values = [low, (low + middle) / 2 if middle else low + (high - low) / 4,
                  middle or (low + high) / 2, (middle + high) / 2 if middle else low + 3 * (high - low) / 4,
                  high]
        curves.append([[voltage, value] for voltage, value in zip(voltages, values)])
    return curves


def data(curves):
    return dict(run="test", curves=curves)


def test_margins_known_answer():
    # band 0 pulls 960/800 = 1.2, 12.8 counts; band 15 pulls 1080/1000 = 1.08, 4.74 counts
    result = bandcurves.margins(data({"tt 27 C 1.80 V": bands(1.8)}))
    row = result["rows"][0]
    assert row["bottom_pull"] == pytest.approx(1.2)
    assert row["bottom_counts"] == pytest.approx(12.8)
    assert row["top_counts"] == pytest.approx(64 * (1 - 1 / 1.08))
    assert result["bottom"] == 12
    assert result["top"] == 3
    assert result["fastest_count"] == pytest.approx(64 * 960 / 800)
    assert result["slowest_count"] == pytest.approx(64 * 1000 / 1000)


def test_margins_take_the_least_pull_in_either_order():
    wide = bands(1.71, bottom=(700.0, 900.0, 950.0), top=(1000.0, 1050.0, 1100.0))
    narrow = bands(1.89, bottom=(800.0, 880.0, 960.0), top=(1000.0, 1020.0, 1060.0))
    for order in (("ss -40 C 1.71 V", "ff 125 C 1.89 V"), ("ff 125 C 1.89 V", "ss -40 C 1.71 V")):
        curves = {name: wide if name.startswith("ss") else narrow for name in order}
        result = bandcurves.margins(data(curves))
        assert result["least_bottom"] == result["least_top"] == "ff 125 C 1.89 V"
        assert result["bottom"] == math.floor(64 * (880 / 800 - 1)) == 6
        assert result["top"] == math.floor(64 * (1 - 1020 / 1060) - 1) == 1
        assert result["fastest"] == "ss -40 C 1.71 V" and result["fastest_count"] == pytest.approx(72)
        assert result["slowest"] == "ff 125 C 1.89 V" and result["slowest_count"] == pytest.approx(65.28)


def test_load_refuses_garbled_curves(tmp_path):
    good = bands(1.8)
    no_middle = [[[0.45, 800.0], [1.35, 1000.0], [1.4, 1010.0]]] + good[1:]
    falling = [[[0.45, 800.0], [0.9, 900.0], [0.6, 1000.0]]] + good[1:]
    not_finite = [[[0.45, 800.0], [0.9, float("nan")], [1.35, 1000.0]]] + good[1:]
    for curves in (good[:15], falling, not_finite):
        path = tmp_path / "curves.json"
        path.write_text(json.dumps(data({"tt 27 C 1.80 V": curves})))
        with pytest.raises(bandcurves.CurveError):
            bandcurves.load(path)
    with pytest.raises(bandcurves.CurveError, match="no knot"):
        bandcurves.margins(data({"tt 27 C 1.80 V": no_middle}))
    (tmp_path / "text.json").write_text("curves")
    for path in (tmp_path / "text.json", tmp_path / "none.json"):
        with pytest.raises(bandcurves.CurveError):
            bandcurves.load(path)


def test_recorded_curves_cover_every_condition():
    recorded = bandcurves.load()
    for condition in bandcurves.conditions():
        assert bandcurves.key(*condition) in recorded["curves"]
    with pytest.raises(bandcurves.CurveError, match="no curves"):
        bandcurves.bands_at(recorded, "nokit", 27.0, 1.8)


def test_text_reads_back():
    recorded = bandcurves.load()
    assert json.loads(bandcurves.text(recorded)) == recorded


def test_logic_margins_follow_the_recorded_curves():
    source = (Path(__file__).resolve().parent.parent / "rtl" / "gazquad_ctrl.sv").read_text()
    values = {name: int(value) for name, value in
              re.findall(r"parameter int (BOTTOM_MARGIN|TOP_MARGIN)\s*=\s*(\d+)", source)}
    result = bandcurves.margins(bandcurves.load())
    assert values == {"BOTTOM_MARGIN": result["bottom"], "TOP_MARGIN": result["top"]}
