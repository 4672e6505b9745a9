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

ROOT = Path(__file__).resolve().parents[1]

MODEL_FILES = ["sigtide_model.sv", "sigtide_model_oscillator.sv", "sigtide_model_mmd.sv",
               "sigtide_model_pfd_cp.sv", "sigtide_model_filter.sv", "sigtide_model_supply.sv"]
LOGIC_FILES = ["sigtide_adder.sv", "sigtide_mash.sv", "sigtide_spread_centre.sv", "sigtide_profile.sv", "sigtide_divctl.sv",
               "sigtide_sync.sv", "sigtide_lock_detect.sv", "sigtide_registers.sv", "sigtide_sequencer.sv",
               "sigtide_logic.sv"]

# CASES
# Each runs on its own, from reset, with the fitted parameter file of one corner.
CASES = {
    "registers": "tt",
    "lock_tt": "tt",
    "lock_ss_hot": "ss_hot",
    "lock_ff_cold": "ff_cold",
    "spread_tt": "tt",
    "midway_tt": "tt",
    "midway_ss_hot": "ss_hot",
    "midway_ff_cold": "ff_cold",
    "cold_then_hot": "tt",
    "dead_oscillator": "tt",
    "no_band": "tt",
    "loss_of_lock": "tt",
}

# The no_band case raises every band's fixed capacitance by this much, which puts the highest
# band at 1.20 V near 2.6 GHz at tt, far below the 2.786 GHz spread bottom.
NO_BAND_EXTRA_F = 0.6e-12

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


def shifted_parameters(source, target, extra_f):
    """Copy of a parameter file with every band's fixed capacitance raised by extra_f."""
    lines = []
    shifted = 0
    for line in Path(source).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0].startswith("osc_c_fixed_f_"):
            line = f"{fields[0]} {float(fields[1]) + extra_f:.9g}"
            shifted += 1
        lines.append(line)
    if shifted != 16:
        raise BenchError(f"{source}: {shifted} band capacitances found, 16 expected")
    Path(target).write_text("\n".join(lines) + "\n")
    return target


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
    parameters = {}
    for name in names:
        parameters[name] = (fits / f"{CASES[name]}.txt").resolve()
        if not parameters[name].is_file():
            raise BenchError(f"missing parameter file {parameters[name]}")
    if "no_band" in parameters:
        parameters["no_band"] = shifted_parameters(parameters["no_band"], out / "no_band.txt",
                                                   NO_BAND_EXTRA_F)
    image = build(out, model_dir)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_case, image, out, name, parameters[name]) for name in names}
        return {name: future.result() for name, future in futures.items()}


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

    for name, (checks, failures) in results.items():
        print(f"logic_bench: {name}: {checks} checks, {failures} failed", file=sys.stderr)
    print(f"logic_bench: {cpu_s:.1f} s of CPU in the simulator and compiler", file=sys.stderr)
    print(f"failures = {sum(failures for _, failures in results.values())}")
    print(f"cases = {len(results)}")
    for name, (_, failures) in results.items():
        if failures:
            print(f"miss_{name} = 1")
    missed = any(failures for _, failures in results.values())
    return 1 if args.strict and missed else 0


if __name__ == "__main__":
    sys.exit(main())
