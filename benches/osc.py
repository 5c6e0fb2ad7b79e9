#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py          oscillator bench: bands, supply, drift, bandwidth
# ----------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gazquad import osc, spice  # noqa: E402


def workdir_for(corner, arguments):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(arguments.workdir) / f"{corner.name}-{corner.temp:g}-{corner.vdd:g}"


def run(corner, workdir):
    header, cells = spice.inputs(workdir, corner)

    # band ends
    tuning = osc.band_table(corner, workdir, header, cells)
    fmin, fmax, overlap = osc.coverage(tuning)

    # 800/900/1000 MHz points at nominal and +-1 % supply, then the 1000 MHz
    # point at the other temperature extremes
    choices = [osc.solve(tuning, target) for target in osc.TARGETS_MHZ]
    points = []
    for band, vctrl in choices:
        for scale in (1.0, 1 - osc.SUPPLY_STEP, 1 + osc.SUPPLY_STEP):
            points.append(dict(band=band, vctrl=vctrl, vdd=corner.vdd * scale))
    band, vctrl = choices[-1]
    others = [temp for temp in osc.EXTREME_TEMPS if temp != corner.temp]
    for temp in others:
        points.append(dict(band=band, vctrl=vctrl, vdd=corner.vdd, temp=temp))
    results = osc.simulate(points, osc.POINT_WINDOW, workdir, "points", header, cells)

    nominal = [results[3 * k]["freq"] for k in range(len(choices))]
    lowered = [results[3 * k + 1]["freq"] for k in range(len(choices))]
    raised = [results[3 * k + 2]["freq"] for k in range(len(choices))]
    supply = osc.supply_change(nominal, lowered, raised)
    top = results[3 * (len(choices) - 1)]
    drift = max(abs(result["freq"] - top["freq"]) / top["freq"] * 100
                for result in results[3 * len(choices):])

    bandwidth = osc.bandwidth(dict(band=band, vctrl=vctrl, vdd=corner.vdd),
                              workdir, header, cells)

    tuning["points"] = [
        dict(target_mhz=target, band=b, vctrl=v, f_mhz=f, f_low_supply_mhz=fl,
             f_high_supply_mhz=fh)
        for target, (b, v), f, fl, fh in zip(osc.TARGETS_MHZ, choices, nominal, lowered, raised)]
    tuning["drift"] = [dict(temp=temp, f_mhz=result["freq"])
                       for temp, result in zip(others, results[3 * len(choices):])]
    tuning["waveform"] = dict(duty_pct=top["duty"], high_v=top["vhigh"], low_v=top["vlow"])
    (workdir / "tuning.json").write_text(json.dumps(tuning, indent=1) + "\n")

    figures = dict(fmin_mhz=fmin, fmax_mhz=fmax, overlap_mhz=overlap, supply_pct=supply)
    for entry in tuning["bands"]:
        figures[f"kvco_band{entry['band']}_mhz_per_v"] = entry["kvco_mhz_per_v"]
    figures["power_mw"] = top["supply"]
    figures["vi_bandwidth_mhz"] = bandwidth
    figures["drift_pct"] = drift
    notes = [f"1000 MHz point: band {band}, vctrl {vctrl:.3f} V, {top['freq']:.1f} MHz, "
             f"duty {top['duty']:.1f} %, out {top['vlow']:.3f} to {top['vhigh']:.3f} V"]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator bench.")
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "osc"))
    arguments = parser.parse_args(argv)

    if arguments.corner:
        corner = spice.Corner(arguments.corner, arguments.temp, arguments.vdd)
    else:
        corner = spice.Corner.from_environment()
    workdir = workdir_for(corner, arguments)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        figures, notes = run(corner, workdir)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")
    print(f"# cpu {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
