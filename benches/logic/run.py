#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py          logic bench: cocotb cases and the Icarus reset test
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
SOURCES = [ROOT / "rtl" / "gazquad_ctrl.sv", ROOT / "rtl" / "gazquad_trim.sv"]
TOPLEVEL = "gazquad_ctrl"
DIVIDES = {0: 16, 1: 18, 2: 20}

CASES = ([f"lock_n{divide}_{corner}" for divide in (16, 18, 20) for corner in ("tt", "ss", "ff")]
         + ["lock_n16_ff_27c", "lock_n16_ff_125c", "ratio_write_locked", "ratio_write_selftest", "selftest_errors",
            "reset_during_calibration", "reset_during_conversion", "reference_gap_in_band",
            "reference_lost_relock_clear", "reference_lost_relock_set", "slow_slip_relock_clear",
            "slow_slip_relock_set", "lock_refused_fast", "no_band_too_slow", "no_band_too_fast",
            "trim_saturates"])

UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def count_failures(folder, cases):
    """Failed checks over the cases, and the cases that left no complete record."""
    failures, broken = 0, []
    for case in cases:
        path = Path(folder) / f"{case}.json"
        try:
            record = json.loads(path.read_text())
            complete = record["completed"] is True and record["case"] == case
            count = record["failures"]
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise ValueError(f"failures {count!r}")
        except (OSError, ValueError, KeyError, TypeError):
            broken.append(case)
            continue
        if not complete:
            broken.append(case)
            continue
        failures += count
    return failures + len(broken), broken


def parse_unknowns(text):
    """The reset test's count; exactly one line of it."""
    found = UNKNOWNS.findall(text)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknowns lines")
    return int(found[0])


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(workdir):
    simulator = runner()
    simulator.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=workdir / "sim_build",
                    always=True, timescale=("1ns", "1ps"), log_file=workdir / "build.log")
    return simulator


def run_cases(workdir, cases, environment=None):
    """Run the named cases in one Icarus process; returns the results folder."""
    from cocotb_tools.runner import get_results
    results = workdir / "cases"
    results.mkdir(parents=True, exist_ok=True)
    for case in cases:
        (results / f"{case}.json").unlink(missing_ok=True)
    simulator = build(workdir)

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"LOGIC_RESULTS": str(results)}
    env.update(environment or {})
    xml = simulator.test(test_module="cases", hdl_toplevel=TOPLEVEL, testcase=list(cases),
                         build_dir=workdir / "sim_build", test_dir=workdir, extra_env=env,
                         results_xml=str(workdir / "results.xml"), log_file=workdir / "cases.log",
                         seed=1)
    total, _ = get_results(xml)
    if total < len(cases):
        raise BenchError(f"cocotb ran {total} of {len(cases)} cases")
    return results


def reset_test(workdir, sources=SOURCES):
    image = Path(workdir) / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH / "reset_tb.sv")]
                                 + [str(source) for source in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (Path(workdir) / "reset.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp failed:\n{simulation.stderr}")
    return parse_unknowns(simulation.stdout)


def run_lock(parameters_json, ratio, workdir):
    """Lock time from reset (us) with the model's figures in parameters_json.

    ratio is the ratio code (0, 1, 2) or N itself (16, 18, 20).
    """
    divide = DIVIDES.get(ratio, ratio)
    if divide not in DIVIDES.values():
        raise BenchError(f"ratio {ratio!r} is neither a code nor N")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    result = workdir / f"lock_n{divide}.json"
    result.unlink(missing_ok=True)
    environment = {"GAZQUAD_PARAMETERS": str(Path(parameters_json).resolve()),
                   "LOGIC_LOCK_DIVIDE": str(divide), "LOGIC_LOCK_RESULT": str(result)}
    run_cases(workdir, ["lock_time"], environment)
    try:
        record = json.loads(result.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no lock result: {error}") from error
    if record.get("lock_time_us") is None:
        raise BenchError(f"no lock at N = {divide}: {record.get('messages')}")
    return record


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def cocotb_python():
    """Re-run under the project's venv where this Python lacks cocotb."""
    try:
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        venv = ROOT / ".venv"
        if (venv / "bin" / "python").exists() and Path(sys.prefix).resolve() != venv.resolve():
            os.execv(str(venv / "bin" / "python"), [str(venv / "bin" / "python")] + sys.argv)
        raise


def emit(name, value):
    print(f"{name} = {value:g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="comma-separated subset of the cases")
    parser.add_argument("--workdir", type=Path)
    subparsers = parser.add_subparsers(dest="command")
    lock = subparsers.add_parser("lock", help="lock time from reset with the model's figures")
    lock.add_argument("parameters", type=Path)
    lock.add_argument("ratio", type=int)
    lock.add_argument("--workdir", type=Path, dest="lock_workdir")
    arguments = parser.parse_args()

    cocotb_python()
    if arguments.command == "lock":
        workdir = arguments.lock_workdir or ROOT / "build" / "logic" / "lock"
        record = run_lock(arguments.parameters, arguments.ratio, workdir)
        emit("lock_time_us", record["lock_time_us"])
        return 0

    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run"
    workdir = Path(arguments.workdir or default).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = arguments.cases.split(",") if arguments.cases else CASES
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        parser.error(f"no case {unknown}")

    wall = time.monotonic()
    status = 0
    try:
        results = run_cases(workdir, cases)
        failures, broken = count_failures(results, cases)
    except BenchError as error:
        print(f"logic cases: {error}", file=sys.stderr)
        failures, broken, status = len(cases), cases, 1
    for case in cases:
        path = workdir / "cases" / f"{case}.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError):
            record = {}
        state = "broken" if case in broken else ("pass" if record.get("failures") == 0 else "FAIL")
        print(f"  {case:30s} {state:6s} {record.get('checks', 0):3d} checks "
              f"{record.get('simulated_us', 0):7.1f} us", flush=True)
        for message in record.get("messages", []):
            print(f"      {message}", flush=True)
    if broken:
        print(f"logic cases without a complete record: {', '.join(broken)}", file=sys.stderr)
        status = 1
    emit("failures", failures)

    try:
        emit("reset_unknowns", reset_test(workdir))
    except BenchError as error:
        print(f"reset test: {error}", file=sys.stderr)
        status = 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)
    emit("wall_s", time.monotonic() - wall)
    return status


if __name__ == "__main__":
    sys.exit(main())
