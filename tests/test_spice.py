# ----------------------------------------------------------------------------
# test_spice.py   printed figures, tables and bench measurements
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from gazquad import blockrun, spice

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = spice.ROOT / "benches" / "blocks"



# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
def test_figures_of_ngspice_print_and_meas_lines():
    output = (CASES / "figures_good.txt").read_text()
    figures = spice.checked_figures(output, ["icp_r2_ua", "ripple_fund_mv", "static_offset_ps"], "case")
    assert figures == {"icp_r2_ua": pytest.approx(87.7619), "ripple_fund_mv": pytest.approx(1.93194e-2),
                       "static_offset_ps": pytest.approx(-0.946751)}


@pytest.mark.parametrize("figure", [
    "mismatch_lock_pct",     # printed as a vector table, not a scalar
    "ratio_r2",              # garbled number
    "delay_ps",              # nan
    "power_uw",              # printed twice with two values
    "idle_pulses",           # never printed
])
def test_garbled_figures_fail(figure):
    output = (CASES / "figures_garbled.txt").read_text()
    with pytest.raises(spice.SimulationError):
        spice.checked_figures(output, [figure], "case")


def test_a_bench_must_name_its_figures():
    with pytest.raises(spice.SimulationError):
        spice.expected_figures("* pfd testbench\n.control\n.endc\n")
    with pytest.raises(spice.SimulationError):
        spice.expected_figures("* expects: overlap_ps up_width_ps overlap_ps\n")
    assert spice.expected_figures("* expects: a b\n* expects: c\n") == ["a", "b", "c"]


def test_every_block_bench_names_its_figures():
    for bench in sorted(BLOCKS.glob("*.spice")):
        assert spice.expected_figures(bench.read_text()), bench.name
        names, _ = spice.model_figures(bench.read_text())
        assert names, bench.name


def test_model_figures_of_a_bench():
    text = "* expects: a b c\n* model: c\n* model: a\n"
    assert spice.model_figures(text) == (["c", "a"], True)
    assert spice.model_figures("* expects: a b\n") == (["a", "b"], False)
    with pytest.raises(spice.SimulationError):
        spice.model_figures("* expects: a b\n* model: d\n")
    with pytest.raises(spice.SimulationError):
        spice.model_figures("* expects: a b\n* model:\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_table_of_known_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0  1.0  0.0  2.0\n 1e-9 1.5 1e-9 -2.5\n\n")
    assert spice.read_table(path) == [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, -2.5]]


