import resource
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import step  # noqa: E402

FITS = ROOT / "model" / "fits"
WINDOW = (120e-9, 2e-6)
# Calibration points of a band near 2.793 GHz: 71.2 MHz/V below 0.80 V and 71.6 MHz/V above
POINTS = [(0.55, 2.7764e9), (0.80, 2.7942e9), (1.05, 2.8121e9)]


def response(t):
    # A settling response: 60 mV step decaying with a 0.3 us ring, final level 0.78 V
    return 0.78 + 0.06 * np.exp(-(t - 120e-9) / 0.4e-6) * np.cos(2 * np.pi * (t - 120e-9) / 0.6e-6) * (t > 120e-9)


def transistor():
    t = np.arange(0, 2.0e-6 + 1e-12, 50e-12)
    return t, response(t)


def test_identical_responses_differ_by_nothing():
    t, v = transistor()
    assert step.normalised_rms_pct(t, v, t, v, WINDOW, 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_response_scaled_by_one_and_a_half_is_fifty_percent_off():
    t, v = transistor()
    final = v[t >= WINDOW[1] - 1e-6].mean()
    scaled = final + 1.5 * (v - final)
    assert step.normalised_rms_pct(t, scaled, t, v, WINDOW, 1e-6) == pytest.approx(50.0, rel=1e-9)
    # The transistor response sets the scale, so the two arguments do not commute.
    assert step.normalised_rms_pct(t, v, t, scaled, WINDOW, 1e-6) == pytest.approx(100 / 3, rel=1e-9)


def test_sliding_mean_takes_off_ripple_of_its_own_period():
    # A 20 mV ripple at the 10 ns reference period is the whole difference without the mean and none of
    # it with the mean over 10 ns.
    t, v = transistor()
    rippled = v + 0.02 * np.sin(2 * np.pi * t / 10e-9)
    assert step.normalised_rms_pct(t, rippled, t, v, WINDOW, 1e-6) > 10
    assert step.normalised_rms_pct(t, rippled, t, v, WINDOW, 1e-6, average_s=10e-9) < 0.01
    final = v[t >= WINDOW[1] - 1e-6].mean()
    scaled = final + 1.5 * (v - final)
    assert step.normalised_rms_pct(t, scaled, t, v, WINDOW, 1e-6, average_s=10e-9) == pytest.approx(50.0, abs=0.5)
    with pytest.raises(step.StepError):
        step.normalised_rms_pct(t, v, t, v, WINDOW, 1e-6, average_s=1e-6)


def test_model_on_its_own_grid_is_interpolated():
    t, v = transistor()
    coarse = np.arange(0, 2.0e-6 + 1e-12, 1e-9)
    assert step.normalised_rms_pct(coarse, response(coarse), t, v, WINDOW, 1e-6) < 0.5


@pytest.mark.parametrize("fault", ["nan", "time back", "short", "shape", "flat"])
def test_garbled_responses_fail(fault):
    t, v = transistor()
    model_t, model_v = t.copy(), v.copy()
    if fault == "nan":
        model_v[100] = np.nan
    elif fault == "time back":
        model_t[200], model_t[201] = model_t[201], model_t[200]
    elif fault == "short":
        model_t, model_v = t[t < 1.5e-6], v[t < 1.5e-6]
    elif fault == "shape":
        model_v = model_v[:-1]
    elif fault == "flat":
        v = np.full_like(v, 0.8)
    with pytest.raises(step.StepError):
        step.normalised_rms_pct(model_t, model_v, t, v, WINDOW, 1e-6)


@pytest.mark.parametrize("text", [None, "", "t v\n0 0.8\n1e-9 0.8\n", "time vctrl\n0 0.8\n1e-9 zero\n",
                                  "time vctrl\n0 0.8 0.1\n1e-9 0.8\n", "time vctrl\n0 0.8\n"])
def test_missing_or_garbled_wave_files_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(step.StepError):
        step.read_wave(path)
    other = tmp_path / "other.txt"
    other.write_text("time vctrl\n0 0.8\n2e-6 0.81\n")
    assert step.main(["compare", str(path), str(other)]) == 1


def test_parameter_overrides(tmp_path):
    path = tmp_path / "params.txt"
    step.write_parameters(FITS / "tt.txt", {"filter_r_ohm": 30e3, "cp_current_factor": 0.9}, path)
    values = step.read_parameters(path)
    assert values["filter_r_ohm"] == 30e3 and values["cp_current_factor"] == 0.9
    assert values["filter_c1_f"] == step.read_parameters(FITS / "tt.txt")["filter_c1_f"]
    with pytest.raises(step.StepError):
        step.write_parameters(FITS / "tt.txt", {"filter_r": 30e3}, path)


def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_model_step_locks_to_the_curve_within_five_seconds(tmp_path):
    step.build(tmp_path)
    before = cpu_s()
    t, v = step.run_step(tmp_path, FITS / "tt.txt", POINTS, 0.78, start_s=120e-9, stop_s=2e-6, step_s=50e-12,
                         lead_s=0.3e-9, trim=12)
    used = cpu_s() - before
    assert used < 5, f"{used:.1f} s of CPU"
    assert np.allclose(np.diff(t), 50e-12, rtol=1e-6) and t[-1] == pytest.approx(2e-6)
    assert v[t < 120e-9] == pytest.approx(0.78, abs=1e-9)
    # Locked at 27.93 x 100 MHz on the lower segment: 0.80 V - (2.7942 - 2.7930) GHz / 71.2 MHz/V
    locked = v[t >= 1e-6].mean()
    assert locked == pytest.approx(0.80 - 1.2e6 / 71.2e6, abs=0.002)


def test_model_runs_300_us_inside_a_minute(tmp_path):
    step.build(tmp_path)
    before = cpu_s()
    t, _ = step.run_step(tmp_path, FITS / "tt.txt", POINTS, 0.78, start_s=120e-9, stop_s=300e-6, step_s=10e-9,
                         lead_s=0.3e-9, trim=12)
    used = cpu_s() - before
    assert t[-1] == pytest.approx(300e-6)
    assert used < 60, f"{used:.1f} s of CPU"
