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
TARGETS_MHZ = (800.0, 1000.0)    # N = 16 and N = 20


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
# Reading and writing the curves
# ----------------------------------------------------------------------------
def text(data):
    """JSON with one band's curve a line."""
    lines = ["{"]
    for name in ("generator", "run", "knots"):
        lines.append(f" {json.dumps(name)}: {json.dumps(data[name])},")
    lines.append(' "curves": {')
    conditions = list(data["curves"].items())
    for index, (name, bands) in enumerate(conditions):
        lines.append(f"  {json.dumps(name)}: [")
        lines += [f"   {json.dumps(curve)}{',' if band < len(bands) - 1 else ''}"
                  for band, curve in enumerate(bands)]
        lines.append("  ]" + ("," if index < len(conditions) - 1 else ""))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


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
    """The counts each end band may miss the target by at the preset, from every condition.

    An accepted band 0 counts at most COUNT_CYCLES + margin - 1 at vdd/2, so it runs
    below COUNT_CYCLES + margin times the target there, since the window's phase
    can add one count. It surely reaches the target where that is within its pull
    at the condition that pulls it least. An accepted band 15 counts at least
    COUNT_CYCLES - margin, so it runs above one count less, and the top margin
    mirrors the bottom one. The fastest band 0 and the slowest band 15 at vdd/2
    show what the margins leave for the design's own corners.
    """
    rows = []
    for name, bands in data["curves"].items():
        _, _, _, vdd, _ = name.split()
        vdd = float(vdd)
        bottom, top = end_band_pull(bands, vdd)
        rows.append(dict(condition=name, bottom_pull=bottom, top_pull=top,
                         bottom_counts=COUNT_CYCLES * (bottom - 1),
                         top_counts=COUNT_CYCLES * (1 - 1 / top),
                         band0_count=COUNT_CYCLES * at_vctrl(bands[0], vdd / 2) / TARGETS_MHZ[0],
                         band15_count=(COUNT_CYCLES * at_vctrl(bands[osc.BANDS - 1], vdd / 2)
                                       / TARGETS_MHZ[1])))
    least_bottom = min(rows, key=lambda row: row["bottom_counts"])
    least_top = min(rows, key=lambda row: row["top_counts"])
    fastest = max(rows, key=lambda row: row["band0_count"])
    slowest = min(rows, key=lambda row: row["band15_count"])
    return dict(rows=rows, bottom=math.floor(least_bottom["bottom_counts"]),
                top=math.floor(least_top["top_counts"] - 1),
                least_bottom=least_bottom["condition"], least_top=least_top["condition"],
                fastest=fastest["condition"], fastest_count=fastest["band0_count"],
                slowest=slowest["condition"], slowest_count=slowest["band15_count"])


def report(data):
    result = margins(data)
    lines = [f"{'condition':22s} {'band 0 pull':>11s} {'counts':>7s} {'band 15 pull':>12s} {'counts':>7s}"]
    for row in result["rows"]:
        lines.append(f"{row['condition']:22s} {row['bottom_pull']:11.4f} {row['bottom_counts']:7.2f} "
                     f"{row['top_pull']:12.4f} {row['top_counts']:7.2f}")
    lines.append(f"bottom margin {result['bottom']} counts (least pull at {result['least_bottom']}), "
                 f"top margin {result['top']} counts (least pull at {result['least_top']})")
    lines.append(f"band 0 counts at most {result['fastest_count']:.2f} at vdd/2 ({result['fastest']}) "
                 f"against {COUNT_CYCLES + result['bottom']} refused, N = 16")
    lines.append(f"band 15 counts at least {result['slowest_count']:.2f} at vdd/2 ({result['slowest']}) "
                 f"against under {COUNT_CYCLES - result['top']} refused, N = 20")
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
            Path(arguments.out).write_text(text(data))
        print(report(load(arguments.out)))
    except (CurveError, spice.SimulationError, OSError) as error:
        print(f"bandcurves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
