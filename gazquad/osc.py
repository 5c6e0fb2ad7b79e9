# ----------------------------------------------------------------------------
# osc.py          oscillator deck runs, band table and tuning solver
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from gazquad import spice

DECK = spice.ROOT / "benches" / "osc.spice"
PARAMETER_FILE = "osc_parameters.spice"

BANDS = 16
MARGIN = 0.45           # control range is MARGIN to vdd - MARGIN
TARGETS_MHZ = (800.0, 900.0, 1000.0)
WINDOW_MHZ = (800.0, 1000.0)
SUPPLY_STEP = 0.01
EXTREME_TEMPS = (-40.0, 125.0)
KELVIN = 273.15

# transient windows (s): settle, then count rising edges of out; duty is
# taken from the last period, after the restoring stage has settled. Counted
# on the ring core from its second edge after 6 ns, the frequency is within
# about 0.015 % of its settled value, while out carries the restoring stage's
# settling for tens of ns.
STEP = 20e-12
BAND_WINDOW = (8e-9, 30e-9)
POINT_WINDOW = (20e-9, 50e-9)
CORE_WINDOW = (6e-9, 17e-9)

POINT_FIGURES = ("freq", "duty", "vhigh", "vlow", "supply")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
RESULT_LINE = re.compile(rf"^\s*(freq|duty|vhigh|vlow|supply)_(\d+)\s*=\s*(\S+)\s*$")
BANDWIDTH_LINE = re.compile(r"^\s*bandwidth\s*=\s*(\S+)\s*$")
TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck_text():
    text = DECK.read_text()
    if not text.startswith("*"):
        raise spice.SimulationError(f"{DECK}: a bench starts with a title line")
    if f".include {PARAMETER_FILE}" not in text:
        raise spice.SimulationError(f"{DECK}: no include of {PARAMETER_FILE}")
    return text


def netlist(duty_trim=True):
    """The bench's netlist with its parameter defaults, for decks that alter its sources."""
    if not duty_trim:
        raise spice.SimulationError("the oscillator bench needs the duty_trim cell")
    body = deck_text().split("\n", 1)[1]
    return body.split(f".include {PARAMETER_FILE}")[0]


def has_duty_trim(cells):
    return not missing_cells(cells, ("duty_trim",))


def missing_cells(cells, names=("duty_trim", "quad_divider")):
    text = Path(cells).read_text()
    return [name for name in names
            if re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is None]


def header_temperature(header):
    """The last .temp of a corner header, in C."""
    temps = [match.group(1) for match in map(TEMP_LINE.match, Path(header).read_text().splitlines())
             if match]
    if not temps:
        raise spice.SimulationError(f"{header}: no .temp line")
    try:
        return float(temps[-1])
    except ValueError as error:
        raise spice.SimulationError(f"{header}: .temp {temps[-1]!r} is not a number") from error


def parameter_header(points, window, temp, transient=True, ac_point=None, core=False):
    """The .param values and point list that the bench deck includes.

    A point without a temperature of its own runs at temp. With core, the
    frequency is counted on the ring core and is the only figure printed.
    """
    if not points:
        raise ValueError("no points to run")
    start, stop = window
    first = points[0]
    # compose reads "125 -40" as one difference, so every column is kept
    # positive: the temperature goes in kelvin, and 0 means the run's own
    columns = {
        "point_band": [f"{point['band']:d}" for point in points],
        "point_vctrl": [f"{point['vctrl']:.6f}" for point in points],
        "point_vdd": [f"{point['vdd']:.6f}" for point in points],
        "point_kelvin": [f"{point['temp'] + KELVIN:.2f}" if "temp" in point else "0"
                         for point in points],
    }
    for name, values in columns.items():
        lowest = min(float(value) for value in values)
        if lowest < 0 or (lowest == 0 and name in ("point_vctrl", "point_vdd")):
            raise ValueError(f"{name}: {lowest} is out of range")
    lines = [
        "* run parameters",
        f".param band={first['band']:d} vctrl={first['vctrl']:.6f} vdd={first['vdd']:.6f} temp={temp:g}",
        f".param tstart={start:g} tstop={stop:g} tstep={STEP:g}",
        f".param transient={1 if transient else 0} ac_point={-1 if ac_point is None else ac_point:d}",
        f".param core={1 if core else 0} points={len(points):d}",
        ".control",
    ]
    # ngspice makes a one-value compose a scalar, which cannot be indexed, so
    # every column ends with a spare copy of its last value
    lines += [f"compose {name:<12} values {' '.join(values + values[-1:])}"
              for name, values in columns.items()]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# .ic does not reach the operating point of an AC analysis, so a deck with an AC
