import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import supply  # noqa: E402
from measure import MeasureError  # noqa: E402
from supply import SupplyError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RC_NAMES = ["v(a)", "v(b)"]


def rewrite_case(tmp_path, change):
    lines = (CASES / "supply_rc_ac.txt").read_text().splitlines()
    path = tmp_path / "ac.txt"
    path.write_text("".join(line + "\n" for line in change(lines)))
    return path


# AC FILES

def test_reads_complex_low_pass():
    data = supply.read_complex(CASES / "supply_rc_ac.txt", RC_NAMES)
    corner = data["v(b)"][np.argmin(abs(data["frequency"] - 1e3))]
    assert abs(corner) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(cmath.phase(corner)) == pytest.approx(-45, abs=0.05)
    assert data["v(b)"][-1].imag < 0 and abs(data["v(b)"][-1]) == pytest.approx(0.0995, rel=1e-3)
    assert np.allclose(data["v(a)"], 1)


def test_interpolates_between_sweep_points():
    data = supply.read_complex(CASES / "supply_rc_ac.txt", RC_NAMES)
    value = supply.interpolate_complex(2e3, data["frequency"], data["v(b)"])[0]
    exact = 1 / (1 + 2j)
    assert abs(value) == pytest.approx(abs(exact), rel=0.03)
    assert cmath.phase(value) == pytest.approx(cmath.phase(exact), abs=0.03)


def test_interpolation_outside_sweep_fails():
    data = supply.read_complex(CASES / "supply_rc_ac.txt", RC_NAMES)
    with pytest.raises(SupplyError, match="outside"):
        supply.interpolate_complex([50.0, 1e3], data["frequency"], data["v(b)"])


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(SupplyError, match="no such"):
        supply.read_complex(tmp_path / "absent.txt", RC_NAMES)


@pytest.mark.parametrize("names", [["v(b)", "v(a)"], ["v(a)"], ["v(a)", "v(b)", "v(c)"]])
def test_ac_header_mismatch_fails(names):
    with pytest.raises(SupplyError, match="header"):
        supply.read_complex(CASES / "supply_rc_ac.txt", names)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:4] + [lines[4].replace("e-", "x-", 1)] + lines[5:], "not a number"),
    (lambda lines: lines[:4] + [lines[4].rsplit(None, 1)[0]] + lines[5:], "columns"),
    (lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:], "does not increase"),
    (lambda lines: lines[:4] + [lines[4].replace("1.000000000000e+00", "nan", 1)] + lines[5:], "non-finite"),
    (lambda lines: lines[:2], "no ac data"),
])
def test_garbled_ac_file_fails(tmp_path, change, message):
    with pytest.raises(SupplyError, match=message):
        supply.read_complex(rewrite_case(tmp_path, change), RC_NAMES)


# BUDGET

def test_worst_takes_the_larger_in_either_order():
    assert supply.worst_against_budget([1e5, 5e5], [0.3, 0.6]) == (pytest.approx(0.6), 5e5)
    assert supply.worst_against_budget([1e5, 5e5], [0.6, 0.3]) == (pytest.approx(0.6), 1e5)


def test_budget_rises_with_frequency_above_one_megahertz():
    worst, at = supply.worst_against_budget([5e5, 4e6], [0.5, 2.4])
    assert worst == pytest.approx(0.6) and at == 4e6
    worst, at = supply.worst_against_budget([4e6, 5e5], [2.0, 0.55])
    assert worst == pytest.approx(0.55) and at == 5e5


def test_worst_uses_magnitude_of_complex_figures():
    worst, _ = supply.worst_against_budget([1e5, 2e5], [0.3 + 0.4j, -0.45])
    assert worst == pytest.approx(0.5)


@pytest.mark.parametrize("frequencies, values", [([], []), ([1e5, 2e5], [0.3]), ([1e5], [math.nan]), ([0.0], [0.3])])
def test_worst_of_bad_input_fails(frequencies, values):
    with pytest.raises(SupplyError):
        supply.worst_against_budget(frequencies, values)


def test_rejection_in_decibels():
    assert supply.rejection_db([0.01, 0.1j]) == pytest.approx([40, 20])
    with pytest.raises(SupplyError):
        supply.rejection_db([0.0])


# TONE FIT

def test_tone_fit_returns_amplitude_and_phase_over_drift():
    t = np.linspace(0, 100e-9, 3001)
    frequency = 20e6
    y = 5 + 1e13 * t + 0.3 * np.cos(2 * np.pi * frequency * t - math.radians(60))
    value = supply.fit_tone(t, y, frequency)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-60, abs=0.2)


def test_tone_fit_tells_sine_from_cosine():
    t = np.linspace(0, 100e-9, 2001)
    value = supply.fit_tone(t, np.sin(2 * np.pi * 20e6 * t), 20e6)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-90, abs=0.2)


def test_tone_fit_needs_a_period():
    t = np.linspace(0, 10e-9, 200)
    with pytest.raises(SupplyError, match="period"):
        supply.fit_tone(t, np.cos(2 * np.pi * 20e6 * t), 20e6)


