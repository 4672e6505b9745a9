import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterize  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RC_VECTORS = ["v(a)", "v(b)", "i(vx)"]
TARGET_HZ = 27.93 * 100e6


def uneven_time(stop_s, low_s, high_s, seed=7):
    steps = np.random.default_rng(seed).uniform(low_s, high_s, int(stop_s / low_s) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop_s - low_s / 2], stop_s)


def rewrite_case(tmp_path, change):
    lines = (CASES / "ngspice_rc.txt").read_text().splitlines()
    path = tmp_path / "waves.txt"
    path.write_text("".join(line + "\n" for line in change(lines)))
    return path


# WAVE FILES

def test_reads_ngspice_wrdata():
    waves = measure.read_waves(CASES / "ngspice_rc.txt", RC_VECTORS)
    assert list(waves) == ["time", *RC_VECTORS]
    assert waves["time"].size == 59
    assert waves["time"][0] == 0 and waves["time"][-1] == pytest.approx(1e-6)
    assert waves["v(a)"][-1] == pytest.approx(0.9)
    assert np.allclose(waves["i(vx)"], waves["v(b)"] / 10e3, rtol=1e-6)


def test_vector_names_ignore_case():
    waves = measure.read_waves(CASES / "ngspice_rc.txt", ["V(A)", "v(b)", "I(vx)"])
    assert waves["V(A)"][-1] == pytest.approx(0.9)


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such wave file"):
        measure.read_waves(tmp_path / "absent.txt", RC_VECTORS)


@pytest.mark.parametrize("names", [["v(b)", "v(a)", "i(vx)"], ["v(a)", "v(b)"], ["v(a)", "v(b)", "i(vx)", "v(c)"]])
def test_header_mismatch_raises(names):
    with pytest.raises(MeasureError, match="header"):
        measure.read_waves(CASES / "ngspice_rc.txt", names)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:], "not a number"),
    (lambda lines: lines[:10] + [lines[10].rsplit(None, 1)[0]] + lines[11:], "columns"),
    (lambda lines: lines[:10] + [lines[10] + " 1.0"] + lines[11:], "columns"),
    (lambda lines: lines[:10] + [" ".join(lines[10].split()[:2] + ["nan", "0"])] + lines[11:], "non-finite"),
    (lambda lines: lines[:10] + [" ".join(lines[10].split()[:3] + ["inf"])] + lines[11:], "non-finite"),
    (lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:], "time does not increase"),
    (lambda lines: lines[:11] + [lines[10]] + lines[11:], "time does not increase"),
    (lambda lines: lines[:1], "0 data rows"),
    (lambda lines: [], "empty"),
])
def test_garbled_wave_file_raises(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_waves(rewrite_case(tmp_path, change), RC_VECTORS)


# EDGES

def test_sine_edges_rising_and_falling():
    period = 1e-6
    t = uneven_time(5e-6, 2e-9, 8e-9)
    v = np.sin(2 * np.pi * t / period)
    rising = measure.edge_times(t, v, 0.5)
    falling = measure.edge_times(t, v, 0.5, rising=False)
    assert np.allclose(rising, np.arange(5) * period + period / 12, atol=1e-4 * period)
    assert np.allclose(falling, np.arange(5) * period + 5 * period / 12, atol=1e-4 * period)


def test_hysteresis_ignores_ripple_and_glitch():
    t = np.linspace(0, 1e-6, 10001)
    ramp = t / 1e-6 + 0.03 * np.sin(2 * np.pi * t / 4e-9)
    assert measure.edge_times(t, ramp, 0.5).size > 1
    edges = measure.edge_times(t, ramp, 0.5, hysteresis=0.1)
    assert edges.size == 1 and 0.47e-6 <= edges[0] <= 0.5e-6

    square = np.where((t > 0.2e-6) & (t < 0.8e-6), 1.0, 0.0)
    square[(t > 0.4e-6) & (t < 0.41e-6)] = 0.45
    assert measure.edge_times(t, square, 0.5).size == 2
    assert measure.edge_times(t, square, 0.5, hysteresis=0.2).size == 1
    assert measure.edge_times(t, square, 0.5, rising=False).size == 2
    assert measure.edge_times(t, square, 0.5, rising=False, hysteresis=0.2).size == 1


def test_edges_reject_bad_waveform():
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)


