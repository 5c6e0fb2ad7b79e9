# ----------------------------------------------------------------------------
# detector.py     spacing detector testbench figures from its parts
# ----------------------------------------------------------------------------
import math

import numpy as np

from gazquad import spice

AVERAGE = "average.txt"

# readings printed by each part of benches/blocks/spacing_detector.spice
READINGS = {
    "xor":       ("supply", "xor_a", "xor_r", "dac_step_mv", "dac_settle_ns",
                  "dac_settle_step_ns", "dac_settle_full_ns"),
    "xor_late":  ("xor_b", "xor_b_r"),
    "i_spacing": ("zero_c", "i_c", "i_r"),
    "q_spacing": ("q_d", "q_r"),
    "ck_duty":   ("ck_e",),
    "ripple":    ("ripple_mv",),
    "idle":      ("dac_idle_ua",),
}

# Source steps in the parts' own time (s): part, final reading, window.
# Each window opens at the step and closes where the reading is taken.
SETTLING = {
    "settle_start_ns":   ("xor_late",  "xor_b", 1e-9,  90e-9),
    "settle_source_ns":  ("i_spacing", "i_c",   90e-9, 180e-9),
    "settle_reverse_ns": ("xor",       "xor_r", 90e-9, 180e-9),
}
SETTLE_FRACTION = 0.1      # of the gain for one degree


def read_average(path):
    """Time and averaged difference that a part wrote, repeated time points dropped."""
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise spice.SimulationError(f"{path}: time and one vector expected")
    time, value = rows[:, 0], rows[:, 1]
    if np.any(np.diff(time) < 0):
        raise spice.SimulationError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], value[keep]


def last_crossing(time, value, level, start, stop):
    """Last time inside [start, stop] at which value crosses level, interpolated.

    Points are taken as ngspice's 'meas when ... cross=last from= to=' takes them.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside] - level
    crossed = np.nonzero(((value[:-1] < 0) & (value[1:] >= 0))
                         | ((value[:-1] > 0) & (value[1:] <= 0)))[0]
    if crossed.size == 0:
        raise spice.SimulationError(f"no crossing of {level:g} from {start:g} to {stop:g} s")
    index = crossed[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def settling_time(time, value, final, tolerance, start, stop):
    """Time after start until value stays within tolerance of final, up to stop."""
    return last_crossing(time, np.abs(np.asarray(value) - final), tolerance, start, stop) - start


def figures(readings, averages):
    """Every figure of the testbench from the parts' readings and written averages.

    readings maps part -> printed name -> value, averages maps part -> (time, value).
    """
    for part, names in READINGS.items():
        missing = [name for name in names if name not in readings.get(part, {})]
        if missing:
            raise spice.SimulationError(f"spacing_detector part {part}: no {' '.join(missing)}")
    xor, late = readings["xor"], readings["xor_late"]
    source, q_spacing = readings["i_spacing"], readings["q_spacing"]

    gain = (late["xor_b"] - xor["xor_a"]) / 2
    if not gain > 0:
        raise spice.SimulationError(f"spacing_detector gain {gain:g} V a degree is not positive")
    zero = source["zero_c"]
    formula = 2 * xor["supply"] / 360

    result = {
        "zero_offset_mv": 1e3 * zero,
        "dac_step_mv": xor["dac_step_mv"],
        "dac_step_deg": xor["dac_step_mv"] / (1e3 * gain),
        "gain_mv_per_deg": 1e3 * gain,
        "gain_ratio": gain / formula,
        "dac_settle_ns": xor["dac_settle_ns"],
        "ripple_mv": readings["ripple"]["ripple_mv"],
        "ripple_deg": 0.5 * readings["ripple"]["ripple_mv"] / (1e3 * gain),
        "i_spacing_deg": (source["i_c"] - zero) / gain,
        "q_spacing_deg": (q_spacing["q_d"] - zero) / gain,
        "xor_deg": (xor["xor_a"] - zero) / gain,
        "ck_duty_deg": (readings["ck_duty"]["ck_e"] - zero) / gain,
        "i_spacing_reverse_deg": (source["i_r"] - zero) / gain,
        "q_spacing_reverse_deg": (q_spacing["q_r"] - zero) / gain,
        "xor_reverse_deg": (xor["xor_r"] - zero) / gain,
        "i_spacing_chopped_deg": 0.5 * (source["i_c"] - source["i_r"]) / gain,
        "q_spacing_chopped_deg": 0.5 * (q_spacing["q_d"] - q_spacing["q_r"]) / gain,
        "xor_chopped_deg": 0.5 * (xor["xor_a"] - xor["xor_r"]) / gain,
        "dac_settle_step_ns": xor["dac_settle_step_ns"],
        "dac_settle_full_ns": xor["dac_settle_full_ns"],
        "dac_idle_ua": readings["idle"]["dac_idle_ua"],
        "reverse_gain_ratio": (late["xor_b_r"] - xor["xor_r"]) / (2 * gain),
    }

    # source settling, each to a tenth of a degree's reading
    for name, (part, final, start, stop) in SETTLING.items():
        if part not in averages:
            raise spice.SimulationError(f"spacing_detector part {part}: no written average")
        time, value = averages[part]
        result[name] = 1e9 * settling_time(time, value, readings[part][final],
                                           SETTLE_FRACTION * gain, start, stop)
    result["settle_ns"] = max(result[name] for name in SETTLING)

    for name, value in result.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"spacing_detector figure {name} is {value}")
    return result


def part_figures(outputs):
    """Figures from part -> (ngspice output, part folder).

    An average older than its part's deck is left over from an earlier run and
    fails, so a part that stopped writing it is never read from stale data.
    """
    readings = {part: spice.checked_figures(output, READINGS.get(part, ()),
                                            f"spacing_detector {part}")
                for part, (output, _) in outputs.items()}
    averages = {}
    for part in {part for part, *_ in SETTLING.values()} & set(outputs):
        folder = outputs[part][1]
        path, deck = folder / AVERAGE, folder / "spacing_detector.spice"
        if not path.is_file() or (deck.is_file() and path.stat().st_mtime < deck.stat().st_mtime):
            raise spice.SimulationError(f"spacing_detector part {part}: no {AVERAGE} of this run")
        averages[part] = read_average(path)
    return figures(readings, averages)
