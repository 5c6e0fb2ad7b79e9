# ----------------------------------------------------------------------------
# test_quad.py   quadrature spacing reader of the quad bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gazquad import quad

CASES = Path(__file__).resolve().parent / "cases" / "quad"
PERIOD = 2e-9


# Unequal high times, so falling edges read in place of rising ones fail
DUTY = {"i": 0.45, "q": 0.55, "ib": 0.47, "qb": 0.52}


def square(time, rise, duty=0.5, edge=40e-12, high=1.8):
    phase = (time - rise) % PERIOD
    fall = duty * PERIOD
    if phase < edge:
        return high * phase / edge
    if phase < fall:
        return high
    if phase < fall + edge:
        return high * (1 - (phase - fall) / edge)
    return 0.0


def run(spacings_deg, order=("i", "q", "ib", "qb")):
    rises, start = {}, 0.1e-9
    for name, spacing in zip(order, [0.0] + list(spacings_deg[:3])):
        start += spacing / 360 * PERIOD
        rises[name] = start
    time = [6e-9 + k * 5e-12 for k in range(1201)]
    columns = [[square(t, rises[name], DUTY[name]) for t in time] for name in quad.OUTPUTS]
    return time, columns


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_file():
    runs = quad.read_runs(CASES / "edges_known.txt")
    assert len(runs) == 1
    code, time, columns = runs[0]
    assert code == 16
    spacings = quad.spacings_deg(time, columns, PERIOD)
    assert spacings["i-q"] == pytest.approx(93.6, abs=0.01)
    assert spacings["q-ib"] == pytest.approx(86.4, abs=0.01)
    assert spacings["ib-qb"] == pytest.approx(90.0, abs=0.01)
    assert spacings["qb-i"] == pytest.approx(90.0, abs=0.01)
    assert quad.spacing_error(spacings) == pytest.approx(3.6, abs=0.01)
    assert quad.pair_error(spacings, "i", "ib") == pytest.approx(0.0, abs=0.01)
    assert quad.pair_error(spacings, "q", "qb") == pytest.approx(3.6, abs=0.01)


def test_order_follows_the_edges():
    spacings = quad.spacings_deg(*run([80, 100, 85], order=("i", "qb", "ib", "q")), PERIOD)
    assert spacings["i-qb"] == pytest.approx(80, abs=0.01)
    assert spacings["qb-ib"] == pytest.approx(100, abs=0.01)
    assert spacings["ib-q"] == pytest.approx(85, abs=0.01)
    assert spacings["q-i"] == pytest.approx(95, abs=0.01)


@pytest.mark.parametrize("spacings, worst", [
    ([92, 89, 91], 2.0),
    ([89, 92, 91], 2.0),
    ([88.5, 90, 90], 1.5),
    ([90, 90, 91.5], 1.5),
])
def test_worst_spacing_in_either_place(spacings, worst):
    assert quad.spacing_error(quad.spacings_deg(*run(spacings), PERIOD)) == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("order", [("i", "q", "ib", "qb"), ("i", "qb", "ib", "q")])
def test_pair_spacings_in_either_turn(order):
    spacings = quad.spacings_deg(*run([91.0, 89.5, 90.2], order=order), PERIOD)
    assert quad.pair_error(spacings, "i", "ib") == pytest.approx(0.5, abs=0.01)
    assert quad.pair_error(spacings, order[1], order[3]) == pytest.approx(0.3, abs=0.01)
    assert quad.pair_error(spacings, "ib", "i") == pytest.approx(0.5, abs=0.01)


def test_pair_errors_at_the_best_code():
    runs = [(code,) + run([90 + 0.4 * (code - 10), 90.3, 89.9]) for code in (9, 10, 11)]
    code, _, _, spacings = quad.best_code(runs, PERIOD)
    assert code == 10
    assert quad.pair_error(spacings, "i", "ib") == pytest.approx(0.3, abs=0.01)
    assert quad.pair_error(spacings, "q", "qb") == pytest.approx(0.2, abs=0.01)


def coded(codes, best, step=0.4):
    return [(code,) + run([90 + step * (code - best), 90, 90 - step * (code - best)]) for code in codes]