def test_logic_threshold():
    threshold, hysteresis = measure.logic_threshold([0.0, 1.8, 0.2], 0.5)
    assert threshold == pytest.approx(0.9) and hysteresis == pytest.approx(0.18)
    with pytest.raises(MeasureError, match="swing"):
        measure.logic_threshold([0.70, 0.72], 0.5)


# FREQUENCY

def output_edges(frequency_hz):
    t = uneven_time(1.2e-6, 3e-12, 10e-12)
    differential = 0.4 * np.sin(2 * np.pi * frequency_hz * t)
    return measure.edge_times(t, differential, 0.0, hysteresis=0.08)


@pytest.mark.parametrize("offset_ppm", [0.0, 200.0, -200.0])
def test_frequency_error_known_offset(offset_ppm):
    edges = output_edges(TARGET_HZ * (1 + offset_ppm * 1e-6))
    error = measure.freq_error_ppm(edges, 0.1e-6, 1.1e-6, TARGET_HZ)
    assert error == pytest.approx(offset_ppm, abs=1.0 if offset_ppm == 0 else 2.0)


def test_frequency_needs_edges_across_window():
    edges = np.arange(10) * 1e-9
    with pytest.raises(MeasureError, match="1 output edges"):
        measure.freq_error_ppm(edges, 3.5e-9, 4.5e-9, 1e9)
    with pytest.raises(MeasureError, match="0 output edges"):
        measure.freq_error_ppm([], 0, 1e-6, 1e9)
    with pytest.raises(MeasureError, match="misses cycles"):
        measure.freq_error_ppm(edges, 0, 20e-9, 1e9)
    with pytest.raises(MeasureError, match="misses cycles"):
        measure.freq_error_ppm(np.delete(edges, 5), 0, 9e-9, 1e9)


# PHASE

REFERENCE_EDGES = np.arange(61) * 10e-9


@pytest.mark.parametrize("lag_s", [40e-12, -40e-12])
def test_phase_error_sign(lag_s):
    assert measure.phase_error_ps(REFERENCE_EDGES, REFERENCE_EDGES + lag_s) == pytest.approx(lag_s * 1e12, abs=1e-3)


def test_phase_error_uses_last_cycles_and_nearest_edge():
    offsets = np.full(REFERENCE_EDGES.size, 40e-12)
    offsets[:REFERENCE_EDGES.size - 32] = 2e-9
    offsets[-32:] += np.tile([357e-12, -357e-12], 16)
    assert measure.phase_error_ps(REFERENCE_EDGES, REFERENCE_EDGES + offsets) == pytest.approx(40, abs=1e-3)


def test_phase_error_drops_reference_edge_at_end():
    div_edges = REFERENCE_EDGES[:-1] + 40e-12
    assert measure.phase_error_ps(REFERENCE_EDGES, div_edges) < -100
    assert measure.phase_error_ps(REFERENCE_EDGES, div_edges, t_end=600.02e-9) == pytest.approx(40, abs=1e-3)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError, match="32 needed"):
        measure.phase_error_ps(REFERENCE_EDGES[:20], REFERENCE_EDGES[:20])
    with pytest.raises(MeasureError, match="0 divider edges"):
        measure.phase_error_ps(REFERENCE_EDGES, [])
    with pytest.raises(MeasureError, match="do not increase"):
        measure.phase_error_ps(REFERENCE_EDGES[::-1], REFERENCE_EDGES)


# CONTROL VOLTAGE

@pytest.mark.parametrize("slope_v_per_s", [4e3, -4e3])
def test_vctrl_drift_of_ramp(slope_v_per_s):
    t = uneven_time(2.5e-6, 5e-12, 40e-12)
    vctrl = 0.8 + slope_v_per_s * t
    assert measure.vctrl_drift_mv(t, vctrl, t[-1]) == pytest.approx(2.0, abs=1e-6)
    assert measure.vctrl_drift_mv(t, np.full(t.size, 0.8), t[-1]) == pytest.approx(0, abs=1e-9)


