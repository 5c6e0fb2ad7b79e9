# ----------------------------------------------------------------------------
# test_jitter.py  jitter integration, ISF extraction and noise tables
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from gazquad import jitter

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
CHARGE = 2e-15
QMAX = 200e-15


def gamma(phase):
    return 0.3 + 0.8 * np.cos(2 * np.pi * phase) + 0.2 * np.sin(4 * np.pi * phase)


def kicked_record(kicks, drift=0.0, step=1e-12, stop=None):
    """Sine node whose phase steps by gamma * q / qmax at each kick, with a slow chirp."""
    stop = stop or kicks[-1] + 8e-9
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * time / PERIOD + drift * (time / 100e-9) ** 2
    steps = []
    for kick in kicks:
        cycle = (2 * np.pi * kick / PERIOD + drift * (kick / 100e-9) ** 2) / (2 * np.pi) % 1.0
        value = gamma(cycle) * CHARGE / QMAX
        steps.append(value)
        phase = phase + np.where(time >= kick, value, 0.0)
    # rising mid-level crossing at phase 0 of each cycle
    return time, 0.6 + 0.5 * np.sin(phase), np.array(steps)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def test_one_over_f_squared_profile_matches_closed_form():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade: L = 100/f^2, so the
    # integral from 10 kHz to 25 MHz is 100 * (1e-4 - 4e-8) = 9.996e-3, and at a
    # 500 MHz output sqrt(2 * 9.996e-3) / (2 pi 500 MHz) = 45.007 ps.
    offsets = np.geomspace(1e3, 1e8, 41)
    ssb = 100 / offsets ** 2
    assert jitter.integrate_density(offsets, ssb, 10e3, 25e6) == pytest.approx(9.996e-3, rel=1e-6)
    assert jitter.rms_jitter(offsets, ssb, 500e6) == pytest.approx(45.007e-12, rel=1e-4)


def test_flat_and_flicker_segments_are_exact():
    offsets = np.geomspace(1e3, 1e8, 11)
    assert jitter.integrate_density(offsets, np.full(11, 1e-12), 10e3, 25e6) == pytest.approx(
        1e-12 * (25e6 - 10e3), rel=1e-9)
    assert jitter.integrate_density(offsets, 1e-6 / offsets, 10e3, 25e6) == pytest.approx(
        1e-6 * math.log(2500), rel=1e-9)


def test_integration_refuses_bad_spectra():
    offsets = np.geomspace(1e3, 1e8, 11)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_density(offsets, np.full(11, -1.0), 10e3, 25e6)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_density(offsets[::-1], np.full(11, 1.0), 10e3, 25e6)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_density(offsets[:5], np.full(5, 1.0), 10e3, 25e6)
    ssb = np.full(11, 1e-12)
    ssb[3] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrate_density(offsets, ssb, 10e3, 25e6)


def test_white_current_noise_follows_hajimiri():
    # L = Gamma_rms^2 i^2 / (8 pi^2 qmax^2 f^2), with Gamma/qmax in rad/C
    offsets = np.array([1e6])
    sensitivity_rms = 0.5 / QMAX
    phase = jitter.oscillator_phase(offsets, 1e-22, 1e-22, 0.1 / QMAX, sensitivity_rms ** 2)
    expected = 0.25 * 1e-22 / (8 * math.pi ** 2 * QMAX ** 2 * 1e12)
    assert phase[0] / 2 == pytest.approx(expected, rel=1e-9)


def test_flicker_enters_through_the_dc_value_only():
    offsets = np.array([1e4])
    flicker_only = jitter.oscillator_phase(offsets, 1e-20, 0.0, 0.1 / QMAX, 0.25 / QMAX ** 2)
    assert flicker_only[0] == pytest.approx((0.1 / QMAX) ** 2 * 1e-20 / (2 * math.pi * 1e4) ** 2)


# ----------------------------------------------------------------------------
# ISF
# ----------------------------------------------------------------------------
def test_isf_from_a_synthetic_kick_record():
    kicks = 20e-9 + 6.382 * PERIOD * np.arange(28)
    time, node, steps = kicked_record(kicks, drift=0.3)
    phases, measured, period = jitter.kick_response(time, node, kicks, 3e-9)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert measured == pytest.approx(steps, abs=2e-4)
    sensitivity = measured / CHARGE * QMAX
    dc, rms = jitter.isf_moments(phases, sensitivity)
    assert dc == pytest.approx(0.3, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.32 + 0.02), rel=0.03)


def test_an_earlier_edge_is_a_positive_step():
    kicks = np.array([20e-9, 26.382e-9, 32.764e-9])
    time, node, steps = kicked_record(kicks)
    _, measured, _ = jitter.kick_response(time, node, kicks, 3e-9)
    assert np.all(np.sign(measured) == np.sign(steps))


def test_isf_moments_of_a_known_function():
    phases = (0.382 * np.arange(40)) % 1.0
    dc, rms = jitter.isf_moments(phases, np.cos(2 * np.pi * phases) + 1.0)
    assert dc == pytest.approx(1.0, abs=0.01)
    assert rms == pytest.approx(math.sqrt(1.5), rel=0.01)


