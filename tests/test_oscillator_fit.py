import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import oscillator_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
VOLTS = [0.40 + 0.80 * index / 6 for index in range(7)]
HEADER = "# oscillator bench at tt: band, vctrl (V), frequency (Hz); drift -40 to 125 C -4.125e+07 Hz"


def synthetic():
    # Bands 34 MHz apart from 2.59 GHz, a varactor span of 0.08 pF, amplitude and centre moving with band
    span = 0.08e-12
    c_var_min = span / (fit.VARACTOR_RATIO - 1)
    bands = []
    for band in range(fit.BANDS):
        c_total = 1 / ((2 * math.pi * (2.59e9 + 34e6 * band)) ** 2 * fit.INDUCTANCE_H)
        bands.append(fit.Band(c_total - c_var_min - span / 2, 0.46 + 0.006 * band, 0.78 - 0.003 * band))
    return fit.Oscillator(fit.INDUCTANCE_H, c_var_min, c_var_min + span, bands)


def curves_text(oscillator, header=HEADER):
    lines = [header]
    for band in range(fit.BANDS):
        for volts, hertz in zip(VOLTS, oscillator.frequency_hz(band, VOLTS)):
            lines.append(f"{band} {volts:.6f} {hertz:.9g}")
    return "\n".join(lines) + "\n"


def test_period_of_the_reference_check_case():
    # 10 nH, 4 pF and 1 pF at 0.5 V: 0.7958 GHz below the window, 1.5915 GHz above it, and the mean
    # period half way
    d = np.array([-0.6, -0.5, 0.0, 1.0, 1.2])
    hertz = 1 / fit.period_s(10e-9, 4e-12, 1e-12, 0.5, d)
    assert hertz / 1e9 == pytest.approx([0.7958, 0.7958, 1.0610, 1.5915, 1.5915], rel=2e-4)
    # Swapping Cmax and Cmin would turn the curve over.
    assert np.all(np.diff(1 / fit.period_s(10e-9, 4e-12, 1e-12, 0.5, np.linspace(-0.5, 1.0, 11))) > 0)


def test_period_is_continuous_across_the_centre():
    d = np.array([-1e-9, 0.0, 1e-9])
    periods = fit.period_s(2e-9, 1.7e-12, 1.6e-12, 0.5, d)
    assert periods == pytest.approx(periods[1], rel=1e-8, abs=0)


