import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

import budget
import loop
import measure
import oscillator
import oscillator_fit
import spread
import step
import supply
import characterize
from characterize import BenchError, Setup

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("sigtide_vco", "sigtide_mmd", "sigtide_pll")
PARENT_FILES = [ROOT / "circuits" / f"{parent}.spice" for parent in PARENTS]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# OPERATING POINTS
VCTRL_POINTS_V = (0.40, 0.80, 1.20)
BUDGET_GAIN = 0.80           # the ripple budget reads the loop gain 20% low

# PUMP RUN
PUMP_LEAD_S = 1e-9           # reference ahead of and then behind the divided clock
PUMP_PERIOD_S = 1 / loop.REFERENCE_HZ
PUMP_FIRST_EDGE_S = 2e-9
PUMP_CYCLES = (10, 30)       # run lengths, the longer one only where the shorter has not settled
PUMP_SETTLED = 0.003         # largest change of Icp between the last two pairs of cycles
PUMP_DUMP_SETTLED_V = 1e-3   # largest dump node change over the last four cycles
PUMP_STEP_S = 20e-12

# FILTER FIT
# The varactor's gate resistor and coupling capacitor put a corner of their own into the control node,
# which bends it by more than 1% above about 8 MHz, so the fit stops at 5 MHz: above the filter's pole
# at every corner and three times the highest unity gain.
FILTER_SWEEP = "dec 20 10k 5meg"
FILTER_FIT_ERROR = 0.01      # largest relative error of the fitted impedance
# Without the varactors the resistor's own spread capacitance shows, 1.0% off at ss_hot. The node
# feeds only the step comparison, whose row allows 20%.
NODE_FIT_ERROR = 0.02
SHUNT_OHM = 1e11             # 100 Gohm from every node to ground lets the operating point converge at ff_cold

# SUPPLY RIPPLE
RIPPLE_AMPLITUDE_V = 0.02
RIPPLE_LOW_HZ = 100e3
RIPPLE_HIGH_HZ = 50e6
RIPPLE_POINTS = 24
RIPPLE_TABLE = "ripple.txt"      # for the datasheet

# The longest run, the pump's 30 cycles, takes about a CPU minute.
RUN_TIMEOUT_S = 300


# SETUP

def setup_from_environment(environment):
    return characterize.setup_from_environment(environment, "model")


def includes(setup, parents=False):
    lines = [f".include {setup.header}"]
    if "sky130_fd_sc_hd.spice" not in setup.header.read_text():
        lines.append(f".include {STANDARD_CELLS}")
    lines.append(f".include {setup.netlist}")
    if parents:
        lines += [f".include {path}" for path in PARENT_FILES]
    return "\n".join(lines)


# SIMULATION

def simulate(setup, name, deck, outputs):
    characterize.run_ngspice(setup.folder, name, deck, outputs, RUN_TIMEOUT_S)
    return [setup.folder / output for output in outputs]


def read_table(path, scale, names):
    return characterize.read_table(path, scale, names)


# FILTER

FILTER_TABLE = "filter_{index}.txt"


def filter_deck(setup, vctrl_v, table_file, band, oscillator=True):
    # vctrl's impedance as the loop sees it: the filter, the oscillator with its varactors, well and
    # wiring in the lock band, and the pump in tri-state, each biased by its own blocks. Without the
    # oscillator it is the node of the loop bench's settling run, whose oscillator is behavioural.
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits |= {f"t{index}": 0 for index in range(loop.TRIM_BITS)}
    slope = characterize.read_trims()[band]
    bits |= {f"vtc_trim{index}": (slope >> index) & 1 for index in range(2)}
    bits |= {"cal_en": 0, "cal_sel0": 0, "cal_sel1": 0, "pfd_en": 0, "cp_en": 1, "ldo_en": 1}
    levels = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())
    oscillator_lines = """xvco avdd 0 vreg vctrl vbias vtc ib_vco b0 b1 b2 b3 tank_p tank_n sigtide_vco
cw_tank_p tank_p 0 15f
cw_tank_n tank_n 0 15f"""
    return f"""Sigtide control node impedance at {setup.corner}
{includes(setup, parents=True)}

* SUPPLY AND STATIC LOGIC LEVELS
* pfd_en low holds up and dn inactive, so the pump is in tri-state.
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{levels}
rref ref_clk 0 50
rdiv div_clk 0 50

* BLOCKS ON VCTRL
xbias avdd 0 ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
{oscillator_lines if oscillator else "cvtc_load vtc 0 300f"}
xpfd vreg 0 pfd_en ref_clk div_clk up upb dn dnb sigtide_pfd
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl 0 sigtide_loop_filter
cw_vctrl vctrl 0 {"20f" if oscillator else "30f"}

* The drive source reads the impedance, and its DC level sets the control voltage.
vdrive drive 0 dc {vctrl_v:.4g} ac 1
vsense drive vctrl 0

.option klu rshunt={SHUNT_OHM:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac {FILTER_SWEEP}
let z = v(vctrl) / i(vsense)
let z_real = real(z)
let z_imag = imag(z)
wrdata {table_file} z_real z_imag
.endc
.end
"""


