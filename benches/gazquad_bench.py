#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gazquad_bench.py  block benches, loop figures and the closed loop
# ----------------------------------------------------------------------------
import argparse
import functools
import math
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gazquad import (blockrun, jitter, loop, loopgain, measure, model, osc, spice, tasks,  # noqa: E402
                     trims)

BLOCK_BENCHES = ["spacing_detector", "pump_lock", "feedback_divider", "pfd", "charge_pump",
                 "output_buffer", "quad_divider", "comparator", "duty_trim", "bias",
                 "loop_filter"]

# decks of the first blocks stage by CPU at tt, longest first, since they are
# taken up in this order
FIRST_STAGE = ["trims", "spacing_detector.i_spacing", "spacing_detector.xor",
               "spacing_detector.xor_late", "spacing_detector.q_spacing", "tuning", "pump_lock",
               "pfd", "feedback_divider", "spacing_detector.ck_duty", "spacing_detector.ripple",
               "quad_divider", "charge_pump", "comparator", "output_buffer", "duty_trim",
               "spacing_detector.idle", "bias", "loop_filter"]
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
RATIOS = {16: 0, 18: 1, 20: 2}
OPEN_LOOP_S = 80e-9
LOOP_STOP_S = 3.0e-6


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
def block_tasks(names, corner, workdir, header, netlist, model=False):
    """One task per ngspice deck: a testbench's name, or name.part where it runs in parts."""
    decks = {}
    for name in names:
        for part, deck in blockrun.bench_decks(name, corner, workdir, header, netlist,
                                               model).items():
            decks[f"{name}.{part}" if part else name] = deck
    return decks


def block_figures(results, names):
    """Figures of the block testbenches under their bench's prefix, with each one's CPU."""
    figures = {}
    for name in names:
        parts = {key.partition(".")[2]: result for key, result in results.items()
                 if key == name or key.startswith(name + ".")}
        result = blockrun.bench_figures(name, {part: output for part, (output, _) in parts.items()})
        for figure, value in result.items():
            figures[f"{name}_{figure}"] = value
        figures[f"{name}_cpu_s"] = sum(cpu for _, cpu in parts.values())
    return figures


def run_trims(workdir, header, netlist, corner):
    deck = spice.assemble("trim codes", header, netlist, trims.deck_body())
    spice.run(deck, workdir, "trims")
    return trims.spacing_figures(workdir / "trims.txt", corner.vdd)


class Tuning:
    """The oscillator's band table at this corner, simulated by this run."""

    def __init__(self, corner, workdir, header, netlist):
        self.corner = corner
        self.workdir, self.header, self.netlist = workdir, header, netlist
        # Counted on the ring core, as the osc bench does: the core settles in a few
        # ns while out still follows the restoring stage.
        self.table = osc.band_table(corner, workdir, header, netlist, osc.CORE_WINDOW, core=True)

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
    """Crossover and margin over N, each N at the band and local slope that serve its frequency.

    Every N also gets the V-to-I pole and delay at its lock point, the load that the
    vco_bias input and the vctrl wire add to C2, and the sampling at the reference edges.
    The three lock points are simulated side by side.
    """
    filter_values = (figures["loop_filter_r1_kohm"] * 1e3, figures["loop_filter_c1_pf"] * 1e-12,
                     figures["loop_filter_c2_pf"] * 1e-12)

    def lock_point(divide):
        band, vctrl = tuning.choose(divide * loop.REFERENCE_HZ)
        knots = model.lock_knots(tuning, band, vctrl, name=f"local_n{divide}")
        point = dict(band=band, vctrl=vctrl, vdd=tuning.corner.vdd)
        vi_pole, vi_delay, input_load = model.vi_response(point, tuning.workdir, tuning.header,
                                                          tuning.netlist, f"vi_n{divide}")
        return band, vctrl, knots, vi_pole, vi_delay, input_load

    points = tasks.side_by_side({divide: functools.partial(lock_point, divide)
                                 for divide in RATIOS})
    results = {}
    for divide, ratio in RATIOS.items():
        (band, vctrl, knots, vi_pole, vi_delay, input_load), _ = points[divide]
        pump = figures[f"charge_pump_icp_r{ratio}_ua"] * 1e-6
        kvco = (knots[1][1] - knots[0][1]) / (knots[1][0] - knots[0][0]) * 1e6
        extra_load = input_load + model.VCTRL_WIRE_F
        frequency, margin = loopgain.crossover(
            pump, kvco, divide, *filter_values, vi_pole_hz=vi_pole, extra_load=extra_load,
            vi_delay=vi_delay, reference_hz=loop.REFERENCE_HZ)
        results[divide] = dict(frequency=frequency, margin=margin, kvco=kvco, vi_pole=vi_pole,
                               vi_delay=vi_delay, extra_load=extra_load, band=band, vctrl=vctrl,
                               knots=knots)
    return results


