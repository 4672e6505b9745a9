#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import characterize
import loop
import measure
import oscillator
from characterize import BenchError

ROOT = characterize.ROOT
REFERENCE_HZ = characterize.REFERENCE_HZ
BAND_STEP_HZ = 21e6          # frequency change for one band code up
BAND_TRIES = 4

# PHASE SEARCH
# Net charge a cycle is read with vctrl held at the lock voltage at two divider phases, and two secant steps
# find its zero. A last held run at that phase gives the residual.
SEARCH_STEP_PS = 20
GUESS_CURRENT_A = loop.NOMINAL_ICP_A  # nominal Icp, for the second phase only
HOLD_STOP_S = 36e-9
CHARGE_WINDOW_S = (16e-9, 36e-9)
EARLY_WINDOW_S = (6e-9, 16e-9)
MAX_RESIDUAL_PS = 5.0        # about -93 dBc of spur if it were all one-sided, at 100 MHz/V
MAX_UNSETTLED_PCT = 5.0      # change of the net-charge slope between the two windows

# SPUR RUN
# vctrl is free on the filter. The first cycles are skipped, and the spur is read in two halves of the rest.
SPUR_STOP_S = 76e-9
SPUR_START_S = 36e-9
MAX_STEP_S = 10e-12
SPUR_WAVES = "spur.txt"
SPUR_VECTORS = {"vctrl": "v(vctrl)"}
HARMONICS = 3

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SEARCH_FIGURES = ("q_zero", "q_step", "q_first", "q_lock", "q_zero_early", "q_step_early", "phase_step_ps",
                  "phase_first_ps", "phase_lock_ps", "vreg_v")


# MEASUREMENT

