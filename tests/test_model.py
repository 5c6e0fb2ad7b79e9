# ----------------------------------------------------------------------------
# test_model.py   edge-by-edge model against the linear loop
# ----------------------------------------------------------------------------
import dataclasses
import json
import math

import numpy as np
import pytest

from gazquad import loopgain, model

PERIOD = 1 / model.REFERENCE_HZ
KVCO = 250e6


def linear_parameters(**changes):
    """A loop the linear model describes well: small C2, fast V-to-I, no mismatch."""
    knots = [[[0.45, 800.0 + 10 * band], [1.35, 800.0 + 10 * band + KVCO * 0.9e-6]]
             for band in range(model.BANDS)]
    values = dict(
        corner="tt", vdd=1.8, pump_ua=[71.0, 80.0, 89.0], mismatch_pct=0.0, overlap_ps=200.0,
        r1_kohm=12.0, c1_pf=28.7, c2_pf=0.2, extra_load_pf=0.0, preset_kohm=3.0, bands=knots,
        vi_pole_mhz=5000.0, vi_delay_ps=0.0, divider_delay_ps=300.0, flag_delay_ns=2.0,
        detector_gain_mv_per_deg=9.0, dac_step_mv=-1.2, zero_offset_mv=0.4, offset_sigma_mv=1.5,
        spacing_deg={"mid": [90.5, 89.5, 90.5, 89.5], "duty0": [76.5, 103.6, 76.4, 103.5],
                     "duty31": [103.9, 76.1, 103.9, 76.1], "skew0": [80.8, 99.2, 80.8, 99.2],
                     "skew31": [99.7, 80.3, 99.7, 80.3]},
        ck_duty_pct=[42.0, 49.8, 57.2])
    values.update(changes)
    return model.Parameters(**values)


def lock_start(parameters, band=8, ratio=2):
    """vctrl that puts the band at N times the reference."""
    target = model.DIVIDES[ratio] * model.REFERENCE_HZ
    (v0, f0), (v1, f1) = parameters.bands[band][0], parameters.bands[band][-1]
    return v0 + (target / 1e6 - f0) / (f1 - f0) * (v1 - v0)


def phase_step(parameters, step_s, cycles=60, sample_phase=0.5):
    """Reference moved step_s early at the first edge; C1 node and vctrl once a cycle."""
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=lock_start(parameters))
    loop.set_controls(loop_enable=True)
    first = 20e-9
    loop.align_feedback(first + step_s)
    integral, vctrl, times = [], [], []
    for k in range(cycles):
        edge = first + k * PERIOD
        loop.advance(edge, reference_edge=True)
        loop.advance(edge + sample_phase * PERIOD)
        times.append(edge + sample_phase * PERIOD - first)
        integral.append(loop.state[0])
        vctrl.append(loop.vctrl)
    start = lock_start(parameters)
    return np.array(times), np.array(integral) - start, np.array(vctrl) - start


def linear_step(parameters, times, step_s, pump_scale=1.0, kvco_scale=1.0):
    # A charge packet at each edge stands for the mean current over the period that
    # follows it, so the staircase meets the continuous curve half a period later.
    return loopgain.integral_step(
        times + PERIOD / 2, step_s, parameters.pump_a(2) * pump_scale, KVCO * kvco_scale, 20,
        parameters.r1_kohm * 1e3, parameters.c1_pf * 1e-12, parameters.c2_pf * 1e-12,
        model.REFERENCE_HZ)


def relative_error(result, expected):
    return np.max(np.abs(result - expected)) / np.max(np.abs(expected))


# ----------------------------------------------------------------------------
# Step against the linear loop
# ----------------------------------------------------------------------------
def test_step_follows_the_linear_loop():
    # The sampled loop leads the continuous one by about 6 % of the peak in the first
    # cycles, where a packet is a large part of the correction.
    parameters = linear_parameters()
    times, integral, _ = phase_step(parameters, 1e-9)
    expected = linear_step(parameters, times, 1e-9)
    assert relative_error(integral, expected) < 0.08
    assert np.max(integral) == pytest.approx(np.max(expected), rel=0.03)


