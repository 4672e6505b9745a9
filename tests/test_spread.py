import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import spread  # noqa: E402

TOP_HZ = 2.8e9
PERIOD_S = 32e-6


def triangle(times_s, depth_hz, start_s=7.3e-6, period_s=PERIOD_S):
    return TOP_HZ + depth_hz * spread.triangle_shape(times_s, start_s, period_s)


def samples(cycles=6400):
    return (np.arange(cycles) + 0.5) * 10e-9


# DEPTH

@pytest.mark.parametrize("depth_pct", [0.5, 0.25, 1.0])
def test_depth_given_back(depth_pct):
    times = samples()
    figures = spread.measure(times, triangle(times, TOP_HZ * depth_pct / 100))
    assert figures["spread_depth_pct"] == pytest.approx(depth_pct, rel=2e-3)
    assert figures["spread_tracking_pct"] < 0.5
    assert figures["spread_top_hz"] == pytest.approx(TOP_HZ, rel=1e-6)


def test_period_and_start_found():
    times = samples()
    frequencies = triangle(times, 14e6, start_s=21.0e-6, period_s=32.2e-6)
    _, _, start, period = spread.fit_triangle(times, frequencies, PERIOD_S)
    assert period == pytest.approx(32.2e-6, rel=1e-4)
    assert np.mod(start - 21.0e-6 + PERIOD_S / 2, 32.2e-6) == pytest.approx(PERIOD_S / 2, abs=20e-9)


# TRACKING

def test_tracking_error_given_back():
    times = samples()
    frequencies = triangle(times, 14e6)
    frequencies[1234] += 1.4e6
    assert spread.measure(times, frequencies)["spread_tracking_pct"] == pytest.approx(10.0, abs=0.3)


@pytest.mark.parametrize("order", [(1.4e6, -2.8e6), (-2.8e6, 1.4e6)])
def test_tracking_takes_the_worst_of_either_sign(order):
    times = samples()
    frequencies = triangle(times, 14e6)
    frequencies[1000] += order[0]
    frequencies[4000] += order[1]
    assert spread.measure(times, frequencies)["spread_tracking_pct"] == pytest.approx(20.0, abs=0.5)


def test_smoothed_tracking_of_a_lag():
    times = samples()
    frequencies = triangle(times, 14e6)
    frequencies[2000:2064] += 0.7e6
    figures = spread.measure(times, frequencies)
    assert figures["spread_tracking_32_cycles_pct"] == pytest.approx(5.0, abs=0.4)


# LOW-PASS FIGURE

def test_lowpass_keeps_a_slow_tone():
    times = samples()
    frequencies = triangle(times, 14e6) + 0.7e6 * np.sin(2 * np.pi * 100e3 * times)
    figures = spread.measure(times, frequencies)
    assert figures["spread_tracking_pct"] == pytest.approx(5.0, abs=1.5)
    assert figures["spread_tracking_lowpass_pct"] == pytest.approx(figures["spread_tracking_pct"], rel=0.06)


def test_lowpass_halves_power_at_its_corner():
    # 60 modulation rates of a 32 us triangle is 1.875 MHz, where a Butterworth gives 1 / sqrt(2)
    times = samples()
    frequencies = triangle(times, 14e6) + 1.4e6 * np.sin(2 * np.pi * 1.875e6 * times)
    figures = spread.measure(times, frequencies)
    assert figures["spread_tracking_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["spread_tracking_lowpass_pct"] == pytest.approx(10.0 / np.sqrt(2), abs=0.4)


def test_lowpass_removes_cycle_to_cycle_noise():
    times = samples()
    # Brought in over 5 us, so that the filter's response to the first samples stays small
    ramp = np.minimum(np.arange(times.size) / 500, 1.0)
    frequencies = triangle(times, 14e6) + 2.8e6 * ramp * (-1.0) ** np.arange(times.size)
    figures = spread.measure(times, frequencies)
    assert figures["spread_tracking_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["spread_tracking_lowpass_pct"] < 0.2


@pytest.mark.parametrize("order", [(0.7e6, -1.4e6), (-1.4e6, 0.7e6)])
def test_lowpass_takes_the_worst_of_either_sign(order):
    # Steps of 4 us settle through the filter, which overshoots a step by about 4%
    times = samples()
    frequencies = triangle(times, 14e6)
    frequencies[1000:1400] += order[0]
    frequencies[4000:4400] += order[1]
    figures = spread.measure(times, frequencies)
    assert figures["spread_tracking_pct"] == pytest.approx(10.0, abs=1.5)
    assert figures["spread_tracking_lowpass_pct"] == pytest.approx(figures["spread_tracking_pct"], rel=0.06)


@pytest.mark.parametrize("corner_hz, values", [(0.0, [1.0, 2.0]), (60e6, [1.0, 2.0]), (1e6, [])])
def test_lowpass_refuses_a_bad_corner_or_no_samples(corner_hz, values):
    with pytest.raises(spread.SpreadError):
        spread.lowpass(values, corner_hz, 100e6)


# PHASE TO FREQUENCY

def test_frequency_from_phase():
    times_ps = np.arange(101) * 10000.0
    phases = 123.25 + 27.93 * np.arange(101) + 0.1 * (np.arange(101) >= 50)
    mid_s, frequencies = spread.cycle_frequencies(times_ps, phases)
    assert mid_s[0] == pytest.approx(5e-9)
    assert frequencies[0] == pytest.approx(2.793e9)
    assert frequencies[49] == pytest.approx(2.803e9)


def test_backward_phase_refused():
    with pytest.raises(spread.SpreadError):
        spread.cycle_frequencies([0.0, 10000.0, 20000.0], [0.0, 28.0, 27.0])


# RECORD

def write_record(path, body):
    path.write_text(body)
    return path


RECORD = """temperature_c 27.00
bias_wait 8192
status 4718599
lock_time_us 331.1300
spread_started 1
columns cycle time_ps phase fraction lock
0 1000.000 10.000000 16000000 1
1 11000.000 37.930000 15998532 1
model_assertions 0
end
"""


def test_record_read(tmp_path):
    header, rows = spread.read_record(write_record(tmp_path / "record.txt", RECORD))
    assert header["lock_time_us"] == pytest.approx(331.13)
    assert rows.shape == (2, 4)
    assert rows[1, 1] == pytest.approx(37.93)


def test_missing_record(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.read_record(tmp_path / "none.txt")


@pytest.mark.parametrize("broken", [
    RECORD.replace("end\n", ""),
    RECORD.replace("1 11000.000 37.930000", "1 11000.000 3x.93"),
    RECORD.replace("lock_time_us 331.1300", "lock_time_us"),
    RECORD.replace("end\n", "end calibration failed\n"),
    RECORD + "2 21000.000 65.86 15997064 1\n",
])
def test_garbled_record(tmp_path, broken):
    with pytest.raises(spread.SpreadError):
        spread.read_record(write_record(tmp_path / "record.txt", broken))
