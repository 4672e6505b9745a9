#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import characterize
import measure
from characterize import BenchError, Setup, read_trims

ROOT = Path(__file__).resolve().parents[1]
PARENT_FILES = [ROOT / "circuits" / "sigtide_vco.spice"]

# TUNING PLAN
BANDS = 16
VCTRL_RANGE_V = (0.40, 1.20)
VCTRL_POINTS_V = tuple(0.40 + 0.80 * index / 6 for index in range(7))
MAX_VCTRL_STEP_V = 0.80 / 6
CAL_RATIO = 28               # divider during calibration
TARGET_HZ = 2.793e9          # centre of the spread at ratio 27.93
SPREAD_BAND_HZ = (2.75e9, 2.85e9)
SPREAD_HZ = 14e6             # 0.5% down-spread
COUNT_ERROR_HZ = 1.4e6       # one count of the 2048-cycle band comparison
NOMINAL_STEP_HZ = 21e6

# RUN
MAX_STEP_S = 7e-12           # about 50 steps a cycle at 2.8 GHz
START_S = 40e-9              # LDO recovery from the oscillator's start-up current
WAIT_S = (12e-9, 14e-9)      # range of the wait after each vctrl step, set from the measured settling
READ_S = 2.5e-9              # read window, about 7 cycles
EDGE_S = 100e-12
VCTRL_SOURCE_OHM = 200
LOGIC_OHM = 1e3
VTC_SOURCE_OHM = 10e3        # held vtc, through the bias's output filter capacitor

# The gate bias filter of sigtide_vbias keeps the gate charge that each vctrl step moves, so vbias
# climbs about 4 mV a step through a band. The source is set ahead by this much per volt of travel.
VBIAS_LEAD_PER_V = 0.04

# The core's tail mirror gate takes a few hundred ns to recover from the start-up, and the frequency
# creeps up meanwhile (about 0.02 MHz/ns at tt). A run held at one vctrl gives the creep against time
# since the start, as a quadratic fit, and it is taken off every band's readings.

SPAN_REACH_V = 0.05          # furthest a band's end point may fall short of 0.40 or 1.20 V

# SIDE RUNS
FIXED_BAND = 8               # band of the held, settling and swing runs
DRIFT_TEMPS_C = (-40.0, 125.0)
DRIFT_VCTRL_V = 0.80
# vreg recovers from the start-up, from below when cold and from above when hot, so a read at 40 ns
# puts the drift 1.3 MHz low at tt (band 6) and 3.5 MHz low at ss_hot (band 9). At 80 ns they are 0.1 and
# 0.4 MHz low against a read at 160 ns, and the read starts at 100 ns.
DRIFT_START_S = 100e-9
SETTLE_CHECK_S = 30e-9       # long wait after one step, to measure the settling
SETTLE_SHARE = 0.05          # settled: gate-to-channel bias within this share of the step
SETTLE_CYCLES = 4
SETTLE_SKIP_S = 3e-9         # vctrl's own settling through the source and C2
PULL_OHM = 100e3             # draws about 8 uA from vcal_mid, so vreg rises about 35 mV
PULL_SETTLE_S = 30e-9

# At -40 C (tt and ff) the operating point fails: gmin and source stepping both fail, and the transient
# operating point had not converged after 6 CPU minutes. 1 Tohm from every node to ground lets it
# converge, and every run carries it so that runs differ in their conditions only.
SHUNT_OHM = 1e12

# EDGE DETECTION
TANK_MIN_SWING_V = 0.1

# OXIDE RATING
OXIDE_MAX_V = 1.98

SWITCH_NODES = [(f"on{bit}", f"left{bit}", f"right{bit}") for bit in range(4)]
MMD_SECOND_CELL_F = 11e-15
WAVES = "waves.txt"
CURVES = "curves.txt"
VECTORS = {
    "tank_p": "v(tank_p)", "tank_n": "v(tank_n)", "vctrl": "v(vctrl)", "vbias": "v(vbias)", "vreg": "v(vreg)",
    "gate_p": "v(xvco.xvaractor.gp)", "gate_n": "v(xvco.xvaractor.gn)", "out_p": "v(clk_out_p)",
    "out_n": "v(clk_out_n)", "vtc": "v(vtc)", "tcomp_p": "v(xvco.xtcomp.gp)", "tcomp_n": "v(xvco.xtcomp.gn)",
} | {node: f"v(xvco.xbank.{node})" for nodes in SWITCH_NODES for node in nodes}


@dataclass
class Step:
    band: int
    vctrl_v: float           # level of the control source
    start_s: float           # sources change here
    read_start_s: float
    read_stop_s: float
    read: bool = True


@dataclass
class Reading:
    band: int
    vctrl_v: float           # static control voltage with the same gate-to-channel bias
    time_s: float            # middle of the read window
    frequency_hz: float
    gate_bias_v: float       # cycle mean of the varactor gates less vctrl
    tank_amplitude_v: float
    cml_swing_v: float       # single-ended peak to peak
    vreg_v: float