@pytest.mark.parametrize("pump_scale, kvco_scale", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_step_tells_a_factor_of_two(pump_scale, kvco_scale):
    parameters = linear_parameters()
    times, integral, _ = phase_step(parameters, 1e-9)
    wrong = linear_step(parameters, times, 1e-9, pump_scale, kvco_scale)
    assert relative_error(integral, wrong) > 0.2


def test_early_and_late_reference_move_vctrl_opposite_ways():
    # first packet: 89 uA for 1 ns onto C1 and C2, 3.1 mV
    parameters = linear_parameters()
    _, rising, _ = phase_step(parameters, 1e-9, cycles=5)
    _, falling, _ = phase_step(parameters, -1e-9, cycles=5)
    assert rising[0] == pytest.approx(3.0e-3, rel=0.05)
    assert falling[0] == pytest.approx(-3.0e-3, rel=0.05)


def test_feedback_edges_settle_on_the_reference():
    parameters = linear_parameters()
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=lock_start(parameters))
    loop.set_controls(loop_enable=True)
    loop.align_feedback(21e-9)
    feedback = []
    for k in range(150):
        feedback += loop.advance(20e-9 + k * PERIOD, reference_edge=True)
    errors = np.array(feedback[-10:]) - (20e-9 + PERIOD * np.arange(len(feedback) - 10, len(feedback)))
    assert np.max(np.abs(errors)) < 2e-12
    assert len(feedback) in (149, 150)


def test_mismatch_sets_the_static_offset():
    # Equal charge in lock: (1 + m/2)(overlap + offset) = (1 - m/2) overlap
    parameters = linear_parameters(mismatch_pct=1.0)
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=lock_start(parameters))
    loop.set_controls(loop_enable=True)
    loop.align_feedback(20e-9)
    feedback = []
    for k in range(300):
        feedback += loop.advance(20e-9 + k * PERIOD, reference_edge=True)
    offset = feedback[-1] - (20e-9 + PERIOD * (len(feedback) - 1))
    expected = -2 * 200e-12 * 0.01 / (2 + 0.01)
    assert offset == pytest.approx(expected, abs=0.1e-12)


# ----------------------------------------------------------------------------
# PFD flags, enables and preset
# ----------------------------------------------------------------------------
def flags_after(step_s):
    parameters = linear_parameters()
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=lock_start(parameters))
    loop.set_controls(loop_enable=True)
    loop.align_feedback(20e-9 - step_s)
    loop.advance(20e-9, reference_edge=True)
    loop.advance(26e-9)
    return loop.early, loop.late


def test_early_flags_late_feedback_and_late_flags_early_feedback():
    assert flags_after(-3e-9) == (True, False)
    assert flags_after(3e-9) == (False, True)
    assert flags_after(-1e-9) == (False, False)
    assert flags_after(1e-9) == (False, False)


def test_disabled_loop_holds_vctrl_and_counts_feedback():
    parameters = linear_parameters()
    loop = model.Loop(parameters, ratio=0, band=8, vctrl=0.8)
    feedback = []
    for k in range(1, 65):
        feedback += loop.advance(k * PERIOD, reference_edge=True)
    assert loop.vctrl == pytest.approx(0.8, abs=1e-9)
    expected = 64 * PERIOD * loop.frequency_hz / 16
    assert len(feedback) == pytest.approx(expected, abs=1)
    assert not loop.early and not loop.late


def test_preset_pulls_both_nodes_to_mid_supply():
    parameters = linear_parameters()
    loop = model.Loop(parameters, band=8, vctrl=0.3)
    loop.set_controls(preset=True)
    loop.advance(2e-6)
    assert loop.vctrl == pytest.approx(0.9, abs=1e-3)
    assert loop.state[0] == pytest.approx(0.9, abs=1e-3)


