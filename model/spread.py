#!/usr/bin/env python3
"""Runs the model with the logic from cold start with the spread on, and measures the triangle."""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import logic_bench

ROOT = Path(__file__).resolve().parents[1]
REF_PERIOD_S = 10e-9
TRIANGLE_CYCLES = 3200          # reference cycles of one triangle in lock
TRIANGLES = 2                   # whole triangles measured
LOWPASS_MULTIPLE = 60           # corner of the informative low-pass, in modulation rates


class SpreadError(Exception):
    pass


# RECORD
def read_record(path):
    """Header values and the per-cycle rows (time_ps, phase, fraction, lock) of a spread_tb record."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"no model record {path}")
    header, rows = {}, []
    columns = False
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise SpreadError(f"{path}:{number}: text after the end line")
        if fields[0] == "end":
            ended = True
            header["end"] = " ".join(fields[1:])
            continue
        if fields[0] == "columns":
            columns = True
            continue
        try:
            if columns and len(fields) == 5 and fields[0].isdigit():
                rows.append((float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
                continue
            if len(fields) == 2 and not fields[0][0].isdigit():
                header[fields[0]] = float(fields[1])
                continue
        except ValueError:
            pass
        raise SpreadError(f"{path}:{number}: unreadable line: {line}")
    if not ended:
        raise SpreadError(f"{path}: no end line, the run did not finish")
    if header["end"]:
        raise SpreadError(f"{path}: run ended with: {header['end']}")
    return header, np.array(rows, dtype=float).reshape(-1, 4)


def cycle_frequencies(times_ps, phases):
    """Mean oscillator frequency over each reference cycle, from the phase at its two edges."""
    times_s = np.asarray(times_ps) * 1e-12
    phases = np.asarray(phases)
    if len(times_s) < 2 or np.any(np.diff(times_s) <= 0) or np.any(np.diff(phases) <= 0):
        raise SpreadError("phase record is not increasing in time and phase")
    return (times_s[:-1] + times_s[1:]) / 2, np.diff(phases) / np.diff(times_s)


# TRIANGLE FIT
def triangle_shape(times_s, start_s, period_s):
    """0 at the triangle's top, -1 at its bottom."""
    position = np.mod((times_s - start_s) / period_s, 1.0)
    return np.abs(2.0 * position - 1.0) - 1.0


def fit_at(times_s, frequencies, start_s, period_s):
    shape = triangle_shape(times_s, start_s, period_s)
    matrix = np.column_stack([np.ones_like(shape), shape])
    (top, depth), *_ = np.linalg.lstsq(matrix, frequencies, rcond=None)
    residual = frequencies - (top + depth * shape)
    return float(np.dot(residual, residual)), top, depth