@pytest.mark.parametrize("name", ["table_empty.txt", "table_garbled.txt", "table_ragged.txt",
                                  "table_nan.txt", "table_missing.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def test_rescap_crossing_moves_only_the_passives():
    corner = spice.Corner("ss", temp=-40, rescap="low")
    header = spice.design_header(corner)
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_low.spice" in header and "res_low__cap_low.spice" in header
    assert ".temp -40" in header
    assert corner.label == "ss--40-1.71-rclow"
    assert spice.Corner("ss").label == "ss-125-1.71"


def test_unknown_corners_fail():
    with pytest.raises(ValueError):
        spice.Corner("nokit")
    with pytest.raises(ValueError):
        spice.Corner("tt", rescap="nominal")


# ----------------------------------------------------------------------------
# Bench measurements on known waveforms
# ----------------------------------------------------------------------------
def known_answer(bench, tmp_path, model=False):
    """The bench's own .control block run on the known sources of tests/cases.

    With model, the run takes the loop model's figures alone and returns the whole
    output besides.
    """
    text = (BLOCKS / f"{bench}.spice").read_text()
    control = text[text.index("\n.control"):text.index("\n.endc") + 6]
    switch = blockrun.MODEL_SWITCH if model else ""
    deck = (CASES / f"{bench}_sources.spice").read_text() + switch + control + "\n.end\n"
    output = spice.run(deck, tmp_path, bench, timeout=120)
    if model:
        names, short = spice.model_figures(text)
        assert short
        return spice.checked_figures(output, names, bench), output
    return spice.checked_figures(output, spice.expected_figures(text), bench)


def test_pump_lock_offset_and_ripple(tmp_path):
    figures = known_answer("pump_lock", tmp_path)
    assert figures["static_offset_ps"] == pytest.approx(25, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=2e-3)
    assert figures["ripple_fund_mv"] == pytest.approx(1.5, rel=2e-3)
    assert figures["idle_drift_mv"] == pytest.approx(0.5, rel=2e-3)
    assert figures["lock_residual_ps"] == pytest.approx(0, abs=0.05)


def test_pump_lock_offset_alone_for_the_model(tmp_path):
    figures, output = known_answer("pump_lock", tmp_path, model=True)
    assert figures == {"static_offset_ps": pytest.approx(25, abs=0.05)}
    printed = spice.parse_figures(output)
    assert "ripple_mv" not in printed and "idle_drift_mv" not in printed


def test_duty_trim_duty_skew_delay_and_power(tmp_path):
    figures = known_answer("duty_trim", tmp_path)
    assert figures["duty_code0_pct"] == pytest.approx(42, abs=0.05)
    assert figures["duty_code16_pct"] == pytest.approx(46, abs=0.05)
    assert figures["duty_code31_pct"] == pytest.approx(58, abs=0.05)
    assert figures["step_pct"] == pytest.approx(16 / 31, abs=2e-3)
    assert figures["ck_ckb_skew_ps"] == pytest.approx(4, abs=0.5)
    assert figures["delay_ps"] == pytest.approx(333, abs=0.5)
    assert figures["power_uw"] == pytest.approx(450, rel=1e-3)


def test_feedback_divider_ratio_delay_and_power(tmp_path):
    figures = known_answer("feedback_divider", tmp_path)
    assert figures["ratio_r0"] == pytest.approx(8, abs=1e-3)
    assert figures["ratio_r1"] == pytest.approx(9, abs=1e-3)
    assert figures["ratio_r2"] == pytest.approx(10, abs=1e-3)
    assert figures["fmax_ok_700mhz"] == 1
    assert figures["delay_ps"] == pytest.approx(326, abs=0.5)
    assert figures["power_uw"] == pytest.approx(1.8 ** 2 / 29.16e3 * 1e6, rel=1e-3)


def test_feedback_divider_delay_alone_for_the_model(tmp_path):
    figures, output = known_answer("feedback_divider", tmp_path, model=True)
    assert figures == {"delay_ps": pytest.approx(326, abs=0.5)}
    assert "ratio_r2" not in spice.parse_figures(output)


def test_a_run_on_the_transient_fallback_fails(tmp_path, monkeypatch):
    # ngspice's notes of one run: gmin stepping alone passes, the fallback fails
    passed = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    fallback = ("Note: Starting source stepping\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    for output, fails in ((passed, False), (fallback, True)):
        monkeypatch.setattr(spice, "call", lambda *args, output=output: (0, output))
        if fails:
            with pytest.raises(spice.SimulationError, match="Transient op started"):
                spice.run("* deck\n.end\n", tmp_path, "fallback")
        else:
            assert spice.run("* deck\n.end\n", tmp_path, "fallback") == passed


def test_charge_pump_currents_leak_and_node_loads(tmp_path):
    figures = known_answer("charge_pump", tmp_path)
    for ratio, current in enumerate((70, 80, 90)):
        assert figures[f"icp_r{ratio}_ua"] == pytest.approx(current, rel=1e-4)
    assert figures["mismatch_lock_pct"] == pytest.approx(2, rel=1e-3)
    assert figures["disabled_leak_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["up_r0_bottom_ua"] == pytest.approx(70.7 + 0.909, rel=1e-3)
    assert figures["node_up_pf"] == pytest.approx(0.07, rel=1e-3)
    assert figures["node_dn_pf"] == pytest.approx(0.035, rel=1e-3)


def test_charge_pump_currents_and_nodes_alone_for_the_model(tmp_path):
    figures, output = known_answer("charge_pump", tmp_path, model=True)
    assert figures == {"icp_r0_ua": pytest.approx(70, rel=1e-4),
                       "icp_r1_ua": pytest.approx(80, rel=1e-4),
                       "icp_r2_ua": pytest.approx(90, rel=1e-4),
                       "node_up_pf": pytest.approx(0.07, rel=1e-3),
                       "node_dn_pf": pytest.approx(0.035, rel=1e-3)}
    assert "disabled_leak_na" not in spice.parse_figures(output)
