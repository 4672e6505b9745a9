import math
from types import SimpleNamespace
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import spur  # noqa: E402
from characterize import BenchError, TARGET_HZ  # noqa: E402
from measure import MeasureError  # noqa: E402

F_REF = 100e6


def uneven_time(stop_s, low_s=5e-12, high_s=40e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(low_s, high_s, int(stop_s / low_s) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop_s - low_s / 2], stop_s)


def ripple(t, amplitude, phase=0.7, drift_v_per_s=2e5):
    # 100 MHz tone on a drifting level, with second and third harmonics larger than the tone
    w = 2 * math.pi * F_REF
    return (0.8 + drift_v_per_s * t + amplitude * np.cos(w * t + phase)
            + 3 * amplitude * np.cos(2 * w * t + 0.2) + 1.5 * amplitude * np.sin(3 * w * t))


# TONE AMPLITUDE

@pytest.mark.parametrize("amplitude", [2e-4, 1.3e-3])
def test_tone_amplitude_known_answer(amplitude):
    t = uneven_time(140e-9)
    found = spur.tone_amplitude(t, ripple(t, amplitude), F_REF, 40e-9, 120e-9)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_ignores_harmonics_and_ramp():
    t = uneven_time(140e-9)
    w = 2 * math.pi * F_REF
    v = 0.8 + 1e6 * t + 1e-3 * np.cos(2 * w * t) + 1e-3 * np.cos(3 * w * t)
    assert spur.tone_amplitude(t, v, F_REF, 40e-9, 120e-9) < 1e-6


def test_tone_amplitude_is_not_the_peak_to_peak():
    t = uneven_time(140e-9)
    v = 0.8 + 1e-3 * np.sin(2 * math.pi * F_REF * t)
    assert spur.tone_amplitude(t, v, F_REF, 40e-9, 120e-9) == pytest.approx(1e-3, rel=0.005)


@pytest.mark.parametrize("start, stop, message", [
    (40e-9, 55e-9, "cycles"),
    (40e-9, 150e-9, "outside the run"),
    (80e-9, 40e-9, "empty window"),
])
def test_tone_amplitude_bad_window_raises(start, stop, message):
    t = uneven_time(140e-9)
    with pytest.raises(MeasureError, match=message):
        spur.tone_amplitude(t, ripple(t, 1e-4), F_REF, start, stop)


def test_tone_amplitude_sparse_samples_raise():
    t = np.linspace(0, 140e-9, 60)
    with pytest.raises(MeasureError, match="too few"):
        spur.tone_amplitude(t, ripple(t, 1e-4), F_REF, 40e-9, 120e-9)


def test_tone_amplitude_garbled_wave_raises():
    t = uneven_time(140e-9)
    v = ripple(t, 1e-4)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        spur.tone_amplitude(t, v, F_REF, 40e-9, 120e-9)
    with pytest.raises(MeasureError, match="time points"):
        spur.tone_amplitude(t, v[:-1], F_REF, 40e-9, 120e-9)


# WORST HALF

def two_halves(first, second):
    t = uneven_time(140e-9)
    amplitude = np.where(t < 80e-9, first, second)
    return t, 0.8 + amplitude * np.cos(2 * math.pi * F_REF * t)


@pytest.mark.parametrize("first, second", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_worst_half_takes_the_larger_in_either_order(first, second):
    t, v = two_halves(first, second)
    worst, halves = spur.worst_half(t, v, F_REF, 40e-9, 120e-9)
    assert worst == pytest.approx(5e-4, rel=0.01)
    assert halves[0] == pytest.approx(first, rel=0.01)
    assert halves[1] == pytest.approx(second, rel=0.01)


# SPUR

def test_spur_known_answer():
    # beta = 80 MHz/V x 2.5 mV / 100 MHz = 2e-3, so each sideband is 1e-3 of the carrier.
    assert spur.spur_dbc(80e6, 2.5e-3) == pytest.approx(-60.0, abs=1e-9)
    assert spur.spur_dbc(80e6, 5e-3) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    assert spur.spur_dbc(160e6, 2.5e-3, 200e6) == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (-80e6, 1e-3), (80e6, 0.0), (80e6, float("nan")),
                                              (float("inf"), 1e-3), (80e6, None)])
def test_spur_rejects_bad_input(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude)