def test_next_feedback_edge_is_where_the_edge_comes():
    parameters = linear_parameters()
    loop = model.Loop(parameters, band=3, vctrl=0.7)
    predicted = loop.next_feedback_edge()
    assert loop.advance(predicted - 1e-12) == []
    assert loop.advance(predicted + 1e-12) == [pytest.approx(predicted, abs=1e-15)]


def test_band_and_ratio_change_the_feedback_rate():
    parameters = linear_parameters()
    loop = model.Loop(parameters, ratio=2, band=0, vctrl=0.9)
    slow = loop.frequency_hz
    loop.set_controls(band=15)
    assert loop.frequency_hz - slow == pytest.approx(150e6, rel=1e-6)
    loop.set_controls(ratio=0)
    assert loop.divide == 16
    with pytest.raises(model.ModelError):
        loop.set_controls(band=16)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
def test_spacings_follow_the_trim_table():
    detector = model.Detector(linear_parameters())
    assert detector.spacings_deg(16, 16) == pytest.approx([90.5, 89.5, 90.5, 89.5])
    assert detector.spacings_deg(0, 16) == pytest.approx([76.5, 103.6, 76.4, 103.5])
    assert detector.spacings_deg(16, 31) == pytest.approx([99.7, 80.3, 99.7, 80.3])
    assert detector.spacings_deg(8, 16)[0] == pytest.approx((90.5 + 76.5) / 2)
    with pytest.raises(model.ModelError):
        detector.spacings_deg(32, 16)


def test_decision_turns_at_the_offset_and_with_the_error():
    detector = model.Detector(linear_parameters(offset_sigma_mv=0.0))
    # zero source: 0.4 mV offset against -1.2 mV a code
    assert detector.decision(1, 64, 16, 16)
    assert not detector.decision(1, 65, 16, 16)
    # I-to-Q at mid: (90.5 + 90.5 - 89.5 - 89.5) / 2 = 1 deg, so 9 mV above the offset
    assert detector.difference_mv(5, 64, 16, 16) == pytest.approx(9.4)
    assert not detector.decision(5, 64, 0, 16)
    assert detector.decision(5, 64, 31, 16)


def test_offset_depends_on_the_seed():
    parameters = linear_parameters()
    offsets = {model.Detector(parameters, seed).offset_mv for seed in range(5)}
    assert len(offsets) == 5
    assert model.Detector(parameters, 3).offset_mv == model.Detector(parameters, 3).offset_mv


def test_reverse_sources_read_the_error_negated():
    detector = model.Detector(linear_parameters(offset_sigma_mv=0.0))
    assert detector.error_deg(5, 16, 16) == pytest.approx(1.0)
    assert detector.error_deg(13, 16, 16) == pytest.approx(-1.0)
    for source in (3, 4, 5):
        assert detector.error_deg(source | 8, 0, 31) == pytest.approx(-detector.error_deg(source, 0, 31))
    assert detector.error_deg(9, 0, 31) == 0.0
    assert detector.error_deg(10, 0, 31) == 0.0


def test_route_offset_of_both_polarities_cancels_in_the_chop():
    parameters = linear_parameters(offset_sigma_mv=0.0)
    plain = model.Detector(parameters)
    routed = model.Detector(parameters, route_offsets_mv={5: 4.0, 13: 4.0})

    def chopped(detector):
        return detector.difference_mv(5, 64, 16, 16) - detector.difference_mv(13, 64, 16, 16)

    assert chopped(routed) == pytest.approx(18.0)
    assert chopped(plain) == pytest.approx(18.0)
    assert routed.difference_mv(5, 64, 16, 16) - plain.difference_mv(5, 64, 16, 16) == pytest.approx(4.0)
    assert routed.difference_mv(1, 64, 16, 16) == pytest.approx(plain.difference_mv(1, 64, 16, 16))