@dataclass
class BandRun:
    band: int
    readings: list
    varactor_oxide_v: float
    varactor_gate_v: float
    switch_stress_v: list = field(default_factory=list)


# SCHEDULE

def plan(requests, start_s=START_S, settle_s=WAIT_S[0], read_s=READ_S):
    """Lays (band, vctrl, read, wait) requests end to end. wait None is start_s first and settle_s after."""
    steps = []
    t = 0.0
    for index, (band, vctrl_v, read, wait_s) in enumerate(requests):
        if not 0 <= band < BANDS:
            raise BenchError(f"band {band} is outside 0 to {BANDS - 1}")
        if wait_s is None:
            wait_s = start_s if index == 0 else settle_s
        start = t
        t += wait_s
        steps.append(Step(band, float(vctrl_v), start, t, t + read_s, read))
        t += read_s
    if not steps:
        raise BenchError("empty schedule")
    return steps


def walk(targets, lead_v=None):
    """Source levels that reach every target from the first in steps no larger than MAX_VCTRL_STEP_V.
    Returns (source level, index of the target or None) for each step."""
    targets = [float(value) for value in targets]
    if not targets or any(later <= earlier for earlier, later in zip(targets, targets[1:])):
        raise BenchError(f"vctrl targets {targets} must rise")
    if lead_v is None:
        lead_v = [VBIAS_LEAD_PER_V * (value - targets[0]) for value in targets]
    levels = []
    for index, target in enumerate(targets):
        if index:
            gap = target - targets[index - 1]
            count = math.ceil(gap / MAX_VCTRL_STEP_V - 1e-9)
            for part in range(1, count):
                between = targets[index - 1] + gap * part / count
                lead = lead_v[index - 1] + (lead_v[index] - lead_v[index - 1]) * part / count
                levels.append((between + lead, None))
        levels.append((target + lead_v[index], index))
    return levels


def pwl(levels):
    """PWL text of (time, level) changes with EDGE_S edges, starting at the first level."""
    text = [f"0 {levels[0][1]}"]
    previous = levels[0][1]
    for time, level in levels[1:]:
        if level == previous:
            continue
        text.append(f"{time:.6g} {previous} {time + EDGE_S:.6g} {level}")
        previous = level
    return "pwl(" + " ".join(text) + ")"


# SLOPE TRIM

def run_trim(steps, trims=None):
    """Slope code of a run. vtc's output filter takes tens of microseconds, so a run keeps one code."""
    trims = read_trims() if trims is None else trims
    codes = {trims[step.band] for step in steps}
    if len(codes) != 1:
        raise BenchError(f"bands {sorted({step.band for step in steps})} need slope codes {sorted(codes)} in one run")
    return codes.pop()


# DECK

