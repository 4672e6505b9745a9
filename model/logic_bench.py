#!/usr/bin/env python3
"""Builds the logic testbench around the real-number model and runs its cases."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import oscillator_fit

ROOT = Path(__file__).resolve().parents[1]
CASE_FILES = ROOT / "tests" / "cases"

MODEL_FILES = ["sigtide_model.sv", "sigtide_model_oscillator.sv", "sigtide_model_mmd.sv",
               "sigtide_model_pfd_cp.sv", "sigtide_model_filter.sv", "sigtide_model_supply.sv"]
LOGIC_FILES = ["sigtide_adder.sv", "sigtide_mash.sv", "sigtide_spread_centre.sv", "sigtide_profile.sv", "sigtide_divctl.sv",
               "sigtide_calibration_pkg.sv", "sigtide_sync.sv", "sigtide_lock_detect.sv", "sigtide_registers.sv",
               "sigtide_sequencer.sv", "sigtide_logic.sv"]

# CASES
# Each runs on its own, from reset, with the fitted parameter file of one corner, or a copy of it
# that the named change makes.
CASES = {
    "registers": ("tt", None),
    "lock_tt": ("tt", None),
    "lock_ss_hot": ("ss_hot", None),
    "lock_ff_cold": ("ff_cold", None),
    "spread_tt": ("tt", None),
    "midway_tt": ("tt", "midway"),
    "midway_ss_hot": ("ss_hot", "midway"),
    "midway_ff_cold": ("ff_cold", "midway"),
    "half_low": ("tt", None),
    "half_high": ("tt", None),
    "trim_low_end": ("tt", "kvco_high"),
    "trim_high_end": ("tt", "kvco_low"),
    "vtc_table": ("tt", None),
    "hot_code_change": ("tt", None),
    "cold_then_hot": ("tt", None),
    "cold_then_hot_budget": ("tt", "drift_budget"),
    "cold_then_hot_uncompensated": ("tt", "drift_uncompensated"),
    "dead_oscillator": ("tt", None),
    "no_band": ("tt", "no_band"),
    "loss_of_lock": ("tt", None),
}

# A case that must fail: it is counted as a miss when it passes, and its failures are not counted.
EXPECTED_TO_FAIL = {"cold_then_hot_uncompensated"}

# The no_band case raises every band's fixed capacitance by this much, which puts the highest
# band at 1.20 V near 2.6 GHz at tt, far below the 2.786 GHz spread bottom.
NO_BAND_EXTRA_F = 0.6e-12

# The trim end cases scale the varactor's span about its middle, which scales Kvco nearly alike:
# 1.8 times takes the half slopes past the 135 MHz/V where code 0 starts, 0.6 times below the
# 77 MHz/V where code 31 ends.
KVCO_SCALE = {"kvco_high": 1.5, "kvco_low": 0.6}

# Per-band drift files for the cold-then-hot cases, merged into a copy of the tt fit
DRIFT_FILES = {"drift_budget": CASE_FILES / "logic_drift_budget.txt",
               "drift_uncompensated": CASE_FILES / "logic_drift_uncompensated.txt"}

REFERENCE_HZ = 100e6
SPREAD_CENTRE_RATIO = 27.0 + (0xFFFFFF - 800 * 1468) / 2 ** 24   # SPREAD_STEP at reset
BANDS = 16

CHECK_LINE = re.compile(r"^CHECK (\S+) (\S+) (pass|FAIL) ?(.*)$")
CASE_LINE = re.compile(r"^CASE (\S+) checks (\d+) failures (\d+)$")


class BenchError(Exception):
    pass


def parse_log(text, name):
    """Checks and failures of one case's log, which must end its checks with one CASE line."""
    passed = failed = 0
    totals = None
    for line in text.splitlines():
        check = CHECK_LINE.match(line)
        if check:
            if check.group(1) != name:
                raise BenchError(f"{name}: check line of another case: {line}")
            if totals is not None:
                raise BenchError(f"{name}: check line after the CASE line: {line}")
            if check.group(3) == "pass":
                passed += 1
            else:
                failed += 1
            continue
        if line.startswith("CHECK"):
            raise BenchError(f"{name}: unreadable check line: {line}")
        if line.startswith("CASE"):
            summary = CASE_LINE.match(line)
            if not summary or summary.group(1) != name or totals is not None:
                raise BenchError(f"{name}: unreadable or repeated CASE line: {line}")
            totals = int(summary.group(2)), int(summary.group(3))
    if totals is None:
        raise BenchError(f"{name}: no CASE line, the run did not finish")
    if totals != (passed + failed, failed):
        raise BenchError(f"{name}: CASE line says {totals[0]} checks and {totals[1]} failures, "
                         f"the log has {passed + failed} and {failed}")
    if totals[0] == 0:
        raise BenchError(f"{name}: no checks")
    return totals