def tone_amplitude(t, v, frequency_hz, t_start, t_stop, harmonics=HARMONICS):
    """Amplitude of the component at frequency_hz, fitted with an offset, a ramp and the harmonics."""
    t, v = measure._wave(t, v)
    if not frequency_hz > 0:
        raise measure.MeasureError(f"frequency {frequency_hz!r} is not positive")
    if not t_start < t_stop:
        raise measure.MeasureError(f"empty window {t_start:.4g} to {t_stop:.4g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise measure.MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    cycles = (t_stop - t_start) * frequency_hz
    if cycles < 2 - 1e-9:
        raise measure.MeasureError(f"window holds {cycles:.3g} cycles, at least 2 needed")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < 8 * harmonics * cycles:
        raise measure.MeasureError(f"{inside} samples for {cycles:.3g} cycles is too few")

    # Uniform grid, so uneven simulator steps weigh nothing
    points = int(math.ceil(cycles * 1000))
    grid = np.linspace(t_start, t_stop, points + 1)
    values = np.interp(grid, t, v)
    phase = 2 * math.pi * frequency_hz * (grid - t_start)
    columns = [np.ones_like(grid), (grid - t_start) / (t_stop - t_start)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    # Narrow-band FM: each sideband is beta / 2 of the carrier, with beta = Kvco x V / fm.
    for name, value in (("Kvco", kvco_hz_per_v), ("amplitude", amplitude_v), ("reference", reference_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise measure.MeasureError(f"{name} {value!r} is not a finite number")
    if kvco_hz_per_v <= 0 or reference_hz <= 0:
        raise measure.MeasureError(f"Kvco {kvco_hz_per_v:.4g} Hz/V and reference {reference_hz:.4g} Hz must be positive")
    if amplitude_v <= 0:
        raise measure.MeasureError(f"ripple amplitude {amplitude_v:.4g} V is not positive")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz))


def worst_half(t, v, frequency_hz, t_start, t_stop):
    middle = t_start + round((t_stop - t_start) * frequency_hz / 2) / frequency_hz
    halves = [tone_amplitude(t, v, frequency_hz, t_start, middle), tone_amplitude(t, v, frequency_hz, middle, t_stop)]
    return max(halves), halves


def lock_point(points):
    """vctrl where the tuning curve meets the target, and the curve's slope there."""
    vctrl = characterize.preset_vctrl(points)
    if vctrl is None:
        return None
    volts, hertz = (np.array(values) for values in zip(*sorted(points)))
    fit = np.polyfit(volts, hertz, 2)
    slope = float(np.polyval(np.polyder(fit), vctrl))
    if not slope > 0:
        raise BenchError(f"oscillator gain {slope:.4g} Hz/V at {vctrl:.3f} V is not positive")
    return vctrl, slope


def net_charge_zero(phase_a, q_a, phase_b, q_b):
    """Divider phase (ps) where the line through two net-charge readings crosses zero."""
    for name, value in (("phase_a", phase_a), ("q_a", q_a), ("phase_b", phase_b), ("q_b", q_b)):
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} {value!r} is not finite")
    if q_b == q_a or phase_b == phase_a:
        raise measure.MeasureError("net charge does not move with the divider phase")
    return phase_a - q_a * (phase_b - phase_a) / (q_b - q_a)


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{match.group(1)}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"{match.group(1)}: non-finite value in {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"figures missing from the log: {', '.join(missing)}")
    return found


# OSCILLATOR
# The oscillator with its regulator, bias and next stages, vctrl held at each calibration tap in turn.

TUNE_STOP_S = 20e-9
TUNE_WINDOW_S = 10e-9
TUNE_VECTORS = {"out_p": "v(clk_out_p)", "out_n": "v(clk_out_n)", "vctrl": "v(vctrl)"}
TAPS_V = (0.55, 0.80, 1.05)
CENTRE_TAP = 1
# A band's taps lie at most about 22 MHz from its centre (90 MHz/V over 0.25 V), so a band whose
# centre is further than this from the target cannot hold it, and its other taps are not run.
OUTSIDE_HZ = 30e6


def oscillator_deck(setup, band, taps=range(len(TAPS_V))):
    standard = "" if "sky130_fd_sc_hd.spice" in setup.header.read_text() else f".include {characterize.STANDARD_CELLS}"
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)} | {"en": 1, "p_tspc": 1, "mod_tspc": 0, "d_retime": 0}
    slope = characterize.read_trims()[band]
    bits |= {f"vtc_trim{index}": (slope >> index) & 1 for index in range(2)}
    static = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())
    vco = ROOT / "circuits" / "sigtide_vco.spice"
    saved = " ".join(TUNE_VECTORS.values())
    runs = []
    for index in taps:
        volts = TAPS_V[index]
        runs.append(f"""alterparam vtune = {volts}
reset
tran {characterize.MAX_STEP_S:.3g} {TUNE_STOP_S:.4g} 0 {characterize.MAX_STEP_S:.3g}
wrdata tune{index}.txt {saved}""")
    sweep = "\n".join(runs)
    return f"""Sigtide oscillator gain at {setup.corner}
.include {setup.header}
{standard}
.include {setup.netlist}
.include {vco}

.param vtune=0.8

* SUPPLY AND STATIC LEVELS
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{static}

* BIAS, LDO, VARACTOR BIAS
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OSCILLATOR AND NEXT STAGES
* The first divider cell stands for the divider, since the cells after it run at a quarter of the rate or less.
xvco avdd 0 vreg vctrl vbias vtc ib_vco b0 b1 b2 b3 tank_p tank_n sigtide_vco
xcml avdd 0 tank_p tank_n ib_cml clk_out_p clk_out_n sigtide_cml
xdivbuf avdd 0 tank_p tank_n mmd_clk sigtide_div_buffer
xcell1 avdd 0 mmd_clk p_tspc mod_tspc mod_out cell1_out sigtide_div_cell_tspc
xretime vreg 0 tank_p tank_n d_retime div_clk sigtide_div_retime
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f

* WIRE LOADS
cw_tank_p tank_p 0 15f
cw_tank_n tank_n 0 15f
cw_vctrl vctrl 0 20f
cw_vbias vbias 0 10f
cw_mmd_clk mmd_clk 0 8f
cw_div_clk div_clk 0 15f
cw_vref vref 0 20f
cw_vcal_mid vcal_mid 0 15f

* CONTROL VOLTAGE
* vctrl is held through the on-resistance of the pump's calibration gate.
vtune tune 0 {{vtune}}
rtune tune vctrl 1k

* The tank starts 10 mV apart, so the oscillator needs no noise to start.
.ic v(tank_p)=0.715 v(tank_n)=0.705 v(vctrl)={{vtune}}

.option method=trap abstol=1e-9 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{sweep}
.endc
.end
"""


