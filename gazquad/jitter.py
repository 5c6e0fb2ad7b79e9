# ----------------------------------------------------------------------------
# jitter.py       phase noise and integrated jitter estimate
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from gazquad import loopgain, measure, spice

BENCHES = spice.ROOT / "benches" / "jitter"
REFERENCE_HZ = 50e6
RATIOS = {16: 0, 18: 1, 20: 2}
OUTPUT_DIVISION = 2
OFFSETS_HZ = (10e3, 25e6)
GRID_POINTS = 400

# ISF transient, run at the N = 20 point. The spacings are whole periods plus
# a fraction near the golden section, so the kicks walk evenly round the cycle.
ISF_DIVIDE = 20
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_START = 30e-9
RING_KICKS, RING_PERIODS = 28, 6.382
RAIL_KICKS, RAIL_PERIODS = 8, 9.618
STEPS_PER_PERIOD = 200
SETTLE_S = {"ring": 3e-9, "rail": 4e-9}
BEFORE_S = 4e-9
RESIDUAL_LIMIT = 0.02           # of a period, on the edge fit around a kick

# Ring drain noise is taken where the trip-point impedances are well away
# from the ring's own resonance.
RING_WHITE_HZ = 1e6

PRINTED = ("rail_target", "rail_level", "ring_current", "pump_current", "vi_gm", "ring_period")


class JitterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Device classes
# ----------------------------------------------------------------------------
#  class       devices (paths in the testbench)
CLASSES = [
    ("mirror",  r"xvco_bias\.(xpov|xpdv)"),
    ("cascode", r"xvco_bias\.(xpc|xpcb|xnc)"),
    ("band",    r"xvco_bias\.(xpbs|xpb[0-3]|xps[0-3]|xpdb|xnb|xrb[a-d]|xm1|xrz2[abc]?|xp2[ab]|xn3[ab]|xn4|"
                r"xpt2|xpl2|xpz|xii[0-3][np]|xrf|xsn|xrd)"),
    ("vtoi",    r"xvco_bias\.(xp1[ab]|xn1[ab]|xn2|xrz1|xnv|xrv|xnsh|xrc[12]|xpt1b?|xpl1|xnd|xnf|xnm|xpn)"),
    ("bias",    r"xbias\.\w+"),
    ("pump",    r"xpump\.\w+"),
    ("filter",  r"xfilter\.\w+"),
    ("ring",    r"xring\.x[np][123]"),
]
SOURCES = [name for name, _ in CLASSES]
RAIL_CLASSES = ("mirror", "cascode", "band", "vtoi", "bias", "filter")
PUMP_CLASSES = ("pump", "bias")


def device_class(path):
    """Class of a device path, or None for bench elements and the ring's load side."""
    for name, pattern in CLASSES:
        if re.fullmatch(pattern, path):
            return name
    if path.startswith("xvco_bias."):
        raise JitterError(f"{path} is in no noise class")
    return None


# ----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ----------------------------------------------------------------------------
def kick_response(time, node, kicks, settle, before=BEFORE_S):
    """Cycle phase of each kick and the steady phase step it leaves, in rad.

    Rising and falling edges around each kick are fitted with one offset each,
    a common quadratic drift and a step at the kick; a positive step means the
    edges come earlier.
    """
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kicks must be at least two increasing times")
    window = time >= kicks[0] - before
    if not np.any(window):
        raise JitterError("the record ends before the first kick")
    level = (node[window].max() + node[window].min()) / 2
    rise = measure.crossings(time, node, level, "rise")
    fall = measure.crossings(time, node, level, "fall")
    lead = rise[(rise < kicks[0]) & (rise >= kicks[0] - before)]
    if lead.size < 3:
        raise JitterError("fewer than three cycles ahead of the first kick")
    period = float(np.median(np.diff(lead)))

    phases, steps = [], []
    for index, kick in enumerate(kicks):
        start = kick - before if index == 0 else max(kick - before, kicks[index - 1] + settle)
        stop = kicks[index + 1] if index + 1 < kicks.size else time[-1]
        rows, edges = [], []
        for series, crossing in enumerate((rise, fall)):
            ahead = crossing[(crossing > start) & (crossing < kick - 0.1 * period)]
            behind = crossing[(crossing > kick + settle) & (crossing < stop)]
            if ahead.size < 2 or behind.size < 2:
                raise JitterError(f"kick {index}: too few edges around it")
            # counts from each series' last edge ahead, so half-period offsets never round
            reference = ahead[-1]
            for edge, after in [(edge, 0.0) for edge in ahead] + [(edge, 1.0) for edge in behind]:
                count = round((edge - reference) / period)
                rows.append([1.0 - series, float(series), count, count * count, after])
                edges.append(edge)
        matrix, edges = np.array(rows), np.array(edges)
        solution = np.linalg.lstsq(matrix, edges, rcond=None)[0]
        if np.max(np.abs(edges - matrix @ solution)) > RESIDUAL_LIMIT * period:
            raise JitterError(f"kick {index}: edges do not fit a steady phase step")
        last = rise[rise <= kick]
        if last.size == 0:
            raise JitterError(f"kick {index}: no rising edge ahead of it")
        phases.append(((kick - last[-1]) / period) % 1.0)
        steps.append(-2 * math.pi * solution[4] / period)
    return np.array(phases), np.array(steps), period


