# ----------------------------------------------------------------------------
# trims.py        edge spacings at trim codes 0, mid and full scale
# ----------------------------------------------------------------------------
import numpy as np

from gazquad import measure, spice
from gazquad.loop import bits

CLOCK_HZ = 1e9
STOP_S = 26e-9
SETTLE_S = 12e-9

#            duty  skew
SETTINGS = {
    "duty0":  (0,  16),
    "mid":    (16, 16),
    "duty31": (31, 16),
    "skew0":  (16, 0),
    "skew31": (16, 31),
}


def deck_body(record="trims.txt"):
    period = 1 / CLOCK_HZ
    lines = [
        "vdd vdd 0 {vdd}",
        "vdd_clock clock_supply 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "",
    ]
    vectors = []
    for name, (duty, skew) in SETTINGS.items():
        codes = {**bits("duty", duty, 5), **bits("skew", skew, 5)}
        for code, level in codes.items():
            lines.append(f"v{name}_{code} {name}_{code}_source 0 {'{vdd}' if level else '0'}")
            lines.append(f"r{name}_{code} {name}_{code}_source {name}_{code} 1k")
        lines += [
            "* 1 GHz through two kit inverters of its own, as the ring's restoring stage",
            f"xclock1_{name} clock_source 0 0 clock_supply clock_supply {name}_clock_mid sky130_fd_sc_hd__inv_2",
            f"xclock2_{name} {name}_clock_mid 0 0 clock_supply clock_supply {name}_clock sky130_fd_sc_hd__inv_2",
        ]
        duty_ports = " ".join(f"{name}_duty{k}" for k in range(5))
        skew_ports = " ".join(f"{name}_skew{k}" for k in range(5))
        lines += [
            f"xduty_{name} {name}_clock {duty_ports} {name}_ck {name}_ckb vdd 0 duty_trim",
            f"xquad_{name} {name}_ck {name}_ckb {skew_ports} {name}_ci {name}_cib {name}_cq {name}_cqb vdd 0 quad_divider",
        ]
        for phase in ("i", "q", "ib", "qb"):
            lines += [
                f"xbuffer_{name}_{phase} {name}_c{phase} {name}_{phase} {name}_{phase}_tap vdd 0 output_buffer",
                f"cload_{name}_{phase} {name}_{phase} 0 100f",
                f"cwire_{name}_{phase} {name}_{phase}_tap 0 8f",
            ]
            vectors.append(f"v({name}_{phase})")
        lines += [
            f"xdivider_{name} {name}_i_tap {name}_ratio0 {name}_ratio1 {name}_fb vdd 0 feedback_divider",
            f"vratio0_{name} {name}_ratio0 0 0",
            f"vratio1_{name} {name}_ratio1 0 {{vdd}}",
            f"xdetector_{name} {name}_ck {name}_ckb {name}_i_tap {name}_ib_tap {name}_q_tap {name}_qb_tap "
            f"0 0 0 0 0 0 0 0 0 vdd {name}_avgp {name}_avgn vdd 0 spacing_detector",
            "",
        ]
    lines += [
        ".options method=trap",
        f".tran 20p {STOP_S:.3e} 0 20p",
        ".control",
        "run",
        f"wrdata {record} " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines)


def spacing_figures(path, vdd):
    table = np.array(spice.read_table(path))
    if table.ndim != 2 or table.shape[1] != 2 * 4 * len(SETTINGS):
        raise spice.SimulationError(f"{path}: expected {4 * len(SETTINGS)} vectors")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    figures = {}
    for index, name in enumerate(SETTINGS):
        edges = []
        for phase in range(4):
            wave = table[keep, 2 * (4 * index + phase) + 1]
            edges.append(measure.edges_after(measure.crossings(time, wave, vdd / 2, "rise"), SETTLE_S))
        for label, value in zip(("iq", "qib", "ibqb", "qbi"), measure.spacings(*edges)):
            figures[f"spacing_{name}_{label}_deg"] = float(value)
    return figures
