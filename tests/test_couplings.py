# ----------------------------------------------------------------------------
# test_couplings.py   output coupling reader of the extracted divider
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gazquad import couplings

CASES = Path(__file__).resolve().parent / "cases" / "couplings"


def table(path, first, second):
    rows, _ = couplings.pair_rows(couplings.read_couplings(path), first, second)
    return {name: (own * 1e15, other * 1e15) for name, _, own, other in rows}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_i_pair():
    rows = table(CASES / "known.spice", "i", "ib")
    assert rows["ck"] == pytest.approx((1.25, 1.15), abs=1e-6)
    assert rows["load_i4"] == pytest.approx((2.0, 0.5), abs=1e-6)
    assert rows["q"] == pytest.approx((0.4, 0.3), abs=1e-6)
    assert rows["i_sample_p"] == pytest.approx((1.1, 1.0), abs=1e-6)
    assert rows["ib"] == pytest.approx((1.0, 1.0), abs=1e-6)
    assert rows[couplings.GROUND] == pytest.approx((3.1, 3.05), abs=1e-6)
    assert "vss" not in rows


def test_known_q_pair():
    rows = table(CASES / "known.spice", "q", "qb")
    assert rows["ck"] == pytest.approx((1.0, 0.7), abs=1e-6)
    assert rows["i"] == pytest.approx((0.4, 0.3), abs=1e-6)
    assert rows["qb"] == pytest.approx((1.2, 1.2), abs=1e-6)
    assert rows[couplings.GROUND] == pytest.approx((3.0, 3.2), abs=1e-6)


def test_known_file_through_main(capsys):
    assert couplings.main(["couplings", str(CASES / "known.spice")]) == 0
    printed = capsys.readouterr().out
    assert "i_ib_largest_difference_fF = 1.500  (load_i4 against load_i4)" in printed
    assert "q_qb_largest_difference_fF = 0.300  (ck against ck)" in printed


def test_grounded_nets_are_listed_apart():
    found = couplings.read_couplings(CASES / "known.spice")
    _, parts = couplings.pair_rows(found, "i", "ib")
    values = {name: (own * 1e15, other * 1e15) for name, _, own, other in parts}
    assert values["vss"] == pytest.approx((3.0, 2.8), abs=1e-6)
    assert values["i_both_low"] == pytest.approx((0.1, 0.0), abs=1e-6)
    assert values["q_both_low"] == pytest.approx((0.0, 0.25), abs=1e-6)


@pytest.mark.parametrize("first, second, neighbour, difference", [
    ("i", "ib", couplings.GROUND, 0.40),
    ("q", "qb", "ck", -0.55),
])
def test_largest_difference_in_either_order(first, second, neighbour, difference):
    found = couplings.read_couplings(CASES / "unequal.spice")
    rows, _ = couplings.pair_rows(found, first, second)
    name, _, own, other = couplings.largest_difference(rows)
    assert name == neighbour
    assert (own - other) * 1e15 == pytest.approx(difference, abs=1e-6)


def test_largest_difference_printed_as_a_magnitude(capsys):
    assert couplings.main(["couplings", str(CASES / "unequal.spice")]) == 0
    printed = capsys.readouterr().out
    assert "i_ib_largest_difference_fF = 0.400" in printed
    assert "q_qb_largest_difference_fF = 0.550  (ck against ck)" in printed


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_file_fails():
    with pytest.raises(OSError):
        couplings.read_couplings(CASES / "absent.spice")
    assert couplings.main(["couplings", str(CASES / "absent.spice")]) == 1


@pytest.mark.parametrize("name", ["bad_value.spice", "short_line.spice"])
def test_garbled_capacitor_fails(name):
    with pytest.raises(ValueError, match="capacitor not read"):
        couplings.read_couplings(CASES / name)
    assert couplings.main(["couplings", str(CASES / name)]) == 1


def test_output_without_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor to output qb"):
        couplings.read_couplings(CASES / "no_qb.spice")
    assert couplings.main(["couplings", str(CASES / "no_qb.spice")]) == 1


def test_no_argument_fails():
    assert couplings.main(["couplings"]) == 2