def test_vctrl_drift_is_time_weighted():
    late = np.linspace(2.0e-6, 2.5e-6, 11)
    late = np.concatenate((late[:-1], np.linspace(2.45e-6, 2.5e-6, 1001)[1:]))
    late = np.unique(late)
    t = np.concatenate(([1.0e-6, 1.5e-6], late))
    vctrl = np.concatenate(([0.8, 0.8], 0.8 + 0.01 * (late - 2.0e-6) / 0.5e-6))
    assert measure.vctrl_drift_mv(t, vctrl, 2.5e-6) == pytest.approx(5.0, abs=1e-6)


def test_vctrl_drift_needs_two_windows():
    t = np.linspace(0, 0.8e-6, 100)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.vctrl_drift_mv(t, np.full(t.size, 0.8), t[-1])


# POWER

def test_power_sums_sources_in_either_order():
    t = uneven_time(2e-6, 5e-12, 50e-12)
    avdd = (np.full(t.size, -10e-3), 1.8)
    other = (np.full(t.size, -2e-3), np.full(t.size, 1.2))
    for first, second in ((avdd, other), (other, avdd)):
        power = measure.power_mw(t, [first[0], second[0]], [first[1], second[1]], 1e-6, 2e-6)
        assert power == pytest.approx(20.4, rel=1e-9)


def test_power_is_time_weighted_and_signed():
    t = np.unique(np.concatenate((np.linspace(0, 1.5e-6, 10001), np.linspace(1.5e-6, 2e-6, 11))))
    current = np.where(t < 1.5e-6, -10e-3, -20e-3)
    assert measure.power_mw(t, [current], [1.8], 1e-6, 2e-6) == pytest.approx(27.0, rel=1e-3)
    assert measure.power_mw(t, [-current], [1.8], 1e-6, 2e-6) == pytest.approx(-27.0, rel=1e-3)


def test_power_rejects_bad_supplies():
    t = np.linspace(0, 2e-6, 101)
    with pytest.raises(MeasureError, match="supply currents"):
        measure.power_mw(t, [np.full(101, -1e-3)], [], 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.power_mw(t, np.full(101, -1e-3), [1.8], 1e-6, 2e-6)
    current = np.full(101, -1e-3)
    current[80] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.power_mw(t, [current], [1.8], 1e-6, 2e-6)


# TUNING CURVE

CURVE = ([0.55, 0.80, 1.05], [2.77e9, 2.79e9, 2.815e9])


@pytest.mark.parametrize("volts, hertz", [(0.55, 2.77e9), (0.675, 2.78e9), (0.90, 2.8e9), (0.30, 2.75e9), (1.25, 2.835e9)])
def test_curve_mean_inside_and_past_the_ends(volts, hertz):
    t = uneven_time(1e-6, 5e-12, 40e-12)
    assert measure.curve_mean_hz(t, np.full(t.size, volts), *CURVE, 0, 1e-6) == pytest.approx(hertz, rel=1e-9)


def test_curve_mean_is_time_weighted():
    t = np.array([0.0, 0.25e-6, 0.25e-6 + 1e-15, 1e-6])
    vctrl = np.array([0.55, 0.55, 1.05, 1.05])
    assert measure.curve_mean_hz(t, vctrl, *CURVE, 0, 1e-6) == pytest.approx(0.25 * 2.77e9 + 0.75 * 2.815e9, rel=1e-6)


@pytest.mark.parametrize("volts, hertz", [([0.8, 0.55, 1.05], [2.79e9, 2.77e9, 2.815e9]), ([0.8], [2.79e9]),
                                          ([0.55, 0.8], [2.77e9, np.nan])])
def test_curve_mean_rejects_bad_curve(volts, hertz):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="curve"):
        measure.curve_mean_hz(t, np.full(11, 0.8), volts, hertz, 0, 1e-6)


# LOCK CHECKS

def test_divided_count_takes_each_cycle_once():
    ref = np.arange(11) * 10e-9 + 100e-9
    assert measure.divided_count(ref, ref - 0.3e-9) == 10
    assert measure.divided_count(ref, ref + 4.9e-9) == 10
    assert measure.divided_count(ref, np.delete(ref + 1e-9, 4)) == 9
    extra = np.sort(np.concatenate((ref + 1e-9, [143e-9])))
    assert measure.divided_count(ref, extra) == 11


def test_divided_count_needs_a_window():
    with pytest.raises(MeasureError, match="two needed"):
        measure.divided_count([100e-9], [100e-9])
    with pytest.raises(MeasureError, match="do not increase"):
        measure.divided_count([110e-9, 100e-9], [105e-9])


