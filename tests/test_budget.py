import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget  # noqa: E402
import loop  # noqa: E402
from budget import BudgetError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = loop.read_parameters(CASES / "loop_nominal.txt")
VCO_PERIOD_S = 1 / loop.OUTPUT_HZ


# INTEGRATION

def test_white_time_noise_integrates_to_its_rms():
    # 1e-24 s^2/Hz over 10 kHz to 50 MHz
    f = budget.band_grid()
    density = np.full_like(f, 1e-24)
    assert budget.integrated_rms(f, density) == pytest.approx(math.sqrt(1e-24 * (50e6 - 10e3)), rel=1e-9, abs=0)


def test_white_phase_noise_of_known_level():
    # -120 dBc/Hz flat at 2.793 GHz: S_phi = 2e-12 rad^2/Hz, so x = sqrt(2e-12 * 49.99e6) / (2 pi f0)
    f = budget.band_grid()
    f0 = loop.OUTPUT_HZ
    time_psd = np.full_like(f, 2e-12) / (2 * math.pi * f0) ** 2
    expected = math.sqrt(2e-12 * (50e6 - 10e3)) / (2 * math.pi * f0)
    assert budget.integrated_rms(f, time_psd) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected * 1e12 == pytest.approx(0.5695, rel=1e-3)
    assert budget.phase_noise_dbc(f, time_psd, f0, 1e6) == pytest.approx(-120.0, abs=1e-9)


def test_phase_noise_table_gives_each_source_in_dbc(tmp_path):
    # -120 dBc/Hz as an excess time density, and twice that density 3 dB higher
    import characterize
    f = budget.band_grid(50)
    f0 = loop.OUTPUT_HZ
    level = np.full_like(f, 2e-12) / (2 * math.pi * f0) ** 2
    path = tmp_path / "phase_noise.txt"
    budget.write_phase_noise(path, f, {"pump": level, "mash": 2 * level}, f0)
    table = characterize.read_table(path, "frequency", ["pump", "mash"])
    assert table["frequency"] == pytest.approx(f, rel=1e-7)
    assert table["pump"] == pytest.approx(np.full_like(f, -120.0), abs=1e-6)
    assert table["mash"] == pytest.approx(np.full_like(f, -120.0 + 10 * math.log10(2)), abs=1e-6)


def test_phase_noise_table_refuses_a_zero_density(tmp_path):
    f = budget.band_grid(10)
    with pytest.raises(BudgetError):
        budget.write_phase_noise(tmp_path / "phase_noise.txt", f, {"pump": np.zeros_like(f)}, loop.OUTPUT_HZ)
    assert not (tmp_path / "phase_noise.txt").exists()


def test_flat_spectrum_through_a_first_order_low_pass():
    f = budget.band_grid(20000)
    corner = 1e6
    gain = 1 / (1 + (f / corner) ** 2)
    expected = math.sqrt(1e-30 * corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner)))
    assert budget.integrated_rms(f, 1e-30 * gain) == pytest.approx(expected, rel=1e-4, abs=0)


def test_frequency_noise_integrates_as_a_random_walk():
    # White fractional frequency noise h0 gives S_x = h0 / (2 pi f)^2
    f = np.array([1e4, 1e6])
    assert budget.frequency_noise_to_time(f, 1e-20) == pytest.approx(1e-20 / (2 * math.pi * f) ** 2, rel=1e-9, abs=0)


def test_integration_rejects_bad_densities():
    f = budget.band_grid(10)
    with pytest.raises(BudgetError):
        budget.integrated_rms(f, -np.ones_like(f))
    with pytest.raises(BudgetError):
        budget.integrated_rms(f, np.full_like(f, np.nan))
    with pytest.raises(BudgetError):
        budget.integrated_rms(f[::-1], np.ones_like(f))
    with pytest.raises(BudgetError):
        budget.integrated_rms(f, np.ones(3))


def test_spectrum_table_must_cover_the_band():
    with pytest.raises(BudgetError, match="spans"):
        budget.spectrum_on(budget.band_grid(10), np.array([1e3, 40e6]), np.array([1.0, 1.0]))
    table = budget.spectrum_on([1e5], np.array([1e4, 1e6]), np.array([1e-20, 1e-22]))
    assert table[0] == pytest.approx(1e-21, rel=1e-9, abs=0)


# IMPULSE SENSITIVITY