def tuning_points(setup, band, taps=range(len(TAPS_V))):
    taps = list(taps)
    name = f"tune_band{band}" + "".join(f"_tap{index}" for index in taps)
    deck_path = setup.folder / f"{name}.sp"
    files = [setup.folder / f"tune{index}.txt" for index in taps]
    for path in files:
        path.unlink(missing_ok=True)
    characterize.simulate(setup, name, oscillator_deck(setup, band, taps), files[-1].name, TUNE_VECTORS)
    points = []
    for path in files:
        waves = characterize.rename(measure.read_waves(path, list(TUNE_VECTORS.values())), TUNE_VECTORS)
        t_stop = waves["time"][-1]
        if abs(t_stop - TUNE_STOP_S) > 1e-3 * TUNE_STOP_S:
            raise BenchError(f"{path.name} ends at {t_stop:.4g} s, not {TUNE_STOP_S:.4g} s")
        t_start = t_stop - TUNE_WINDOW_S
        vctrl = measure.window_mean(waves["time"], waves["vctrl"], t_start, t_stop)
        points.append((vctrl, characterize.output_frequency(waves, t_start, t_stop)))
    if not deck_path.is_file():
        raise BenchError(f"{deck_path} was not written")
    return points


def oscillator_gain(setup, first_band=None):
    # Start in the band that the corner's committed fit puts nearest the target at 0.80 V and move by
    # the measured offset over one band step, so one or two runs find the band that holds the target.
    if first_band is None:
        first_band = oscillator.band_holding(characterize.fitted_frequencies(setup.corner, 0.80), characterize.TARGET_HZ)
    band = first_band
    tried = []
    for _ in range(BAND_TRIES):
        tried.append(band)
        middle = tuning_points(setup, band, [CENTRE_TAP])[0]
        centre = middle[1]
        if abs(centre - characterize.TARGET_HZ) <= OUTSIDE_HZ:
            ends = tuning_points(setup, band, [index for index in range(len(TAPS_V)) if index != CENTRE_TAP])
            found = lock_point(sorted(ends + [middle]))
            if found is not None:
                return band, *found
        move = round((characterize.TARGET_HZ - centre) / BAND_STEP_HZ) or (1 if centre < characterize.TARGET_HZ else -1)
        band = min(15, max(0, band + move))
        if band in tried:
            break
    raise BenchError(f"no band reaches {characterize.TARGET_HZ / 1e9:.4f} GHz in vctrl {characterize.VCTRL_RANGE_V} "
                     f"(bands tried {tried})")


# PUMP AT LOCK

