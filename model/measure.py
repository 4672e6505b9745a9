import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WAVE FILES

def read_waves(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wave file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty wave file")

    expected = ["time", *(name.lower() for name in names)]
    header = lines[0].lower().split()
    if header != expected:
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{path}:{bad + 3}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(["time", *names])}


# CHECKS

def _wave(t, *values):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    for array in arrays:
        if array.shape != t.shape:
            raise MeasureError(f"waveform of {array.shape} samples against {t.shape} time points")
    if not all(np.all(np.isfinite(array)) for array in (t, *arrays)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return (t, *arrays)


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge list is not a finite 1-D list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    return edges


# EDGES

def edge_times(t, v, threshold, rising=True, hysteresis=0.0):
    t, v = _wave(t, v)
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")
    if not rising:
        v, threshold = -v, -threshold

    # An edge needs a sample below the lower and then one above the upper level.
    state = np.zeros(v.size, dtype=int)
    state[v < threshold - hysteresis / 2] = -1
    state[v >= threshold + hysteresis / 2] = 1
    decided = np.flatnonzero(state)
    turns = np.flatnonzero((state[decided[:-1]] == -1) & (state[decided[1:]] == 1))
    starts = decided[turns]

    # Time of the first threshold crossing after each low sample
    crossings = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    k = crossings[np.searchsorted(crossings, starts)]
    return t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def logic_threshold(v, min_swing_v, hysteresis_share=0.1):
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite samples to set a threshold")
    swing = float(v.max() - v.min())
    if swing < min_swing_v:
        raise MeasureError(f"swing {swing:.3g} V is below {min_swing_v:.3g} V")
    return float(v.max() + v.min()) / 2, hysteresis_share * swing


# FIGURES

def freq_error_ppm(out_edges_p, t_start, t_stop, f_target):
    edges = _edges(out_edges_p)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} output edges between {t_start:.4g} and {t_stop:.4g} s")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    # A stopped or stalling output would otherwise still read as a frequency.
    gaps = np.concatenate(([inside[0] - t_start], np.diff(inside), [t_stop - inside[-1]]))
    if gaps.max() > 1.5 * period:
        raise MeasureError(f"output misses cycles: a gap of {gaps.max():.4g} s against a period of {period:.4g} s")
    return ((inside.size - 1) / (inside[-1] - inside[0]) / f_target - 1) * 1e6


def phase_error_ps(ref_edges, div_edges, last_n=32, t_end=None):
    ref_edges, div_edges = _edges(ref_edges), _edges(div_edges)
    if ref_edges.size < 2 or div_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} reference and {div_edges.size} divider edges")

    # Drop reference edges whose lagging divider edge may fall after the run.
    if t_end is not None:
        period = float(np.median(np.diff(ref_edges)))
        ref_edges = ref_edges[ref_edges <= t_end - period / 2]
    if ref_edges.size < last_n:
        raise MeasureError(f"{ref_edges.size} reference edges, {last_n} needed")
    ref_edges = ref_edges[-last_n:]

    index = np.searchsorted(div_edges, ref_edges)
    lagging = div_edges[np.minimum(index, div_edges.size - 1)] - ref_edges
    leading = div_edges[np.maximum(index - 1, 0)] - ref_edges
    offsets = np.where(np.abs(lagging) <= np.abs(leading), lagging, leading)
    return float(np.mean(offsets)) * 1e12


def window_mean(t, y, t_start, t_stop):
    t, y = _wave(t, y)
    if not t_start < t_stop:
        raise MeasureError(f"empty window {t_start:.4g} to {t_stop:.4g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (t_stop - t_start))


def vctrl_drift_mv(t, vctrl, t_end, window=0.5e-6):
    earlier = window_mean(t, vctrl, t_end - 2 * window, t_end - window)
    later = window_mean(t, vctrl, t_end - window, t_end)
    return abs(later - earlier) * 1e3


def power_mw(t, i_supply, v_supply, t_start, t_stop):
    currents, voltages = list(i_supply), list(v_supply)
    if not currents or len(currents) != len(voltages):
        raise MeasureError(f"{len(currents)} supply currents against {len(voltages)} voltages")
    total = 0.0
    for current, voltage in zip(currents, voltages):
        current = np.asarray(current, dtype=float)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), current.shape)
        total += window_mean(t, voltage * -current, t_start, t_stop)
    return total * 1e3