def read_parameters(source):
    """Names and values of a parameter file, in file order."""
    values = {}
    for number, line in enumerate(Path(source).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{source}:{number}: not 'name value': {line!r}") from None
    return values


def write_parameters(target, values, note):
    lines = [f"# {note}"] + [f"{name} {value:.9g}" for name, value in values.items()]
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def band_values(values, prefix, source):
    found = [name for name in values if name.startswith(prefix)]
    if sorted(found) != sorted(f"{prefix}{band}" for band in range(BANDS)):
        raise BenchError(f"{source}: {len(found)} names {prefix}N found, bands 0 to {BANDS - 1} expected")
    return found


def shifted_parameters(source, target, extra_f):
    """Copy of a parameter file with every band's fixed capacitance raised by extra_f."""
    values = read_parameters(source)
    for name in band_values(values, "osc_c_fixed_f_", source):
        values[name] += extra_f
    return write_parameters(target, values, f"{source} with every band's fixed capacitance {extra_f:+.4g} F")


def scaled_kvco_parameters(source, target, factor):
    """Copy with the varactor's span scaled by factor about its middle, so that Kvco scales nearly alike."""
    values = read_parameters(source)
    low, high = values.get("osc_c_var_min_f"), values.get("osc_c_var_max_f")
    if low is None or high is None or not 0 < low < high:
        raise BenchError(f"{source}: needs 0 < osc_c_var_min_f < osc_c_var_max_f")
    middle, span = (low + high) / 2, (high - low) * factor
    if not (0 < factor and span < 2 * middle):
        raise BenchError(f"{source}: a span {factor} times as wide leaves no positive capacitance")
    values["osc_c_var_min_f"], values["osc_c_var_max_f"] = middle - span / 2, middle + span / 2
    return write_parameters(target, values, f"{source} with the varactor's span times {factor:g}")


def drift_parameters(source, target, drift_file):
    """Copy with the per-band drift of drift_file, which holds the sixteen osc_drift_hz_per_c_N lines."""
    values = read_parameters(source)
    drifts = read_parameters(drift_file)
    names = band_values(drifts, "osc_drift_hz_per_c_", drift_file)
    if len(names) != len(drifts):
        raise BenchError(f"{drift_file}: holds names other than osc_drift_hz_per_c_N")
    values.update(drifts)
    return write_parameters(target, values, f"{source} with the per-band drift of {drift_file}")


def oscillator_of(values, source):
    try:
        bands = [oscillator_fit.Band(values[f"osc_c_fixed_f_{band}"], values[f"osc_amplitude_v_{band}"],
                                     values[f"osc_centre_v_{band}"]) for band in range(BANDS)]
        return oscillator_fit.Oscillator(values["osc_inductance_h"], values["osc_c_var_min_f"],
                                         values["osc_c_var_max_f"], bands)
    except KeyError as missing:
        raise BenchError(f"{source}: no {missing.args[0]}") from None


def midway_shift_f(values, source, centre_hz):
    """Shift of every fixed capacitance that puts centre_hz midway between two bands at 0.80 V, the smallest."""
    def middle_hz(shift_f, band):
        moved = dict(values)
        for code in (band, band + 1):
            moved[f"osc_c_fixed_f_{code}"] += shift_f
        oscillator = oscillator_of(moved, source)
        return float(oscillator.frequency_hz(band, 0.80) + oscillator.frequency_hz(band + 1, 0.80)) / 2

    best = None
    for band in range(BANDS - 1):
        low, high = -0.4e-12, 0.4e-12
        if not middle_hz(low, band) > centre_hz > middle_hz(high, band):
            continue
        for _ in range(60):
            shift = (low + high) / 2
            low, high = (shift, high) if middle_hz(shift, band) > centre_hz else (low, shift)
        if best is None or abs(shift) < abs(best):
            best = shift
    if best is None:
        raise BenchError(f"{source}: no pair of bands can be brought midway about {centre_hz / 1e6:.2f} MHz")
    return best


def midway_parameters(source, target):
    """Copy with every fixed capacitance shifted so that the spread's centre falls midway between two bands."""
    values = read_parameters(source)
    band_values(values, "osc_c_fixed_f_", source)
    shift = midway_shift_f(values, source, SPREAD_CENTRE_RATIO * REFERENCE_HZ)
    return shifted_parameters(source, target, shift)


def case_parameters(name, fits, out):
    """Parameter file of a case: the corner's fit, or the copy that its change makes in out."""
    corner, change = CASES[name]
    source = (Path(fits) / f"{corner}.txt").resolve()
    if not source.is_file():
        raise BenchError(f"missing parameter file {source}")
    target = Path(out) / f"{name}.txt"
    if change is None:
        return source
    if change == "no_band":
        return shifted_parameters(source, target, NO_BAND_EXTRA_F)
    if change == "midway":
        return midway_parameters(source, target)
    if change in KVCO_SCALE:
        return scaled_kvco_parameters(source, target, KVCO_SCALE[change])
    if change in DRIFT_FILES:
        return drift_parameters(source, target, DRIFT_FILES[change])
    raise BenchError(f"{name}: unknown change {change}")


def build(out, model_dir, top="logic_tb", error=BenchError):
    # The model, the logic and one testbench of benches/logic, which include model_bus.svh from there
    benches = ROOT / "benches" / "logic"
    sources = [Path(model_dir) / name for name in MODEL_FILES]
    sources += [ROOT / "rtl" / name for name in LOGIC_FILES]
    sources.append(benches / f"{top}.sv")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise error("missing sources: " + " ".join(missing))
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise error("iverilog not found")
    image = Path(out) / f"{top}.vvp"
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(benches), "-s", top,
                             "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    (Path(out) / f"build_{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise error("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_case(image, out, name, parameters):
    vvp = shutil.which("vvp")
    if not vvp:
        raise BenchError("vvp not found")
    result = subprocess.run([vvp, "-n", str(image), f"+params={parameters}", f"+case={name}"],
                            cwd=out, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}:\n{result.stderr[-2000:]}")
    errors = [line for line in result.stderr.splitlines() if re.search(r"error|fatal", line, re.I)]
    if errors:
        raise BenchError(f"{name}: simulator errors:\n" + "\n".join(errors[:10]))
    return parse_log(result.stdout, name)


def run(out, model_dir, names, jobs):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    fits = Path(model_dir) / "fits"
    parameters = {name: case_parameters(name, fits, out) for name in names}
    image = build(out, model_dir)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_case, image, out, name, parameters[name]) for name in names}
        return {name: future.result() for name, future in futures.items()}


def misses(results):
    """Failed checks of the cases, and the missed cases: a failed check, or a case expected to fail that passed."""
    failures, missed = 0, []
    for name, (_, failed) in results.items():
        if name in EXPECTED_TO_FAIL:
            if not failed:
                failures += 1
                missed.append(name)
        elif failed:
            failures += failed
            missed.append(name)
    return failures, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic-bench")))
    parser.add_argument("--model-dir", default=str(ROOT / "model"))
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case run has a failed check")
    args = parser.parse_args(argv)
    names = args.case or list(CASES)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results = run(args.out, args.model_dir, names, args.jobs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    for name, (checks, failed) in results.items():
        note = ", expected to fail" if name in EXPECTED_TO_FAIL else ""
        print(f"logic_bench: {name}: {checks} checks, {failed} failed{note}", file=sys.stderr)
    print(f"logic_bench: {cpu_s:.1f} s of CPU in the simulator and compiler", file=sys.stderr)
    failures, missed = misses(results)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    for name in missed:
        print(f"miss_{name} = 1")
    return 1 if args.strict and missed else 0


if __name__ == "__main__":
    sys.exit(main())
