import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def garble(tmp_path, name, change):
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in change((CASES / name).read_text().splitlines())))
    return path


# FILTER FIT

def test_fit_recovers_an_ideal_filter_from_ngspice():
    table = model_bench.read_table(CASES / "filter_ideal.txt", "frequency", ["z_real", "z_imag"])
    r, c1, c2, error = model_bench.fit_filter(table["frequency"], table["z_real"] + 1j * table["z_imag"])
    assert r == pytest.approx(18e3, rel=1e-4)
    assert c1 * 1e12 == pytest.approx(28, rel=1e-4)
    assert c2 * 1e12 == pytest.approx(3.1, rel=1e-4)
    assert error < 1e-4


@pytest.mark.parametrize("r, c1, c2", [(18e3, 28e-12, 3.1e-12), (9e3, 3.1e-12, 28e-12), (30e3, 50e-12, 1e-12)])
def test_fit_keeps_the_capacitors_apart(r, c1, c2):
    f = np.logspace(4, 8, 41)
    impedance = loop.Loop(1, 1, r, c1, c2).filter_impedance(f)
    assert model_bench.fit_filter(f, impedance)[:3] == pytest.approx((r, c1, c2), rel=1e-6, abs=0)


def test_fit_rejects_a_plain_capacitor_and_a_poor_fit():
    f = np.logspace(4, 8, 41)
    with pytest.raises(BenchError):
        model_bench.fit_filter(f, 1 / (2j * math.pi * f * 31e-12))
    series_rc = 18e3 + 1 / (2j * math.pi * f * 28e-12) + 2e3 / (1 + 2j * math.pi * f * 2e3 * 1e-12)
    with pytest.raises(BenchError):
        model_bench.fit_filter(f, series_rc)