def synthetic_edges(isf, period=357e-12, count=400, kicks=12, charge=20e-15, spacing=20):
    """Edges of an ideal oscillator whose every later edge moves by isf(phase) * charge at each kick."""
    kick_times = np.array([period * (30 + spacing * number + (number + 0.5) / kicks) for number in range(kicks)])
    edges = period * np.arange(count, dtype=float)
    phases = []
    for time in kick_times:
        last = edges[edges < time][-1]
        phases.append((time - last) / period)
        edges[edges > time] += isf(phases[-1]) * charge
    return edges, kick_times, np.array(phases)


def test_isf_of_a_known_sinusoid():
    isf = lambda phase: 25.0 * math.sin(2 * math.pi * phase) + 3.0   # s/C
    edges, kicks, expected = synthetic_edges(isf)
    phases, delays, _ = budget.impulse_sensitivity(edges, kicks, 20e-15)
    assert phases == pytest.approx(expected, abs=1e-9)
    assert np.ptp(phases) > 0.85
    assert delays == pytest.approx([isf(phase) for phase in expected], rel=1e-6, abs=1e-6)


def test_isf_sign_follows_the_kick():
    # A kick that delays the edges gives a positive sensitivity, and a negative charge turns it over
    edges, kicks, _ = synthetic_edges(lambda phase: 10.0)
    assert np.all(budget.impulse_sensitivity(edges, kicks, 20e-15)[1] == pytest.approx(10.0))
    assert np.all(budget.impulse_sensitivity(edges, kicks, -20e-15)[1] == pytest.approx(-10.0))


def test_isf_needs_kicks_over_the_whole_cycle():
    period = 357e-12
    edges = period * np.arange(300, dtype=float)
    kicks = period * (20 + 20 * np.arange(10) + 0.3)
    with pytest.raises(BudgetError, match="unsampled"):
        budget.impulse_sensitivity(edges, kicks, 20e-15)


def test_isf_needs_edges_between_kicks():
    edges, kicks, _ = synthetic_edges(lambda phase: 1.0, spacing=3)
    with pytest.raises(BudgetError, match="edges between kicks"):
        budget.impulse_sensitivity(edges, kicks, 20e-15)
    with pytest.raises(BudgetError):
        budget.impulse_sensitivity(edges[:5], kicks, 20e-15)


def test_oscillator_density_from_a_sinusoidal_isf():
    # <(A sin)^2 S> = A^2 S / 2 when the current density is the same at every phase
    phases = (np.arange(40) + 0.25) / 40
    isf = 30.0 * np.sin(2 * math.pi * phases)
    f = np.array([1e5, 1e6])
    rows = np.full((4, 2), 1e-22)
    density = budget.oscillator_time_psd(f, phases, isf, np.arange(4) / 4, rows)
    assert density == pytest.approx(900 * 1e-22 / 2 / (2 * math.pi * f) ** 2, rel=1e-3, abs=0)


def test_oscillator_density_weights_the_noisy_phase():
    # Noise only near phase 0.25, where the ISF peaks, counts fully; near 0.5 it counts nothing
    phases = np.arange(64) / 64
    isf = np.sin(2 * math.pi * phases)
    f = np.array([1e6])
    table = np.arange(8) / 8
    at_peak = np.where(np.isclose(table, 0.25), 1.0, 0.0)[:, None]
    at_zero = np.where(np.isclose(table, 0.5), 1.0, 0.0)[:, None]
    peak = budget.oscillator_time_psd(f, phases, isf, table, at_peak)[0]
    zero = budget.oscillator_time_psd(f, phases, isf, table, at_zero)[0]
    assert peak > 5 * zero


# MODULATOR

