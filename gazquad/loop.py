# ----------------------------------------------------------------------------
# loop.py         closed-loop deck and its settled lock figures
# ----------------------------------------------------------------------------
import math

import numpy as np

from gazquad import measure, spice

BENCH = spice.ROOT / "benches" / "loop.spice"
TOP = spice.ROOT / "circuits" / "gazquad.spice"
RECORD = "loop.txt"
VECTORS = ["ref", "fb", "vctrl", "idd", "i", "q", "ib", "qb"]
DIVIDER_STATE = ".ic v(xdut.i_core)"

REFERENCE_HZ      = 50e6
ENABLE_LEAD_S     = 3e-9
OPEN_FIRST_EDGE_S = 1.0       # past any stop, so ref stays still
OPEN_REFERENCE_S  = 10e-9     # first source edge of an open-loop run

# settled lock
SETTLED_CYCLES    = 20
TREND_LIMIT_S     = 0.2e-12   # a reference cycle


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def parameter_header(values):
    """.param lines that follow the deck, so they override its defaults."""
    width = max(len(name) for name in values)
    lines = ["* ----------------------------------------------------------------------------",
             "* Parameters of this run",
             "* ----------------------------------------------------------------------------"]
    for name, value in values.items():
        text = f"{value:.6e}" if isinstance(value, float) else str(value)
        lines.append(f".param {name:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, values, bench=BENCH, divider_state=True):
    """The loop deck with this run's parameters.

    divider_state=False drops the .ic on the quadrature divider's outputs, for
    a netlist whose divider drives them from sources.
    """
    if not bench.is_file():
        raise spice.SimulationError(f"no loop deck {bench}")
    body = spice.bench_body(bench)
    if divider_state:
        if DIVIDER_STATE not in body:
            raise spice.SimulationError(f"{bench}: no '{DIVIDER_STATE}' line")
    else:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(DIVIDER_STATE))
    body += "\n" + parameter_header(values)
    return spice.assemble(title, header, netlist, body, includes=[TOP])


def open_values(band, vctrl_start, stop):
    """The reference runs from OPEN_REFERENCE_S, so its driver delay can be read, while
    loop_enable rises only past any stop."""
    return {"band": band, "vctrl_start": float(vctrl_start), "first_edge": OPEN_REFERENCE_S,
            "enable_lead": -OPEN_FIRST_EDGE_S, "stop": float(stop)}


def closed_values(band, vctrl_start, first_edge, stop):
    return {"band": band, "vctrl_start": float(vctrl_start),
            "first_edge": float(first_edge), "enable_lead": ENABLE_LEAD_S, "stop": float(stop)}


def read_record(path):
    table = np.array(spice.read_table(path))
    if table.ndim != 2 or table.shape[1] != 2 * len(VECTORS):
        raise spice.SimulationError(f"{path}: expected {len(VECTORS)} vectors")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: table[keep, 2 * k + 1] for k, name in enumerate(VECTORS)}


def reference_driver_delay(time, reference, vdd, first_edge, period=1 / REFERENCE_HZ):
    """Median delay from each falling edge of the reference source to ref rising at vdd/2.

    It holds the source's own half edge and the kit inverter into the PFD.
    """
    edges = measure.crossings(time, reference, vdd / 2, "rise")
    if edges.size == 0:
        raise measure.MeasurementError("the reference gave no rising edge")
    delays = edges - (first_edge + period * np.round((edges - first_edge) / period))
    delay = float(np.median(delays))
    if not 0 < delay < 1e-9:
        raise measure.MeasurementError(f"reference driver delay of {delay * 1e12:.0f} ps")
    return delay


