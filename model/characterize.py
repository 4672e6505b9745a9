#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import loop
import measure
import step

ROOT = Path(__file__).resolve().parents[1]

# FREQUENCY PLAN
REFERENCE_HZ = 100e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
RATIO = 27.93
TARGET_HZ = RATIO * REFERENCE_HZ

# START OF BOTH LOOP RUNS
# The phase detector is enabled at the start time, and the first reference edge is placed this long
# after the next divided edge, so the loop starts with the divider ahead.
START_LEAD_S = 0.3e-9

# SETTLING RUN
SETTLE_START_S = 120e-9     # the modulator has left its start-up sequence
SETTLE_STOP_S = 2.0e-6
SETTLE_MAX_STEP_S = 50e-12   # d_osc integrates f(vctrl) over each step, 0.2 ppm at this step
SETTLED_S = 1e-6             # frequency and preset windows at the end of the run
DRIFT_WINDOW_S = 0.5e-6
PHASE_CYCLES = 32

# TRANSISTOR RUN IN LOCK
LOCK_START_S = 120e-9        # the modulator has left its start-up sequence
LOCK_CYCLES = 10
LOCK_STOP_S = LOCK_START_S + (LOCK_CYCLES + 1.5) * REFERENCE_PERIOD_S
MODULUS_RANGE = (24, 31)     # divider ratios the modulator can ask for
JUDGED_LAG_S = 100e-12       # smallest lag whose correction is judged

# CALIBRATION
CAL_TAPS = {0: 0.55, 1: 0.80, 2: 1.05}
SEARCH_TAP = 1
BANDS = 16
# The band search only compares bands 30 MHz apart, so it reads early. The three points of the chosen
# band are read after the varactor gate bias settles, about three of its 9 to 13 ns time constants.
SEARCH_READ_S = (20e-9, 25e-9)
TAP_READ_S = (40e-9, 50e-9)
VCTRL_RANGE_V = (0.45, 1.15)

# WAVE FILES
# The decks write these vectors with wrdata, in this order, after time.
CAL_WAVES = "tune.txt"
CAL_VECTORS = {"out_p": "v(clk_out_p)", "out_n": "v(clk_out_n)", "vctrl": "v(xpll.vctrl)", "vreg": "v(xpll.vreg)"}
LOCK_WAVES = "lock.txt"
LOCK_VECTORS = {
    "out_p": "v(clk_out_p)",
    "out_n": "v(clk_out_n)",
    "vctrl": "v(xpll.vctrl)",
    "c1": "v(xpll.xlf.c1_top)",
    "ref": "v(ref_clk)",
    "div": "v(div_clk)",
    "avdd": "v(avdd_source)",
    "avdd_current": "i(vavdd)",
}
SETTLE_WAVES = "settle.txt"
SETTLE_VECTORS = {"vctrl": "v(vctrl)", "ref": "v(ref_clk)", "div": "v(div_clk)"}
SUPPLIES = (("avdd", "avdd_current"),)  # voltage and current of each supply source
RUN_CPU = "run_cpu.txt"     # CPU seconds of each ngspice run of the folder

# EDGE DETECTION
OUTPUT_MIN_SWING_V = 0.1
LOGIC_MIN_SWING_V = 0.5

PARENTS = ("sigtide_vco", "sigtide_mmd", "sigtide_pll")
FITS = ROOT / "model" / "fits"
LOG_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open|cannot open|"
    r"^too (few|many) parameters for subcircuit|no such vector|failed!", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float


@dataclass
class Preset:
    band: int
    vctrl_v: float


# DECKS

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "cosim" / "sigtide_loop_cosim.vvp"
PARENT_FILES = [ROOT / "circuits" / f"{parent}.spice" for parent in PARENTS]
FILTER_NODE = "xpll.xlf.c1_top"  # top plate of C1
TRIM_CODE = loop.TRIM_RESET  # nominal pump current
VTC_TRIM_FILE = ROOT / "model" / "fits" / "vtc_trim.txt"  # vtc slope code of each band
VTC_TRIM_CODES = 4
MAX_STEP_S = 7e-12           # 50 steps an oscillator cycle


def includes(setup, parents=True):
    standard = "" if setup.header.read_text().find("sky130_fd_sc_hd.spice") >= 0 else f".include {STANDARD_CELLS}"
    lines = [f".include {setup.header}", standard, f".include {setup.netlist}"]
    if parents:
        lines += [f".include {path}" for path in PARENT_FILES]
    return "\n".join(line for line in lines if line)