# point holds the divider's outputs through 1 kH, short at DC and 6 GOhm from
# 1 MHz up. The holds stay out of every transient: with them a 30 ns run at ff
# and 125 C ended in "timestep too small" at its last point. The high holds have
# their own source, since tied to a supply node the vctrl load deck's operating
# point failed at tt. The AC point runs at the corner's own supply.
AC_HOLDS = """
lhold_i   i     0     1k
lhold_ib  ib    high  1k
lhold_q   q     high  1k
lhold_qb  qb    0     1k
vhigh     high  0     {vdd}
"""


def run_deck(points, window, workdir, name, header, cells, transient=True, ac_point=None,
             core=False):
    """Run the bench deck over points in workdir/name; return (point results, bandwidth MHz).

    The transient points and an AC point run as two decks, since the AC deck holds
    the divider's outputs. With core, each result holds the ring core's frequency alone.
    """
    missing = missing_cells(cells)
    if missing:
        raise spice.SimulationError(f"{cells}: no {' or '.join(missing)} cell")
    if transient and ac_point is not None:
        results, _ = run_deck(points, window, workdir, name, header, cells, core=core)
        _, bandwidth = run_deck(points, window, workdir, f"{name}_ac", header, cells,
                                transient=False, ac_point=ac_point)
        return results, bandwidth
    rundir = Path(workdir) / name
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / PARAMETER_FILE).write_text(
        parameter_header(points, window, header_temperature(header), transient, ac_point, core))
    title, body = deck_text().split("\n", 1)
    if not transient:
        body = body[:body.rindex(".end")] + AC_HOLDS + "\n.end\n"
    deck = "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}",
                      body])
    output = spice.run(deck, rundir, "osc")
    figures = ("freq",) if core else POINT_FIGURES
    results = parse_points(output, len(points), figures) if transient else []
    bandwidth = parse_bandwidth(output) if ac_point is not None else None
    return results, bandwidth


def simulate(points, window, workdir, name, header, cells, core=False):
    """Frequency, duty, swing and supply power of each point (one transient each).

    With core, the ring core's frequency alone.
    """
    return run_deck(points, window, workdir, name, header, cells, core=core)[0]


def bandwidth(point, workdir, header, cells):
    """-3 dB frequency in MHz of the vctrl to ring current response."""
    return run_deck([point], POINT_WINDOW, workdir, "bandwidth", header, cells,
                    transient=False, ac_point=0)[1]


# ----------------------------------------------------------------------------
# Printed results
# ----------------------------------------------------------------------------
def parse_number(text, what):
    if not re.fullmatch(NUMBER, text, re.IGNORECASE):
        raise spice.SimulationError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise spice.SimulationError(f"{what} is {value}")
    return value


def parse_points(output, count, figures=POINT_FIGURES):
    """Every one of figures for every point exactly once, finite, with a positive frequency."""
    results = [dict() for _ in range(count)]
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if not match:
            continue
        figure, index = match.group(1), int(match.group(2))
        what = f"point {index} {figure}"
        if figure not in figures:
            raise spice.SimulationError(f"{what}: not expected from this deck")
        if index >= count:
            raise spice.SimulationError(f"{what}: only {count} points were run")
        if figure in results[index]:
            raise spice.SimulationError(f"{what}: printed twice")
        results[index][figure] = parse_number(match.group(3), what)
    for index, result in enumerate(results):
        for figure in figures:
            if figure not in result:
                raise spice.SimulationError(f"point {index}: no {figure} measured")
        if result["freq"] <= 0:
            raise spice.SimulationError(f"point {index}: frequency {result['freq']} MHz")
    return results