def test_route_offset_garbled_or_without_a_route_fails():
    parameters = linear_parameters()
    with pytest.raises(model.ModelError):
        model.Detector(parameters, route_offsets_mv={1: 2.0})
    with pytest.raises(model.ModelError):
        model.Detector(parameters, route_offsets_mv={5: float("nan")})
    with pytest.raises(model.ModelError):
        model.Detector(parameters).error_deg(16, 16, 16)
    with pytest.raises(model.ModelError):
        model.Detector(parameters).error_deg(6, 16, 16)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    parameters = model.Parameters.nominal("tt")
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    assert model.Parameters.from_json(path) == parameters
    loop_only = parameters.loop_only()
    loop_only.to_json(path)
    assert not model.Parameters.from_json(path).has_detector


def garble(data, case):
    if case == "missing":
        del data["r1_kohm"]
    elif case == "unknown":
        data["r2_kohm"] = 1.0
    elif case == "text":
        data["c1_pf"] = "28.7"
    elif case == "negative":
        data["r1_kohm"] = -12.0
    elif case == "nan":
        data["overlap_ps"] = float("nan")
    elif case == "bands":
        data["bands"] = data["bands"][:15]
    elif case == "falling":
        data["bands"][4] = data["bands"][4][::-1]
    elif case == "pumps":
        data["pump_ua"] = [71.0, 80.0]
    elif case == "half_detector":
        data["dac_step_mv"] = None
    elif case == "negative_node":
        data["down_node_pf"] = -0.03
    elif case == "text_node":
        data["up_node_pf"] = "0.07"
    return data


@pytest.mark.parametrize("case", ["missing", "unknown", "text", "negative", "nan", "bands",
                                  "falling", "pumps", "half_detector", "negative_node",
                                  "text_node"])
def test_garbled_parameters_fail(tmp_path, case):
    path = tmp_path / "parameters.json"
    model.Parameters.nominal("tt").to_json(path)
    data = garble(json.loads(path.read_text()), case)
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "null"])
def test_unreadable_parameter_files_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(tmp_path / "absent.json")


def test_unknown_corner_has_no_nominal():
    with pytest.raises(model.ModelError):
        model.Parameters.nominal("nokit")


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def block_figures(offset_ps):
    figures = {"pfd_overlap_ps": 240.0, "pump_lock_static_offset_ps": offset_ps,
               "loop_filter_r1_kohm": 12.6, "loop_filter_c1_pf": 28.7, "loop_filter_c2_pf": 1.8,
               "loop_filter_preset_settle_us": 0.46, "feedback_divider_delay_ps": 290.0,
               "charge_pump_icp_r0_ua": 70.0, "charge_pump_icp_r1_ua": 79.0,
               "charge_pump_icp_r2_ua": 88.0, "charge_pump_node_up_pf": 0.07,
               "charge_pump_node_dn_pf": 0.035}
    bands = linear_parameters().bands
    return model.Parameters.from_figures(figures, "tt", 1.8, bands, 35.0, 500.0, 0.09)


def test_switched_nodes_come_from_the_pump_testbench():
    parameters = block_figures(0.0)
    assert (parameters.up_node_pf, parameters.down_node_pf) == (0.07, 0.035)
    figures = {"pfd_overlap_ps": 240.0, "pump_lock_static_offset_ps": 0.0,
               "loop_filter_r1_kohm": 12.6, "loop_filter_c1_pf": 28.7, "loop_filter_c2_pf": 1.8,
               "loop_filter_preset_settle_us": 0.46, "feedback_divider_delay_ps": 290.0,
               "charge_pump_icp_r0_ua": 70.0, "charge_pump_icp_r1_ua": 79.0,
               "charge_pump_icp_r2_ua": 88.0, "charge_pump_node_up_pf": 0.07}
    with pytest.raises(KeyError):
        model.Parameters.from_figures(figures, "tt", 1.8, linear_parameters().bands, 35.0,
                                      500.0, 0.09)


