# ----------------------------------------------------------------------------
# test_crossings.py   crossing tables, failures and limit marks
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from gazquad import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIGURATION = CASES / "gazquad.toml"


def record(bench, key, stdout_case, stderr_case=None, returncode=0):
    stderr = (CASES / stderr_case).read_text() if stderr_case else ""
    crossing = crossings.crossing_named(key)
    return dict(bench=bench, crossing=key, command=" ".join(crossings.command(bench, crossing)),
                started="2026-12-22 15:30 UTC", seconds=12.5, cells="0123456789ab",
                expected=crossings.expected_figures(bench),
                returncode=returncode, stdout=(CASES / stdout_case).read_text(), stderr=stderr)


def osc_records(cases):
    return {("osc", key): record("osc", key, case) for key, case in zip(crossings.CROSSING_KEYS, cases)}


def row(text, figure):
    """The cells of a figure's row in a page, crossing by crossing."""
    for line in text.splitlines():
        if line.startswith(f"| `{figure}` "):
            return [cell.strip() for cell in line.strip("|").split("|")][1:]
    raise AssertionError(f"no row {figure}")


def section(text, bench):
    match = re.search(rf"^## \d+\. {bench}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, bench
    return match.group(1)


# ----------------------------------------------------------------------------
# Crossings and commands
# ----------------------------------------------------------------------------
def test_crossings_move_one_corner_setting():
    settings = {crossing.key: (crossing.corner.process, crossing.corner.temp, crossing.corner.vdd,
                               crossing.corner.rescap) for crossing in crossings.CROSSINGS}
    assert settings == {"ss-cold": ("ss", -40.0, 1.71, "high"),
                        "ff-hot": ("ff", 125.0, 1.71, "low"),
                        "ss-rclow": ("ss", 125.0, 1.71, "low"),
                        "ff-rchigh": ("ff", -40.0, 1.89, "high")}


def test_commands_name_the_crossing_and_own_folder():
    assert crossings.command("pfd", crossings.crossing_named("ff-hot")) == [
        "python3", "-m", "gazquad.blockrun", "pfd", "--corner", "ff", "--temp", "125",
        "--vdd", "1.71", "--workdir", "build/crossings/ff-hot/pfd"]
    assert crossings.command("osc", crossings.crossing_named("ss-rclow")) == [
        "python3", "benches/osc.py", "--corner", "ss", "--rescap", "low",
        "--workdir", "build/crossings/ss-rclow/osc"]
    folders = {crossings.workdir(bench, crossing) for bench in crossings.BENCHES
               for crossing in crossings.CROSSINGS}
    assert len(folders) == len(crossings.BENCHES) * len(crossings.CROSSINGS)
    with pytest.raises(ValueError):
        crossings.command("ring", crossings.CROSSINGS[0])


def test_detector_and_oscillator_run_last():
    assert crossings.BENCHES[-2:] == ["spacing_detector", "osc"]


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
def test_known_figures_of_a_good_run():
    figures = crossings.record_figures(record("bias", "ss-cold", "bias_good.txt"))
    assert figures["bias_ua"] == (pytest.approx(6.83069), None)
    assert figures["supply_pct"] == (pytest.approx(0.91), None)
    assert list(figures) == crossings.expected_figures("bias")


def test_garbled_figures_fail_one_by_one():
    figures = crossings.record_figures(record("bias", "ss-cold", "bias_garbled.txt"))
    assert figures["bias_ua"] == (None, "not printed")
    assert figures["nbias_ua"] == (None, "not a finite number (nan)")
    assert figures["supply_pct"] == (None, "printed with 2 values")
    assert figures["startup_ns"] == (None, "not a finite number (nan)")
    assert figures["off_pbias_mv"] == (pytest.approx(1.48207e-05), None)


def test_failed_run_shows_no_value():
    failed = record("osc", "ss-cold", "osc_failed.txt", "osc_failed.err", returncode=1)
    figures = crossings.record_figures(failed)
    assert set(figures) == set(crossings.OSC_FIGURES)
    assert all(value is None and reason == "error: no band reaches 800.0 MHz"
               for value, reason in figures.values())


def test_error_line_fails_a_run_that_exits_zero():
    run = record("bias", "ff-hot", "bias_good.txt", "bias_errorline.err")
    assert crossings.run_failure(run) == "Error: no such vector vdd#branch"
    assert all(value is None for value, _ in crossings.record_figures(run).values())


def test_timed_out_and_non_zero_runs_fail():
    run = record("bias", "ff-hot", "bias_good.txt", returncode=None)
    run["timeout_s"] = 2400
    assert crossings.run_failure(run) == "timed out after 2400 s"
    assert crossings.run_failure(record("bias", "ff-hot", "bias_good.txt", returncode=139)) == \
        "exited 139"
    assert crossings.run_failure(record("bias", "ff-hot", "bias_good.txt")) is None


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def test_limits_of_the_configuration_and_its_include():
    limits = {limit.name: limit for limit in crossings.load_limits(CONFIGURATION)}
    assert set(limits) == {"band_low_end", "band_high_end", "band_overlap", "supply_sensitivity",
                           "vi_bandwidth", "band_temperature_drift", "pfd_overlap_slow",
                           "typical_only", "room_only"}
    assert (limits["pfd_overlap_slow"].bench, limits["pfd_overlap_slow"].figure) == ("pfd", "overlap_ps")
    assert (limits["band_low_end"].minimum, limits["band_low_end"].maximum) == (None, 800)
    assert (limits["band_high_end"].minimum, limits["band_high_end"].maximum) == (1000, None)


def test_project_limits_load():
    names = {limit.name for limit in crossings.load_limits()}
    assert {"supply_sensitivity", "band_low_end", "band_high_end", "band_overlap",
            "band_temperature_drift", "vi_bandwidth"} <= names


@pytest.mark.parametrize("case", ["missing_include.toml", "garbled.toml", "absent.toml"])
def test_broken_configuration_fails(case):
    with pytest.raises(Exception):
        crossings.load_limits(CASES / case)


def test_bounds_in_both_directions():
    low_end = crossings.Limit("band_low_end", "osc", "fmin_mhz", maximum=800)
    high_end = crossings.Limit("band_high_end", "osc", "fmax_mhz", minimum=1000)
    assert not low_end.missed(790) and low_end.missed(810) and not low_end.missed(800)
    assert high_end.missed(990) and not high_end.missed(1010) and not high_end.missed(1000)


def test_rows_apply_at_their_own_corners_and_temperatures():
    limits = {limit.name: limit for limit in crossings.load_limits(CONFIGURATION)}
    slow = [crossing.corner.name == "ss" for crossing in crossings.CROSSINGS]
    assert [limits["pfd_overlap_slow"].applies(crossing) for crossing in crossings.CROSSINGS] == slow
    assert not any(limits["typical_only"].applies(crossing) for crossing in crossings.CROSSINGS)
    assert not any(limits["room_only"].applies(crossing) for crossing in crossings.CROSSINGS)
    assert all(limits["band_low_end"].applies(crossing) for crossing in crossings.CROSSINGS)


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------
def test_misses_are_marked_in_their_own_column_in_both_orders():
    limits = crossings.load_limits(CONFIGURATION)
    for cases in (["osc_good.txt", "osc_misses.txt"] * 2, ["osc_misses.txt", "osc_good.txt"] * 2):
        text, misses, failures = crossings.page(osc_records(cases), limits, benches=["osc"])
        assert not failures
        for figure, good, bad in [("supply_pct", "0.121", "0.302 missed (max 0.15 %)"),
                                  ("fmin_mhz", "781.5", "812.4 missed (max 800 MHz)"),
                                  ("fmax_mhz", "1046.2", "987.9 missed (min 1000 MHz)"),
                                  ("overlap_mhz", "34.7", "11.3 missed (min 20 MHz)"),
                                  ("vi_bandwidth_mhz", "44.9", "17.6 missed (min 20 MHz)"),
                                  ("drift_pct", "3.12", "5.21 missed (max 4.5 %)")]:
            expected = [good if case == "osc_good.txt" else bad for case in cases]
            assert row(text, figure) == expected, figure
        assert row(text, "power_mw") == ["2.43" if case == "osc_good.txt" else "2.97" for case in cases]
        assert len(misses) == 12


def test_block_figure_of_the_same_name_is_not_judged():
    records = {("bias", key): record("bias", key, "bias_good.txt") for key in crossings.CROSSING_KEYS}
    text, misses, failures = crossings.page(records, crossings.load_limits(CONFIGURATION),
                                            benches=["bias"])
    assert row(text, "supply_pct") == ["0.91"] * 4
    assert not misses and not failures


def test_failed_and_missing_runs_read_failed():
    records = osc_records(["osc_good.txt"] * 4)
    records[("osc", "ff-hot")] = record("osc", "ff-hot", "osc_failed.txt", "osc_failed.err", 1)
    del records[("osc", "ff-rchigh")]
    text, misses, failures = crossings.page(records, crossings.load_limits(CONFIGURATION),
                                            benches=["osc"])
    assert row(text, "fmin_mhz") == ["781.5", "failed: error: no band reaches 800.0 MHz",
                                     "781.5", "failed: not run"]
    assert "861.2" not in text and "-14.8" not in text
    assert {key for _, key, _, _ in failures} == {"ff-hot", "ff-rchigh"}
    assert len(failures) == 2 * len(crossings.OSC_FIGURES)
    assert not misses
    body = section(text, "osc")
    assert "- ff, 125 C, 1.71 V: error: no band reaches 800.0 MHz" in body
    assert "- ff, res/cap high: not run" in body


def test_garbled_figure_reads_failed_with_its_name():
    records = {("bias", key): record("bias", key, "bias_good.txt") for key in crossings.CROSSING_KEYS}
    records[("bias", "ss-rclow")] = record("bias", "ss-rclow", "bias_garbled.txt")
    text, _, failures = crossings.page(records, [], benches=["bias"])
    assert row(text, "bias_ua") == ["6.8307", "6.8307", "failed: not printed", "6.8307"]
    assert row(text, "supply_pct")[2] == "failed: printed with 2 values"
    assert "- ss, res/cap low: `bias_ua` not printed" in section(text, "bias")
    assert len(failures) == 4


def test_page_names_its_generator_and_commands():
    records = {("bias", key): record("bias", key, "bias_good.txt") for key in crossings.CROSSING_KEYS}
    text, _, _ = crossings.page(records, [], benches=["bias"])
    first = text.splitlines()[0]
    assert "`python3 -m gazquad.crossings`" in first and "schematics" in first
    body = section(text, "bias")
    for crossing in crossings.CROSSINGS:
        assert " ".join(crossings.command("bias", crossing)) + "\n" in body
    assert "| Figure " in body and all(crossing.title in body for crossing in crossings.CROSSINGS)


# ----------------------------------------------------------------------------
# Stored runs and exit status
# ----------------------------------------------------------------------------
def stored(tmp_path, records, monkeypatch):
    monkeypatch.setattr(crossings, "WORKROOT", tmp_path)
    crossings.save_records(tmp_path / crossings.RECORDS, records)
    return tmp_path / "page.md"


def test_page_from_stored_runs_fails_where_a_run_is_missing(tmp_path, monkeypatch):
    records = osc_records(["osc_good.txt"] * 4)
    page = stored(tmp_path, records, monkeypatch)
    assert crossings.main(["--page-only", "--page", str(page)]) == 1
    assert "failed: not run" in section(page.read_text(), "bias")
    assert row(section(page.read_text(), "osc"), "supply_pct") == ["0.121"] * 4


def test_stored_runs_round_trip(tmp_path):
    records = osc_records(["osc_good.txt", "osc_misses.txt"] * 2)
    path = tmp_path / crossings.RECORDS
    crossings.save_records(path, records)
    assert crossings.load_records(path) == records
    assert [entry["crossing"] for entry in json.loads(path.read_text())] == crossings.CROSSING_KEYS


# ----------------------------------------------------------------------------
# Running a bench
# ----------------------------------------------------------------------------
def fake_bench(monkeypatch, tmp_path, script):
    monkeypatch.setattr(crossings, "WORKROOT", tmp_path / "runs")
    monkeypatch.setattr(crossings, "command", lambda bench, crossing: ["python3", "-c", script])
    return crossings.run_bench("bias", crossings.CROSSINGS[0], root=tmp_path)


def test_run_records_printed_figures(monkeypatch, tmp_path):
    lines = (CASES / "bias_good.txt").read_text()
    run = fake_bench(monkeypatch, tmp_path, f"print({lines!r}, end='')")
    assert run["returncode"] == 0 and crossings.run_failure(run) is None
    assert crossings.record_figures(run)["startup_ns"] == (pytest.approx(123.99), None)
    assert (tmp_path / "runs" / "ss-cold" / "bias" / "stdout.txt").read_text() == lines


def test_run_that_crashes_or_hangs_fails(monkeypatch, tmp_path):
    run = fake_bench(monkeypatch, tmp_path, "import sys; print('bias_ua = 1'); sys.exit(3)")
    assert crossings.run_failure(run) == "exited 3"
    monkeypatch.setattr(crossings, "BLOCK_TIMEOUT_S", 1)
    run = fake_bench(monkeypatch, tmp_path, "import time; time.sleep(30)")
    assert crossings.run_failure(run) == "timed out after 1 s"
    assert run["seconds"] < 10


def test_every_block_of_the_blocks_bench_is_run():
    from benches import gazquad_bench
    assert sorted(crossings.BLOCKS) == sorted(gazquad_bench.BLOCK_BENCHES)