def fit_filter(f_hz, impedance, tolerance=FILTER_FIT_ERROR):
    # Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in a = R C1, b = C1 + C2 and c = R C1 C2.
    # Each equation is divided by |Y|, so every frequency counts by its relative error.
    f_hz = np.asarray(f_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if f_hz.size < 3 or impedance.shape != f_hz.shape or np.any(impedance == 0):
        raise BenchError(f"filter fit needs three or more nonzero points, has {f_hz.size}")
    omega = 2 * math.pi * f_hz
    admittance = 1 / impedance
    rows = np.stack([-1j * omega * admittance, 1j * omega, -(omega ** 2) + 0j], axis=1) / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    scale = np.array([1e-7, 1e-11, 1e-18])
    system = np.concatenate([rows.real, rows.imag]) * scale
    solution, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    a, b, c = solution * scale
    if not (a > 0 and b > 0 and c > 0):
        raise BenchError(f"the impedance is not that of R with C1 in parallel with C2 (fit {a:.3g}, {b:.3g}, {c:.3g})")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise BenchError(f"fitted C1 of {c1:.3g} F is not positive")
    r = a / c1

    model = loop.Loop(1.0, 1.0, r, c1, c2).filter_impedance(f_hz)
    error = float(np.max(np.abs(model / impedance - 1)))
    if error > tolerance:
        raise BenchError(f"the fitted filter is {100 * error:.2g}% off the simulated impedance")
    return r, c1, c2, error


def measure_node(setup, vctrl_v):
    # The settling run's control node: pump in tri-state, filter and wiring, no varactors
    name = "node.txt"
    (path,) = simulate(setup, "node", filter_deck(setup, vctrl_v, name, 0, oscillator=False), [name])
    table = read_table(path, "frequency", ["z_real", "z_imag"])
    return fit_filter(table["frequency"], table["z_real"] + 1j * table["z_imag"], NODE_FIT_ERROR)


def measure_filter(setup, band):
    fits = {}
    for index, vctrl in enumerate(VCTRL_POINTS_V):
        name = FILTER_TABLE.format(index=index)
        (path,) = simulate(setup, f"filter_{index}", filter_deck(setup, vctrl, name, band), [name])
        table = read_table(path, "frequency", ["z_real", "z_imag"])
        fits[vctrl] = fit_filter(table["frequency"], table["z_real"] + 1j * table["z_imag"])
    return fits


# PUMP

PUMP_WAVES = "pump_{index}.txt"
PUMP_VECTORS = ["i(vhold)", "v(xcp.dump)"]


def divider_edges(lead_s, cycles):
    # The divided clock alternates behind and ahead of the reference by lead_s, so the dump node
    # carries no average current and one run gives both slopes.
    levels = ["0 0"]
    for cycle in range(cycles):
        rise = PUMP_FIRST_EDGE_S + cycle * PUMP_PERIOD_S + (lead_s if cycle % 2 == 0 else -lead_s)
        fall = rise + PUMP_PERIOD_S / 2
        levels.append(f"{rise:.6g} 0 {rise + 100e-12:.6g} 1.45 {fall:.6g} 1.45 {fall + 100e-12:.6g} 0")
    return "pwl(" + " ".join(levels) + ")"


def pump_deck(setup, trim_code, vctrl_v, wave_file, cycles, lead_s=PUMP_LEAD_S):
    # Logic outputs are static levels through 1 kohm. The divided clock swings to vreg, as from the retimer.
    bits = {f"t{index}": (trim_code >> index) & 1 for index in range(loop.TRIM_BITS)}
    bits |= {"vtc_trim0": 1, "vtc_trim1": 0}
    bits |= {"cal_en": 0, "cal_sel0": 0, "cal_sel1": 0, "pfd_en": 1, "cp_en": 1, "ldo_en": 1}
    levels = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())
    stop = PUMP_FIRST_EDGE_S + cycles * PUMP_PERIOD_S
    return f"""Sigtide pump current at {setup.corner}
{includes(setup)}

* SUPPLY
vavdd avdd_source 0 {{vdd}}
ravdd avdd_source avdd 50m

* STATIC LOGIC LEVELS
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{levels}

* BIAS, REGULATOR AND VARACTOR BIAS
* The tail inputs of the oscillator core and CML buffer are their diode devices.
xbias avdd 0 ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtc_load vtc 0 300f

* CLOCKS
vref_source ref_source 0 pulse(0 {{vdd}} {PUMP_FIRST_EDGE_S:.6g} 100p 100p 4.9n {PUMP_PERIOD_S:.6g})
rref ref_source ref_clk 50
vdiv_source div_source 0 {divider_edges(lead_s, cycles)}
rdiv div_source div_clk 50

* DETECTOR, PUMP AND FILTER
xpfd vreg 0 pfd_en ref_clk div_clk up upb dn dnb sigtide_pfd
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi vctrl sigtide_cp
xlf vctrl 0 sigtide_loop_filter
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vctrl vctrl 0 20f
cw_vref vref 0 20f
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f

* OUTPUT HOLD
* The pump's charge is read from this source, so its resistance stays small.
vhold hold 0 {vctrl_v:.4g}
rhold vctrl hold 10

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {PUMP_STEP_S:.3g} {stop:.6g} 0 {PUMP_STEP_S:.3g}
linearize {' '.join(PUMP_VECTORS)}
wrdata {wave_file} {' '.join(PUMP_VECTORS)}
.endc
.end
"""


