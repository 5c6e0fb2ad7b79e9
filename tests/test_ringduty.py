# ----------------------------------------------------------------------------
# test_ringduty.py  spacing bench ring duties against an osc run
# ----------------------------------------------------------------------------
import pytest

from gazquad import ringduty


def osc_run(folder, corner, temp, log):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.param MC_MM_SWITCH=0\n.temp {temp}\n")
    (folder / "command.log").write_text(log)
    return folder


def test_run_duty_known_answer(tmp_path):
    folder = osc_run(tmp_path / "a", "ss", -40, "fmin_mhz = 600\nduty_pct = 48.23\n")
    assert ringduty.run_duty(folder) == (("ss", -40), pytest.approx(48.23))


def test_run_duty_garbled_or_missing_fails(tmp_path):
    garbled = osc_run(tmp_path / "a", "tt", 27, "duty_pct = lots\n")
    twice = osc_run(tmp_path / "b", "tt", 27, "duty_pct = 49\nduty_pct = 50\n")
    missing = osc_run(tmp_path / "c", "tt", 27, "fmin_mhz = 600\n")
    no_corner = osc_run(tmp_path / "d", "nokit", 27, "duty_pct = 49\n")
    for folder in (garbled, twice, missing, no_corner, tmp_path / "none"):
        with pytest.raises(ringduty.DutyError):
            ringduty.run_duty(folder)


def test_compare_catches_the_entry_off_in_either_direction():
    table = {("tt", 27): 49.36, ("ss", -40): 48.23}
    assert len(ringduty.compare(table, {("tt", 27): 49.40, ("ss", -40): 48.20})) == 2
    with pytest.raises(ringduty.DutyError, match="ss -40"):
        ringduty.compare(table, {("tt", 27): 49.36, ("ss", -40): 48.43})
    with pytest.raises(ringduty.DutyError, match="tt 27"):
        ringduty.compare(table, {("tt", 27): 49.16, ("ss", -40): 48.23})
    with pytest.raises(ringduty.DutyError, match="no osc run"):
        ringduty.compare(table, {("tt", 27): 49.36})


def test_main_fails_without_osc_runs(tmp_path):
    assert ringduty.main([str(tmp_path)]) == 1
