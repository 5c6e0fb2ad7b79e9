# ----------------------------------------------------------------------------
# test_trims.py   trim-code deck and its spacing figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gazquad import measure, spice, trims
from test_measure import square

VDD = 1.8
STOP = 14.2e-9
DUTIES = (0.35, 0.6, 0.45, 0.55)

#              i    q    ib   qb  (degrees late)
OFFSETS = {
    "duty0":  (0.0, 0.0, 0.0, 0.0),
    "mid":    (0.0, 1.0, 0.0, 0.0),
    "duty31": (0.0, 0.0, -2.0, 0.0),
    "skew0":  (0.0, -4.0, 0.0, -4.0),
    "skew31": (0.0, 4.0, 0.0, 4.0),
}


def write_record(path, settings=trims.SETTINGS, stop=STOP):
    """wrdata columns for every setting's four phases at 500 MHz, unequal duty."""
    columns = []
    for setting in settings:
        for phase, duty in enumerate(DUTIES):
            delay = 1e-9 + (90 * phase + OFFSETS[setting][phase]) / 360 * 2e-9
            time, value = square(500e6, duty=duty, delay=delay, stop=stop, step=5e-12, high=VDD)
            columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def test_deck_records_what_the_reader_expects():
    assert trims.recorded_vectors(trims.DECK.read_text()) == trims.expected_vectors()


def test_spacings_of_known_settings(tmp_path):
    path = tmp_path / "trims.txt"
    write_record(path)
    figures = trims.spacing_figures(path, VDD)
    assert len(figures) == 4 * len(trims.SETTINGS)
    assert figures["spacing_duty0_iq_deg"] == pytest.approx(90, abs=0.05)
    assert figures["spacing_mid_iq_deg"] == pytest.approx(91, abs=0.05)
    assert figures["spacing_mid_qib_deg"] == pytest.approx(89, abs=0.05)
    assert figures["spacing_duty31_qib_deg"] == pytest.approx(88, abs=0.05)
    assert figures["spacing_duty31_ibqb_deg"] == pytest.approx(92, abs=0.05)
    assert figures["spacing_skew0_iq_deg"] == pytest.approx(86, abs=0.05)
    assert figures["spacing_skew0_qbi_deg"] == pytest.approx(94, abs=0.05)
    assert figures["spacing_skew31_iq_deg"] == pytest.approx(94, abs=0.05)
    assert figures["spacing_skew31_qbi_deg"] == pytest.approx(86, abs=0.05)


def test_settings_are_read_in_deck_order(tmp_path):
    path = tmp_path / "trims.txt"
    write_record(path, settings=tuple(reversed(trims.SETTINGS)))
    figures = trims.spacing_figures(path, VDD)
    assert figures["spacing_duty0_iq_deg"] == pytest.approx(94, abs=0.05)
    assert figures["spacing_skew31_iq_deg"] == pytest.approx(90, abs=0.05)


def test_record_with_missing_setting_fails(tmp_path):
    path = tmp_path / "trims.txt"
    write_record(path, settings=trims.SETTINGS[:-1])
    with pytest.raises(spice.SimulationError):
        trims.spacing_figures(path, VDD)


def test_record_too_short_to_settle_fails(tmp_path):
    path = tmp_path / "trims.txt"
    write_record(path, stop=trims.SETTLE_S + 3e-9)
    with pytest.raises(measure.MeasurementError):
        trims.spacing_figures(path, VDD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        trims.spacing_figures(tmp_path / "none.txt", VDD)
    path = tmp_path / "trims.txt"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(spice.SimulationError):
        trims.spacing_figures(path, VDD)


@pytest.mark.parametrize("text", [
    "* deck\n.control\nrun\n.endc\n",
    "* deck\nwrdata trims.txt v(mid_i)\nwrdata trims.txt v(mid_q)\n",
    "* deck\nwrdata other.txt v(duty0_i)\n",
])
def test_garbled_deck_fails(text):
    with pytest.raises(spice.SimulationError):
        trims.recorded_vectors(text)


def test_deck_written_by_script_is_only_the_bench():
    body = trims.deck_body()
    assert body == spice.bench_body(trims.DECK)
    assert ".subckt trim_setting" in body and "wrdata trims.txt" in body