def first_reference_edge(time, feedback, vdd, lead_s=1e-9, driver_s=40e-12, tolerance=0.02):
    """Source edge that puts ref lead_s ahead of the first steady feedback edge.

    The divider's first periods after start-up are short, so the edge taken is the first
    one whose preceding period is within tolerance of the last period seen. driver_s is
    the delay from the source edge to ref (reference_driver_delay), so the error at the
    PFD starts at lead_s.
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


def free_running_hz(time, feedback, vdd, divide=20, tolerance=0.02):
    """Ring frequency from the steady feedback periods of an open-loop run.

    The periods taken are those after the last one that differs from the final period
    by more than tolerance, so the short periods after start-up are left out.
    """
    edges = measure.crossings(time, feedback, vdd / 2, "rise")
    if edges.size < 3:
        raise measure.MeasurementError(f"the open loop gave {edges.size} feedback edges, 3 needed")
    periods = np.diff(edges)
    unsteady = np.nonzero(np.abs(periods - periods[-1]) > tolerance * periods[-1])[0]
    steady = periods[unsteady[-1] + 1:] if unsteady.size else periods
    if steady.size < 2:
        raise measure.MeasurementError("fewer than two steady feedback periods")
    return divide / float(np.mean(steady))


# ----------------------------------------------------------------------------
# Load on vctrl
# ----------------------------------------------------------------------------
LOAD_RECORD = "load.txt"
LOAD_PROBE = """
* ----------------------------------------------------------------------------
* Admittance of vctrl
* ----------------------------------------------------------------------------
* 1 kH holds vctrl at exactly its start for the operating point and is open
* from 1 MHz up (6 GOhm). A 1 GOhm hold let the leakage on vctrl at 125 C move
* it off its start at ss (0.22 V with the filter and vco_bias alone), the
* operating point needed its transient fallback and the V-to-I input read as
* a plain 0.33 pF.
* loop_enable stays low, so the pump's switches on vctrl are off as between
* pulses in lock. With the phase detector enabled its latches took an
* arbitrary state in the operating point, and without the nodeset gmin
* stepping overflowed the band filter's xhigh-poly resistor in vco_bias.
iprobe  0      vctrl  dc 0 ac 1
lhold   vctrl  held   1k
vhold   held   0      {vctrl_start}
.nodeset v(vctrl)={vctrl_start} v(xdut.xfilter.integral)={vctrl_start}

* The quadrature divider has several DC states, and .ic does not reach an
* AC analysis's operating point. 1 kH holds put its outputs in the state that
* ck gives there (high, with the ring at its DC point), as .ic does for the
* transient, and leave them free from 1 MHz up. Each hold's current must stay
* at leakage, so the state held is one of the divider's own.
* The high holds have their own source: tied to vdd itself, the operating
* point at tt failed gmin and source stepping.
lhold_i   xdut.i_core   0     1k
lhold_ib  xdut.ib_core  high  1k
lhold_q   xdut.q_core   high  1k
lhold_qb  xdut.qb_core  0     1k
vhigh     high          0     {vdd}

* In that state four stack nodes sit between two devices that are off, and
* leakage alone sets them. With the 12 um sample PMOS the divider's schematic
* at tt failed gmin and source stepping without a first guess for them.
.nodeset v(xdut.xquad.q_sample_p)={vdd} v(xdut.xquad.qb_sample_n)=0
.nodeset v(xdut.xquad.i_hold_p)={vdd} v(xdut.xquad.ib_hold_n)=0

.control
op
let hold_i = i(lhold_i)
let hold_ib = i(lhold_ib)
let hold_q = i(lhold_q)
let hold_qb = i(lhold_qb)
print hold_i hold_ib hold_q hold_qb
ac dec 20 1meg 300meg
let admittance = 1/v(vctrl)
wrdata load.txt real(admittance) imag(admittance)
.endc
"""
HOLDS = ("hold_i", "hold_ib", "hold_q", "hold_qb")
HOLD_LIMIT_A = 1e-6


def load_deck(title, header, netlist, band, vctrl_start, bench=BENCH):
    """The open-loop deck at its start, with an AC probe on vctrl."""
    if not bench.is_file():
        raise spice.SimulationError(f"no loop deck {bench}")
    body = spice.bench_body(bench)
    marker = "* Start state"
    if marker not in body:
        raise spice.SimulationError(f"{bench}: no '{marker}' section")
    values = {"band": band, "vctrl_start": float(vctrl_start), "first_edge": OPEN_FIRST_EDGE_S}
    body = body[:body.index(marker)] + LOAD_PROBE + parameter_header(values)
    return spice.assemble(title, header, netlist, body, includes=[TOP])


def hold_currents(output):
    """Operating-point currents of the divider's output holds, each checked against leakage."""
    values = spice.parse_figures(output)
    currents = {}
    for name in HOLDS:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise spice.SimulationError(f"the load run printed no current for {name}")
        if abs(value) > HOLD_LIMIT_A:
            raise spice.SimulationError(
                f"l{name} carries {value:.3g} A in the operating point, so the divider "
                f"state held is not one of its own")
        currents[name] = value
    return currents


def read_admittance(path):
    """Frequencies (Hz) and complex admittance from the load run's record."""
    table = np.array(spice.read_table(path))
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 2:
        raise spice.SimulationError(f"{path}: expected the real and imaginary admittance")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise spice.SimulationError(f"{path}: garbled admittance record")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


