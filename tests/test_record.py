# ----------------------------------------------------------------------------
# test_record.py  recorded model figures from a blocks run
# ----------------------------------------------------------------------------
import json

import pytest

from gazquad import model, record


def blocks_folder(tmp_path, corners=record.CORNERS):
    for corner in corners:
        parameters = model.Parameters.nominal(corner)
        folder = tmp_path / corner
        folder.mkdir()
        parameters.to_json(folder / "model_parameters.json")
    return tmp_path


def test_every_corner_recorded_and_read_back(tmp_path):
    out = tmp_path / "recorded.json"
    (tmp_path / "blocks").mkdir()
    assert record.main([str(blocks_folder(tmp_path / "blocks")), "--run", "a run",
                        "--out", str(out)]) == 0
    figures = model.recorded_figures(out)
    assert set(figures) == {"tt", "ss", "ff"}
    assert json.loads(out.read_text())["run"] == "a run"
    for corner in record.CORNERS:
        expected = model.Parameters.nominal(corner)
        assert model.Parameters(**figures[corner]).dac_step_mv == pytest.approx(
            expected.dac_step_mv, rel=1e-5)


def test_rounding_keeps_six_digits_and_structure():
    assert record.rounded(2.8967251234) == 2.89673
    assert record.rounded([1.0000004, {"a": 0.123456789}]) == [1.0, {"a": 0.123457}]
    assert record.rounded("tt") == "tt"


def test_missing_corner_fails(tmp_path):
    with pytest.raises(model.ModelError):
        record.recorded(blocks_folder(tmp_path, corners=("tt", "ss")), "a run")


def test_garbled_or_misplaced_corner_fails(tmp_path):
    folder = blocks_folder(tmp_path)
    (folder / "ss" / "model_parameters.json").write_text("{")
    with pytest.raises(model.ModelError):
        record.recorded(folder, "a run")
    model.Parameters.nominal("tt").to_json(folder / "ss" / "model_parameters.json")
    with pytest.raises(model.ModelError):
        record.recorded(folder, "a run")


def test_loop_only_fit_fails(tmp_path):
    folder = blocks_folder(tmp_path)
    model.Parameters.nominal("ff").loop_only().to_json(folder / "ff" / "model_parameters.json")
    with pytest.raises(model.ModelError):
        record.recorded(folder, "a run")


@pytest.mark.parametrize("text", ["", "[]", '{"corners": {}}', '{"run": "a run"}'])
def test_unreadable_recorded_file_fails(tmp_path, text):
    path = tmp_path / "recorded.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.recorded_figures(path)
