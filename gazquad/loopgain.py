# ----------------------------------------------------------------------------
# loopgain.py     open-loop gain, crossover and phase margin
# ----------------------------------------------------------------------------
import math

import numpy as np


class LoopError(ValueError):
    pass


def open_loop(frequency_hz, pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz=None):
    """G(j 2 pi f) = Icp/(2 pi) * Z * 2 pi Kvco / (s N), with an optional V-to-I pole."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = pump_a * impedance * kvco_hz_per_v / (s * divide)
    if vi_pole_hz:
        gain = gain / (1 + s / (2 * math.pi * vi_pole_hz))
    return gain


def crossover(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz=None):
    """Exact unity-gain frequency in Hz and the phase margin there in degrees."""
    values = (pump_a, kvco_hz_per_v, divide, r1, c1, c2)
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise LoopError(f"loop parameters must be positive: {values}")
    low, high = 1e3, 1e9
    if abs(open_loop(low, *values, vi_pole_hz)) < 1 or abs(open_loop(high, *values, vi_pole_hz)) > 1:
        raise LoopError("no unity-gain crossing between 1 kHz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, *values, vi_pole_hz)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    phase = math.degrees(np.angle(open_loop(frequency, *values, vi_pole_hz)))
    return frequency, 180.0 + phase


def farthest_from(values, centre):
    """The value farthest from centre, for a figure bound on both sides."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise LoopError("no finite values")
    return max(values, key=lambda value: abs(value - centre))
