# ----------------------------------------------------------------------------
# test_loop.py    lock figures from known closed-loop waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gazquad import loop, measure, spice
from test_measure import square

VDD = 1.8
STOP = 1.2e-6


def waveforms(feedback_offset, supply_current=-2e-3):
    time, reference = square(50e6, stop=STOP, step=10e-12, delay=5e-9)
    _, feedback = square(50e6, stop=STOP, step=10e-12, delay=5e-9 + feedback_offset)
    phases = [square(500e6, stop=STOP, step=10e-12, delay=1e-9 + k * 0.5e-9)[1] for k in range(4)]
    waves = {"ref": reference, "fb": feedback, "vctrl": np.full(time.size, 0.9),
             "idd": np.full(time.size, supply_current)}
    waves.update(dict(zip(("i", "q", "ib", "qb"), phases)))
    return time, waves


def test_lock_figures_of_known_loop():
    time, waves = waveforms(12e-12)
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["spacings_deg"] == pytest.approx([90, 90, 90, 90], abs=0.1)


def test_lock_error_is_a_magnitude_with_a_signed_mean():
    time, waves = waveforms(-12e-12)
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(-12, abs=0.5)


def test_power_must_come_from_the_supply():
    time, waves = waveforms(0.0, supply_current=2e-3)
    with pytest.raises(measure.MeasurementError):
        loop.lock_figures(time, waves, VDD)


def start_up_feedback(stop=100e-9, step=10e-12):
    """Feedback with a short first period, as the divider gives after start-up."""
    time = np.arange(0.0, stop, step)
    edges = [6e-9, 18e-9, 38e-9, 58e-9, 78e-9, 98e-9]
    value = np.zeros(time.size)
    for edge in edges:
        value[(time >= edge) & (time < edge + 10e-9)] = VDD
    return time, value, edges


def test_first_reference_edge_skips_the_short_start_up_period():
    time, feedback, edges = start_up_feedback()
    edge = loop.first_reference_edge(time, feedback, VDD)
    assert edges[2] - edge == pytest.approx(1.04e-9, abs=20e-12)


def test_first_reference_edge_of_a_steady_divider():
    time, feedback = square(50e6, stop=100e-9, step=10e-12, delay=7e-9)
    edge = loop.first_reference_edge(time, feedback, VDD)
    first = measure.crossings(time, feedback, VDD / 2, "rise")[1]
    assert first - edge == pytest.approx(1.04e-9, abs=1e-12)


def test_first_reference_edge_needs_feedback():
    time = np.linspace(0, 60e-9, 100)
    with pytest.raises(measure.MeasurementError):
        loop.first_reference_edge(time, np.zeros(100), VDD)


def test_record_with_wrong_columns_fails(tmp_path):
    record = tmp_path / "loop.txt"
    record.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(spice.SimulationError):
        loop.read_record(record)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spice.SimulationError):
        loop.read_record(empty)


# ----------------------------------------------------------------------------
# Unequal duty
# ----------------------------------------------------------------------------
def test_rising_edges_only_on_every_input():
    # ref at 50 %, fb at 25 % as from the divider, and four output phases whose
    # high times differ, so a falling edge anywhere moves a figure by nanoseconds
    # or tens of degrees.
    time, waves = waveforms(12e-12)
    waves["fb"] = square(50e6, duty=0.25, stop=STOP, step=10e-12, delay=5e-9 + 12e-12)[1]
    for k, (name, duty) in enumerate(zip(("i", "q", "ib", "qb"), (0.35, 0.6, 0.45, 0.55))):
        waves[name] = square(500e6, duty=duty, stop=STOP, step=10e-12, delay=1e-9 + k * 0.5e-9)[1]
    figures = loop.lock_figures(time, waves, VDD)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.5)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["spacings_deg"] == pytest.approx([90, 90, 90, 90], abs=0.1)


# ----------------------------------------------------------------------------
# Free-running frequency and the vctrl load record
# ----------------------------------------------------------------------------
def test_free_running_frequency_skips_the_start_up_period():
    time, feedback, _ = start_up_feedback()
    assert loop.free_running_hz(time, feedback, VDD) == pytest.approx(1e9, rel=5e-4)
    time, feedback = square(50.02e6, duty=0.3, stop=200e-9, step=5e-12, delay=7e-9)
    assert loop.free_running_hz(time, feedback, VDD) == pytest.approx(1.0004e9, rel=2e-5)
    assert loop.free_running_hz(time, feedback, VDD, divide=16) == pytest.approx(0.80032e9, rel=2e-5)