def periodic_resample(phases, values, points=360):
    """Values on a uniform grid over one cycle, linear between the samples."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise JitterError("an ISF needs at least three finite samples")
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases, values, period=1.0)


def isf_moments(phases, values):
    """Mean and rms over the cycle of a sampled periodic function."""
    _, resampled = periodic_resample(phases, values)
    return float(np.mean(resampled)), float(np.sqrt(np.mean(resampled ** 2)))


def swing_charge(time, node, kicks, charge, width, period):
    """qmax of a node: the kick charge over the step it makes, times the swing."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    steps = []
    for kick in kicks:
        after = kick + width + 2e-12
        now = np.interp(after, time, node)
        earlier = np.interp(after - period, time, node)
        steps.append(now - earlier)
    steps = np.abs(np.array(steps))
    step = float(np.median(steps))
    if not step > 0:
        raise JitterError("kicks leave no voltage step")
    window = time >= kicks[0] - BEFORE_S
    return charge / step * float(node[window].max() - node[window].min())


# ----------------------------------------------------------------------------
# ngspice raw files and device noise
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ASCII raw file (complex vectors as complex arrays)."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"missing raw file {path}")
    text = path.read_text()
    header, separator, body = text.partition("Values:")
    if not separator:
        raise JitterError(f"{path}: no values")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.*)$", header, re.MULTILINE))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise JitterError(f"{path}: garbled header") from error
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.partition("Variables:")[2], re.MULTILINE)
    if len(names) != count:
        raise JitterError(f"{path}: {len(names)} names for {count} variables")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise JitterError(f"{path}: {len(tokens)} values for {points} points of {count}")
    complex_data = "complex" in fields.get("Flags", "")
    try:
        if complex_data:
            parsed = [complex(*map(float, token.split(","))) for token in tokens]
        else:
            parsed = [float(token) for token in tokens]
    except ValueError as error:
        raise JitterError(f"{path}: garbled value") from error
    table = np.array(parsed).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: non-finite value")
    return {name: table[:, column] for column, name in enumerate(names)}


COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def device_path(name):
    """Instance path from an ngspice output-noise vector name."""
    body = re.sub(r"^onoise[._]", "", name)
    body = re.sub(r"^[a-z]\.", "", body)
    tokens = []
    for token in body.split("."):
        if token.startswith("msky130") or token == "x0":
            break
        tokens.append(token)
    return ".".join(tokens)