def lock_times(parameters_path, workdir):
    """Lock time from reset (us) at every N, from the logic under cocotb around the model.

    The runner is started as a command, since it moves itself into the project's venv
    where the interpreter that runs this bench lacks cocotb. A failed lock run leaves the
    figure unprinted, so its row fails and the block figures still reach their own rows.
    """
    runner = spice.ROOT / "benches" / "logic" / "run.py"
    if not runner.is_file():
        print(f"lock_time_model_us not measured: {runner} is missing", file=sys.stderr)
        return None
    times = {}
    workdir.mkdir(parents=True, exist_ok=True)
    for divide, ratio in RATIOS.items():
        command = [sys.executable, str(runner), "lock", str(parameters_path), str(ratio),
                   "--workdir", str(workdir / f"lock-n{divide}")]
        code, output = spice.call(command, spice.ROOT, workdir / f"lock-n{divide}.log", 1800)
        value = spice.parse_figures(output).get("lock_time_us", math.nan)
        if code != 0 or not math.isfinite(value) or value <= 0:
            print(f"error: lock at N = {divide} gave no lock time (exit {code}): "
                  f"{output.strip()[-400:]}", file=sys.stderr)
            return None
        times[divide] = value
    return times


def blocks_main(corner, workdir, header, netlist):
    # The block testbenches, the trims deck and the band table share nothing.
    first = block_tasks(BLOCK_BENCHES, corner, workdir, header, netlist)
    first["trims"] = functools.partial(run_trims, workdir / "trims", header, netlist, corner)
    first["tuning"] = functools.partial(Tuning, corner, workdir / "tuning", header, netlist)
    order = sorted(first, key=lambda name: (FIRST_STAGE.index(name) if name in FIRST_STAGE
                                            else len(FIRST_STAGE)))
    done = tasks.side_by_side({name: first[name] for name in order})
    figures = block_figures(done, BLOCK_BENCHES)
    tuning, figures["tuning_cpu_s"] = done["tuning"]
    spacings, figures["trims_cpu_s"] = done["trims"]

    band, _ = tuning.choose(1e9)
    figures["kvco_lock_mhz_per_v"] = tuning.kvco(band) / 1e6
    # The ripple is taken with fb moved to the measured static offset, so the
    # spur is the pump's own contribution in lock and not a net charge a cycle.
    figures["spur_dbc"] = measure.spur_dbc(
        figures["pump_lock_ripple_fund_mv"] * 1e-3, tuning.kvco(band), loop.REFERENCE_HZ)

    # nothing else runs in this stage, so the bench's whole CPU is the model's
    model_start = cpu_seconds() + time.process_time()
    margins = loop_parameters(figures, tuning)
    for divide, entry in margins.items():
        figures[f"bandwidth_n{divide}_mhz"] = entry["frequency"] / 1e6
        figures[f"phase_margin_n{divide}_deg"] = entry["margin"]
        figures[f"kvco_n{divide}_mhz_per_v"] = entry["kvco"] / 1e6
        figures[f"vi_bandwidth_n{divide}_mhz"] = entry["vi_pole"] / 1e6
        figures[f"vi_delay_n{divide}_ps"] = entry["vi_delay"] * 1e12
        figures[f"vctrl_load_n{divide}_pf"] = entry["extra_load"] * 1e12
    figures["phase_margin_model_deg"] = min(entry["margin"] for entry in margins.values())
    bandwidths = [entry["frequency"] / 1e6 for entry in margins.values()]
    figures["bandwidth_model_mhz"] = loopgain.farthest_from(bandwidths, 2.0)
    lock = margins[20]
    point = dict(band=lock["band"], vctrl=lock["vctrl"], vdd=corner.vdd)
    figures["vi_step_lag_n20_ns"] = 1e9 * model.vi_lag(point, tuning.workdir, tuning.header,
                                                       tuning.netlist)
    figures.update(spacings)
    model_cpu = cpu_seconds() + time.process_time() - model_start

    # model fitted at this corner; lock from reset with the logic beside the jitter estimate
    bands = model.band_knots(tuning.table, [entry["knots"] for entry in margins.values()],
                             [entry["band"] for entry in margins.values()])
    parameters = model.Parameters.from_figures(
        figures, corner.name, corner.vdd, bands, lock["vi_pole"] / 1e6, lock["vi_delay"] * 1e12,
        lock["extra_load"] * 1e12)
    parameters.to_json(workdir / "model_parameters.json")
    last = tasks.side_by_side({
        "lock": functools.partial(lock_times, workdir / "model_parameters.json", workdir / "logic"),
        "jitter": functools.partial(jitter.estimate, corner, workdir / "jitter", header, netlist,
                                    dict(figures), tuning),
    })
    times, lock_cpu = last["lock"]
    if times is not None:
        for divide, value in times.items():
            figures[f"lock_time_n{divide}_us"] = value
        figures["lock_time_model_us"] = max(times.values())
    figures["model_cpu_s"] = model_cpu + lock_cpu
    figures.update(last["jitter"][0])
    return figures


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
LOOP_BLOCKS = ["pfd", "charge_pump", "loop_filter", "pump_lock", "feedback_divider"]
SETTLING_CELLS = ["ring", "settling", "resting"]
SETTLING_MAX_STEP_S = 200e-12
STEP_S = 1e-9
INLOCK_CYCLES = 10