def cycle_window(cycle):
    # From mid-cycle to mid-cycle, between the pump's pulses
    start = PUMP_FIRST_EDGE_S + (cycle - 0.5) * PUMP_PERIOD_S
    return start, start + PUMP_PERIOD_S


def charge_per_cycle(waves, cycle):
    t_start, t_stop = cycle_window(cycle)
    return measure.window_mean(waves["time"], waves["i(vhold)"], t_start, t_stop) * PUMP_PERIOD_S


class PumpNotSettled(BenchError):
    pass


def dump_drift_v(waves, cycles):
    # Dump node change over the last four cycles, sampled mid-cycle
    t_start = cycle_window(cycles - 4)[0]
    t_stop = cycle_window(cycles - 1)[1]
    dump = waves["v(xcp.dump)"]
    return float(np.interp(t_stop, waves["time"], dump) - np.interp(t_start, waves["time"], dump))


def pump_current(waves, cycles, lead_s=PUMP_LEAD_S):
    # Icp is the charge of a leading cycle less that of the lagging one after it, over twice the lead.
    # The last pair counts once the dump node has stopped and the pair before agrees with it.
    last = cycles - 2 if cycles % 2 == 0 else cycles - 3
    earlier, later = ((charge_per_cycle(waves, first) - charge_per_cycle(waves, first + 1)) / (2 * lead_s)
                      for first in (last - 2, last))
    if not later > 0:
        raise BenchError(f"the pump delivers {later * 1e6:.4g} uA, not a positive current, for a leading reference")
    drift = dump_drift_v(waves, cycles)
    if abs(later - earlier) > PUMP_SETTLED * later or abs(drift) > PUMP_DUMP_SETTLED_V:
        raise PumpNotSettled(f"the pump has not settled in {cycles} cycles: {earlier * 1e6:.4g} then "
                             f"{later * 1e6:.4g} uA, dump node moving {drift * 1e3:.3g} mV")
    return later, drift


