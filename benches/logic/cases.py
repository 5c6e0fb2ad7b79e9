# ----------------------------------------------------------------------------
# cases.py        self-checking cases of gazquad_ctrl on the loop model
# ----------------------------------------------------------------------------
import copy
import dataclasses
import functools
import json
import math
import os
from pathlib import Path

import cocotb

from gazquad import bandcurves
from gazquad.model import DIVIDES, Detector
from harness import (ADDR_CONTROL, ADDR_ERRORS, ADDR_LARGEST, ADDR_SELFTEST, ADDR_STATUS,
                     REFERENCE_PERIOD_S, Bench, parameters_from_environment)

CYCLE = REFERENCE_PERIOD_S
LOCK_LIMIT_S = 30e-6
PRESET_S = 2e-6
STEP_S = (20 + 64) * CYCLE
ACQUIRE_S = 2e-6
HOLD_VCTRL_V = 0.15
CONTROL_LOW_V = 0.45
SELFTEST_TOLERANCE_DEG = 1.0
SELFTEST_DEG_PER_CODE = 0.125

STATUS_LOCKED = 0x01
STATUS_LOST_LOCK = 0x02
STATUS_REF_LOST = 0x04
STATUS_NO_BAND = 0x08
STATUS_SATURATED = 0x10


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def shift_oscillator(bench, frequency_hz, vctrl):
    """Shift every band curve so that the present band runs at frequency_hz at vctrl."""
    loop = bench.loop
    curve = loop.parameters.frequency(loop.band, vctrl)[0]
    loop.frequency_offset_hz = frequency_hz - curve


def target_hz(bench):
    return DIVIDES[bench.loop.ratio] / CYCLE


class Release:
    """Times of loop_enable and preset changes, and R1's idle pump in PRESET and BAND.

    The watchdog holds the pump off for an fb period without a reference edge,
    which happens about once in 17 periods while fb runs 6 % fast, as on a
    fast band 0. Where that period spans the release edge, loop_enable follows
    at the first sample with the watchdog clear.
    """

    def __init__(self):
        self.enable_rises = []
        self.preset_falls = []
        self.unpaused = []
        self.paused = False
        self.waiting = False
        self.pump_in_calibration = 0
        self.enable = 0
        self.preset = 1

    def __call__(self, bench):
        enable = bench.output("loop_enable")
        preset = bench.output("preset")
        if enable and not self.enable:
            self.enable_rises.append(bench.time)
        if self.preset and not preset:
            self.preset_falls.append(bench.time)
            self.waiting = True
            self.paused = False
        if self.waiting:
            if int(bench.dut.pause.value) or int(bench.dut.missing.value):
                self.paused = True
            else:
                self.unpaused.append(bench.time)
                self.waiting = False
        self.enable, self.preset = enable, preset
        # enable and preset follow the state half a period later, on ref's fall
        if bench.state in ("PRESET", "BAND") and bench.step_index % 2 == 0:
            if enable or not preset or bench.loop.up or bench.loop.dn:
                self.pump_in_calibration += 1


def case(body):
    """A cocotb test whose crash still leaves a record naming the error."""
    @functools.wraps(body)
    async def wrapper(dut):
        try:
            await body(dut)
        except AssertionError:
            raise
        except Exception as error:
            folder = os.environ.get("LOGIC_RESULTS")
            if folder:
                record = dict(case=body.__name__, checks=0, failures=1, completed=False,
                              messages=[f"{type(error).__name__}: {error}"])
                Path(folder, f"{body.__name__}.json").write_text(json.dumps(record) + "\n")
            raise
    return cocotb.test()(wrapper)


def finish(bench):
    bench.write_result()
    assert bench.failures == 0, f"{bench.failures} failed checks: {bench.messages}"