def golden(function, low, high, steps=40):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def fit_triangle(times_s, frequencies, period_s):
    """Least-squares ideal triangle: top, depth (both Hz), start of its top and period (s)."""
    times_s = np.asarray(times_s, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(times_s) < 100 or times_s[-1] - times_s[0] < 1.5 * period_s:
        raise SpreadError("fewer than one and a half triangles of samples")

    # Coarse start on a grid of 1/400 of the period, kept to a down-spread (a triangle and its
    # inverse half a period later fit alike), then start and period refined in turn. The start is
    # taken at the top nearest the middle of the record, so that the period turns about it.
    def residual(start, period):
        error, _, depth = fit_at(times_s, frequencies, start, period)
        return error if depth > 0 else math.inf

    starts = times_s[0] + period_s * np.arange(400) / 400
    start = min(starts, key=lambda value: residual(value, period_s))
    middle = (times_s[0] + times_s[-1]) / 2
    start += round((middle - start) / period_s) * period_s
    step = period_s / 400
    for _ in range(6):
        start = golden(lambda value: residual(value, period_s), start - step, start + step)
        period_s = golden(lambda value: residual(start, value), period_s * 0.99, period_s * 1.01)
        step /= 2
    _, top, depth = fit_at(times_s, frequencies, start, period_s)
    return top, depth, start, period_s


def lowpass(values, corner_hz, sample_hz):
    """Second-order Butterworth low-pass by the bilinear transform.

    It starts settled on the mean of the first 32 samples, so that neither an offset nor the
    noise of the first sample sets off a transient.
    """
    values = np.asarray(values, dtype=float)
    if not (values.ndim == 1 and values.size > 0 and 0 < corner_hz < sample_hz / 2):
        raise SpreadError(f"low-pass at {corner_hz:g} Hz of {values.size} samples at {sample_hz:g} Hz")
    k = math.tan(math.pi * corner_hz / sample_hz)
    norm = 1 / (1 + math.sqrt(2) * k + k * k)
    b0 = k * k * norm
    a1 = 2 * (k * k - 1) * norm
    a2 = (1 - math.sqrt(2) * k + k * k) * norm
    out = np.empty_like(values)
    x1 = x2 = y1 = y2 = float(np.mean(values[:32]))
    for index, x in enumerate(values):
        y = b0 * (x + 2 * x1 + x2) - a1 * y1 - a2 * y2
        x2, x1, y2, y1 = x1, x, y1, y
        out[index] = y
    return out


def measure(times_s, frequencies, period_s=TRIANGLE_CYCLES * REF_PERIOD_S):
    """Depth relative to the top and the worst error against the fitted triangle, both in %.

    The error is also given averaged over 32 reference cycles (one lock window), and after a
    second-order low-pass at 60 times the modulation rate. Both leave the triangle's own error
    without most of the modulator's noise and are printed for information only. The low-pass acts
    on the error, so the lag it would give the triangle itself is not counted.
    """
    top, depth, start, period_s = fit_triangle(times_s, frequencies, period_s)
    if not depth > 0:
        raise SpreadError(f"fitted depth {depth:g} Hz is not a down-spread")
    ideal = top + depth * triangle_shape(np.asarray(times_s), start, period_s)
    error = np.asarray(frequencies) - ideal
    smoothed = np.convolve(error, np.ones(32) / 32, "valid")
    sample_hz = 1 / float(np.median(np.diff(times_s)))
    filtered = lowpass(error, LOWPASS_MULTIPLE / period_s, sample_hz)
    return {"spread_depth_pct": 100.0 * depth / top,
            "spread_tracking_pct": 100.0 * np.max(np.abs(error)) / depth,
            "spread_tracking_32_cycles_pct": 100.0 * np.max(np.abs(smoothed)) / depth,
            "spread_tracking_lowpass_pct": 100.0 * np.max(np.abs(filtered)) / depth,
            "spread_top_hz": top,
            "spread_period_us": period_s * 1e6}


# MODEL RUNS
def build(folder, model_dir):
    return logic_bench.build(folder, model_dir, "spread_tb", SpreadError)


def simulate(image, folder, parameters, mode, record):
    result = subprocess.run([shutil.which("vvp") or "vvp", "-n", str(image), f"+params={parameters}",
                             f"+mode={mode}", f"+out={record}", f"+triangles={TRIANGLES}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"spread_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpreadError(f"vvp exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return read_record(record)


def run_spread(folder, parameters, model_dir=None):
    """Figures of the spread run and the run calibrated at -40 C and warmed to 125 C."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise SpreadError(f"no parameter file {parameters}")
    image = build(folder, model_dir or ROOT / "model")

    header, rows = simulate(image, folder, parameters, "spread", folder / "spread_record.txt")
    if header.get("spread_started") != 1 or header.get("model_assertions") != 0:
        raise SpreadError(f"spread run: started {header.get('spread_started')}, "
                          f"model assertions {header.get('model_assertions')}")
    if not np.all(rows[:, 3] == 1):
        raise SpreadError("spread run: lock dropped while the triangle was recorded")
    times_s, frequencies = cycle_frequencies(rows[:, 0], rows[:, 1])
    keep = times_s - times_s[0] <= TRIANGLES * TRIANGLE_CYCLES * REF_PERIOD_S
    figures = measure(times_s[keep], frequencies[keep])
    figures["lock_time_us"] = header["lock_time_us"]
    figures["bias_wait_cycles"] = header["bias_wait"]

    hot, _ = simulate(image, folder, parameters, "cold_hot", folder / "spread_cold_hot.txt")
    figures["dr2_vctrl_low_v"] = hot["vctrl_low_v"]
    figures["dr2_vctrl_high_v"] = hot["vctrl_high_v"]
    figures["dr2_recalibrations"] = hot["recalibrations"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the model's parameter file of one corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "spread"))
    parser.add_argument("--model-dir", default=str(ROOT / "model"))
    args = parser.parse_args(argv)
    try:
        figures = run_spread(args.out, args.parameters, args.model_dir)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