def test_free_running_frequency_needs_steady_periods():
    time = np.arange(0.0, 60e-9, 10e-12)
    feedback = np.zeros(time.size)
    for edge in (5e-9, 17e-9, 40e-9):
        feedback[(time >= edge) & (time < edge + 5e-9)] = VDD
    with pytest.raises(measure.MeasurementError):
        loop.free_running_hz(time, feedback, VDD)
    with pytest.raises(measure.MeasurementError):
        loop.free_running_hz(time, np.zeros(time.size), VDD)


def test_admittance_record_is_read_and_checked(tmp_path):
    record = tmp_path / "load.txt"
    record.write_text("1e6 8e-5 1e6 3e-5\n2e6 8.5e-5 2e6 4e-5\n4e6 8.6e-5 4e6 5e-5\n")
    frequencies, admittance = loop.read_admittance(record)
    assert frequencies == pytest.approx([1e6, 2e6, 4e6])
    assert admittance[1] == pytest.approx(8.5e-5 + 4e-5j)
    for text in ("1e6 8e-5 1e6\n2e6 8e-5 2e6\n", "1e6 8e-5 1e6 nan\n2e6 8e-5 2e6 1e-5\n",
                 "2e6 8e-5 2e6 1e-5\n1e6 8e-5 1e6 1e-5\n", "1e6 8e-5 1e6 1e-5\n", ""):
        record.write_text(text)
        with pytest.raises(spice.SimulationError):
            loop.read_admittance(record)


def test_load_deck_probes_the_open_loop_at_its_start(tmp_path):
    text = loop.load_deck("load", tmp_path / "h.spice", tmp_path / "c.spice", 9, 0.82)
    assert "iprobe  0      vctrl  dc 0 ac 1" in text
    # an inductor holds vctrl exactly at its start, where leakage moved it through 1 GOhm
    assert "lhold   vctrl  held   1k" in text and "rhold" not in text
    lines = text.splitlines()
    assert ".tran" not in text and not any(line.startswith(".ic") for line in lines)
    # the divider's outputs are held in the state that ck high gives, with no shunt
    assert "rshunt" not in text
    for hold in ("lhold_i   xdut.i_core   0     1k", "lhold_ib  xdut.ib_core  high  1k",
                 "lhold_q   xdut.q_core   high  1k", "lhold_qb  xdut.qb_core  0     1k",
                 "vhigh     high          0     {vdd}"):
        assert hold in lines
    assert text.rstrip().endswith(".end")
    parameters = dict(line.split()[1::2] for line in text.splitlines()
                      if line.startswith(".param ") and "=" in line and len(line.split()) == 4)
    assert float(parameters["vctrl_start"]) == 0.82 and parameters["band"] == "9"
    assert float(parameters["first_edge"]) >= 1.0
    deck = tmp_path / "bench.spice"
    deck.write_text("* no start state\n.param band = 1\n")
    with pytest.raises(spice.SimulationError):
        loop.load_deck("load", tmp_path / "h.spice", tmp_path / "c.spice", 9, 0.82, bench=deck)