# ----------------------------------------------------------------------------
# Settled lock
# ----------------------------------------------------------------------------
def cycle_windows(reference_edges, end, begin=-np.inf):
    """Each reference edge owns the time from the midpoint before it to the midpoint after.

    Only windows inside begin to end are returned, so no cycle is cut.
    """
    reference = np.asarray(reference_edges, dtype=float)
    if reference.ndim != 1 or reference.size < 2 or not np.all(np.isfinite(reference)):
        raise measure.MeasurementError("at least two finite reference edges are needed")
    if np.any(np.diff(reference) <= 0):
        raise measure.MeasurementError("reference edges must increase")
    middles = (reference[:-1] + reference[1:]) / 2
    lower = np.concatenate(([2 * reference[0] - middles[0]], middles))
    upper = np.concatenate((middles, [2 * reference[-1] - middles[-1]]))
    keep = (lower >= begin) & (upper <= end)
    return reference[keep], lower[keep], upper[keep]


def cycle_errors(reference_edges, feedback_edges, end, begin=-np.inf):
    """Reference edges of the whole cycles, feedback edges in each, and each cycle's error.

    The error of a cycle is its own feedback edge minus its reference edge (positive when
    feedback lags). A cycle with no feedback edge or with two is a slip and has no error,
    so a slip is counted rather than hidden by pairing with the nearest edge.
    """
    feedback = np.asarray(feedback_edges, dtype=float)
    if feedback.ndim != 1 or not np.all(np.isfinite(feedback)):
        raise measure.MeasurementError("feedback edges must be finite")
    if np.any(np.diff(feedback) <= 0):
        raise measure.MeasurementError("feedback edges must increase")
    reference, lower, upper = cycle_windows(reference_edges, end, begin)
    first = np.searchsorted(feedback, lower, side="left")
    counts = np.searchsorted(feedback, upper, side="left") - first
    single = counts == 1
    errors = np.full(reference.size, np.nan)
    errors[single] = feedback[first[single]] - reference[single]
    return reference, counts, errors, lower, upper


def settled_lock(reference_edges, feedback_edges, end, cycles=SETTLED_CYCLES,
                 trend_limit=TREND_LIMIT_S):
    """Error, trend and edge count over the last cycles whole reference cycles."""
    reference, counts, errors, lower, _ = cycle_errors(reference_edges, feedback_edges, end)
    if reference.size < cycles:
        raise measure.MeasurementError(f"only {reference.size} whole reference cycles, {cycles} needed")
    counts, errors, lower = counts[-cycles:], errors[-cycles:], lower[-cycles:]

    slips = int(np.count_nonzero(counts != 1))
    if slips == 0:
        trend = float(np.polyfit(np.arange(cycles), errors, 1)[0])
        worst = float(np.max(np.abs(errors)))
    else:
        trend, worst = float("nan"), float("nan")
    return {
        "errors": errors,
        "error": worst,
        "mean": float(np.nanmean(errors)) if slips < cycles else float("nan"),
        "trend": trend,
        "edges_min": int(counts.min()),
        "edges_max": int(counts.max()),
        "slips": slips,
        "settled": slips == 0 and abs(trend) < trend_limit,
        "start": float(lower[0]),
    }


def lock_figures(time, waves, vdd, cycles=SETTLED_CYCLES, outputs=True):
    """Settled lock, power and output figures over the last cycles reference cycles.

    outputs False leaves out the output frequency and spacings, for a run whose dividers
    do not make quadrature.
    """
    level = vdd / 2
    reference = measure.crossings(time, waves["ref"], level, "rise")
    feedback = measure.crossings(time, waves["fb"], level, "rise")
    lock = settled_lock(reference, feedback, time[-1], cycles)

    window = time >= lock["start"]
    current = np.trapezoid(waves["idd"][window], time[window]) / (time[window][-1] - time[window][0])
    power = -current * vdd
    if power <= 0:
        raise measure.MeasurementError("supply delivers no power")
    figures = {
        "lock_error_ps": lock["error"] * 1e12,
        "mean_error_ps": lock["mean"] * 1e12,
        "lock_trend_ps_per_cycle": lock["trend"] * 1e12,
        "feedback_edges_per_cycle_min": lock["edges_min"],
        "feedback_edges_per_cycle_max": lock["edges_max"],
        "slips": lock["slips"],
        "settled": lock["settled"],
        "power_mw": power * 1e3,
    }
    if outputs:
        edges = [measure.edges_after(measure.crossings(time, waves[name], level, "rise"),
                                     lock["start"]) for name in ("i", "q", "ib", "qb")]
        figures["output_mhz"] = 1e-6 / np.mean(np.diff(edges[0]))
        figures["spacings_deg"] = measure.spacings(*edges)
    return figures


