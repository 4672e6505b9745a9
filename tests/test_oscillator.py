import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import oscillator  # noqa: E402
from characterize import BenchError, Setup  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VOLTS = np.array(oscillator.VCTRL_POINTS_V)


def uneven_time(stop_s, low_s, high_s, seed=11):
    steps = np.random.default_rng(seed).uniform(low_s, high_s, int(stop_s / low_s) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop_s - low_s / 2], stop_s)


def linear_band(f_low_hz, kvco_hz=80e6):
    return [(v, f_low_hz + kvco_hz * (v - 0.4)) for v in VOLTS]


def bands_from(lows_hz, kvco_hz=80e6):
    return {band: linear_band(low, kvco_hz) for band, low in enumerate(lows_hz)}


def tank(t, frequency_hz, amplitude_v=0.6, mean_v=0.72):
    phase = 2 * np.pi * frequency_hz * t
    return mean_v + amplitude_v * np.sin(phase), mean_v - amplitude_v * np.sin(phase)


# SCHEDULE

def test_plan_lays_steps_end_to_end():
    steps = oscillator.plan([(3, 0.4, False, None), (3, 0.5, True, None), (4, 0.5, True, 40e-9)],
                            start_s=30e-9, settle_s=10e-9, read_s=2e-9)
    assert [step.start_s for step in steps] == pytest.approx([0, 32e-9, 44e-9])
    assert [step.read_start_s for step in steps] == pytest.approx([30e-9, 42e-9, 84e-9])
    assert steps[-1].read_stop_s == pytest.approx(86e-9)
    assert [step.read for step in steps] == [False, True, True]


@pytest.mark.parametrize("requests", [[], [(16, 0.4, True, None)], [(-1, 0.4, True, None)]])
def test_plan_rejects_bad_requests(requests):
    with pytest.raises(BenchError):
        oscillator.plan(requests)


def test_walk_fills_large_steps_and_leads():
    levels = oscillator.walk([0.40, 0.80, 1.20], lead_v=[0.0, 0.0, 0.0])
    assert [level for level, _ in levels] == pytest.approx(list(VOLTS))
    assert [index for _, index in levels] == [0, None, None, 1, None, None, 2]

    led = oscillator.walk([0.40, 1.20])
    assert led[0][0] == pytest.approx(0.40)
    assert led[-1][0] == pytest.approx(1.20 + oscillator.VBIAS_LEAD_PER_V * 0.80)
    assert np.all(np.diff([level for level, _ in led]) <= oscillator.MAX_VCTRL_STEP_V * 1.1)


@pytest.mark.parametrize("targets", [[], [0.8, 0.4], [0.4, 0.4]])
def test_walk_rejects_targets_out_of_order(targets):
    with pytest.raises(BenchError):
        oscillator.walk(targets)


def test_pwl_edges_follow_each_change():
    assert oscillator.pwl([(0, "0"), (1e-9, "0"), (2e-9, "{vdd}")]) == "pwl(0 0 2e-09 0 2.1e-09 {vdd})"


# DECK

def test_deck_holds_the_oscillator_in_place(tmp_path):
    setup = Setup("ss_hot", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.71)
    steps = oscillator.plan([(5, 0.3, False, None), (5, 0.4, True, None), (6, 0.4, True, None)])
    deck = oscillator.oscillator_deck(setup, steps, temperature_c=-40, pull_s=80e-9, trims=dict.fromkeys(range(16), 1))
    lines = deck.splitlines()
    assert lines[0].startswith("Sigtide oscillator")
    assert f".include {tmp_path / 'header.spice'}" in lines and f".include {tmp_path / 'cells.spice'}" in lines
    assert any(line.endswith("sigtide_vco.spice") for line in lines)
    assert not any(line.endswith("sigtide_mmd.spice") for line in lines)
    assert lines.index(".temp -40") > lines.index(f".include {tmp_path / 'header.spice'}")
    for cell in ("sigtide_bias", "sigtide_ldo", "sigtide_vbias", "sigtide_vco", "sigtide_cml", "sigtide_div_buffer",
                 "sigtide_div_cell_tspc", "sigtide_div_retime", "sigtide_loop_filter"):
        assert any(line.startswith("x") and line.endswith(cell) for line in lines), cell

    # Ratio 28 is p = 12, so the first cell divides by two; its second cell is its gate load; band 5 then 6
    assert "rp0 logic_lo p0 1000" in lines and not any(line.startswith("rp1 ") for line in lines)
    assert "xmmd1 avdd 0 mmd_clk p0 0 mmd_out mmd_clk2 sigtide_div_cell_tspc" in lines
    assert "cmmd_clk2 mmd_clk2 0 1.1e-14" in lines
    start = f"{steps[2].start_s:.6g}"
    assert f"vb0 b0_source 0 pwl(0 {{vdd}} {start} {{vdd}} " in deck
    assert f"vb1 b1_source 0 pwl(0 0 {start} 0 " in deck
    assert "vb2 b2_source 0 pwl(0 {vdd})" in deck
    assert "rpull pull_source vcal_mid" in deck and "pwl(0 0.8 8e-08 0.8" in deck
    assert f"tran 7e-12 {steps[-1].read_stop_s + 21e-12:.6g} 0 7e-12" in deck
    assert "method=trap" in deck


