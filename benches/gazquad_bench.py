#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gazquad_bench.py  block benches, loop figures and the closed loop
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gazquad import blockrun, loop, loopgain, measure, osc, spice, trims  # noqa: E402

BLOCK_BENCHES = ["pfd", "charge_pump", "loop_filter", "pump_lock", "bias", "duty_trim",
                 "quad_divider", "output_buffer", "feedback_divider", "spacing_detector",
                 "comparator"]
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
RATIOS = {16: 0, 18: 1, 20: 2}
OPEN_LOOP_S = 80e-9


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def netlists(workdir, corner, behavioural):
    header, netlist = spice.inputs(workdir, corner)
    if not behavioural:
        return header, netlist
    if os.environ.get("SIGNOFF_DIR"):
        raise spice.SimulationError("behavioural blocks never run under signoff")
    parts = [(BEHAVIOURAL / "models.spice").read_text()]
    for cell in spice.LEAF_CELLS:
        if cell in behavioural:
            source = BEHAVIOURAL / f"{cell}.spice"
            if not source.exists():
                source = BEHAVIOURAL / "idle.spice"
            text = source.read_text()
            if source.name == "idle.spice":
                text = extract_subcircuit(text, cell)
        else:
            text = (spice.ROOT / "circuits" / f"{cell}.spice").read_text()
        parts.append(text)
    mixed = workdir / "cells_mixed.spice"
    mixed.write_text("\n".join(parts))
    return header, mixed