def bracketing_points(vctrl_v, points=VCTRL_POINTS_V):
    """The points that linear interpolation at vctrl_v reads: its two neighbours, or the nearer end."""
    points = sorted(points)
    if vctrl_v <= points[0]:
        return [points[0]]
    if vctrl_v >= points[-1]:
        return [points[-1]]
    upper = next(index for index, point in enumerate(points) if point >= vctrl_v)
    return points[upper - 1:upper + 1]


def measure_pump(setup, trim_code, levels=VCTRL_POINTS_V):
    results = {}
    for index, vctrl in enumerate(VCTRL_POINTS_V):
        if vctrl not in levels:
            continue
        for cycles in PUMP_CYCLES:
            name = PUMP_WAVES.format(index=index)
            deck = pump_deck(setup, trim_code, vctrl, name, cycles)
            (path,) = simulate(setup, f"pump_{index}_{cycles}", deck, [name])
            try:
                results[vctrl] = (*pump_current(measure.read_waves(path, PUMP_VECTORS), cycles), cycles)
                break
            except PumpNotSettled:
                if cycles == PUMP_CYCLES[-1]:
                    raise
    return results


# REPORT

def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def point_name(vctrl_v):
    return f"{vctrl_v:.2f}".replace(".", "p")


def figure_lines(figures):
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise BenchError(f"{name} has no finite value")
        lines.append(f"{name} = {value:.6g}")
    return lines


# OSCILLATOR GAIN

KVCO_STEP_V = 0.05           # half the span of each local slope
CAL_MID_V = 0.80
SPREAD_TOP_HZ = 28.0 * loop.REFERENCE_HZ      # fraction at 0xFFFFFF, to 0.06 ppm
SPREAD_BOTTOM_HZ = 27.86 * loop.REFERENCE_HZ  # 0.5% below the top


def kvco_volts():
    # Both calibration taps, and a pair either side of every operating point
    volts = set(loop.CAL_TAPS_V)
    for vctrl in VCTRL_POINTS_V:
        volts |= {round(vctrl - KVCO_STEP_V, 4), round(vctrl + KVCO_STEP_V, 4)}
    return sorted(volts)


def fitted_band(corner, target_hz, fits=characterize.FITS):
    """Band nearest the target at 0.80 V in the committed oscillator fit of the corner."""
    return oscillator.band_holding(characterize.fitted_frequencies(corner, 0.80, fits), target_hz)


def oscillator_points(setup):
    # The lock band read at every level in a run of its own, each on the same schedule from start-up,
    # so the start-up creep and the gate's start-up charge are the same in every reading and drop out
    # of each slope. A long sweep instead lifts vbias with every step and bends its top down. The
    # search starts at the fit's band, so that it usually needs that band and one neighbour only.
    band, _ = oscillator.find_band(setup, loop.OUTPUT_HZ, first_band=fitted_band(setup.corner, loop.OUTPUT_HZ))
    volts = kvco_volts()
    readings = []
    for level in volts:
        run = oscillator.run_band(setup, band, [level], name=f"kvco_band{band}_{point_name(level)}")
        readings += [(reading.vctrl_v, reading.frequency_hz) for reading in run.readings]
    if len(readings) != len(volts):
        raise BenchError(f"{len(readings)} oscillator readings for {len(volts)} levels")
    return band, list(zip(volts, readings))


def reading_at(points, level_v):
    for level, reading in points:
        if abs(level - level_v) < 1e-6:
            return reading
    raise BenchError(f"no oscillator reading at {level_v:.3f} V among {[round(level, 3) for level, _ in points]}")


def local_kvco(points, vctrl_v, step_v=KVCO_STEP_V):
    (v_low, f_low), (v_high, f_high) = reading_at(points, vctrl_v - step_v), reading_at(points, vctrl_v + step_v)
    if not v_high - v_low > step_v:
        raise BenchError(f"vctrl reached {v_low:.4f} and {v_high:.4f} V around {vctrl_v:.2f} V")
    slope = (f_high - f_low) / (v_high - v_low)
    if not slope > 0:
        raise BenchError(f"the oscillator does not tune up at {vctrl_v:.2f} V ({f_low / 1e9:.5f} to {f_high / 1e9:.5f} GHz)")
    return slope


