#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spacing.py      quadrature trim and self-test on transistors
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gazquad import measure, spacing, spice  # noqa: E402

BENCH = spice.ROOT / "benches" / "spacing"
DECK = BENCH / "spacing.spice"
CLOCK_DECK = BENCH / "clock_duty.spice"
SOURCES = [spice.ROOT / "rtl" / "gazquad_trim.sv", BENCH / "gazquad_trim_cosim.sv"]
VVP = "gazquad_trim_cosim.vvp"

# Ring duty (%) at the 1 GHz point, printed as duty_pct by the osc bench at
# each corner and temperature (signoff sim osc at every corner, divider
# extracted, the decks of 6697f2a; ff at 27 C from the clean-clone run of
# bb069ea, where the 12 um divider stack moved that point's band). The other
# entries stand within 0.06 points of that run. `python3 -m gazquad.ringduty`
# holds this table against the osc runs of every sign-off run.
RING_DUTY_PCT = {
    ("tt", 27): 49.37,
    ("ss", -40): 48.25,
    ("ss", 27): 48.73,
    ("ss", 125): 49.55,
    ("ff", -40): 49.31,
    ("ff", 27): 49.12,
    ("ff", 125): 49.63,
}

CLOCK_PERIOD_S = 1e-9
STOP_S = 5.0e-6

# The bench clock may stand this far from the ring duty it carries (points).
# The 5 ps clock deck sets the source; where the spacing deck's 20 ps steps
# read ring_out further off than this, that reading sets the source for one
# more run.
DUTY_TOLERANCE_PCT = 0.2
CLOCK_RUNS = 2


def workdir_for(corner, arguments):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(arguments.workdir) / corner.label


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
def compile_logic(workdir):
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog is not installed")
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(workdir / VVP)] + [str(path) for path in SOURCES],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")


def run_deck(deck_text, workdir, name, timeout):
    """Run one deck in batch mode; return its output, shim reversals and whether it stopped."""
    deck = workdir / f"{name}.spice"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"{name}: timed out after {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    if spice.TRANSIENT_OP in output:
        raise spice.SimulationError(f"{name}: the operating point needed the transient fallback")
    try:
        reversals, stopped = spacing.check_log(output)
    except spacing.EventError as error:
        raise spice.SimulationError(f"{name}: {error} (see {log})") from error
    return output, reversals, stopped


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
def clock_high_time(header, cells, workdir, duty_pct):
    """Source high time that gives the ring duty at ring_out through the kit drivers.

    The two kit inverters move the duty by most of a point, so one short run
    measures their shift at this corner and the source takes it back.
    """
    target = duty_pct / 100 * CLOCK_PERIOD_S
    body = spice.bench_body(CLOCK_DECK) + f"\n.param clock_high={target:.6e}\n"
    deck = spice.assemble("spacing bench clock", header, cells, body)
    output = spice.run(deck, workdir, "clock_duty", timeout=600)
    measured = spice.checked_figures(output, ["clock_duty_pct"], "clock_duty")["clock_duty_pct"]
    if not 40 < measured < 60:
        raise spice.SimulationError(f"clock_duty: ring_out duty {measured:.2f} % is not a clock")
    return target - (measured - duty_pct) / 100 * CLOCK_PERIOD_S, measured


def ring_out_duty(time, ring, level):
    """Mean duty (%) of ring_out after the first 20 ns."""
    rises = measure.crossings(time, ring, level, "rise")
    falls = measure.crossings(time, ring, level, "fall")
    rises = rises[rises > 20e-9]
    if rises.size < 3:
        raise measure.MeasurementError("ring_out has too few rising edges")
    falls = falls[falls > rises[0]]
    count = min(rises.size - 1, falls.size)
    return float(100 * np.mean((falls[:count] - rises[:count]) / np.diff(rises)[:count]))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run_spacing(header, cells, workdir, clock_high, stop):
    """One run of the spacing deck: its shim reversals, events, times and vectors."""
    parameters = [
        f".param clock_high={clock_high:.6e}",
        f".param stop={stop:.6e}",
    ]
    body = spice.bench_body(DECK) + "\n" + "\n".join(parameters) + "\n"
    deck = spice.assemble("spacing bench", header, cells, body)
    output, reversals, stopped = run_deck(deck, workdir, "spacing", timeout=3600)
    if not stopped:
        raise spice.SimulationError(
            f"the self-test result was not valid by {stop * 1e6:.2f} us (see {workdir / 'spacing.log'})")

    events = spacing.sequence(spacing.parse_events(output))
    spacing.check_largest(events["selftest_codes"], events["selftest_largest"], events["selftest_index"])
    table = np.array(spice.read_table(workdir / "edges.txt"))
    if table.ndim != 2 or table.shape[1] != 14:
        raise spice.SimulationError("edges.txt: expected seven vectors")
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    return reversals, events, table[keep, 0], table[keep]


