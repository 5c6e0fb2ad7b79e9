# ----------------------------------------------------------------------------
# loop.py         closed-loop transistor deck and its lock figures
# ----------------------------------------------------------------------------
import numpy as np

from gazquad import measure, spice

REFERENCE_HZ = 50e6
EDGE_S = 100e-12

#              duty  skew  ratio
MID_CODES = {"duty": 16, "skew": 16, "ratio": 2}
DETECTOR_OFF = 0
DAC_MID = 64


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_pwl(stop, step_time, step_s, first_edge=5e-9):
    """Source for the kit inverter, so its falling edges are the reference's rising edges."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, 1)]
    edge = first_edge
    while edge < stop:
        shifted = edge + (step_s if edge >= step_time else 0.0)
        points += [(shifted, 1), (shifted + EDGE_S, 0),
                   (shifted + period / 2, 0), (shifted + period / 2 + EDGE_S, 1)]
        edge += period
    return points


def deck_body(band, vctrl_start, filter_node, stop=3e-6, step_time=1.2e-6, step_s=1e-9,
              max_step=20e-12, record="loop.txt"):
    codes = {}
    codes.update(bits("band", band, 4))
    codes.update(bits("duty", MID_CODES["duty"], 5))
    codes.update(bits("skew", MID_CODES["skew"], 5))
    codes.update(bits("ratio", MID_CODES["ratio"], 2))
    codes.update(bits("select", DETECTOR_OFF, 3))
    codes.update(bits("dac", DAC_MID, 7))
    codes.update({"bias_enable": 1, "loop_enable": 1, "preset": 0, "compare_clock": 0})

    pwl = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}"
                   for time, level in reference_pwl(stop, step_time, step_s))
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
        f".ic v(vctrl)={vctrl_start:.4f} v({filter_node})={vctrl_start:.4f}",
        ".options method=trap",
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