def calibration_kvco(points):
    # Frequencies at exactly the two taps, interpolated between the readings, as the sequencer counts them
    volts, hertz = (np.array(values) for values in zip(*sorted(reading for _, reading in points)))
    low, high = loop.CAL_TAPS_V
    if not (volts[0] <= low and high <= volts[-1]) or np.any(np.diff(volts) <= 0):
        raise BenchError(f"oscillator readings from {volts[0]:.3f} to {volts[-1]:.3f} V do not span both taps in order")
    kvco = loop.tap_kvco(float(np.interp(low, volts, hertz)), float(np.interp(high, volts, hertz)))
    if not kvco > 0:
        raise BenchError(f"the oscillator does not tune up between the taps ({kvco / 1e6:.4g} MHz/V)")
    return kvco


def tap_frequencies(points):
    # Frequencies at the three calibration taps, interpolated between the readings
    volts, hertz = (np.array(values) for values in zip(*sorted(reading for _, reading in points)))
    return [float(np.interp(level, volts, hertz)) for level in (loop.CAL_TAPS_V[0], CAL_MID_V, loop.CAL_TAPS_V[1])]


def spread_end(points, f_hz):
    # vctrl where the lock band gives f_hz, and the slope of the readings' segment that holds it
    volts, hertz = (np.array(values) for values in zip(*sorted(reading for _, reading in points)))
    if not hertz[0] <= f_hz <= hertz[-1]:
        raise BenchError(f"the lock band spans {hertz[0] / 1e9:.5f} to {hertz[-1] / 1e9:.5f} GHz, "
                         f"not the spread end at {f_hz / 1e9:.5f} GHz")
    vctrl = float(np.interp(f_hz, hertz, volts))
    segment = min(max(int(np.searchsorted(volts, vctrl)), 1), volts.size - 1)
    slope = (hertz[segment] - hertz[segment - 1]) / (volts[segment] - volts[segment - 1])
    return vctrl, float(slope)


# LOOP FIGURES

def segment_kvco(points):
    # Slope between each pair of neighbouring readings, placed at the pair's mid level
    volts, hertz = (np.array(values) for values in zip(*sorted(reading for _, reading in points)))
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise BenchError("the oscillator readings do not rise in vctrl")
    slopes = np.diff(hertz) / np.diff(volts)
    if np.any(slopes <= 0):
        raise BenchError(f"the oscillator does not tune up everywhere (slopes {np.round(slopes / 1e6, 1)} MHz/V)")
    return (volts[:-1] + volts[1:]) / 2, slopes


def vctrl_at(points, f_hz):
    # Level at which the lock band gives f_hz, held inside the pump's compliance range
    volts, hertz = (np.array(values) for values in zip(*sorted(reading for _, reading in points)))
    return float(np.clip(np.interp(f_hz, hertz, volts), VCTRL_POINTS_V[0], VCTRL_POINTS_V[-1]))


def operating_points(points, code, pump, filters):
    # Every place the locked loop can sit: under each half's trim, from where acceptance and the
    # residual drift let the loop go, through every measured slope in between. Icp is the measured
    # current at the bench's code, scaled to the half's code, and the filter is the nearest fit.
    taps = tap_frequencies(points)
    centres, slopes = segment_kvco(points)
    levels = sorted(pump)
    loops, figures = {}, []
    for half, (f_from, f_to) in loop.half_reach_hz(*taps).items():
        target = taps[1] + (loop.COUNT_HZ if half == "high" else -loop.COUNT_HZ)
        half_code = loop.trim_code(loop.half_kvco(*taps, target))
        v_from, v_to = vctrl_at(points, f_from), vctrl_at(points, f_to)
        figures += [(f"reach_{half}_from_mhz", f_from / 1e6), (f"reach_{half}_to_mhz", f_to / 1e6),
                    (f"reach_{half}_from_v", v_from), (f"reach_{half}_to_v", v_to), (f"icp_trim_{half}", half_code)]
        for vctrl in sorted({v_from, v_to} | {float(level) for level in centres if v_from < level < v_to}):
            name = f"{half}_{point_name(vctrl)}"
            if name in loops:
                continue
            icp = float(np.interp(vctrl, levels, [pump[level] for level in levels]))
            icp *= loop.trim_factor(half_code) / loop.trim_factor(code)
            r, c1, c2 = filters[min(VCTRL_POINTS_V, key=lambda level: abs(level - vctrl))][:3]
            loops[name] = loop.Loop(icp, float(np.interp(vctrl, centres, slopes)), r, c1, c2)
    return loops, figures