def test_static_offset_gives_the_mismatch_sign():
    # fb 2 ps late in lock: up (242 ps) and down (240 ps) carry equal charge
    late = block_figures(2.0)
    early = block_figures(-2.0)
    assert late.mismatch_pct == pytest.approx(-100 * 2 / 241, rel=1e-6)
    assert early.mismatch_pct == pytest.approx(100 * 2 / 239, rel=1e-6)
    assert late.pump_ua == [70.0, 79.0, 88.0]
    assert not late.has_detector
    # 0.46 us from 0 V into 10 mV of 0.9 V on 28.7 pF
    assert late.preset_kohm == pytest.approx(0.46e-6 / (28.7e-12 * math.log(90)) / 1e3)


def test_vi_fit_recovers_pole_and_delay():
    frequencies = np.array(model.VI_FREQUENCIES_HZ)
    lags = np.degrees(np.arctan(frequencies / 30e6)) + 360 * frequencies * 1.5e-9
    pole, delay = model.fit_vi(30e6, frequencies, lags)
    assert pole == 30e6
    assert delay == pytest.approx(1.5e-9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.fit_vi(30e6, frequencies, -lags)
    with pytest.raises(model.ModelError):
        model.fit_vi(float("nan"), frequencies, lags)


def test_band_knots_take_the_local_points_in_order():
    table = {"control_range": [0.45, 1.35],
             "bands": [{"band": b, "f_low_mhz": 800.0 + b, "f_high_mhz": 1000.0 + b} for b in range(16)]}
    bands = model.band_knots(table, [[[0.95, 915.0], [0.87, 905.0]]], [5])
    assert bands[5] == [[0.45, 805.0], [0.87, 905.0], [0.95, 915.0], [1.35, 1005.0]]
    assert bands[4] == [[0.45, 804.0], [1.35, 1004.0]]


# ----------------------------------------------------------------------------
# Agreement figure
# ----------------------------------------------------------------------------
def agreement_case(parameters, scale):
    vctrl = lock_start(parameters)
    edges = 23e-9 + PERIOD * np.arange(40)
    samples = edges + PERIOD / 2
    reference, _ = model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples,
                                        np.full(samples.shape, vctrl) + np.linspace(0, 1e-3, samples.size))
    transistor = reference[0] + scale * (reference - reference[0])
    return model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples, transistor)


def test_agreement_reads_zero_for_itself_and_half_for_double():
    parameters = linear_parameters()
    _, same = agreement_case(parameters, 1.0)
    _, double = agreement_case(parameters, 2.0)
    assert same == pytest.approx(0.0, abs=1e-6)
    assert double == pytest.approx(50.0, rel=1e-6)


def test_agreement_refuses_bad_records():
    parameters = linear_parameters()
    edges = 23e-9 + PERIOD * np.arange(10)
    samples = edges + PERIOD / 2
    with pytest.raises(model.ModelError):
        model.step_agreement(parameters, 8, 0.9, edges, 20e-9, 24e-9, samples, np.zeros(9))
    with pytest.raises(model.ModelError):
        model.step_agreement(parameters, 8, 0.9, edges, 20e-9, 24e-9, samples, np.full(10, 0.9))
    with pytest.raises(model.ModelError):
        model.step_agreement(parameters, 8, 0.9, edges[::-1], 20e-9, 24e-9, samples, np.zeros(10))


def test_agreement_starts_at_the_given_frequency():
    # transistor record made by the model itself running 0.05 % fast
    parameters = linear_parameters()
    vctrl = lock_start(parameters)
    edges = 23e-9 + PERIOD * np.arange(12)
    samples = edges + PERIOD / 2
    fast = 20 * model.REFERENCE_HZ * 1.0005
    record, _ = model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples,
                                     np.linspace(vctrl, vctrl + 1e-3, samples.size),
                                     frequency_hz=fast)
    _, same = model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples, record,
                                   frequency_hz=fast)
    _, nominal = model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples, record)
    assert same == pytest.approx(0.0, abs=1e-6)
    assert nominal > 20
    for frequency in (math.nan, -1e9, 0.0):
        with pytest.raises(model.ModelError):
            model.step_agreement(parameters, 8, vctrl, edges, 20e-9, 24e-9, samples, record,
                                 frequency_hz=frequency)