def test_cycles_per_period_counts_output_edges():
    ratios = [27, 29, 24, 31, 28]
    period = 1 / 2.8e9
    out_edges = np.arange(sum(ratios) + 20) * period + 3e-12
    div_edges = out_edges[np.cumsum([5] + ratios)] - 1e-12
    assert list(measure.cycles_per_period(out_edges, div_edges)) == ratios
    assert list(measure.cycles_per_period(out_edges, div_edges[::-1][::-1])) == ratios


def test_cycles_per_period_needs_covering_edges():
    out_edges = np.arange(100) * 0.36e-9
    with pytest.raises(MeasureError, match="cover"):
        measure.cycles_per_period(out_edges[10:], [1e-9, 11e-9])
    with pytest.raises(MeasureError, match="two needed"):
        measure.cycles_per_period(out_edges, [1e-9])


def stepped_vctrl(t, ref_edges, lags, volts_per_s=30e6, wrong=()):
    # vctrl with a step after each pump pulse and the oscillator's ripple on it
    vctrl = 0.66 + 0.007 * np.sin(2 * np.pi * 2.793e9 * t)
    for index, (edge, lag) in enumerate(zip(ref_edges, lags)):
        sign = -1 if index in wrong else 1
        vctrl += sign * volts_per_s * lag * (t > max(edge, edge + lag) + 0.3e-9)
    return vctrl


PUMP_REFS = 100e-9 + np.arange(10) * 10e-9
PUMP_LAGS = np.array([-300, 440, 101, -239, 136, 155, -188, -169, 207, -136]) * 1e-12


def test_pump_steps_follow_each_lag():
    t = np.arange(0, 210e-9, 5e-12)
    lags, steps = measure.pump_steps(t, stepped_vctrl(t, PUMP_REFS, PUMP_LAGS), PUMP_REFS, PUMP_REFS + PUMP_LAGS)
    assert lags == pytest.approx(PUMP_LAGS, abs=1e-15)
    assert steps == pytest.approx(30e6 * PUMP_LAGS, abs=0.3e-3)
    assert measure.wrong_corrections(lags, steps) == 0


def test_pump_steps_find_wrong_cycles():
    t = np.arange(0, 210e-9, 5e-12)
    vctrl = stepped_vctrl(t, PUMP_REFS, PUMP_LAGS, wrong=(1, 6))
    lags, steps = measure.pump_steps(t, vctrl, PUMP_REFS, PUMP_REFS + PUMP_LAGS)
    assert measure.wrong_corrections(lags, steps) == 2


def test_pump_steps_need_edges_and_run():
    t = np.arange(0, 210e-9, 5e-12)
    vctrl = stepped_vctrl(t, PUMP_REFS, PUMP_LAGS)
    with pytest.raises(MeasureError, match="divided edges"):
        measure.pump_steps(t, vctrl, PUMP_REFS, [])
    with pytest.raises(MeasureError, match="outside the run"):
        measure.pump_steps(t[t < 180e-9], vctrl[t < 180e-9], PUMP_REFS, PUMP_REFS + PUMP_LAGS)


def relaxing_filter(t, ref_edges, lags, c1_f=20e-12, c2_f=1.7e-12, amps=115e-6, relax_a=6e-6):
    # Each pulse takes lag x Icp from C2, and between pulses a steady current flows from C1 to C2
    c2_charge = np.zeros_like(t) + c2_f * 0.66
    c1_charge = np.zeros_like(t) + c1_f * 0.70
    for edge, lag in zip(ref_edges, lags):
        c2_charge += amps * lag * (t > max(edge, edge + lag) + 0.3e-9)
    moved = relax_a * (t - t[0])
    return (c2_charge + moved) / c2_f, (c1_charge - moved) / c1_f


def test_charge_steps_see_through_the_filter_relaxing():
    # vctrl rises by the relaxing current through the small lags, so its own step has the wrong sign there
    t = np.arange(0, 210e-9, 5e-12)
    vctrl, c1_top = relaxing_filter(t, PUMP_REFS, PUMP_LAGS)
    lags, vctrl_steps = measure.pump_steps(t, vctrl, PUMP_REFS, PUMP_REFS + PUMP_LAGS)
    assert measure.wrong_corrections(lags, vctrl_steps) > 0
    lags, charges = measure.charge_steps(t, vctrl, c1_top, PUMP_REFS, PUMP_REFS + PUMP_LAGS, 20e-12, 1.7e-12)
    assert charges * 1e15 == pytest.approx(115e-6 * PUMP_LAGS * 1e15, abs=0.05)
    assert measure.wrong_corrections(lags, charges) == 0


