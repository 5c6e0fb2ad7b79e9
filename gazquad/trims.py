# ----------------------------------------------------------------------------
# trims.py        edge spacings at trim codes 0, mid and full scale
# ----------------------------------------------------------------------------
import re

import numpy as np

from gazquad import measure, spice

DECK = spice.ROOT / "benches" / "trims.spice"
RECORD = "trims.txt"
SETTLE_S = 6e-9
SETTINGS = ("duty0", "mid", "duty31", "skew0", "skew31")
PHASES = ("i", "q", "ib", "qb")


def deck_body(path=DECK):
    """The trim-code bench without its title line; the corner header sets vdd."""
    return spice.bench_body(path)


def recorded_vectors(text):
    """Vectors of the deck's wrdata line, in their column order."""
    lines = [line for line in text.splitlines() if line.strip().lower().startswith("wrdata")]
    if len(lines) != 1:
        raise spice.SimulationError("the trim deck needs exactly one wrdata line")
    fields = lines[0].split()
    if fields[1] != RECORD:
        raise spice.SimulationError(f"the trim deck writes {fields[1]}, not {RECORD}")
    return [re.sub(r"^v\((.*)\)$", r"\1", field.lower()) for field in fields[2:]]


def expected_vectors():
    return [f"{setting}_{phase}" for setting in SETTINGS for phase in PHASES]


def spacing_figures(path, vdd):
    table = np.array(spice.read_table(path))
    if table.ndim != 2 or table.shape[1] != 2 * len(PHASES) * len(SETTINGS):
        raise spice.SimulationError(f"{path}: expected {len(PHASES) * len(SETTINGS)} vectors")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    figures = {}
    for index, name in enumerate(SETTINGS):
        edges = []
        for phase in range(len(PHASES)):
            wave = table[keep, 2 * (len(PHASES) * index + phase) + 1]
            edges.append(measure.edges_after(measure.crossings(time, wave, vdd / 2, "rise"), SETTLE_S))
        for label, value in zip(("iq", "qib", "ibqb", "qbi"), measure.spacings(*edges)):
            figures[f"spacing_{name}_{label}_deg"] = float(value)
    return figures