def device_noise(raw):
    """Output noise of each device, total and flicker part, in units^2/Hz.

    A negative density anywhere fails: some kit models return negative
    thermal noise outside their range, and it would silently cancel others.
    """
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise JitterError("no noise spectrum in the raw file")
    totals, flicker = {}, {}
    for name, values in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        component = COMPONENT.search(name)
        path = device_path(name[:component.start()] if component else name)
        values = np.real(values)
        if component is None:
            totals[path] = totals.get(path, 0.0) + values
        elif "1overf" in component.group(0):
            flicker[path] = flicker.get(path, 0.0) + values
    if not totals:
        raise JitterError("no device noise in the raw file")
    for path, values in totals.items():
        if np.min(values) < 0:
            raise JitterError(f"{path}: negative noise density {np.min(values):.3g}")
    total = sum(totals.values())
    spectrum = np.real(raw["onoise_spectrum"])
    if not np.allclose(total, spectrum, rtol=0.01, atol=1e-40):
        raise JitterError("device noise does not add up to the output noise")
    frequency = np.real(raw["frequency"])
    return frequency, {path: (totals[path], flicker.get(path, np.zeros_like(frequency)))
                       for path in totals}


def classify(devices, allowed):
    """Sum the devices of each allowed class."""
    sums = {}
    for path, (total, flicker) in select(devices, allowed).items():
        name = device_class(path)
        before = sums.get(name, (0.0, 0.0))
        sums[name] = (before[0] + total, before[1] + flicker)
    return sums


def select(devices, allowed):
    """The devices of the allowed classes, one entry each."""
    return {path: noise for path, noise in devices.items() if device_class(path) in allowed}