def parse_bandwidth(output):
    values = [match.group(1) for match in map(BANDWIDTH_LINE.match, output.splitlines()) if match]
    if len(values) != 1:
        raise spice.SimulationError(f"bandwidth printed {len(values)} times, once expected")
    value = parse_number(values[0], "bandwidth")
    if value <= 0:
        raise spice.SimulationError(f"bandwidth {value} MHz")
    return value


# ----------------------------------------------------------------------------
# Band table and solver
# ----------------------------------------------------------------------------
def control_range(vdd):
    return MARGIN, vdd - MARGIN


def band_table(corner, workdir, header, cells, window=BAND_WINDOW, core=False):
    """Frequency at both ends of the control range in every band."""
    low, high = control_range(corner.vdd)
    points = [dict(band=band, vctrl=vctrl, vdd=corner.vdd)
              for band in range(BANDS) for vctrl in (low, high)]
    results = simulate(points, window, workdir, "bands", header, cells, core)
    table = []
    for band in range(BANDS):
        f_low = results[2 * band]["freq"]
        f_high = results[2 * band + 1]["freq"]
        table.append(dict(band=band, f_low_mhz=f_low, f_high_mhz=f_high,
                          kvco_mhz_per_v=(f_high - f_low) / (high - low)))
    return dict(corner=corner.name, temp=corner.temp, vdd=corner.vdd,
                control_range=[low, high], bands=table)


def solve(tuning, target_mhz):
    """Band and vctrl for a frequency: the band that puts vctrl nearest mid-range."""
    low, high = tuning["control_range"]
    middle = (low + high) / 2
    best = None
    for entry in tuning["bands"]:
        f_low, f_high = entry["f_low_mhz"], entry["f_high_mhz"]
        if f_high <= f_low or not f_low <= target_mhz <= f_high:
            continue
        vctrl = low + (target_mhz - f_low) / (f_high - f_low) * (high - low)
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (entry["band"], vctrl)
    if best is None:
        raise ValueError(f"no band reaches {target_mhz} MHz")
    return best


# ----------------------------------------------------------------------------
# Figures from the table
# ----------------------------------------------------------------------------
def coverage(tuning, window=WINDOW_MHZ):
    """fmin, fmax and the smallest overlap of adjacent bands where they meet inside the window.

    A gap between adjacent bands is a negative overlap. Any hole in the union of
    the bands inside the window lies between two adjacent bands, so it is caught.
    """
    bands = sorted(tuning["bands"], key=lambda entry: entry["band"])
    if len(bands) < 2:
        raise ValueError("coverage needs at least two bands")
    spans = []
    for entry in bands:
        values = (entry["f_low_mhz"], entry["f_high_mhz"])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"band {entry['band']}: frequencies {values}")
        spans.append((min(values), max(values)))
    fmin = min(low for low, _ in spans)
    fmax = max(high for _, high in spans)

    # the region where one band hands over to the next, or the gap between them
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        start, end = max(low_a, low_b), min(high_a, high_b)
        if min(start, end) <= window[1] and max(start, end) >= window[0]:
            overlaps.append(end - start)

    if not overlaps:
        raise ValueError("no two adjacent bands meet inside the window")
    return fmin, fmax, min(overlaps)


def supply_change(nominal, lowered, raised):
    """Largest |df/f| in % over the points, for the lowered and raised supply."""
    if not nominal or not len(nominal) == len(lowered) == len(raised):
        raise ValueError("supply points do not pair up")
    worst = 0.0
    for f0, f_down, f_up in zip(nominal, lowered, raised):
        if f0 <= 0:
            raise ValueError("nonpositive frequency")
        worst = max(worst, abs(f_down - f0) / f0 * 100, abs(f_up - f0) / f0 * 100)
    return worst


def temperature_drift(reference_mhz, moved_mhz):
    """Largest |df/f| in % of a fixed band and vctrl moved to other temperatures."""
    if reference_mhz <= 0 or not moved_mhz:
        raise ValueError("drift needs a positive reference and at least one moved point")
    return max(abs(value - reference_mhz) / reference_mhz * 100 for value in moved_mhz)
