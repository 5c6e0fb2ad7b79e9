# ----------------------------------------------------------------------------
# loop.py         closed-loop transistor deck and its lock figures
# ----------------------------------------------------------------------------
import numpy as np

from gazquad import measure, spice

REFERENCE_HZ = 50e6
EDGE_S = 100e-12
ENABLE_LEAD_S = 3e-9

#              duty  skew  ratio
MID_CODES = {"duty": 16, "skew": 16, "ratio": 2}

# Start-up hints: the C1 node with vctrl, the TSPC divider's dynamic nodes in a
# legal state and the detector's averaging nodes near their resting level. The
# divider's operating point otherwise falls back to a slow transient start.
INITIAL = {
    "xdut.xfilter.integral": "vctrl",
    "xdut.xdivider.qb0": "{vdd}", "xdut.xdivider.qb1": "0", "xdut.xdivider.qb2": "{vdd}",
    "xdut.xdivider.qb3": "0", "xdut.xdivider.qb4": "{vdd}",
    "xdut.xring.p1": "0",
}
DETECTOR_OFF = 0
DAC_MID = 64


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_pwl(stop, first_edge):
    """Source for the kit inverter, so its falling edges are the reference's rising edges."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, 1)]
    edge = first_edge
    while edge < stop:
        points += [(edge, 1), (edge + EDGE_S, 0),
                   (edge + period / 2, 0), (edge + period / 2 + EDGE_S, 1)]
        edge += period
    return points


def deck_body(band, vctrl_start, initial=None, stop=1.4e-6, first_edge=None,
              max_step=20e-12, record="loop.txt"):
    """The whole IP at N = 20; with first_edge None the loop is open and ref is still.

    Otherwise loop_enable rises ENABLE_LEAD_S ahead of the first reference edge, as the
    logic releases the loop on one reference edge.
    """
    codes = {}
    codes.update(bits("band", band, 4))
    codes.update(bits("duty", MID_CODES["duty"], 5))
    codes.update(bits("skew", MID_CODES["skew"], 5))
    codes.update(bits("ratio", MID_CODES["ratio"], 2))
    codes.update(bits("select", DETECTOR_OFF, 3))
    codes.update(bits("dac", DAC_MID, 7))
    codes.update({"bias_enable": 1, "preset": 0, "compare_clock": 0})

    if first_edge is None:
        pwl = "0 {vdd}"
    else:
        pwl = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}"
                       for time, level in reference_pwl(stop, first_edge))
    lines = [
        "* supplies: the reference driver has its own, so vdd carries only the IP",
        "vdd vdd 0 {vdd}",
        "vdd_reference reference_supply 0 {vdd}",
        "",
        "* reference through a kit inverter, 100 ps source edges",
        f"vreference reference_source 0 pwl({pwl})",
        "xreference reference_source 0 0 reference_supply reference_supply ref sky130_fd_sc_hd__inv_2",
        "",
        "* static codes through 1 kOhm",
    ]
    for name, level in codes.items():
        lines.append(f"v{name} {name}_source 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name} {name}_source {name} 1k")
    if first_edge is None:
        lines.append("vloop_enable loop_enable_source 0 0")
    else:
        release = first_edge - ENABLE_LEAD_S
        lines.append(f"vloop_enable loop_enable_source 0 pwl(0 0 {release:.6e} 0 "
                     f"{release + EDGE_S:.6e} {{vdd}})")
    lines.append("rloop_enable loop_enable_source loop_enable 1k")
    ports = ["ref", "bias_enable", "loop_enable", "preset", "ratio0", "ratio1",
             "band0", "band1", "band2", "band3", *[f"duty{k}" for k in range(5)],
             *[f"skew{k}" for k in range(5)], "select0", "select1", "select2",
             *[f"dac{k}" for k in range(7)], "compare_clock",
             "i", "q", "ib", "qb", "fb", "early", "late", "compare_out", "vctrl", "vdd", "0"]
    lines += [
        "",
        "* the IP and the ADC's sampling load on each phase",
        "xdut " + " ".join(ports) + " gazquad",
        "cload_i i 0 100f",
        "cload_q q 0 100f",
        "cload_ib ib 0 100f",
        "cload_qb qb 0 100f",
        "",
        ".ic " + " ".join(f"v({node})={vctrl_start:.4f}" if level == "vctrl" else f"v({node})={level}"
                          for node, level in {"vctrl": "vctrl", **(INITIAL if initial is None else initial)}.items()),
        ".options method=trap",
        ".save v(ref) v(fb) v(vctrl) i(vdd) v(i) v(q) v(ib) v(qb)",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
        ".control",
        "run",
        f"wrdata {record} v(ref) v(fb) v(vctrl) i(vdd) v(i) v(q) v(ib) v(qb)",
        ".endc",
    ]
    return "\n".join(lines)


def read_record(path):
    table = np.array(spice.read_table(path))
    if table.ndim != 2 or table.shape[1] != 16:
        raise spice.SimulationError(f"{path}: expected 8 vectors")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    names = ["ref", "fb", "vctrl", "idd", "i", "q", "ib", "qb"]
    return time[keep], {name: table[keep, 2 * k + 1] for k, name in enumerate(names)}


def first_reference_edge(time, feedback, vdd, lead_s=1e-9, driver_s=40e-12, tolerance=0.02):
    """Source edge that puts ref lead_s ahead of the first steady feedback edge.

    The divider's first periods after start-up are short, so the edge taken is the first
    one whose preceding period is within tolerance of the last period seen. driver_s is
    the kit inverter's delay, so the error at the PFD starts near lead_s.
    """
    edges = measure.crossings(time, feedback, vdd / 2, "rise")
    if edges.size < 3:
        raise measure.MeasurementError(f"the open loop gave {edges.size} feedback edges, 3 needed")
    periods = np.diff(edges)
    steady = np.nonzero(np.abs(periods - periods[-1]) <= tolerance * periods[-1])[0]
    index = int(steady[0]) + 1
    edge = edges[index] - lead_s - driver_s
    if edge <= ENABLE_LEAD_S:
        raise measure.MeasurementError("the first steady feedback edge comes too early")
    return edge


def lock_figures(time, waves, vdd, cycles=20, power_window=400e-9):
    level = vdd / 2
    reference = measure.crossings(time, waves["ref"], level, "rise")
    feedback = measure.crossings(time, waves["fb"], level, "rise")
    worst, tail = measure.lock_error(reference, feedback, cycles)
    settled = time >= time[-1] - power_window
    current = np.trapezoid(waves["idd"][settled], time[settled]) / (time[settled][-1] - time[settled][0])
    power = -current * vdd
    if power <= 0:
        raise measure.MeasurementError("supply delivers no power")
    edges = [measure.edges_after(measure.crossings(time, waves[name], level, "rise"),
                                 time[-1] - power_window)
             for name in ("i", "q", "ib", "qb")]
    return {
        "lock_error_ps": worst * 1e12,
        "mean_error_ps": float(np.mean(tail)) * 1e12,
        "power_mw": power * 1e3,
        "output_mhz": 1e-6 / np.mean(np.diff(edges[0])),
        "spacings_deg": measure.spacings(*edges),
    }