async def lock_from_reset(bench, divide, auto_relock=False):
    """Reset, set N, wait for lock; the checks every lock makes."""
    release = Release()
    bench.monitors.append(release)
    await bench.start(divide, auto_relock)
    start = bench.time
    locked = await bench.wait_locked(LOCK_LIMIT_S + 10e-6)
    lock_time = bench.time - bench.reset_release
    bench.check(locked and lock_time <= LOCK_LIMIT_S,
                f"locked {lock_time * 1e6:.2f} us after reset (limit 30 us)" if locked
                else f"no lock within {lock_time * 1e6:.0f} us of reset")
    if not locked:
        return release, None

    # sequence times
    preset = bench.state_entries("PRESET", start)
    band = bench.state_entries("BAND", start)
    acquire = bench.state_entries("ACQUIRE", start)
    trim = bench.state_entries("TRIM", start)
    bench.check(preset and band and band[-1] - preset[-1] >= PRESET_S - 1e-12,
                "PRESET held at least 2 us")
    # band 0 takes one more count, to tell whether it still reaches the target
    steps = 5 if bench.output("band") == 0 else 4
    bench.check(band and acquire and abs(acquire[-1] - band[-1] - steps * STEP_S) <= 2 * CYCLE,
                f"BAND took {steps} steps of 0.4 us and 64 cycles "
                f"({(acquire[-1] - band[-1]) * 1e6 if band and acquire else 0:.2f} us)")
    bench.check(acquire and trim and abs(trim[-1] - acquire[-1] - ACQUIRE_S) <= 2 * CYCLE,
                "ACQUIRE held 2 us")

    # R1: released on one edge, pump idle before it
    bench.check(release.pump_in_calibration == 0,
                f"PFD and pump idle in PRESET and BAND ({release.pump_in_calibration} steps not)")
    on_edge = (release.preset_falls and release.unpaused
               and release.unpaused[-1] in release.enable_rises
               and (release.paused or release.unpaused[-1] == release.preset_falls[-1]))
    pause = ", past a watchdog pause," if release.paused else ""
    bench.check(on_edge,
                f"loop_enable and preset change on one ref edge{pause} (preset fell at "
                f"{[round(time * 1e6, 3) for time in release.preset_falls]} us, loop_enable rose at "
                f"{[round(time * 1e6, 3) for time in release.enable_rises]} us)")

    # band: the highest still slow at the preset, within a count of the boundary
    target = target_hz(bench)
    curve = lambda band, vctrl: (bench.parameters.frequency(band, vctrl)[0]
                                 + bench.loop.frequency_offset_hz)
    slow = [band for band in range(16) if curve(band, bench.parameters.vdd / 2) < target]
    expected = max(slow) if slow else 0
    chosen = bench.output("band")
    reach = (curve(chosen, CONTROL_LOW_V), curve(chosen, bench.parameters.vdd - CONTROL_LOW_V))
    bench.check(abs(chosen - expected) <= 1 and reach[0] <= target <= reach[1],
                f"band {chosen} (highest slow at the preset {expected}) covers "
                f"{reach[0] / 1e6:.0f} to {reach[1] / 1e6:.0f} MHz")

    # lock itself
    error = bench.feedback_frequency_error()
    bench.check(abs(error) < 1e-3, f"oscillator within 0.1 % of N x 50 MHz ({error * 100:+.3f} %)")
    bench.check(CONTROL_LOW_V <= bench.loop.vctrl <= bench.parameters.vdd - CONTROL_LOW_V,
                f"vctrl {bench.loop.vctrl:.3f} V inside the control range")
    count = bench.running_count()
    bench.check(abs(count) <= 1, f"running fb-ref count {count} within +-1 at lock")
    return release, lock_time


async def check_status(bench, expected, mask, text):
    status = await bench.read(ADDR_STATUS)
    bench.check(status & mask == expected, f"{text} (status 0x{status:02x})")
    return status


async def hold_lock(bench, duration_s):
    drops = await bench.run_until(lambda b: b.output("locked") == 0, duration_s)
    bench.check(not drops, f"locked held for {duration_s * 1e6:.0f} us")


# ----------------------------------------------------------------------------
# Normal lock at every N and corner
# ----------------------------------------------------------------------------
async def normal_lock(dut, divide, corner):
    bench = Bench(dut, f"lock_n{divide}_{corner}", parameters_from_environment(corner))
    _, lock_time = await lock_from_reset(bench, divide)
    if lock_time is not None:
        await check_status(bench, STATUS_LOCKED, 0x1f, "status: locked, no loss, no failure")
        spacing = bench.detector.error_deg(5, bench.output("duty"), bench.output("skew"))
        untrimmed = bench.detector.error_deg(5, 16, 16)
        bench.check(abs(spacing) <= max(1.0, 0.25 * abs(untrimmed)),
                    f"I-to-Q error after trim {spacing:+.2f} deg (untrimmed {untrimmed:+.2f} deg)")
        await hold_lock(bench, 3e-6)
    finish(bench)