# ----------------------------------------------------------------------------
# Control voltage once a reference cycle
# ----------------------------------------------------------------------------
def vctrl_per_cycle(time, waves, vdd, phase=0.5):
    """vctrl at a fixed phase of every reference cycle, with the cycle's reference edge.

    The default samples half a period after each reference edge, away from pump pulses.
    """
    reference = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    if reference.size < 2:
        raise measure.MeasurementError("fewer than two reference edges")
    samples = reference + phase / REFERENCE_HZ
    keep = samples <= time[-1]
    return reference[keep], np.interp(samples[keep], time, waves["vctrl"])


# ----------------------------------------------------------------------------
# Short run started in lock
# ----------------------------------------------------------------------------
CORRECTION_FRACTION = 0.1     # of the first error


def first_correction(errors, fraction=CORRECTION_FRACTION):
    """Cycle and size of the first change of the error past fraction of the first error.

    The V-to-I lag can hold the first correction back by a cycle, so the change is
    taken where it first becomes clear and not at the second cycle. Returns
    (None, nan) when the error never moves that far.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not math.isfinite(errors[0]) or errors[0] == 0:
        raise measure.MeasurementError("a first error and at least one more cycle are needed")
    changes = errors[1:] - errors[0]
    moved = np.nonzero(np.abs(changes) >= fraction * abs(errors[0]))[0]
    if moved.size == 0:
        return None, float("nan")
    return int(moved[0]) + 1, float(changes[moved[0]])


def correction_right(errors, vctrl_first_step, fraction=CORRECTION_FRACTION):
    """True when the first pump pulse moves vctrl with the sign of the first error and
    the first correction moves the error toward zero without passing beyond it."""
    index, change = first_correction(errors, fraction)
    if index is None or not math.isfinite(vctrl_first_step):
        return False
    return bool(np.sign(vctrl_first_step) == np.sign(errors[0])
                and change * np.sign(errors[0]) < 0
                and abs(errors[index]) < abs(errors[0]))


def inlock_figures(time, waves, vdd, cycles, divide=20):
    """Edge counts and the direction of the correction over a short run started in lock.

    Every whole reference cycle must hold one feedback edge, every feedback period
    divide / 2 rising edges of I, and the correction must have the right sign
    (correction_right). I is counted between feedback edges, not in reference cycles,
    since a 1 ns step moves I by half its period against the reference. The loop may
    overshoot within the run, so neither the last error nor the net change of vctrl
    decides.
    """
    time = np.asarray(time, dtype=float)
    for name in ("ref", "fb", "vctrl", "idd", "i"):
        values = np.asarray(waves[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} is not a finite record on the time axis")
    level = vdd / 2
    reference = measure.crossings(time, waves["ref"], level, "rise")
    feedback = measure.crossings(time, waves["fb"], level, "rise")
    reference, feedback_counts, errors, lower, upper = cycle_errors(reference, feedback, time[-1],
                                                                    time[0])
    if reference.size < cycles:
        raise measure.MeasurementError(f"only {reference.size} whole reference cycles, {cycles} needed")
    reference, feedback_counts, errors = reference[:cycles], feedback_counts[:cycles], errors[:cycles]
    lower, upper = lower[:cycles], upper[:cycles]
    output = measure.crossings(time, waves["i"], level, "rise")
    inside = feedback[(feedback >= lower[0]) & (feedback < upper[-1])]
    if inside.size < 2:
        raise measure.MeasurementError("fewer than two feedback edges to count I between")
    output_counts = np.diff(np.searchsorted(output, inside))

    start, first, end = np.interp([reference[0], upper[0], upper[-1]], time, waves["vctrl"])
    counted = bool(np.all(feedback_counts == 1) and np.all(output_counts == divide // 2))
    index, change = (first_correction(errors) if counted and math.isfinite(errors[0])
                     else (None, float("nan")))
    right = counted and correction_right(errors, first - start)

    window = time >= reference[1]
    current = np.trapezoid(waves["idd"][window], time[window]) / (time[window][-1] - time[window][0])
    power = -current * vdd
    if power <= 0:
        raise measure.MeasurementError("supply delivers no power")
    return {
        "feedback_edges_per_cycle_min": int(feedback_counts.min()),
        "feedback_edges_per_cycle_max": int(feedback_counts.max()),
        "output_edges_per_feedback_min": int(output_counts.min()),
        "output_edges_per_feedback_max": int(output_counts.max()),
        "error_first_ps": errors[0] * 1e12,
        "error_last_ps": errors[-1] * 1e12,
        "correction_cycle": float("nan") if index is None else index,
        "correction_ps": change * 1e12,
        "vctrl_first_step_mv": (first - start) * 1e3,
        "vctrl_change_mv": (end - start) * 1e3,
        "correction_right": int(right),
        "right": right,
        "power_mw": power * 1e3,
    }
