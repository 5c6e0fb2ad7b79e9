# ----------------------------------------------------------------------------
# osc.py          oscillator decks, band table and tuning solver
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from gazquad import spice

BANDS = 16
MARGIN = 0.45           # control range is MARGIN to vdd - MARGIN
TARGETS_MHZ = (800.0, 900.0, 1000.0)
SUPPLY_STEP = 0.01
EXTREME_TEMPS = (-40.0, 125.0)

# transient windows (s): settle, then count rising edges of out; duty is
# taken from the last period, after the restoring stage has settled
STEP = 20e-12
BAND_WINDOW = (8e-9, 30e-9)
POINT_WINDOW = (20e-9, 50e-9)

RESULT_LINE = re.compile(r"^\s*(freq|duty|vhigh|vlow|supply)_(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def netlist(duty_trim):
    """Bias, vco_bias and ring with the duty_trim load, all on one vdd."""
    lines = [
        "vdd     vdd     0  {vdd}",
        "vdl     vdl     0  {vdd}",
        "venable venable 0  {vdd}",
        "renable venable enable 1k",
        "xbias   enable nbias pbias vdd 0 bias",
        "",
        "* vctrl is the loop filter node, driven through 10k",
        "vcontrol control 0  dc 0.9 ac 1",
        "rcontrol control vctrl 10k",
        "",
        "* band code through 1k",
    ]
    for bit in range(4):
        lines.append(f"vband{bit}  bandsrc{bit} 0  0")
        lines.append(f"rband{bit}  bandsrc{bit} band{bit} 1k")
    lines += [
        "",
        "xvco_bias vctrl band0 band1 band2 band3 pbias iring vdd 0 vco_bias",
        "vsense  iring   rail  0",
        "xring   rail out vdd 0 ring",
        "* out wire, about 50 um",
        "cwire   out 0 10f",
    ]
    if duty_trim:
        lines += [
            "",
            "* duty_trim at code 16 on its own supply source, ck and ckb with",
            "* 20 fF each standing in for the divider and the wire",
            "vduty4  dutysrc4 0  {vdd}",
            "rduty4  dutysrc4 duty4 1k",
            "rduty0  duty0 0 1k",
            "rduty1  duty1 0 1k",
            "rduty2  duty2 0 1k",
            "rduty3  duty3 0 1k",
            "xduty   out duty0 duty1 duty2 duty3 duty4 ck ckb vdl 0 duty_trim",
            "cck     ck  0 20f",
            "cckb    ckb 0 20f",
        ]
    else:
        lines += [
            "",
            "* no duty_trim yet: a kit inv_4 (about 9 fF of gate) stands in for",
            "* its input, on its own supply source",
            "xload   out 0 0 vdl vdl load sky130_fd_sc_hd__inv_4",
            "cload   load 0 5f",
        ]
    lines += [
        "",
        "* the ring starts from one node held low in the operating point",
        ".ic v(xring.p1)=0",
        ".options method=trap",
        ".save v(out) i(vdd) i(vsense) v(rail)",
    ]
    return "\n".join(lines) + "\n"


def control(points, window, duty_trim):
    """One transient a point; each prints freq_i, duty_i, vhigh_i, vlow_i, supply_i."""
    start, stop = window
    lines = [".control"]
    for index, point in enumerate(points):
        vdd = point["vdd"]
        lines.append(f"* point {index}: band {point['band']} vctrl {point['vctrl']:.4f} vdd {vdd:.4f}")
        if "temp" in point:
            lines.append(f"option temp={point['temp']:g}")
        for source in ("vdd", "vdl", "venable"):
            lines.append(f"alter {source} dc={vdd:.6f}")
        if duty_trim:
            lines.append(f"alter vduty4 dc={vdd:.6f}")
        for bit in range(4):
            level = vdd if (point["band"] >> bit) & 1 else 0.0
            lines.append(f"alter vband{bit} dc={level:.6f}")
        lines.append(f"alter vcontrol dc={point['vctrl']:.6f}")
        half = vdd / 2
        lines += [
            f"tran {STEP:g} {stop:g}",
            f"meas tran first when v(out)={half:.6f} rise=1 td={start:g}",
            f"meas tran second when v(out)={half:.6f} rise=2 td={start:g}",
            f"let edges = floor(({stop:g} - first)/(second - first)) - 1",
            f"meas tran last when v(out)={half:.6f} rise=$&edges td={start:g}",
            "let late = edges - 1",
            f"meas tran final when v(out)={half:.6f} rise=$&late td={start:g}",
            f"meas tran fall when v(out)={half:.6f} fall=1 td=$&final",
            f"meas tran high max v(out) from={start:g} to={stop:g}",
            f"meas tran low min v(out) from={start:g} to={stop:g}",
            f"meas tran current avg i(vdd) from={start:g} to={stop:g}",
            f"let freq_{index} = (edges - 1)/(last - first)/1e6",
            f"let duty_{index} = 100*(fall - final)/(last - final)",
            f"let vhigh_{index} = high",
            f"let vlow_{index} = low",
            f"let supply_{index} = -current*{vdd:.6f}*1e3",
            f"print freq_{index} duty_{index} vhigh_{index} vlow_{index} supply_{index}",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def parse_points(output, count):
    results = [dict() for _ in range(count)]
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            results[int(match.group(2))][match.group(1)] = float(match.group(3))
    for index, result in enumerate(results):
        for name in ("freq", "duty", "vhigh", "vlow", "supply"):
            value = result.get(name)
            if value is None or not math.isfinite(value):
                raise spice.SimulationError(f"point {index}: no {name} measured")
        if result["freq"] <= 0:
            raise spice.SimulationError(f"point {index}: frequency {result['freq']} MHz")
    return results


def has_duty_trim(cells):
    return re.search(r"^\s*\.subckt\s+duty_trim\s", Path(cells).read_text(),
                     re.IGNORECASE | re.MULTILINE) is not None


def simulate(points, window, workdir, name, header, cells):
    duty_trim = has_duty_trim(cells)
    body = netlist(duty_trim) + control(points, window, duty_trim)
    deck = spice.assemble(f"oscillator {name}", header, cells, body)
    output = spice.run(deck, workdir, name)
    return parse_points(output, len(points))


def bandwidth(point, workdir, header, cells):
    """-3 dB frequency in MHz of the vctrl to ring current response."""
    duty_trim = has_duty_trim(cells)
    vdd = point["vdd"]
    lines = [".control"]
    for bit in range(4):
        level = vdd if (point["band"] >> bit) & 1 else 0.0
        lines.append(f"alter vband{bit} dc={level:.6f}")
    lines += [
        f"alter vcontrol dc={point['vctrl']:.6f}",
        "ac dec 40 10k 10g",
        "let gain = db(i(vsense))",
        "meas ac reference find gain at=10k",
        "let corner = reference - 3",
        "meas ac edge when gain=$&corner fall=1",
        "let bandwidth = edge/1e6",
        "print bandwidth",
        ".endc",
    ]
    body = netlist(duty_trim).replace(".save v(out) i(vdd) i(vsense) v(rail)\n", "")
    body += "\n".join(lines) + "\n"
    deck = spice.assemble("oscillator bandwidth", header, cells, body)
    output = spice.run(deck, workdir, "bandwidth")
    match = re.search(r"^\s*bandwidth\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not match:
        raise spice.SimulationError("bandwidth: not measured")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Band table and solver
# ----------------------------------------------------------------------------
def control_range(vdd):
    return MARGIN, vdd - MARGIN


def band_table(corner, workdir, header, cells):
    """Frequency at both ends of the control range in every band."""
    low, high = control_range(corner.vdd)
    points = [dict(band=band, vctrl=vctrl, vdd=corner.vdd)
              for band in range(BANDS) for vctrl in (low, high)]
    results = simulate(points, BAND_WINDOW, workdir, "bands", header, cells)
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
def coverage(tuning, window=(800.0, 1000.0)):
    """fmin, fmax and the smallest overlap of adjacent bands reaching the window."""
    bands = tuning["bands"]
    spans = [(min(b["f_low_mhz"], b["f_high_mhz"]), max(b["f_low_mhz"], b["f_high_mhz"]))
             for b in bands]
    fmin = spans[0][0]
    fmax = spans[-1][1]
    overlaps = []
    for lower, upper in zip(spans, spans[1:]):
        reaches = [span[1] >= window[0] and span[0] <= window[1] for span in (lower, upper)]
        if all(reaches):
            overlaps.append(lower[1] - upper[0])
    if not overlaps:
        raise ValueError("no two adjacent bands reach into the window")
    return fmin, fmax, min(overlaps)


def supply_change(nominal, lowered, raised):
    """Largest |df/f| in % over the points, for the lowered and raised supply."""
    worst = 0.0
    for f0, f_down, f_up in zip(nominal, lowered, raised):
        if f0 <= 0:
            raise ValueError("nonpositive frequency")
        worst = max(worst, abs(f_down - f0) / f0 * 100, abs(f_up - f0) / f0 * 100)
    return worst
