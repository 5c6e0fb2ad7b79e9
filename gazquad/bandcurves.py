# ----------------------------------------------------------------------------
# bandcurves.py   band curves over process, temperature and supply
# ----------------------------------------------------------------------------
"""Every band's frequency at five control voltages, from the oscillator bench's deck.

The curves are counted on the ring core, loaded by duty_trim and the quadrature
divider, at each sign-off process with its res/cap and every temperature and
supply of the operating range. They set the band search's end-band margins and
give the logic bench its oscillators away from the sign-off temperatures.

    python3 -m gazquad.bandcurves CELLS --run TEXT [--out FILE] [-j N]

CELLS is a netlist of bias, vco_bias, ring, duty_trim and quad_divider, such as
the cells.spice that `signoff sim` leaves in an osc run's folder.
"""
import argparse
import concurrent.futures
import json
import math
import sys
from pathlib import Path

from gazquad import osc, spice

CURVES = Path(__file__).resolve().parent / "band_curves.json"
GENERATOR = "python3 -m gazquad.bandcurves"

PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.71, 1.80, 1.89)
KNOTS = 5
COUNT_CYCLES = 64


class CurveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Conditions and knots
# ----------------------------------------------------------------------------
def key(process, temp, vdd):
    return f"{process} {temp:g} C {vdd:.2f} V"


def knots(vdd, count=KNOTS):
    """Control voltages evenly over the control range, vdd/2 among them."""
    low, high = osc.control_range(vdd)
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def conditions():
    return [(process, temp, vdd) for process in PROCESSES for temp in TEMPS for vdd in SUPPLIES]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_condition(process, temp, vdd, cells, workroot):
    corner = spice.Corner(process, temp, vdd)
    workdir = Path(workroot) / corner.label
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(spice.design_header(corner))
    voltages = knots(vdd)
    points = [dict(band=band, vctrl=vctrl, vdd=vdd)
              for band in range(osc.BANDS) for vctrl in voltages]
    results = osc.simulate(points, osc.CORE_WINDOW, workdir, "curves", header, cells, core=True)
    curves = []
    for band in range(osc.BANDS):
        row = results[band * len(voltages):(band + 1) * len(voltages)]
        curves.append([[round(vctrl, 6), round(result["freq"], 3)]
                       for vctrl, result in zip(voltages, row)])
    return curves


def measure(cells, workroot, jobs):
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_condition, *condition, cells, workroot): condition
                   for condition in conditions()}
        for future in concurrent.futures.as_completed(futures):
            table[key(*futures[future])] = future.result()
    return {name: table[name] for name in (key(*condition) for condition in conditions())}


# ----------------------------------------------------------------------------
# Reading the curves
# ----------------------------------------------------------------------------
def load(path=CURVES):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CurveError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("run"), str):
        raise CurveError(f"{path}: no run named")
    curves = data.get("curves")
    if not isinstance(curves, dict) or not curves:
        raise CurveError(f"{path}: no curves")
    for name, bands in curves.items():
        check_bands(bands, name)
    return data


def check_bands(bands, name):
    if not isinstance(bands, list) or len(bands) != osc.BANDS:
        raise CurveError(f"{name}: {osc.BANDS} bands expected")
    for band, curve in enumerate(bands):
        if not isinstance(curve, list) or len(curve) < 3:
            raise CurveError(f"{name} band {band}: at least three knots expected")
        for knot in curve:
            if (not isinstance(knot, list) or len(knot) != 2
                    or not all(isinstance(value, (int, float)) and math.isfinite(value)
                               and value > 0 for value in knot)):
                raise CurveError(f"{name} band {band}: knot {knot!r}")
        voltages = [knot[0] for knot in curve]
        if any(high <= low for low, high in zip(voltages, voltages[1:])):
            raise CurveError(f"{name} band {band}: knots must rise in vctrl")


def bands_at(data, process, temp, vdd):
    name = key(process, temp, vdd)
    if name not in data["curves"]:
        raise CurveError(f"no curves at {name}")
    return data["curves"][name]


