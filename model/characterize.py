#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]

# FREQUENCY PLAN
REFERENCE_HZ = 100e6
RATIO = 27.93
TARGET_HZ = RATIO * REFERENCE_HZ

# LOOP RUN
LOOP_START_S = 60e-9         # phase detector enabled, modulator running
START_DIVIDER_LAG_S = 1e-9   # divider edge behind the reference at the start
OPEN_STOP_S = LOOP_START_S + 2 / REFERENCE_HZ
LOOP_STOP_S = 2.5e-6
SETTLED_S = 1e-6             # frequency and power window at the end of the run
DRIFT_WINDOW_S = 0.5e-6
PHASE_CYCLES = 32

# WAVE FILES
# The decks write these vectors with wrdata, in this order, after time.
OPEN_WAVES = "open.txt"
OPEN_VECTORS = {"div": "v(div_clk)"}
LOOP_WAVES = "loop.txt"
LOOP_VECTORS = {
    "out_p": "v(clk_out_p)",
    "out_n": "v(clk_out_n)",
    "vctrl": "v(xpll.vctrl)",
    "ref": "v(ref_clk)",
    "div": "v(div_clk)",
    "avdd": "v(avdd_source)",
    "avdd_current": "i(vavdd)",
}
SUPPLIES = (("avdd", "avdd_current"),)  # voltage and current of each supply source

# EDGE DETECTION
OUTPUT_MIN_SWING_V = 0.1
LOGIC_MIN_SWING_V = 0.5

PARENTS = ("sigtide_vco", "sigtide_mmd", "sigtide_pll")
LOG_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open|cannot open|"
    r"^too (few|many) parameters for subcircuit|no such vector", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    folder: Path
    header: Path
    netlist: Path


# DECKS

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "cosim" / "sigtide_loop_cosim.vvp"
PARENT_FILES = [ROOT / "circuits" / f"{parent}.spice" for parent in PARENTS]
FILTER_NODE = "xpll.xlf.c1_top"  # top plate of C1
TRIM_CODE = 6                # 1.0x pump current
MAX_STEP_S = 7e-12           # 50 steps an oscillator cycle


@dataclass
class Preset:
    band: int
    vctrl_v: float


def pll_deck(setup, *, band, vctrl_v, stop_s, wave_file, vectors, cal_select=None, start_s=None,
             reference_phase_s=0.0):
    # Logic outputs are static levels through 1 kohm, except p[3:0], which come from the RTL in d_cosim,
    # and pfd_en, which rises at start_s.
    vdd = f"{{vdd}}"
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits |= {f"t{index}": (TRIM_CODE >> index) & 1 for index in range(4)}
    cal = cal_select is not None
    bits |= {"cal_en": int(cal), "cal_sel0": (cal_select or 0) & 1, "cal_sel1": ((cal_select or 0) >> 1) & 1,
             "cp_en": 1, "ldo_en": 1}
    levels = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())
    if start_s is None or cal:
        enable = "vpfd_en pfd_en_source 0 0"
    else:
        enable = f"vpfd_en pfd_en_source 0 pwl(0 0 {start_s:.6g} 0 {start_s + 100e-12:.6g} {vdd})"
    delay = reference_phase_s - 50e-12
    while delay < 0:
        delay += 1 / REFERENCE_HZ
    standard = "" if setup.header.read_text().find("sky130_fd_sc_hd.spice") >= 0 else f".include {STANDARD_CELLS}"
    parents = "\n".join(f".include {path}" for path in PARENT_FILES)
    saved = " ".join(vectors.values())
    return f"""Sigtide loop at {setup.corner}
.include {setup.header}
{standard}
.include {setup.netlist}
{parents}

* SUPPLIES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 50m

* REFERENCE
vref_source ref_source 0 pulse(0 {vdd} {delay:.6g} 100p 100p 4.9n 10n)
rref ref_source ref_clk 50

* STATIC LOGIC LEVELS
vlogic_hi logic_hi 0 {vdd}
vlogic_lo logic_lo 0 0
{levels}
{enable}
rpfd_en pfd_en_source pfd_en 1k

* DEVICE UNDER TEST
xpll avdd 0 ref_clk clk_out_p clk_out_n div_clk b0 b1 b2 b3 p0 p1 p2 p3 t0 t1 t2 t3
+ cal_en cal_sel0 cal_sel1 pfd_en cp_en ldo_en sigtide_pll
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f

* DIVIDER CONTROL
* The RTL runs in Icarus on the divided clock, loaded as by one buffer input of the logic, and its
* p[3:0] reach the divider through 1 kohm with 100 ps edges, as the logic's output cells would drive them.
cclock div_clk 0 2.5f
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rreset reset_source rst_n 1k
aadc [div_clk rst_n] [d_clk d_rst_n] adc_logic
.model adc_logic adc_bridge in_low=0.7 in_high=0.7 rise_delay=1p fall_delay=1p
adivctl [d_rst_n d_clk] [d_p3 d_p2 d_p1 d_p0] divctl
.model divctl d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=400p
adac [d_p3 d_p2 d_p1 d_p0] [pl3 pl2 pl1 pl0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
rp0 pl0 p0 1k
rp1 pl1 p1 1k
rp2 pl2 p2 1k
rp3 pl3 p3 1k

* PRESET
* The tank starts 10 mV apart, a few mA in the coil, so the oscillator needs no noise to start.
.ic v(xpll.vctrl)={vctrl_v:.5f} v({FILTER_NODE})={vctrl_v:.5f} v(xpll.tank_p)=0.715 v(xpll.tank_n)=0.705

.option method=trap abstol=1e-9 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {MAX_STEP_S:.3g} {stop_s:.6g} 0 {MAX_STEP_S:.3g}
* The co-simulation repeats time points, so the waves are written on the uniform step grid.
linearize {saved}
wrdata {wave_file} {saved}
.endc
.end
"""