class LoopStart:
    """Band, vctrl and model parameters of one corner, all simulated by this run."""

    def __init__(self, corner, workdir, header, netlist):
        # the testbenches run only as far as the figures that the model takes
        first = block_tasks(LOOP_BLOCKS, corner, workdir / "blocks", header, netlist, model=True)
        first["tuning"] = functools.partial(Tuning, corner, workdir / "tuning", header, netlist)
        done = tasks.side_by_side({name: first[name] for name in ["tuning"] + LOOP_BLOCKS})
        figures = block_figures(done, LOOP_BLOCKS)
        self.figures = figures
        self.tuning = done["tuning"][0]
        parameters = model.fit_loop(figures, self.tuning)

        # one Newton step on the points simulated either side of the band table's solution
        self.band, vctrl = self.tuning.choose(1e9)
        frequency, slope = parameters.frequency(self.band, vctrl)
        self.vctrl = vctrl + (1e9 - frequency) / slope

        # The behavioural oscillator takes the V-to-I input alone, since the pump stays
        # transistors there. The model takes the whole vctrl node of the loop deck.
        self.vi_input = max(parameters.extra_load_pf * 1e-12 - model.VCTRL_WIRE_F, 0.0)
        self.parameters = model.vctrl_load(parameters, self.band, self.vctrl, workdir / "load",
                                           header, netlist)
        self.parameters.to_json(workdir / "model_parameters.json")


def run_loop(corner, workdir, name, header, netlist, values, divider_state=True):
    """One run of the loop deck; its record with the CPU, wall time and step count."""
    cpu, wall = spice.thread_cpu_seconds(), time.time()
    spice.run(loop.deck(f"{name} {corner.name}", header, netlist, values,
                        divider_state=divider_state),
              workdir, "loop", timeout=3600)
    steps = len(spice.read_table(workdir / loop.RECORD))
    record_time, waves = loop.read_record(workdir / loop.RECORD)
    costs = {"cpu_s": spice.thread_cpu_seconds() - cpu, "wall_s": time.time() - wall,
             "steps": steps}
    costs["ms_per_step"] = 1e3 * costs["cpu_s"] / steps
    return record_time, waves, costs


def first_edge(corner, workdir, header, netlist, band, vctrl, lead, extra=None,
               divider_state=True):
    """Reference edge for a step of lead, and the ring frequency before the loop closes."""
    values = {**loop.open_values(band, vctrl, OPEN_LOOP_S), **(extra or {})}
    record_time, waves, _ = run_loop(corner, workdir, "open loop", header, netlist, values,
                                     divider_state)
    driver = loop.reference_driver_delay(record_time, waves["ref"], corner.vdd,
                                         values["first_edge"])
    edge = loop.first_reference_edge(record_time, waves["fb"], corner.vdd, lead_s=lead,
                                     driver_s=driver)
    return edge, loop.free_running_hz(record_time, waves["fb"], corner.vdd)


def named(prefix, figures):
    return {f"{prefix}_{name}": value for name, value in figures.items()}