def test_tone_fit_of_garbled_wave_fails():
    t = np.linspace(0, 100e-9, 2001)
    y = np.cos(2 * np.pi * 20e6 * t)
    y[100] = math.nan
    with pytest.raises(MeasureError):
        supply.fit_tone(t, y, 20e6)


def test_modulated_oscillator_gives_its_deviation():
    # Phase of a 2.8 GHz carrier with 1.5 MHz of deviation at 20 MHz, lagging the ripple by 30 degrees
    carrier, deviation, ripple_hz = 2.8e9, 1.5e6, 20e6
    t = np.linspace(0, 100e-9, 200001)
    lag = math.radians(30)
    phase = 2 * np.pi * carrier * t + deviation / ripple_hz * (np.sin(2 * np.pi * ripple_hz * t - lag) + math.sin(lag))
    p, n = np.sin(phase), -np.sin(phase)
    edges = supply.characterize.output_edges(t, p, n)
    times, hertz = supply.cycle_frequencies(edges)
    value = supply.fit_tone(times, hertz, ripple_hz)
    assert abs(value) == pytest.approx(deviation, rel=0.02)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-30, abs=1)
    assert supply.window_frequency(t, p, n, 20e-9, 90e-9) == pytest.approx(carrier, rel=2e-4)


def test_cycle_frequencies_of_known_edges():
    times, hertz = supply.cycle_frequencies([0.0, 1e-9, 3e-9, 4e-9])
    assert times == pytest.approx([0.5e-9, 2e-9, 3.5e-9])
    assert hertz == pytest.approx([1e9, 0.5e9, 1e9])
    with pytest.raises(SupplyError):
        supply.cycle_frequencies([0.0, 1e-9])
    with pytest.raises(MeasureError):
        supply.cycle_frequencies([0.0, 2e-9, 1e-9])


# DELAY

def test_edge_delay_of_known_offset():
    tank = np.arange(20) * 357e-12
    delay, period = supply.edge_delay_s(tank, tank[2:] + 61e-12)
    assert delay == pytest.approx(61e-12) and period == pytest.approx(357e-12)


def test_delay_change_folds_into_half_a_period():
    assert supply.delay_change_s(350e-12, 5e-12, 357e-12) == pytest.approx(12e-12)
    assert supply.delay_change_s(5e-12, 350e-12, 357e-12) == pytest.approx(-12e-12)
    assert supply.delay_change_s(100e-12, 103e-12, 357e-12) == pytest.approx(3e-12)


def test_edge_delay_without_edges_fails():
    with pytest.raises(SupplyError):
        supply.edge_delay_s([1e-9, 2e-9], [1.5e-9])


# SENSITIVITIES

def test_sensitivities_undo_the_coupling_between_moves():
    truth = np.array([-30e6, 4e6, 88e6])
    moves = np.array([[0.02, 0.001, 0.0], [0.0, 0.02, 0.0], [0.0005, 0.0, 0.02]])
    assert supply.solve_sensitivities(moves, moves @ truth) == pytest.approx(truth)


@pytest.mark.parametrize("moves, changes", [
    ([[0.02, 0.0], [0.02, 0.0]], [1e5, 2e5]),
    ([[0.02, 0.0], [0.0, 0.02]], [1e5]),
    ([[0.02, 0.0], [0.0, math.nan]], [1e5, 2e5]),
])
def test_sensitivities_of_bad_moves_fail(moves, changes):
    with pytest.raises(SupplyError):
        supply.solve_sensitivities(moves, changes)


# NETLISTS

def test_every_oscillator_leaf_on_vreg_gets_its_own_node():
    text, groups = supply.split_vco((ROOT / "circuits" / "sigtide_vco.spice").read_text(), {"core": 0.02}, True)
    assert groups["vreg_xcore"] == ("vreg", "core") and groups["vreg_xbank"] == ("vreg", "bank")
    assert "vmove_vreg_xcore vreg_xcore vreg dc 0.02" in text
    assert "vmove_vreg_xbank vreg_xbank vreg dc 0 " in text
    assert "cw_pwell vctrl_in vreg_xvaractor" in text
    body = [line for line in text.splitlines() if line.startswith("x")]
    assert not any(" vreg " in f" {line} " for line in body)


def test_junction_estimate_in_the_oscillator_is_kept_and_not_doubled():
    text = (ROOT / "circuits" / "sigtide_vco.spice").read_text()
    assert text.count("cw_pwell vctrl vreg 129f") == 1
    split, _ = supply.split_vco(text, {}, True)
    assert "cw_pwell vctrl_in vreg_xvaractor 129f" in split
    assert split.count("cw_pwell") == 1 and "0.25" not in split and "2.5e-13" not in split


def test_next_stages_move_on_their_own_supply():
    text = supply.split_pll((ROOT / "circuits" / "sigtide_pll.spice").read_text(), {"loads": 0.02})
    assert "vmove_xcml avdd_xcml avdd dc 0.02" in text
    assert "vmove_xretime vreg_xretime vreg dc 0" in text
    assert "sigtide_vco_split" in text and "lhold vctrl" in text