# ----------------------------------------------------------------------------
# Spectra, loop and integration
# ----------------------------------------------------------------------------
def log_interpolate(frequency, values, grid):
    frequency = np.asarray(frequency, dtype=float)
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def integrate_density(frequency, density, low, high):
    """Integral of a density from low to high, exact on power-law segments."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequency and density must be equal arrays of two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError("non-finite density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise JitterError("a density must be positive to integrate on log axes")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise JitterError(f"band {low:g} to {high:g} Hz is outside the data")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = log_interpolate(frequency, density, points)
    total = 0.0
    for f1, f2, v1, v2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(v2 / v1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += v1 * f1 * math.log(f2 / f1)
        else:
            total += v1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, ssb_per_hz, output_hz, low=OFFSETS_HZ[0], high=OFFSETS_HZ[1]):
    """Integrated rms jitter in seconds from single-sideband phase noise L(f)."""
    if output_hz <= 0:
        raise JitterError("output frequency must be positive")
    return math.sqrt(2 * integrate_density(frequency, ssb_per_hz, low, high)) / (2 * math.pi * output_hz)


def worst_divide(jitters):
    """The division ratio with the largest jitter, and that jitter."""
    if not jitters:
        raise JitterError("no jitter figures")
    for divide, value in jitters.items():
        if not math.isfinite(value) or value < 0:
            raise JitterError(f"N = {divide}: jitter {value}")
    divide = max(jitters, key=lambda key: jitters[key])
    return divide, jitters[divide]


def oscillator_phase(offsets, total, white, dc, mean_square):
    """Free-running phase noise (rad^2/Hz) of a current noise through an ISF.

    Noise at the offset enters through the ISF's mean, and the white floor at
    every harmonic through the rest of its mean square.
    """
    excess = max(mean_square - dc * dc, 0.0)
    return (dc * dc * total + excess * white) / (2 * math.pi * offsets) ** 2


def phase_noise(offsets, point, isf, noise, loop):
    """Output phase noise by class, as SSB L(f) in 1/Hz, for one division ratio."""
    gain = loopgain.open_loop(offsets, loop["pump_a"], loop["kvco"], point["divide"],
                              loop["r1"], loop["c1"], loop["c2"], vi_pole_hz=loop["vi_pole"],
                              extra_load=loop["extra_load"], vi_delay=loop["vi_delay"])
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(point["divide"] * gain / (1 + gain)) ** 2
    output = {}

    def add(name, vco_phase):
        output[name] = output.get(name, 0.0) + vco_phase / OUTPUT_DIVISION ** 2 / 2

    scale = isf["scale"]
    rail_dc, rail_ms = isf["rail_dc"] * scale, isf["rail_ms"] * scale ** 2
    carrier = point["divide"] * REFERENCE_HZ
    frequency = noise["frequency"]
    for name, (total, flicker) in noise["rail"].items():
        white = float(log_interpolate(frequency, total - flicker, [min(carrier, frequency[-1])])[0])
        free = oscillator_phase(offsets, log_interpolate(frequency, total, offsets), white,
                                rail_dc, rail_ms)
        add(name, free * high_pass)

    duty = loop["overlap_s"] * REFERENCE_HZ
    for name, (total, _) in noise["pump"].items():
        reference = duty * log_interpolate(frequency, total, offsets) * (2 * math.pi / loop["pump_a"]) ** 2
        add(name, reference * low_pass)

    for kind, (total, flicker) in noise["ring"].items():
        white = float(log_interpolate(frequency, total - flicker, [RING_WHITE_HZ])[0])
        dc, mean_square = isf[f"{kind}_dc"] * scale, isf[f"{kind}_ms"] * scale ** 2
        free = oscillator_phase(offsets, log_interpolate(frequency, total, offsets), white,
                                dc, mean_square)
        add("ring", free * high_pass)
    return output


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def parameter_lines(values):
    return "\n".join(f".param {name}={value:.9g}" for name, value in values.items()) + "\n"


def deck(bench, title, header, netlist, values):
    body = spice.bench_body(BENCHES / bench) + "\n" + parameter_lines(values)
    return spice.assemble(title, header, netlist, body)


def kick_times(period):
    ring = KICK_START + RING_PERIODS * period * np.arange(RING_KICKS)
    rail_start = KICK_START + RING_KICKS * RING_PERIODS * period
    rail = rail_start + RAIL_PERIODS * period * np.arange(RAIL_KICKS)
    return ring, rail


def run_isf(point, period, workdir, header, netlist):
    """Kicks at the N = 20 point: ring-node and rail sensitivities in rad/C."""
    if not 0.5 / (ISF_DIVIDE * REFERENCE_HZ) < period < 2 / (ISF_DIVIDE * REFERENCE_HZ):
        raise JitterError(f"ring period {period:g} s is far from the N = {ISF_DIVIDE} point")
    values = dict(band_code=point["band"], vcontrol=point["vctrl"], kick_charge=KICK_CHARGE,
                  kick_width=KICK_WIDTH, kick_start=KICK_START,
                  ring_spacing=RING_PERIODS * period, ring_kicks=RING_KICKS,
                  rail_spacing=RAIL_PERIODS * period, rail_kicks=RAIL_KICKS,
                  step_time=period / STEPS_PER_PERIOD)
    text = deck("isf.spice", "ring impulse sensitivity", header, netlist, values)
    output = spice.run(text, workdir, "isf")
    printed = spice.checked_figures(output, ["rail_mean", "ring_current"], "isf")
    record = np.loadtxt(workdir / "isf.txt", ndmin=2)
    if record.shape[1] != 8 or record.shape[0] < 1000:
        raise JitterError(f"isf.txt: unexpected shape {record.shape}")
    time, node = record[:, 0], record[:, 1]

    ring, rail = kick_times(period)
    centre = KICK_WIDTH / 2
    node_phase, node_step, measured = kick_response(time, node, ring + centre, SETTLE_S["ring"])
    rail_phase, rail_step, _ = kick_response(time, node, rail + centre, SETTLE_S["rail"])
    node_h = node_step / KICK_CHARGE
    rail_h = rail_step / KICK_CHARGE

    # the PMOS noise leaves the rail as it enters the node
    grid, node_grid = periodic_resample(node_phase, node_h)
    _, rail_grid = periodic_resample(rail_phase, rail_h)
    result = dict(period=measured, rail_mean=printed["rail_mean"], ring_current=printed["ring_current"],
                  node_phase=node_phase.tolist(), node_h=node_h.tolist(),
                  rail_phase=rail_phase.tolist(), rail_h=rail_h.tolist())
    result["rail_dc"] = float(np.mean(rail_grid))
    result["rail_ms"] = float(np.mean(rail_grid ** 2))
    result["node_dc"] = float(np.mean(node_grid))
    result["node_ms"] = float(np.mean(node_grid ** 2))
    for kind, sign in (("nmos", 0.0), ("pmos", 1.0)):
        dc, mean_square = 0.0, 0.0
        for shift in range(3):
            combined = np.roll(node_grid, shift * grid.size // 3) - sign * rail_grid
            dc += np.mean(combined) ** 2
            mean_square += np.mean(combined ** 2)
        # three nodes with uncorrelated sources: moments summed in power
        result[f"{kind}_dc"] = math.sqrt(dc)
        result[f"{kind}_ms"] = mean_square
    result["node_qmax"] = swing_charge(time, node, ring, KICK_CHARGE, KICK_WIDTH, measured)
    return result


def run_noise(point, workdir, header, netlist):
    """Device noise at one lock point: rail current, pump current and ring drains."""
    ratio = point["ratio"]
    values = dict(band_code=point["band"], vcontrol=point["vctrl"],
                  ratio_low=1 if ratio == 1 else 0, ratio_high=1 if ratio == 2 else 0)
    text = deck("noise.spice", "oscillator and pump noise", header, netlist, values)
    output = spice.run(text, workdir, "noise")
    printed = spice.checked_figures(output, PRINTED, "noise")
    if abs(printed["rail_level"] - printed["rail_target"]) > 0.01:
        raise JitterError(f"rail held at {printed['rail_level']:.3f} V, not {printed['rail_target']:.3f} V")
    if not printed["vi_gm"] > 0:
        raise JitterError(f"V-to-I transconductance {printed['vi_gm']:g} A/V")

    frequency, rail = device_noise(read_raw(workdir / "noise_rail.raw"))
    pump_frequency, pump = device_noise(read_raw(workdir / "noise_pump.raw"))
    node_frequency, node = device_noise(read_raw(workdir / "noise_node.raw"))
    impedance_node = read_raw(workdir / "impedance_node.raw")
    impedance_rail = read_raw(workdir / "impedance_rail.raw")
    for other in (pump_frequency, node_frequency, np.real(impedance_node["frequency"]),
                  np.real(impedance_rail["frequency"])):
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise JitterError("noise runs disagree on frequency")

    # drain noise of the devices on p2 from their share of v(p2)
    z_node = impedance_node["v(xring.p2)"]
    z_rail = impedance_rail["v(xring.p2)"]
    ring = {}
    for kind, path, transfer in (("nmos", "xring.xn1", z_node), ("pmos", "xring.xp1", z_node - z_rail)):
        if path not in node:
            raise JitterError(f"no noise from {path}")
        total, flicker = node[path]
        gain = np.abs(transfer) ** 2
        ring[kind] = (total / gain, flicker / gain)
    return dict(frequency=frequency, printed=printed, rail=classify(rail, RAIL_CLASSES),
                pump=classify(pump, PUMP_CLASSES), ring=ring,
                devices=dict(frequency=frequency, rail=select(rail, RAIL_CLASSES),
                             pump=select(pump, PUMP_CLASSES), ring=ring))


def loop_values(figures, divide):
    """Loop figures of one division ratio as blocks_main measured them."""
    return dict(pump_a=figures[f"charge_pump_icp_r{RATIOS[divide]}_ua"] * 1e-6,
                kvco=figures[f"kvco_n{divide}_mhz_per_v"] * 1e6,
                vi_pole=figures[f"vi_bandwidth_n{divide}_mhz"] * 1e6,
                vi_delay=figures[f"vi_delay_n{divide}_ps"] * 1e-12,
                extra_load=figures[f"vctrl_load_n{divide}_pf"] * 1e-12,
                r1=figures["loop_filter_r1_kohm"] * 1e3, c1=figures["loop_filter_c1_pf"] * 1e-12,
                c2=figures["loop_filter_c2_pf"] * 1e-12, overlap_s=figures["pfd_overlap_ps"] * 1e-12)


def estimate(corner, workdir, header, netlist, figures, tuning):
    """Jitter figures of one corner, worst over N.

    The figures are an estimate from simulated sensitivities (charge kicks in
    one transient) and device noise (.noise at the bias points of the cycle).
    ngspice devices are silent in transient, so no noiseless edge timing is
    ever read as random jitter here.
    """
    start = spice.thread_cpu_seconds()
    workdir = Path(workdir)
    loops = {divide: loop_values(figures, divide) for divide in RATIOS}
    points = {}
    for divide, ratio in RATIOS.items():
        band, vctrl = tuning.choose(divide * REFERENCE_HZ)
        points[divide] = dict(divide=divide, ratio=ratio, band=band, vctrl=vctrl)

    # the noise run's short transient gives the period that spaces the kicks
    noises = {divide: run_noise(point, workdir / f"noise_n{divide}", header, netlist)
              for divide, point in points.items()}
    isf = run_isf(points[ISF_DIVIDE], noises[ISF_DIVIDE]["printed"]["ring_period"], workdir / "isf",
                  header, netlist)

    # dF/dI = Kvco/gm moves the ISF from the kicked point to the others
    def frequency_per_current(divide):
        return loops[divide]["kvco"] / noises[divide]["printed"]["vi_gm"]

    offsets = np.geomspace(*OFFSETS_HZ, GRID_POINTS)
    jitters, spectra = {}, {}
    for divide, point in points.items():
        scaled = dict(isf, scale=frequency_per_current(divide) / frequency_per_current(ISF_DIVIDE))
        spectra[divide] = phase_noise(offsets, point, scaled, noises[divide], loops[divide])
        total = sum(spectra[divide].values())
        jitters[divide] = rms_jitter(offsets, total, divide * REFERENCE_HZ / OUTPUT_DIVISION)
    worst, value = worst_divide(jitters)

    result = {"jitter_model_ps": value * 1e12, "jitter_worst_n": worst}
    for divide, jitter in jitters.items():
        result[f"jitter_n{divide}_ps"] = jitter * 1e12
    for name in SOURCES:
        if name in spectra[worst]:
            result[f"jitter_{name}_ps"] = rms_jitter(
                offsets, spectra[worst][name], worst * REFERENCE_HZ / OUTPUT_DIVISION) * 1e12
    # one line a device at the worst N
    scaled = dict(isf, scale=frequency_per_current(worst) / frequency_per_current(ISF_DIVIDE))
    by_device = phase_noise(offsets, points[worst], scaled, noises[worst]["devices"], loops[worst])
    lines = []
    for path, ssb in by_device.items():
        value = rms_jitter(offsets, ssb, worst * REFERENCE_HZ / OUTPUT_DIVISION) * 1e12
        lines.append((value, device_class(path) if path != "ring" else "ring", path))
    table = [f"{'class':10s} {'device':24s} {'ps':>8s}"]
    table += [f"{name:10s} {path:24s} {value:8.3f}" for value, name, path in sorted(lines, reverse=True)]
    (workdir / "jitter_devices.txt").write_text("\n".join(table) + "\n")

    charge = isf["node_qmax"]
    result["isf_node_gamma_rms"] = math.sqrt(isf["node_ms"]) * charge
    result["isf_node_gamma_dc"] = isf["node_dc"] * charge
    result["isf_rail_rad_per_fc"] = isf["rail_dc"] * 1e-15
    kick_check = isf["rail_dc"] / (2 * math.pi * frequency_per_current(ISF_DIVIDE))
    result["isf_rail_check_pct"] = 100 * (kick_check - 1)
    result["jitter_cpu_s"] = spice.thread_cpu_seconds() - start

    record = dict(corner=corner.name, divide=worst, offsets_hz=offsets.tolist(),
                  ssb_dbc={name: (10 * np.log10(values)).tolist() for name, values in spectra[worst].items()},
                  figures=result, isf={key: isf[key] for key in ("node_phase", "node_h", "rail_phase", "rail_h")})
    (workdir / "phase_noise.json").write_text(json.dumps(record))
    return result


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(record_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads(Path(record_path).read_text())
    offsets = np.array(record["offsets_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(offsets)
    for name, values in sorted(record["ssb_dbc"].items()):
        values = np.array(values)
        total += 10 ** (values / 10)
        label = f"{name} ({record['figures'][f'jitter_{name}_ps']:.2f} ps)"
        axes.semilogx(offsets, values, linewidth=1, label=label)
    axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=2,
                  label=f"total ({record['figures']['jitter_model_ps']:.2f} ps)")
    axes.set_xlabel("offset from the output (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {record['corner']}, N = {record['divide']} (estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the phase noise of a jitter run.")
    parser.add_argument("record", help="phase_noise.json of a run")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        plot(args.record, args.png)
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
