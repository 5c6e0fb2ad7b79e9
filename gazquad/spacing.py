# ----------------------------------------------------------------------------
# spacing.py      trim events, quadrature errors and self-test figures
# ----------------------------------------------------------------------------
import re

import numpy as np

from gazquad import measure, spice

# Self-test errors and the chopped readings come in 0.125 deg codes, a
# conversion in DAC codes of 0.25 deg of reading
SELFTEST_DEG_PER_CODE = 0.125
READING_DEG_PER_CODE = 0.25

EVENT_LINE = re.compile(r"^trim_event\s+(\w+)\s+([-+0-9.eE]+)((?:\s+-?\w+)*)\s*$")
EVENT_FIELDS = {
    "start": (),
    "done": ("zero", "duty", "skew", "saturated", "target", "forward", "reverse"),
    "selftest": (),
    "valid": ("errors", "largest", "index", "saturated", "forward", "reverse"),
    "decision": ("select", "dac", "duty", "skew", "out"),
}

# fields that carry several values, by event
EVENT_LISTS = {
    "valid": {"errors": 4, "forward": 3, "reverse": 3},
}


class EventError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------
# The Icarus shim reports a step back in time whenever ngspice rejects a time
# point just after a logic output changed. The logic's inputs move only on fb
# and compare_out edges, so the shim keeps its state and the line is counted,
# not taken as a failure.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!$")

# The breakpoint on the finished node ends the transient with these lines.
# When it falls inside an event iteration of the logic, ngspice reports the
# pause as an iteration limit.
STOP_MET = re.compile(r"^\d+\s*:\s*condition met: stop\s+when v\(finished\) > [0-9.]+$")
STOP_FOLLOWS = ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence",
                "tran simulation interrupted")


def check_log(text):
    """Shim reversals and whether the finished breakpoint ended the run.

    Raises EventError on any other failure line, and on a pause that the
    breakpoint did not cause.
    """
    reversals = 0
    stopped = False
    expected = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if SHIM_REVERSAL.match(line):
            reversals += 1
        elif STOP_MET.match(line):
            if stopped:
                raise EventError("the finished breakpoint was met twice")
            stopped = True
            expected = ["doAnalyses", "tran simulation interrupted"]
        elif expected and line in STOP_FOLLOWS and line.startswith(expected[0]):
            expected.pop(0)
        elif spice.FAILURE_LINE.search(line):
            raise EventError(f"simulator: {line}")
    return reversals, stopped


# ----------------------------------------------------------------------------
# Events from the logic
# ----------------------------------------------------------------------------
def integer(token, line):
    try:
        return int(token)
    except ValueError:
        raise EventError(f"{token!r} is not an integer: {line.strip()!r}") from None


def parse_events(text):
    """trim_event lines of the simulator log as (kind, time_s, fields) tuples.

    Times come from the logic in ns. Lists (the self-test's four errors and
    its forward and reverse codes) are tuples.
    """
    events = []
    for line in text.splitlines():
        if not line.startswith("trim_event"):
            continue
        match = EVENT_LINE.match(line.strip())
        if not match:
            raise EventError(f"unreadable event line: {line.strip()!r}")
        kind = match.group(1)
        if kind not in EVENT_FIELDS:
            raise EventError(f"unknown event {kind!r}")
        lists = EVENT_LISTS.get(kind, {})
        tokens = match.group(3).split()
        fields = {}
        index = 0
        while index < len(tokens):
            name = tokens[index]
            count = lists.get(name, 1)
            values = tokens[index + 1:index + 1 + count]
            if len(values) != count or any(not re.fullmatch(r"-?\d+", value) for value in values):
                raise EventError(f"field {name!r} needs {count} integer value(s): {line.strip()!r}")
            if name in fields:
                raise EventError(f"field {name!r} given twice: {line.strip()!r}")
            numbers = tuple(integer(value, line) for value in values)
            fields[name] = numbers if name in lists else numbers[0]
            index += 1 + count
        missing = [name for name in EVENT_FIELDS[kind] if name not in fields]
        if missing:
            raise EventError(f"{kind} event lacks {', '.join(missing)}")
        events.append((kind, float(match.group(2)) * 1e-9, fields))
    return events


