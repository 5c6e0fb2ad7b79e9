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
SOURCES = [spice.ROOT / "rtl" / "gazquad_trim.sv", BENCH / "gazquad_trim_cosim.sv"]
VVP = "gazquad_trim_cosim.vvp"

# Ring duty (%) at the 1 GHz point, printed by the osc bench at each corner
# and temperature (signoff sim osc, schematic).
RING_DUTY_PCT = {
    ("tt", 27): 49.36,
    ("ss", -40): 48.23,
    ("ss", 27): 48.72,
    ("ss", 125): 49.54,
    ("ff", -40): 49.47,
    ("ff", 27): 49.18,
    ("ff", 125): 49.61,
}

CLOCK_PERIOD_S = 1e-9
STOP_S = 2.6e-6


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
# Run
# ----------------------------------------------------------------------------
def run(corner, workdir, stop=STOP_S):
    header, cells = spice.inputs(workdir, corner)
    compile_logic(workdir)

    key = (corner.name, round(corner.temp))
    if key not in RING_DUTY_PCT:
        raise spice.SimulationError(f"no recorded ring duty for {corner.name} at {corner.temp:g} C")
    duty = RING_DUTY_PCT[key]
    parameters = [
        f".param clock_high={duty / 100 * CLOCK_PERIOD_S:.6e}",
        f".param stop={stop:.6e}",
    ]
    body = spice.bench_body(DECK) + "\n" + "\n".join(parameters) + "\n"
    deck = spice.assemble("spacing bench", header, cells, body)
    output, reversals, stopped = run_deck(deck, workdir, "spacing", timeout=3600)
    if not stopped:
        raise spice.SimulationError(
            f"the self-test result was not valid by {stop * 1e6:.2f} us (see {workdir / 'spacing.log'})")

    events = spacing.sequence(spacing.parse_events(output))
    table = np.array(spice.read_table(workdir / "edges.txt"))
    if table.ndim != 2 or table.shape[1] != 14:
        raise spice.SimulationError("edges.txt: expected seven vectors")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = [table[keep, 2 * index + 1] for index in range(4)]
    level = corner.vdd / 2

    untrimmed = spacing.errors_deg(
        spacing.window_spacings(time, waves, level, events["start_s"], events["zero_end_s"]))
    trimmed = spacing.errors_deg(
        spacing.window_spacings(time, waves, level, events["selftest_s"], events["valid_s"]))
    i_ib, q_qb = spacing.pair_errors(trimmed)

    ring = table[keep, 9]
    rises = measure.crossings(time, ring, level, "rise")
    falls = measure.crossings(time, ring, level, "fall")
    rises = rises[rises > 20e-9]
    falls = falls[falls > rises[0]]
    count = min(rises.size - 1, falls.size)
    clock_duty = 100 * np.mean((falls[:count] - rises[:count]) / np.diff(rises)[:count])

    figures = dict(
        untrimmed_error_deg=float(np.max(np.abs(untrimmed))),
        trimmed_error_deg=float(np.max(np.abs(trimmed))),
        selftest_error_deg=spacing.selftest_error_deg(events["selftest_code"], trimmed),
        i_ib_error_deg=abs(i_ib),
        q_qb_error_deg=abs(q_qb),
        selftest_reading_deg=spacing.SELFTEST_DEG_PER_CODE * events["selftest_code"],
        selftest_measured_deg=spacing.largest(trimmed),
        zero_code=events["zero_code"],
        duty_code=events["duty_code"],
        skew_code=events["skew_code"],
        trim_saturated=events["trim_saturated"],
        selftest_saturated=events["selftest_saturated"],
        decisions=events["decisions"],
        clock_duty_pct=clock_duty,
        shim_reversals=reversals,
    )
    notes = [
        "untrimmed errors I->Q Q->IB IB->QB QB->I: " + " ".join(f"{e:+.2f}" for e in untrimmed),
        "trimmed errors I->Q Q->IB IB->QB QB->I: " + " ".join(f"{e:+.2f}" for e in trimmed),
        f"I-to-IB {i_ib:+.2f} deg, Q-to-QB {q_qb:+.2f} deg (no code acts on these)",
        "self-test readings (0.25 deg a code) I, Q, I-to-Q: "
        + " ".join(str(value) for value in events["readings"]),
        "readings minus edges I, Q, I-to-Q (deg): "
        + " ".join(f"{spacing.SELFTEST_DEG_PER_CODE * code - edge:+.2f}"
                   for code, edge in zip(events["readings"], spacing.reading_edges(trimmed))),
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