def tank_frequency_hz(inductance_h, c_low_f, c_high_f, amplitude_v, d_v, steps_per_cycle=2000, cycles=3):
    """Free-running frequency of a lossless tank whose capacitance steps from c_low to c_high where the
    swing crosses d, by RK4 on charge and coil current from a start at the swing's centre."""
    d = np.asarray(d_v, dtype=float)
    charge_at_step = np.where(d >= 0, c_low_f * d, c_high_f * d)

    # Charge is continuous through the step, so the integration never meets a jump
    def slope(charge, current):
        volts = d + (charge - charge_at_step) / np.where(charge >= charge_at_step, c_high_f, c_low_f)
        return -current, volts / inductance_h

    # The centre's own ellipse keeps its amplitude, so the tank passes its centre with the same current
    # whichever side of the step the centre lies.
    current = np.full_like(d, amplitude_v * math.sqrt(c_high_f / inductance_h))
    charge = np.zeros_like(d)
    h = 2 * math.pi * math.sqrt(inductance_h * c_high_f) / steps_per_cycle
    crossings = [[] for _ in d]
    for step in range(cycles * steps_per_cycle + steps_per_cycle // 2):
        k1 = slope(charge, current)
        k2 = slope(charge + h / 2 * k1[0], current + h / 2 * k1[1])
        k3 = slope(charge + h / 2 * k2[0], current + h / 2 * k2[1])
        k4 = slope(charge + h * k3[0], current + h * k3[1])
        new_charge = charge + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        current = current + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        for index in np.flatnonzero((charge < 0) & (new_charge >= 0)):
            crossings[index].append(h * (step + charge[index] / (charge[index] - new_charge[index])))
        charge = new_charge
    return np.array([1 / np.mean(np.diff(times)) for times in crossings])


# The pieces are exact sinusoids, so the closed form and the integration differ by the integration's
# error alone, a few Hz at 2000 steps a cycle. 1e-5 of the frequency (28 kHz at 2.8 GHz) is 1/2500 of
# the 71 MHz that the varactor's step moves the tt tank, while a factor of two in the step moves these
# points by 2.5 to 65 MHz and vctrl of the wrong sign by 0.6 to 68 MHz.
@pytest.mark.parametrize("inductance_h, c_fixed_f, c_var_min_f, c_var_max_f, amplitude_v, centre_v, vctrl", [
    (2e-9, 1.50459e-12, 62.644e-15, 144.082e-15, 0.50333, 0.74641, [0.30, 0.45, 0.60, 0.75, 0.90, 1.05, 1.20]),
    (10e-9, 0.0, 1e-12, 4e-12, 0.5, 0.0, [-0.4, -0.2, 0.05, 0.3, 0.6, 0.9]),
], ids=["tt band 7", "reference check case"])
def test_interior_points_match_the_tank_in_time(inductance_h, c_fixed_f, c_var_min_f, c_var_max_f, amplitude_v,
                                                centre_v, vctrl):
    oscillator = fit.Oscillator(inductance_h, c_var_min_f, c_var_max_f, [fit.Band(c_fixed_f, amplitude_v, centre_v)])
    vctrl = np.array(vctrl)
    integrated = tank_frequency_hz(inductance_h, c_fixed_f + c_var_min_f, c_fixed_f + c_var_max_f, amplitude_v,
                                   vctrl - centre_v)
    assert oscillator.frequency_hz(0, vctrl) / 1e6 == pytest.approx(integrated / 1e6, rel=1e-5)


def test_synthetic_curves_come_back(tmp_path):
    truth = synthetic()
    path = tmp_path / "curves.txt"
    path.write_text(curves_text(truth))
    drift_hz, curves = fit.read_curves(path)
    assert drift_hz == pytest.approx(-41.25e6)
    oscillator, worst = fit.fit(curves)
    assert worst.max() < 0.001
    assert (oscillator.c_var_max_f - oscillator.c_var_min_f) * 1e12 == pytest.approx(0.08, rel=1e-4)
    for got, expected in zip(oscillator.bands, truth.bands):
        assert got.c_fixed_f == pytest.approx(expected.c_fixed_f, rel=1e-5, abs=0)
        assert got.amplitude_v == pytest.approx(expected.amplitude_v, rel=1e-3)
        assert got.centre_v == pytest.approx(expected.centre_v, abs=1e-4)


def test_parameter_file_is_complete_with_the_corner_node(tmp_path):
    truth = synthetic()
    path = tmp_path / "ss_hot.txt"
    fit.write_parameters(path, truth, np.full(fit.BANDS, 0.1), -41.25e6, "ss_hot", "command", "run")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    required = {line.split()[0] for line in (CASES / "model_two_ellipse.txt").read_text().splitlines()
                if line and not line.startswith("#")}
    assert set(values) == required
    assert values["osc_drift_hz_per_c"] == pytest.approx(-41.25e6 / 165)
    assert values["filter_r_ohm"] == pytest.approx(26.29e3, abs=1e-3)
    assert values["filter_c1_f"] * 1e12 == pytest.approx(167.76, abs=1e-6)
    assert values["filter_c2_f"] * 1e12 == pytest.approx(4.413, abs=1e-6)
    assert values["cp_current_factor"] == pytest.approx(95.6 / 83.8, abs=1e-8)
    assert values["osc_temperature_c"] == 125


@pytest.mark.parametrize("change", ["missing", "empty", "no drift", "garbled number", "short band", "extra field",
                                    "band 16", "negative frequency"])
def test_missing_or_garbled_curves_fail(tmp_path, change):
    text = curves_text(synthetic())
    lines = text.splitlines()
    if change == "empty":
        text = ""
    elif change == "no drift":
        text = "\n".join(["# oscillator bench at tt"] + lines[1:])
    elif change == "garbled number":
        text = text.replace(lines[5], lines[5].replace(".", ",", 1))
    elif change == "short band":
        text = "\n".join(lines[:-1])
    elif change == "extra field":
        text = text.replace(lines[9], lines[9] + " 1")
    elif change == "band 16":
        text = text + "16 0.8 2.8e9\n"
    elif change == "negative frequency":
        text = text.replace(lines[3], lines[3].split()[0] + " 0.6 -2.8e9")
    path = tmp_path / "curves.txt"
    if change != "missing":
        path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_curves(path)
    assert fit.main([str(path), "--corner", "tt", "--out", str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bench_curves_fit_within_half_a_megahertz(corner):
    # The oscillator bench's own curves at each corner, as the committed fits used them
    _, curves = fit.read_curves(CASES / f"oscillator_curves_{corner}.txt")
    oscillator, worst = fit.fit(curves)
    assert worst.max() < 0.5
    committed = {}
    for line in (ROOT / "model" / "fits" / f"{corner}.txt").read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            committed[name] = float(value)
    assert committed["osc_c_fixed_f_7"] == pytest.approx(oscillator.bands[7].c_fixed_f, rel=1e-6, abs=0)


def test_refit_band_recovers_a_shifted_band():
    values = {"osc_inductance_h": 2e-9, "osc_c_var_min_f": 64e-15, "osc_c_var_max_f": 147e-15,
              "osc_c_fixed_f_7": 1.50e-12, "osc_amplitude_v_7": 0.51, "osc_centre_v_7": 0.75}
    truth = fit.Oscillator(2e-9, 64e-15, 147e-15, [fit.Band(1.52e-12, 0.48, 0.70)] * 8)
    volts = [0.35, 0.45, 0.55, 0.75, 0.85, 1.05, 1.15, 1.25]
    points = list(zip(volts, truth.frequency_hz(7, volts)))
    fitted, worst = fit.refit_band(values, 7, points)
    assert worst < 0.01
    assert fitted["osc_c_fixed_f_7"] * 1e12 == pytest.approx(1.52, rel=1e-3)
    assert fitted["osc_amplitude_v_7"] == pytest.approx(0.48, rel=1e-2)
    assert fitted["osc_centre_v_7"] == pytest.approx(0.70, abs=5e-3)


def test_refit_band_needs_three_readings():
    values = {"osc_inductance_h": 2e-9, "osc_c_var_min_f": 64e-15, "osc_c_var_max_f": 147e-15,
              "osc_c_fixed_f_0": 1.7e-12, "osc_amplitude_v_0": 0.5, "osc_centre_v_0": 0.76}
    with pytest.raises(fit.FitError):
        fit.refit_band(values, 0, [(0.4, 2.6e9), (1.2, 2.66e9)])


# PER-BAND DRIFT

def band_drift_lines(drifts):
    return "".join(f"# drift band {band} -40 to 125 C {hertz:.6g} Hz\n" for band, hertz in enumerate(drifts))


def test_band_drift_goes_into_the_parameter_file(tmp_path):
    # Band 0 drifts -3.3 MHz and band 15 +1.65 MHz over 165 C: -20 and +10 kHz/C. The curves keep
    # their single figure, which the file keeps as well.
    truth = synthetic()
    drifts = [-3.3e6] + [0.33e6 * band for band in range(1, 15)] + [1.65e6]
    path = tmp_path / "curves.txt"
    text = curves_text(truth)
    header, body = text.split("\n", 1)
    path.write_text(header + "\n" + band_drift_lines(drifts) + body)
    drift_hz, curves = fit.read_curves(path)
    assert drift_hz == pytest.approx(-41.25e6, abs=1)
    assert fit.read_band_drift(path) == pytest.approx(drifts, abs=1)
    out = tmp_path / "tt.txt"
    assert fit.main([str(path), "--corner", "tt", "--out", str(out)]) == 0
    values = {line.split()[0]: float(line.split()[1]) for line in out.read_text().splitlines()
              if not line.startswith("#")}
    assert values["osc_drift_hz_per_c_0"] == pytest.approx(-20e3, abs=0.1)
    assert values["osc_drift_hz_per_c_15"] == pytest.approx(10e3, abs=0.1)
    assert values["osc_drift_hz_per_c_2"] == pytest.approx(4e3, abs=0.1)
    assert values["osc_drift_hz_per_c"] == pytest.approx(-41.25e6 / 165, abs=0.1)


def test_curves_without_band_drift_keep_the_single_figure(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text(curves_text(synthetic()))
    assert fit.read_band_drift(path) is None
    out = tmp_path / "tt.txt"
    assert fit.main([str(path), "--corner", "tt", "--out", str(out)]) == 0
    assert "osc_drift_hz_per_c_" not in out.read_text()


def test_unmeasured_bands_take_the_nearest_measured_drift(tmp_path):
    # Bands 5 to 8 measured, so 0 to 4 take band 5's drift and 9 to 15 band 8's.
    lines = "".join(f"# drift band {band} -40 to 125 C {hertz:.6g} Hz\n"
                    for band, hertz in ((8, 2.0e6), (5, -1.5e6), (6, 0.5e6), (7, 1.0e6)))
    path = tmp_path / "curves.txt"
    header, body = curves_text(synthetic()).split("\n", 1)
    path.write_text(header + "\n" + lines + body)
    expected = [-1.5e6] * 6 + [0.5e6, 1.0e6] + [2.0e6] * 8
    assert fit.read_band_drift(path) == pytest.approx(expected, abs=1)
    path.write_text(header + "\n" + "# drift band 3 -40 to 125 C 1e6 Hz\n# drift band 4 -40 to 125 C 3e6 Hz\n" + body)
    assert fit.read_band_drift(path)[0] == pytest.approx(1e6, abs=1)
    assert fit.read_band_drift(path)[15] == pytest.approx(3e6, abs=1)


@pytest.mark.parametrize("change", ["repeated band", "band 16", "garbled number"])
def test_broken_band_drift_refused(tmp_path, change):
    drifts = band_drift_lines([1e6] * 16).splitlines()
    if change == "repeated band":
        drifts[3] = drifts[2]
    elif change == "band 16":
        drifts[15] = drifts[15].replace("band 15", "band 16")
    elif change == "garbled number":
        drifts[4] = drifts[4].replace("1e+06", "1e+0x6")
    path = tmp_path / "curves.txt"
    header, body = curves_text(synthetic()).split("\n", 1)
    path.write_text(header + "\n" + "\n".join(drifts) + "\n" + body)
    with pytest.raises(fit.FitError):
        fit.read_band_drift(path)
    assert fit.main([str(path), "--corner", "tt", "--out", str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()
