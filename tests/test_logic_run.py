# ----------------------------------------------------------------------------
# test_logic_run.py   logic bench figures from known records and logs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run  # noqa: E402


# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------
def test_failures_are_summed_over_cases():
    assert run.count_failures(CASES, ["lock_clean", "lock_missed"]) == (3, [])
    assert run.count_failures(CASES, ["lock_missed", "lock_clean"]) == (3, [])


def test_missing_record_counts_as_a_failure():
    assert run.count_failures(CASES, ["lock_clean", "never_ran"]) == (1, ["never_ran"])


@pytest.mark.parametrize("case", ["cut_short", "garbled", "negative", "renamed"])
def test_unusable_record_counts_as_a_failure(case):
    failures, broken = run.count_failures(CASES, ["lock_missed", case])
    assert broken == [case]
    assert failures == 4


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def test_unknowns_read_from_the_log():
    assert run.parse_unknowns((CASES / "reset_clean.log").read_text()) == 4


@pytest.mark.parametrize("log", ["reset_twice.log", "reset_garbled.log"])
def test_unclear_reset_log_fails(log):
    with pytest.raises(run.BenchError):
        run.parse_unknowns((CASES / log).read_text())


def test_reset_test_counts_unknown_output_bits(tmp_path):
    assert run.reset_test(tmp_path, [CASES / "ctrl_unknown_bits.sv"]) == 3


def test_reset_test_of_the_design_is_clean(tmp_path):
    assert run.reset_test(tmp_path) == 0


def test_lock_ratio_must_be_a_code_or_n(tmp_path):
    with pytest.raises(run.BenchError):
        run.run_lock(tmp_path / "none.json", 3, tmp_path)
