# ----------------------------------------------------------------------------
# loopgain.py     open-loop gain, crossover, phase margin and step
# ----------------------------------------------------------------------------
import math

import numpy as np

ALIASES = 2000


class LoopError(ValueError):
    pass


def _terms(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz, extra_load, vi_delay):
    values = (pump_a, kvco_hz_per_v, divide, r1, c1, c2)
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise LoopError(f"loop parameters must be positive: {values}")
    for name, value in (("vi_pole_hz", vi_pole_hz if vi_pole_hz else 1.0),
                        ("extra_load", extra_load), ("vi_delay", vi_delay)):
        if not math.isfinite(value) or value < 0:
            raise LoopError(f"{name} must be finite and not negative: {value}")
    shunt = c2 + extra_load
    zero = 1 / (2 * math.pi * r1 * c1)
    pole = 1 / (2 * math.pi * r1 * c1 * shunt / (c1 + shunt))
    return shunt, zero, pole


def open_loop(frequency_hz, pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz=None,
              extra_load=0.0, vi_delay=0.0):
    """G(j 2 pi f) = Icp/(2 pi) * Z * 2 pi Kvco / (s N), V-to-I pole and delay included."""
    shunt, _, _ = _terms(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz, extra_load,
                         vi_delay)
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + shunt) * (1 + s * r1 * c1 * shunt / (c1 + shunt)))
    gain = pump_a * impedance * kvco_hz_per_v / (s * divide) * np.exp(-s * vi_delay)
    if vi_pole_hz:
        gain = gain / (1 + s / (2 * math.pi * vi_pole_hz))
    return gain


def phase_deg(frequency_hz, pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz=None,
              extra_load=0.0, vi_delay=0.0):
    """Open-loop phase summed term by term, so it never wraps."""
    _, zero, pole = _terms(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz, extra_load,
                           vi_delay)
    frequency = np.asarray(frequency_hz, dtype=float)
    phase = -180 + np.degrees(np.arctan(frequency / zero) - np.arctan(frequency / pole))
    if vi_pole_hz:
        phase = phase - np.degrees(np.arctan(frequency / vi_pole_hz))
    return phase - 360 * frequency * vi_delay


def sampled_loop(frequency_hz, reference_hz, *args, **options):
    """Loop gain of the charge-pump loop sampled at the reference edges.

    The pump delivers one charge packet per reference edge, so the loop gain seen from
    edge to edge is the sum of the continuous gain over the reference's images.
    """
    images = np.arange(-ALIASES, ALIASES + 1) * reference_hz
    return np.sum(open_loop(frequency_hz + images, *args, **options))


def crossover(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz=None, extra_load=0.0,
              vi_delay=0.0, reference_hz=None):
    """Exact unity-gain frequency in Hz and the phase margin there in degrees.

    With reference_hz the loop is taken as sampled at the reference edges; the phase is the
    continuous phase term by term plus the small angle of the sampled gain against it.
    """
    args = (pump_a, kvco_hz_per_v, divide, r1, c1, c2)
    options = dict(vi_pole_hz=vi_pole_hz, extra_load=extra_load, vi_delay=vi_delay)
    if reference_hz is not None and (not math.isfinite(reference_hz) or reference_hz <= 0):
        raise LoopError(f"reference frequency {reference_hz}")

    def gain(frequency):
        if reference_hz:
            return sampled_loop(frequency, reference_hz, *args, **options)
        return complex(open_loop(frequency, *args, **options))

    high_limit = min(1e9, reference_hz / 2) if reference_hz else 1e9
    low, high = 1e3, high_limit
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise LoopError(f"no unity-gain crossing between 1 kHz and {high_limit:g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    phase = float(phase_deg(frequency, *args, **options))
    if reference_hz:
        phase += math.degrees(np.angle(gain(frequency) / complex(open_loop(frequency, *args,
                                                                           **options))))
    margin = 180.0 + phase
    if margin > 180:
        raise LoopError(f"phase margin {margin:.1f} deg is over 180 deg")
    return frequency, margin


def farthest_from(values, centre):
    """The value farthest from centre, for a figure bound on both sides."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise LoopError("no finite values")
    return max(values, key=lambda value: abs(value - centre))


# ----------------------------------------------------------------------------
# Closed-loop step
# ----------------------------------------------------------------------------
def integral_step(times, step_s, pump_a, kvco_hz_per_v, divide, r1, c1, c2, reference_hz,
                  vi_pole_hz=None):
    """C1 node change (V) of the continuous loop after the reference moves step_s early.

    With the pump's mean current Icp * f_ref * e, the C1 node is
    Icp f_ref step N (1 + s/wp) / (N Ct s^2 (1 + s tau2)(1 + s/wp) + Icp Kvco (1 + s R1 C1)),
    taken in closed form from its poles.
    """
    _terms(pump_a, kvco_hz_per_v, divide, r1, c1, c2, vi_pole_hz, 0.0, 0.0)
    total = c1 + c2
    tau2 = r1 * c1 * c2 / total
    polynomial = np.polynomial.Polynomial
    lag = polynomial([1.0, 1 / (2 * math.pi * vi_pole_hz)]) if vi_pole_hz else polynomial([1.0])
    numerator = pump_a * reference_hz * step_s * divide * lag
    denominator = (divide * total * polynomial([0, 0, 1]) * polynomial([1, tau2]) * lag
                   + pump_a * kvco_hz_per_v * polynomial([1, r1 * c1]))
    poles = denominator.roots()
    if np.any(poles.real >= 0):
        raise LoopError("the closed loop is unstable")
    derivative = denominator.deriv()
    times = np.asarray(times, dtype=float)
    response = np.zeros(times.shape, dtype=complex)
    for pole in poles:
        response += numerator(pole) / derivative(pole) * np.exp(pole * times)
    return response.real