def test_charge_steps_find_a_reversed_pump_and_refuse_bad_capacitors():
    t = np.arange(0, 210e-9, 5e-12)
    vctrl, c1_top = relaxing_filter(t, PUMP_REFS, -PUMP_LAGS)
    lags, charges = measure.charge_steps(t, vctrl, c1_top, PUMP_REFS, PUMP_REFS + PUMP_LAGS, 20e-12, 1.7e-12)
    assert measure.wrong_corrections(lags, charges) == 10
    with pytest.raises(MeasureError, match="positive"):
        measure.charge_steps(t, vctrl, c1_top, PUMP_REFS, PUMP_REFS + PUMP_LAGS, 20e-12, 0.0)


def test_small_lags_are_not_judged():
    lags = np.array([30, -40, 250, -300, 120, 160]) * 1e-12
    steps = np.array([-1, 1, 7, -9, 3, 5]) * 1e-3
    assert measure.wrong_corrections(lags, steps) == 0
    with pytest.raises(MeasureError, match="4 needed"):
        measure.wrong_corrections(lags[:4], steps[:4])
    with pytest.raises(MeasureError, match="finite"):
        measure.wrong_corrections(lags, np.append(steps[:-1], np.nan))


# SETTLING RUN

def square(t, period, delay, high=1.8):
    return high / 2 + high / 2 * np.tanh(20 * np.sin(2 * np.pi * (t - delay) / period))


def synthetic_settling(stop_s=1.8e-6, vctrl_end=0.675, slope_v_per_s=1e3, lag_s=30e-12):
    t = uneven_time(stop_s, 20e-12, 50e-12, seed=11)
    return {
        "time": t,
        "vctrl": vctrl_end - slope_v_per_s * (stop_s - t),
        "ref": square(t, 10e-9, 0),
        "div": square(t, 10e-9, lag_s, 1.45),
    }


