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
    return Path(arguments.workdir).resolve() / corner.label


def run(corner, workdir, figures):
    header, cells = spice.inputs(workdir, corner)

    # band ends and coverage
    tuning = osc.band_table(corner, workdir, header, cells, osc.CORE_WINDOW, core=True)
    (workdir / "tuning.json").write_text(json.dumps(tuning, indent=1) + "\n")
    figures["fmin_mhz"], figures["fmax_mhz"], figures["overlap_mhz"] = osc.coverage(tuning)
    for entry in tuning["bands"]:
        figures[f"kvco_band{entry['band']}_mhz_per_v"] = entry["kvco_mhz_per_v"]

    # 800/900/1000 MHz at nominal and +-1 % supply, the 1000 MHz point moved
    # to the other temperature extremes
    choices = [osc.solve(tuning, target) for target in osc.TARGETS_MHZ]
    temp = osc.header_temperature(header)
    points = []
    for band, vctrl in choices:
        for scale in (1.0, 1 - osc.SUPPLY_STEP, 1 + osc.SUPPLY_STEP):
            points.append(dict(band=band, vctrl=vctrl, vdd=corner.vdd * scale))
    band, vctrl = choices[-1]
    top_index = 3 * (len(choices) - 1)
    others = [other for other in osc.EXTREME_TEMPS if other != temp]
    for other in others:
        points.append(dict(band=band, vctrl=vctrl, vdd=corner.vdd, temp=other))
    results = osc.simulate(points, osc.CORE_WINDOW, workdir, "points", header, cells, core=True)

    # Duty, swing and power at the 1000 MHz point need the restoring stage
    # settled, so that point alone runs the long window, with the V-to-I
    # bandwidth there.
    waveform, bandwidth = osc.run_deck([points[top_index]], osc.POINT_WINDOW, workdir, "waveform",
                                       header, cells, ac_point=0)

    nominal = [results[3 * k]["freq"] for k in range(len(choices))]
    lowered = [results[3 * k + 1]["freq"] for k in range(len(choices))]
    raised = [results[3 * k + 2]["freq"] for k in range(len(choices))]
    top = results[top_index]
    moved = [result["freq"] for result in results[3 * len(choices):]]
    shape = waveform[0]
    figures["supply_pct"] = osc.supply_change(nominal, lowered, raised)
    figures["power_mw"] = shape["supply"]
    figures["vi_bandwidth_mhz"] = bandwidth
    figures["drift_pct"] = osc.temperature_drift(top["freq"], moved)
    figures["duty_pct"] = shape["duty"]

    tuning["points"] = [
        dict(target_mhz=target, band=b, vctrl=v, f_mhz=f, f_low_supply_mhz=fl,
             f_high_supply_mhz=fh)
        for target, (b, v), f, fl, fh in zip(osc.TARGETS_MHZ, choices, nominal, lowered, raised)]
    tuning["drift"] = [dict(temp=other, f_mhz=f) for other, f in zip(others, moved)]
    tuning["waveform"] = dict(duty_pct=shape["duty"], high_v=shape["vhigh"], low_v=shape["vlow"])
    (workdir / "tuning.json").write_text(json.dumps(tuning, indent=1) + "\n")
    return [f"1000 MHz point: band {band}, vctrl {vctrl:.3f} V, {top['freq']:.1f} MHz, "
            f"duty {shape['duty']:.1f} %, out {shape['vlow']:.3f} to {shape['vhigh']:.3f} V",
            "drift to " + ", ".join(f"{other:g} C: {f:.1f} MHz" for other, f in zip(others, moved))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator bench.")
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--rescap", choices=spice.RESCAP,
                        help="resistor and capacitor corner in place of the process corner's own")
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "osc"))
    arguments = parser.parse_args(argv)

    if arguments.corner:
        corner = spice.Corner(arguments.corner, arguments.temp, arguments.vdd, arguments.rescap)
    else:
        corner = spice.Corner.from_environment()
    workdir = workdir_for(corner, arguments)
    workdir.mkdir(parents=True, exist_ok=True)

    # Figures found before a failure are still printed, so a band gap that
    # leaves a target unreachable shows its coverage; the exit stays non-zero.
    figures = {}
    try:
        notes = run(corner, workdir, figures)
        status = 0
    except (spice.SimulationError, ValueError) as error:
        notes = []
        status = 1
        print(f"error: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")
    print(f"# cpu {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