def test_missing_filter_table(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_bench.read_table(tmp_path / "absent.txt", "frequency", ["z_real", "z_imag"])


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e+04", "x+04", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "expected 3"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:2] + ["nan"])] + lines[6:], "expected 3"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "does not rise"),
    (lambda lines: [lines[0].replace("z_imag", "z_im")] + lines[1:], "header"),
    (lambda lines: lines[:2], "1 data rows"),
    (lambda lines: [], "header"),
])
def test_garbled_filter_table(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_table(garble(tmp_path, "filter_ideal.txt", change), "frequency", ["z_real", "z_imag"])


# PUMP CURRENT

CYCLES = model_bench.PUMP_CYCLES[0]


def pump_waves(lead_s, up_a, down_a, cycles=CYCLES, reset_s=0.2e-9, drift_a=0.0, dump_v_per_s=0.0, step_s=1e-12):
    # Even cycles lead by lead_s and odd cycles lag by as much. Up rises on the reference edge and down
    # on the divider edge, and both fall the reset time after the later of the two.
    period, first = model_bench.PUMP_PERIOD_S, model_bench.PUMP_FIRST_EDGE_S
    t = np.arange(0, first + cycles * period + step_s / 2, step_s)
    cycle = np.floor((t - first) / period + 0.5)
    reference = first + cycle * period
    divider = reference + np.where(cycle % 2 == 0, lead_s, -lead_s)
    end = np.maximum(reference, divider) + reset_s
    started = cycle >= 0
    current = np.where(started & (t >= reference) & (t < end), up_a + drift_a * cycle, 0.0)
    current -= np.where(started & (t >= divider) & (t < end), down_a, 0.0)
    return {"time": t, "i(vhold)": current, "v(xcp.dump)": 0.8 + dump_v_per_s * t}


def test_pump_current_is_the_mean_of_up_and_down():
    waves = pump_waves(model_bench.PUMP_LEAD_S, 140e-6, 130e-6)
    icp, drift = model_bench.pump_current(waves, CYCLES)
    assert icp == pytest.approx(135e-6, rel=2e-3)
    assert drift == 0
    assert model_bench.charge_per_cycle(waves, 4) == pytest.approx(140e-6 * 1.2e-9 - 130e-6 * 0.2e-9, rel=2e-3, abs=0)
    assert model_bench.charge_per_cycle(waves, 5) == pytest.approx(140e-6 * 0.2e-9 - 130e-6 * 1.2e-9, rel=2e-3, abs=0)


def test_pump_current_with_the_sign_swapped_fails():
    with pytest.raises(BenchError, match="not a positive current"):
        model_bench.pump_current(pump_waves(-model_bench.PUMP_LEAD_S, 135e-6, 135e-6), CYCLES)


def test_pump_current_still_moving_fails():
    with pytest.raises(model_bench.PumpNotSettled, match="not settled"):
        model_bench.pump_current(pump_waves(model_bench.PUMP_LEAD_S, 135e-6, 135e-6, drift_a=1e-6), CYCLES)
    moving_dump = pump_waves(model_bench.PUMP_LEAD_S, 135e-6, 135e-6, dump_v_per_s=0.5e-3 / 10e-9)
    with pytest.raises(model_bench.PumpNotSettled, match="dump node moving 2"):
        model_bench.pump_current(moving_dump, CYCLES)


def test_dump_drift_reads_the_last_four_cycles():
    waves = pump_waves(model_bench.PUMP_LEAD_S, 135e-6, 135e-6, dump_v_per_s=0.1e-3 / 10e-9)
    assert model_bench.dump_drift_v(waves, CYCLES) == pytest.approx(0.4e-3, rel=1e-6)


def test_pump_falls_back_to_the_long_run_and_then_fails(monkeypatch, tmp_path):
    runs = []

    def fake_simulate(setup, name, deck, outputs):
        runs.append(name)
        return [tmp_path / outputs[0]]

    def fake_read(path, names):
        cycles = int(runs[-1].rsplit("_", 1)[1])
        settled = cycles == model_bench.PUMP_CYCLES[-1] and not failing
        return pump_waves(model_bench.PUMP_LEAD_S, 135e-6, 135e-6, cycles=cycles, drift_a=0 if settled else 1e-6)

    monkeypatch.setattr(model_bench, "simulate", fake_simulate)
    monkeypatch.setattr(model_bench.measure, "read_waves", fake_read)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    setup = model_bench.Setup("tt", tmp_path, header, tmp_path / "cells.spice", 1.8)
    failing = False
    results = model_bench.measure_pump(setup, 6)
    assert runs == [f"pump_{index}_{cycles}" for index in range(3) for cycles in model_bench.PUMP_CYCLES]
    assert all(value[0] == pytest.approx(135e-6, rel=2e-3) and value[2] == model_bench.PUMP_CYCLES[-1] for value in results.values())
    runs.clear()
    results = model_bench.measure_pump(setup, 6, [0.80, 1.20])
    assert sorted(results) == [0.80, 1.20] and runs == [f"pump_{index}_{cycles}" for index in (1, 2)
                                                         for cycles in model_bench.PUMP_CYCLES]
    failing = True
    with pytest.raises(model_bench.PumpNotSettled):
        model_bench.measure_pump(setup, 6)


def test_bracketing_points_are_what_interpolation_reads():
    points = (0.40, 0.80, 1.20)
    assert model_bench.bracketing_points(0.675, points) == [0.40, 0.80]
    assert model_bench.bracketing_points(0.95, points) == [0.80, 1.20]
    assert model_bench.bracketing_points(0.80, points) == [0.40, 0.80]
    assert model_bench.bracketing_points(0.30, points) == [0.40]
    assert model_bench.bracketing_points(1.30, (1.20, 0.80, 0.40)) == [1.20]
    values = {0.40: 1.0, 0.80: 3.0, 1.20: 9.0}
    for vctrl in (0.30, 0.55, 0.80, 1.0, 1.25):
        kept = model_bench.bracketing_points(vctrl, points)
        assert np.interp(vctrl, kept, [values[v] for v in kept]) == np.interp(vctrl, points, [values[v] for v in points])


def test_pump_windows_lie_inside_the_run_and_between_pulses():
    period, first = model_bench.PUMP_PERIOD_S, model_bench.PUMP_FIRST_EDGE_S
    for cycle in range(1, CYCLES):
        start, stop = model_bench.cycle_window(cycle)
        assert stop - start == pytest.approx(period)
        assert start - (first + cycle * period) == pytest.approx(-period / 2)
        assert stop <= first + CYCLES * period + 1e-15


def test_divider_edges_alternate_around_the_reference():
    text = model_bench.divider_edges(1e-9, CYCLES)
    values = [float(value) for value in text[len("pwl("):-1].split()]
    rises = values[2::8]
    first, period = model_bench.PUMP_FIRST_EDGE_S, model_bench.PUMP_PERIOD_S
    assert len(rises) == CYCLES
    assert rises[0] == pytest.approx(first + 1e-9)
    assert rises[1] == pytest.approx(first + period - 1e-9)
    assert rises[2] == pytest.approx(first + 2 * period + 1e-9)
    assert np.all(np.diff(values[::2]) >= 0)


# OSCILLATOR GAIN

def curve(v, kvco_hz=80e6, bend_hz=30e6, centre_v=0.8):
    return 2.793e9 + kvco_hz * (v - centre_v) + bend_hz * (v - centre_v) ** 2


def tuning(levels, miss_v=0.0, **shape):
    # The oscillator bench reads vctrl back, a little off the level asked for
    return [(level, (level + miss_v, curve(level + miss_v, **shape))) for level in levels]


@pytest.mark.parametrize("miss_v", [0.0, 0.004, -0.006])
def test_local_kvco_is_the_slope_at_each_point(miss_v):
    points = tuning(model_bench.kvco_volts(), miss_v)
    for vctrl in model_bench.VCTRL_POINTS_V:
        expected = 80e6 + 2 * 30e6 * (vctrl + miss_v - 0.8)
        assert model_bench.local_kvco(points, vctrl) == pytest.approx(expected, rel=1e-9)
    assert model_bench.local_kvco(points[::-1], 0.40) == pytest.approx(56e6 + 60e6 * miss_v, rel=1e-9)


def test_calibration_kvco_is_the_average_between_the_taps():
    # (f(1.05) - f(0.55)) / 0.5 of the quadratic, whatever vctrl the readings reached
    expected = (curve(1.05) - curve(0.55)) / 0.5
    for miss_v in (0.0, 0.01):
        points = tuning(model_bench.kvco_volts(), miss_v, bend_hz=0)
        assert model_bench.calibration_kvco(points) == pytest.approx(80e6, rel=1e-9)
    assert model_bench.calibration_kvco(tuning(model_bench.kvco_volts())) == pytest.approx(expected, rel=2e-3)


def test_kvco_levels_cover_taps_and_both_sides():
    volts = model_bench.kvco_volts()
    assert volts == sorted(volts)
    for needed in (0.35, 0.45, 0.55, 0.75, 0.85, 1.05, 1.15, 1.25):
        assert any(abs(v - needed) < 1e-9 for v in volts)


def test_kvco_fails_on_missing_reading_and_falling_tuning():
    points = tuning([0.35, 0.55, 0.75, 0.85, 1.05])
    with pytest.raises(BenchError, match="no oscillator reading at 0.450"):
        model_bench.local_kvco(points, 0.40)
    falling = tuning(model_bench.kvco_volts(), kvco_hz=-80e6, bend_hz=0)
    with pytest.raises(BenchError, match="does not tune up"):
        model_bench.local_kvco(falling, 0.80)
    with pytest.raises(BenchError, match="does not tune up"):
        model_bench.calibration_kvco(falling)
    flat = tuning(model_bench.kvco_volts(), kvco_hz=0, bend_hz=0)
    with pytest.raises(BenchError):
        model_bench.local_kvco(flat, 0.80)


def test_kvco_fails_when_vctrl_did_not_move_or_misses_a_tap():
    stuck = [(level, (0.8, curve(level))) for level in model_bench.kvco_volts()]
    with pytest.raises(BenchError, match="vctrl reached"):
        model_bench.local_kvco(stuck, 0.80)
    with pytest.raises(BenchError, match="span both taps"):
        model_bench.calibration_kvco(tuning([0.60, 0.80, 1.00]))


def test_oscillator_points_read_each_level_in_a_run_of_its_own(monkeypatch):
    runs = []

    def run_band(setup, band, targets, name):
        runs.append((band, list(targets), name))
        return SimpleNamespace(readings=[SimpleNamespace(vctrl_v=v + 0.002, frequency_hz=curve(v + 0.002)) for v in targets])
    searches = []

    def find_band(setup, target, first_band):
        searches.append(first_band)
        return 7, {7: target}
    monkeypatch.setattr(model_bench.oscillator, "find_band", find_band)
    monkeypatch.setattr(model_bench.oscillator, "run_band", run_band)
    setup = SimpleNamespace(corner="ss_hot")
    band, points = model_bench.oscillator_points(setup)
    assert band == 7 and searches == [model_bench.fitted_band("ss_hot", model_bench.loop.OUTPUT_HZ)]
    assert [level for level, _ in points] == model_bench.kvco_volts()
    assert [targets for _, targets, _ in runs] == [[v] for v in model_bench.kvco_volts()]
    assert len({name for _, _, name in runs}) == len(runs)
    assert points[0][1][0] == pytest.approx(0.352)
    monkeypatch.setattr(model_bench.oscillator, "run_band",
                        lambda setup, band, targets, name: SimpleNamespace(readings=[]))
    with pytest.raises(BenchError, match="readings"):
        model_bench.oscillator_points(setup)


# LOOP FIGURES

FILTERS = {v: (18e3, 28e-12, 3.1e-12, 0.0) for v in model_bench.VCTRL_POINTS_V}


def kinked_band(levels, low_hz_per_v=60e6, high_hz_per_v=100e6):
    # 60 MHz/V below 0.80 V and 100 MHz/V above it, 2.793 GHz at 0.80 V
    return [(v, (v, 2.793e9 + (low_hz_per_v if v < 0.80 else high_hz_per_v) * (v - 0.80))) for v in levels]


def test_segment_kvco_places_each_slope_between_its_readings():
    centres, slopes = model_bench.segment_kvco(kinked_band(model_bench.kvco_volts()))
    assert centres == pytest.approx([0.40, 0.50, 0.65, 0.80, 0.95, 1.10, 1.20], abs=1e-9)
    assert slopes == pytest.approx([60e6, 60e6, 60e6, 80e6, 100e6, 100e6, 100e6], rel=1e-9)
    backwards = model_bench.segment_kvco(kinked_band(model_bench.kvco_volts())[::-1])
    assert backwards[1] == pytest.approx(slopes, rel=1e-9)
    with pytest.raises(BenchError, match="does not tune up"):
        model_bench.segment_kvco(kinked_band(model_bench.kvco_volts(), -60e6, -100e6))


def test_vctrl_at_is_held_inside_the_compliance_range():
    points = kinked_band(model_bench.kvco_volts())
    assert model_bench.vctrl_at(points, 2.793e9 + 10e6) == pytest.approx(0.90, abs=1e-9)
    assert model_bench.vctrl_at(points, 2.793e9 - 12e6) == pytest.approx(0.60, abs=1e-9)
    assert model_bench.vctrl_at(points, 2.5e9) == pytest.approx(0.40, abs=1e-12)
    assert model_bench.vctrl_at(points, 3.0e9) == pytest.approx(1.20, abs=1e-12)


def test_operating_points_cover_each_half_under_its_own_trim():
    points = kinked_band(model_bench.kvco_volts(), 78.75e6, 131.25e6)
    pump = {0.40: 100e-6, 0.80: 110e-6, 1.20: 120e-6}
    loops, figures = model_bench.operating_points(points, 12, pump, FILTERS)
    values = dict(figures)
    # The middle tap reads 2.7943125 GHz between the 0.75 and 0.85 V readings, so the halves count 84
    # and 126 MHz/V and trim to codes 25 and 3. The range is judged at the outer taps, and the margin
    # less the drift and a compare count leaves the reach 0.076 MHz inside each.
    assert values["icp_trim_low"] == 25 and values["icp_trim_high"] == 3
    assert values["reach_low_from_mhz"] == pytest.approx(2793 - 19.6875 + 0.076172, abs=1e-6)
    assert values["reach_high_to_mhz"] == pytest.approx(2793 + 32.8125 - 0.076172, abs=1e-6)
    assert values["reach_low_from_v"] == pytest.approx(0.55 + 0.076172 / 78.75, abs=1e-6)
    assert values["reach_high_to_v"] == pytest.approx(1.05 - 0.076172 / 131.25, abs=1e-6)
    # Low half up to 11.367 MHz above the middle tap at 131.25 MHz/V, high half down to 11.367 MHz
    # below it at 78.75 MHz/V
    assert values["reach_low_to_v"] == pytest.approx(0.80 + 12.6797e6 / 131.25e6, abs=1e-5)
    assert values["reach_high_from_v"] == pytest.approx(0.80 - 10.0547e6 / 78.75e6, abs=1e-5)
    assert sorted(loops) == ["high_0p67", "high_0p80", "high_0p95", "high_1p05",
                             "low_0p55", "low_0p65", "low_0p80", "low_0p90"]
    low = loops["low_0p55"]
    assert low.kvco_hz_per_v == pytest.approx(78.75e6, rel=1e-9)
    assert low.icp_a == pytest.approx((100e-6 + 10e-6 * (values["reach_low_from_v"] - 0.40) / 0.40) * 65 / 52, rel=1e-9)
    high = loops["high_1p05"]
    assert high.kvco_hz_per_v == pytest.approx(131.25e6, rel=1e-9)
    assert high.icp_a == pytest.approx((110e-6 + 10e-6 * (values["reach_high_to_v"] - 0.80) / 0.40) * 43 / 52, rel=1e-9)
    assert loops["high_0p80"].kvco_hz_per_v == pytest.approx(105e6, rel=1e-9)


def test_acceptance_figures_of_a_straight_band():
    # 105 MHz/V throughout: taps 26.25 MHz either side of 2.793 GHz, 153.6 counts apart, 76.8 a half
    values = dict(model_bench.acceptance_figures(kinked_band(model_bench.kvco_volts(), 105e6, 105e6)))
    assert values["accept_tap_low_mhz"] == pytest.approx(2766.75, abs=1e-6)
    assert values["accept_tap_high_mhz"] == pytest.approx(2819.25, abs=1e-6)
    assert values["accept_half_count_low"] == pytest.approx(76.8, abs=1e-9)
    assert values["accept_half_count_high"] == pytest.approx(76.8, abs=1e-9)
    assert values["accept_extension_mhz"] == pytest.approx(0.0, abs=1e-9)
    assert values["accept_window_low_mhz"] == pytest.approx(2766.75, abs=1e-6)
    assert values["accept_window_high_mhz"] == pytest.approx(2819.25, abs=1e-6)
    assert values["accept_edge_low_mhz"] == pytest.approx(2766.75 + 4.443359, abs=1e-6)
    assert values["accept_edge_high_mhz"] == pytest.approx(2819.25 - 4.443359, abs=1e-6)
    assert values["accept_reach_low_mhz"] == pytest.approx(2766.826172, abs=1e-6)
    assert values["accept_reach_high_mhz"] == pytest.approx(2819.173828, abs=1e-6)
    assert values["lock_point_low_v"] == pytest.approx(0.80 - 26.173828125 / 105, abs=1e-9)
    assert values["lock_point_high_v"] == pytest.approx(0.80 + 26.173828125 / 105, abs=1e-9)


def test_gain_ratio_carries_its_factors_in_either_order():
    points = kinked_band(model_bench.kvco_volts(), 105e6, 105e6)
    cases = {"a": loop.Loop(110e-6, 80e6, 22e3, 150e-12, 4e-12), "b": loop.Loop(100e-6, 80e6, 22e3, 150e-12, 4e-12)}
    for order in (["a", "b"], ["b", "a"]):
        for codes in ((12, 3), (3, 12)):
            figures = [("icp_trim_low", codes[0]), ("icp_trim_high", codes[1])]
            values = dict(model_bench.gain_ratio_figures({name: cases[name] for name in order}, figures, points))
            # Half a step at code 3 is 1/86, a count of 76.8 is 1/76.8, and vref 3%
            assert values["gain_carried_trim_step"] == pytest.approx(1 + 1 / 86, abs=1e-12)
            assert values["gain_carried_count"] == pytest.approx(1 + 1 / 76.8, abs=1e-12)
            assert values["gain_carried_vref"] == pytest.approx(1.03, abs=1e-12)
            carried = (1 + 1 / 86) * (1 + 1 / 76.8) * 1.03
            assert values["gain_carried"] == pytest.approx(carried, abs=1e-12)
            assert values["gain_ratio_points"] == pytest.approx(1.1, abs=1e-12)
            assert values["gain_ratio"] == pytest.approx(1.1 * carried, abs=1e-12)
    with pytest.raises(BenchError, match="icp_trim_high"):
        model_bench.gain_ratio_figures(cases, [("icp_trim_low", 12)], points)
    with pytest.raises(BenchError, match="no operating points"):
        model_bench.gain_ratio_figures({}, [("icp_trim_low", 12), ("icp_trim_high", 12)], points)
    with pytest.raises(loop.LoopError):
        model_bench.gain_ratio_figures(cases, [("icp_trim_low", 12), ("icp_trim_high", 32)], points)


def test_loop_figures_print_gain_ratio_and_kick_in_either_order():
    cases = {"a": loop.Loop(110e-6, 80e6, 22e3, 150e-12, 4e-12), "b": loop.Loop(110e-6, 40e6, 22e3, 150e-12, 4e-12)}
    for order in (["a", "b"], ["b", "a"]):
        values = dict(model_bench.loop_figures({name: cases[name] for name in order}))
        assert values["loop_gain_ratio"] == pytest.approx(2.0, abs=1e-9)
        assert values["loop_gain_max"] == pytest.approx(1.0, abs=1e-9)
        assert values["kick_mhz"] == pytest.approx(8800 / (loop.OUTPUT_HZ * 4e-12) / 1e6, abs=1e-6)
        assert values["kick_highest_gain_mhz"] == pytest.approx(values["kick_mhz"], abs=1e-9)
        assert values["kick_b_mhz"] == pytest.approx(values["kick_a_mhz"] / 2, abs=1e-9)
    figures = model_bench.loop_figures(cases)
    assert len([value for name, value in figures if name == "bandwidth_mhz"]) == 2
    assert len([value for name, value in figures if name == "phase_margin_deg"]) == 2


def test_budget_loop_is_twenty_percent_under_the_nominal_product():
    case = model_bench.budget_loop(FILTERS)
    assert case.icp_a * case.kvco_hz_per_v == pytest.approx(0.8 * 110e-6 * 80e6, rel=1e-9)


def test_ripple_frequencies_span_the_row():
    f = model_bench.ripple_frequencies()
    assert f.size >= 20 and f[0] == pytest.approx(100e3) and f[-1] == pytest.approx(50e6)
    assert np.sum((f >= 0.5e6) & (f <= 1e6)) >= 3
    assert np.allclose(np.diff(np.log(f)), np.log(f[1] / f[0]))


def test_supply_transfer_checks_its_frequencies(monkeypatch):
    f = model_bench.ripple_frequencies()

    class Result:
        frequencies_hz = f
        total = np.full(f.shape, 0.5e6 + 0.2e6j)
        cml_delay_s_per_v = -4e-12

    monkeypatch.setattr(model_bench.supply, "bench", lambda setup, frequencies: ({"worst_mhz_per_v": 1.5}, Result))
    transfer, delay, figures = model_bench.supply_transfer(None, f)
    assert np.allclose(transfer, 0.5e6 + 0.2e6j) and delay == -4e-12 and figures == {"worst_mhz_per_v": 1.5}
    Result.frequencies_hz = f * 1.1
    with pytest.raises(BenchError, match="other frequencies"):
        model_bench.supply_transfer(None, f)
    monkeypatch.setattr(model_bench.supply, "bench", lambda setup, frequencies: ({}, None))
    with pytest.raises(BenchError, match="other frequencies"):
        model_bench.supply_transfer(None, f)


def test_ripple_takes_the_worst_loop_and_frequency_in_either_order():
    f = model_bench.ripple_frequencies()
    transfer = np.full(f.shape, 0.7e6)
    strong = loop.Loop(135e-6, 80e6, 18e3, 28e-12, 3.1e-12)
    weak = strong.scaled(0.5)
    one, worst_one, f_one = model_bench.ripple_figures([strong, weak], f, transfer)
    two, worst_two, f_two = model_bench.ripple_figures([weak, strong], f, transfer)
    assert np.array_equal(one, two) and worst_one == worst_two and f_one == f_two
    each = [loop.ripple_jitter_pp_s(case, f, transfer, 0.02) for case in (strong, weak)]
    assert np.allclose(one, np.maximum(*each))
    assert worst_one == pytest.approx(max(each[0].max(), each[1].max()), rel=1e-9, abs=0)
    assert f_one == f[int(np.argmax(np.maximum(*each)))]
    # The weaker loop corrects less of the low-frequency ripple, so it sets the worst case
    assert worst_one == pytest.approx(each[1].max(), rel=1e-9, abs=0)


def test_figure_lines_reject_a_missing_value():
    assert model_bench.figure_lines([("bandwidth_mhz", 1.5)]) == ["bandwidth_mhz = 1.5"]
    with pytest.raises(BenchError, match="bandwidth_mhz"):
        model_bench.figure_lines([("bandwidth_mhz", math.nan)])


def test_written_parameters_read_back(tmp_path):
    case = loop.Loop(131.5e-6, 77.2e6, 17.9e3, 27.7e-12, 3.08e-12)
    model_bench.write_parameters(tmp_path / "loop.txt", case)
    again = loop.read_parameters(tmp_path / "loop.txt")
    assert again.bandwidth_hz() == pytest.approx(case.bandwidth_hz(), rel=1e-5)


# RUNS

def test_simulate_fails_on_an_ngspice_error(tmp_path):
    setup = model_bench.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    deck = "Broken deck\nx1 a 0 no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice"):
        model_bench.simulate(setup, "broken", deck, ["none.txt"])