def oscillator_deck(setup, steps, *, wave_file=WAVES, vectors=None, temperature_c=None, pull_s=None, shunt=True,
                    vtc_v=None, trims=None):
    """The oscillator as it sits in the PLL, with its bias, LDO, gate bias and next stages, run through
    the steps' band codes and control levels. pull_s draws current from vcal_mid from then on. vtc
    comes from the bias at the slope code that trims gives the first step's band (default: the
    committed table), or vtc_v holds it from a source."""
    changes = [(step.start_s, step) for step in steps]
    vctrl = pwl([(time, f"{step.vctrl_v:.6g}") for time, step in changes])
    band_sources = "\n".join(
        f"vb{bit} b{bit}_source 0 " + pwl([(time, "{vdd}" if (step.band >> bit) & 1 else "0") for time, step in changes])
        for bit in range(4))
    band_inputs = "\n".join(f"rb{bit} b{bit}_source b{bit} {LOGIC_OHM:g}" for bit in range(4))
    ratio = CAL_RATIO - 16
    divider = f"rp0 {'logic_hi' if ratio & 1 else 'logic_lo'} p0 {LOGIC_OHM:g}"
    parents = "\n".join(f".include {path}" for path in PARENT_FILES)
    temperature = "" if temperature_c is None else f".temp {temperature_c:g}"
    options = "method=trap abstol=1e-9 klu" + (f" rshunt={SHUNT_OHM:g}" if shunt else "")
    pull = "" if pull_s is None else (
        "\n* VREG STEP\n* A resistor to ground from the LDO's feedback tap lifts vreg and leaves vbias alone.\n"
        f"vpull pull_source 0 pwl(0 0.8 {pull_s:.6g} 0.8 {pull_s + EDGE_S:.6g} 0)\n"
        f"rpull pull_source vcal_mid {PULL_OHM:g}\n")
    if vtc_v is None:
        code = run_trim(steps, trims)
        bias_vtc = "vtc"
        vtc = ""
    else:
        code = 0
        bias_vtc = "vtc_bias"
        vtc = ("\n* HELD COMPENSATION VOLTAGE\n"
               f"vvtc vtc_source 0 {vtc_v:.6g}\nrvtc vtc_source vtc {VTC_SOURCE_OHM:g}\n"
               "xcvtc vtc 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80\n")
    trim_inputs = "\n".join(f"rvtc_trim{bit} {'logic_hi' if (code >> bit) & 1 else 'logic_lo'} vtc_trim{bit} {LOGIC_OHM:g}"
                             for bit in range(2))
    stop_s = steps[-1].read_stop_s + 3 * MAX_STEP_S
    saved = " ".join((vectors or VECTORS).values())
    return f"""Sigtide oscillator at {setup.corner}
.include {setup.header}
.include {setup.netlist}
{parents}
{temperature}

* SUPPLY
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m

* STATIC LOGIC LEVELS
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
rldo_en logic_hi ldo_en {LOGIC_OHM:g}
{divider}
{trim_inputs}

* BAND CODE
{band_sources}
{band_inputs}

* CONTROL VOLTAGE
* A stepped source through {VCTRL_SOURCE_OHM} ohm drives the loop filter.
vctrl_source vctrl_source 0 {vctrl}
rctrl vctrl_source vctrl {VCTRL_SOURCE_OHM}
xlf vctrl 0 sigtide_loop_filter

* BIAS AND REGULATOR
xbias avdd 0 ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias {bias_vtc} vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xcp_bias ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pump's input diode
{pull}{vtc}
* OSCILLATOR AND ITS LOADS
xvco avdd 0 vreg vctrl vbias vtc ib_vco b0 b1 b2 b3 tank_p tank_n sigtide_vco
xcml avdd 0 tank_p tank_n ib_cml clk_out_p clk_out_n sigtide_cml
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f
xdivbuf avdd 0 tank_p tank_n mmd_clk sigtide_div_buffer
xretime vreg 0 tank_p tank_n mmd_out div_clk sigtide_div_retime

* DIVIDER'S FIRST CELL
* The buffer drives only the MMD's first cell. The three later cells move the tank by under 0.01 ppm
* but take a third of every run, so their clock input stands in as the second cell's gate capacitance
* (6.3 um at 0.15 um) and the first cell's modulus input is held low, as at ratio 28.
xmmd1 avdd 0 mmd_clk p0 0 mmd_out mmd_clk2 sigtide_div_cell_tspc
cmmd_clk2 mmd_clk2 0 {MMD_SECOND_CELL_F:g}
cw_mmd_clk2 mmd_clk2 0 4f

* WIRE LOADS
cw_tank_p tank_p 0 15f
cw_tank_n tank_n 0 15f
cw_vctrl vctrl 0 20f
cw_vbias vbias 0 10f
cw_vtc vtc 0 10f
cw_mmd_clk mmd_clk 0 8f
cw_mmd_out mmd_out 0 10f
cw_div_clk div_clk 0 15f
cw_vref vref 0 20f
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f

* START
* The tank starts 10 mV apart, so the oscillator needs no noise to start.
.ic v(tank_p)=0.715 v(tank_n)=0.705

.option {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {MAX_STEP_S:.3g} {stop_s:.6g} 0 {MAX_STEP_S:.3g}
wrdata {wave_file} {saved}
.endc
.end
"""


# SETUP

def setup_from_environment(environment):
    return characterize.setup_from_environment(environment, "vco")


# SIMULATION

TEMPERATURE_LINE = re.compile(r"TEMP\s*=\s*([-+0-9.eE]+)")


def run_steps(setup, name, steps, *, temperature_c=None, pull_s=None, vectors=None, shunt=True, vtc_v=None):
    vectors = vectors or VECTORS
    deck = oscillator_deck(setup, steps, wave_file=WAVES, vectors=vectors, temperature_c=temperature_c, pull_s=pull_s,
                           shunt=shunt, vtc_v=vtc_v)
    waves = characterize.simulate(setup, name, deck, WAVES, vectors)
    if temperature_c is not None:
        check_temperature((setup.folder / f"{name}.log").read_text(errors="replace"), temperature_c)
    (setup.folder / WAVES).unlink(missing_ok=True)
    return waves


def check_temperature(log, temperature_c):
    found = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if not found:
        raise BenchError("the log names no analysis temperature")
    if any(abs(value - temperature_c) > 1e-6 for value in found):
        raise BenchError(f"ngspice ran at {found[-1]:g} C, not {temperature_c:g} C")


# MEASUREMENT

def tank_edges(t, p, n):
    difference = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
    _, hysteresis = measure.logic_threshold(difference, TANK_MIN_SWING_V)
    return measure.edge_times(t, difference, 0.0, rising=True, hysteresis=hysteresis)


def window_frequency(t, p, n, t_start, t_stop):
    t, p, n = (np.asarray(wave, dtype=float) for wave in (t, p, n))
    keep = (t >= t_start - 1e-9) & (t <= t_stop + 1e-9)
    edges = tank_edges(t[keep], p[keep], n[keep])
    return 2.8e9 * (1 + 1e-6 * measure.freq_error_ppm(edges, t_start, t_stop, 2.8e9))


