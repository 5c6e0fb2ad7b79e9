# ----------------------------------------------------------------------------
# model.py        edge-by-edge loop model and spacing detector
# ----------------------------------------------------------------------------
import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from gazquad import loop as deck, measure, osc, spice

REFERENCE_HZ = 50e6
DIVIDES = (16, 18, 20)
BANDS = 16
CODES = 32
MAX_STEP_S = 2e-9
SPACING_SETTINGS = ("mid", "duty0", "duty31", "skew0", "skew31")
SPACING_LABELS = ("iq", "qib", "ibqb", "qbi")

# The comparator's offset bound in the architecture (sigma 1.5 mV) stands for
# the part of the shared path's offset that differs from sample to sample.
OFFSET_SIGMA_MV = 1.5

# early and late sample the pump pulses about 2 ns after ref and fb
FLAG_DELAY_NS = 2.0

# Wire on vctrl at the top level (cw_vctrl, 100 um across the filter)
VCTRL_WIRE_F = 20e-15

# Points either side of a lock point for the local oscillator gain
LOCAL_SPAN_V = 0.04

DETECTOR_FIELDS = ("detector_gain_mv_per_deg", "dac_step_mv", "zero_offset_mv",
                   "offset_sigma_mv", "spacing_deg", "ck_duty_pct")


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Parameters:
    corner: str
    vdd: float
    pump_ua: list                   # up and down mean, by ratio code
    mismatch_pct: float             # up minus down, effective at the lock point
    overlap_ps: float
    r1_kohm: float
    c1_pf: float
    c2_pf: float
    extra_load_pf: float            # V-to-I input and wire on vctrl
    preset_kohm: float
    bands: list                     # per band, [vctrl, MHz] knots in rising vctrl
    vi_pole_mhz: float
    vi_delay_ps: float
    divider_delay_ps: float
    flag_delay_ns: float
    detector_gain_mv_per_deg: float
    dac_step_mv: float
    zero_offset_mv: float
    offset_sigma_mv: float
    spacing_deg: dict               # trims deck setting -> I->Q, Q->IB, IB->QB, QB->I
    ck_duty_pct: list               # duty code 0, 16 and 31
    reference_hz: float = REFERENCE_HZ
    lagging_load_pf: float = 0.0    # vctrl load that appears above the V-to-I corner
    load_lag_ns: float = 1.0        # its lag
    up_node_pf: float = 0.0         # pump source node, on vctrl while up is on
    down_node_pf: float = 0.0       # pump sink node, on vctrl while dn is on

    def __post_init__(self):
        detector = [getattr(self, name) is None for name in DETECTOR_FIELDS]
        if any(detector) and not all(detector):
            raise ModelError("the detector figures are given all together or not at all")
        self.has_detector = not any(detector)
        numbers = ["vdd", "mismatch_pct", "overlap_ps", "r1_kohm", "c1_pf", "c2_pf",
                   "extra_load_pf", "preset_kohm", "vi_pole_mhz", "vi_delay_ps",
                   "divider_delay_ps", "flag_delay_ns", "reference_hz", "lagging_load_pf",
                   "load_lag_ns", "up_node_pf", "down_node_pf"]
        if self.has_detector:
            numbers += ["detector_gain_mv_per_deg", "dac_step_mv", "zero_offset_mv",
                        "offset_sigma_mv"]
        for name in numbers:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
            setattr(self, name, float(value))
        for name in ("vdd", "overlap_ps", "r1_kohm", "c1_pf", "c2_pf", "preset_kohm",
                     "vi_pole_mhz", "flag_delay_ns", "reference_hz", "load_lag_ns"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("extra_load_pf", "vi_delay_ps", "divider_delay_ps", "lagging_load_pf",
                     "up_node_pf", "down_node_pf"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        if abs(self.mismatch_pct) >= 50:
            raise ModelError(f"mismatch of {self.mismatch_pct} % is not a pump")
        self.pump_ua = _numbers(self.pump_ua, "pump_ua", len(DIVIDES), positive=True)
        if not isinstance(self.bands, list) or len(self.bands) != BANDS:
            raise ModelError(f"bands must hold {BANDS} curves")
        curves = []
        for band, knots in enumerate(self.bands):
            if not isinstance(knots, list) or len(knots) < 2:
                raise ModelError(f"band {band}: at least two knots")
            pairs = [_numbers(knot, f"band {band} knot", 2) for knot in knots]
            voltages = [pair[0] for pair in pairs]
            if any(high <= low for low, high in zip(voltages, voltages[1:])):
                raise ModelError(f"band {band}: knots must rise in vctrl")
            if any(pair[1] <= 0 for pair in pairs):
                raise ModelError(f"band {band}: frequencies must be positive")
            curves.append(pairs)
        self.bands = curves
        if not self.has_detector:
            return
        if self.detector_gain_mv_per_deg <= 0 or self.offset_sigma_mv < 0:
            raise ModelError("detector gain must be positive and its offset spread not negative")
        if self.dac_step_mv == 0:
            raise ModelError("dac_step_mv must not be zero")
        self.ck_duty_pct = _numbers(self.ck_duty_pct, "ck_duty_pct", 3, positive=True)
        if not isinstance(self.spacing_deg, dict) or set(self.spacing_deg) != set(SPACING_SETTINGS):
            raise ModelError(f"spacing_deg must hold exactly {SPACING_SETTINGS}")
        self.spacing_deg = {name: _numbers(self.spacing_deg[name], f"spacing {name}", 4, positive=True)
                            for name in SPACING_SETTINGS}

    # ------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------
    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    def loop_only(self):
        return dataclasses.replace(self, **{name: None for name in DETECTOR_FIELDS})

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not an object")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING}
        unknown = set(data) - names
        missing = required - set(data)
        if unknown or missing:
            raise ModelError(f"{path}: unknown {sorted(unknown)}, missing {sorted(missing)}")
        return cls(**data)

    # ------------------------------------------------------------------
    # Fits
    # ------------------------------------------------------------------
    @classmethod
    def from_figures(cls, figures, corner, vdd, bands, vi_pole_mhz, vi_delay_ps, extra_load_pf):
        """One corner's parameters from the figures that the blocks bench printed.

        bands holds the [vctrl, MHz] knots of every band from the oscillator table of the
        same run, with the points simulated about each lock point added.
        """
        overlap = figures["pfd_overlap_ps"]
        offset = figures["pump_lock_static_offset_ps"]
        c1 = figures["loop_filter_c1_pf"]
        settle = figures["loop_filter_preset_settle_us"]

        # Effective mismatch from the static offset: with fb late by the offset, the up
        # pulse (offset + overlap) and the down pulse (overlap) carry equal charge. It
        # includes the pump's charge injection, which the DC mismatch figure misses.
        mismatch = -200 * offset / (2 * overlap + offset)

        # preset from 0 V into 10 mV of vdd/2 through one resistance
        preset = settle * 1e-6 / (c1 * 1e-12 * math.log(vdd / 2 / 0.01)) / 1e3

        detector = dict.fromkeys(DETECTOR_FIELDS)
        if "spacing_detector_gain_mv_per_deg" in figures:
            detector = dict(
                detector_gain_mv_per_deg=figures["spacing_detector_gain_mv_per_deg"],
                dac_step_mv=figures["spacing_detector_dac_step_mv"],
                zero_offset_mv=figures["spacing_detector_zero_offset_mv"],
                offset_sigma_mv=OFFSET_SIGMA_MV,
                spacing_deg={name: [figures[f"spacing_{name}_{label}_deg"] for label in SPACING_LABELS]
                             for name in SPACING_SETTINGS},
                ck_duty_pct=[figures[f"duty_trim_duty_code{code}_pct"] for code in (0, 16, 31)])
        return cls(
            corner=corner, vdd=vdd,
            pump_ua=[figures[f"charge_pump_icp_r{ratio}_ua"] for ratio in range(3)],
            mismatch_pct=mismatch, overlap_ps=overlap,
            r1_kohm=figures["loop_filter_r1_kohm"], c1_pf=c1, c2_pf=figures["loop_filter_c2_pf"],
            extra_load_pf=extra_load_pf, preset_kohm=preset, bands=bands,
            vi_pole_mhz=vi_pole_mhz, vi_delay_ps=vi_delay_ps,
            divider_delay_ps=figures["feedback_divider_delay_ps"], flag_delay_ns=FLAG_DELAY_NS,
            up_node_pf=figures["charge_pump_node_up_pf"],
            down_node_pf=figures["charge_pump_node_dn_pf"], **detector)

    @classmethod
    def nominal(cls, corner="tt"):
        figures = recorded_figures()
        if corner not in figures:
            raise ModelError(f"no recorded figures for corner {corner!r}")
        return cls(**figures[corner])

    # ------------------------------------------------------------------
    # Derived values
    # ------------------------------------------------------------------
    def pump_a(self, ratio):
        return self.pump_ua[ratio] * 1e-6

    def frequency(self, band, vctrl):
        """Ring frequency (Hz) and its slope (Hz/V) on the band's piecewise-linear curve."""
        knots = self.bands[band]
        index = 0
        while index < len(knots) - 2 and vctrl > knots[index + 1][0]:
            index += 1
        (v0, f0), (v1, f1) = knots[index], knots[index + 1]
        slope = (f1 - f0) / (v1 - v0) * 1e6
        return f0 * 1e6 + slope * (vctrl - v0), slope


def _numbers(values, name, count, positive=False):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ModelError(f"{name} must hold {count} numbers")
    result = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name}: {value!r} is not a finite number")
        if positive and value <= 0:
            raise ModelError(f"{name}: {value!r} must be positive")
        result.append(float(value))
    return result


# ----------------------------------------------------------------------------
# Exact integration
# ----------------------------------------------------------------------------
def expm(matrix):
    """Matrix exponential by scaling and squaring of the Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Loop:
    """PFD, pump, filter, V-to-I, ring and dividers, advanced from edge to edge.

    State: C1 node, vctrl, the V-to-I pole, its delay (first-order Pade), the ring
    phase in cycles and the node that the lagging load follows. Between events the pump
    current is constant and the system is linear, so each interval is one matrix
    exponential. The ring's curve is linearised at the start of every step of at most
    MAX_STEP_S.
    """

    def __init__(self, parameters, ratio=2, band=8, vctrl=None, time=0.0):
        self.parameters = parameters
        self.ratio = _check_code(ratio, 3, "ratio")
        self.band = _check_code(band, BANDS, "band")
        start = parameters.vdd / 2 if vctrl is None else float(vctrl)
        self.state = np.array([start, start, start, start, 0.0, start])
        self.time = float(time)
        self.loop_enable = False
        self.preset = False
        self.up = False
        self.dn = False
        self.early = False
        self.late = False
        self.reset_time = None
        self.samples = []
        self.feedback_pending = []
        self.last_crossing = 0.0
        self.threshold = float(DIVIDES[self.ratio])
        self.frequency_offset_hz = 0.0

    # ------------------------------------------------------------------
    # Controls and observers
    # ------------------------------------------------------------------
    @property
    def divide(self):
        return DIVIDES[self.ratio]

    @property
    def vctrl(self):
        return float(self.state[1])

    @property
    def frequency_hz(self):
        return self._frequency(self._vi_output(self.state))[0]

    def set_controls(self, loop_enable=None, preset=None, band=None, ratio=None):
        if loop_enable is not None:
            self.loop_enable = bool(loop_enable)
            if not self.loop_enable:
                self.up = self.dn = False
                self.reset_time = None
        if preset is not None:
            self.preset = bool(preset)
        if band is not None:
            self.band = _check_code(band, BANDS, "band")
        if ratio is not None:
            self.ratio = _check_code(ratio, 3, "ratio")
            self.threshold = self.last_crossing + self.divide

    def align_feedback(self, edge_time):
        """Set the divider phase so that the next fb edge falls at edge_time at constant frequency."""
        lead = edge_time - self.parameters.divider_delay_ps * 1e-12 - self.time
        if lead <= 0:
            raise ModelError("the feedback edge must come after the model time")
        self.state[4] = self.threshold - self.frequency_hz * lead
        self.last_crossing = self.threshold - self.divide
        self.feedback_pending = []

    def anchor(self, frequency_hz):
        """Shift the band curve so that the present state runs at frequency_hz."""
        self.frequency_offset_hz += frequency_hz - self.frequency_hz

    def next_feedback_edge(self):
        if self.feedback_pending:
            return self.feedback_pending[0]
        probe = copy.copy(self)
        probe.state = self.state.copy()
        probe.samples = list(self.samples)
        probe.feedback_pending = []
        horizon = self.time
        while horizon - self.time < 1e-3:
            horizon += 10e-9
            edges = probe.advance(horizon)
            if edges:
                return edges[0]
        raise ModelError("no feedback edge within 1 ms")

    # ------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------
    def advance(self, time, reference_edge=False):
        if time < self.time:
            raise ModelError(f"time runs backwards: {time} after {self.time}")
        edges = []
        while True:
            pending = []
            if self.reset_time is not None:
                pending.append((self.reset_time, "reset"))
            pending += self.samples
            pending += [(edge, "feedback") for edge in self.feedback_pending]
            event_time, kind = min(pending) if pending else (math.inf, None)
            if self._integrate_until(min(event_time, time)):
                self._crossing()
                continue
            if event_time > time:
                break
            self._handle(kind, edges)
        if reference_edge:
            self._reference_edge()
        return edges

    def _handle(self, kind, edges):
        if kind == "reset":
            self.up = self.dn = False
            self.reset_time = None
        elif kind == "feedback":
            edges.append(self.feedback_pending.pop(0))
            self._feedback_edge()
        else:
            self.samples.remove(min(self.samples))
            setattr(self, kind, self.up or self.dn)

    def _crossing(self):
        self.feedback_pending.append(self.time + self.parameters.divider_delay_ps * 1e-12)
        self.last_crossing = self.threshold
        self.threshold += self.divide

    def _reference_edge(self):
        self._schedule("early")
        if not self.loop_enable or self.up:
            return
        self.up = True
        if self.dn and self.reset_time is None:
            self.reset_time = self.time + self.parameters.overlap_ps * 1e-12

    def _feedback_edge(self):
        self._schedule("late")
        if not self.loop_enable or self.dn:
            return
        self.dn = True
        if self.up and self.reset_time is None:
            self.reset_time = self.time + self.parameters.overlap_ps * 1e-12

    def _schedule(self, flag):
        self.samples.append((self.time + self.parameters.flag_delay_ns * 1e-9, flag))
        self.samples.sort()

    # ------------------------------------------------------------------
    # Continuous part
    # ------------------------------------------------------------------
    def _pump_current(self):
        if not self.loop_enable:
            return 0.0
        current = self.parameters.pump_a(self.ratio)
        half = self.parameters.mismatch_pct / 200
        return self.up * current * (1 + half) - self.dn * current * (1 - half)

    @staticmethod
    def _vi_output(state):
        # Pade delay: u = -pole + 2 * delayed
        return 2 * state[3] - state[2]

    def _frequency(self, control):
        frequency, slope = self.parameters.frequency(self.band, control)
        return frequency + self.frequency_offset_hz, slope

    def _system(self):
        p = self.parameters
        r1 = p.r1_kohm * 1e3
        c1 = p.c1_pf * 1e-12
        c2 = (p.c2_pf + p.extra_load_pf) * 1e-12
        preset = 1.0 / (p.preset_kohm * 1e3) if self.preset else 0.0
        middle = p.vdd / 2
        pole = 2 * math.pi * p.vi_pole_mhz * 1e6
        matrix = np.zeros((7, 7))

        # The pump's source or sink node rides on vctrl while its switch is on and
        # leaves with its share of the pulse when the switch steers it back to dump.
        c2 += (self.up * p.up_node_pf + self.dn * p.down_node_pf) * 1e-12

        # filter: C1 behind R1, C2 and the extra load on vctrl
        matrix[0, 0] = -(1 / r1 + preset) / c1
        matrix[0, 1] = 1 / (r1 * c1)
        matrix[0, 6] = preset * middle / c1
        matrix[1, 1] = -(1 / r1 + preset) / c2
        matrix[1, 0] = 1 / (r1 * c2)
        matrix[1, 6] = (self._pump_current() + preset * middle) / c2

        # The V-to-I input capacitance is bootstrapped by its own amplifier, which
        # follows vctrl with a lag: a current lagging * d(vctrl - follower)/dt.
        lagging = p.lagging_load_pf * 1e-12
        if lagging > 0:
            rate = 1 / (p.load_lag_ns * 1e-9)
            total = c2 + lagging
            matrix[1, :] *= c2 / total
            matrix[1, 1] += lagging * rate / total
            matrix[1, 5] -= lagging * rate / total
            matrix[5, 1] = rate
            matrix[5, 5] = -rate

        # V-to-I pole and delay
        matrix[2, 2] = -pole
        matrix[2, 1] = pole
        if p.vi_delay_ps > 0:
            rate = 2 / (p.vi_delay_ps * 1e-12)
            matrix[3, 3] = -rate
            matrix[3, 2] = rate
        else:
            matrix[3, 3] = -pole
            matrix[3, 1] = pole

        # ring phase, linearised at the present control
        control = self._vi_output(self.state)
        frequency, slope = self._frequency(control)
        matrix[4, 2] = -slope
        matrix[4, 3] = 2 * slope
        matrix[4, 6] = frequency - slope * control
        return matrix

    def _propagate(self, matrix, step):
        transition = expm(matrix * step)
        return transition[:6, :6] @ self.state + transition[:6, 6]

    def _integrate_until(self, stop):
        """Integrate to stop; return True, stopped there, at a divider threshold first."""
        while self.time < stop:
            step = min(MAX_STEP_S, stop - self.time)
            matrix = self._system()
            after = self._propagate(matrix, step)
            if after[4] >= self.threshold:
                self._settle_crossing(matrix, step, after)
                return True
            self._commit(after, self.time + step if step < stop - self.time else stop)
        return False

    def _settle_crossing(self, matrix, step, after):
        low, high = 0.0, step
        guess = step * (self.threshold - self.state[4]) / (after[4] - self.state[4])
        for _ in range(60):
            guess = min(max(guess, low), high)
            trial = self._propagate(matrix, guess)
            error = trial[4] - self.threshold
            if abs(error) < 1e-9:
                break
            if error > 0:
                high = guess
            else:
                low = guess
            rate = matrix[4] @ np.append(trial, 1.0)
            guess = guess - error / rate if rate > 0 else (low + high) / 2
        else:
            raise ModelError("no divider threshold crossing found")
        trial[4] = self.threshold
        self._commit(trial, self.time + guess)

    def _commit(self, state, time):
        state[0] = min(max(state[0], 0.0), self.parameters.vdd)
        state[1] = min(max(state[1], 0.0), self.parameters.vdd)
        self.state = state
        self.time = time


def _check_code(value, count, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < count:
        raise ModelError(f"{name} {value!r} out of range")
    return int(value)


# ----------------------------------------------------------------------------
# Spacing detector
# ----------------------------------------------------------------------------
SOURCES = (3, 4, 5)          # I spacing, Q spacing, I-to-Q
REVERSE = 8                  # select[3]: the same source in reverse polarity


class Detector:
    """Trimmed spacings and the comparator's settled decision for one seed.

    route_offsets_mv maps a forward or reverse source (3, 4, 5, 11, 12, 13) to
    the offset of its own route, which the auto-zero does not see. An offset
    carried alike by both polarities of a source cancels in the chopped reading.
    """

    def __init__(self, parameters, seed=0, route_offsets_mv=None):
        if not parameters.has_detector:
            raise ModelError("these parameters carry no detector figures")
        self.parameters = parameters
        rng = np.random.default_rng(seed)
        self.offset_mv = parameters.zero_offset_mv + parameters.offset_sigma_mv * rng.standard_normal()
        self.route_offsets_mv = {}
        for select, value in (route_offsets_mv or {}).items():
            if select not in SOURCES + tuple(source | REVERSE for source in SOURCES):
                raise ModelError(f"select {select!r} has no route of its own")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"route offset {value!r} of select {select}")
            self.route_offsets_mv[select] = float(value)

    def spacings_deg(self, duty, skew):
        duty = _check_code(duty, CODES, "duty")
        skew = _check_code(skew, CODES, "skew")
        table = {name: np.array(values) for name, values in self.parameters.spacing_deg.items()}
        middle = table["mid"]
        result = middle + _code_shift(duty, table["duty0"] - middle, table["duty31"] - middle)
        result = result + _code_shift(skew, table["skew0"] - middle, table["skew31"] - middle)
        return [float(value) for value in result]

    def ck_duty_pct(self, duty):
        low, middle, high = self.parameters.ck_duty_pct
        return middle + float(_code_shift(_check_code(duty, CODES, "duty"), low - middle, high - middle))

    def error_deg(self, select, duty, skew):
        """Spacing error that each source reads, in degrees of the I-to-Q source's gain.

        A reverse source reads its forward source's error negated; every other
        code with select[3] set is off.
        """
        if isinstance(select, bool) or select not in range(16):
            raise ModelError(f"select {select!r} out of range")
        if select & REVERSE:
            if (select & ~REVERSE) not in SOURCES:
                return 0.0
            return -self.error_deg(select & ~REVERSE, duty, skew)
        iq, qib, ibqb, qbi = self.spacings_deg(duty, skew)
        if select in (0, 1):
            return 0.0
        if select == 2:
            return 3.6 * (self.ck_duty_pct(duty) - 50)
        if select == 3:
            return (iq + qib - ibqb - qbi) / 2
        if select == 4:
            return (qib + ibqb - qbi - iq) / 2
        if select == 5:
            return (iq + ibqb - qib - qbi) / 2
        raise ModelError(f"select {select!r} out of range")

    def difference_mv(self, select, dac, duty, skew):
        dac = _check_code(dac, 128, "dac")
        p = self.parameters
        return (self.offset_mv + self.route_offsets_mv.get(select, 0.0)
                + p.detector_gain_mv_per_deg * self.error_deg(select, duty, skew)
                + (dac - 64) * p.dac_step_mv)

    def decision(self, select, dac, duty, skew):
        return self.difference_mv(select, dac, duty, skew) > 0


def _code_shift(code, at_zero, at_full):
    if code <= 16:
        return at_zero * (16 - code) / 16
    return at_full * (code - 16) / 15


# ----------------------------------------------------------------------------
# Step agreement with the transistor loop
# ----------------------------------------------------------------------------
def step_agreement(parameters, band, vctrl, reference_edges, enable_time, first_feedback,
                   sample_times, transistor_vctrl, ratio=2, frequency_hz=None):
    """Model vctrl at the transistor record's sample times and the agreement figure.

    band, vctrl      the band code and vctrl (V) that the transistor deck starts from,
                     with C1 at the same voltage; the model's band curve is shifted so
                     that this start runs at frequency_hz, the ring frequency measured
                     on the transistor deck before the loop closes (by default ratio's
                     N times the reference frequency)
    reference_edges  times (s) of the reference's rising edges at the PFD in that run
    enable_time      time (s) at which loop_enable rises
    first_feedback   time (s) of the first fb rising edge after enable_time in the run
    sample_times     times (s), one a reference cycle at a fixed phase, at which
                     transistor_vctrl (V) was taken from the record
    Returns (model vctrl at sample_times, 100 * max|dv_model - dv_transistor| /
    max|dv_transistor|) with dv taken from the first sample.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    transistor_vctrl = np.asarray(transistor_vctrl, dtype=float)
    if sample_times.size < 2 or sample_times.shape != transistor_vctrl.shape:
        raise ModelError("sample_times and transistor_vctrl must be equal, at least two long")
    for values in (reference_edges, sample_times, transistor_vctrl):
        if not np.all(np.isfinite(values)):
            raise ModelError("non-finite input")
    if np.any(np.diff(reference_edges) <= 0) or np.any(np.diff(sample_times) <= 0):
        raise ModelError("edge and sample times must rise")
    if not enable_time < first_feedback or sample_times[0] < enable_time:
        raise ModelError("the loop must be enabled before the first feedback edge and sample")

    if frequency_hz is None:
        frequency_hz = DIVIDES[ratio] * parameters.reference_hz
    if not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ModelError(f"start frequency {frequency_hz!r}")
    loop = Loop(parameters, ratio=ratio, band=band, vctrl=vctrl, time=0.0)
    loop.anchor(frequency_hz)
    loop.advance(enable_time)
    loop.set_controls(loop_enable=True)
    loop.align_feedback(first_feedback)

    events = sorted([(t, 0) for t in reference_edges if t > enable_time]
                    + [(t, 1) for t in sample_times])
    model = []
    for event_time, kind in events:
        if kind == 0:
            loop.advance(event_time, reference_edge=True)
        else:
            loop.advance(event_time)
            model.append(loop.vctrl)
    model = np.array(model)
    model_change = model - model[0]
    transistor_change = transistor_vctrl - transistor_vctrl[0]
    scale = np.max(np.abs(transistor_change))
    if scale <= 0:
        raise ModelError("the transistor vctrl does not move")
    return model, float(100 * np.max(np.abs(model_change - transistor_change)) / scale)


# ----------------------------------------------------------------------------
# Fits from the block simulations
# ----------------------------------------------------------------------------
def lock_knots(tuning, band, vctrl, span=LOCAL_SPAN_V, name=None):
    """Two simulated [vctrl, MHz] points either side of a lock point, for the local slope."""
    vdd = tuning.corner.vdd
    points = [dict(band=band, vctrl=vctrl + offset, vdd=vdd) for offset in (-span, span)]
    results = osc.simulate(points, osc.POINT_WINDOW, tuning.workdir, name or f"local_b{band}",
                           tuning.header, tuning.netlist)
    knots = [[point["vctrl"], result["freq"]] for point, result in zip(points, results)]
    if knots[1][1] <= knots[0][1]:
        raise spice.SimulationError(f"band {band}: frequency falls with vctrl at {vctrl:.3f} V")
    return knots


def band_knots(table, local, local_bands):
    """Every band's curve from the band table's two ends, with the local points added."""
    low, high = table["control_range"]
    bands = []
    for entry in table["bands"]:
        knots = [[low, entry["f_low_mhz"]], [high, entry["f_high_mhz"]]]
        for band, pair in zip(local_bands, local):
            if band == entry["band"]:
                knots += [list(knot) for knot in pair if low < knot[0] < high]
        knots.sort()
        unique = [knots[0]]
        for knot in knots[1:]:
            if knot[0] - unique[-1][0] > 1e-4:
                unique.append(knot)
        bands.append(unique)
    return bands


def fit_loop(figures, tuning, ratio=2):
    """Loop-only parameters from block figures and the oscillator table of one run.

    figures needs the pfd, charge_pump, loop_filter, pump_lock and feedback_divider
    testbench figures under their bench's prefix (pfd_overlap_ps and so on).
    """
    band, vctrl = tuning.choose(DIVIDES[ratio] * REFERENCE_HZ)
    knots = lock_knots(tuning, band, vctrl)
    point = dict(band=band, vctrl=vctrl, vdd=tuning.corner.vdd)
    pole, delay, load = vi_response(point, tuning.workdir, tuning.header, tuning.netlist,
                                    f"vi_r{ratio}")
    bands = band_knots(tuning.table, [knots], [band])
    return Parameters.from_figures(figures, tuning.corner.name, tuning.corner.vdd, bands,
                                   pole / 1e6, delay * 1e12, (load + VCTRL_WIRE_F) * 1e12)


# ----------------------------------------------------------------------------
# V-to-I response
# ----------------------------------------------------------------------------
VI_FREQUENCIES_HZ = (1e6, 2e6, 5e6, 10e6)
VI_LINE = re.compile(r"^\s*(vi_\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def vi_response(point, workdir, header, cells, name="vi"):
    """Ring current over vctrl at one point: -3 dB corner (Hz), delay beyond that pole (s)
    and the vco_bias input capacitance on vctrl (F).

    The response is taken against vctrl itself, so the 10 kOhm feed and the input
    capacitance it works into stay out of the pole and the delay.
    """
    vdd = point["vdd"]
    lines = [".control"]
    for bit in range(4):
        level = vdd if (point["band"] >> bit) & 1 else 0.0
        lines.append(f"alter vband{bit} dc={level:.6f}")
    lines += [
        f"alter vcontrol dc={point['vctrl']:.6f}",
        "ac dec 40 10k 1g",
        "let response = i(vsense)/v(vctrl)",
        "let gain = db(response)",
        "let angle = 180/pi*cph(response)",
        "let admittance = (v(control) - v(vctrl))/10e3/v(vctrl)",
        "let capacitance = imag(admittance)/(2*pi*real(frequency))",
        "meas ac reference find gain at=10k",
        "meas ac start find angle at=10k",
        "let corner = reference - 3",
        "meas ac edge when gain=$&corner fall=1",
        "meas ac input find capacitance at=10e6",
        "let vi_corner_hz = edge",
        "let vi_input_f = input",
        "print vi_corner_hz vi_input_f",
    ]
    for index, frequency in enumerate(VI_FREQUENCIES_HZ):
        lines += [f"meas ac lag{index} find angle at={frequency:g}",
                  f"let vi_lag{index}_deg = start - lag{index}",
                  f"print vi_lag{index}_deg"]
    lines.append(".endc")
    body = osc.netlist(osc.has_duty_trim(cells)).replace(".save v(out) i(vdd) i(vsense) v(rail)\n", "")
    deck = spice.assemble("V-to-I response", header, cells, body + "\n".join(lines) + "\n")
    output = spice.run(deck, workdir, name)
    values = {key: float(value) for key, value in VI_LINE.findall(output)}
    expected = ["vi_corner_hz", "vi_input_f"] + [f"vi_lag{k}_deg" for k in range(len(VI_FREQUENCIES_HZ))]
    for key in expected:
        if key not in values or not math.isfinite(values[key]):
            raise spice.SimulationError(f"V-to-I response: no {key}")
    lags = [values[f"vi_lag{k}_deg"] for k in range(len(VI_FREQUENCIES_HZ))]
    return fit_vi(values["vi_corner_hz"], VI_FREQUENCIES_HZ, lags) + (values["vi_input_f"],)


def vi_lag(point, workdir, header, cells, step_v=0.03, name="vi_step"):
    """Lag (s) of the ring's frequency behind a vctrl step, read from its edges.

    vctrl steps at 60 ns from a stiff source. Lines fitted to the edge times before
    the step and after it has settled cross at the step's effective time.
    """
    at, settle, stop = 60e-9, 50e-9, 160e-9
    vdd = point["vdd"]
    low, high = point["vctrl"] - step_v / 2, point["vctrl"] + step_v / 2
    body = osc.netlist(osc.has_duty_trim(cells))
    source = f"vcontrol control 0 pwl(0 {low:.6f} {at:.4e} {low:.6f} {at + 1e-12:.6e} {high:.6f})"
    body, sources = re.subn(r"^vcontrol\s.*$", source, body, flags=re.MULTILINE)
    body, feeds = re.subn(r"^rcontrol\s.*$", "rcontrol control vctrl 1", body, flags=re.MULTILINE)
    if sources != 1 or feeds != 1:
        raise spice.SimulationError("oscillator netlist: no single vcontrol and rcontrol to step")
    lines = [".control"]
    for bit in range(4):
        level = vdd if (point["band"] >> bit) & 1 else 0.0
        lines.append(f"alter vband{bit} dc={level:.6f}")
    lines += [f"tran 10p {stop:.4e} 0 10p", f"wrdata {name}.txt v(out)", ".endc"]
    deck = spice.assemble("V-to-f step", header, cells, body + "\n".join(lines) + "\n")
    spice.run(deck, workdir, name)
    table = np.array(spice.read_table(Path(workdir) / f"{name}.txt"))
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    edges = measure.crossings(time[keep], table[keep, 1], vdd / 2, "rise")
    return step_lag(edges, at, settle)


def step_lag(edges, at, settle, start=20e-9):
    """Effective time of a frequency step behind at, from edge times around it."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    before = (edges > start) & (edges < at)
    after = edges > at + settle
    if before.sum() < 5 or after.sum() < 5:
        raise ModelError("too few edges either side of the step")
    period0, origin0 = np.polyfit(index[before], edges[before], 1)
    period1, origin1 = np.polyfit(index[after], edges[after], 1)
    if abs(period0 - period1) < 1e-6 * period0:
        raise ModelError("the step does not move the frequency")
    crossing = (origin1 - origin0) / (period0 - period1)
    return float(origin0 + crossing * period0 - at)


def fit_vi(corner_hz, frequencies_hz, lags_deg):
    """Pole at the -3 dB corner and the least-squares delay for the phase lag beyond it."""
    if not math.isfinite(corner_hz) or corner_hz <= 0:
        raise ModelError(f"V-to-I corner {corner_hz}")
    frequencies = np.asarray(frequencies_hz, dtype=float)
    excess = np.asarray(lags_deg, dtype=float) - np.degrees(np.arctan(frequencies / corner_hz))
    if excess.shape != frequencies.shape or not np.all(np.isfinite(excess)):
        raise ModelError("V-to-I phase not measured")
    slope = 360 * frequencies
    delay = float(np.sum(slope * excess) / np.sum(slope * slope))
    if delay < -0.2e-9:
        raise ModelError(f"V-to-I phase leads its pole: delay {delay * 1e12:.0f} ps")
    return corner_hz, max(delay, 0.0)


# ----------------------------------------------------------------------------
# Load on vctrl
# ----------------------------------------------------------------------------
LOAD_BAND_HZ = (1e6, 300e6)
TRANSIENT_OP = spice.TRANSIENT_OP
LOAD_LAGS_S = np.logspace(np.log10(0.3e-9), np.log10(30e-9), 241)


def fit_lagging_load(frequencies_hz, admittance, r1_kohm, c1_pf, c2_pf, band=LOAD_BAND_HZ):
    """Load on vctrl beside the filter: a plain capacitance and a lagging one (pF, pF, ns).

    The filter's own R1, C1 and C2 are taken out of the node admittance. What is left
    is fitted by s*C + s*Cx*s*tau/(1 + s*tau), an input capacitance Cx that the
    V-to-I amplifier bootstraps with a lag tau. Above 1/tau it shows as Cx with a
    negative conductance Cx/tau, which slows the decay of each pump pulse on vctrl.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.shape != admittance.shape or frequencies.ndim != 1:
        raise ModelError("frequencies and admittance must be equal, one-dimensional")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(admittance)):
        raise ModelError("non-finite admittance")
    keep = (frequencies >= band[0]) & (frequencies <= band[1])
    if keep.sum() < 8:
        raise ModelError(f"only {keep.sum()} admittance points in {band[0]:g} to {band[1]:g} Hz")
    s = 2j * np.pi * frequencies[keep]
    r1, c1, c2 = r1_kohm * 1e3, c1_pf * 1e-12, c2_pf * 1e-12
    load = admittance[keep] - s * c2 - 1 / (r1 + 1 / (s * c1))
    weight = 1 / np.abs(admittance[keep])

    # Neither capacitance may be negative. Where the free fit gives one below zero
    # (a plain load with a slight lead), the fit is repeated without it.
    target = np.concatenate(((load * weight).real, (load * weight).imag))
    best = None
    for lag in LOAD_LAGS_S:
        basis = np.column_stack((s, s * s * lag / (1 + s * lag))) * weight[:, None]
        rows = np.vstack((basis.real, basis.imag))
        for columns in ([0, 1], [0], [1]):
            values, *_ = np.linalg.lstsq(rows[:, columns], target, rcond=None)
            if np.any(values < 0):
                continue
            full = np.zeros(2)
            full[columns] = values
            residual = float(np.sum((rows @ full - target) ** 2))
            if best is None or residual < best[0]:
                best = (residual, lag, full)
    if best is None:
        raise ModelError("the vctrl load fits no positive capacitance")
    residual, lag, (plain, lagging) = best
    if residual > 0.05 * np.sum(target ** 2) + 1e-3:
        raise ModelError("the vctrl load does not follow a lagging capacitance")
    return float(plain * 1e12), float(lagging * 1e12), float(lag * 1e9)


def vctrl_load(parameters, band, vctrl, workdir, header, cells, name="load"):
    """Fit of the load on vctrl in the loop deck itself at one start point.

    Returns a copy of parameters whose extra_load_pf, lagging_load_pf and load_lag_ns
    come from the fit; the pump and the wire are in it besides the V-to-I input.
    """
    text = deck.load_deck("vctrl load", header, cells, band, vctrl)
    output = spice.run(text, workdir, name)

    # ngspice's transient fallback for a failed operating point settles where the
    # run leaves it, which at ss left the V-to-I follower unbiased.
    if TRANSIENT_OP in output:
        raise ModelError(f"{name}: the load run's operating point needed the transient fallback")
    deck.hold_currents(output)
    frequencies, admittance = deck.read_admittance(Path(workdir) / deck.LOAD_RECORD)
    plain, lagging, lag = fit_lagging_load(frequencies, admittance, parameters.r1_kohm,
                                           parameters.c1_pf, parameters.c2_pf)
    return dataclasses.replace(parameters, extra_load_pf=plain, lagging_load_pf=lagging,
                               load_lag_ns=lag)


# ----------------------------------------------------------------------------
# Recorded figures
# ----------------------------------------------------------------------------
# The fit that the blocks bench wrote at each corner, kept for the logic bench,
# which runs at no corner. `python3 -m gazquad.record` writes the file from a
# blocks run's folder and names the run.
RECORDED = Path(__file__).resolve().parent / "recorded.json"


def recorded_figures(path=RECORDED):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("run"), str):
        raise ModelError(f"{path}: no run named")
    if not isinstance(data.get("corners"), dict):
        raise ModelError(f"{path}: no corners")
    return data["corners"]