def test_deck_without_options_has_no_temperature_or_pull(tmp_path):
    setup = Setup("tt", tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", 1.8)
    deck = oscillator.oscillator_deck(setup, oscillator.plan([(0, 0.4, True, None)]))
    assert ".temp" not in deck and "vpull" not in deck
    assert ".option method=trap abstol=1e-9 klu rshunt=1e+12" in deck.splitlines()
    bare = oscillator.oscillator_deck(setup, oscillator.plan([(0, 0.4, True, None)]), shunt=False)
    assert "rshunt" not in bare


def test_temperature_check_reads_the_log():
    log = (CASES / "ngspice_temp.log").read_text()
    oscillator.check_temperature(log, 125)
    with pytest.raises(BenchError, match="not -40"):
        oscillator.check_temperature(log, -40)
    with pytest.raises(BenchError, match="no analysis temperature"):
        oscillator.check_temperature("Circuit: oscillator\n", 125)


def test_setup_needs_the_header(tmp_path):
    with pytest.raises(BenchError, match="header"):
        oscillator.setup_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none")})


def test_bench_fails_without_a_header(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    assert oscillator.main(["vco"]) == 1
    assert "header" in capsys.readouterr().err


# READINGS

@pytest.mark.parametrize("frequency_hz", [2.56e9, 2.8e9, 3.1e9])
def test_window_frequency_of_a_known_tank(frequency_hz):
    t = uneven_time(12e-9, 4e-12, 7e-12)
    p, n = tank(t, frequency_hz)
    assert oscillator.window_frequency(t, p, n, 5e-9, 8e-9) == pytest.approx(frequency_hz, rel=2e-5)
    assert oscillator.window_frequency(t, n, p, 5e-9, 8e-9) == pytest.approx(frequency_hz, rel=2e-5)


def test_window_frequency_fails_on_a_dead_tank():
    t = uneven_time(12e-9, 4e-12, 7e-12)
    p, n = tank(t, 2.8e9, amplitude_v=0.02)
    with pytest.raises(MeasureError, match="swing"):
        oscillator.window_frequency(t, p, n, 5e-9, 8e-9)
    p, n = tank(t, 2.8e9)
    stopped = t > 6e-9
    p[stopped], n[stopped] = 0.72, 0.72
    with pytest.raises(MeasureError):
        oscillator.window_frequency(t, p, n, 5e-9, 8e-9)


def waves_of(t, frequency_hz=2.8e9, vctrl_v=0.8, vbias_v=1.30):
    p, n = tank(t, frequency_hz)
    out_p, out_n = tank(t, frequency_hz, amplitude_v=0.2, mean_v=1.6)
    waves = {"time": t, "tank_p": p, "tank_n": n, "vctrl": np.full(t.size, vctrl_v), "vbias": np.full(t.size, vbias_v),
             "vreg": np.full(t.size, 1.45), "out_p": out_p, "out_n": out_n,
             "gate_p": vbias_v + 0.45 * (p - 0.72), "gate_n": vbias_v + 0.45 * (n - 0.72)}
    for on, left, right in oscillator.SWITCH_NODES:
        waves[on], waves[left], waves[right] = np.zeros(t.size), p - 0.72 + 1.0, n - 0.72 + 1.0
    return waves


def test_read_step_takes_vctrl_against_the_resting_gate_bias():
    t = uneven_time(12e-9, 4e-12, 7e-12)
    waves = waves_of(t, 2.8e9, vctrl_v=0.80, vbias_v=1.31)
    step = oscillator.Step(7, 0.8, 0.0, 5e-9, 8e-9)
    reading = oscillator.read_step(waves, step, vbias_rest_v=1.30)
    assert reading.vctrl_v == pytest.approx(0.79)
    assert reading.frequency_hz == pytest.approx(2.8e9, rel=2e-5)
    assert reading.tank_amplitude_v == pytest.approx(0.6, abs=2e-3)
    assert reading.cml_swing_v == pytest.approx(0.4, abs=4e-3)
    assert reading.vreg_v == pytest.approx(1.45)
    assert oscillator.read_step(waves, step, vbias_rest_v=1.32).vctrl_v == pytest.approx(0.81)


def test_peak_difference_takes_the_worst_pair_in_either_order():
    t = np.linspace(0, 1e-9, 101)
    small, large = 0.5 * np.sin(2e10 * t), 1.2 * np.sin(2e10 * t + 1)
    zero = np.zeros(t.size)
    assert oscillator.peak_difference(t, [small, large], zero, 0) == pytest.approx(1.2, abs=1e-3)
    assert oscillator.peak_difference(t, [large, small], zero, 0) == pytest.approx(1.2, abs=1e-3)
    assert oscillator.peak_difference(t, zero, [small, large], 0) == pytest.approx(1.2, abs=1e-3)
    late = np.where(t > 0.5e-9, 0.3, 2.5)
    assert oscillator.peak_difference(t, late, zero, 0.6e-9) == pytest.approx(0.3)


def test_peak_difference_rejects_bad_waves():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        oscillator.peak_difference(t, np.full(11, np.nan), np.zeros(11), 0)
    with pytest.raises(MeasureError):
        oscillator.peak_difference(t, np.zeros(10), np.zeros(11), 0)
    with pytest.raises(MeasureError, match="fewer than two"):
        oscillator.peak_difference(t, np.zeros(11), np.zeros(11), 2e-9)


def test_stress_reads_oxide_gate_and_switches():
    t = uneven_time(4e-9, 4e-12, 7e-12)
    waves = waves_of(t, vctrl_v=0.4, vbias_v=1.3)
    oxide, gate, switches = oscillator.stress(waves, 0)
    assert oxide == pytest.approx(0.9 + 0.27, abs=2e-3)
    assert gate == pytest.approx(1.3 + 0.27, abs=2e-3)
    assert switches == pytest.approx([1.6] * 4, abs=2e-3)


# TUNING FIGURES

def test_kvco_of_a_straight_line_is_flat():
    mean, local, deviation = oscillator.kvco(linear_band(2.7e9, 80e6))
    assert mean == pytest.approx(80e6) and np.allclose(local, 80e6) and deviation == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("slopes", [[60e6, 100e6], [100e6, 60e6]])
def test_kvco_deviation_of_two_segments(slopes):
    points = [(0.4, 2.7e9), (0.8, 2.7e9 + 0.4 * slopes[0]), (1.2, 2.7e9 + 0.4 * sum(slopes))]
    mean, local, deviation = oscillator.kvco(points)
    assert mean == pytest.approx(80e6) and deviation == pytest.approx(25)
    assert list(local) == pytest.approx(slopes)


def test_kvco_rejects_bad_points():
    with pytest.raises(MeasureError, match="3 needed"):
        oscillator.kvco([(0.4, 2.7e9), (1.2, 2.8e9)])
    with pytest.raises(MeasureError, match="rising vctrl"):
        oscillator.kvco([(0.4, 2.7e9), (1.2, 2.8e9), (0.8, 2.75e9)])
    with pytest.raises(MeasureError, match="does not rise"):
        oscillator.kvco([(0.4, 2.8e9), (0.8, 2.75e9), (1.2, 2.7e9)])
    with pytest.raises(MeasureError, match="not finite"):
        oscillator.kvco([(0.4, 2.7e9), (0.8, np.nan), (1.2, 2.8e9)])


def test_band_span_reads_the_compliance_range_ends():
    points = [(v - 0.012, 2.7e9 + 80e6 * (v - 0.012 - 0.4)) for v in VOLTS]
    assert oscillator.band_span(points) == pytest.approx((2.7e9, 2.764e9))
    bent = [(0.4, 2.70e9), (0.8, 2.74e9), (1.2, 2.76e9)]
    assert oscillator.band_span(bent) == pytest.approx((2.70e9, 2.76e9))
    with pytest.raises(MeasureError, match="not 0.4 to 1.2"):
        oscillator.band_span([(0.46, 2.7e9), (0.8, 2.73e9), (1.2, 2.76e9)])
    with pytest.raises(MeasureError, match="not 0.4 to 1.2"):
        oscillator.band_span([(0.4, 2.7e9), (0.8, 2.73e9), (1.14, 2.76e9)])


def test_overlaps_of_each_pair():
    curves = bands_from([2.70e9, 2.73e9, 2.77e9])
    found = oscillator.overlaps(curves)
    assert found[(0, 1)] == pytest.approx(34e6) and found[(1, 2)] == pytest.approx(24e6)
    with pytest.raises(MeasureError, match="adjacent"):
        oscillator.overlaps({0: curves[0], 2: curves[2]})


@pytest.mark.parametrize("lows", [[2.60e9, 2.70e9, 2.73e9, 2.77e9, 2.80e9], [2.60e9, 2.70e9, 2.74e9, 2.77e9, 2.80e9]])
def test_spread_overlap_takes_pairs_in_range(lows):
    # Bands 0 and 1 leave a gap below 2.75 GHz, which the row does not count.
    curves = bands_from(lows)
    expected = min(64e6 - (lows[k + 1] - lows[k]) for k in range(1, 4))
    assert oscillator.spread_overlap(curves) == pytest.approx(expected)


def test_spread_overlap_counts_a_gap_inside_the_range():
    curves = bands_from([2.70e9, 2.78e9, 2.82e9])
    assert oscillator.spread_overlap(curves) == pytest.approx(-16e6)


def test_spread_overlap_needs_bands_in_range():
    with pytest.raises(MeasureError, match="reach into"):
        oscillator.spread_overlap(bands_from([2.5e9, 2.55e9]))


def test_band_margins():
    curves = bands_from([2.70e9, 2.73e9, 2.78e9])
    margins = oscillator.band_margins(curves, drift_hz=-3e6)
    need = 14e6 + 2 * (3e6 + 1.4e6)
    assert margins[0] == pytest.approx(64e6 - 30e6 - need)
    assert margins[1] == pytest.approx(64e6 - 50e6 - need)
    assert margins[2] == pytest.approx(64e6 - 50e6 - need)


def test_band_holding_picks_the_nearest_in_either_order():
    centres = {6: 2.770e9, 7: 2.798e9, 8: 2.826e9}
    assert oscillator.band_holding(centres, 2.793e9) == 7
    assert oscillator.band_holding(dict(reversed(list(centres.items()))), 2.793e9) == 7
    assert oscillator.band_holding(centres, 2.815e9) == 8
    with pytest.raises(MeasureError):
        oscillator.band_holding({}, 2.793e9)
    with pytest.raises(MeasureError):
        oscillator.band_holding({3: float("nan")}, 2.793e9)


def test_vctrl_for_target():
    points = linear_band(2.76e9)
    assert oscillator.vctrl_for(points, 2.793e9) == pytest.approx(0.4 + 33e6 / 80e6)
    assert oscillator.vctrl_for(points, 2.9e9) is None


def test_find_band_searches_from_the_first_guess(monkeypatch):
    centres = {band: 2.625e9 + 21e6 * band for band in range(16)}
    asked = []

    def fake_run(setup, band, targets, name=None):
        asked.append(band)
        reading = oscillator.Reading(band, 0.8, 41e-9, centres[band], 0.5, 0.65, 0.4, 1.45)
        return oscillator.BandRun(band, [reading], 1.3, 1.9, [1.5] * 4)

    monkeypatch.setattr(oscillator, "run_band", fake_run)
    band, seen = oscillator.find_band(None, 2.793e9, first_band=12)
    assert band == 8 and len(asked) <= 4
    assert oscillator.find_band(None, 2.5e9, first_band=3)[0] == 0


@pytest.mark.parametrize("tau_s, amplitude", [(7e-9, 0.02), (38e-9, -0.011)])
def test_exponential_fit_of_a_known_decay(tau_s, amplitude):
    times = 3e-9 + np.arange(30) * 1.4e-9
    final, fitted_amplitude, tau = oscillator.exponential_fit(times, 0.5 + amplitude * np.exp(-(times - 3e-9) / tau_s))
    assert final == pytest.approx(0.5, abs=1e-4)
    assert fitted_amplitude == pytest.approx(amplitude, rel=0.02)
    assert tau == pytest.approx(tau_s, rel=0.01)


def test_exponential_fit_rejects_bad_readings():
    with pytest.raises(MeasureError):
        oscillator.exponential_fit([1e-9, 2e-9, 3e-9], [0.5, 0.4, 0.3])
    with pytest.raises(MeasureError):
        oscillator.exponential_fit([1e-9, 3e-9, 2e-9, 4e-9], [0.5, 0.4, 0.3, 0.2])
    with pytest.raises(MeasureError):
        oscillator.exponential_fit([1e-9, 2e-9, 3e-9, 4e-9], [0.5, np.nan, 0.3, 0.2])


def test_settling_beyond_the_readings():
    # A slow gate: 8.7% of the step left after the step, 38 ns, read for 30 ns only
    times = np.arange(1, 22) * 1.43e-9
    step = -0.133
    values = 0.5 + step + (-0.087 * step) * np.exp(-times / 38e-9)
    settling = oscillator.settling_of(times, values, 0.0, before=0.5, share=0.05)
    assert settling.tau_s == pytest.approx(38e-9, rel=0.02)
    assert settling.settle_s == pytest.approx(38e-9 * np.log(0.087 / 0.05), rel=0.03)
    assert settling.lag_at(12e-9) == pytest.approx(0.087 * np.exp(-12 / 38), rel=0.03)
    assert oscillator.settling_of(times, values, 0.0, before=0.5, share=0.2).settle_s == pytest.approx(times[2])


@pytest.mark.parametrize("direction", [1, -1])
def test_gate_settling_of_a_known_gate_bias(direction):
    # vctrl steps at 20 ns and the gate mean follows a fifth of it, then relaxes back to vbias in 7 ns.
    t = uneven_time(70e-9, 4e-12, 7e-12)
    waves = waves_of(t, vctrl_v=0.667, vbias_v=1.30)
    step_v = direction * 0.133
    after = t >= 20e-9
    waves["vctrl"] = np.where(after, 0.667 + step_v, 0.667)
    offset = np.where(after, 0.2 * step_v * np.exp(-(t - 20e-9) / 7e-9), 0.0)
    waves["gate_p"] = waves["gate_p"] + offset
    waves["gate_n"] = waves["gate_n"] + offset
    before = oscillator.Step(8, 0.667, 0.0, 15e-9, 18e-9)
    step = oscillator.Step(8, 0.667 + step_v, 20e-9, 65e-9, 68e-9)
    settling = oscillator.gate_settling(waves, before, step)
    assert settling.tau_s == pytest.approx(7e-9, rel=0.03)
    assert settling.settle_s == pytest.approx(7e-9 * np.log(0.2 / 0.05), abs=0.3e-9)


def test_creep_fit_of_a_known_drift():
    times = 40e-9 + np.arange(40) * 2.5e-9
    creep = oscillator.creep_fit(times, 2.8e9 + 2e14 * (times - 40e-9) - 4e20 * (times - 40e-9) ** 2)
    assert creep(40e-9) == pytest.approx(0, abs=1)
    assert creep(100e-9) == pytest.approx(2e14 * 60e-9 - 4e20 * 3.6e-15, abs=100)
    with pytest.raises(MeasureError, match="outside the held run"):
        creep(200e-9)


def test_creep_fit_rejects_bad_readings():
    with pytest.raises(MeasureError):
        oscillator.creep_fit([1e-9, 2e-9], [2.8e9, 2.8e9])
    with pytest.raises(MeasureError):
        oscillator.creep_fit([1e-9, 3e-9, 2e-9], [2.8e9] * 3)
    with pytest.raises(MeasureError):
        oscillator.creep_fit([1e-9, 2e-9, 3e-9], [2.8e9, np.nan, 2.8e9])


def test_take_creep_subtracts_at_each_read_time():
    readings = [oscillator.Reading(8, v, t, 2.8e9 + 80e6 * v, 0.5, 0.65, 0.4, 1.45)
                for v, t in ((0.4, 41e-9), (0.8, 60e-9), (1.2, 80e-9))]
    run = oscillator.take_creep(oscillator.BandRun(8, readings, 1.3, 1.9, [1.5] * 4), lambda t: 1e14 * (t - 41e-9))
    assert [reading.frequency_hz for reading in run.readings] == pytest.approx([2.832e9, 2.8621e9, 2.8921e9])


def test_swing_sensitivity_sign_and_size():
    before = oscillator.Reading(8, 0.8, 50e-9, 2.800e9, 0.5, 0.650, 0.4, 1.45)
    after = oscillator.Reading(8, 0.8, 80e-9, 2.794e9, 0.5, 0.670, 0.4, 1.48)
    assert oscillator.swing_sensitivity(before, after) == pytest.approx(-300e6)
    with pytest.raises(MeasureError, match="moved only"):
        oscillator.swing_sensitivity(before, before)


def test_curves_carry_each_band_drift_to_the_fit(tmp_path):
    import oscillator_fit
    curves = {band: [(0.4 + 0.8 * point / 6, 2.6e9 + 30e6 * band + 10e6 * point) for point in range(7)]
              for band in range(16)}
    drifts = [-2.5e6 + 0.25e6 * band for band in range(16)]
    path = tmp_path / "curves.txt"
    oscillator.write_curves(path, "tt", curves, -40e6, drifts)
    drift_hz, read = oscillator_fit.read_curves(path)
    assert drift_hz == pytest.approx(-40e6, abs=100)
    assert read[3][2] == pytest.approx((0.4 + 0.8 * 2 / 6, 2.71e9), abs=1e-3)
    assert oscillator_fit.read_band_drift(path) == pytest.approx(drifts, abs=10)
    oscillator.write_curves(path, "tt", curves, -40e6)
    assert oscillator_fit.read_band_drift(path) is None


# SLOPE TRIM AND DRIFT

def test_read_trims_takes_every_band(tmp_path):
    path = tmp_path / "trims.txt"
    path.write_text("\n".join(f"{band} {band % 4}" for band in reversed(range(16))) + "\n")
    trims = oscillator.read_trims(path)
    assert trims[0] == 0 and trims[7] == 3 and trims[13] == 1 and len(trims) == 16


@pytest.mark.parametrize("text, message", [
    ("\n".join(f"{band} 1" for band in range(15)), "not 0 to 15"),
    ("\n".join(f"{band} 1" for band in range(16)) + "\n3 2", "repeated"),
    ("\n".join(f"{band} {4 if band == 5 else 1}" for band in range(16)), "out of range"),
    ("0 1 2\n", "not 'band code'"),
    ("0 x\n", "not 'band code'"),
])
def test_read_trims_rejects_bad_tables(tmp_path, text, message):
    path = tmp_path / "trims.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        oscillator.read_trims(path)
    with pytest.raises(BenchError, match="does not exist"):
        oscillator.read_trims(tmp_path / "none.txt")


def test_committed_trim_table_reads():
    assert set(oscillator.read_trims().values()) <= {0, 1, 2, 3}


def test_deck_sets_the_band_code_on_the_trim_inputs(tmp_path):
    setup = Setup("tt", tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", 1.8)
    trims = {band: 2 if band == 6 else 1 for band in range(16)}
    lines = oscillator.oscillator_deck(setup, oscillator.plan([(6, 0.8, True, None)]), trims=trims).splitlines()
    assert "rvtc_trim0 logic_lo vtc_trim0 1000" in lines and "rvtc_trim1 logic_hi vtc_trim1 1000" in lines
    assert any(line.startswith("xbias ") and " vtc vtc_trim0 vtc_trim1 sigtide_bias" in line for line in lines)
    assert any(line.startswith("xvco ") and " vbias vtc ib_vco " in line for line in lines)
    assert not any(line.startswith("vvtc") for line in lines)
    lines = oscillator.oscillator_deck(setup, oscillator.plan([(7, 0.8, True, None)]), trims=trims).splitlines()
    assert "rvtc_trim0 logic_hi vtc_trim0 1000" in lines and "rvtc_trim1 logic_lo vtc_trim1 1000" in lines


def test_deck_holds_vtc_from_a_source(tmp_path):
    setup = Setup("tt", tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", 1.8)
    lines = oscillator.oscillator_deck(setup, oscillator.plan([(6, 0.8, True, None)]), vtc_v=0.45).splitlines()
    assert "vvtc vtc_source 0 0.45" in lines and "rvtc vtc_source vtc 10000" in lines
    assert any(line.startswith("xbias ") and " vtc_bias vtc_trim0 " in line for line in lines)


def test_run_trim_needs_one_code_a_run():
    trims = {band: 2 if band == 6 else 1 for band in range(16)}
    assert oscillator.run_trim(oscillator.plan([(7, 0.4, True, None), (8, 0.4, True, None)]), trims) == 1
    with pytest.raises(BenchError, match="slope codes"):
        oscillator.run_trim(oscillator.plan([(5, 0.4, True, None), (6, 0.4, True, None)]), trims)


def test_spread_bands_at_0p80():
    # 0.80 V is 32 MHz above each band's 0.40 V point at 80 MHz/V
    curves = bands_from([2.70e9, 2.72e9, 2.75e9, 2.79e9, 2.82e9, 2.85e9])
    assert oscillator.spread_bands(curves) == [1, 2, 3]
    with pytest.raises(MeasureError, match="no band"):
        oscillator.spread_bands(bands_from([2.60e9, 2.62e9]))


@pytest.mark.parametrize("drifts, worst", [({5: -2.0e6, 6: 2.5e6}, 2.5e6), ({5: 2.5e6, 6: -2.0e6}, 2.5e6),
                                           ({5: 1.0e6, 6: -2.8e6}, -2.8e6), ({5: -2.8e6, 6: 1.0e6}, -2.8e6)])
def test_worst_drift_keeps_the_sign(drifts, worst):
    assert oscillator.worst_drift(drifts) == worst


def test_band_margins_take_each_band_drift():
    curves = bands_from([2.70e9, 2.73e9, 2.78e9])
    margins = oscillator.band_margins(curves, {1: -1e6, 2: 3e6})
    assert margins[1] == pytest.approx(64e6 - 50e6 - 14e6 - 2 * (1e6 + 1.4e6), abs=1)
    assert margins[2] == pytest.approx(64e6 - 50e6 - 14e6 - 2 * (3e6 + 1.4e6), abs=1)
    assert margins[0] == pytest.approx(64e6 - 30e6 - 14e6 - 2 * (3e6 + 1.4e6), abs=1)
    with pytest.raises(MeasureError):
        oscillator.band_margins(curves, {})


def fake_drift_runs(calls, vtc_of):
    """Stand-in for run_steps: each step's band runs at a known frequency that moves with temperature."""
    def frequency(band, temperature):
        return 2.7e9 + 30e6 * band + (0.8e6 * band - 5e6) * (temperature + 40) / 165

    def run(setup, name, steps, temperature_c=None, **_):
        calls.append((name, [step.band for step in steps], temperature_c))
        t = np.arange(0, steps[-1].read_stop_s + 20e-12, 2e-12)
        hertz = np.full_like(t, frequency(steps[0].band, temperature_c))
        for step in steps:
            hertz[t >= step.start_s] = frequency(step.band, temperature_c)
        phase = 2 * np.pi * np.cumsum(hertz) * 2e-12
        vtc = np.full_like(t, vtc_of(temperature_c))
        held = {name: np.full_like(t, level) for name, level in
                (("vbias", 1.3), ("vctrl", 0.8), ("gate_p", 1.3), ("gate_n", 1.3), ("vreg", 1.45))}
        return held | {"time": t, "tank_p": 0.72 + 0.5 * np.sin(phase), "tank_n": 0.72 - 0.5 * np.sin(phase),
                       "out_p": 0.9 + 0.3 * np.sin(phase), "out_n": 0.9 - 0.3 * np.sin(phase), "vtc": vtc,
                       "tcomp_p": 1.3 + 0.4 * np.sin(phase), "tcomp_n": 1.3 - 0.4 * np.sin(phase)}
    return frequency, run


def test_drift_reads_each_band_in_its_own_runs(monkeypatch):
    calls = []
    frequency, run = fake_drift_runs(calls, lambda temperature: 0.6 + 0.0045 * (temperature - 27))
    monkeypatch.setattr(oscillator, "run_steps", run)
    drifts = oscillator.drift(None, [7, 5, 6])
    assert sorted(drifts) == [5, 6, 7]
    assert sorted((bands, temperature) for _, bands, temperature in calls) == [
        ([band], temperature) for band in (5, 6, 7) for temperature in (-40.0, 125.0)]
    for band, one in drifts.items():
        assert one.hertz / 1e6 == pytest.approx((frequency(band, 125) - frequency(band, -40)) / 1e6, abs=0.02)
        assert one.vtc_v == pytest.approx((0.6 - 0.0045 * 67, 0.6 + 0.0045 * 98), abs=1e-6)
        assert one.oxide_v == pytest.approx(1.7 - (0.6 - 0.0045 * 67), abs=1e-3)
    assert drifts[5].hertz < 0 < drifts[7].hertz