# SETUP

def setup_from_environment(environment):
    corner = environment.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_DIR" in environment:
        folder = Path(environment["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "dev" / "loop" / corner
        folder.mkdir(parents=True, exist_ok=True)
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")

    header = Path(environment.get("SIGNOFF_HEADER", ROOT / "build" / "corners" / f"{corner}.spice"))
    if not header.is_file():
        raise BenchError(f"model header {header} does not exist")

    if "SIGNOFF_NETLIST" in environment:
        netlist = Path(environment["SIGNOFF_NETLIST"])
    else:
        netlist = folder / "cells.spice"
        netlist.write_text(leaf_netlist(ROOT / "circuits"))
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    return Setup(corner, folder.resolve(), header.resolve(), netlist.resolve())


def leaf_netlist(circuits):
    leaves = [path for path in sorted(circuits.glob("sigtide_*.spice")) if path.stem not in PARENTS]
    if not leaves:
        raise BenchError(f"no leaf cells in {circuits}")
    return "".join(path.read_text().rstrip("\n") + "\n\n" for path in leaves)


# SIMULATION

def simulate(setup, name, deck, wave_file, vectors):
    deck_path = setup.folder / f"{name}.sp"
    log_path = setup.folder / f"{name}.log"
    wave_path = setup.folder / wave_file
    wave_path.unlink(missing_ok=True)
    deck_path.write_text(deck)

    environment = {"SPICE_USERINIT_DIR": str(ROOT)} | os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with log_path.open("w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=setup.folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_path}, see {log_path}")
    if found := LOG_ERROR.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reported {line!r}, see {log_path}")
    return measure.read_waves(wave_path, list(vectors.values()))


def rename(waves, vectors):
    return {"time": waves["time"]} | {role: waves[name] for role, name in vectors.items()}


# MEASUREMENT

def logic_edges(t, v):
    threshold, hysteresis = measure.logic_threshold(v, LOGIC_MIN_SWING_V)
    return measure.edge_times(t, v, threshold, rising=True, hysteresis=hysteresis)


def output_edges(t, out_p, out_n):
    output = out_p - out_n
    _, hysteresis = measure.logic_threshold(output, OUTPUT_MIN_SWING_V)
    return measure.edge_times(t, output, 0.0, rising=True, hysteresis=hysteresis)


def reference_phase(open_waves):
    div_edges = logic_edges(open_waves["time"], open_waves["div"])
    return measure.reference_phase_s(div_edges, LOOP_START_S, 1 / REFERENCE_HZ, START_DIVIDER_LAG_S)


def loop_figures(waves, stop_s):
    t = waves["time"]
    if abs(t[-1] - stop_s) > 1e-3 * stop_s:
        raise BenchError(f"the run ended at {t[-1]:.4g} s, not {stop_s:.4g} s")
    t_end = t[-1]
    t_settled = t_end - SETTLED_S

    # Last microsecond only, so start-up levels set no threshold
    keep = t >= t_settled - 2 / REFERENCE_HZ
    late = {role: wave[keep] for role, wave in waves.items()}
    out_edges = output_edges(late["time"], late["out_p"], late["out_n"])
    ref_edges = logic_edges(late["time"], late["ref"])
    div_edges = logic_edges(late["time"], late["div"])

    power = measure.power_mw(t, [waves[current] for _, current in SUPPLIES],
                             [waves[voltage] for voltage, _ in SUPPLIES], t_settled, t_end)
    return {
        "freq_error_ppm": abs(measure.freq_error_ppm(out_edges, t_settled, t_end, TARGET_HZ)),
        "phase_error_ps": abs(measure.phase_error_ps(ref_edges, div_edges, PHASE_CYCLES, t_end=t_end)),
        "vctrl_drift_mv": measure.vctrl_drift_mv(t, waves["vctrl"], t_end, DRIFT_WINDOW_S),
        "power_mw": power,
    }


# PRESET
# The preset band and vctrl come from the oscillator measured through the pump's calibration path, which
# forces vctrl to the LDO taps, exactly as the sequencer does before it closes the loop.

PRESET_BANDS = {"tt": 7, "ss_hot": 10, "ff_cold": 4}
BAND_STEP_HZ = 30e6           # frequency change for one band code up
CAL_TAPS = {0: 0.55, 1: 0.80, 2: 1.05}
CAL_STOP_S = 20e-9
CAL_WINDOW_S = 10e-9
CAL_WAVES = "tune.txt"
CAL_VECTORS = {"out_p": "v(clk_out_p)", "out_n": "v(clk_out_n)", "vctrl": "v(xpll.vctrl)"}
VCTRL_RANGE_V = (0.45, 1.15)


def output_frequency(waves, t_start, t_stop):
    keep = waves["time"] >= t_start
    edges = output_edges(waves["time"][keep], waves["out_p"][keep], waves["out_n"][keep])
    return TARGET_HZ * (1 + 1e-6 * measure.freq_error_ppm(edges, t_start, t_stop, TARGET_HZ))


def tuning_points(setup, band):
    points = []
    for tap, nominal in CAL_TAPS.items():
        deck = pll_deck(setup, band=band, vctrl_v=nominal, stop_s=CAL_STOP_S, wave_file=CAL_WAVES,
                        vectors=CAL_VECTORS, cal_select=tap)
        waves = rename(simulate(setup, f"tune_band{band}_tap{tap}", deck, CAL_WAVES, CAL_VECTORS), CAL_VECTORS)
        t_stop = waves["time"][-1]
        t_start = t_stop - CAL_WINDOW_S
        vctrl = measure.window_mean(waves["time"], waves["vctrl"], t_start, t_stop)
        points.append((vctrl, output_frequency(waves, t_start, t_stop)))
    return points


def preset_vctrl(points):
    volts, hertz = (np.array(values) for values in zip(*sorted(points)))
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"oscillator frequency does not rise with vctrl: {points}")
    fit = np.polyfit(volts, hertz - TARGET_HZ, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if VCTRL_RANGE_V[0] <= root <= VCTRL_RANGE_V[1]]
    return min(inside, key=lambda root: abs(root - 0.8)) if inside else None


def preset(setup):
    band = PRESET_BANDS.get(setup.corner, 8)
    tried = []
    for _ in range(3):
        points = tuning_points(setup, band)
        tried.append(band)
        vctrl = preset_vctrl(points)
        if vctrl is not None:
            kvco = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
            return Preset(band, vctrl), kvco
        centre = points[1][1]
        move = round((TARGET_HZ - centre) / BAND_STEP_HZ)
        band = min(15, max(0, band + (move or (1 if TARGET_HZ < centre else -1) * (1 if BAND_STEP_HZ < 0 else -1))))
        if band in tried:
            break
    raise BenchError(f"no band reaches {TARGET_HZ / 1e9:.4f} GHz inside vctrl {VCTRL_RANGE_V} (bands tried {tried})")


# LOOP RUN

def run_loop(setup, plot=None):
    # d_cosim runs on with dead outputs when its vvp file is missing, so look first.
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing: run make cosim")
    chosen, kvco = preset(setup)

    deck = pll_deck(setup, band=chosen.band, vctrl_v=chosen.vctrl_v, stop_s=OPEN_STOP_S, wave_file=OPEN_WAVES,
                    vectors=OPEN_VECTORS)
    open_waves = simulate(setup, "open", deck, OPEN_WAVES, OPEN_VECTORS)
    phase = reference_phase(rename(open_waves, OPEN_VECTORS))

    deck = pll_deck(setup, band=chosen.band, vctrl_v=chosen.vctrl_v, stop_s=LOOP_STOP_S, wave_file=LOOP_WAVES,
                    vectors=LOOP_VECTORS, start_s=LOOP_START_S, reference_phase_s=phase)
    waves = rename(simulate(setup, "loop", deck, LOOP_WAVES, LOOP_VECTORS), LOOP_VECTORS)
    figures = loop_figures(waves, LOOP_STOP_S)
    if plot:
        plot_lock(waves, plot, setup.corner)
    return figures | {"preset_band": chosen.band, "preset_vctrl_v": chosen.vctrl_v, "kvco_mhz_per_v": kvco / 1e6}


def plot_lock(waves, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = waves["time"]
    ref_edges = logic_edges(t, waves["ref"])
    div_edges = logic_edges(t, waves["div"])
    offsets = [(div_edges[np.argmin(abs(div_edges - edge))] - edge) for edge in ref_edges[ref_edges > LOOP_START_S]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    step = max(1, len(t) // 20000)
    top.plot(t[::step] * 1e6, waves["vctrl"][::step], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Closed transistor loop at {corner}, ratio {RATIO}")
    bottom.plot(ref_edges[ref_edges > LOOP_START_S] * 1e6, np.array(offsets) * 1e12, ".", markersize=2)
    bottom.set_ylabel("divider lag (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# REPORT

def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def figure_lines(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} has no finite value")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Closed transistor loop at one corner.")
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    if options.corner:
        environment.setdefault("SIGNOFF_CORNER", options.corner)
    if options.bench == "model":
        import model_bench
        return model_bench.main(environment)
    try:
        setup = setup_from_environment(environment)
        figures = run_loop(setup, options.plot)
        lines = figure_lines({name: float(value) for name, value in figures.items()} | {"cpu_minutes": cpu_minutes()})
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"characterize {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