for _divide in DIVIDES:
    for _corner in ("tt", "ss", "ff"):
        def _make(divide, corner):
            async def body(dut):
                await normal_lock(dut, divide, corner)
            body.__name__ = body.__qualname__ = f"lock_n{divide}_{corner}"
            return body
        globals()[f"lock_n{_divide}_{_corner}"] = case(_make(_divide, _corner))


# ----------------------------------------------------------------------------
# Band 0 fast at the preset: ff devices from room temperature up
# ----------------------------------------------------------------------------
# The ff figures with the oscillator measured at 1.89 V and 27 or 125 C, where
# band 0 counts about 68 at vdd/2 and locks at vctrl 0.76 to 0.80 V.
async def hot_lock(dut, temp):
    curves = bandcurves.bands_at(bandcurves.load(), "ff", temp, 1.89)
    parameters = dataclasses.replace(parameters_from_environment("ff"), bands=curves)
    bench = Bench(dut, f"lock_n16_ff_{temp:g}c", parameters)
    _, lock_time = await lock_from_reset(bench, 16)
    if lock_time is None:
        status = await bench.read(ADDR_STATUS)
        bench.check(False, f"sequence in {bench.state} with band {bench.output('band')} "
                           f"(status 0x{status:02x})")
    else:
        await check_status(bench, STATUS_LOCKED, 0x1f, "status: locked, no loss, no failure")
        bench.check(bench.output("band") == 0, f"band {bench.output('band')} chosen, 0 expected")
    finish(bench)


@case
async def lock_n16_ff_27c(dut):
    await hot_lock(dut, 27.0)


@case
async def lock_n16_ff_125c(dut):
    await hot_lock(dut, 125.0)


# ----------------------------------------------------------------------------
# Ratio writes
# ----------------------------------------------------------------------------
async def expect_restart(bench, text):
    """A restart: PRESET within two cycles, loop open and preset applied."""
    mark = bench.time
    await bench.run_for(2 * CYCLE)
    bench.check(bench.state_entries("PRESET", mark) and bench.output("loop_enable") == 0
                and bench.output("preset") == 1 and bench.output("locked") == 0,
                f"{text}: PRESET, loop open, preset on, locked low")


@case
async def ratio_write_locked(dut):
    bench = Bench(dut, "ratio_write_locked", parameters_from_environment())
    await lock_from_reset(bench, 20)
    await bench.write(ADDR_CONTROL, 1)
    await expect_restart(bench, "ratio written while locked")
    mark = bench.time
    locked = await bench.wait_locked(LOCK_LIMIT_S)
    bench.check(locked and bench.time - mark <= LOCK_LIMIT_S, "locked again at N = 18")
    error = bench.feedback_frequency_error()
    bench.check(bench.loop.divide == 18 and abs(error) < 1e-3,
                f"oscillator at 900 MHz ({error * 100:+.3f} %)")
    finish(bench)


@case
async def ratio_write_selftest(dut):
    bench = Bench(dut, "ratio_write_selftest", parameters_from_environment())
    await lock_from_reset(bench, 20)

    # complete self-test against the model's spacings
    await bench.write(ADDR_CONTROL, 2 | 8)
    done = await bench.run_until(lambda b: int(b.dut.selftest_valid.value) == 1, 10e-6)
    flags = await bench.read(ADDR_SELFTEST)
    reading = await bench.read(ADDR_LARGEST) * SELFTEST_DEG_PER_CODE
    errors = [value - 90 for value in bench.detector.spacings_deg(bench.output("duty"),
                                                                   bench.output("skew"))]
    largest = max(abs(value) for value in errors)
    bench.check(done and flags & 1, "self-test valid")
    bench.check(abs(reading - largest) <= SELFTEST_TOLERANCE_DEG,
                f"self-test reads {reading:.2f} deg largest against the model's {largest:.2f} deg")

    # second self-test cut short by a ratio write
    await bench.write(ADDR_CONTROL, 2 | 8)
    busy = await bench.run_until(lambda b: int(b.dut.trim.busy.value) == 1, 1e-6)
    await bench.run_for(10 * CYCLE)
    bench.check(busy and int(bench.dut.trim.busy.value) == 1, "self-test running at the write")
    await bench.write(ADDR_CONTROL, 0)
    await expect_restart(bench, "ratio written during the self-test")
    bench.check(int(bench.dut.trim.busy.value) == 0 and bench.output("select") == 0
                and bench.output("compare_clock") == 0, "self-test aborted, detector off")
    flags = await bench.read(ADDR_SELFTEST)
    bench.check(flags & 1 == 0, "no stale self-test result after the restart")
    mark = bench.time
    locked = await bench.wait_locked(LOCK_LIMIT_S)
    bench.check(locked and bench.time - mark <= LOCK_LIMIT_S and bench.loop.divide == 16,
                "locked again at N = 16")
    finish(bench)