# LOCK POINT

def test_lock_point_slope_at_the_crossing():
    def frequency(volts):
        return TARGET_HZ + 80e6 * (volts - 0.7) + 20e6 * (volts - 0.7) ** 2
    points = [(v, frequency(v)) for v in (0.55, 0.80, 1.05)]
    vctrl, slope = spur.lock_point(points)
    assert vctrl == pytest.approx(0.7, abs=1e-6)
    assert slope == pytest.approx(80e6, rel=1e-6)
    assert spur.lock_point(points[::-1]) == pytest.approx((vctrl, slope))


def test_lock_point_out_of_range_is_none():
    points = [(v, TARGET_HZ + 80e6 * (v - 1.4)) for v in (0.55, 0.80, 1.05)]
    assert spur.lock_point(points) is None


# PHASE SEARCH

def test_net_charge_zero_interpolates_with_sign():
    assert spur.net_charge_zero(0, -1e-15, 20, 3e-15) == pytest.approx(5.0)
    assert spur.net_charge_zero(0, 2e-15, 20, 6e-15) == pytest.approx(-10.0)
    assert spur.net_charge_zero(20, 6e-15, -10, 0.0) == pytest.approx(-10.0)


def test_net_charge_zero_flat_raises():
    with pytest.raises(MeasureError, match="does not move"):
        spur.net_charge_zero(0, 1e-15, 20, 1e-15)


def search(offset_ps=-7.0, current_a=83.8e-6, bend=0.0, lock=None, early=1.0):
    # Net charge in the window, linear in phase with a small square term
    cycles = (spur.CHARGE_WINDOW_S[1] - spur.CHARGE_WINDOW_S[0]) * F_REF

    def charge(phase_ps):
        x = phase_ps - offset_ps
        return cycles * current_a * 1e-12 * (x + bend * x * x)
    early_share = (spur.EARLY_WINDOW_S[1] - spur.EARLY_WINDOW_S[0]) * F_REF / cycles
    step = spur.step_phase(charge(0), cycles)
    first = spur.net_charge_zero(0, charge(0), step, charge(step))
    found = spur.net_charge_zero(step, charge(step), first, charge(first))
    return {"q_zero": charge(0), "q_step": charge(step), "q_first": charge(first),
            "q_lock": charge(found) if lock is None else lock, "q_zero_early": charge(0) * early * early_share,
            "q_step_early": charge(step) * early * early_share, "phase_step_ps": step, "phase_first_ps": first,
            "phase_lock_ps": found, "vreg_v": 1.45}


def test_search_checks_figures():
    checks = spur.search_checks(search())
    assert checks["detector_gain_ua"] == pytest.approx(83.8, rel=1e-9)
    assert checks["static_offset_ps"] == pytest.approx(-7.0, abs=1e-9)
    assert abs(checks["residual_offset_ps"]) < 1e-9


@pytest.mark.parametrize("offset_ps, bend", [(100.0, 0.0005), (-100.0, 0.0005), (0.0, 0.0005), (-4800.0, 2e-5)])
def test_search_checks_large_offset_with_a_bend(offset_ps, bend):
    # A slope that moves 10% over 100 ps, as in a mismatch sample at tt, left 4.8 ps of residual after one
    # secant step from 0 and 20 ps.
    checks = spur.search_checks(search(offset_ps=offset_ps, bend=bend))
    assert checks["static_offset_ps"] == pytest.approx(offset_ps, abs=0.5)
    assert abs(checks["residual_offset_ps"]) < 0.5


def test_step_phase_lies_beyond_the_guess():
    cycles = 2
    assert spur.step_phase(-cycles * 83.8e-6 * 1e-12 * 50, cycles) == pytest.approx(70.0)
    assert spur.step_phase(cycles * 83.8e-6 * 1e-12 * 50, cycles) == pytest.approx(-70.0)
    assert spur.step_phase(0.0, cycles) == pytest.approx(20.0)


@pytest.mark.parametrize("figures, message", [
    (search(current_a=-83.8e-6), "reversed"),
    (search(lock=2 * 83.8e-6 * 6e-12), "net charge at the found phase"),
    (search(lock=-2 * 83.8e-6 * 6e-12), "net charge at the found phase"),
    (search(early=1.2), "moved"),
    (search() | {"phase_lock_ps": 9.0}, "placed the divider"),
    (search() | {"phase_step_ps": 9.0}, "placed the divider"),
    (search() | {"phase_first_ps": 9.0}, "placed the divider"),
])
def test_search_checks_reject(figures, message):
    with pytest.raises(BenchError, match=message):
        spur.search_checks(figures)