def sequence(events):
    """Times and results of one trim run followed by one self-test."""
    def first(kind):
        for event in events:
            if event[0] == kind:
                return event
        raise EventError(f"no {kind} event: the logic did not get that far")

    start = first("start")
    done = first("done")
    selftest = first("selftest")
    valid = first("valid")
    if not start[1] < done[1] < selftest[1] < valid[1]:
        raise EventError("events out of order")
    decisions = [event for event in events if event[0] == "decision"]
    zero_decisions = [event for event in decisions if event[2]["select"] == 1]
    if not zero_decisions:
        raise EventError("no auto-zero decision")
    index = valid[2]["index"]
    if not 0 <= index <= 3:
        raise EventError(f"largest error index {index} out of range")
    return dict(
        start_s=start[1],
        zero_end_s=zero_decisions[-1][1],
        done_s=done[1],
        selftest_s=selftest[1],
        valid_s=valid[1],
        zero_code=done[2]["zero"],
        duty_code=done[2]["duty"],
        skew_code=done[2]["skew"],
        trim_saturated=done[2]["saturated"],
        skew_target=done[2]["target"],
        skew_forward=done[2]["forward"],
        skew_reverse=done[2]["reverse"],
        selftest_codes=valid[2]["errors"],
        selftest_largest=valid[2]["largest"],
        selftest_index=index,
        selftest_saturated=valid[2]["saturated"],
        forward=valid[2]["forward"],
        reverse=valid[2]["reverse"],
        decisions=len(decisions),
    )


# ----------------------------------------------------------------------------
# Spacing errors
# ----------------------------------------------------------------------------
def window_spacings(time, waves, level, start, stop):
    """Spacings I->Q, Q->IB, IB->QB, QB->I (deg) from rising edges in [start, stop]."""
    if stop <= start:
        raise measure.MeasurementError("empty measurement window")
    edges = []
    for wave in waves:
        found = measure.crossings(time, wave, level, "rise")
        edges.append(found[(found >= start) & (found <= stop)])
    return measure.spacings(*edges)


def errors_deg(spacings):
    """Deviation of each of the four spacings from 90 deg."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (4,) or not np.all(np.isfinite(spacings)):
        raise measure.MeasurementError("four finite spacings are needed")
    if abs(spacings.sum() - 360.0) > 1.0:
        raise measure.MeasurementError(f"spacings sum to {spacings.sum():.2f} deg, not 360")
    return spacings - 90.0


def largest(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no finite errors")
    return float(errors[np.argmax(np.abs(errors))])


def pair_errors(errors):
    """I-to-IB and Q-to-QB deviations from 180 deg."""
    e1, e2, e3, _ = errors
    return float(e1 + e2), float(e2 + e3)


def reading_edges(errors):
    """What the I spacing, Q spacing and I-to-Q sources read: e1+e2, e2+e3, e1+e3."""
    e1, e2, e3, _ = errors
    return float(e1 + e2), float(e2 + e3), float(e1 + e3)


def chopped_readings_deg(forward, reverse):
    """Half the difference of each source's reverse and forward balance codes (deg)."""
    forward = np.asarray(forward, dtype=float)
    reverse = np.asarray(reverse, dtype=float)
    if forward.shape != (3,) or reverse.shape != (3,):
        raise measure.MeasurementError("three forward and three reverse codes are needed")
    return READING_DEG_PER_CODE * (reverse - forward) / 2


def selftest_differences_deg(codes, errors):
    """Each solved spacing error against the same spacing from the edges (deg)."""
    codes = np.asarray(codes, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if codes.shape != (4,) or errors.shape != (4,) or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("four solved errors and four measured errors are needed")
    return SELFTEST_DEG_PER_CODE * codes - errors


def selftest_error_deg(codes, errors):
    """Largest |solved error - measured error| over the four spacings."""
    return float(np.max(np.abs(selftest_differences_deg(codes, errors))))


def check_largest(codes, largest_code, index):
    """The reported largest magnitude and its index agree with the four errors."""
    magnitudes = np.abs(np.asarray(codes, dtype=int))
    if magnitudes.shape != (4,):
        raise EventError("four self-test errors are needed")
    if largest_code != magnitudes.max() or magnitudes[index] != largest_code:
        raise EventError(f"largest {largest_code} at index {index} does not match errors {tuple(codes)}")