def test_python_modulator_matches_the_rtl(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed to check the modulator model against the RTL")
    binary = tmp_path / "mash.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "mash_sequence_tb.sv"),
                    str(ROOT / "rtl" / "sigtide_adder.sv"), str(ROOT / "rtl" / "sigtide_mash.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rtl = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("OUT ")]
    assert len(rtl) == 400
    assert budget.fraction_code() == 15602811
    assert list(budget.mash_sequence(budget.fraction_code(), len(rtl))) == rtl


def test_modulator_mean_is_the_fraction():
    code = budget.fraction_code()
    sequence = budget.mash_sequence(code, 1 << 16)
    assert sequence.min() >= -3 and sequence.max() <= 4
    assert abs(sequence.sum() - (1 << 16) * code / (1 << 24)) < 4


def test_modulator_jitter_matches_the_analytic_term():
    # The real sequence, turned into divider time error and passed through the same loop, must give
    # the analytic term within 15%.
    f = budget.band_grid()
    code = budget.fraction_code()
    error = budget.divider_time_error(budget.mash_sequence(code, 1 << 18), VCO_PERIOD_S, code / (1 << 24))
    bins, density = budget.welch_psd(error, loop.REFERENCE_HZ, 1 << 14)
    for case in (NOMINAL, NOMINAL.scaled(1.2), NOMINAL.scaled(0.8)):
        low = np.abs(case.closed_loop(f)) ** 2
        analytic = budget.integrated_rms(f, low * budget.mash_time_psd(f, loop.REFERENCE_HZ, VCO_PERIOD_S))
        simulated = budget.integrated_rms(f, low * budget.binned_on(f, bins, density))
        assert simulated * 1e12 == pytest.approx(analytic * 1e12, rel=0.15)


def test_analytic_modulator_density_at_half_the_reference():
    # (2 sin(pi/2))^4 = 16 times the white level of a 1/sqrt(12) cycle error at 100 MHz
    value = budget.mash_time_psd(np.array([50e6]), 100e6, 1e-9)[0]
    assert value == pytest.approx(16 * 2 * (1e-9 ** 2 / 12) / 100e6, rel=1e-12, abs=0)


def test_welch_density_of_white_noise():
    rng = np.random.default_rng(7)
    samples = rng.normal(0, 1e-12, 1 << 16)
    bins, density = budget.welch_psd(samples, 100e6, 1 << 10)
    assert np.mean(density[5:-5]) == pytest.approx(budget.sampled_white_psd(1e-12, 100e6), rel=0.05, abs=0)


# PUMP MISMATCH

def test_matched_pump_folds_nothing():
    error = np.sin(np.arange(1000) * 0.7) * 1e-10
    assert np.max(np.abs(budget.folded_time_error(error, 0.0))) < 1e-22


def test_folding_grows_with_mismatch():
    code = budget.fraction_code()
    error = budget.divider_time_error(budget.mash_sequence(code, 1 << 15), VCO_PERIOD_S, code / (1 << 24))
    small = np.std(budget.folded_time_error(error, 0.01))
    large = np.std(budget.folded_time_error(error, 0.04))
    assert large == pytest.approx(4 * small, rel=0.05, abs=0)


def test_pump_charge_favours_up_for_positive_mismatch():
    charge = budget.pump_charge(np.array([1e-10, -1e-10]), 0.02)
    assert charge * 1e12 == pytest.approx([101, -99], abs=1e-6)


# TERMS

def terms_for(**changes):
    f = budget.band_grid(changes.pop("points", 4000))
    zero = np.zeros_like(f)
    values = dict(f0_hz=loop.OUTPUT_HZ, phases=np.zeros(1), isf_s_per_c=np.zeros(1), oscillator_time_psd=zero,
                  ldo_time_psd=zero, pump_current_psd=zero, mismatch=0.02, edge_sigma_s=0.0,
                  pushing_hz_per_v=0.0, vreg_step_v=0.0)
    folding, mash = changes.pop("folding_psd", zero), changes.pop("mash_psd", zero)
    values |= changes
    return budget.loop_terms(NOMINAL, budget.Sources(**values), f, folding, mash)


def test_oscillator_noise_is_cut_by_the_loop_and_pump_noise_is_not():
    f = budget.band_grid(4000)
    slow = np.where(f < 50e3, 1e-30, 0.0)
    fast = np.where(f > 20e6, 1e-36, 0.0)
    assert terms_for(oscillator_time_psd=slow)["oscillator"] < 0.05 * budget.integrated_rms(f, slow)
    assert terms_for(oscillator_time_psd=fast)["oscillator"] == pytest.approx(budget.integrated_rms(f, fast), rel=0.05, abs=0)
    current = np.where(f < 50e3, 1e-20, 0.0)
    pump = terms_for(pump_current_psd=current)["pump"]
    expected = math.sqrt(1e-20 * (50e3 - 10e3)) / (NOMINAL.icp_a * loop.REFERENCE_HZ)
    assert pump * 1e12 == pytest.approx(expected * 1e12, rel=0.02)


def test_reference_edges_pass_below_the_bandwidth():
    result = terms_for(edge_sigma_s=1e-12)["reference"]
    assert 0.05e-12 < result < 0.5e-12
    assert terms_for(edge_sigma_s=2e-12)["reference"] == pytest.approx(2 * result, rel=1e-9, abs=0)


def test_total_is_the_root_sum_of_squares():
    f = budget.band_grid(4000)
    result = terms_for(edge_sigma_s=1e-12, pump_current_psd=np.full_like(f, 1e-22))
    parts = [result[name] for name in ("mash", "folding", "pump", "oscillator", "ldo", "reference")]
    assert result["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-9, abs=0)


def closed_loop_by_hand(case, f_hz):
    # C2 across R in series with C1, pump Icp / 2 pi, oscillator 2 pi Kvco / s, divider 1 / N
    s = 2j * math.pi * f_hz
    filter_ohm = 1 / (s * case.c2_f + 1 / (case.r_ohm + 1 / (s * case.c1_f)))
    gain = case.icp_a * case.kvco_hz_per_v * filter_ohm / (case.ratio * s)
    return gain / (1 + gain)


def band_integral(density, points=20001):
    # Simpson's rule in ln f over the band
    u = np.linspace(math.log(budget.BAND_HZ[0]), math.log(budget.BAND_HZ[1]), points)
    weights = np.ones(points)
    weights[1:-1:2], weights[2:-1:2] = 4, 2
    return float(np.sum(weights * density(np.exp(u)) * np.exp(u)) * (u[1] - u[0]) / 3)


def test_loop_terms_with_modulator_folding_and_pump_noise():
    vco_period_s = 1 / loop.OUTPUT_HZ
    folding_level = 8e-32    # s^2/Hz
    pump_level = 3e-23       # A^2/Hz

    def mash_by_hand(f_hz):
        # T / sqrt(12) white at the reference rate, the divided edge shaped by (1 - z^-1)^2
        return 2 * vco_period_s ** 2 / 12 / loop.REFERENCE_HZ * (2 * np.sin(math.pi * f_hz / loop.REFERENCE_HZ)) ** 4

    def low(f_hz):
        return np.abs(closed_loop_by_hand(NOMINAL, f_hz)) ** 2

    expected = {
        "mash": math.sqrt(band_integral(lambda f_hz: low(f_hz) * mash_by_hand(f_hz))),
        "folding": math.sqrt(band_integral(lambda f_hz: low(f_hz) * folding_level)),
        "pump": math.sqrt(band_integral(lambda f_hz: low(f_hz) * pump_level)) / (NOMINAL.icp_a * loop.REFERENCE_HZ),
    }
    expected["total"] = math.sqrt(sum(value ** 2 for value in expected.values()))
    assert [expected[name] * 1e12 for name in ("mash", "folding", "pump", "total")] == pytest.approx(
        [0.976, 0.427, 0.613, 1.229], abs=2e-3)

    f = budget.band_grid(4000)
    terms = terms_for(pump_current_psd=np.full_like(f, pump_level), folding_psd=np.full_like(f, folding_level),
                      mash_psd=budget.mash_time_psd(f, loop.REFERENCE_HZ, vco_period_s))
    for name, value in expected.items():
        assert terms[name] * 1e12 == pytest.approx(value * 1e12, rel=1e-3), name
    assert terms["oscillator"] == terms["ldo"] == terms["reference"] == 0


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_point_either_way(order):
    value, name = loop.worst(list(order), ["first", "second"])
    assert value == 2.0 and name == ("second" if order[0] < order[1] else "first")


# NGSPICE OUTPUT

def test_noise_table_reads(tmp_path):
    f, density = budget.read_spectrum(CASES / "budget_noise.txt")
    assert f[0] == pytest.approx(1e3) and density[0] == pytest.approx(4.071371529487e-12 ** 2, rel=1e-9, abs=0)


def test_missing_noise_table(tmp_path):
    with pytest.raises(BudgetError, match="no such file"):
        budget.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "header"),
    (lambda lines: ["frequency v(out)"] + lines[1:], "header"),
    (lambda lines: lines[:3] + [lines[3].replace("e-12", "x-12")] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + [lines[3].split()[0]] + lines[4:], "expected 2"),
    (lambda lines: lines[:3] + [lines[3].split()[0] + " nan"] + lines[4:], "expected 2"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "does not rise"),
    (lambda lines: lines[:2], "data rows"),
])
def test_garbled_noise_table(tmp_path, change, message):
    path = tmp_path / "noise.txt"
    path.write_text("".join(line + "\n" for line in change((CASES / "budget_noise.txt").read_text().splitlines())))
    with pytest.raises(BudgetError, match=message):
        budget.read_spectrum(path)


