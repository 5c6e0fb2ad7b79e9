# ----------------------------------------------------------------------------
# test_trim_logic.py   trim and self-test logic on a behavioural detector
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")

# A chopped reading is off by less than one code of 0.125 deg, so a solved
# error by less than 1.5 codes over 2 plus the rounding of its half code.
ERROR_LIMIT_DEG = 0.25

# I-to-Q mode after the trims: 0.75 deg of I-to-Q reading, which is half a
# skew step of the testbench's 0.61 deg with the rounding of the half-step
# code (2 for 2.44) on top.
SKEW_STEP_DEG = 0.61
TRIM_RESIDUAL_DEG = 0.375


class LogicError(RuntimeError):
    pass


def figures_from(text):
    """name = value lines of the testbench; a FAIL line or a missing count fails."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            raise LogicError(line)
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise LogicError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    if figures.get("failures") != 0:
        raise LogicError(f"failures = {figures.get('failures')}")
    return figures


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the trim logic test")
    path = tmp_path_factory.mktemp("trim") / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "rtl" / "gazquad_trim.sv"),
                    str(CASES / "gazquad_trim_tb.sv")], check=True, capture_output=True)
    return path


def run_logic(binary, **case):
    arguments = [f"+{name}={value}" for name, value in case.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, check=True,
                            capture_output=True, text=True)
    return figures_from(result.stdout)


def check_errors(figures):
    for k in range(1, 5):
        measured, expected = figures[f"error{k}_deg"], figures[f"expected{k}_deg"]
        assert measured == pytest.approx(expected, abs=ERROR_LIMIT_DEG), f"e{k}"
    assert figures["largest_index"] == figures["expected_index"]
    assert figures["largest_deg"] == pytest.approx(figures["expected_largest_deg"], abs=ERROR_LIMIT_DEG)
    assert figures["selftest_saturated"] == 0


# ----------------------------------------------------------------------------
# Trims and self-test
# ----------------------------------------------------------------------------
def test_known_errors_read_back(binary):
    figures = run_logic(binary, offset=3.4, duty_centre=12.6, e1=1.2, e2=-0.7, e3=2.5)
    assert figures["zero_code"] == 60
    assert figures["duty"] == 13
    assert figures["saturated"] == 0
    assert abs(figures["i_to_q_mode_deg"]) <= TRIM_RESIDUAL_DEG
    check_errors(figures)


def test_negative_offset_and_high_duty(binary):
    figures = run_logic(binary, offset=-7.8, duty_centre=20.3, e1=-0.4, e2=1.9, e3=-1.1)
    assert figures["zero_code"] == 71
    assert figures["duty"] == 20
    assert abs(figures["i_to_q_mode_deg"]) <= TRIM_RESIDUAL_DEG
    check_errors(figures)


def test_largest_error_negative_on_q_ib(binary):
    figures = run_logic(binary, e1=0.5, e2=-3.2, e3=0.9)
    assert figures["expected2_deg"] < -2.5
    assert figures["error2_deg"] < -2.5
    assert figures["largest_index"] == 1
    check_errors(figures)


@pytest.mark.parametrize("q_ib, qb_i, index", [(-1.01, 1.25, 3), (1.25, -1.01, 1)])
def test_swapped_pair_reads_back_with_sign_and_index(binary, q_ib, qb_i, index):
    e1 = 0.5
    e3 = -(e1 + q_ib + qb_i)
    figures = run_logic(binary, e1=e1, e2=q_ib, e3=e3)
    assert figures["expected2_deg"] == pytest.approx(q_ib, abs=0.01)
    assert figures["expected4_deg"] == pytest.approx(qb_i, abs=0.01)
    assert figures["error2_deg"] * q_ib > 0
    assert figures["error4_deg"] * qb_i > 0
    assert figures["largest_index"] == index
    check_errors(figures)


def test_shared_offset_cancelled_by_the_chop(binary):
    # the zero source's own offset and a route offset that both polarities
    # carry would put 2.5 deg on a forward-only I spacing reading
    figures = run_logic(binary, offset=25.0, zero_offset=6.0, i_forward=-1.0, i_reverse=-1.0,
                        q_forward=0.8, q_reverse=0.8, e1=0.8, e2=-0.3, e3=0.4)
    assert figures["zero_code"] == 33
    assert abs(figures["unchopped_i_deg"] - figures["i_reading_deg"]) > 2.0
    check_errors(figures)


def test_i_to_q_route_offset_stays_out_of_the_trim(binary):
    figures = run_logic(binary, x_forward=-2.27, x_reverse=-2.27, e1=0.3, e2=-0.2, e3=0.5)
    assert figures["saturated"] == 0
    assert figures["target_code"] - figures["zero_code"] == pytest.approx(4 * 2.27, abs=1.0)
    assert abs(figures["i_to_q_mode_deg"]) <= SKEW_STEP_DEG / 2
    check_errors(figures)


def test_trim_saturation_flagged(binary):
    figures = run_logic(binary, duty_centre=40.0)
    assert figures["duty"] == 31
    assert figures["saturated"] == 1


def test_reverse_window_saturation_flagged(binary):
    figures = run_logic(binary, x_forward=4.5, x_reverse=4.5)
    assert figures["saturated"] == 1


def test_selftest_saturation_flagged(binary):
    # I spacing reads e1 + e2 = 5.5 deg, past the +-4 deg of the conversions
    figures = run_logic(binary, e1=3.0, e2=2.5, e3=0.2)
    assert figures["saturated"] == 0
    assert figures["selftest_saturated"] == 1


def test_chopped_readings_carry_no_truncation_bias(binary):
    # the shared offset swept over one DAC code in 64 even steps
    figures = run_logic(binary, sweep=64, offset_step=1 / 64, e1=0.4, e2=-0.6, e3=0.3)
    for source in ("i", "q", "x"):
        assert abs(figures[f"sweep_reading_mean_{source}_deg"]) <= 0.01, source
    assert figures["sweep_worst_deg"] < ERROR_LIMIT_DEG


def test_cycle_and_decision_counts(binary):
    figures = run_logic(binary, e1=0.4, e2=-0.6, e3=0.3)
    assert figures["trim_cycles"] == 77
    assert figures["trim_decisions"] == 31
    assert figures["selftest_cycles"] == 56
    assert figures["selftest_decisions"] == 30


# ----------------------------------------------------------------------------
# Co-simulation wrapper of the spacing bench
# ----------------------------------------------------------------------------
NUMBER = r"(-?\d+)"
EVENTS = {
    "start": re.compile(r"^trim_event start ([0-9.]+)$"),
    "done": re.compile(r"^trim_event done ([0-9.]+) zero (\d+) duty (\d+) skew (\d+) saturated ([01]) "
                       r"target (\d+) forward (\d+) reverse (\d+)$"),
    "selftest": re.compile(r"^trim_event selftest ([0-9.]+)$"),
    "valid": re.compile(r"^trim_event valid ([0-9.]+) errors" + 4 * (" " + NUMBER)
                        + r" largest (\d+) index ([0-3]) saturated ([01]) forward (\d+) (\d+) (\d+) "
                        r"reverse (\d+) (\d+) (\d+)$"),
    "decision": re.compile(r"^trim_event decision ([0-9.]+) select (\d+) dac (\d+) duty (\d+) "
                           r"skew (\d+) out ([01])$"),
}


def cosim_events(tmp_path):
    image = tmp_path / "cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "gazquad_trim.sv"),
                    str(ROOT / "benches" / "spacing" / "gazquad_trim_cosim.sv"),
                    str(CASES / "trim" / "gazquad_trim_cosim_tb.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    events = {kind: [] for kind in EVENTS}
    for line in output.splitlines():
        if not line.startswith("trim_event"):
            continue
        kind = line.split()[1]
        match = EVENTS[kind].match(line)
        assert match, line
        events[kind].append([float(match.group(1))] + [int(value) for value in match.groups()[1:]])
    return events


def test_cosim_events_known_answer(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the co-simulation wrapper test")
    events = cosim_events(tmp_path)
    assert [len(events[kind]) for kind in ("start", "done", "selftest", "valid")] == [1, 1, 1, 1]
    assert len(events["decision"]) == 31 + 30

    # shared offset 2.6 codes, duty trimmed to 16, I-to-Q 0.8 deg less 1.22 deg a skew code
    _, zero, duty, skew, saturated, target, forward, reverse = events["done"][0]
    assert (zero, duty, saturated) == (61, 16, 0)
    assert target == (forward + reverse + 1) // 2
    x = 0.8 + 1.22 * (skew - 16)
    assert abs(x) <= 0.61

    # readings 1.5, -0.5 and x deg in 0.125 deg codes, solved and rounded
    a, b, c = 12, -4, 8 * x
    wanted = [(a - b + c) / 2, (a + b - c) / 2, (b + c - a) / 2, -(a + b + c) / 2]
    valid = events["valid"][0]
    errors, largest, index, selftest_saturated = valid[1:5], valid[5], valid[6], valid[7]
    assert errors == pytest.approx(wanted, abs=1.5)
    assert largest == max(abs(value) for value in errors)
    assert index == max(range(4), key=lambda k: abs(errors[k]))
    assert selftest_saturated == 0
    forward_codes, reverse_codes = valid[8:11], valid[11:14]
    assert [r - f for f, r in zip(forward_codes, reverse_codes)][:2] == pytest.approx([a, b], abs=1)

    # every decision in order, the auto-zero first with its DAC at mid-scale
    times = [event[0] for event in events["decision"]]
    assert times == sorted(times)
    assert events["decision"][0][1:3] == [1, 64]
    assert events["start"][0][0] < times[0] < events["done"][0][0] < events["selftest"][0][0]
    assert {event[1] for event in events["decision"]} == {1, 2, 3, 4, 5, 11, 12, 13}


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------
GOOD_OUTPUT = "duty = 13\nskew = 17\nfailures = 0\n"


def test_figures_known_answer():
    assert figures_from(GOOD_OUTPUT) == {"duty": 13.0, "skew": 17.0, "failures": 0.0}


@pytest.mark.parametrize("text", [
    GOOD_OUTPUT.replace("failures = 0\n", ""),
    GOOD_OUTPUT.replace("failures = 0", "failures = 2"),
    GOOD_OUTPUT + "FAIL a strobe came before its codes had settled\n",
    GOOD_OUTPUT + "duty = 14\n",
    "",
])
def test_garbled_or_failed_output_fails(text):
    with pytest.raises(LogicError):
        figures_from(text)
