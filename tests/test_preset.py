import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterize  # noqa: E402
from characterize import BenchError  # noqa: E402

TARGET_HZ = characterize.TARGET_HZ
BAND_STEP_HZ = 30e6


def curve(volts, offset_v, kvco_hz=80e6, bend_hz=10e6):
    return TARGET_HZ + kvco_hz * (volts - offset_v) + bend_hz * (volts - offset_v) ** 2


def points_of(function, volts=(0.55, 0.80, 1.05)):
    return [(v, function(v)) for v in volts]


# PRESET VCTRL

def test_preset_vctrl_finds_the_crossing():
    assert characterize.preset_vctrl(points_of(lambda v: curve(v, 0.70))) == pytest.approx(0.70, abs=1e-6)
    assert characterize.preset_vctrl(points_of(lambda v: curve(v, 0.93))) == pytest.approx(0.93, abs=1e-6)


def test_preset_vctrl_ignores_point_order():
    points = points_of(lambda v: curve(v, 0.62))
    assert characterize.preset_vctrl(points[::-1]) == pytest.approx(0.62, abs=1e-6)


def test_preset_vctrl_outside_range_is_none():
    assert characterize.preset_vctrl(points_of(lambda v: curve(v, 1.30))) is None
    assert characterize.preset_vctrl(points_of(lambda v: curve(v, 0.30))) is None


def test_preset_vctrl_rejects_falling_tuning():
    with pytest.raises(BenchError):
        characterize.preset_vctrl(points_of(lambda v: curve(v, 0.80, kvco_hz=-80e6, bend_hz=0)))


# BAND SEARCH

def band_frequencies(centre_of_band_zero_hz, step_hz=BAND_STEP_HZ):
    return {band: centre_of_band_zero_hz + band * step_hz for band in range(16)}


@pytest.mark.parametrize("above_hz, expected", [(-12e6, 7), (-18e6, 8), (12e6, 7), (18e6, 6)])
def test_search_takes_the_nearer_band(above_hz, expected):
    # Band 7 sits above_hz above the target at 0.80 V.
    frequencies = band_frequencies(TARGET_HZ + above_hz - 7 * BAND_STEP_HZ)
    asked = []
    band = characterize.search_band(lambda code: asked.append(code) or frequencies[code])
    assert band == expected
    assert len(set(asked)) <= 5


@pytest.mark.parametrize("offset_hz, expected", [(-600e6, 15), (600e6, 0)])
def test_search_stops_at_the_end_bands(offset_hz, expected):
    frequencies = band_frequencies(TARGET_HZ + offset_hz - 7 * BAND_STEP_HZ)
    assert characterize.search_band(frequencies.__getitem__) == expected


def test_search_follows_binary_order():
    frequencies = band_frequencies(TARGET_HZ - 11.1 * BAND_STEP_HZ)
    asked = []
    characterize.search_band(lambda code: asked.append(code) or frequencies[code])
    assert asked[:4] == [8, 12, 10, 11]


@pytest.mark.parametrize("above_hz", [-18e6, -12e6, 12e6, 18e6])
def test_search_from_a_right_guess_reads_two_bands_and_ends_where_the_binary_search_does(above_hz):
    frequencies = band_frequencies(TARGET_HZ + above_hz - 7 * BAND_STEP_HZ)
    expected = characterize.search_band(frequencies.__getitem__)
    code = max(band for band, hertz in frequencies.items() if hertz <= TARGET_HZ)
    asked = []
    assert characterize.search_band(lambda band: asked.append(band) or frequencies[band], guess=code) == expected
    assert sorted(set(asked)) == [code, code + 1]


@pytest.mark.parametrize("guess", [None, 0, 3, 9, 15, 16, -1])
def test_search_from_a_wrong_or_missing_guess_ends_where_the_binary_search_does(guess):
    for offset_hz in (-600e6, -12e6, 18e6, 600e6):
        frequencies = band_frequencies(TARGET_HZ + offset_hz - 7 * BAND_STEP_HZ)
        assert characterize.search_band(frequencies.__getitem__, guess) == characterize.search_band(frequencies.__getitem__)


def test_search_from_the_top_band_needs_no_band_above():
    frequencies = band_frequencies(TARGET_HZ - 600e6)
    asked = []
    assert characterize.search_band(lambda band: asked.append(band) or frequencies[band], guess=15) == 15
    assert sorted(set(asked)) == [15]


def test_fitted_code_is_the_highest_band_below_the_target(tmp_path):
    import logic_bench
    import step
    fits = Path(characterize.FITS)
    fit = logic_bench.oscillator_of(step.read_parameters(fits / "tt.txt"), fits / "tt.txt")
    below = [band for band in range(16) if fit.frequency_hz(band, 0.80) <= TARGET_HZ]
    assert characterize.fitted_code("tt") == max(below)
    assert fit.frequency_hz(characterize.fitted_code("tt") + 1, 0.80) > TARGET_HZ
    with pytest.raises(BenchError, match="missing oscillator fit"):
        characterize.fitted_code("tt", tmp_path)