def settled_figures(result, run):
    """Lock figures of a run; an unsettled one keeps its error under another name."""
    figures = {name: result[name] for name in ("lock_error_ps", "mean_error_ps",
               "lock_trend_ps_per_cycle", "feedback_edges_per_cycle_min",
               "feedback_edges_per_cycle_max", "slips")}
    figures["lock_slips"] = figures.pop("slips")
    if not result["settled"]:
        figures["lock_unsettled_error_ps"] = figures.pop("lock_error_ps")
        print(f"note: the {run} has not settled: trend {result['lock_trend_ps_per_cycle']:.3g} "
              f"ps a cycle, {result['slips']} slips", file=sys.stderr)
    return figures


def spacing_figures(result):
    return {f"lock_spacing_{label}_deg": float(value)
            for label, value in zip(("iq", "qib", "ibqb", "qbi"), result["spacings_deg"])}


def model_agreement(start, values, record_time, waves, vdd, frequency):
    """Model from the transistor run's start, both sampled once a reference cycle.

    The model starts at the ring frequency that the open-loop run measured, since the
    Newton step leaves the transistor ring a few hundred kHz off, which over ten cycles
    moves vctrl as much as the step does.
    """
    reference = measure.crossings(record_time, waves["ref"], vdd / 2, "rise")
    feedback = measure.crossings(record_time, waves["fb"], vdd / 2, "rise")
    enable = values["first_edge"] - values["enable_lead"]
    first_feedback = feedback[feedback > enable][0]
    _, samples = loop.vctrl_per_cycle(record_time, waves, vdd)
    sample_times = reference[:samples.size] + 0.5 / loop.REFERENCE_HZ
    _, error = model.step_agreement(start.parameters, start.band, start.vctrl, reference, enable,
                                    first_feedback, sample_times, samples, frequency_hz=frequency)
    return {"model_error_pct": error, "model_start_mhz": frequency / 1e6}


def whole_loop(corner, workdir, header, netlist, start, stop):
    """The whole transistor deck from a 1 ns step until it has settled."""
    edge, frequency = first_edge(corner, workdir / "open", header, netlist, start.band,
                                 start.vctrl, STEP_S)
    values = loop.closed_values(start.band, start.vctrl, edge, stop)
    record_time, waves, costs = run_loop(corner, workdir, "closed loop", header, netlist, values)
    result = loop.lock_figures(record_time, waves, corner.vdd)
    figures = {"first_edge_ns": edge * 1e9, **named("loop", costs)}
    figures.update(settled_figures(result, "transistor loop"))
    figures.update(power_mw=result["power_mw"], output_mhz=result["output_mhz"])
    figures.update(spacing_figures(result))
    figures.update(model_agreement(start, values, record_time, waves, corner.vdd, frequency))
    return figures


def split_loop(corner, workdir, header, netlist, start, stop):
    """Settling with behavioural oscillator and dividers, then ten cycles on transistors.

    The two runs start from the same simulated start and share nothing, so they run
    side by side.
    """
    runs = tasks.side_by_side({
        "settling": functools.partial(settling_run, corner, workdir / "settling", header, netlist,
                                      start, stop),
        "inlock": functools.partial(inlock_run, corner, workdir, header, netlist, start),
    })
    figures, check = runs["inlock"][0]
    print(f"note: power_mw, model_error_pct and the inlock_ figures come from the transistor "
          f"run in lock ({INLOCK_CYCLES} reference cycles from the 1 ns step)", file=sys.stderr)
    settling, lock = runs["settling"][0]
    figures.update(settling)
    print("note: lock_error_ps and the lock_ figures come from the settling run "
          "(behavioural oscillator and dividers)", file=sys.stderr)
    if not check["right"] and "lock_error_ps" in lock:
        lock["lock_unconfirmed_error_ps"] = lock.pop("lock_error_ps")
    figures.update(lock)
    return figures


def inlock_run(corner, workdir, header, netlist, start):
    """Transistors, started in lock with the 1 ns step: count, sign, power, model agreement."""
    edge, frequency = first_edge(corner, workdir / "open", header, netlist, start.band,
                                 start.vctrl, STEP_S)
    values = loop.closed_values(start.band, start.vctrl, edge,
                                edge + (INLOCK_CYCLES + 0.5) / loop.REFERENCE_HZ)
    record_time, waves, costs = run_loop(corner, workdir, "loop in lock", header, netlist, values)
    check = loop.inlock_figures(record_time, waves, corner.vdd, INLOCK_CYCLES)
    if not check["right"]:
        print("note: the transistor run in lock shows a wrong count or a correction of the "
              "wrong sign", file=sys.stderr)
    figures = {"inlock_first_edge_ns": edge * 1e9, **named("inlock", costs)}
    figures.update(named("inlock", {name: value for name, value in check.items()
                                    if name not in ("right", "power_mw")}))
    figures["power_mw"] = check["power_mw"]
    figures.update(model_agreement(start, values, record_time, waves, corner.vdd, frequency))
    return figures, check