@pytest.mark.parametrize("best", [3, 28])
def test_best_code_found_on_either_side(best):
    code, error, results, _ = quad.best_code(coded(range(quad.CODES), best), PERIOD)
    assert code == best
    assert error == pytest.approx(0.0, abs=0.01)
    assert results[0] == pytest.approx(0.4 * best, abs=0.01)


@pytest.mark.parametrize("codes", [[15, 16, 7, 8, 11, 12, 9, 10], [10, 9, 12, 11, 8, 7, 16, 15]])
def test_best_code_from_a_search(codes):
    code, error, results, _ = quad.best_code(coded(codes, 10), PERIOD)
    assert code == 10
    assert sorted(results) == sorted(codes)
    assert results[16] == pytest.approx(2.4, abs=0.01)


def test_best_code_at_the_end_of_the_range_needs_one_neighbour():
    code, _, _, _ = quad.best_code(coded([30, 31], 31), PERIOD)
    assert code == 31


def test_whole_file_through_main(tmp_path, capsys, monkeypatch):
    rows = []
    for code in (16, 15, 8, 7, 12, 11, 10):
        time, columns = run([90 + 0.25 * (code - 11), 90.2, 89.9])
        bits = [1.8 * ((code >> weight) & 1) for weight in range(quad.SKEW_BITS)]
        rows += [" ".join("%.9e" % value for value in [t] + [c[k] for c in columns] + bits)
                 for k, t in enumerate(time)]
    (tmp_path / "quad_edges.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quad.main(["quad", "quad_edges.txt", "2e-9"]) == 0
    printed = capsys.readouterr().out
    assert "best_code = 11" in printed
    assert "spacing_error_deg = 0.2000" in printed
    assert "i_ib_error_deg = 0.2000" in printed
    assert "q_qb_error_deg = 0.1000" in printed


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["edges_nan.txt", "edges_short_row.txt", "edges_text.txt"])
def test_garbled_file_fails(name, capsys):
    with pytest.raises(ValueError):
        quad.read_runs(CASES / name)
    assert quad.main(["quad", str(CASES / name), "2e-9"]) == 1


def test_missing_file_fails():
    assert quad.main(["quad", str(CASES / "absent.txt"), "2e-9"]) == 1


def test_best_code_without_its_neighbours_fails():
    with pytest.raises(ValueError, match="never compared"):
        quad.best_code(coded([3, 5, 9], 5), PERIOD)


def test_pair_side_by_side_fails():
    spacings = quad.spacings_deg(*run([90, 90, 90], order=("i", "ib", "q", "qb")), PERIOD)
    with pytest.raises(ValueError, match="not opposite"):
        quad.pair_error(spacings, "i", "ib")


def test_no_run_fails():
    with pytest.raises(ValueError, match="no skew code"):
        quad.best_code([], PERIOD)


def test_skew_bit_changing_within_a_run_fails(tmp_path):
    text = (CASES / "edges_known.txt").read_text().splitlines()
    text[40] = text[40][:text[40].rindex(" ")] + " 0.0000000000e+00"
    (tmp_path / "edges.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="skew bit 4"):
        quad.read_runs(tmp_path / "edges.txt")


def test_stuck_output_fails():
    time, columns = run([90, 90, 90])
    columns[2] = [0.0] * len(time)
    with pytest.raises(ValueError):
        quad.spacings_deg(time, columns, PERIOD)


def test_edges_out_of_order_fail():
    time, columns = run([90, 90, 90])
    columns[1] = [square(t, 0.6e-9 + (0.6e-9 if t > 8e-9 else 0.0), DUTY["q"]) for t in time]
    with pytest.raises(ValueError):
        quad.spacings_deg(time, columns, PERIOD)


def test_output_off_the_clock_fails():
    time, columns = run([90, 90, 90])
    columns[3] = [square(t * 1.004, 1.6e-9, DUTY["qb"]) for t in time]
    with pytest.raises(ValueError, match="qb period"):
        quad.spacings_deg(time, columns, PERIOD)


def test_wrong_period_argument_fails():
    with pytest.raises(ValueError, match="period"):
        quad.spacings_deg(*run([90, 90, 90]), PERIOD / 2)