# ----------------------------------------------------------------------------
# Self-test errors
# ----------------------------------------------------------------------------
# Errors added to the locked spacings, the largest on Q->IB and then, in the
# other order, on IB->QB.
SELFTEST_SHIFTS_DEG = ([0.9, -1.6, 0.4, 0.3], [0.3, 0.4, -1.6, 0.9])

# Route offsets carried alike by both polarities of a source. The auto-zero
# does not see them, so without the chop they would reach every error.
SELFTEST_ROUTES_MV = {3: 10.0, 11: 10.0, 5: -6.0, 13: -6.0}

# Three readings of less than one 0.125 deg code each, halved, and the
# rounding of the half code.
SELFTEST_LIMIT_DEG = 0.25


async def read_signed(bench, address):
    value = await bench.read(address)
    return value - 256 if value >= 128 else value


@case
async def selftest_errors(dut):
    parameters = copy.deepcopy(parameters_from_environment())
    # DAC at its design scale of 0.25 deg of reading a code, as the registers assume
    parameters.dac_step_mv = parameters.detector_gain_mv_per_deg / 4
    bench = Bench(dut, "selftest_errors", parameters)
    bench.detector = Detector(parameters, route_offsets_mv=SELFTEST_ROUTES_MV)
    _, lock_time = await lock_from_reset(bench, 20)
    if lock_time is None:
        finish(bench)
        return
    bench.check(bench.output("select") == 0 and bench.output("dac") == 0,
                "detector off and its DAC parked at 0 in lock")
    duty, skew = bench.output("duty"), bench.output("skew")
    spacing = bench.detector.error_deg(5, duty, skew)
    bench.check(abs(spacing) <= 1.0, f"I-to-Q error after trim {spacing:+.2f} deg beside a "
                                     f"{SELFTEST_ROUTES_MV[5]:+.0f} mV route offset")

    locked_table = copy.deepcopy(parameters.spacing_deg)
    for order, shift in enumerate(SELFTEST_SHIFTS_DEG):
        for name, values in locked_table.items():
            parameters.spacing_deg[name] = [value + delta for value, delta in zip(values, shift)]
        await bench.write(ADDR_CONTROL, 2 | 8)
        started = await bench.run_until(lambda b: int(b.dut.trim.busy.value) == 1, 1e-6)
        done = await bench.run_until(lambda b: int(b.dut.selftest_valid.value) == 1, 10e-6)
        flags = await bench.read(ADDR_SELFTEST)
        readings = [await read_signed(bench, address) * SELFTEST_DEG_PER_CODE
                    for address in ADDR_ERRORS]
        largest = await bench.read(ADDR_LARGEST) * SELFTEST_DEG_PER_CODE
        index = (flags >> 3) & 3
        errors = [value - 90 for value in bench.detector.spacings_deg(duty, skew)]
        worst = max(range(4), key=lambda k: abs(errors[k]))
        misses = [abs(reading - error) for reading, error in zip(readings, errors)]
        text = " ".join(f"{reading:+.3f}/{error:+.3f}" for reading, error in zip(readings, errors))

        bench.check(started and done and flags & 3 == 1, f"self-test {order + 1} valid, not saturated "
                                                         f"(flags 0x{flags:02x})")
        bench.check(max(misses) <= SELFTEST_LIMIT_DEG,
                    f"self-test {order + 1} errors I->Q Q->IB IB->QB QB->I (read/model, deg): {text}")
        bench.check(index == worst and abs(largest - abs(errors[worst])) <= SELFTEST_LIMIT_DEG,
                    f"self-test {order + 1} largest {largest:.3f} deg at index {index} "
                    f"(model {abs(errors[worst]):.3f} deg at {worst})")
        bench.check(bench.output("select") == 0 and bench.output("dac") == 0 and bench.output("locked"),
                    f"self-test {order + 1} leaves the detector off, the DAC at 0 and the loop locked")
    finish(bench)