def at_vctrl(curve, vctrl):
    """Frequency on a piecewise-linear curve; vctrl must lie on one of its knots."""
    for voltage, frequency in curve:
        if abs(voltage - vctrl) < 1e-6:
            return frequency
    raise CurveError(f"no knot at {vctrl:.3f} V")


# ----------------------------------------------------------------------------
# End-band pull
# ----------------------------------------------------------------------------
def end_band_pull(bands, vdd):
    """How far vctrl pulls the end bands from the preset, as count ratios.

    bottom: band 0 at vdd/2 over band 0 at the low end of the control range, the
    most that band 0 can count above the target and still reach it. top: band 15
    at the high end over band 15 at vdd/2.
    """
    low, high = osc.control_range(vdd)
    middle = vdd / 2
    lowest, highest = bands[0], bands[osc.BANDS - 1]
    bottom = at_vctrl(lowest, middle) / at_vctrl(lowest, low)
    top = at_vctrl(highest, high) / at_vctrl(highest, middle)
    return bottom, top


def margins(data):
    """The counts each end band may miss the target by at the preset, every condition.

    A band 0 that just reaches the target at the low end of the control range
    counts COUNT_CYCLES times its bottom pull at vdd/2, and may count one more
    from the window's phase, so the margin is the next count above that at the
    condition that pulls furthest. The top margin mirrors it.
    """
    rows = []
    for name in data["curves"]:
        process, temp, _, vdd, _ = name.split()
        bottom, top = end_band_pull(data["curves"][name], float(vdd))
        rows.append(dict(condition=name, bottom_pull=bottom, top_pull=top,
                         bottom_counts=COUNT_CYCLES * (bottom - 1),
                         top_counts=COUNT_CYCLES * (1 - 1 / top)))
    worst_bottom = max(rows, key=lambda row: row["bottom_counts"])
    worst_top = max(rows, key=lambda row: row["top_counts"])
    return dict(rows=rows, bottom=math.floor(worst_bottom["bottom_counts"]) + 2,
                top=math.ceil(worst_top["top_counts"]),
                worst_bottom=worst_bottom["condition"], worst_top=worst_top["condition"])


def report(data):
    result = margins(data)
    lines = [f"{'condition':22s} {'band 0 pull':>11s} {'counts':>7s} {'band 15 pull':>12s} {'counts':>7s}"]
    for row in result["rows"]:
        lines.append(f"{row['condition']:22s} {row['bottom_pull']:11.4f} {row['bottom_counts']:7.2f} "
                     f"{row['top_pull']:12.4f} {row['top_counts']:7.2f}")
    lines.append(f"bottom margin {result['bottom']} counts (worst at {result['worst_bottom']}), "
                 f"top margin {result['top']} counts (worst at {result['worst_top']})")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="band curves over process, temperature and supply")
    parser.add_argument("cells", nargs="?", help="the oscillator's cell netlist; without it, "
                                                 "report the margins of the recorded curves")
    parser.add_argument("--run", help="the run whose netlist CELLS is")
    parser.add_argument("--out", default=str(CURVES))
    parser.add_argument("--workdir", default="build/bandcurves")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        if arguments.cells:
            if not arguments.run:
                parser.error("--run names the run that made CELLS")
            missing = osc.missing_cells(arguments.cells, ("bias", "vco_bias", "ring", "duty_trim",
                                                          "quad_divider"))
            if missing:
                raise CurveError(f"{arguments.cells}: no {', '.join(missing)}")
            curves = measure(Path(arguments.cells).resolve(), Path(arguments.workdir).resolve(),
                             arguments.jobs)
            data = dict(generator=GENERATOR, run=arguments.run,
                        knots="vctrl evenly over 0.45 V to vdd - 0.45 V; MHz on the ring core",
                        curves=curves)
            Path(arguments.out).write_text(json.dumps(data, indent=1) + "\n")
        print(report(load(arguments.out)))
    except (CurveError, spice.SimulationError, OSError) as error:
        print(f"bandcurves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