# ----------------------------------------------------------------------------
# Lagging load on vctrl
# ----------------------------------------------------------------------------
def kick(parameters, times, step=10e-3):
    """vctrl after a charge lands on the node, with R1 open and the loop disabled."""
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=0.9)
    loop.state[1] += step
    values = []
    for time in times:
        loop.advance(time)
        values.append(loop.vctrl - 0.9)
    return np.array(values)


def test_lagging_load_hands_its_charge_back():
    # Cx = 0.4 pF on 0.6 pF: 10 mV at once, 10 * 1.0 / 0.6 mV once the follower has
    # caught up, with the difference decaying over tau * (C + Cx) / C
    parameters = linear_parameters(r1_kohm=1e9, c2_pf=0.6, lagging_load_pf=0.4, load_lag_ns=3.0)
    settle = 3e-9 * 1.0 / 0.6
    values = kick(parameters, [1e-12, settle, 20 * settle])
    assert values[0] == pytest.approx(10e-3, rel=1e-3)
    assert values[1] == pytest.approx(10e-3 * (1 + 0.4 / 0.6 * (1 - math.exp(-1))), rel=1e-3)
    assert values[2] == pytest.approx(10e-3 / 0.6, rel=1e-3)
    plain = kick(linear_parameters(r1_kohm=1e9, c2_pf=0.6), [1e-12, settle, 20 * settle])
    assert plain == pytest.approx(np.full(3, 10e-3), rel=1e-6)


def test_no_lagging_load_leaves_the_step_alone():
    times, integral, vctrl = phase_step(linear_parameters(), 1e-9, cycles=20)
    _, integral_zero, vctrl_zero = phase_step(linear_parameters(lagging_load_pf=0.0,
                                                                load_lag_ns=7.0), 1e-9, cycles=20)
    assert np.array_equal(integral, integral_zero) and np.array_equal(vctrl, vctrl_zero)


def node_admittance(frequencies, plain, lagging, lag, r1=11.5e3, c1=43e-12, c2=0.6e-12):
    s = 2j * np.pi * frequencies
    return s * (c2 + plain) + s * lagging * s * lag / (1 + s * lag) + 1 / (r1 + 1 / (s * c1))


@pytest.mark.parametrize("plain, lagging, lag", [(0.05e-12, 0.4e-12, 5e-9),
                                                 (0.12e-12, 0.2e-12, 1.5e-9)])
def test_lagging_load_fit_known_answer(plain, lagging, lag):
    frequencies = np.logspace(4, 9, 101)
    admittance = node_admittance(frequencies, plain, lagging, lag)
    fitted = model.fit_lagging_load(frequencies, admittance, 11.5, 43.0, 0.6)
    assert fitted == pytest.approx((plain * 1e12, lagging * 1e12, lag * 1e9), rel=0.03)


def test_lagging_load_fit_refuses_garbled_input():
    frequencies = np.logspace(4, 9, 101)
    admittance = node_admittance(frequencies, 0.05e-12, 0.4e-12, 5e-9)
    broken = admittance.copy()
    broken[50] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_lagging_load(frequencies, broken, 11.5, 43.0, 0.6)
    with pytest.raises(model.ModelError):
        model.fit_lagging_load(frequencies[:5], admittance[:5], 11.5, 43.0, 0.6)
    with pytest.raises(model.ModelError):
        model.fit_lagging_load(frequencies, admittance[:-1], 11.5, 43.0, 0.6)
    # an inductive node is no lagging capacitance
    inductive = 1 / (2j * np.pi * frequencies * 1e-6) + 1 / 11.5e3
    with pytest.raises(model.ModelError):
        model.fit_lagging_load(frequencies, inductive, 11.5, 43.0, 0.6)