def test_operating_point_print(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text("i(vout) = -1.354247e-04\n")
    assert budget.read_print(path, "i(vout)") == pytest.approx(-1.354247e-04)
    path.write_text("i(vout) = garbage\n")
    with pytest.raises(BudgetError, match="not a number"):
        budget.read_print(path, "i(vout)")
    path.write_text("v(out) = 1.0\n")
    with pytest.raises(BudgetError, match="no value"):
        budget.read_print(path, "i(vout)")
    with pytest.raises(BudgetError, match="no such file"):
        budget.read_print(tmp_path / "absent.txt", "i(vout)")


def test_threshold_slope_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = 1.45 - 20e9 * np.clip(t - 0.2e-9, 0, None)
    assert budget.threshold_slope(t, v, 0.725) == pytest.approx(20e9, rel=1e-6)
    with pytest.raises(BudgetError, match="never crosses"):
        budget.threshold_slope(t, np.full_like(t, 1.45), 0.725)


def test_edge_jitter_is_noise_over_slope():
    f = np.array([1e3, 1e11])
    density = np.full(2, 1e-6 ** 2 / (1e11 - 1e3))   # 1 uV rms
    assert budget.edge_jitter_s(f, density, 10e9) == pytest.approx(1e-16, rel=1e-9, abs=0)


def test_lock_level_from_readings_either_way():
    points = [(0.75, (0.751, 2.790e9)), (0.85, (0.849, 2.798e9))]
    assert budget.lock_level(points, 2.793e9) == pytest.approx(0.7875)
    assert budget.lock_level(list(reversed(points)), 2.793e9) == pytest.approx(0.7875)
    with pytest.raises(BudgetError):
        budget.lock_level([(0.75, (0.75, 2.8e9)), (0.85, (0.85, 2.79e9))], 2.793e9)


# FIGURES

def fake_sources(f_hz):
    ldo = 1e-17 / f_hz ** 2
    sources = budget.Sources(loop.OUTPUT_HZ, np.array([0.0, 0.5]), np.array([1.0, -1.0]), 1e-3 * ldo, ldo,
                             np.full_like(f_hz, 1e-30), 0.02, 1e-16, -120e6, 0.036)
    return sources, {"static_mismatch": 0.003, "edge_stage_s": 0.0, "edge_slope": 3e10, "vctrl_lock_v": 0.8}


@pytest.mark.parametrize("reverse", [False, True])
def test_run_takes_the_worst_loop_either_order(monkeypatch, tmp_path, reverse):
    # The narrower loop cuts the regulator's noise less, so it is the worst for this source
    monkeypatch.setattr(budget, "measure_sources", lambda setup, band, points, code, f_hz: fake_sources(f_hz))
    cases = [("narrow", NOMINAL.scaled(0.6)), ("wide", NOMINAL.scaled(1.5))]
    loops = dict(reversed(cases) if reverse else cases)
    values = dict(budget.run(SimpleNamespace(folder=tmp_path), 7, [], 6, loops))
    assert values["rj_narrow_ps"] > values["rj_wide_ps"]
    assert values["rj_ps"] == values["rj_narrow_ps"]
    assert values["rj_ldo_ps"] == values["rj_ldo_narrow_ps"]
    assert values["rj_mash_ps"] == values["rj_mash_narrow_ps"] < values["rj_mash_wide_ps"]
    assert values["rj_worst_bandwidth_mhz"] == pytest.approx(NOMINAL.scaled(0.6).bandwidth_hz() / 1e6)

    # The phase noise table is the worst loop's: its regulator column integrates to that loop's term
    import characterize
    names = ["mash", "folding", "pump", "oscillator", "ldo", "reference"]
    table = characterize.read_table(tmp_path / budget.PHASE_NOISE, "frequency", names)
    ldo_time = 2 * 10 ** (table["ldo"] / 10) / (2 * math.pi * loop.OUTPUT_HZ) ** 2
    assert budget.integrated_rms(table["frequency"], ldo_time) * 1e12 == pytest.approx(values["rj_ldo_ps"], rel=1e-4)


def test_pushing_from_a_known_vreg_step():
    # The period shortens by 0.1% when vreg rises 36 mV, so the oscillator gains f0 / 1000 / 0.036 per volt
    period, pull_s, stop_s = 357e-12, 60e-9, 95e-9
    before = np.arange(0, pull_s, period)
    after = before[-1] + period * 0.999 * np.arange(1, int((stop_s - before[-1]) / (period * 0.999)))
    edges = np.concatenate([before, after])
    kicks = period * (20 + 12 * np.arange(10) + np.arange(10) / 10 + 0.05)
    fits = budget.segment_fits(edges[edges < pull_s], kicks, period)
    t = np.linspace(0, stop_s, 20001)
    waves = {"time": t, "vreg": 1.45 + 0.036 * (t >= pull_s)}
    push, step = budget.pushing(waves, fits, edges, pull_s, stop_s)
    assert step == pytest.approx(0.036, rel=1e-3)
    assert push == pytest.approx((1 / (0.999 * period) - 1 / period) / 0.036, rel=1e-3)
    waves["vreg"] = 1.45 - 0.036 * (t >= pull_s)
    assert budget.pushing(waves, fits, edges, pull_s, stop_s)[0] == pytest.approx(-push, rel=1e-3)