# ----------------------------------------------------------------------------
# Reset during calibration and during a conversion
# ----------------------------------------------------------------------------
RESET_VALUES = dict(bias_enable=0, loop_enable=0, preset=1, locked=0, ref_lost=0, band=8,
                    duty=16, skew=16, select=0, dac=0, compare_clock=0, ratio=2)


async def reset_in_the_middle(bench, condition, text):
    await bench.start(20)
    reached = await bench.run_until(condition, LOCK_LIMIT_S)
    bench.check(reached, f"{text} reached")
    bench.dut.rst_n.value = 0
    await bench.run_for(4 * CYCLE)
    values = {name: bench.output(name) for name in RESET_VALUES}
    wrong = {name: value for name, value in values.items() if value != RESET_VALUES[name]}
    bench.check(not wrong, f"reset values during reset {wrong or ''}")
    bench.dut.rst_n.value = 1
    mark = bench.time
    locked = await bench.wait_locked(LOCK_LIMIT_S + 5e-6)
    bench.check(locked and bench.time - mark <= LOCK_LIMIT_S,
                f"locked {(bench.time - mark) * 1e6:.2f} us after the reset")


@case
async def reset_during_calibration(dut):
    bench = Bench(dut, "reset_during_calibration", parameters_from_environment())
    await reset_in_the_middle(bench, lambda b: b.state == "BAND" and int(b.dut.bit_index.value) == 1,
                              "third band step")
    finish(bench)


@case
async def reset_during_conversion(dut):
    bench = Bench(dut, "reset_during_conversion", parameters_from_environment())
    await reset_in_the_middle(bench, lambda b: b.output("select") == 1 and b.output("dac") != 64,
                              "auto-zero conversion")
    finish(bench)


# ----------------------------------------------------------------------------
# Reference gaps
# ----------------------------------------------------------------------------
@case
async def reference_gap_in_band(dut):
    bench = Bench(dut, "reference_gap_in_band", parameters_from_environment())
    await bench.start(20)
    await bench.run_until(lambda b: b.state == "BAND", 10e-6)
    await bench.run_for(1e-6)
    start = bench.next_rising()
    bench.drop_reference(start, start + 3 * CYCLE)
    flagged = await bench.run_until(lambda b: b.output("ref_lost") == 1, 10 * CYCLE)
    bench.check(flagged, f"ref_lost pin within {(bench.time - start) * 1e9:.0f} ns of a 3-period gap")
    restarted = await bench.run_until(lambda b: b.state == "PRESET", 1e-6)
    bench.check(restarted and len(bench.state_entries("PRESET", start)) == 1,
                "sequence restarted from PRESET after the gap")
    locked = await bench.wait_locked(LOCK_LIMIT_S)
    error = bench.feedback_frequency_error()
    bench.check(locked and abs(error) < 1e-3, "locked after the restart")
    await check_status(bench, STATUS_REF_LOST | STATUS_LOCKED, STATUS_REF_LOST | STATUS_LOCKED,
                       "ref_lost sticky beside locked")
    await bench.write(ADDR_STATUS, STATUS_REF_LOST)
    await check_status(bench, STATUS_LOCKED, STATUS_REF_LOST | STATUS_LOCKED,
                       "ref_lost cleared by writing 1")
    bench.check(bench.output("ref_lost") == 0, "ref_lost pin low after the clear")
    finish(bench)


