# ----------------------------------------------------------------------------
# measure.py      edge, phase, spacing and spur measurements
# ----------------------------------------------------------------------------
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    time, value = _waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_after(edges, start):
    edges = np.asarray(edges, dtype=float)
    return edges[edges >= start]


def frequency(time, value, level, start=0.0):
    """Mean frequency of the rising edges after start."""
    edges = edges_after(crossings(time, value, level, "rise"), start)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Phase error between reference and feedback
# ----------------------------------------------------------------------------
def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, feedback edge time minus reference edge time.

    Each reference edge is paired with the nearest feedback edge, so the result
    is positive when feedback lags.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to compare")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def lock_error(reference_edges, feedback_edges, cycles=20):
    """Largest |phase error| over the last cycles reference edges."""
    errors = phase_errors(reference_edges, feedback_edges)
    if errors.size < cycles:
        raise MeasurementError(f"only {errors.size} reference edges, {cycles} needed")
    tail = errors[-cycles:]
    return float(np.max(np.abs(tail))), tail


# ----------------------------------------------------------------------------
# Quadrature spacing
# ----------------------------------------------------------------------------
def spacings(i_edges, q_edges, ib_edges, qb_edges):
    """Rising-edge spacings I->Q, Q->IB, IB->QB, QB->I in degrees.

    Each is averaged over every whole output period found after the first I edge.
    """
    sequences = [np.asarray(edges, dtype=float) for edges in (i_edges, q_edges, ib_edges, qb_edges)]
    if any(edges.size < 3 for edges in sequences):
        raise MeasurementError("each phase needs at least three rising edges")
    i_edges = sequences[0]
    period = (i_edges[-1] - i_edges[0]) / (i_edges.size - 1)
    totals = np.zeros(4)
    counts = 0
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        times = [start]
        for edges in sequences[1:]:
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size != 1:
                break
            times.append(inside[0])
        else:
            times.append(stop)
            steps = np.diff(times)
            if np.all(steps > 0):
                totals += steps
                counts += 1
    if counts == 0:
        raise MeasurementError("no output period holds one edge of every phase in order")
    return totals / counts / period * 360.0


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, reference_hz, output_division=2):
    """First reference sideband at the output from a sinusoidal control ripple.

    Narrow-band FM: the oscillator deviation is Kvco times the ripple amplitude, the
    modulation index is that over the reference frequency, and each sideband is half
    the index. Division by the output divider lowers the index by the same factor.
    """
    if ripple_amplitude_v < 0 or kvco_hz_per_v <= 0 or reference_hz <= 0 or output_division <= 0:
        raise MeasurementError("spur inputs must be positive")
    if ripple_amplitude_v == 0:
        return -math.inf
    index = kvco_hz_per_v * ripple_amplitude_v / reference_hz / output_division
    return 20 * math.log10(index / 2)
