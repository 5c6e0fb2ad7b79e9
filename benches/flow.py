#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py         flow bench: gazquad_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazquad.flow import FlowReportError, figures  # noqa: E402

SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def emit(name, value):
    print(f"{name} = {value:g}", flush=True)


def main():
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    work = default.resolve()
    log = work.parent / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)

    # Flow
    wall = time.monotonic()
    with open(log, "w") as output:
        run = subprocess.run(["nice", "-n", "10", str(ROOT / "flow" / "run.sh"), str(work)],
                             cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"flow: run.sh exited with {run.returncode}, see {log}", file=sys.stderr)
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        return 1

    # Figures
    try:
        result = figures(work)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in SLACKS:
        emit(name, result[name])
    emit("route_violations", result["route_violations"])
    emit("power_slow_uw", result["power_slow_uw"])
    emit("power_fast_uw", result["power_fast_uw"])
    print("note: power_slow_uw and power_fast_uw are the totals of report_power at each corner "
          "in the flow's final report (6_finish.rpt), on routed parasitics with the tool's "
          "default switching activity, not a simulated one", flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)
    emit("wall_s", time.monotonic() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