def test_settling_figures_known_answers():
    figures = characterize.settling_figures(synthetic_settling(), 1.8e-6, list(zip(*CURVE)))
    # mean vctrl 0.675 - 0.5 mV, on the 80 MHz/V segment
    hertz = 2.78e9 - 0.0005 * 80e6
    assert figures["freq_error_ppm"] == pytest.approx(abs(hertz / characterize.TARGET_HZ - 1) * 1e6, abs=0.5)
    assert figures["phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["vctrl_drift_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["locked_vctrl_v"] == pytest.approx(0.6745, abs=1e-6)


def test_settling_figures_need_the_divider():
    waves = synthetic_settling()
    waves["div"] = np.where(waves["time"] > 1.2e-6, 0.0, waves["div"])
    with pytest.raises(characterize.BenchError, match="divided edges"):
        characterize.settling_figures(waves, 1.8e-6, list(zip(*CURVE)))


def test_settling_figures_reject_short_run():
    with pytest.raises(characterize.BenchError, match="ended"):
        characterize.settling_figures(synthetic_settling(1.5e-6), 1.8e-6, list(zip(*CURVE)))


# TRANSISTOR RUN IN LOCK

def synthetic_lock(lag_s=-0.3e-9, c1_slope=-1.2e5, stop_s=265e-9, start_s=150e-9, wrong=()):
    t = np.arange(0, stop_s, 5e-12)
    period = 1 / characterize.TARGET_HZ
    output = 0.2 * np.sin(2 * np.pi * t / period)
    ref_wave = np.where(t > start_s + 0.5e-9, square(t, 10e-9, 1e-9), 0.0)
    divided = np.arange(1e-9 + lag_s, stop_s, 10e-9)
    div_wave = np.zeros(t.size)
    for edge in divided:
        div_wave[(t >= edge) & (t < edge + 4e-9)] = 1.45
    return {
        "time": t,
        "out_p": 0.9 + output,
        "out_n": 0.9 - output,
        "vctrl": stepped_vctrl(t, divided - lag_s, np.full(divided.size, lag_s), wrong=wrong),
        "c1": 0.67 + c1_slope * np.clip(t - start_s, 0, None),
        "ref": ref_wave,
        "div": div_wave,
        "avdd": np.full(t.size, 1.8),
        "avdd_current": np.full(t.size, -9e-3),
    }


def test_lock_figures_known_answers():
    figures = characterize.lock_figures(synthetic_lock(), 265e-9, 150e-9, 20e-12, 1.7e-12)
    assert figures["lock_divided_edges"] == 10
    assert figures["lock_lag_ps"] == pytest.approx(-300, abs=5)
    assert figures["lock_c1_step_mv"] == pytest.approx(-12, abs=0.1)
    assert figures["power_mw"] == pytest.approx(16.2, rel=1e-6)
    assert figures["lock_freq_offset_ppm"] == pytest.approx(0, abs=2)


def test_lock_figures_lagging_divider():
    figures = characterize.lock_figures(synthetic_lock(lag_s=0.25e-9, c1_slope=0.8e5), 265e-9, 150e-9, 20e-12, 1.7e-12)
    assert figures["lock_lag_ps"] == pytest.approx(250, abs=5)
    assert figures["lock_c1_step_mv"] == pytest.approx(8, abs=0.1)


def test_lock_figures_refuse_a_wrong_correction():
    with pytest.raises(characterize.BenchError, match="charge moved against the divider lag in 1 of"):
        characterize.lock_figures(synthetic_lock(wrong=(17,)), 265e-9, 150e-9, 20e-12, 1.7e-12)


def test_lock_figures_refuse_a_missing_divided_edge():
    waves = synthetic_lock()
    waves["div"] = np.where((waves["time"] > 199e-9) & (waves["time"] < 206e-9), 0.0, waves["div"])
    with pytest.raises(characterize.BenchError, match="divided edges in 10"):
        characterize.lock_figures(waves, 265e-9, 150e-9, 20e-12, 1.7e-12)


def test_figure_lines():
    assert characterize.figure_lines({"power_mw": 18.25, "cpu_minutes": 0.5}) == ["power_mw = 18.25", "cpu_minutes = 0.5"]
    with pytest.raises(characterize.BenchError, match="phase_error_ps"):
        characterize.figure_lines({"phase_error_ps": float("nan")})


def test_bench_fails_without_header(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert characterize.main(["loop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "absent.spice" in captured.err


# SETUP

def test_leaf_netlist_follows_the_bench(tmp_path):
    (tmp_path / "sigtide_b.spice").write_text(".subckt sigtide_b a\n.ends\n")
    (tmp_path / "sigtide_a.spice").write_text(".subckt sigtide_a a\n.ends\n")
    config = tmp_path / "sigtide.toml"
    config.write_text('[[bench]]\nname = "taps"\n\n[[bench]]\nname = "loop"\ncell = ["sigtide_b", "sigtide_a"]\n')
    text = characterize.leaf_netlist(tmp_path, config)
    assert text.index("sigtide_b a") < text.index("sigtide_a a")
    config.write_text('[[bench]]\nname = "loop"\ncell = ["sigtide_b", "sigtide_c"]\n')
    with pytest.raises(characterize.BenchError, match="sigtide_c"):
        characterize.leaf_netlist(tmp_path, config)
    config.write_text('[[bench]]\nname = "taps"\n')
    with pytest.raises(characterize.BenchError, match="no cells"):
        characterize.leaf_netlist(tmp_path, config)


def test_corner_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.71\n")
    assert characterize.corner_vdd({}, header) == pytest.approx(1.71)
    assert characterize.corner_vdd({"SIGNOFF_VDD": "1.89"}, header) == pytest.approx(1.89)
    for bad in ("fast", "18"):
        with pytest.raises(characterize.BenchError):
            characterize.corner_vdd({"SIGNOFF_VDD": bad}, header)
    header.write_text("* no supply\n")
    with pytest.raises(characterize.BenchError, match="no vdd"):
        characterize.corner_vdd({}, header)


# KICK PER PERIOD

def test_kick_per_period_divides_each_step_by_its_lag_in_periods():
    period = 1 / 2.8e9
    lags = np.array([2 * period, -1 * period, 0.2 * period, 0.5 * period])
    steps = np.array([20e-3, -10e-3, 5e-3, 5e-3])
    per_period = measure.kick_per_period(lags, steps, period, min_cycles=3)
    assert per_period == pytest.approx([10e-3, 10e-3, 10e-3], abs=1e-9)
    # A swapped sign shows as a negative kick
    swapped = measure.kick_per_period(lags, -steps, period, min_cycles=3)
    assert swapped == pytest.approx([-10e-3, -10e-3, -10e-3], abs=1e-9)
    # Twice the period halves the count of periods and doubles the kick
    assert measure.kick_per_period(lags, steps, 2 * period, min_periods=0.25, min_cycles=3) == pytest.approx([20e-3, 20e-3, 20e-3], abs=1e-9)


def test_kick_per_period_fails_on_too_few_cycles_or_garbled_input():
    period = 1 / 2.8e9
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.kick_per_period([0.1 * period] * 10, [1e-3] * 10, period)
    with pytest.raises(measure.MeasureError):
        measure.kick_per_period([period, period], [1e-3], period)
    with pytest.raises(measure.MeasureError):
        measure.kick_per_period([period, math.nan, period, period], [1e-3] * 4, period)
    with pytest.raises(measure.MeasureError):
        measure.kick_per_period([period] * 4, [1e-3] * 4, 0.0)


def synthetic_kicks(volts_per_period=10e-3, stop_s=1.8e-6):
    # Divider lag cycling through -2 to +2 oscillator periods, and vctrl stepping with each pulse
    t = np.arange(0, stop_s, 10e-12)
    period = 1 / characterize.TARGET_HZ
    refs = np.arange(10e-9, stop_s - 5e-9, 10e-9)
    lags = period * np.array([-2.0, -1.0, 0.1, 1.0, 2.0])[np.arange(refs.size) % 5]
    div_wave = np.zeros(t.size)
    for edge in refs + lags:
        div_wave[(t >= edge) & (t < edge + 4e-9)] = 1.45
    return {"time": t, "vctrl": stepped_vctrl(t, refs, lags, volts_per_s=volts_per_period / period),
            "ref": square(t, 10e-9, 0), "div": div_wave}


def test_kick_figures_read_the_step_per_period():
    points = list(zip(*CURVE))
    locked = 0.675
    kvco = characterize.curve_slope(points, locked)
    for kick in (10e-3, 20e-3):
        figures = characterize.kick_figures(synthetic_kicks(kick), 1.8e-6, points, locked)
        assert figures["kick_per_period_mv"] == pytest.approx(kick * 1e3, abs=0.05 * kick * 1e3)
        assert figures["kick_per_period_mhz"] == pytest.approx(kick * kvco / 1e6, abs=0.05 * kick * kvco / 1e6)
        assert figures["kick_cycles"] >= 70
    swapped = characterize.kick_figures(synthetic_kicks(-10e-3), 1.8e-6, points, locked)
    assert swapped["kick_per_period_mv"] < 0
    with pytest.raises(characterize.BenchError, match="ended"):
        characterize.kick_figures(synthetic_kicks(stop_s=1.5e-6), 1.8e-6, points, locked)


def test_curve_slope_takes_the_segment_that_holds_the_level():
    points = list(zip(*CURVE))
    assert characterize.curve_slope(points, 0.70) == pytest.approx(80e6, abs=1.0)
    assert characterize.curve_slope(points[::-1], 0.90) == pytest.approx(100e6, abs=1.0)
    with pytest.raises(characterize.BenchError):
        characterize.curve_slope([(0.55, 2.79e9), (0.80, 2.78e9), (1.05, 2.77e9)], 0.70)


def test_kick_figures_take_the_largest_kick_in_either_order(monkeypatch):
    points = list(zip(*CURVE))
    for kicks in ([9e-3, 14e-3, 10e-3, 11e-3], [14e-3, 11e-3, 10e-3, 9e-3]):
        monkeypatch.setattr(characterize.measure, "kick_per_period", lambda lags, steps, period, values=kicks: np.array(values))
        figures = characterize.kick_figures(synthetic_kicks(), 1.8e-6, points, 0.675)
        assert figures["kick_per_period_max_mv"] == pytest.approx(14.0, abs=1e-9)
        assert figures["kick_per_period_mv"] == pytest.approx(10.5, abs=1e-9)
        assert figures["kick_cycles"] == 4
