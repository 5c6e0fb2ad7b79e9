# ----------------------------------------------------------------------------
# plots.py        lock transient and tuning-curve figures
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gazquad import loop, measure  # noqa: E402


def loop_runs(run_dir):
    """Label and record of each closed-loop run in a loop bench folder."""
    run_dir = Path(run_dir)
    settling = run_dir / "settling" / loop.RECORD
    if settling.is_file():
        return [("settling run (behavioural oscillator and dividers)", settling),
                ("transistors, started in lock", run_dir / loop.RECORD)]
    return [("transistors", run_dir / loop.RECORD)]


def lock_transient(run_dir, output, vdd=1.8):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for label, path in loop_runs(run_dir):
        time, waves = loop.read_record(path)
        reference = measure.crossings(time, waves["ref"], vdd / 2, "rise")
        feedback = measure.crossings(time, waves["fb"], vdd / 2, "rise")
        edges, _, errors, _, _ = loop.cycle_errors(reference, feedback, time[-1])
        top.plot(time * 1e6, waves["vctrl"], linewidth=0.8, label=label)
        bottom.plot(edges * 1e6, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    top.legend(loc="lower right", fontsize=7)
    bottom.axhspan(-50, 50, color="tab:green", alpha=0.15, label="+-50 ps")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1500, 1500)
    bottom.grid(alpha=0.3)
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title("Closed loop at N = 20 after a reference phase step", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def tuning_curves(run_dir, output):
    """Each band as the line between its two measured ends of the control range."""
    data = json.loads((Path(run_dir) / "tuning.json").read_text())
    low, high = data["control_range"]
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in data["bands"]:
        axes.plot([low, high], [band["f_low_mhz"], band["f_high_mhz"]], marker=".", linewidth=0.8)
    axes.axhspan(800, 1000, color="tab:green", alpha=0.12, label="0.8 to 1.0 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator (MHz)")
    axes.set_title(f"Band ends over the control range, 16 bands, {data['corner']} "
                   f"{data['temp']:g} C {data['vdd']:g} V", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        print("usage: python -m gazquad.plots lock|tuning RUN_DIR OUTPUT.png", file=sys.stderr)
        return 2
    kind, run_dir, output = argv
    (lock_transient if kind == "lock" else tuning_curves)(run_dir, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