def pump_deck(setup, vctrl_v):
    standard = "" if "sky130_fd_sc_hd.spice" in setup.header.read_text() else f".include {characterize.STANDARD_CELLS}"
    trim = {f"t{index}": (characterize.TRIM_CODE >> index) & 1 for index in range(loop.TRIM_BITS)}
    levels = {"en": 1, "pfd_en": 1, "cp_en": 1, "cal_en": 0, "cal_sel0": 0, "cal_sel1": 0} | trim
    levels |= {"vtc_trim0": 1, "vtc_trim1": 0}
    static = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in levels.items())
    cycles = (CHARGE_WINDOW_S[1] - CHARGE_WINDOW_S[0]) * REFERENCE_HZ
    window = "from={:.4g} to={:.4g}".format(*CHARGE_WINDOW_S)
    early = "from={:.4g} to={:.4g}".format(*EARLY_WINDOW_S)
    return f"""Sigtide reference spur at {setup.corner}
.include {setup.header}
{standard}
.include {setup.netlist}

.param phase=0 rhold=100

* SUPPLY AND STATIC LEVELS
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{static}

* BIAS, LDO, VARACTOR BIAS
xbias avdd 0 en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvtc_load vtc 0 300f
iload vreg 0 4m

* CLOCKS
* The divided clock swings to vreg as the retimer drives it, and phase (ps) places its edge after the reference.
vref_source ref_source 0 pulse(0 {{vdd}} 2n 100p 100p 4.9n 10n)
rref ref_source ref_clk 50
vdiv_source div_source 0 pulse(0 1.45 {{2n + phase * 1p}} 100p 100p 4.9n 10n)
rdiv div_source div_clk 500

* DETECTOR, PUMP, FILTER
xpfd vreg 0 pfd_en ref_clk div_clk up upb dn dnb sigtide_pfd
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl 0 sigtide_loop_filter

* VARACTORS ON VCTRL
* The tank is held at its common mode, so vctrl sees the varactors at their bias point without the swing.
xvar tank_p tank_n vctrl vbias vreg 0 sigtide_varactor
vtank tank_source 0 0.71
rtank_p tank_source tank_p 10
rtank_n tank_source tank_n 10

* WIRE LOADS
cw_div_clk div_clk 0 15f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vctrl vctrl 0 30f
cw_vref vref 0 20f
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f
cw_vbias vbias 0 10f

* HOLD
vhold hold 0 {vctrl_v:.5f}
rhold vctrl hold {{rhold}}
.ic v(vctrl)={vctrl_v:.5f} v(xlf.c1_top)={vctrl_v:.5f}

.option method=trap abstol=1e-9 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* NET CHARGE AGAINST DIVIDER PHASE
* The second phase is the zero expected at {GUESS_CURRENT_A * 1e6:.0f} uA, moved {SEARCH_STEP_PS} ps further out, so a secant
* through the two readings lands between them at any corner. Measured values live in the plot of their
* run, so each is kept in a variable.
alterparam phase = 0
reset
tran {MAX_STEP_S:.3g} {HOLD_STOP_S:.4g} 0 {MAX_STEP_S:.3g}
meas tran q_zero integ i(vhold) {window}
meas tran q_zero_early integ i(vhold) {early}
set q_zero_value = $&q_zero
set q_zero_early_value = $&q_zero_early
let guess = -$q_zero_value / ({cycles:g} * {GUESS_CURRENT_A:g} * 1e-12)
let phase_step_ps = guess + {SEARCH_STEP_PS} * (guess ge 0) - {SEARCH_STEP_PS} * (guess lt 0)
set phase_step_value = $&phase_step_ps

alterparam phase = $phase_step_value
reset
tran {MAX_STEP_S:.3g} {HOLD_STOP_S:.4g} 0 {MAX_STEP_S:.3g}
meas tran q_step integ i(vhold) {window}
meas tran q_step_early integ i(vhold) {early}
set q_step_value = $&q_step
set q_step_early_value = $&q_step_early
let phase_first_ps = -$q_zero_value * $phase_step_value / ($q_step_value - $q_zero_value)
set phase_first_value = $&phase_first_ps

alterparam phase = $phase_first_value
reset
tran {MAX_STEP_S:.3g} {HOLD_STOP_S:.4g} 0 {MAX_STEP_S:.3g}
meas tran q_first integ i(vhold) {window}
set q_first_value = $&q_first
let phase_lock_ps = $phase_step_value - $q_step_value * ($phase_first_value - $phase_step_value) / ($q_first_value - $q_step_value)
set phase_lock_value = $&phase_lock_ps

alterparam phase = $phase_lock_value
reset
tran {MAX_STEP_S:.3g} {HOLD_STOP_S:.4g} 0 {MAX_STEP_S:.3g}
meas tran q_lock integ i(vhold) {window}
meas tran vreg_v avg v(vreg) {window}
echo "q_zero = $q_zero_value"
echo "q_step = $q_step_value"
echo "q_first = $q_first_value"
echo "q_lock = $&q_lock"
echo "q_zero_early = $q_zero_early_value"
echo "q_step_early = $q_step_early_value"
echo "phase_step_ps = $phase_step_value"
echo "phase_first_ps = $phase_first_value"
echo "phase_lock_ps = $phase_lock_value"
echo "vreg_v = $&vreg_v"

* AT LOCK ON THE FILTER
alterparam rhold = 1e12
reset
tran {MAX_STEP_S:.3g} {SPUR_STOP_S:.4g} 0 {MAX_STEP_S:.3g}
wrdata {SPUR_WAVES} {' '.join(SPUR_VECTORS.values())}
.endc
.end
"""