def test_kicks_without_edges_fail():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(jitter.JitterError):
        jitter.kick_response(time, np.full_like(time, 0.6), [30e-9, 40e-9], 3e-9)
    kicks = np.array([20e-9, 26e-9])
    short_time, short_node, _ = kicked_record(kicks, stop=27e-9)
    with pytest.raises(jitter.JitterError):
        jitter.kick_response(short_time, short_node, kicks, 3e-9)


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------
def test_raw_file_devices_and_classes():
    raw = jitter.read_raw(CASES / "jitter_noise.txt")
    frequency, devices = jitter.device_noise(raw)
    assert frequency.tolist() == [1e3, 1e6]
    assert sorted(devices) == ["rcontrol", "xfilter.xr1", "xvco_bias.xpov"]
    total, flicker = devices["xvco_bias.xpov"]
    assert total.tolist() == [5.0e-22, 1.4e-22]
    assert flicker.tolist() == [4.0e-22, 4.0e-25]
    classes = jitter.classify(devices, jitter.RAIL_CLASSES)
    assert sorted(classes) == ["filter", "mirror"]
    assert classes["filter"][0].tolist() == [2.0e-23, 2.0e-23]


def test_missing_and_garbled_raw_files_fail():
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(CASES / "no_such_file.raw")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(CASES / "jitter_noise_garbled.txt")


def test_negative_density_fails():
    raw = jitter.read_raw(CASES / "jitter_noise.txt")
    raw["onoise.m.xvco_bias.xpov.msky130_fd_pr__pfet_01v8"] = np.array([-5.0e-22, 1.4e-22])
    with pytest.raises(jitter.JitterError):
        jitter.device_noise(raw)


def test_contributions_must_add_up():
    raw = jitter.read_raw(CASES / "jitter_noise.txt")
    raw["onoise_spectrum"] = 2 * raw["onoise_spectrum"]
    with pytest.raises(jitter.JitterError):
        jitter.device_noise(raw)


def test_unclassified_oscillator_device_fails():
    assert jitter.device_class("xvco_bias.xpov") == "mirror"
    assert jitter.device_class("xring.xp2") == "ring"
    assert jitter.device_class("rshunt") is None
    with pytest.raises(jitter.JitterError):
        jitter.device_class("xvco_bias.xnew")


def test_every_noisy_oscillator_bias_device_has_a_class():
    circuit = Path(__file__).resolve().parent.parent / "circuits" / "vco_bias.spice"
    names = [line.split()[0] for line in circuit.read_text().splitlines()
             if line[:1] == "x" and "cap_mim" not in line]
    assert len(names) > 40
    for name in names:
        assert jitter.device_class(f"xvco_bias.{name}") is not None, name
    assert jitter.device_class("xvco_bias.xrf") == "band"
    assert jitter.device_class("xvco_bias.xrv") == "vtoi"


def test_device_paths():
    assert jitter.device_path("onoise.m.xbias.xnk.msky130_fd_pr__nfet_01v8") == "xbias.xnk"
    assert jitter.device_path("onoise_r.xvco_bias.xrv.x0.rbody") == "xvco_bias.xrv"
    assert jitter.device_path("onoise_rshunt") == "rshunt"


# ----------------------------------------------------------------------------
# Worst division ratio
# ----------------------------------------------------------------------------
def test_worst_divide_in_both_orders():
    assert jitter.worst_divide({16: 3e-12, 18: 2e-12, 20: 1e-12}) == (16, 3e-12)
    assert jitter.worst_divide({16: 1e-12, 18: 2e-12, 20: 3e-12}) == (20, 3e-12)
    assert jitter.worst_divide({20: 1e-12, 18: 4e-12, 16: 2e-12}) == (18, 4e-12)


def test_worst_divide_refuses_bad_values():
    with pytest.raises(jitter.JitterError):
        jitter.worst_divide({})
    with pytest.raises(jitter.JitterError):
        jitter.worst_divide({16: float("nan"), 18: 1e-12})


def test_missing_block_figure_fails():
    figures = dict(charge_pump_icp_r2_ua=89, kvco_n20_mhz_per_v=224, vi_bandwidth_n20_mhz=30,
                   vi_delay_n20_ps=2, vctrl_load_n20_pf=0.09, loop_filter_r1_kohm=12.6,
                   loop_filter_c1_pf=28.7, loop_filter_c2_pf=1.79, pfd_overlap_ps=300)
    assert jitter.loop_values(figures, 20)["kvco"] == pytest.approx(224e6)
    del figures["pfd_overlap_ps"]
    with pytest.raises(KeyError):
        jitter.loop_values(figures, 20)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
def shaping_case():
    frequency = np.geomspace(1e3, 1e9, 61)
    flat = np.full_like(frequency, 1e-22)
    noise = dict(frequency=frequency, rail={"mirror": (flat, np.zeros_like(flat))},
                 pump={"pump": (flat, np.zeros_like(flat))}, ring={})
    isf = dict(scale=1.0, rail_dc=7.5e12, rail_ms=7.5e12 ** 2)
    loop = dict(pump_a=89e-6, kvco=224e6, vi_pole=30e6, vi_delay=0.0, extra_load=0.0,
                r1=12.6e3, c1=28.7e-12, c2=1.79e-12, overlap_s=300e-12)
    return noise, isf, loop


def test_oscillator_noise_is_high_passed_and_pump_noise_low_passed():
    noise, isf, loop = shaping_case()
    offsets = np.array([10e3, 100e6])
    result = jitter.phase_noise(offsets, dict(divide=20), isf, noise, loop)
    free = 7.5e12 ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2 / 4 / 2
    assert result["mirror"][0] < 0.01 * free[0]
    assert result["mirror"][1] == pytest.approx(free[1], rel=0.05)
    # in band the pump noise is referred to the input and multiplied by N
    in_band = 300e-12 * 50e6 * 1e-22 * (2 * np.pi / 89e-6) ** 2 * 20 ** 2 / 4 / 2
    assert result["pump"][0] == pytest.approx(in_band, rel=0.02)
    assert result["pump"][1] < 0.01 * in_band