def read_trims(path=VTC_TRIM_FILE):
    """vtc slope code of every band, from lines of 'band code'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    trims = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise BenchError(f"{path} line {number} is not 'band code': {line!r}")
        band, code = int(fields[0]), int(fields[1])
        if band >= BANDS or code >= VTC_TRIM_CODES or band in trims:
            raise BenchError(f"{path} line {number}: band {band} or code {code} is out of range or repeated")
        trims[band] = code
    if sorted(trims) != list(range(BANDS)):
        raise BenchError(f"{path} gives codes for bands {sorted(trims)}, not 0 to {BANDS - 1}")
    return trims


def static_levels(band, cal_select):
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits |= {f"t{index}": (TRIM_CODE >> index) & 1 for index in range(loop.TRIM_BITS)}
    slope = read_trims()[band]
    bits |= {f"vtc_trim{index}": (slope >> index) & 1 for index in range(2)}
    cal = cal_select is not None
    bits |= {"cal_en": int(cal), "cal_sel0": (cal_select or 0) & 1, "cal_sel1": ((cal_select or 0) >> 1) & 1,
             "cp_en": 1, "ldo_en": 1}
    return "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())


def enable_source(start_s):
    if start_s is None:
        return "vpfd_en pfd_en_source 0 0"
    return f"vpfd_en pfd_en_source 0 pwl(0 0 {start_s:.6g} 0 {start_s + 100e-12:.6g} {{vdd}})"


def start_control(vdd, threshold_v, max_step_s, stop_s, start_s, saved, wave_file):
    # The reference stays low until the first divided edge after the phase detector is enabled, and
    # its first edge is then placed START_LEAD_S after that divided edge.
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
stop when time > {start_s + 0.2e-9:.6g}
tran {max_step_s:.3g} {stop_s:.6g} 0 {max_step_s:.3g}
delete all
stop when v(div_clk) < {threshold_v:.4g}
resume
delete all
stop when v(div_clk) > {threshold_v:.4g}
resume
meas tran divided_edge when v(div_clk)={threshold_v:.4g} rise=LAST
let reference_delay = divided_edge + {START_LEAD_S - 50e-12:.6g}
alter @vref_source[pulse] = [ 0 {vdd:.4g} $&reference_delay 100p 100p 4.9n 10n ]
delete all
resume
* The co-simulation repeats time points, so the waves are written on the uniform step grid.
linearize {saved}
wrdata {wave_file} {saved}
.endc"""


def pll_deck(setup, *, band, stop_s, wave_file, vectors, vctrl_v=None, cal_select=None, start_s=None, vreg_v=None):
    # Logic outputs are static levels through 1 kohm, except pfd_en, which rises at start_s, and p[3:0],
    # which come from the RTL in d_cosim.
    saved = " ".join(vectors.values())
    if start_s is None:
        control = f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {MAX_STEP_S:.3g} {stop_s:.6g} 0 {MAX_STEP_S:.3g}
linearize {saved}
wrdata {wave_file} {saved}
.endc"""
        reference = f"vref_source ref_source 0 pulse(0 {{vdd}} 0 100p 100p 4.9n 10n)"
    else:
        control = start_control(setup.vdd, vreg_v / 2, MAX_STEP_S, stop_s, start_s, saved, wave_file)
        reference = f"vref_source ref_source 0 pulse(0 {{vdd}} {stop_s:.6g} 100p 100p 4.9n 10n)"

    # In calibration divider control is held in reset, which is ratio 28 with the modulator off. p[3:0]
    # then sit at mid-supply during the operating point, without which it failed in band 4 at ff_cold.
    reset = "0" if cal_select is not None else f"pwl(0 0 5n 0 5.1n {{vdd}})"
    divider = f"""* The RTL runs in Icarus on the divided clock, loaded as by one buffer input of the logic, and its