def pump_at_lock(setup, vctrl_v):
    deck_path = setup.folder / "spur.sp"
    log_path = setup.folder / "spur.log"
    wave_path = setup.folder / SPUR_WAVES
    wave_path.unlink(missing_ok=True)
    waves = characterize.simulate(setup, "spur", pump_deck(setup, vctrl_v), SPUR_WAVES, SPUR_VECTORS)
    if not log_path.is_file() or not deck_path.is_file():
        raise BenchError(f"no log of {deck_path}")
    figures = read_figures(log_path.read_text(errors="replace"), SEARCH_FIGURES)
    return figures, waves


def step_phase(q_zero, cycles):
    guess = -q_zero / (cycles * GUESS_CURRENT_A * 1e-12)
    return guess + (SEARCH_STEP_PS if guess >= 0 else -SEARCH_STEP_PS)


def search_checks(figures):
    cycles = (CHARGE_WINDOW_S[1] - CHARGE_WINDOW_S[0]) * REFERENCE_HZ
    early_cycles = (EARLY_WINDOW_S[1] - EARLY_WINDOW_S[0]) * REFERENCE_HZ

    # The deck's own arithmetic is checked, since ngspice keeps an old value where a step fails.
    step = step_phase(figures["q_zero"], cycles)
    first = net_charge_zero(0.0, figures["q_zero"], step, figures["q_step"])
    lock = net_charge_zero(step, figures["q_step"], first, figures["q_first"])
    for name, expected in (("phase_step_ps", step), ("phase_first_ps", first), ("phase_lock_ps", lock)):
        if abs(figures[name] - expected) > 1e-3 * max(1.0, abs(expected)):
            raise BenchError(f"the deck placed the divider at {figures[name]:.4g} ps, not {expected:.4g} ps")

    slope = (figures["q_step"] - figures["q_zero"]) / step / cycles   # C a cycle per ps
    early = (figures["q_step_early"] - figures["q_zero_early"]) / step / early_cycles
    if not slope > 0:
        raise BenchError(f"net charge falls as the divider lags more ({slope:.4g} C/ps), so the detector is reversed")
    unsettled = 100 * abs(early / slope - 1)
    if unsettled > MAX_UNSETTLED_PCT:
        raise BenchError(f"net charge slope moved {unsettled:.3g}% between the two charge windows")
    local = (figures["q_first"] - figures["q_step"]) / (first - step) / cycles
    if not local > 0:
        raise BenchError(f"net charge falls as the divider lags more near lock ({local:.4g} C/ps)")
    residual_ps = figures["q_lock"] / cycles / local
    if abs(residual_ps) > MAX_RESIDUAL_PS:
        raise BenchError(f"net charge at the found phase is {residual_ps:.3g} ps of pump current, over {MAX_RESIDUAL_PS} ps")
    return {"static_offset_ps": lock, "residual_offset_ps": residual_ps,
            "detector_gain_ua": local / 1e-12 / 1e-6, "settle_pct": unsettled}


# BENCH

def run_spur(setup):
    band, vctrl, kvco = oscillator_gain(setup)
    search, waves = pump_at_lock(setup, vctrl)
    checks = search_checks(search)
    t, v = waves["time"], waves["vctrl"]
    if abs(t[-1] - SPUR_STOP_S) > 1e-3 * SPUR_STOP_S:
        raise BenchError(f"the spur run ended at {t[-1]:.4g} s, not {SPUR_STOP_S:.4g} s")
    amplitude, halves = worst_half(t, v, REFERENCE_HZ, SPUR_START_S, SPUR_STOP_S)
    return {
        "ref_spur_dbc": spur_dbc(kvco, amplitude),
        "ripple_uv": amplitude * 1e6,
        "ripple_half_change_pct": 100 * abs(halves[1] - halves[0]) / max(halves),
        "kvco_mhz_per_v": kvco / 1e6,
        "lock_band": band,
        "lock_vctrl_v": vctrl,
        "vreg_v": search["vreg_v"],
    } | checks


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Reference spur at lock from the detector, pump and filter.")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    if options.corner:
        environment.setdefault("SIGNOFF_CORNER", options.corner)
    try:
        setup = characterize.setup_from_environment(environment, "spur")
        figures = run_spur(setup)
        lines = characterize.figure_lines({name: float(value) for name, value in figures.items()}
                                          | {"cpu_minutes": characterize.cpu_minutes()})
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