def curve_mean_hz(t, vctrl, volts, hertz, t_start, t_stop):
    # Mean frequency of an oscillator that follows a piecewise-linear f(vctrl), extended linearly past its
    # end points as d_osc does.
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != hertz.shape:
        raise MeasureError(f"a tuning curve needs two or more points, got {volts.size} and {hertz.size}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))) or np.any(np.diff(volts) <= 0):
        raise MeasureError("tuning curve voltages must be finite and rising")
    t, vctrl = _wave(t, vctrl)
    frequency = np.interp(vctrl, volts, hertz)
    below, above = vctrl < volts[0], vctrl > volts[-1]
    frequency[below] = hertz[0] + (vctrl[below] - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    frequency[above] = hertz[-1] + (vctrl[above] - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    return window_mean(t, frequency, t_start, t_stop)


# LOCK CHECKS

def divided_count(ref_edges, div_edges):
    # Divided edges in the reference cycles between the first and last reference edge, each cycle taken
    # from half a period before its reference edge, so an edge near either end is counted once.
    ref_edges, div_edges = _edges(ref_edges), _edges(div_edges)
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference edges, two needed for a window")
    half = float(np.median(np.diff(ref_edges))) / 2
    return int(np.count_nonzero((div_edges >= ref_edges[0] - half) & (div_edges < ref_edges[-1] - half)))


def cycles_per_period(out_edges, div_edges):
    out_edges, div_edges = _edges(out_edges), _edges(div_edges)
    if div_edges.size < 2:
        raise MeasureError(f"{div_edges.size} divided edges, two needed for a period")
    if out_edges.size == 0 or out_edges[0] > div_edges[0] or out_edges[-1] < div_edges[-1]:
        raise MeasureError("output edges do not cover the divided periods")
    return np.diff(np.searchsorted(out_edges, div_edges))


def pump_steps(t, vctrl, ref_edges, div_edges, window_s=2.5e-9, settle_s=1e-9):
    # Divider lag at each reference edge and the step of mean vctrl across the pump's pulse: from a
    # window that ends before the earlier edge to one that starts settle_s after the later. Window means
    # remove the oscillator's ripple on vctrl.
    t, vctrl = _wave(t, vctrl)
    ref_edges, div_edges = _edges(ref_edges), _edges(div_edges)
    if div_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} reference and {div_edges.size} divided edges")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, max(div_edges.size - 1, 1))
    before, after = div_edges[np.minimum(index - 1, div_edges.size - 1)], div_edges[np.minimum(index, div_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    lags = nearest - ref_edges
    first, last = np.minimum(ref_edges, nearest), np.maximum(ref_edges, nearest)
    steps = [window_mean(t, vctrl, end + settle_s, end + settle_s + window_s)
             - window_mean(t, vctrl, start - 0.2e-9 - window_s, start - 0.2e-9) for start, end in zip(first, last)]
    return lags, np.array(steps)


def kick_per_period(lags, steps, period_s, min_periods=0.5, min_cycles=4):
    # Each judged cycle's vctrl step over its divider lag counted in oscillator periods. Cycles with
    # less than min_periods of lag are left out, because the reset pulse's own charge outweighs them.
    lags, steps = np.asarray(lags, dtype=float), np.asarray(steps, dtype=float)
    if lags.shape != steps.shape or lags.ndim != 1 or not (np.all(np.isfinite(lags)) and np.all(np.isfinite(steps))):
        raise MeasureError("lags and steps must be finite and of one length")
    if not (math.isfinite(period_s) and period_s > 0):
        raise MeasureError(f"oscillator period {period_s!r} s is not usable")
    periods = lags / period_s
    judged = np.abs(periods) >= min_periods
    if np.count_nonzero(judged) < min_cycles:
        raise MeasureError(f"{np.count_nonzero(judged)} cycles with {min_periods} periods of lag or more, {min_cycles} needed")
    return steps[judged] / periods[judged]


def charge_steps(t, vctrl, c1_top, ref_edges, div_edges, c1_f, c2_f):
    # Divider lag at each reference edge and the net charge that the pump's pulse leaves on the filter.
    # Charge that moves between C2 and C1 through the zero resistor leaves the sum alone, so a small
    # correction is not hidden by vctrl relaxing toward C1 after the larger ones before it.
    if not (c1_f > 0 and c2_f > 0):
        raise MeasureError(f"filter capacitors {c1_f:.4g} F and {c2_f:.4g} F must be positive")
    lags, vctrl_steps = pump_steps(t, vctrl, ref_edges, div_edges)
    _, c1_steps = pump_steps(t, c1_top, ref_edges, div_edges)
    return lags, c2_f * vctrl_steps + c1_f * c1_steps


def wrong_corrections(lags, steps, min_lag_s=100e-12, min_cycles=4):
    # Cycles whose vctrl step has the wrong sign for the lag, since frequency rises with vctrl. Cycles
    # with a lag under min_lag_s are left out, because the pump's offset can outweigh them.
    lags, steps = np.asarray(lags, dtype=float), np.asarray(steps, dtype=float)
    if lags.shape != steps.shape or not (np.all(np.isfinite(lags)) and np.all(np.isfinite(steps))):
        raise MeasureError("lags and steps must be finite and of one length")
    judged = np.abs(lags) >= min_lag_s
    if np.count_nonzero(judged) < min_cycles:
        raise MeasureError(f"{np.count_nonzero(judged)} cycles with a lag of {min_lag_s:.3g} s or more, {min_cycles} needed")
    return int(np.count_nonzero(judged & (lags * steps <= 0)))