def test_reference_driver_delay_known_answer():
    # source edges at 10 ns + k * 20 ns, ref crossing vdd/2 146 ps later (50 ps ramps)
    time, reference = square(50e6, duty=0.5, stop=100e-9, step=2e-12, delay=10.121e-9)
    delay = loop.reference_driver_delay(time, reference, VDD, 10e-9)
    assert delay == pytest.approx(146e-12, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        loop.reference_driver_delay(time, np.zeros(time.size), VDD, 10e-9)
    with pytest.raises(measure.MeasurementError):
        loop.reference_driver_delay(time, reference, VDD, 10.5e-9)


def test_open_values_run_the_reference_with_the_loop_open():
    values = loop.open_values(9, 0.82, 80e-9)
    assert values["first_edge"] < 80e-9
    assert values["first_edge"] - values["enable_lead"] > 80e-9


def test_hold_currents_are_read_and_held_to_leakage():
    output = "hold_i = 3.5e-10\nhold_ib = -1.2e-11\nhold_q = -1.3e-11\nhold_qb = 1.0e-09\n"
    currents = loop.hold_currents(output)
    assert currents == pytest.approx({"hold_i": 3.5e-10, "hold_ib": -1.2e-11,
                                      "hold_q": -1.3e-11, "hold_qb": 1.0e-9})
    # a hold that fights the divider, of either sign, and a missing or garbled current fail
    for bad in (output.replace("hold_ib = -1.2e-11", "hold_ib = -2.4e-3"),
                output.replace("hold_i = 3.5e-10", "hold_i = 1.1e-6"),
                output.replace("hold_qb = 1.0e-09\n", ""),
                output.replace("hold_q = -1.3e-11", "hold_q = nan"),
                output.replace("hold_q = -1.3e-11", "hold_q = 1.3e-11 A")):
        with pytest.raises(spice.SimulationError):
            loop.hold_currents(bad)


def test_loop_deck_sets_the_divider_state_unless_told_not_to(tmp_path):
    values = loop.open_values(9, 0.82, 80e-9)
    state = ".ic v(xdut.i_core)=0 v(xdut.ib_core)={vdd} v(xdut.q_core)={vdd} v(xdut.qb_core)=0"
    text = loop.deck("loop", tmp_path / "h.spice", tmp_path / "c.spice", values)
    assert state in text.splitlines()
    text = loop.deck("loop", tmp_path / "h.spice", tmp_path / "c.spice", values,
                     divider_state=False)
    assert "v(xdut.i_core)" not in text and ".ic v(xdut.xring.p1)=0" in text
    deck = tmp_path / "bench.spice"
    deck.write_text("* no divider state\n.param band = 1\n")
    with pytest.raises(spice.SimulationError):
        loop.deck("loop", tmp_path / "h.spice", tmp_path / "c.spice", values, bench=deck)


# ----------------------------------------------------------------------------
# Resting detector and comparator of the settling run
# ----------------------------------------------------------------------------
def instances(text, cell):
    """Instance name -> fields (nodes, cell or model, parameters) of one subcircuit."""
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.lower().startswith(f".subckt {cell} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return {line.split()[0].lower(): line.split()[1:] for line in lines}


def test_settling_cells_replace_the_idle_detector_and_comparator(tmp_path):
    from benches import gazquad_bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt spacing_detector a b\n.ends spacing_detector\n")
    text = gazquad_bench.settling_netlist(tmp_path / "settling", netlist).read_text()
    include = text.index(f".include {netlist.resolve()}")
    for cell in ("ring", "quad_divider", "feedback_divider", "spacing_detector", "comparator"):
        assert -1 < text.lower().index(f".subckt {cell} ") < include
    # the pump takes its current from the bias, which stays transistors
    assert ".subckt bias " not in text.lower()


def test_resting_detector_keeps_every_tap_device():
    real = instances((spice.ROOT / "circuits" / "spacing_detector.spice").read_text(),
                     "spacing_detector")
    resting = instances((spice.ROOT / "benches" / "behavioural" / "resting.spice").read_text(),
                        "spacing_detector")
    taps = {name: fields for name, fields in real.items()
            if fields[-1] in ("detector_edge", "detector_divider_load")}
    assert len(taps) == 9
    for name, fields in taps.items():
        assert resting[name][0] == fields[0] and resting[name][-1] == fields[-1]
    # each tap gate's enable is a gate of the real detector's on tied inputs alone
    enables = {fields[1] for fields in resting.values() if fields[-1] == "detector_edge"}
    assert enables == {"i_on", "q_on", "ck_on"}
    for enable in enables:
        drivers = [fields for fields in resting.values() if fields[-4:-3] == [enable]]
        assert len(drivers) == 1 and set(drivers[0][:-4]) <= {"vdd", "vss"}


def test_resting_comparator_is_the_real_preamplifier():
    text = (spice.ROOT / "circuits" / "comparator.spice").read_text()
    real = instances(text, "comparator")
    resting = instances((spice.ROOT / "benches" / "behavioural" / "resting.spice").read_text(),
                        "comparator")
    preamplifier = text[text.index("* Preamplifier bias"):text.index("* StrongARM latch")]
    names = {line.split()[0].lower() for line in preamplifier.splitlines()
             if line.startswith("X")}
    assert len(names) == 13
    devices = {name: fields for name, fields in resting.items() if name.startswith("x")}
    assert devices == {name: real[name] for name in names}