async def reference_lost_while_locked(dut, auto_relock):
    name = f"reference_lost_relock_{'set' if auto_relock else 'clear'}"
    bench = Bench(dut, name, parameters_from_environment())
    await lock_from_reset(bench, 20, auto_relock)
    vctrl = bench.loop.vctrl
    start = bench.next_rising()
    bench.drop_reference(start, start + 1e-6)
    opened = await bench.run_until(lambda b: b.output("loop_enable") == 0, 8 * CYCLE)
    stops = [time for time, level in bench.enable_changes if time >= start and not level]
    stop = stops[0] if stops else math.inf
    periods = sum(1 for edge in bench.feedback_edges if start - 2e-9 <= edge < stop)
    bench.check(opened and periods <= 2,
                f"pump off {(stop - start) * 1e9:.1f} ns after the first missing reference edge, "
                f"{periods} fb periods")
    flagged = await bench.run_until(lambda b: b.output("ref_lost") == 1, 8 * CYCLE)
    bench.check(flagged and bench.output("locked") == 0,
                f"ref_lost high and locked low {(bench.time - start) * 1e9:.0f} ns into the gap")
    await bench.run_until(lambda b: b.time >= start + 1e-6 - CYCLE, 2e-6)
    drift = bench.loop.vctrl - vctrl
    bench.check(abs(drift) <= HOLD_VCTRL_V, f"vctrl held on C1 ({drift * 1e3:+.0f} mV)")
    bench.check(bench.output("locked") == 0 and bench.output("loop_enable") == 0,
                "locked and pump stay off while the reference is missing")
    returned = bench.time
    restarted = await bench.run_until(lambda b: b.state == "PRESET", 1e-6)
    bench.check(restarted, f"restart from PRESET {(bench.time - returned) * 1e9:.0f} ns after "
                           f"the reference returns")
    locked = await bench.wait_locked(LOCK_LIMIT_S)
    bench.check(locked, "locked again with ref_lost still set")
    await check_status(bench, STATUS_REF_LOST | STATUS_LOCKED, STATUS_REF_LOST | STATUS_LOCKED,
                       "ref_lost sticky, locked")
    await bench.write(ADDR_STATUS, STATUS_REF_LOST)
    await check_status(bench, STATUS_LOCKED, STATUS_REF_LOST | STATUS_LOCKED,
                       "ref_lost cleared by writing 1")
    finish(bench)


@case
async def reference_lost_relock_clear(dut):
    await reference_lost_while_locked(dut, False)


@case
async def reference_lost_relock_set(dut):
    await reference_lost_while_locked(dut, True)


# ----------------------------------------------------------------------------
# Slips and refusal
# ----------------------------------------------------------------------------
# The model's V-to-I states run past the rail that clamps vctrl by an amount that
# follows the pump's duty, so a band curve 2 % slow at the rail slips at about 1 %.
SLIP = 0.02


async def slow_slip(dut, auto_relock):
    name = f"slow_slip_relock_{'set' if auto_relock else 'clear'}"
    bench = Bench(dut, name, parameters_from_environment())
    await lock_from_reset(bench, 20, auto_relock)
    band = bench.output("band")
    mark = bench.time

    # band curve slow at the top rail
    shift_oscillator(bench, target_hz(bench) * (1 - SLIP), bench.parameters.vdd)
    lost = await bench.run_until(lambda b: b.output("locked") == 0, 20e-6)
    bench.check(lost, f"locked lost {(bench.time - mark) * 1e6:.1f} us into the slip")
    await bench.run_for(4 * CYCLE)
    status = await bench.read(ADDR_STATUS)

    if not auto_relock:
        bench.check(status & STATUS_LOST_LOCK and bench.state == "LOCK",
                    f"lost_lock set, sequence not restarted (status 0x{status:02x})")
        await bench.run_for(2e-6)
        bench.check(bench.output("locked") == 0, "locked stays low while slipping")
        shift_oscillator(bench, target_hz(bench), bench.parameters.vdd / 2)
        back = await bench.wait_locked(20e-6)
        bench.check(back and not bench.state_entries("PRESET", mark) and bench.output("band") == band,
                    "locked returns without a restart")
        await check_status(bench, STATUS_LOST_LOCK | STATUS_LOCKED,
                           STATUS_LOST_LOCK | STATUS_LOCKED, "lost_lock sticky beside locked")
        await bench.write(ADDR_STATUS, STATUS_LOST_LOCK)
        await check_status(bench, STATUS_LOCKED, STATUS_LOST_LOCK | STATUS_LOCKED,
                           "lost_lock cleared by writing 1")
    else:
        bench.check(status & STATUS_LOST_LOCK and bench.state_entries("PRESET", mark),
                    f"lost_lock set and the sequence restarted (status 0x{status:02x})")
        shift_oscillator(bench, target_hz(bench), bench.parameters.vdd / 2)
        back = await bench.wait_locked(LOCK_LIMIT_S)
        error = bench.feedback_frequency_error()
        bench.check(back and abs(error) < 1e-3,
                    f"locked again in band {bench.output('band')} (was {band})")
    finish(bench)


@case
async def slow_slip_relock_clear(dut):
    await slow_slip(dut, False)


@case
async def slow_slip_relock_set(dut):
    await slow_slip(dut, True)


