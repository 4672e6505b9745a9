#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / f"{name}.sv" for name in (
    "sigtide_model", "sigtide_model_oscillator", "sigtide_model_mmd", "sigtide_model_pfd_cp",
    "sigtide_model_filter", "sigtide_model_supply")]
BENCH = ROOT / "model" / "step_tb.sv"
TIMEOUT_S = 120


class StepError(Exception):
    pass


# PARAMETER FILE

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"parameter file {path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise StepError(f"{path} line {number} is not 'name value': {line!r}")
        try:
            values[text[0]] = float(text[1])
        except ValueError:
            raise StepError(f"{path} line {number}: {text[1]!r} is not a number") from None
    return values


def write_parameters(base, overrides, path):
    # The loop bench's own measurements replace the fit file's nominal values.
    values = read_parameters(base)
    if unknown := sorted(set(overrides) - set(values)):
        raise StepError(f"{base} has no parameter {', '.join(unknown)}")
    values |= overrides
    lines = [f"# {base} with the loop bench's values for {', '.join(sorted(overrides)) or 'nothing'}"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUN

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "step_tb.vvp"
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "step_tb", "-o", str(vvp),
               *map(str, MODEL_SOURCES), *map(str, rtl), str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0:
        raise StepError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run_step(folder, parameters, points, vctrl_v, *, start_s, stop_s, step_s, lead_s, trim, timeout_s=TIMEOUT_S):
    if len(points) != 3:
        raise StepError(f"three calibration points needed, {len(points)} given")
    folder = Path(folder)
    vvp = build(folder)
    wave = folder / "step_model.txt"
    wave.unlink(missing_ok=True)
    arguments = [f"+params={parameters}", f"+vctrl={vctrl_v:.9g}", f"+start_s={start_s:.9g}",
                 f"+stop_s={stop_s:.9g}", f"+step_s={step_s:.9g}", f"+lead_s={lead_s:.9g}", f"+trim={int(trim)}",
                 f"+out={wave}"]
    for index, (volts, hertz) in enumerate(sorted(points)):
        arguments += [f"+v{index}={volts:.9g}", f"+f{index}={hertz:.12g}"]
    try:
        done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True,
                              timeout=timeout_s, cwd=folder)
    except subprocess.TimeoutExpired:
        raise StepError(f"the model's step run took over {timeout_s} s") from None
    (folder / "step_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "step_tb: done" not in done.stdout:
        raise StepError(f"the model's step run failed: {(done.stdout + done.stderr).strip()[-500:]}")
    t, vctrl = read_wave(wave)
    if abs(t[-1] - stop_s) > step_s:
        raise StepError(f"the model's wave ends at {t[-1]:.6g} s, not {stop_s:.6g} s")
    return t, vctrl


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"wave file {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "vctrl"]:
        raise StepError(f"{path} does not start with 'time vctrl'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise StepError(f"{path} line {number} is not 'time vctrl': {line!r}") from None
    if len(rows) < 2:
        raise StepError(f"{path} holds fewer than two samples")
    t, vctrl = np.array(rows).T
    return t, vctrl


# COMPARISON
# rms(model - transistor) over the window, over the rms of the transistor's deviation from its mean
# over the last final_s of the window, in percent. With average_s both responses are first averaged
# over a sliding span (one reference period takes off the pump's kicks within each cycle), and the
# window shrinks by half the span at each end.

def normalised_rms_pct(t_model, v_model, t_transistor, v_transistor, window, final_s, average_s=None):
    start, stop = window
    t_model, v_model, t_transistor, v_transistor = (np.asarray(a, dtype=float) for a in
                                                    (t_model, v_model, t_transistor, v_transistor))
    for name, t, v in (("model", t_model, v_model), ("transistor", t_transistor, v_transistor)):
        if t.ndim != 1 or t.shape != v.shape or t.size < 2:
            raise StepError(f"the {name} response needs matching time and vctrl vectors")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise StepError(f"the {name} response holds a value that is not finite")
        if np.any(np.diff(t) <= 0):
            raise StepError(f"the {name} response's time does not rise")
        if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
            raise StepError(f"the {name} response covers {t[0]:.4g} to {t[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    if average_s is not None:
        if not (0 < average_s < (stop - start) / 4):
            raise StepError(f"averaging span {average_s} s does not fit the window")
        start, stop = start + average_s / 2, stop - average_s / 2
    if not (0 < final_s < stop - start):
        raise StepError(f"final span {final_s} s does not fit the window")

    keep = (t_transistor >= start) & (t_transistor <= stop)
    t = t_transistor[keep]
    if t.size < 10:
        raise StepError("fewer than 10 transistor samples in the window")
    if average_s is None:
        reference, model = v_transistor[keep], np.interp(t, t_model, v_model)
    else:
        reference = sliding_mean(t_transistor, v_transistor, t, average_s)
        model = sliding_mean(t_model, v_model, t, average_s)
    final = reference[t >= stop - final_s].mean()
    spread = rms(t, reference - final)
    if spread < 1e-6:
        raise StepError("the transistor response does not move in the window")
    return 100 * rms(t, model - reference) / spread


def sliding_mean(t, v, at, span):
    # Mean over [at - span/2, at + span/2] from the running integral of the piecewise-linear wave
    integral = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))])
    return (np.interp(at + span / 2, t, integral) - np.interp(at - span / 2, t, integral)) / span


def rms(t, v):
    # Time-weighted, so an uneven grid counts each sample for its own span
    return math.sqrt(np.trapezoid(v * v, t) / (t[-1] - t[0]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the model's step response, or compare two vctrl responses.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--params", required=True)
    run.add_argument("--points", required=True, help="v0:f0,v1:f1,v2:f2 in V and Hz")
    run.add_argument("--vctrl", required=True, type=float)
    run.add_argument("--start", type=float, default=120e-9)
    run.add_argument("--stop", type=float, default=2e-6)
    run.add_argument("--step", type=float, default=50e-12)
    run.add_argument("--lead", type=float, default=0.3e-9)
    run.add_argument("--trim", type=int, default=12, help="icp_trim code, 12 is the reset code")
    run.add_argument("--folder", default=str(ROOT / "build" / "step"))
    compare = commands.add_parser("compare")
    compare.add_argument("model")
    compare.add_argument("transistor")
    compare.add_argument("--start", type=float, default=120e-9)
    compare.add_argument("--stop", type=float, default=2e-6)
    compare.add_argument("--final", type=float, default=1e-6)
    compare.add_argument("--average", type=float, default=None, help="sliding mean span in s, none by default")
    options = parser.parse_args(arguments)
    try:
        if options.command == "run":
            points = [tuple(float(value) for value in pair.split(":")) for pair in options.points.split(",")]
            t, _ = run_step(options.folder, Path(options.params).resolve(), points, options.vctrl,
                            start_s=options.start, stop_s=options.stop, step_s=options.step, lead_s=options.lead,
                            trim=options.trim)
            print(f"{len(t)} samples in {Path(options.folder) / 'step_model.txt'}")
        else:
            error = normalised_rms_pct(*read_wave(options.model), *read_wave(options.transistor),
                                       (options.start, options.stop), options.final, options.average)
            print(f"step_error_pct = {error:.4g}")
    except (StepError, ValueError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