def acceptance_figures(points):
    # How the operating points follow from the acceptance rule: the tap counts' range widened by the
    # extension, the edges that the spread ends must fall inside (less the drift margin), and the lock
    # point range once the residual drift and a compare count are added back
    f_low, f_mid, f_high = tap_frequencies(points)
    low_hz, high_hz = loop.reach_hz(f_low, f_mid, f_high)
    extension = loop.extension_hz(f_low, f_high)
    counts = loop.half_counts(f_low, f_mid, f_high)
    return [("accept_tap_low_mhz", f_low / 1e6), ("accept_tap_mid_mhz", f_mid / 1e6), ("accept_tap_high_mhz", f_high / 1e6),
            ("accept_half_count_low", counts[0]), ("accept_half_count_high", counts[1]),
            ("accept_extension_mhz", extension / 1e6),
            ("accept_window_low_mhz", (f_low - extension) / 1e6), ("accept_window_high_mhz", (f_high + extension) / 1e6),
            ("accept_edge_low_mhz", (f_low - extension + loop.DRIFT_MARGIN_HZ) / 1e6),
            ("accept_edge_high_mhz", (f_high + extension - loop.DRIFT_MARGIN_HZ) / 1e6),
            ("accept_drift_margin_mhz", loop.DRIFT_MARGIN_HZ / 1e6), ("accept_residual_drift_mhz", loop.RESIDUAL_DRIFT_HZ / 1e6),
            ("accept_reach_low_mhz", low_hz / 1e6), ("accept_reach_high_mhz", high_hz / 1e6),
            ("lock_point_low_v", vctrl_at(points, low_hz)), ("lock_point_high_v", vctrl_at(points, high_hz))]


def gain_ratio_figures(loops, figures, points):
    # The operating points' ratio with the carried factors on it, each printed beside it
    gains = [case.gain() for case in loops.values()]
    if not gains:
        raise BenchError("no operating points for the gain ratio")
    values = dict(figures)
    missing = [name for name in ("icp_trim_low", "icp_trim_high") if name not in values]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} for the carried trim step")
    codes = [int(values["icp_trim_low"]), int(values["icp_trim_high"])]
    factors = loop.carried_factors(codes, loop.half_counts(*tap_frequencies(points)))
    ratio = max(gains) / min(gains)
    carried = math.prod(factors.values())
    return ([(f"gain_carried_{name}", value) for name, value in factors.items()]
            + [("gain_carried", carried), ("gain_ratio_points", ratio), ("gain_ratio", ratio * carried)])


def spread_loops(points, pump, filters):
    # The loop at both ends of the down-spread in the lock band, with the pump current interpolated
    # to each end's vctrl and the filter fitted at the nearest point
    loops = {}
    for name, f_hz in (("spread_top", SPREAD_TOP_HZ), ("spread_bottom", SPREAD_BOTTOM_HZ)):
        vctrl, kvco = spread_end(points, f_hz)
        icp = float(np.interp(vctrl, VCTRL_POINTS_V, [pump[level] for level in VCTRL_POINTS_V]))
        nearest = min(VCTRL_POINTS_V, key=lambda level: abs(level - vctrl))
        r, c1, c2 = filters[nearest][:3]
        loops[name] = (vctrl, loop.Loop(icp, kvco, r, c1, c2))
    return loops


def budget_loop(filters):
    # Loop gain 20% under the product that calibration aims at, with the filter at the band centre
    r, c1, c2 = filters[VCTRL_POINTS_V[1]][:3]
    icp = BUDGET_GAIN * loop.NOMINAL_PRODUCT / loop.NOMINAL_KVCO_HZ_PER_V
    return loop.Loop(icp, loop.NOMINAL_KVCO_HZ_PER_V, r, c1, c2)


def ripple_frequencies():
    return np.logspace(math.log10(RIPPLE_LOW_HZ), math.log10(RIPPLE_HIGH_HZ), RIPPLE_POINTS)