def window_swing(t, v, t_start, t_stop):
    """Peak to peak of v inside the window."""
    t, v = measure._wave(t, v)
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"fewer than two samples between {t_start:.4g} and {t_stop:.4g} s")
    return float(v[keep].max() - v[keep].min())


def cycle_mean(t, y, edges):
    """Mean of y over the whole cycles between the first and last edge."""
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} edges, two needed for a cycle mean")
    return measure.window_mean(t, y, edges[0], edges[-1])


def read_step(waves, step, vbias_rest_v):
    """One reading. vctrl is given as the static control voltage that puts the same mean gate-to-channel
    bias on the varactors with vbias at rest, which takes out what is left of the gate's settling."""
    t = waves["time"]
    start, stop = step.read_start_s, step.read_stop_s
    keep = (t >= start) & (t <= stop)
    edges = tank_edges(t[keep], waves["tank_p"][keep], waves["tank_n"][keep])
    vctrl = cycle_mean(t, waves["vctrl"], edges)
    gate = (cycle_mean(t, waves["gate_p"], edges) + cycle_mean(t, waves["gate_n"], edges)) / 2
    amplitude = (window_swing(t, waves["tank_p"], start, stop) + window_swing(t, waves["tank_n"], start, stop)) / 4
    return Reading(
        band=step.band,
        vctrl_v=vbias_rest_v - (gate - vctrl),
        time_s=(start + stop) / 2,
        frequency_hz=window_frequency(t, waves["tank_p"], waves["tank_n"], start, stop),
        gate_bias_v=gate - vctrl,
        tank_amplitude_v=amplitude,
        cml_swing_v=min(window_swing(t, waves["out_p"], start, stop), window_swing(t, waves["out_n"], start, stop)),
        vreg_v=measure.window_mean(t, waves["vreg"], start, stop),
    )


def peak_difference(t, high, low, t_from):
    """Largest |high - low| from t_from on. Either side can be a list of waves, taken pairwise with the other."""
    t = np.asarray(t, dtype=float)
    highs = high if isinstance(high, list) else [high]
    lows = low if isinstance(low, list) else [low]
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"fewer than two samples after {t_from:.4g} s")
    peak = 0.0
    for one in highs:
        for other in lows:
            _, a, b = measure._wave(t, one, np.broadcast_to(np.asarray(other, dtype=float), t.shape))
            peak = max(peak, float(np.max(np.abs(a[keep] - b[keep]))))
    return peak


def stress(waves, t_from):
    t = waves["time"]
    gates = [waves["gate_p"], waves["gate_n"]]
    oxide = peak_difference(t, gates, waves["vctrl"], t_from)
    gate = peak_difference(t, gates, np.zeros_like(t), t_from)
    switches = [peak_difference(t, waves[on], [waves[left], waves[right], np.zeros_like(t)], t_from)
                for on, left, right in SWITCH_NODES]
    return oxide, gate, switches


def kvco(points):
    """Mean gain over the points' span, local gains between neighbours, and the largest deviation in %."""
    volts, hertz = points_array(points, 3)
    mean = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
    if mean <= 0:
        raise measure.MeasureError(f"frequency does not rise over the band: mean gain {mean / 1e6:.4g} MHz/V")
    local = np.diff(hertz) / np.diff(volts)
    return mean, local, float(np.max(np.abs(local / mean - 1)) * 100)


def points_array(points, minimum=2):
    if len(points) < minimum:
        raise measure.MeasureError(f"{len(points)} tuning points, {minimum} needed")
    volts, hertz = (np.array(values, dtype=float) for values in zip(*points))
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise measure.MeasureError("a tuning point is not finite")
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("tuning points are not in rising vctrl")
    return volts, hertz


def band_span(points, limits=VCTRL_RANGE_V, reach_v=SPAN_REACH_V):
    """Frequencies at the ends of the compliance range, from the end segments of the points, which may
    fall short of either end by up to reach_v."""
    volts, hertz = points_array(points)
    low, high = limits
    if volts[0] > low + reach_v or volts[-1] < high - reach_v:
        raise measure.MeasureError(f"points span {volts[0]:.4g} to {volts[-1]:.4g} V, not {low:g} to {high:g} V")
    ends = []
    for target in limits:
        index = int(np.clip(np.searchsorted(volts, target) - 1, 0, volts.size - 2))
        slope = (hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index])
        ends.append(float(hertz[index] + slope * (target - volts[index])))
    return min(ends), max(ends)


def check_bands(curves):
    bands = sorted(curves)
    if not bands or bands != list(range(bands[0], bands[0] + len(bands))) or len(bands) < 2:
        raise measure.MeasureError(f"bands {bands} are not two or more adjacent codes")
    return bands


def overlaps(curves):
    """Overlap of each band with the next code up, in Hz: top of the lower band less the bottom of the upper."""
    bands = check_bands(curves)
    return {(band, band + 1): band_span(curves[band])[1] - band_span(curves[band + 1])[0] for band in bands[:-1]}