def run_at_ring_duty(run_once, clock_high, duty_pct):
    """Run the spacing deck until its own ring_out reading holds the ring duty.

    run_once(clock_high) returns the run's result and its ring_out duty (%).
    A reading off by more than the tolerance moves the source high time by
    the miss for the next run, at most CLOCK_RUNS runs in all. Returns the
    result, the reading and the number of runs.
    """
    for count in range(1, CLOCK_RUNS + 1):
        result, reading = run_once(clock_high)
        miss = reading - duty_pct
        if abs(miss) <= DUTY_TOLERANCE_PCT:
            return result, reading, count
        clock_high -= miss / 100 * CLOCK_PERIOD_S
    raise spice.SimulationError(
        f"ring_out duty {reading:.2f} % stands {miss:+.2f} points from the ring's {duty_pct:.2f} %, "
        f"more than {DUTY_TOLERANCE_PCT}, after {CLOCK_RUNS} runs")


def run(corner, workdir, stop=STOP_S):
    header, cells = spice.inputs(workdir, corner)
    compile_logic(workdir)

    key = (corner.name, round(corner.temp))
    if key not in RING_DUTY_PCT:
        raise spice.SimulationError(f"no recorded ring duty for {corner.name} at {corner.temp:g} C")
    duty = RING_DUTY_PCT[key]
    clock_high, uncorrected = clock_high_time(header, cells, workdir, duty)
    level = corner.vdd / 2

    def run_once(high):
        result = run_spacing(header, cells, workdir, high, stop)
        return result, ring_out_duty(result[2], result[3][:, 9], level)

    (reversals, events, time, table), clock_duty, run_count = run_at_ring_duty(run_once, clock_high, duty)
    waves = [table[:, 2 * index + 1] for index in range(4)]

    untrimmed = spacing.errors_deg(
        spacing.window_spacings(time, waves, level, events["start_s"], events["zero_end_s"]))
    trimmed = spacing.errors_deg(
        spacing.window_spacings(time, waves, level, events["selftest_s"], events["valid_s"]))
    i_ib, q_qb = spacing.pair_errors(trimmed)
    differences = spacing.selftest_differences_deg(events["selftest_codes"], trimmed)
    readings = spacing.chopped_readings_deg(events["forward"], events["reverse"])
    edges = spacing.reading_edges(trimmed)

    figures = dict(
        untrimmed_error_deg=float(np.max(np.abs(untrimmed))),
        trimmed_error_deg=float(np.max(np.abs(trimmed))),
        selftest_error_deg=spacing.selftest_error_deg(events["selftest_codes"], trimmed),
        i_ib_error_deg=abs(i_ib),
        q_qb_error_deg=abs(q_qb),
        selftest_largest_deg=spacing.SELFTEST_DEG_PER_CODE * events["selftest_largest"],
        selftest_index=events["selftest_index"],
        selftest_measured_deg=spacing.largest(trimmed),
        zero_code=events["zero_code"],
        duty_code=events["duty_code"],
        skew_code=events["skew_code"],
        skew_target_code=events["skew_target"],
        trim_saturated=events["trim_saturated"],
        selftest_saturated=events["selftest_saturated"],
        decisions=events["decisions"],
        clock_duty_pct=clock_duty,
        clock_duty_uncorrected_pct=uncorrected,
        clock_runs=run_count,
        shim_reversals=reversals,
    )
    notes = [
        "untrimmed errors I->Q Q->IB IB->QB QB->I: " + " ".join(f"{e:+.2f}" for e in untrimmed),
        "trimmed errors I->Q Q->IB IB->QB QB->I: " + " ".join(f"{e:+.2f}" for e in trimmed),
        "self-test errors I->Q Q->IB IB->QB QB->I: "
        + " ".join(f"{spacing.SELFTEST_DEG_PER_CODE * code:+.3f}" for code in events["selftest_codes"]),
        "self-test minus edges I->Q Q->IB IB->QB QB->I: " + " ".join(f"{d:+.2f}" for d in differences),
        f"I-to-IB {i_ib:+.2f} deg, Q-to-QB {q_qb:+.2f} deg (no code acts on these)",
        "chopped readings I, Q, I-to-Q (deg): " + " ".join(f"{r:+.3f}" for r in readings),
        "chopped readings minus edges I, Q, I-to-Q (deg): "
        + " ".join(f"{r - e:+.2f}" for r, e in zip(readings, edges)),
        "forward codes " + " ".join(str(code) for code in events["forward"])
        + ", reverse codes " + " ".join(str(code) for code in events["reverse"]),
        f"skew search: I-to-Q forward {events['skew_forward']}, reverse {events['skew_reverse']}, "
        f"target {events['skew_target']}, auto-zero {events['zero_code']}",
        f"trims done at {events['done_s'] * 1e6:.3f} us, self-test valid at "
        f"{events['valid_s'] * 1e6:.3f} us",
    ]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spacing trim and self-test bench.")
    parser.add_argument("--corner")
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "spacing"))
    parser.add_argument("--stop-us", type=float, default=STOP_S * 1e6)
    arguments = parser.parse_args(argv)

    if arguments.corner:
        corner = spice.Corner(arguments.corner)
    else:
        corner = spice.Corner.from_environment()
    workdir = workdir_for(corner, arguments).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    try:
        figures, notes = run(corner, workdir, arguments.stop_us * 1e-6)
    except (spice.SimulationError, measure.MeasurementError, spacing.EventError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = clock.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