def test_lagging_load_fit_keeps_both_capacitances_positive():
    # a plain 0.4 pF with a slight lead gives no negative lagging part
    frequencies = np.logspace(4, 9, 101)
    admittance = node_admittance(frequencies, 0.4e-12, 0.0, 5e-9)
    admittance -= node_admittance(frequencies, 0.0, 0.02e-12, 2e-9) - node_admittance(frequencies, 0.0, 0.0, 2e-9)
    plain, lagging, _ = model.fit_lagging_load(frequencies, admittance, 11.5, 43.0, 0.6)
    assert lagging == 0.0
    assert plain == pytest.approx(0.4, rel=0.05)


# ----------------------------------------------------------------------------
# Switched pump nodes
# ----------------------------------------------------------------------------
def pulse(parameters, switch, width=1e-9, after=4e-9):
    """vctrl at the end of one pump pulse and after it, with R1 open."""
    loop = model.Loop(parameters, ratio=2, band=8, vctrl=0.9)
    loop.set_controls(loop_enable=True)
    setattr(loop, switch, True)
    loop.advance(width)
    end = loop.vctrl - 0.9
    setattr(loop, switch, False)
    loop.advance(width + after)
    return end, loop.vctrl - 0.9


def test_switched_nodes_take_their_share_of_each_pulse():
    # 89 uA for 1 ns: 148 mV on 0.6 pF, 74 mV with the 0.6 pF source node beside
    # it, -119 mV with the 0.15 pF sink node; the node leaves with its share
    nodes = linear_parameters(r1_kohm=1e9, c2_pf=0.6, up_node_pf=0.6, down_node_pf=0.15)
    bare = linear_parameters(r1_kohm=1e9, c2_pf=0.6)
    charge = 89e-6 * 1e-9
    assert pulse(bare, "up") == pytest.approx((charge / 0.6e-12,) * 2, rel=1e-6)
    assert pulse(nodes, "up") == pytest.approx((charge / 1.2e-12,) * 2, rel=1e-6)
    assert pulse(nodes, "dn") == pytest.approx((-charge / 0.75e-12,) * 2, rel=1e-6)


def test_switched_nodes_stay_off_vctrl_between_pulses():
    nodes = linear_parameters(r1_kohm=1e9, c2_pf=0.6, up_node_pf=0.6, down_node_pf=0.15)
    bare = linear_parameters(r1_kohm=1e9, c2_pf=0.6)
    times = [1e-12, 2e-9, 5e-9]
    assert np.array_equal(kick(nodes, times), kick(bare, times))


def test_load_run_on_the_transient_fallback_fails(tmp_path, monkeypatch):
    frequencies = np.logspace(6, np.log10(300e6), 40)
    admittance = node_admittance(frequencies, 0.05e-12, 0.4e-12, 5e-9)
    monkeypatch.setattr(model.deck, "read_admittance", lambda path: (frequencies, admittance))
    parameters = linear_parameters(r1_kohm=11.5, c1_pf=43.0, c2_pf=0.6)
    holds = "hold_i = 3e-10\nhold_ib = -1e-11\nhold_q = -1e-11\nhold_qb = 1e-9\n"
    for note, fails in (("Note: Dynamic gmin stepping completed\n" + holds, False),
                        ("Note: Transient op started\nNote: Transient op finished\n" + holds,
                         True),
                        ("Note: Dynamic gmin stepping completed\n"
                         + holds.replace("hold_q = -1e-11", "hold_q = -2e-3"), True)):
        monkeypatch.setattr(model.spice, "run", lambda text, workdir, name, note=note: note)
        if fails:
            with pytest.raises((model.ModelError, model.spice.SimulationError)):
                model.vctrl_load(parameters, 8, 0.8, tmp_path, "h.spice", "c.spice")
        else:
            fitted = model.vctrl_load(parameters, 8, 0.8, tmp_path, "h.spice", "c.spice")
            assert fitted.lagging_load_pf == pytest.approx(0.4, rel=0.03)