def spread_overlap(curves, window=SPREAD_BAND_HZ):
    """Smallest overlap of adjacent bands that both reach into the window, or whose gap falls inside it."""
    low, high = window
    chosen = []
    for (lower, upper), overlap in overlaps(curves).items():
        lower_span, upper_span = band_span(curves[lower]), band_span(curves[upper])
        both_in = all(span[1] >= low and span[0] <= high for span in (lower_span, upper_span))
        gap_in = overlap < 0 and lower_span[1] < high and upper_span[0] > low
        if both_in or gap_in:
            chosen.append(overlap)
    if not chosen:
        raise measure.MeasureError(f"no adjacent bands reach into {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    return min(chosen)


def frequency_at(points, vctrl_v):
    volts, hertz = points_array(points)
    if not volts[0] - 1e-3 <= vctrl_v <= volts[-1] + 1e-3:
        raise measure.MeasureError(f"vctrl {vctrl_v:.4g} V is outside the points, {volts[0]:.4g} to {volts[-1]:.4g} V")
    return float(np.interp(vctrl_v, volts, hertz))


def band_steps(curves, vctrl_v=0.80):
    """Larger of the steps to each neighbouring band at vctrl_v, for every band."""
    bands = check_bands(curves)
    centre = {band: frequency_at(curves[band], vctrl_v) for band in bands}
    steps = {}
    for band in bands:
        neighbours = [abs(centre[other] - centre[band]) for other in (band - 1, band + 1) if other in centre]
        steps[band] = max(neighbours)
    return steps


def band_margins(curves, drift_hz):
    """Range over the points less the band's need: its step, the spread and twice drift and count error.
    drift_hz is one drift for every band or {band: drift}, where a band left out takes the largest."""
    if isinstance(drift_hz, dict):
        if not drift_hz or not all(math.isfinite(value) for value in drift_hz.values()):
            raise measure.MeasureError("no finite drift for the band margins")
        worst = max(abs(value) for value in drift_hz.values())
        drifts = {band: abs(drift_hz.get(band, worst)) for band in curves}
    else:
        drifts = {band: abs(drift_hz) for band in curves}
    margins = {}
    for band, step in band_steps(curves).items():
        low, high = band_span(curves[band])
        need = step + SPREAD_HZ + 2 * (drifts[band] + COUNT_ERROR_HZ)
        margins[band] = high - low - need
    return margins


def spread_bands(curves, vctrl_v=DRIFT_VCTRL_V, window=SPREAD_BAND_HZ):
    """Bands whose frequency at vctrl_v lies in the window."""
    low, high = window
    chosen = [band for band in check_bands(curves) if low <= frequency_at(curves[band], vctrl_v) <= high]
    if not chosen:
        raise measure.MeasureError(f"no band is in {low / 1e9:.4g} to {high / 1e9:.4g} GHz at {vctrl_v:g} V")
    return chosen


def worst_drift(drifts):
    """Drift of the largest size, with its sign, from {band: drift}."""
    if not drifts:
        raise measure.MeasureError("no drift")
    return max((drifts[band] for band in sorted(drifts)), key=abs)


def band_holding(centres, target_hz):
    """Band whose frequency at 0.80 V is nearest the target, from {band: frequency at 0.80 V}."""
    if not centres:
        raise measure.MeasureError("no band frequencies to choose from")
    if not all(math.isfinite(value) for value in centres.values()):
        raise measure.MeasureError("a band frequency is not finite")
    return min(sorted(centres), key=lambda band: abs(centres[band] - target_hz))


def vctrl_for(points, target_hz):
    """vctrl where the band reaches the target, by linear interpolation, or None outside its points."""
    volts, hertz = points_array(points)
    if np.any(np.diff(hertz) <= 0) or not hertz[0] <= target_hz <= hertz[-1]:
        return None
    return float(np.interp(target_hz, hertz, volts))


@dataclass
class Settling:
    tau_s: float             # time constant of the gate-to-channel bias after a step
    settle_s: float          # time after the step to come within SETTLE_SHARE of the step
    lag: float               # share of the step left at first_s
    first_s: float           # time after the step of the first reading fitted

    def lag_at(self, after_s):
        return self.lag * math.exp(-(after_s - self.first_s) / self.tau_s)


def exponential_fit(times, values):
    """Least-squares fit of final + amplitude exp(-(t - t0) / tau), t0 the first time, tau from a
    logarithmic grid of 0.5 to 500 ns."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 4 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the fit needs four or more finite readings")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("readings are not in rising time")
    t = times - times[0]
    best = None
    for tau in np.geomspace(0.5e-9, 500e-9, 600):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(coefficients[1]), float(tau))
    return best[1], best[2], best[3]


def settling_of(times, values, step_s, before, share=SETTLE_SHARE, skip_s=SETTLE_SKIP_S):
    """Settling of readings after a step at step_s from the level before. The first skip_s, where
    vctrl itself still moves, is left out of the fit."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    keep = times >= step_s + skip_s
    final, amplitude, tau = exponential_fit(times[keep], values[keep])
    step = abs(final - before)
    if step <= 0:
        raise measure.MeasureError("the step moved nothing")
    first = float(times[keep][0]) - step_s
    lag = abs(amplitude) / step
    settle = first + (tau * math.log(lag / share) if lag > share else 0.0)
    return Settling(tau, settle, lag, first)


def gate_settling(waves, step_before, step, cycles=SETTLE_CYCLES):
    """Settling of the cycle-mean gate-to-channel bias after the step, read in groups of cycles."""
    t = waves["time"]
    edges = tank_edges(t, waves["tank_p"], waves["tank_n"])
    edges = edges[(edges >= step.start_s) & (edges <= step.read_stop_s)]
    times, values = [], []
    for first in range(0, edges.size - cycles, cycles):
        group = edges[first:first + cycles + 1]
        gate = (cycle_mean(t, waves["gate_p"], group) + cycle_mean(t, waves["gate_n"], group)) / 2
        values.append(gate - cycle_mean(t, waves["vctrl"], group))
        times.append((group[0] + group[-1]) / 2)
    before = read_step(waves, step_before, 0.0).gate_bias_v
    return settling_of(times, values, step.start_s, before)


def swing_sensitivity(before, after):
    """Frequency change per volt of single-ended tank amplitude between two readings."""
    change = after.tank_amplitude_v - before.tank_amplitude_v
    if abs(change) < 1e-3:
        raise measure.MeasureError(f"the swing moved only {change * 1e3:.3g} mV")
    return (after.frequency_hz - before.frequency_hz) / change


# RUNS

def band_requests(band, targets, lead_v=None, hold_v=None):
    """Requests of a band run, or of a run on the same schedule held at hold_v."""
    levels = walk(targets, lead_v)
    return [(band, level if hold_v is None else hold_v, index is not None, None) for level, index in levels]


def run_band(setup, band, targets=VCTRL_POINTS_V, lead_v=None, wait_s=WAIT_S[0], name=None):
    steps = plan(band_requests(band, targets, lead_v), settle_s=wait_s)
    waves = run_steps(setup, name or f"band{band}", steps)
    vbias_rest = float(waves["vbias"][0])
    readings = [read_step(waves, step, vbias_rest) for step in steps if step.read]
    oxide, gate, switches = stress(waves, steps[0].read_start_s)
    return BandRun(band, readings, oxide, gate, switches)


def held_run(setup, band, hold_v, hold_s, extra=(), pull=False, name="held"):
    """Creep against time from a run held at hold_v for hold_s, read in back-to-back windows. Extra
    requests follow, and pull lifts vreg at the last of them."""
    count = max(3, math.ceil((hold_s - START_S) / READ_S))
    requests = [(band, hold_v, True, None)] + [(band, hold_v, True, 0.0)] * (count - 1) + list(extra)
    steps = plan(requests)
    waves = run_steps(setup, name, steps, pull_s=steps[-1].start_s if pull else None)
    held = [read_step(waves, step, 0.0) for step in steps[:count]]
    return creep_fit([reading.time_s for reading in held], [reading.frequency_hz for reading in held]), waves, steps


def creep_fit(times, frequencies):
    """Quadratic through the held readings, as the frequency change since the first of them."""
    times, frequencies = np.asarray(times, dtype=float), np.asarray(frequencies, dtype=float)
    if times.size < 3 or times.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("the creep fit needs three or more finite readings")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("held readings are not in rising time")
    fit = np.polynomial.Polynomial.fit(times, frequencies, 2)
    first, last = times[0], times[-1]

    def creep(t):
        if not first - 1e-12 <= t <= last + 1e-12:
            raise measure.MeasureError(f"{t:.4g} s is outside the held run, {first:.4g} to {last:.4g} s")
        return float(fit(t) - fit(first))
    return creep


def take_creep(run, creep):
    for reading in run.readings:
        reading.frequency_hz -= creep(reading.time_s)
    return run


def schedule_length(targets, wait_s):
    return plan(band_requests(0, targets), settle_s=wait_s)[-1].read_stop_s


def band_points(setup, band, vctrl_values, wait_s=WAIT_S[1]):
    """(vctrl, frequency) of one band at the setup's corner, read at each of the rising vctrl values."""
    hold = (vctrl_values[0] + vctrl_values[-1]) / 2
    creep, _, _ = held_run(setup, band, hold, schedule_length(vctrl_values, wait_s), name=f"held_band{band}")
    run = take_creep(run_band(setup, band, vctrl_values, wait_s=wait_s, name=f"points_band{band}"), creep)
    return [(reading.vctrl_v, reading.frequency_hz) for reading in run.readings]


def find_band(setup, target_hz=TARGET_HZ, first_band=FIXED_BAND, probes=6):
    """Band holding the target nearest vctrl 0.80 V, found from single-point runs at 0.80 V."""
    centres = {}
    band = first_band
    for _ in range(probes):
        if band not in centres:
            run = run_band(setup, band, [0.80], name=f"find_band{band}")
            centres[band] = run.readings[0].frequency_hz
        nearest = band_holding(centres, target_hz)
        below = [other for other in centres if centres[other] <= target_hz]
        above = [other for other in centres if centres[other] >= target_hz]
        if below and above and max(below) + 1 >= min(above):
            return nearest, centres
        if nearest in (0, BANDS - 1) and (centres[nearest] > target_hz) == (nearest == 0):
            return nearest, centres
        move = round((target_hz - centres[nearest]) / NOMINAL_STEP_HZ) or (1 if target_hz > centres[nearest] else -1)
        band = min(BANDS - 1, max(0, nearest + move))
        while band in centres:
            band += 1 if target_hz > centres[nearest] else -1
            if not 0 <= band < BANDS:
                return nearest, centres
    raise BenchError(f"no band brackets {target_hz / 1e9:.4g} GHz after {probes} runs (bands {sorted(centres)})")


def reference_run(setup, band=FIXED_BAND):
    """Held run for the creep, then one vctrl step with a long wait, then a vreg step."""
    hold, target = VCTRL_POINTS_V[3], VCTRL_POINTS_V[4]
    extra = [(band, target, True, SETTLE_CHECK_S), (band, target, True, PULL_SETTLE_S)]
    creep, waves, steps = held_run(setup, band, hold, schedule_length(VCTRL_POINTS_V, WAIT_S[1]), extra, pull=True)
    before, step, lifted = steps[-3], steps[-2], steps[-1]
    settle = gate_settling(waves, before, step)

    # The creep goes on through the vreg step, so it is taken off at the rate of the last held reads.
    vbias_rest = float(waves["vbias"][0])
    nominal, lifted_reading = read_step(waves, step, vbias_rest), read_step(waves, lifted, vbias_rest)
    start_offset = hold - read_step(waves, steps[0], vbias_rest).vctrl_v
    middle = (before.read_start_s + before.read_stop_s) / 2
    rate = (creep(middle) - creep(middle - 10e-9)) / 10e-9
    lifted_reading.frequency_hz -= rate * (lifted_reading.time_s - nominal.time_s)
    return creep, settle, nominal, lifted_reading, start_offset


@dataclass
class Drift:
    hertz: float             # at 125 C less at -40 C
    vtc_v: tuple             # at -40 and 125 C
    oxide_v: float           # largest gate-to-channel voltage of the compensation pair


def drift(setup, bands):
    """Frequency change of each band from -40 to 125 C at fixed vctrl, with vtc from the bias at the
    band's code. Each band has a run of its own at each temperature: after a band change within a run,
    the bank settles differently cold and hot (band 8 read 4.4 MHz off at tt after 15 ns)."""
    found = {}
    for band in sorted(bands):
        steps = plan([(band, DRIFT_VCTRL_V, True, None)], start_s=DRIFT_START_S)
        frequencies, levels, oxide = [], [], 0.0
        for temperature in DRIFT_TEMPS_C:
            name = f"drift_b{band}_{'m' if temperature < 0 else ''}{abs(temperature):g}c"
            waves = run_steps(setup, name, steps, temperature_c=temperature)
            start, stop = steps[0].read_start_s, steps[0].read_stop_s
            frequencies.append(read_step(waves, steps[0], float(waves["vbias"][0])).frequency_hz)
            levels.append(measure.window_mean(waves["time"], waves["vtc"], start, stop))
            oxide = max(oxide, peak_difference(waves["time"], [waves["tcomp_p"], waves["tcomp_n"]], waves["vtc"], start))
        found[band] = Drift(frequencies[1] - frequencies[0], tuple(levels), oxide)
    return found


# BENCH

def run_bench(setup):
    creep, settling, nominal, lifted, start_offset = reference_run(setup)
    wait = min(WAIT_S[1], max(WAIT_S[0], math.ceil(settling.settle_s / 0.5e-9) * 0.5e-9))

    runs = {}
    # The gate settles off vbias by the start-up charge, so the first band starts from the offset of
    # the held run's first read.
    first_lead = [start_offset + VBIAS_LEAD_PER_V * (value - VCTRL_POINTS_V[0]) for value in VCTRL_POINTS_V]
    lead = first_lead
    for band in range(BANDS):
        runs[band] = take_creep(run_band(setup, band, VCTRL_POINTS_V, lead, wait), creep)
        reached = [reading.vctrl_v for reading in runs[band].readings]
        previous = lead
        lead = [ahead + target - got for ahead, target, got in zip(previous, VCTRL_POINTS_V, reached)]
    curves = {band: [(reading.vctrl_v, reading.frequency_hz) for reading in run.readings] for band, run in runs.items()}
    drifts = drift(setup, spread_bands(curves))
    band_drift = {band: one.hertz for band, one in drifts.items()}
    write_curves(setup.folder / CURVES, setup.corner, curves, worst_drift(band_drift), band_drift)
    last = max(reading.time_s for run in runs.values() for reading in run.readings)
    return figures(runs, curves, settling, wait, creep(last), nominal, lifted, drifts)


def write_curves(path, corner, curves, drift_hz, band_drift_hz=None):
    # The tuning curves as read, for the model's oscillator fit, with each band's drift where measured
    lines = [f"# oscillator bench at {corner}: band, vctrl (V), frequency (Hz); drift -40 to 125 C {drift_hz:.6g} Hz"]
    measured = band_drift_hz.items() if isinstance(band_drift_hz, dict) else enumerate(band_drift_hz or [])
    lines += [f"# drift band {band} -40 to 125 C {hertz:.6g} Hz" for band, hertz in sorted(measured)]
    for band, points in curves.items():
        lines += [f"{band} {vctrl:.6f} {hertz:.9g}" for vctrl, hertz in points]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(runs, curves, settling, wait_s, creep_hz, nominal, lifted, drifts):
    out = {}
    out["f_low_ghz"] = band_span(curves[0])[0] / 1e9
    out["f_high_ghz"] = band_span(curves[BANDS - 1])[1] / 1e9
    out["overlap_mhz"] = spread_overlap(curves) / 1e6
    deviations = {band: kvco(points) for band, points in curves.items()}
    out["kvco_dev_pct"] = max(deviation for _, _, deviation in deviations.values())

    # Settling and reach of the points
    out["settle_ns"] = settling.settle_s * 1e9
    out["gate_tau_ns"] = settling.tau_s * 1e9
    out["wait_ns"] = wait_s * 1e9
    out["gate_lag_pct"] = settling.lag_at(wait_s + READ_S / 2) * 100
    out["creep_mhz"] = creep_hz / 1e6
    every = [reading for run in runs.values() for reading in run.readings]
    out["vctrl_low_v"] = min(reading.vctrl_v for reading in every)
    out["vctrl_high_v"] = max(reading.vctrl_v for reading in every)

    # Bands
    for (lower, upper), overlap in overlaps(curves).items():
        out[f"overlap_b{lower}_b{upper}_mhz"] = overlap / 1e6
    for band, (mean, _, deviation) in deviations.items():
        out[f"kvco_b{band}_mhz_per_v"] = mean / 1e6
        out[f"kvco_dev_b{band}_pct"] = deviation
    centres = {band: frequency_at(points, 0.80) for band, points in curves.items()}
    lock = band_holding(centres, TARGET_HZ)
    out["lock_band"] = lock
    lock_vctrl = vctrl_for(curves[lock], TARGET_HZ)
    if lock_vctrl is not None:
        out["lock_vctrl_v"] = lock_vctrl

    # Drift and band placement
    drift_hz = {band: one.hertz for band, one in drifts.items()}
    for band, hertz in drift_hz.items():
        out[f"drift_b{band}_mhz"] = hertz / 1e6
    out["drift_mhz"] = worst_drift(drift_hz) / 1e6
    out["drift_bands"] = len(drifts)
    out["vtc_cold_v"] = min(one.vtc_v[0] for one in drifts.values())
    out["vtc_hot_v"] = max(one.vtc_v[1] for one in drifts.values())
    out["tcomp_oxide_v"] = max(one.oxide_v for one in drifts.values())
    margins = band_margins(curves, drift_hz)
    for band, margin in margins.items():
        out[f"band_margin_b{band}_mhz"] = margin / 1e6
    out["band_margin_mhz"] = min(margins.values()) / 1e6

    # Stress
    out["varactor_oxide_v"] = max(run.varactor_oxide_v for run in runs.values())
    out["varactor_gate_peak_v"] = max(run.varactor_gate_v for run in runs.values())
    for bit in range(4):
        out[f"switch{bit}_stress_v"] = max(run.switch_stress_v[bit] for run in runs.values())
    out["switch_stress_v"] = max(out[f"switch{bit}_stress_v"] for bit in range(4))

    # Swing
    out["tank_amp_min_v"] = min(reading.tank_amplitude_v for reading in every)
    out["tank_amp_max_v"] = max(reading.tank_amplitude_v for reading in every)
    out["cml_swing_min_v"] = min(reading.cml_swing_v for reading in every)
    out["cml_swing_max_v"] = max(reading.cml_swing_v for reading in every)
    out["vreg_step_mv"] = (lifted.vreg_v - nominal.vreg_v) * 1e3
    out["swing_step_mv"] = (lifted.tank_amplitude_v - nominal.tank_amplitude_v) * 1e3
    out["swing_to_freq_mhz_per_v"] = swing_sensitivity(nominal, lifted) / 1e6
    return out


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Oscillator bench at one corner.")
    parser.add_argument("bench", choices=["vco"])
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    if options.corner:
        environment.setdefault("SIGNOFF_CORNER", options.corner)
    try:
        setup = setup_from_environment(environment)
        results = run_bench(setup)
        lines = characterize.figure_lines({f"{name}": float(value) for name, value in results.items()}
                                          | {"cpu_minutes": characterize.cpu_minutes()})
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"oscillator {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