def test_missing_or_unterminated_subcircuit_fails():
    with pytest.raises(SupplyError, match="not found"):
        supply.split_vco(".subckt other a b\n.ends\n", {}, False)
    with pytest.raises(SupplyError, match="no .ends"):
        supply.split_vco(".subckt sigtide_vco avdd avss vreg vctrl vbias ib b0 b1 b2 b3 p n\nxcore vreg avss ib p n core\n",
                         {}, False)


def test_junction_is_found_in_the_varactor():
    without = ".subckt sigtide_varactor p n vctrl vbias vreg avss\nxddnw avss vreg diode area=1\n.ends\n"
    within = without.replace(".ends", "xpw vctrl vreg sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends")
    assert not supply.varactor_has_junction(without)
    assert supply.varactor_has_junction(within)


def test_operating_point_values_are_read():
    log = "v(xpll.vreg) = 1.451818380164e+00\nv(xpll.vref) = 7.98e-01\n"
    assert supply.op_values(log, ["v(xpll.vreg)", "v(xpll.vref)"]) == {"v(xpll.vreg)": pytest.approx(1.451818380164),
                                                                       "v(xpll.vref)": pytest.approx(0.798)}
    with pytest.raises(SupplyError, match="not printed"):
        supply.op_values(log, ["v(xpll.vbias)"])
    with pytest.raises(SupplyError, match="printed as"):
        supply.op_values("v(xpll.vreg) = nonsense\n", ["v(xpll.vreg)"])


# DIRECT CHECK

def oscillator_waves(t, frequency_of_t, avdd, vreg):
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency_of_t[1:] + frequency_of_t[:-1]) / 2 * np.diff(t))))
    return {"time": t, "tank_p": np.sin(phase), "tank_n": -np.sin(phase), "avdd": avdd, "vreg_xcore": vreg}


@pytest.mark.parametrize("stop_s", [30e-9, 48e-9])
def test_ripple_response_removes_the_common_start_up(stop_s):
    # A 3 MHz swing of start-up ringing in both runs; only the rippled run carries 4 MHz/V at 50 MHz,
    # lagging avdd by 40 degrees, and vreg follows avdd at 0.02 V/V.
    t = np.linspace(0, stop_s, int(stop_s / 0.5e-12) + 1)
    ring = 1.5e6 * np.exp(-t / 30e-9) * np.cos(2 * np.pi * 28e6 * t)
    ripple_hz, amplitude, lag = 50e6, 0.05, math.radians(40)
    ripple = amplitude * np.sin(2 * np.pi * ripple_hz * t)
    shifted = amplitude * np.sin(2 * np.pi * ripple_hz * t - lag)
    base = oscillator_waves(t, 2.8e9 + ring, 1.8 - 0.01 * np.exp(-t / 20e-9), 1.45 + 0.005 * np.exp(-t / 20e-9))
    rippled = oscillator_waves(t, 2.8e9 + ring + 4e6 * shifted, base["avdd"] + ripple, base["vreg_xcore"] + 0.02 * ripple)
    hertz_per_v, vreg_per_v, measured = supply.ripple_response(base, rippled, ripple_hz, 8e-9)
    assert abs(measured) == pytest.approx(amplitude, rel=1e-3)
    assert abs(hertz_per_v) == pytest.approx(4e6, rel=0.03)
    assert math.degrees(cmath.phase(hertz_per_v)) == pytest.approx(-40, abs=2)
    assert abs(vreg_per_v) == pytest.approx(0.02, rel=1e-3)


def test_ripple_response_of_a_stopped_oscillator_fails():
    t = np.linspace(0, 48e-9, 20001)
    base = oscillator_waves(t, np.full_like(t, 2.8e9), np.full_like(t, 1.8), np.full_like(t, 1.45))
    stopped = dict(base, tank_p=np.zeros_like(t), tank_n=np.zeros_like(t))
    with pytest.raises((SupplyError, MeasureError)):
        supply.ripple_response(base, stopped, 50e6, 8e-9)


# BENCH FAILURES

def test_bench_without_model_header_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert supply.main(["--corner", "tt"]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_failed_simulation_raises(tmp_path):
    setup = supply.characterize.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    deck = "Broken deck\nv1 a 0 dc 1\nxmissing a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SupplyError):
        supply.simulate(setup, "broken", deck, ["waves.txt"])


def test_inline_comments_do_not_count_as_nodes():
    text = (ROOT / "circuits" / "sigtide_vco.spice").read_text().replace(
        "xcore vreg avss ib p n sigtide_vco_core", "xcore vreg avss ib p n sigtide_vco_core $ tail on ib")
    split, groups = supply.split_vco(text, {}, True)
    assert "xcore vreg_xcore avss ib_in p n sigtide_vco_core" in split and "tail on" not in split


def test_ac_copy_leaves_the_divider_out():
    text = (ROOT / "circuits" / "sigtide_pll.spice").read_text()
    assert "sigtide_mmd" in supply.split_pll(text, {})
    ac = supply.split_pll(text, {}, divider=False)
    assert "sigtide_mmd" not in ac and "rmmd_out mmd_out avss 1meg" in ac