def supply_transfer(setup, f_hz):
    # Open-loop avdd to frequency over every path, the CML buffer's delay per volt of avdd, and the
    # supply bench's own figures from the same runs
    figures, result = supply.bench(setup, f_hz)
    if result is None or not np.allclose(result.frequencies_hz, f_hz):
        raise BenchError("the supply transfer came back at other frequencies")
    return np.asarray(result.total), float(result.cml_delay_s_per_v), figures


def ripple_figures(loops, f_hz, transfer_hz_per_v):
    # Worst over the loops at each frequency, then over frequency
    jitter = np.max([loop.ripple_jitter_pp_s(case, f_hz, transfer_hz_per_v, RIPPLE_AMPLITUDE_V) for case in loops], axis=0)
    worst, worst_f = loop.worst(jitter, list(f_hz))
    return jitter, worst, worst_f


def write_ripple(path, f_hz, transfer_hz_per_v, jitter_s):
    """Supply transfer and worst ripple jitter at each frequency, a table with a frequency scale."""
    characterize.write_table(path, {"frequency": f_hz, "transfer_mhz_per_v": np.abs(transfer_hz_per_v) / 1e6,
                                    "ripple_pp_ps": np.asarray(jitter_s) * 1e12})


def loop_figures(loops):
    figures = []
    for name, case in loops.items():
        figures += [
            (f"kvco_{name}_mhz_per_v", case.kvco_hz_per_v / 1e6),
            (f"unity_gain_{name}_mhz", case.unity_gain_hz() / 1e6),
            (f"bandwidth_{name}_mhz", case.bandwidth_hz() / 1e6),
            (f"phase_margin_{name}_deg", case.phase_margin_deg()),
            (f"gain_{name}", case.gain()),
            (f"kick_{name}_mhz", case.kick_hz() / 1e6),
        ]
    gains = [case.gain() for case in loops.values()]
    highest = max(loops.values(), key=lambda case: case.gain())
    figures += [("loop_gain_max", max(gains)), ("loop_gain_min", min(gains)), ("loop_gain_ratio", max(gains) / min(gains)),
                ("kick_mhz", max(case.kick_hz() for case in loops.values()) / 1e6),
                ("kick_highest_gain_mhz", highest.kick_hz() / 1e6)]
    for case in loops.values():
        figures.append(("bandwidth_mhz", case.bandwidth_hz() / 1e6))
    for case in loops.values():
        figures.append(("phase_margin_deg", case.phase_margin_deg()))
    return figures


def write_parameters(path, case):
    Path(path).write_text(
        f"icp_ua = {case.icp_a * 1e6:.6g}\nkvco_mhz_per_v = {case.kvco_hz_per_v / 1e6:.6g}\n"
        f"r_kohm = {case.r_ohm / 1e3:.6g}\nc1_pf = {case.c1_f * 1e12:.6g}\nc2_pf = {case.c2_f * 1e12:.6g}\n")


# REAL-NUMBER MODEL AT THE CORNER
# The corner's committed fit of all 16 bands, with the lock band fitted again to this bench's
# readings, and the pump current and the filter as measured here.

MODEL_PARAMETERS = "model_parameters.txt"


def model_parameters(setup, band, points, icp_a, code, filter_rc):
    base = characterize.FITS / f"{setup.corner}.txt"
    values = step.read_parameters(base)
    refit, worst_hz = oscillator_fit.refit_band(values, band, [reading for _, reading in points])
    r, c1, c2 = filter_rc
    measured = refit | {"cp_current_factor": icp_a / (loop.NOMINAL_ICP_A * loop.trim_factor(code)),
                        "filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_f": c2}
    path = setup.folder / MODEL_PARAMETERS
    step.write_parameters(base, measured, path)
    return path, worst_hz


# BENCH