# CALIBRATION

def fake_oscillator(band_at_target, kvco_hz=85e6, early_hz=-2e6):
    # Tuning point (vctrl, frequency, vreg) of a band whose 0.80 V frequency steps 30 MHz a code, read
    # early_hz off when read before the gate bias settles
    def point_of(band, tap, read_s):
        volts = characterize.CAL_TAPS[tap] + 0.002
        hertz = TARGET_HZ + (band - band_at_target) * BAND_STEP_HZ + kvco_hz * (volts - 0.75)
        return volts, hertz + (early_hz if read_s == characterize.SEARCH_READ_S else 0), 1.45
    return point_of


@pytest.mark.parametrize("band_at_target", [3, 9])
def test_calibrate_presets_band_and_vctrl(band_at_target):
    chosen, points, kvco, vreg = characterize.calibrate(None, fake_oscillator(band_at_target))
    assert chosen.band == band_at_target
    assert chosen.vctrl_v == pytest.approx(0.75, abs=1e-6)
    assert kvco == pytest.approx(85e6, rel=1e-6)
    assert [volts for volts, _ in points] == pytest.approx([0.552, 0.802, 1.052])
    assert vreg == pytest.approx(1.45)


def test_calibrate_fails_when_no_band_reaches():
    with pytest.raises(BenchError, match="does not reach"):
        characterize.calibrate(None, fake_oscillator(40))


def test_calibrate_reads_the_taps_settled():
    calls = []
    oscillator = fake_oscillator(6)
    characterize.calibrate(None, lambda band, tap, read_s: calls.append((band, tap, read_s)) or oscillator(band, tap, read_s))
    search = [call for call in calls if call[2] == characterize.SEARCH_READ_S]
    settled = [call for call in calls if call[2] == characterize.TAP_READ_S]
    assert len(search) == len(set(search)) <= 5
    assert all(tap == characterize.SEARCH_TAP for _, tap, _ in search)
    assert sorted(tap for _, tap, _ in settled) == sorted(characterize.CAL_TAPS)
    assert {band for band, _, _ in settled} == {6}
    assert characterize.SEARCH_READ_S[1] < characterize.TAP_READ_S[0]


# BEHAVIOURAL TUNING CURVE

def spice_to_python(expression):
    condition, high_and_low = expression[1:-1].split(" ? ")
    low, high = high_and_low.split(" : ")
    return f"({low}) if ({condition}) else ({high})"


@pytest.mark.parametrize("volts", [0.3, 0.6, 0.8, 0.95, 1.3])
def test_tuning_expression_matches_the_measure(volts):
    points = [(0.80, 2.79e9), (0.55, 2.77e9), (1.05, 2.815e9)]
    expression = spice_to_python(characterize.tuning_expression(points, "vctrl")).replace("v(vctrl)", repr(volts))
    t = np.array([0.0, 1.0])
    expected = characterize.measure.curve_mean_hz(t, np.full(2, volts), *zip(*sorted(points)), 0.0, 1.0)
    assert eval(expression) == pytest.approx(expected, rel=1e-9)


# OUTPUT FREQUENCY

def differential_output(hertz, stop_s=20e-9, step_s=3e-12):
    t = np.arange(0, stop_s, step_s)
    phase = 2 * np.pi * hertz * t
    return {"time": t, "out_p": 1.6 + 0.2 * np.sin(phase), "out_n": 1.6 - 0.2 * np.sin(phase)}


@pytest.mark.parametrize("hertz", [2.70e9, 2.7930e9, 2.85e9])
def test_output_frequency_known_sine(hertz):
    assert characterize.output_frequency(differential_output(hertz), 10e-9, 20e-9) == pytest.approx(hertz, rel=2e-6)


def test_output_frequency_needs_cycles_in_window():
    with pytest.raises(characterize.measure.MeasureError):
        characterize.output_frequency(differential_output(2.793e9, stop_s=12e-9), 11.9e-9, 12e-9)


def test_tuning_point_reads_to_the_last_written_point(monkeypatch, tmp_path):
    read_s = characterize.TAP_READ_S
    waves = differential_output(2.8e9, stop_s=read_s[1] - 1e-15, step_s=3e-12)
    waves |= {"vctrl": np.full(waves["time"].size, 0.801), "vreg": np.full(waves["time"].size, 1.45)}
    monkeypatch.setattr(characterize, "simulate", lambda *arguments: waves)
    setup = characterize.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    (tmp_path / "header.spice").write_text("* tt\n")
    vctrl, hertz, vreg = characterize.tuning_point(setup, 7, 1, read_s)
    assert (vctrl, vreg) == pytest.approx((0.801, 1.45))
    assert hertz == pytest.approx(2.8e9, rel=2e-6)
