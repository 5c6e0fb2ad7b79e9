# ----------------------------------------------------------------------------
# test_datasheet.py   rows by corner for the datasheet
# ----------------------------------------------------------------------------
import os
import shutil

import pytest

from gazquad import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


@pytest.fixture
def records(tmp_path, monkeypatch):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), tmp_path)
    os.mkdir(tmp_path / "spec")
    shutil.move(tmp_path / "values.csv", tmp_path / "spec" / "values.csv")
    shutil.move(tmp_path / "table.md", tmp_path / "spec" / "table.md")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def lines_of(path):
    with open(path) as handle:
        return handle.read().splitlines()


def run(records):
    assert datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"]) == 0
    return lines_of(records / "datasheet.md")


def test_temperature_sweep_gives_spread_and_nominal(records):
    lines = run(records)
    assert "| band_low_end | tt, -40 to 125 C | 568 | 586 | 609 | MHz | at most 800 | schematic |" in lines
    # ss values were written high to low, so the spread cannot come from their order
    assert "| band_low_end | ss, -40 to 125 C | 503 | 516 | 530 | MHz | at most 800 | schematic |" in lines


def test_samples_give_spread_and_mean(records):
    lines = run(records)
    assert "| spacing_trimmed | tt, 2 mismatch samples | 0.5 | 1 | 1.5 | deg | at most 2 | extracted layout |" in lines
    assert "| spacing_trimmed | ff, 2 mismatch samples | 0.25 | 0.75 | 1.25 | deg | at most 2 | extracted layout |" in lines


def test_corners_in_order_and_model_named(records):
    lines = run(records)
    margin = [line for line in lines if line.startswith("| phase_margin")]
    assert margin == [
        "| phase_margin | tt |  | 66 |  | deg | at least 55 | model, block figures from the schematic |",
        "| phase_margin | ss |  | 60.2 |  | deg | at least 55 | model, block figures from the schematic |"]


def test_unmeasured_row_keeps_its_reason_and_text_outside_block(records):
    lines = run(records)
    assert "| flow_route | not measured: the flow script is not built yet | | | |  | at most 0 | |" in lines
    assert "old table" not in lines
    assert lines[0] == "# Part" and lines[-1] == "## 5. Next"
    assert any(line.startswith("| band_temperature_drift | ss, 125 C |  | 3.5 |") for line in lines)
    assert "| jitter_stretch | not measured: stretch row without a value | | | | ps | at most 10 | |" in lines


def test_garbled_value_fails(records):
    path = records / "spec" / "values.csv"
    path.write_text(path.read_text().replace("60.2", "sixty"))
    with pytest.raises(ValueError, match="not a number"):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"])


def test_short_line_fails(records):
    path = records / "spec" / "values.csv"
    path.write_text(path.read_text() + "phase_margin,ff,61\n")
    with pytest.raises(ValueError, match="number of fields"):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"])


def test_row_outside_configuration_fails(records):
    path = records / "spec" / "values.csv"
    path.write_text(path.read_text() + "nokit_row,tt,1,deg,schematic\n")
    with pytest.raises(ValueError, match="not in config.toml"):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"])


def test_missing_records_fail(records):
    os.remove(records / "report.json")
    with pytest.raises(FileNotFoundError):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"])


def test_missing_markers_fail(records):
    (records / "datasheet.md").write_text("# Part\n")
    with pytest.raises(ValueError, match="needs one"):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md"])


def test_results_table_copied_into_readme(records):
    assert datasheet.main(["datasheet", "config.toml", ".", "datasheet.md", "README.md"]) == 0
    lines = lines_of(records / "README.md")
    assert "| Loop phase margin | at least 55 | 60.2 | deg | ss | 60.2 | 66 | met on the schematic |" in lines
    assert "old results" not in lines
    assert lines[-1] == "## 3. Running it"


def test_garbled_results_table_fails(records):
    (records / "spec" / "table.md").write_text("Row, Limit\nband, 800\n")
    with pytest.raises(ValueError, match="not a table"):
        datasheet.main(["datasheet", "config.toml", ".", "datasheet.md", "README.md"])