@case
async def lock_refused_fast(dut):
    bench = Bench(dut, "lock_refused_fast", parameters_from_environment())
    await bench.start(20)
    released = await bench.run_until(lambda b: b.state == "ACQUIRE", 15e-6)
    bench.check(released, "loop released")

    # band curve 0.3 % fast at the bottom rail
    mark = bench.time
    shift_oscillator(bench, target_hz(bench) * 1.003, 0.0)
    late = []
    bench.monitors.append(lambda b: late.append(b.loop.late) if b.time > mark + 4e-6 else None)
    declared = await bench.run_until(lambda b: b.output("locked") == 1, 34e-6)
    bench.check(not declared and not any(level for time, level in bench.locked_history if time >= mark),
                "lock never declared")
    share = sum(late) / max(len(late), 1)
    bench.check(bench.loop.vctrl < 0.05 and share > 0.1,
                f"vctrl at its limit ({bench.loop.vctrl:.3f} V), late high {share * 100:.0f} % "
                f"of the time")
    bench.check(bench.state == "LOCK", f"sequence waits in LOCK ({bench.state})")
    finish(bench)


# ----------------------------------------------------------------------------
# Calibrations that cannot succeed
# ----------------------------------------------------------------------------
FAILED_VALUES = dict(loop_enable=0, preset=1, locked=0, duty=16, skew=16, select=0,
                     compare_clock=0)


async def no_band(dut, name, scale, band):
    bench = Bench(dut, name, parameters_from_environment())
    shift_oscillator(bench, bench.loop.frequency_hz * scale, bench.loop.vctrl)
    await bench.start(20)
    failed = await bench.run_until(lambda b: b.state == "FAIL", 15e-6)
    bench.check(failed, "band search ends in FAIL")
    await bench.run_for(2e-6)
    values = {name: bench.output(name) for name in FAILED_VALUES}
    wrong = {name: value for name, value in values.items() if value != FAILED_VALUES[name]}
    bench.check(not wrong and bench.output("band") == band,
                f"loop open at the preset, band {bench.output('band')}, trims at mid {wrong or ''}")
    await check_status(bench, STATUS_NO_BAND, 0x1f, "cal_fail[0] alone")
    finish(bench)


@case
async def no_band_too_slow(dut):
    await no_band(dut, "no_band_too_slow", 0.5, 15)


@case
async def no_band_too_fast(dut):
    await no_band(dut, "no_band_too_fast", 1.5, 0)


@case
async def trim_saturates(dut):
    parameters = copy.deepcopy(parameters_from_environment())
    # an I-to-Q error of 20 deg, beyond the skew trim's 8 deg
    for name, values in parameters.spacing_deg.items():
        parameters.spacing_deg[name] = [values[0] + 10, values[1] - 10, values[2] + 10, values[3] - 10]
    bench = Bench(dut, "trim_saturates", parameters)
    await bench.start(20)
    done = await bench.run_until(lambda b: b.state == "LOCK", LOCK_LIMIT_S)
    bench.check(done, "trims finished")
    skew = bench.output("skew")
    bench.check(skew in (0, 31), f"skew code saturated at {skew}")
    bench.check(bench.output("loop_enable") == 1 and bench.output("preset") == 0,
                "loop stays closed")
    locked = await bench.wait_locked(LOCK_LIMIT_S)
    bench.check(locked, "locked beside the failed trim")
    await check_status(bench, STATUS_SATURATED | STATUS_LOCKED, 0x1f, "cal_fail[1] beside locked")
    finish(bench)


# ----------------------------------------------------------------------------
# Lock time for the blocks bench
# ----------------------------------------------------------------------------
@cocotb.test(skip=os.environ.get("LOGIC_LOCK_RESULT") is None)
async def lock_time(dut):
    divide = int(os.environ.get("LOGIC_LOCK_DIVIDE", "20"))
    bench = Bench(dut, f"lock_time_n{divide}", parameters_from_environment())
    _, lock_time = await lock_from_reset(bench, divide)
    result = dict(lock_time_us=None if lock_time is None else lock_time * 1e6,
                  band=bench.output("band"), duty=bench.output("duty"), skew=bench.output("skew"),
                  vctrl=bench.loop.vctrl, failures=bench.failures, messages=bench.messages)
    Path(os.environ["LOGIC_LOCK_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
    finish(bench)