def run(setup):
    band, points = oscillator_points(setup)
    kvco_average = calibration_kvco(points)
    kvco_trim = loop.half_kvco(*tap_frequencies(points), loop.OUTPUT_HZ)
    code = loop.trim_code(kvco_trim)

    pump = measure_pump(setup, code)
    filters = measure_filter(setup, band)
    currents = {vctrl: pump[vctrl][0] for vctrl in VCTRL_POINTS_V}
    loops, reach = operating_points(points, code, currents, filters)
    ends = spread_loops(points, currents, filters)
    loops |= {name: case for name, (_, case) in ends.items()}
    for name, case in loops.items():
        write_parameters(setup.folder / f"loop_{name}.txt", case)

    middle = VCTRL_POINTS_V[1]
    parameters, band_fit_mhz = model_parameters(setup, band, points, pump[middle][0], code, filters[middle][:3])

    f_hz = ripple_frequencies()
    transfer, cml_delay_s_per_v, supply_figures = supply_transfer(setup, f_hz)
    ripple_loops = list(loops.values()) + [budget_loop(filters)]
    jitter, worst_jitter, worst_f = ripple_figures(ripple_loops, f_hz, transfer)
    write_ripple(setup.folder / RIPPLE_TABLE, f_hz, transfer, jitter)

    figures = [("lock_band", band), ("kvco_average_mhz_per_v", kvco_average / 1e6),
               ("kvco_trim_mhz_per_v", kvco_trim / 1e6), ("icp_trim", code)]
    figures += [(f"vctrl_{name}_v", vctrl) for name, (vctrl, _) in ends.items()]
    figures += acceptance_figures(points)
    # The reach takes the placement budget's residual drift. The fit's drift over the whole temperature
    # range at fixed vctrl is printed beside it, since the compensation that must bring it down is not in.
    fitted_drift = step.read_parameters(characterize.FITS / f"{setup.corner}.txt")["osc_drift_hz_per_c"]
    figures += [("osc_drift_full_range_mhz", fitted_drift * oscillator_fit.DRIFT_SPAN_C / 1e6)]
    figures += reach
    figures += [("model_band_fit_error_mhz", band_fit_mhz)]
    for vctrl in VCTRL_POINTS_V:
        r, c1, c2, error = filters[vctrl]
        name = point_name(vctrl)
        figures += [
            (f"icp_{name}_ua", pump[vctrl][0] * 1e6),
            (f"dump_drift_{name}_mv", pump[vctrl][1] * 1e3),
            (f"pump_cycles_{name}", pump[vctrl][2]),
            (f"r_{name}_kohm", r / 1e3),
            (f"c1_{name}_pf", c1 * 1e12),
            (f"c2_{name}_pf", c2 * 1e12),
            (f"filter_fit_error_{name}_pct", error * 100),
        ]
    centre = loop.Loop(loop.NOMINAL_ICP_A, loop.NOMINAL_KVCO_HZ_PER_V, *filters[VCTRL_POINTS_V[1]][:3])
    figures += [("zero_mhz", centre.zero_hz / 1e6), ("pole_mhz", centre.pole_hz / 1e6)]
    figures += loop_figures(loops)
    figures += gain_ratio_figures(loops, reach, points)
    for f, transfer_value, value in zip(f_hz, transfer, jitter):
        name = f"{f / 1e3:.0f}khz"
        figures += [(f"supply_{name}_mhz_per_v", abs(transfer_value) / 1e6), (f"ripple_{name}_pp_ps", value * 1e12)]
    # The CML buffer's share is printed beside the row, not in it.
    cml_pp = loop.delay_jitter_pp_s(cml_delay_s_per_v, RIPPLE_AMPLITUDE_V)
    figures += [("ripple_worst_mhz", worst_f / 1e6), ("ripple_jitter_pp_ps", worst_jitter * 1e12),
                ("ripple_cml_pp_ps", cml_pp * 1e12), ("ripple_with_cml_pp_ps", (worst_jitter + cml_pp) * 1e12)]
    figures += [(f"supply_{name}", value) for name, value in supply_figures.items()]

    # Random jitter, estimated from device noise and simulated sensitivities, worst of the loops
    figures += budget.run(setup, band, points, code, loops)

    # Spread, lock time from cold start and the cold-then-hot case, on the real-number model with
    # the logic, from the parameters measured here
    figures += list(spread.run_spread(setup.folder / "spread", parameters).items())
    return figures


def main(environment):
    try:
        setup = setup_from_environment(environment)
        figures = run(setup)
        lines = figure_lines(figures + [("cpu_minutes", cpu_minutes())])
    except (BenchError, loop.LoopError, measure.MeasureError, OSError, spread.SpreadError, step.StepError,
            oscillator_fit.FitError) as error:
        print(f"characterize model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