def settling_run(corner, settling, header, netlist, start, stop):
    """Behavioural oscillator and dividers, from a 1 ns step, until settled."""
    cells = settling_netlist(settling, netlist)
    fit = {**settling_values(start), "max_step": SETTLING_MAX_STEP_S}
    # the behavioural divider drives its outputs from sources, so they take no .ic
    edge, _ = first_edge(corner, settling / "open", header, cells, start.band, start.vctrl,
                         STEP_S, fit, divider_state=False)
    values = {**loop.closed_values(start.band, start.vctrl, edge, stop), **fit}
    record_time, waves, costs = run_loop(corner, settling, "settling loop", header, cells, values,
                                         divider_state=False)
    result = loop.lock_figures(record_time, waves, corner.vdd, outputs=False)
    figures = named("settling", {"first_edge_ns": edge * 1e9, **costs})
    return figures, settled_figures(result, "settling run")


def settling_netlist(workdir, netlist):
    """Fitted behavioural cells ahead of the transistor cells.

    ngspice keeps the first definition of a subcircuit, so these replace the oscillator
    and dividers of the netlist included after them. The idle detector and comparator
    are replaced too, by their resting stand-ins: these keep the tap gates, the dummy
    divider loads and the comparator's preamplifier, so every node they share with the
    loop carries the same devices. The whole detector and comparator made this run 1.75
    times as costly a point (400 ns copies at tt).
    """
    workdir.mkdir(parents=True, exist_ok=True)
    parts = [(BEHAVIOURAL / f"{name}.spice").read_text() for name in SETTLING_CELLS]
    parts.append(f".include {Path(netlist).resolve()}")
    cells = workdir / "cells_settling.spice"
    cells.write_text("\n".join(parts) + "\n")
    return cells


def settling_values(start):
    """The behavioural oscillator on the local slope of the band's fitted curve."""
    parameters = start.parameters
    frequency, slope = parameters.frequency(start.band, start.vctrl)
    return {
        "osc_vctrl": start.vctrl,
        "osc_hz": frequency,
        "osc_kvco": slope,
        "vi_pole": parameters.vi_pole_mhz * 1e6,
        "vi_input": start.vi_input,
        "divider_delay": parameters.divider_delay_ps * 1e-12,
    }


def loop_main(corner, workdir, header, netlist, stop, whole):
    start = LoopStart(corner, workdir, header, netlist)
    figures = {"band": start.band, "vctrl_start_v": start.vctrl}
    run = whole_loop if whole else split_loop
    figures.update(run(corner, workdir, header, netlist, start, stop))
    return figures


def finite_figures(figures):
    return {name: value for name, value in figures.items() if math.isfinite(value)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gazquad block and loop benches.")
    parser.add_argument("mode", choices=["blocks", "loop"])
    parser.add_argument("--corner", help="outside signoff: tt, ss or ff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--stop", type=float, default=LOOP_STOP_S, help="loop run length in seconds")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor deck in place of the two runs")
    parser.add_argument("--behavioural", default="",
                        help="outside signoff: comma-separated blocks to run behavioural")
    parser.add_argument("--workdir", help="outside signoff: run folder")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        corner = spice.Corner.from_environment()
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = spice.Corner(args.corner or "tt", args.temp, args.vdd)
        workdir = Path(args.workdir or spice.ROOT / "build" / "bench" / f"{args.mode}-{corner.name}")
    workdir = workdir.resolve()
    behavioural = {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(spice.LEAF_CELLS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    if behavioural and args.mode == "loop":
        parser.error("the loop fits its own behavioural oscillator and dividers")

    try:
        header, netlist = netlists(workdir, corner, behavioural)
        if args.mode == "blocks":
            figures = blocks_main(corner, workdir, header, netlist)
        else:
            figures = loop_main(corner, workdir, header, netlist, args.stop, args.whole)
    except (spice.SimulationError, measure.MeasurementError, loopgain.LoopError,
            model.ModelError, KeyError, ValueError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in finite_figures(figures).items():
        emit(name, value)
    emit("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