# LOG FIGURES

LOG = """Circuit: Sigtide reference spur at tt
q_zero               =  -1.2e-15 from=  5.6e-08 to=  9.6e-08
q_zero = -1.2e-15
q_step = 9.6e-15
"""


def test_read_figures_takes_the_echo_lines():
    assert spur.read_figures(LOG, ("q_zero", "q_step")) == {"q_zero": -1.2e-15, "q_step": 9.6e-15}


def test_read_figures_missing_raises():
    with pytest.raises(MeasureError, match="missing.*q_lock"):
        spur.read_figures(LOG, ("q_zero", "q_lock"))


@pytest.mark.parametrize("value", ["1.2.3", "nan", "-inf"])
def test_read_figures_garbled_raises(value):
    with pytest.raises(MeasureError):
        spur.read_figures(LOG + f"q_lock = {value}\n", ("q_zero", "q_lock"))


# OSCILLATOR GAIN

def fake_bands(centres_hz, slope_hz_per_v=80e6):
    """tuning_points on bands whose frequency is linear in vctrl about each band's centre at 0.80 V,
    recording the taps each band was run at."""
    runs = []

    def tuning_points(setup, band, taps=range(3)):
        taps = list(taps)
        runs.append((band, taps))
        return [(spur.TAPS_V[tap], centres_hz[band] + slope_hz_per_v * (spur.TAPS_V[tap] - 0.80)) for tap in taps]
    return tuning_points, runs


def test_oscillator_gain_skips_the_ends_of_a_band_far_from_the_target(monkeypatch):
    # Band 8 is 31 MHz above the target, band 7 holds it 10 MHz below its centre
    centres = {band: TARGET_HZ + 31e6 + 21e6 * (band - 8) for band in range(16)}
    tuning_points, runs = fake_bands(centres)
    monkeypatch.setattr(spur, "tuning_points", tuning_points)
    band, vctrl, slope = spur.oscillator_gain(None, first_band=8)
    assert band == 7 and runs == [(8, [1]), (7, [1]), (7, [0, 2])]
    assert vctrl == pytest.approx(0.80 - 10e6 / 80e6, abs=1e-6) and slope == pytest.approx(80e6, rel=1e-6)


def test_oscillator_gain_runs_the_ends_near_the_target_in_either_direction(monkeypatch):
    for offset in (-25e6, 25e6):
        centres = {band: TARGET_HZ + offset + 30e6 * (band - 8) for band in range(16)}
        tuning_points, runs = fake_bands(centres, slope_hz_per_v=120e6)
        monkeypatch.setattr(spur, "tuning_points", tuning_points)
        band, vctrl, _ = spur.oscillator_gain(None, first_band=8)
        # 25 MHz is past the taps at 120 MHz/V (30 MHz over 0.25 V reaches it), so band 8 holds it
        assert band == 8 and runs == [(8, [1]), (8, [0, 2])]
        assert vctrl == pytest.approx(0.80 - offset / 120e6, abs=1e-6)


def test_oscillator_gain_fails_when_no_band_holds_the_target(monkeypatch):
    centres = {band: TARGET_HZ + 500e6 + 30e6 * band for band in range(16)}
    tuning_points, _ = fake_bands(centres)
    monkeypatch.setattr(spur, "tuning_points", tuning_points)
    with pytest.raises(BenchError, match="no band reaches"):
        spur.oscillator_gain(None, first_band=8)


def test_oscillator_gain_starts_at_the_fit_band(monkeypatch):
    centres = {band: TARGET_HZ + 43e6 + 30e6 * (band - 8) for band in range(16)}
    tuning_points, runs = fake_bands(centres)
    monkeypatch.setattr(spur, "tuning_points", tuning_points)
    monkeypatch.setattr(spur.characterize, "fitted_frequencies", lambda corner, vctrl: centres)
    band, _, _ = spur.oscillator_gain(SimpleNamespace(corner="tt"))
    assert band == 7 and runs == [(7, [1]), (7, [0, 2])]