* p[3:0] reach the divider through 1 kohm with 100 ps edges, as the logic's output cells would drive them.
cclock div_clk 0 2.5f
vreset reset_source 0 {reset}
rreset reset_source rst_n 1k
aadc [div_clk rst_n] [d_clk d_rst_n] adc_logic
.model adc_logic adc_bridge in_low=0.7 in_high=0.7 rise_delay=1p fall_delay=1p
adivctl [d_rst_n d_clk] [d_p3 d_p2 d_p1 d_p0] divctl
.model divctl d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=400p
adac [d_p3 d_p2 d_p1 d_p0] [pl3 pl2 pl1 pl0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={setup.vdd:.4g} out_undef={setup.vdd / 2:.4g} t_rise=100p t_fall=100p
rp0 pl0 p0 1k
rp1 pl1 p1 1k
rp2 pl2 p2 1k
rp3 pl3 p3 1k"""

    # In calibration the filter starts at the tap's nominal voltage.
    if vctrl_v is None:
        vctrl_v = CAL_TAPS[cal_select]
    preset = f"v(xpll.vctrl)={vctrl_v:.5f} v({FILTER_NODE})={vctrl_v:.5f} "
    return f"""Sigtide loop at {setup.corner}
{includes(setup)}

* SUPPLIES
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m

* REFERENCE
{reference}
rref ref_source ref_clk 50

* STATIC LOGIC LEVELS
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{static_levels(band, cal_select)}
{enable_source(start_s)}
rpfd_en pfd_en_source pfd_en 1k

* DEVICE UNDER TEST
xpll avdd 0 ref_clk clk_out_p clk_out_n div_clk b0 b1 b2 b3 p0 p1 p2 p3 t0 t1 t2 t3 t4
+ vtc_trim0 vtc_trim1 cal_en cal_sel0 cal_sel1 pfd_en cp_en ldo_en sigtide_pll
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f

* DIVIDER CONTROL
{divider}

* PRESET
* The tank starts 10 mV apart, a few mA in the coil, so the oscillator needs no noise to start.
.ic {preset}v(xpll.tank_p)=0.715 v(xpll.tank_n)=0.705

.option method=trap abstol=1e-9 klu
{control}
.end
"""


def tuning_expression(points, node):
    # Piecewise-linear f(vctrl) through the calibration points, extended linearly past both ends
    (v1, f1), (v2, f2), (v3, f3) = sorted(points)
    low = f"{f1:.9g} + (v({node}) - {v1:.6g})*{(f2 - f1) / (v2 - v1):.9g}"
    high = f"{f2:.9g} + (v({node}) - {v2:.6g})*{(f3 - f2) / (v3 - v2):.9g}"
    return f"(v({node}) < {v2:.6g} ? {low} : {high})"


def settling_deck(setup, *, points, vctrl_v, vreg_v, stop_s, wave_file, vectors, start_s):
    # Bias, regulator, detector, pump and filter are the transistor blocks with the wire loads of
    # sigtide_pll. The oscillator and MMD are one d_osc running at f(vctrl)/(16 + p), with f(vctrl)
    # the curve measured through the calibration path.
    saved = " ".join(vectors.values())
    threshold = setup.vdd / 2
    modulus = " + ".join(f"{1 << index}*(v(pl{index}) > {threshold:.4g} ? 1 : 0)" for index in range(4))
    return f"""Sigtide settling run at {setup.corner}
{includes(setup, parents=False)}

* SUPPLIES
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m

* REFERENCE
vref_source ref_source 0 pulse(0 {{vdd}} {stop_s:.6g} 100p 100p 4.9n 10n)
rref ref_source ref_clk 50

* STATIC LOGIC LEVELS
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{static_levels(0, None)}
{enable_source(start_s)}
rpfd_en pfd_en_source pfd_en 1k

* TRANSISTOR BLOCKS
xbias avdd 0 ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xpfd vreg 0 pfd_en ref_clk div_clk up upb dn dnb sigtide_pfd
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl 0 sigtide_loop_filter

* LOADS OF THE BEHAVIOURAL BLOCKS
* Input devices of the oscillator and CML tail mirrors, and about 3 mA of oscillator core on vreg
xib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rvreg_load vreg 0 470
cvtc_load vtc 0 300f

* WIRE LOADS
cw_vctrl vctrl 0 30f
cw_vbias vbias 0 20f
cw_div_clk div_clk 0 15f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vref vref 0 20f
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f

* OSCILLATOR AND DIVIDER
* The d_cosim cannot step back when ngspice rejects a time step, so the 2.8 GHz clock never enters it.
* p changes 400 ps after each divided edge, so the first 400 ps of a cycle run at the previous
* ratio. That error is a first difference of 1/(16 + p), and it cancels in the mean phase.
bdivided divided_hz 0 v = {tuning_expression(points, "vctrl")}/(16 + {modulus})/100meg
avco divided_hz div divider_osc
.model divider_osc d_osc cntl_array=[0 2] freq_array=[0 200e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
adiv [div] [div_level] div_bridge
.model div_bridge dac_bridge out_low=0 out_high={vreg_v:.4g} out_undef={vreg_v / 2:.4g} t_rise=50p t_fall=50p
rdiv div_level div_clk 1k

* DIVIDER CONTROL
cclock div_clk 0 2.5f
vreset reset_source 0 pwl(0 0 5n 0 5.1n {{vdd}})
rreset reset_source rst_n 1k
aadc [div_clk rst_n] [d_clk d_rst_n] adc_logic
.model adc_logic adc_bridge in_low={vreg_v / 2:.4g} in_high={vreg_v / 2:.4g} rise_delay=1p fall_delay=1p
adivctl [d_rst_n d_clk] [d_p3 d_p2 d_p1 d_p0] divctl
.model divctl d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=400p
adac [d_p3 d_p2 d_p1 d_p0] [pl3 pl2 pl1 pl0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={setup.vdd:.4g} out_undef={setup.vdd / 2:.4g} t_rise=100p t_fall=100p

* PRESET
.ic v(vctrl)={vctrl_v:.5f} v(xlf.c1_top)={vctrl_v:.5f}

.option method=trap abstol=1e-9 klu
{start_control(setup.vdd, vreg_v / 2, SETTLE_MAX_STEP_S, stop_s, start_s, saved, wave_file)}
.end
"""


# PARALLEL FINGERS
# Magic extracts every finger of a drawn transistor as a device of its own, and the varactor pairs
# alone give 180 of them. Fingers with the same terminals, model and size become one instance with
# m equal to their count and the mean of their junction areas and perimeters, which is the same
# circuit, since the kit's device and its body network scale with m. Anything else is left as read.

FINGER_AREAS = ("ad", "as", "pd", "ps")


def merge_parallel_fingers(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Fingers gather at their first finger's line, within one subcircuit
    out, groups = [], {}
    for line in lines:
        if line.lstrip().lower().startswith((".subckt", ".ends")):
            groups = {}
        finger = finger_key(line)
        if finger is None:
            out.append(line)
        elif finger[0] in groups:
            groups[finger[0]][2].append(finger[1])
        else:
            groups[finger[0]] = [line, finger[0], [finger[1]]]
            out.append(groups[finger[0]])
    return "\n".join(item if isinstance(item, str) else merged_line(*item) for item in out) + "\n"


def merged_line(first, key, areas):
    if len(areas) == 1:
        return first
    terminals, sizes = key
    count = len(areas)
    means = " ".join(f"{area}={sum(values) / count:.12g}" for area, values in zip(FINGER_AREAS, zip(*areas)))
    size_text = " ".join(f"{parameter}={value}" for parameter, value in sizes)
    return f"{first.split()[0]} {' '.join(terminals)} {size_text} {means} m={count}"


def finger_key(line):
    # Terminals and sizes that a parallel finger must share, and its junction areas, or None for a
    # line that is no kit transistor the merge can read
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][:1] not in "xX" or not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", tokens[5]):
        return None
    parameters = {}
    for token in tokens[6:]:
        name, equals, value = token.partition("=")
        if not equals or not value:
            return None
        parameters[name.lower()] = value
    if "m" in parameters or "mult" in parameters or any(name not in parameters for name in FINGER_AREAS):
        return None
    try:
        areas = tuple(float(parameters[name]) for name in FINGER_AREAS)
    except ValueError:
        return None
    sizes = tuple(sorted((name, value) for name, value in parameters.items() if name not in FINGER_AREAS))
    return (tuple(tokens[1:6]), sizes), areas


# SETUP

def setup_from_environment(environment, bench="loop"):
    corner = environment.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_DIR" in environment:
        folder = Path(environment["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "dev" / bench / corner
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
    merged = folder / "cells_merged.spice"
    merged.write_text(merge_parallel_fingers(netlist.read_text()))
    netlist = merged
    return Setup(corner, folder.resolve(), header.resolve(), netlist.resolve(), corner_vdd(environment, header))


def corner_vdd(environment, header):
    if "SIGNOFF_VDD" in environment:
        text = environment["SIGNOFF_VDD"]
    else:
        found = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.I | re.M)
        if not found:
            raise BenchError(f"{header} sets no vdd")
        text = found.group(1)
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"corner supply {text!r} is not a number") from None
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"corner supply {vdd} V is out of range")
    return vdd


def leaf_netlist(circuits, config=ROOT / "signoff" / "sigtide.toml"):
    # Same cells in the same order as the loop bench of the sign-off configuration, so a run outside
    # signoff simulates the same netlist.
    benches = tomllib.loads(config.read_text()).get("bench", [])
    cells = next((bench.get("cell", []) for bench in benches if bench.get("name") == "loop"), [])
    if not cells:
        raise BenchError(f"{config} lists no cells for the loop bench")
    paths = [circuits / f"{cell}.spice" for cell in cells]
    if missing := [str(path) for path in paths if not path.is_file()]:
        raise BenchError(f"missing cells: {', '.join(missing)}")
    return "\n".join(["* The cells of bench loop", *(path.read_text() for path in paths)])


# SIMULATION

def run_ngspice(folder, name, deck, outputs=(), timeout_s=None, error=BenchError):
    # One batch run in folder with the project's .spiceinit and one thread; returns the log's text.
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path.write_text(deck)

    environment = {"SPICE_USERINIT_DIR": str(ROOT)} | os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    before = children_cpu_s()
    try:
        with log_path.open("w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, timeout=timeout_s,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise error(f"{deck_path} ran over {timeout_s} s, see {log_path}") from None
    # Each run's CPU goes on a line of the folder's run_cpu.txt, to show where a bench's minutes go.
    with (folder / RUN_CPU).open("a") as record:
        record.write(f"{name} {children_cpu_s() - before:.1f}\n")
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode} on {deck_path}, see {log_path}")
    if found := LOG_ERROR.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise error(f"ngspice reported {line!r}, see {log_path}")
    return text


def read_table(path, scale, names, error=BenchError):
    # wrdata with a single scale column: the scale's name, then one column a vector, every value
    # finite and the scale rising
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = path.read_text().splitlines()
    expected = [scale, *(name.lower() for name in names)]
    if not lines or lines[0].lower().split() != expected:
        raise error(f"{path}: header {lines[0].strip() if lines else ''!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(expected) or not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: expected {len(expected)} finite values, read {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: {scale} does not rise")
    return {name: data[:, column] for column, name in enumerate([scale, *names])}


def write_table(path, columns, error=BenchError):
    # The layout that read_table reads: the first column is the scale, every value finite
    rows = np.column_stack(list(columns.values()))
    if len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise error(f"{path}: a table needs two or more rows of finite values")
    lines = [" ".join(columns)] + [" ".join(f"{value:.8g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(setup, name, deck, wave_file, vectors):
    run_ngspice(setup.folder, name, deck, [wave_file])
    return rename(measure.read_waves(setup.folder / wave_file, list(vectors.values())), vectors)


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


def check_stop(t, stop_s):
    if abs(t[-1] - stop_s) > 1e-3 * stop_s:
        raise BenchError(f"the run ended at {t[-1]:.4g} s, not {stop_s:.4g} s")


def settling_figures(waves, stop_s, points):
    t = waves["time"]
    check_stop(t, stop_s)
    t_end = t[-1]
    t_settled = t_end - SETTLED_S

    # Last microsecond only, so start-up levels set no threshold
    keep = t >= t_settled - 2 * REFERENCE_PERIOD_S
    late = {role: wave[keep] for role, wave in waves.items()}
    ref_edges = logic_edges(late["time"], late["ref"])
    div_edges = logic_edges(late["time"], late["div"])
    divided = np.count_nonzero((div_edges > t_settled) & (div_edges <= t_end))
    if abs(divided - SETTLED_S * REFERENCE_HZ) > 1:
        raise BenchError(f"{divided} divided edges in the last {SETTLED_S:.3g} s, so the divider did not run")

    volts, hertz = zip(*sorted(points))
    frequency = measure.curve_mean_hz(t, waves["vctrl"], volts, hertz, t_settled, t_end)
    locked = measure.window_mean(t, waves["vctrl"], t_settled, t_end)
    return {
        "freq_error_ppm": abs((frequency / TARGET_HZ - 1) * 1e6),
        "phase_error_ps": abs(measure.phase_error_ps(ref_edges, div_edges, PHASE_CYCLES, t_end=t_end)),
        "vctrl_drift_mv": measure.vctrl_drift_mv(t, waves["vctrl"], t_end, DRIFT_WINDOW_S),
        "locked_vctrl_v": locked,
    }


def kick_figures(waves, stop_s, points, locked_vctrl_v):
    # vctrl step per oscillator period of divider lag, each cycle of the last microsecond, and the
    # frequency step that the calibration curve gives it at the locked level
    t = waves["time"]
    check_stop(t, stop_s)
    t_settled = t[-1] - SETTLED_S
    keep = t >= t_settled - 2 * REFERENCE_PERIOD_S
    ref_edges = logic_edges(t[keep], waves["ref"][keep])
    div_edges = logic_edges(t[keep], waves["div"][keep])
    lags, steps = measure.pump_steps(t[keep], waves["vctrl"][keep], ref_edges[ref_edges > t_settled], div_edges)
    per_period = measure.kick_per_period(lags, steps, 1 / TARGET_HZ)
    kvco = curve_slope(points, locked_vctrl_v)
    typical, largest = float(np.median(per_period)), float(per_period[np.argmax(np.abs(per_period))])
    return {
        "kick_per_period_mv": typical * 1e3,
        "kick_per_period_max_mv": largest * 1e3,
        "kick_per_period_mhz": typical * kvco / 1e6,
        "kick_per_period_max_mhz": largest * kvco / 1e6,
        "kick_cycles": per_period.size,
    }


def curve_slope(points, vctrl_v):
    # Slope of the calibration points' segment that holds vctrl_v, as the settling run's oscillator has it
    (v1, f1), (v2, f2), (v3, f3) = sorted(points)
    slope = (f2 - f1) / (v2 - v1) if vctrl_v < v2 else (f3 - f2) / (v3 - v2)
    if not slope > 0:
        raise BenchError(f"the calibration points do not rise at {vctrl_v:.3f} V: {points}")
    return slope


def lock_figures(waves, stop_s, start_s, c1_f, c2_f):
    # Ten reference cycles on transistors from lock: the divider must give one edge a reference cycle and
    # each of the modulator's ratios, and every cycle's pump pulse must move the filter's charge against
    # its lag.
    t = waves["time"]
    check_stop(t, stop_s)
    ref_edges = logic_edges(t, waves["ref"])
    div_edges = logic_edges(t, waves["div"])
    ref_edges = ref_edges[ref_edges > start_s]
    if ref_edges.size < LOCK_CYCLES + 1:
        raise BenchError(f"{ref_edges.size} reference edges after the start, {LOCK_CYCLES + 1} needed")
    window = ref_edges[:LOCK_CYCLES + 1]

    count = measure.divided_count(window, div_edges)
    keep = t >= window[0] - REFERENCE_PERIOD_S
    out_edges = output_edges(t[keep], waves["out_p"][keep], waves["out_n"][keep])
    inside = div_edges[(div_edges >= window[0] - REFERENCE_PERIOD_S / 2) & (div_edges < window[-1] - REFERENCE_PERIOD_S / 2)]
    moduli = measure.cycles_per_period(out_edges, inside)
    offset_ps = measure.phase_error_ps(window[:-1], div_edges, LOCK_CYCLES)
    c1_step_mv = (np.interp(window[-1], t, waves["c1"]) - np.interp(window[0], t, waves["c1"])) * 1e3
    lags, charges = measure.charge_steps(t, waves["vctrl"], waves["c1"], window[:-1], div_edges, c1_f, c2_f)
    wrong = measure.wrong_corrections(lags, charges, JUDGED_LAG_S)

    if count != LOCK_CYCLES:
        raise BenchError(f"{count} divided edges in {LOCK_CYCLES} reference cycles")
    if moduli.min() < MODULUS_RANGE[0] or moduli.max() > MODULUS_RANGE[1]:
        raise BenchError(f"divided periods of {moduli.min()} to {moduli.max()} output cycles, outside {MODULUS_RANGE}")
    if wrong:
        raise BenchError(f"the filter's charge moved against the divider lag in {wrong} of {LOCK_CYCLES} reference cycles")

    power = measure.power_mw(t, [waves[current] for _, current in SUPPLIES],
                             [waves[voltage] for voltage, _ in SUPPLIES], window[0], window[-1])
    offset_ppm = measure.freq_error_ppm(out_edges, window[0], window[-1], TARGET_HZ)
    return {
        "power_mw": power,
        "lock_freq_offset_ppm": offset_ppm,
        "lock_divided_edges": count,
        "lock_lag_ps": offset_ps,
        "lock_c1_step_mv": c1_step_mv,
        "lock_judged_cycles": int(np.count_nonzero(np.abs(lags) >= JUDGED_LAG_S)),
    }


# CALIBRATION
# The band and the preset vctrl come from the oscillator measured through the pump's calibration path,
# with the divider held at 28 and the modulator off, as the sequencer does before it closes the loop.

def output_frequency(waves, t_start, t_stop):
    keep = waves["time"] >= t_start
    edges = output_edges(waves["time"][keep], waves["out_p"][keep], waves["out_n"][keep])
    return TARGET_HZ * (1 + 1e-6 * measure.freq_error_ppm(edges, t_start, t_stop, TARGET_HZ))


def tuning_point(setup, band, tap, read_s):
    t_start, t_stop = read_s
    deck = pll_deck(setup, band=band, stop_s=t_stop, wave_file=CAL_WAVES, vectors=CAL_VECTORS, cal_select=tap)
    waves = simulate(setup, f"tune_band{band}_tap{tap}", deck, CAL_WAVES, CAL_VECTORS)
    check_stop(waves["time"], t_stop)
    # The written grid can end a rounding step short of the stop time.
    t_start, t_stop = t_start - (t_stop - waves["time"][-1]), waves["time"][-1]
    vctrl = measure.window_mean(waves["time"], waves["vctrl"], t_start, t_stop)
    vreg = measure.window_mean(waves["time"], waves["vreg"], t_start, t_stop)
    return vctrl, output_frequency(waves, t_start, t_stop), vreg


def search_band(frequency_of, guess=None):
    # Binary search from the top bit for the highest band at or below the target, then the nearer of
    # that band and the one above. A guess at that band (from the corner's fit) is read first with
    # the band above it, and where the two bracket the target the search stops there, since the bands
    # rise with their code and the binary search would reach the same band.
    if guess is not None and 0 <= guess < BANDS and frequency_of(guess) <= TARGET_HZ and (
            guess == BANDS - 1 or frequency_of(guess + 1) > TARGET_HZ):
        code = guess
    else:
        code = 0
        for bit in (8, 4, 2, 1):
            if frequency_of(code | bit) <= TARGET_HZ:
                code |= bit
    candidates = [band for band in (code, code + 1) if band < BANDS]
    return min(candidates, key=lambda band: abs(frequency_of(band) - TARGET_HZ))


def preset_vctrl(points):
    volts, hertz = (np.array(values) for values in zip(*sorted(points)))
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"oscillator frequency does not rise with vctrl: {points}")
    fit = np.polyfit(volts, hertz - TARGET_HZ, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if VCTRL_RANGE_V[0] <= root <= VCTRL_RANGE_V[1]]
    return min(inside, key=lambda root: abs(root - 0.8)) if inside else None


def fitted_frequencies(corner, vctrl_v, fits=FITS):
    """{band: frequency at vctrl_v} of the corner's committed oscillator fit."""
    import logic_bench

    path = Path(fits) / f"{corner}.txt"
    if not path.is_file():
        raise BenchError(f"missing oscillator fit {path}")
    fit = logic_bench.oscillator_of(step.read_parameters(path), path)
    return {band: float(fit.frequency_hz(band, vctrl_v)) for band in range(BANDS)}


def fitted_code(corner, fits=FITS):
    """Highest band whose frequency at the search tap lies at or below the target in the corner's
    committed oscillator fit, or None where no band does."""
    frequencies = fitted_frequencies(corner, CAL_TAPS[SEARCH_TAP], fits)
    below = [band for band, hertz in frequencies.items() if hertz <= TARGET_HZ]
    return max(below) if below else None


def calibrate(setup, point_of=None, guess=None):
    point_of = point_of or (lambda band, tap, read_s: tuning_point(setup, band, tap, read_s))
    searched = {}

    def search_point(band):
        if band not in searched:
            searched[band] = point_of(band, SEARCH_TAP, SEARCH_READ_S)
        return searched[band]

    band = search_band(lambda code: search_point(code)[1], guess)
    taps = [point_of(band, tap, TAP_READ_S) for tap in sorted(CAL_TAPS)]
    points = [(vctrl, hertz) for vctrl, hertz, _ in taps]
    vctrl = preset_vctrl(points)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9:.4f} GHz inside vctrl {VCTRL_RANGE_V}: {points}")
    kvco = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
    vreg = float(np.mean([vreg for _, _, vreg in taps]))
    return Preset(band, vctrl), points, kvco, vreg


# LOOP BENCH

def run_loop(setup, plot=None):
    # d_cosim runs on with dead outputs when its vvp file is missing, so look first.
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing: run make cosim")
    chosen, points, kvco, vreg = calibrate(setup, guess=fitted_code(setup.corner))

    deck = settling_deck(setup, points=points, vctrl_v=chosen.vctrl_v, vreg_v=vreg, stop_s=SETTLE_STOP_S,
                         wave_file=SETTLE_WAVES, vectors=SETTLE_VECTORS, start_s=SETTLE_START_S)
    waves = simulate(setup, "settle", deck, SETTLE_WAVES, SETTLE_VECTORS)
    settled = settling_figures(waves, SETTLE_STOP_S, points)
    settled |= kick_figures(waves, SETTLE_STOP_S, points, settled["locked_vctrl_v"])
    if plot:
        plot_lock(waves, plot, setup.corner, SETTLE_START_S)

    agreement = model_step(setup, points, chosen.vctrl_v, waves)

    deck = pll_deck(setup, band=chosen.band, vctrl_v=settled["locked_vctrl_v"], stop_s=LOCK_STOP_S,
                    wave_file=LOCK_WAVES, vectors=LOCK_VECTORS, start_s=LOCK_START_S, vreg_v=vreg)
    locked = lock_figures(simulate(setup, "lock", deck, LOCK_WAVES, LOCK_VECTORS), LOCK_STOP_S, LOCK_START_S,
                          agreement["step_node_c1_pf"] * 1e-12, agreement["step_node_c2_pf"] * 1e-12)

    # The model bench's kick, Kvco Icp T0 / C2, with this run's pump current and control node
    kick_model = loop.Loop(agreement["step_icp_ua"] * 1e-6, curve_slope(points, settled["locked_vctrl_v"]),
                           agreement["step_node_r_kohm"] * 1e3, agreement["step_node_c1_pf"] * 1e-12,
                           agreement["step_node_c2_pf"] * 1e-12, ratio=RATIO).kick_hz(TARGET_HZ)
    settled["kick_model_mhz"] = kick_model / 1e6

    # The transistor oscillator's frequency offset in lock, as a vctrl error of the preset
    drift_mv = locked["lock_freq_offset_ppm"] * 1e-6 * TARGET_HZ / kvco * 1e3
    return settled | locked | agreement | {
        "preset_error_mv": abs(chosen.vctrl_v - settled["locked_vctrl_v"]) * 1e3,
        "lock_preset_error_mv": drift_mv,
        "preset_band": chosen.band,
        "preset_vctrl_v": chosen.vctrl_v,
        "kvco_mhz_per_v": kvco / 1e6,
    }


def model_step(setup, points, vctrl_v, waves):
    # The model from the same start as the settling run: the preset vctrl, the same phase lead, the
    # same modulator sequence, the oscillator curve through the same three points, and the pump
    # current and control node measured here. The row compares the two responses averaged over one
    # reference period, since within a cycle vctrl follows the pump pulse's own shape.
    import model_bench

    pump = model_bench.measure_pump(setup, TRIM_CODE, model_bench.bracketing_points(vctrl_v))
    levels = sorted(pump)
    icp = float(np.interp(vctrl_v, levels, [pump[level][0] for level in levels]))
    r, c1, c2, node_error = model_bench.measure_node(setup, vctrl_v)
    measured = {"cp_current_factor": icp / (loop.NOMINAL_ICP_A * loop.trim_factor(TRIM_CODE)),
                "filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_f": c2}
    parameters = setup.folder / "step_parameters.txt"
    step.write_parameters(FITS / f"{setup.corner}.txt", measured, parameters)
    t_model, v_model = step.run_step(setup.folder / "step", parameters, points, vctrl_v,
                                     start_s=SETTLE_START_S, stop_s=SETTLE_STOP_S, step_s=SETTLE_MAX_STEP_S,
                                     lead_s=START_LEAD_S, trim=TRIM_CODE)
    window = (SETTLE_START_S, SETTLE_STOP_S)
    compare = (t_model, v_model, waves["time"], waves["vctrl"], window, SETTLED_S)
    return {
        "step_error_pct": step.normalised_rms_pct(*compare, average_s=REFERENCE_PERIOD_S),
        "step_error_sampled_pct": step.normalised_rms_pct(*compare),
        "step_icp_ua": icp * 1e6,
        "step_node_r_kohm": r / 1e3,
        "step_node_c1_pf": c1 * 1e12,
        "step_node_c2_pf": c2 * 1e12,
        "step_node_fit_error_pct": node_error * 100,
    }


def plot_lock(waves, path, corner, start_s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = waves["time"]
    ref_edges = logic_edges(t, waves["ref"])
    div_edges = logic_edges(t, waves["div"])
    compared = ref_edges[ref_edges > start_s]
    offsets = [(div_edges[np.argmin(abs(div_edges - edge))] - edge) for edge in compared]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(t * 1e6, waves["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Settling run at {corner}, ratio {RATIO}\noscillator and divider behavioural", fontsize=9)
    bottom.plot(compared * 1e6, np.array(offsets) * 1e12, ".", markersize=2)
    bottom.set_ylabel("divider lag (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# REPORT

def children_cpu_s():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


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
    parser = argparse.ArgumentParser(description="Loop bench (calibration, settling run, transistor run in lock) or model bench at one corner.")
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--plot", help="PNG of the settling run")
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
    except (BenchError, measure.MeasureError, OSError, step.StepError) as error:
        print(f"characterize {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