def test_simulate_returns_its_outputs(tmp_path):
    setup = model_bench.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    deck = ("Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "tran 1n 10n\nwrdata out.txt v(b)\n.endc\n.end\n")
    (path,) = model_bench.simulate(setup, "divider", deck, ["out.txt"])
    assert model_bench.measure.read_waves(path, ["v(b)"])["v(b)"][-1] == pytest.approx(0.5)


def test_bench_exits_non_zero_without_a_header(tmp_path, capsys):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "absent.spice")}
    assert model_bench.main(environment) == 1
    assert "model header" in capsys.readouterr().err


def test_run_prints_every_row_figure(monkeypatch, tmp_path):
    levels = model_bench.kvco_volts()
    monkeypatch.setattr(model_bench, "oscillator_points",
                        lambda setup: (7, [(v, (v, curve(v, kvco_hz=105e6, bend_hz=0))) for v in levels]))
    # 135 uA at 80 MHz/V, the loop of the architecture's first filter
    monkeypatch.setattr(model_bench, "measure_pump", lambda setup, code: {v: (135e-6 * 80 / 105, 1e-5, 10) for v in FILTERS})
    monkeypatch.setattr(model_bench, "measure_filter", lambda setup, band: FILTERS)
    monkeypatch.setattr(model_bench, "supply_transfer",
                        lambda setup, f: (np.full(f.shape, 0.7e6), 5e-12, {"worst_mhz_per_v": 1.25, "band": 7}))
    monkeypatch.setattr(model_bench.budget, "run", lambda setup, band, points, code, loops: [("rj_ps", 1.0)])
    monkeypatch.setattr(model_bench.spread, "run_spread", lambda folder, parameters: {"spread_depth_pct": 0.5})
    setup = model_bench.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    figures = model_bench.run(setup)
    names = [name for name, _ in figures]
    values = dict(figures)
    # Four points a half, from 0.076 MHz inside each outer tap to 11.37 MHz past the middle one, and
    # both spread ends
    assert names.count("bandwidth_mhz") == names.count("phase_margin_deg") == 10
    assert values["loop_gain_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert values["lock_point_low_v"] == pytest.approx(0.80 - 26.173828125 / 105, abs=1e-9)
    assert values["gain_ratio"] == pytest.approx((1 + 1 / 104) * (1 + 1 / 76.8) * 1.03, abs=1e-9)
    assert names.count("gain_ratio") == 1
    # The tt fit's drift from -40 to 125 C at fixed vctrl (its worst band), beside the 3 MHz that the reach takes
    fit = Path(__file__).resolve().parents[1] / "model" / "fits" / "tt.txt"
    fitted = next(float(line.split()[1]) for line in fit.read_text().splitlines()
                  if line.startswith("osc_drift_hz_per_c "))
    assert values["osc_drift_full_range_mhz"] == pytest.approx(fitted * 165 / 1e6, abs=0.001)
    assert abs(values["osc_drift_full_range_mhz"]) < 3.0
    assert values["accept_residual_drift_mhz"] == pytest.approx(3.0, abs=1e-9)
    assert values["vctrl_spread_bottom_v"] < values["vctrl_spread_top_v"]
    assert names.count("ripple_jitter_pp_ps") == 1
    assert len([name for name in names if name.startswith("ripple_") and name.endswith("khz_pp_ps")]) == 24
    assert values["icp_trim"] == 12 and values["lock_band"] == 7
    assert values["rj_ps"] == 1.0 and values["spread_depth_pct"] == 0.5
    assert (tmp_path / model_bench.MODEL_PARAMETERS).is_file()
    assert values["bandwidth_low_0p80_mhz"] == pytest.approx(1.62, abs=0.01)
    assert values["ripple_cml_pp_ps"] == pytest.approx(0.2)
    assert values["ripple_with_cml_pp_ps"] == pytest.approx(values["ripple_jitter_pp_ps"] + 0.2)
    # The supply bench's figures come out once each, under their own prefix
    assert values["supply_worst_mhz_per_v"] == 1.25 and values["supply_band"] == 7
    assert names.count("supply_worst_mhz_per_v") == names.count("supply_band") == 1
    assert loop.read_parameters(tmp_path / "loop_low_0p55.txt").kvco_hz_per_v == pytest.approx(105e6)


def linear_band(levels, slope_hz_per_v=80e6):
    return [(v, (v, 2.793e9 + slope_hz_per_v * (v - 0.80))) for v in levels]


def test_spread_end_finds_vctrl_and_slope_of_each_end():
    points = linear_band(model_bench.kvco_volts())
    top = model_bench.spread_end(points, model_bench.SPREAD_TOP_HZ)
    bottom = model_bench.spread_end(points, model_bench.SPREAD_BOTTOM_HZ)
    assert top[0] == pytest.approx(0.8875, abs=1e-6) and top[1] == pytest.approx(80e6)
    assert bottom[0] == pytest.approx(0.7125, abs=1e-6) and bottom[1] == pytest.approx(80e6)


def test_spread_end_takes_the_local_segment():
    # 40 MHz/V below 0.80 V and 120 MHz/V above it
    points = [(v, (v, 2.793e9 + (40e6 if v < 0.80 else 120e6) * (v - 0.80))) for v in (0.35, 0.55, 0.80, 1.05, 1.25)]
    assert model_bench.spread_end(points, 2.799e9)[1] == pytest.approx(120e6)
    assert model_bench.spread_end(points, 2.787e9)[1] == pytest.approx(40e6)


def test_spread_end_outside_the_band_fails():
    points = linear_band(model_bench.kvco_volts(), slope_hz_per_v=5e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spread_end(points, model_bench.SPREAD_TOP_HZ)


def test_tap_frequencies_read_the_three_taps():
    low, mid, high = model_bench.tap_frequencies(linear_band(model_bench.kvco_volts()))
    assert (low, mid, high) == pytest.approx((2.773e9, 2.793e9, 2.813e9))


def test_fit_filter_takes_its_tolerance():
    f = np.logspace(4, 6.7, 40)
    exact = loop.Loop(1.0, 1.0, 27e3, 18e-12, 1.7e-12).filter_impedance(f)
    bent = exact * (1 + 0.03 * np.sin(np.linspace(0, 3, f.size)))   # 1.7% off after the fit
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_filter(f, bent)
    assert model_bench.fit_filter(f, bent, tolerance=model_bench.NODE_FIT_ERROR)[0] == pytest.approx(27e3, rel=0.05)


# RIPPLE TABLE

def test_ripple_table_in_natural_units(tmp_path):
    import characterize
    f = np.array([100e3, 1e6, 10e6])
    path = tmp_path / "ripple.txt"
    model_bench.write_ripple(path, f, np.array([0.5e6, -2.0e6, 4.0e6]), np.array([1e-12, 3.5e-12, 0.25e-12]))
    table = characterize.read_table(path, "frequency", ["transfer_mhz_per_v", "ripple_pp_ps"])
    assert table["transfer_mhz_per_v"] == pytest.approx([0.5, 2.0, 4.0], abs=1e-9)
    assert table["ripple_pp_ps"] == pytest.approx([1.0, 3.5, 0.25], abs=1e-9)


def test_ripple_table_refuses_a_missing_value(tmp_path):
    f = np.array([100e3, 1e6])
    with pytest.raises(BenchError):
        model_bench.write_ripple(tmp_path / "ripple.txt", f, np.array([1e6, np.nan]), np.array([1e-12, 1e-12]))


def test_fitted_band_is_the_nearest_band_of_the_fit(tmp_path):
    fits = Path(__file__).resolve().parents[1] / "model" / "fits"
    path = fits / "tt.txt"
    import logic_bench
    fit = logic_bench.oscillator_of(model_bench.step.read_parameters(path), path)
    for band in (3, 12):
        for offset in (-5e6, 5e6):
            target = float(fit.frequency_hz(band, 0.80)) + offset
            assert model_bench.fitted_band("tt", target, fits) == band
    with pytest.raises(BenchError, match="missing oscillator fit"):
        model_bench.fitted_band("tt", 2.793e9, tmp_path)