def extract_subcircuit(text, cell):
    lines, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                break
    if not lines:
        raise spice.SimulationError(f"no behavioural {cell}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def run_blocks(corner, workdir, header, netlist):
    figures = {}
    for name in BLOCK_BENCHES:
        start = cpu_seconds()
        result = blockrun.run_block(name, corner, workdir, header, netlist)
        for figure, value in result.items():
            figures[f"{name}_{figure}"] = value
        figures[f"{name}_cpu_s"] = cpu_seconds() - start
    return figures


class Tuning:
    """The oscillator's band table at this corner, simulated by this run."""

    def __init__(self, corner, workdir, header, netlist):
        self.corner = corner
        self.workdir, self.header, self.netlist = workdir, header, netlist
        self.table = osc.band_table(corner, workdir, header, netlist)

    def choose(self, target_hz):
        try:
            return osc.solve(self.table, target_hz / 1e6)
        except ValueError as error:
            raise spice.SimulationError(str(error)) from error

    def refine(self, band, vctrl, target_hz):
        """One Newton step on a simulated point, since the band ends are interpolated."""
        point = dict(band=band, vctrl=vctrl, vdd=self.corner.vdd)
        result = osc.simulate([point], osc.POINT_WINDOW, self.workdir, "refine", self.header,
                              self.netlist)[0]
        return vctrl + (target_hz / 1e6 - result["freq"]) * 1e6 / self.kvco(band)

    def kvco(self, band):
        return self.table["bands"][band]["kvco_mhz_per_v"] * 1e6

    def vi_bandwidth(self, band, vctrl):
        point = dict(band=band, vctrl=vctrl, vdd=self.corner.vdd)
        return osc.bandwidth(point, self.workdir, self.header, self.netlist) * 1e6


def loop_parameters(figures, tuning):
    """Crossover and margin over N, each N at the band that serves its frequency."""
    results = {}
    filter_values = (figures["loop_filter_r1_kohm"] * 1e3, figures["loop_filter_c1_pf"] * 1e-12,
                     figures["loop_filter_c2_pf"] * 1e-12)
    for divide, ratio in RATIOS.items():
        band, vctrl = tuning.choose(divide * loop.REFERENCE_HZ)
        pump = figures[f"charge_pump_icp_r{ratio}_ua"] * 1e-6
        vi_pole = tuning.vi_bandwidth(band, vctrl)
        frequency, margin = loopgain.crossover(pump, tuning.kvco(band), divide, *filter_values,
                                               vi_pole_hz=vi_pole)
        results[divide] = (frequency, margin, tuning.kvco(band), vi_pole)
    return results


def blocks_main(corner, workdir, header, netlist):
    figures = run_blocks(corner, workdir, header, netlist)
    tuning = Tuning(corner, workdir / "tuning", header, netlist)
    band, _ = tuning.choose(1e9)
    figures["kvco_lock_mhz_per_v"] = tuning.kvco(band) / 1e6
    figures["spur_dbc"] = measure.spur_dbc(
        figures["pump_lock_ripple_fund_mv"] * 1e-3, tuning.kvco(band), loop.REFERENCE_HZ)

    margins = loop_parameters(figures, tuning)
    for divide, (frequency, margin, kvco, vi_pole) in margins.items():
        figures[f"bandwidth_n{divide}_mhz"] = frequency / 1e6
        figures[f"phase_margin_n{divide}_deg"] = margin
        figures[f"kvco_n{divide}_mhz_per_v"] = kvco / 1e6
        figures[f"vi_bandwidth_n{divide}_mhz"] = vi_pole / 1e6
    figures["phase_margin_model_deg"] = min(entry[1] for entry in margins.values())
    bandwidths = [entry[0] / 1e6 for entry in margins.values()]
    figures["bandwidth_model_mhz"] = loopgain.farthest_from(bandwidths, 2.0)

    trims_dir = workdir / "trims"
    deck = spice.assemble("trim codes", header, netlist, trims.deck_body())
    spice.run(deck, trims_dir, "trims")
    figures.update(trims.spacing_figures(trims_dir / "trims.txt", corner.vdd))
    return figures


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def loop_main(corner, workdir, header, netlist, stop, behavioural):
    initial = dict(loop.INITIAL)
    if "feedback_divider" in behavioural:
        initial = {node: level for node, level in initial.items() if ".xdivider." not in node}
    if "ring" in behavioural:
        band, vctrl = 12, 0.9
        del initial["xdut.xring.p1"]
        initial.update({"xdut.xring.x": "1", "xdut.xring.y": "0"})
    else:
        tuning = Tuning(corner, workdir / "tuning", header, netlist)
        band, vctrl = tuning.choose(1e9)
        vctrl = tuning.refine(band, vctrl, 1e9)
    includes = [spice.ROOT / "circuits" / "gazquad.spice"]

    # open loop: where the first feedback edge falls
    body = loop.deck_body(band, vctrl, initial, stop=OPEN_LOOP_S, record="open.txt")
    deck = spice.assemble(f"open loop {corner.name}", header, netlist, body, includes=includes)
    spice.run(deck, workdir, "open", timeout=3600)
    open_time, open_waves = loop.read_record(workdir / "open.txt")
    first_edge = loop.first_reference_edge(open_time, open_waves["fb"], corner.vdd)

    # closed loop: ref starts 1 ns ahead of feedback
    start = time.time()
    body = loop.deck_body(band, vctrl, initial, stop=stop, first_edge=first_edge)
    deck = spice.assemble(f"closed loop {corner.name}", header, netlist, body, includes=includes)
    spice.run(deck, workdir, "loop", timeout=3600)
    figures = {"band": band, "vctrl_start_v": vctrl, "loop_wall_s": time.time() - start}
    record_time, waves = loop.read_record(workdir / "loop.txt")
    result = loop.lock_figures(record_time, waves, corner.vdd)
    spacings = result.pop("spacings_deg")
    figures.update(result)
    for label, value in zip(("iq", "qib", "ibqb", "qbi"), spacings):
        figures[f"lock_spacing_{label}_deg"] = float(value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="gazquad block and loop benches.")
    parser.add_argument("mode", choices=["blocks", "loop"])
    parser.add_argument("--corner", help="outside signoff: tt, ss or ff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--stop", type=float, default=1.4e-6, help="loop run length in seconds")
    parser.add_argument("--behavioural", default="",
                        help="outside signoff: comma-separated blocks to run behavioural")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        corner = spice.Corner.from_environment()
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = spice.Corner(args.corner or "tt", args.temp, args.vdd)
        workdir = spice.ROOT / "build" / "bench" / f"{args.mode}-{corner.name}"
    behavioural = {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(spice.LEAF_CELLS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")

    try:
        header, netlist = netlists(workdir, corner, behavioural)
        if args.mode == "blocks":
            figures = blocks_main(corner, workdir, header, netlist)
        else:
            figures = loop_main(corner, workdir, header, netlist, args.stop, behavioural)
    except (spice.SimulationError, measure.MeasurementError, loopgain.LoopError,
            KeyError, ValueError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
