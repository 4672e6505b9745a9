import math
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import characterize
import loop
import oscillator
from characterize import BenchError

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = characterize.STANDARD_CELLS
BOLTZMANN = 1.380649e-23

# INTEGRATION BAND
BAND_HZ = (10e3, 50e6)
GRID_POINTS = 2000
NOISE_SWEEP = "dec 10 1k 100meg"   # wider than the band, so the band never needs extrapolation

# MODULATOR
MASH_BITS = 24
FRACTION = loop.RATIO - math.floor(loop.RATIO)
MASH_ORDER = 3
FOLDING_SAMPLES = 1 << 17
FOLDING_SEGMENT = 1 << 14

# PUMP
# At lock both sources conduct only for the reset pulse, about 0.6 ns at tt and 0.7 ns at ss_hot
# (doc/notes/pfd-reset-delay.md). The longer one is taken at every corner.
PUMP_PULSE_S = 0.7e-9
MISMATCH_FLOOR = 0.02        # the pump's charge mismatch budget; a smaller static mismatch is not used

# REFERENCE PATH
# Inverter-like stages whose edges set the detector's comparison: reference buffer 2 and its flop 3,
# retimer clock chain 4 and flop 3, the detector's divided-clock buffer 2 and its flop 3.
EDGE_STAGES = 17
EDGE_NOISE_SWEEP = "dec 10 1k 100g"

# OSCILLATOR KICKS
# Each kick moves 20 fC from n to p, about 1% of the tank's charge swing, and is 4 ps long.
KICKS = 30
KICK_SPACING_CYCLES = 12
KICK_SKIP_CYCLES = 6         # left out after each kick while the amplitude recovers
MAX_PHASE_GAP = 0.2          # largest share of the cycle between neighbouring kick phases
KICK_CHARGE_C = 20e-15
KICK_WIDTH_S = 4e-12
KICK_EDGE_S = 1e-12
KICK_START_S = 55e-9         # after the start-up and the first gate bias settling
BIAS_POINTS = 8              # frozen bias points over one cycle for the core's .noise
VREG_STEP_SETTLE_S = 30e-9
VREG_READ_S = 5e-9
CORE_CURRENT_A = 3.5e-3      # load on the LDO in its noise run, the core's current from vreg

RUN_TIMEOUT_S = 300
PHASE_NOISE = "phase_noise.txt"   # each source at the worst operating point, for the datasheet


class BudgetError(BenchError):
    pass


# INTEGRATION

def band_grid(points=GRID_POINTS):
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], points)


def integrated_rms(f_hz, psd):
    # Square root of the integral of a one-sided PSD over the given grid
    f_hz, psd = np.asarray(f_hz, dtype=float), np.asarray(psd, dtype=float)
    if f_hz.ndim != 1 or f_hz.size < 2 or psd.shape != f_hz.shape:
        raise BudgetError(f"{f_hz.size} frequencies against {psd.size} densities")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0) and np.all(np.diff(f_hz) > 0)):
        raise BudgetError("densities must be finite and non-negative on a rising grid")
    return math.sqrt(float(np.trapezoid(psd, f_hz)))


def spectrum_on(f_hz, table_f_hz, density):
    # Log-log interpolation of a density onto f_hz, which must lie inside the table
    table_f_hz, density = np.asarray(table_f_hz, dtype=float), np.asarray(density, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.min() < table_f_hz[0] * (1 - 1e-9) or f_hz.max() > table_f_hz[-1] * (1 + 1e-9):
        raise BudgetError(f"the table spans {table_f_hz[0]:.3g} to {table_f_hz[-1]:.3g} Hz, not {f_hz.min():.3g} to {f_hz.max():.3g}")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(f_hz), np.log(table_f_hz), np.log(floor)))


# TIME-ERROR DENSITIES
# Every term is an excess-time density at the output, one-sided, in s^2/Hz, so the jitter is the
# root of its integral over the band.

def frequency_noise_to_time(f_hz, fractional_psd):
    # Fractional frequency noise y integrates into time error x, dx/dt = y
    return np.asarray(fractional_psd) / (2 * math.pi * np.asarray(f_hz)) ** 2


def current_noise_to_time(f_hz, isf_s_per_c, current_psd):
    # Phase-resolved current noise through an impulse sensitivity in seconds per coulomb:
    # x = integral of h(phase) i dt, so S_x = <h^2 S_i> / (2 pi f)^2, with <> the cycle mean.
    return frequency_noise_to_time(f_hz, cycle_mean(isf_s_per_c ** 2 * current_psd))


def cycle_mean(values):
    return np.mean(np.asarray(values, dtype=float), axis=0)


def sampled_white_psd(sigma_s, rate_hz):
    # Independent time errors of rms sigma, one a sample, spread over 0 to rate/2
    return 2 * sigma_s ** 2 / rate_hz


def mash_time_psd(f_hz, reference_hz, vco_period_s, order=MASH_ORDER):
    # The last stage's error is white with variance 1/12 of a VCO cycle squared, the ratio is shaped
    # by (1 - z^-1)^order, and the divided edge, as the running sum of the ratio, by one order less.
    shaping = np.abs(2 * np.sin(math.pi * np.asarray(f_hz) / reference_hz)) ** (2 * (order - 1))
    return sampled_white_psd(vco_period_s / math.sqrt(12), reference_hz) * shaping


# MODULATOR SEQUENCE

def mash_sequence(fraction_code, count, bits=MASH_BITS):
    """carry_sum of rtl/sigtide_mash.sv after each div_clk edge from reset, enable held high."""
    if not (0 <= fraction_code < (1 << bits)) or count < 1:
        raise BudgetError(f"fraction code {fraction_code} or count {count} is out of range")
    mask = (1 << bits) - 1
    residue = [0, 0, 0]
    carry = [0, 0, 0]
    history = [[0, 0], [0, 0], [0, 0]]    # [one cycle old, two cycles old]
    out = np.empty(count, dtype=np.int64)
    for index in range(count):
        combined = (history[0][1] + history[1][0] - history[1][1] + carry[2] - 2 * history[2][0] + history[2][1])
        sums = (residue[0] + fraction_code, residue[1] + residue[0], residue[2] + residue[1])
        for stage in range(3):
            history[stage] = [carry[stage], history[stage][0]]
        carry = [total >> bits for total in sums]
        residue = [total & mask for total in sums]
        out[index] = combined
    return out


def fraction_code(fraction=FRACTION, bits=MASH_BITS):
    return int(round(fraction * (1 << bits)))


def divider_time_error(carry_sum, vco_period_s, fraction):
    # Divided edge n comes sum(ratio) VCO cycles after the start, so its error is the running sum
    # of the ratio's deviation from the fraction. The sample mean would leave a ramp of a few cycles
    # over the record, whose leakage swamps the shaped noise below 100 kHz.
    carry_sum = np.asarray(carry_sum, dtype=float)
    error = np.cumsum(carry_sum - fraction) * vco_period_s
    return error - error.mean()


def welch_psd(samples, rate_hz, segment):
    """One-sided density of a sequence by Welch's method, Hann window, half overlap."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < segment or segment < 16:
        raise BudgetError(f"{samples.size} samples, too few for segments of {segment}")
    window = np.hanning(segment)
    scale = 1 / (rate_hz * np.sum(window ** 2))
    step = segment // 2
    spectra = []
    for start in range(0, samples.size - segment + 1, step):
        piece = samples[start:start + segment]
        piece = piece - piece.mean()
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * scale)
    psd = np.mean(spectra, axis=0)
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate_hz), psd


def binned_on(f_hz, bin_f_hz, psd):
    # A Welch density read at f_hz, linear between bins, the DC bin left out
    return np.interp(f_hz, bin_f_hz[1:], psd[1:])


# PUMP NONLINEARITY

def pump_charge(error_s, mismatch):
    # Up is (1 + m/2) and Dn (1 - m/2) of Icp, so a lead charges more than an equal lag discharges
    error_s = np.asarray(error_s, dtype=float)
    return np.where(error_s > 0, (1 + mismatch / 2) * error_s, (1 - mismatch / 2) * error_s)


def folded_time_error(error_s, mismatch):
    """Residue of the pump's charge, in seconds of Icp, once the loop has found its offset and the
    linear part, which is the modulator's own term, is taken out."""
    error_s = np.asarray(error_s, dtype=float)
    low, high = error_s.min() - abs(error_s).max(), error_s.max() + abs(error_s).max()
    for _ in range(200):
        offset = (low + high) / 2
        if pump_charge(error_s - offset, mismatch).mean() > 0:
            low = offset
        else:
            high = offset
    shifted = error_s - (low + high) / 2
    charge = pump_charge(shifted, mismatch)
    slope = float(np.dot(charge, shifted) / np.dot(shifted, shifted))
    return charge - slope * shifted


# IMPULSE SENSITIVITY

def segment_fits(edge_times, kick_times, period_s, skip_cycles=KICK_SKIP_CYCLES, spacing=KICK_SPACING_CYCLES):
    """Straight line of edge time against edge count between kicks, leaving out the first edges
    after each kick, and before the first kick all but as many edges as a gap holds. Returns, for
    each gap, (first edge index, fit) where the fit is (offset, period) of t = offset + period * (index - first)."""
    edges = np.asarray(edge_times, dtype=float)
    bounds = [edges[0] - 1.0] + list(kick_times) + [edges[-1] + 1.0]
    fits = []
    for gap, (start, stop) in enumerate(zip(bounds, bounds[1:])):
        inside = np.flatnonzero((edges > start) & (edges < stop))
        if gap > 0:
            inside = inside[skip_cycles:]
        else:
            inside = inside[-(spacing - skip_cycles):]
        if inside.size < 3:
            raise BudgetError(f"{inside.size} edges between kicks {gap - 1} and {gap}, three needed")
        index = inside - inside[0]
        slope, offset = np.polyfit(index, edges[inside], 1)
        if abs(slope / period_s - 1) > 0.05:
            raise BudgetError(f"the oscillator period between kicks is {slope * 1e12:.4g} ps against {period_s * 1e12:.4g}")
        fits.append((int(inside[0]), (float(offset), float(slope))))
    return fits


def impulse_sensitivity(edge_times, kick_times, kick_charge_c, skip_cycles=KICK_SKIP_CYCLES):
    """Phase in cycles after the last rising edge, and the lasting edge delay per coulomb, of each
    kick. A delay is positive when the edges after the kick come later."""
    edges = np.asarray(edge_times, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if edges.size < 10 or kicks.size < 1 or np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise BudgetError(f"{edges.size} edges and {kicks.size} kicks do not make an impulse sensitivity")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1] or kick_charge_c == 0:
        raise BudgetError("every kick must fall between edges, and the charge must not be zero")
    period = float(np.median(np.diff(edges)))
    fits = segment_fits(edges, kicks, period, skip_cycles)
    phases, delays = [], []
    for number, kick in enumerate(kicks):
        last = int(np.searchsorted(edges, kick)) - 1
        (first_before, (offset_before, period_before)), (first_after, (offset_after, period_after)) = fits[number], fits[number + 1]
        # The next edge already carries the kick, so the cycle is the period before it
        phases.append((kick - edges[last]) / period_before)
        # Both lines read at the first edge after the kick
        index = last + 1
        before = offset_before + period_before * (index - first_before)
        after = offset_after + period_after * (index - first_after)
        delays.append((after - before) / kick_charge_c)
    spread = np.sort(np.array(phases) % 1.0)
    widest = max(np.max(np.diff(spread), initial=0.0), spread[0] + 1 - spread[-1])
    if widest > MAX_PHASE_GAP:
        raise BudgetError(f"the kicks leave {widest:.2f} of the cycle unsampled")
    return np.array(phases), np.array(delays), fits


def on_phases(phases, table_phases, table_values):
    """Periodic linear interpolation over one cycle of rows given at table_phases."""
    table_phases = np.asarray(table_phases, dtype=float) % 1.0
    order = np.argsort(table_phases)
    x = np.concatenate([table_phases[order] - 1, table_phases[order], table_phases[order] + 1])
    rows = np.asarray(table_values, dtype=float)[order]
    rows = np.concatenate([rows, rows, rows])
    phases = np.asarray(phases, dtype=float) % 1.0
    return np.array([[np.interp(phase, x, rows[:, column]) for column in range(rows.shape[1])] for phase in phases])


def phase_weights(phases):
    # Share of the cycle nearest each phase, so kicks that bunch up count once between them
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    sorted_phases = phases[order]
    gaps = np.diff(np.concatenate([sorted_phases, [sorted_phases[0] + 1]]))
    share = (gaps + np.roll(gaps, 1)) / 2
    weights = np.empty_like(share)
    weights[order] = share
    return weights


def oscillator_time_psd(f_hz, phases, isf_s_per_c, table_phases, current_psd_rows):
    """Excess time density of the free oscillator from the kicked ISF and the current densities
    at the frozen bias points (rows: bias point, columns: frequency)."""
    current = on_phases(phases, table_phases, current_psd_rows)
    weights = phase_weights(phases)[:, None]
    mean = np.sum(weights * np.asarray(isf_s_per_c)[:, None] ** 2 * current, axis=0)
    return frequency_noise_to_time(f_hz, mean)


# SPICE

def includes(setup, parents=()):
    lines = [f".include {setup.header}"]
    if "sky130_fd_sc_hd.spice" not in setup.header.read_text():
        lines.append(f".include {STANDARD_CELLS}")
    lines.append(f".include {setup.netlist}")
    lines += [f".include {ROOT / 'circuits' / (parent + '.spice')}" for parent in parents]
    return "\n".join(lines)


def simulate(setup, name, deck, outputs):
    return characterize.run_ngspice(setup.folder, name, deck, outputs, RUN_TIMEOUT_S, BudgetError)


def read_columns(path, names, scale="frequency"):
    return characterize.read_table(path, scale, names, BudgetError)


def read_spectrum(path):
    """Noise density table from .noise in V/rtHz (or A/rtHz through a 1 ohm sense), squared."""
    table = read_columns(path, ["onoise_spectrum"])
    if np.any(table["onoise_spectrum"] < 0):
        raise BudgetError(f"{path}: negative noise density")
    return table["frequency"], table["onoise_spectrum"] ** 2


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      *lines, ".endc", ".end"])


def levels_block(bits):
    return "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())


BIAS_BLOCK = """* BIAS
xbias avdd 0 ldo_en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1 sigtide_bias
xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_vref vref 0 20f
rvtc_trim0 logic_hi vtc_trim0 1k
rvtc_trim1 vtc_trim1 0 1k
cvtc_load vtc 0 300f"""


# OSCILLATOR RUN

def kick_times(start_s, period_s, count=KICKS, spacing=KICK_SPACING_CYCLES):
    # Each kick falls 1/count of a cycle later in its cycle than the one before
    return np.array([start_s + period_s * (spacing * number + number / count) for number in range(count)])


def kick_source(times):
    current = KICK_CHARGE_C / (KICK_WIDTH_S - KICK_EDGE_S)
    points = ["0 0"]
    for time in times:
        start = time - KICK_WIDTH_S / 2
        points.append(f"{start:.6g} 0 {start + KICK_EDGE_S:.6g} {current:.6g} "
                      f"{start + KICK_WIDTH_S - KICK_EDGE_S:.6g} {current:.6g} {start + KICK_WIDTH_S:.6g} 0")
    return "ikick tank_n tank_p pwl(" + " ".join(points) + ")"


KICK_VECTORS = {"tank_p": "v(tank_p)", "tank_n": "v(tank_n)", "vctrl": "v(vctrl)", "vbias": "v(vbias)", "vreg": "v(vreg)",
                "vtc": "v(vtc)"}


def kicked_run(setup, band, vctrl_v, target_hz):
    """The oscillator as the oscillator bench runs it, at one control level, with charge kicks on
    the tank and then a step of vreg."""
    period = 1 / target_hz
    kicks = kick_times(KICK_START_S, period)
    pull_s = kicks[-1] + (KICK_SPACING_CYCLES + 1) * period
    stop = pull_s + VREG_STEP_SETTLE_S + VREG_READ_S
    steps = [oscillator.Step(band, vctrl_v, 0.0, 0.0, stop)]
    deck = oscillator.oscillator_deck(setup, steps, wave_file="kick_waves.txt", vectors=KICK_VECTORS, pull_s=pull_s)
    marker = "* START"
    if marker not in deck:
        raise BudgetError("the oscillator deck has no start section to put the kicks before")
    deck = deck.replace(marker, f"* CHARGE KICKS\n{kick_source(kicks)}\n\n{marker}", 1)
    deck = deck.replace("Sigtide oscillator at", "Sigtide oscillator with charge kicks at", 1)
    waves = characterize.simulate(setup, "budget_kicks", deck, "kick_waves.txt", KICK_VECTORS)
    (setup.folder / "kick_waves.txt").unlink(missing_ok=True)
    return waves, kicks, pull_s, stop


def pushing(waves, fits, edges, pull_s, stop_s):
    """Frequency change per volt of vreg from the step at the end of the run. The creep is carried
    on at the rate of the last gaps."""
    t = waves["time"]
    read_start = stop_s - VREG_READ_S
    late = edges[(edges >= read_start) & (edges <= stop_s)]
    if late.size < 5:
        raise BudgetError(f"{late.size} edges after the vreg step")
    period_after = float(np.polyfit(np.arange(late.size), late, 1)[0])
    (_, (_, period_last)), (_, (_, period_before)) = fits[-1], fits[-3]
    last_middle = edges[fits[-1][0]]
    earlier_middle = edges[fits[-3][0]]
    rate = (period_last - period_before) / (last_middle - earlier_middle)
    expected = period_last + rate * ((read_start + stop_s) / 2 - last_middle)
    window = t[(t >= pull_s - 3e-9) & (t < pull_s)]
    if window.size < 2:
        raise BudgetError("no samples of vreg before its step")
    vreg_before = float(np.mean(waves["vreg"][(t >= pull_s - 3e-9) & (t < pull_s)]))
    vreg_after = float(np.mean(waves["vreg"][(t >= read_start) & (t <= stop_s)]))
    step = vreg_after - vreg_before
    if abs(step) < 5e-3:
        raise BudgetError(f"vreg moved only {step * 1e3:.3g} mV")
    return (1 / period_after - 1 / expected) / step, step


def bias_points(waves, edges, first_kick_s, count=BIAS_POINTS):
    """Tank node voltages at evenly spread phases of the last whole cycle before the first kick."""
    index = int(np.searchsorted(edges, first_kick_s)) - 2
    if index < 0:
        raise BudgetError("no whole cycle before the first kick")
    start, stop = edges[index], edges[index + 1]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    t = waves["time"]
    p = np.interp(times, t, waves["tank_p"])
    n = np.interp(times, t, waves["tank_n"])
    return phases, p, n


# NOISE DECKS

def core_noise_deck(setup, vreg_v, p_values, n_values):
    runs = []
    for index, (p, n) in enumerate(zip(p_values, n_values)):
        runs += [f"alter vp dc = {p:.6g}", f"alter vn dc = {n:.6g}",
                 f"noise v(out_p,out_n) vp {NOISE_SWEEP}",
                 "setplot previous", f"wrdata core_noise_{index}.txt onoise_spectrum"]
    return f"""Sigtide oscillator core noise at frozen bias points, {setup.corner}
{includes(setup)}

* SUPPLY AND ENABLE
vavdd avdd 0 {{vdd}}
vlogic_hi logic_hi 0 {{vdd}}
rldo_en logic_hi ldo_en 1k
{BIAS_BLOCK}
xload_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vbias ib_vbias ib_vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE WITH ITS TANK NODES HELD
* vreg is held here, since its own noise is a separate term. The sense sources read half of each
* node's short-circuit current, so v(out_p,out_n) is the differential noise current in A.
vvreg vreg 0 dc {vreg_v:.6g}
xcore vreg 0 ib_vco tank_p tank_n sigtide_vco_core
cw_ib ib_vco 0 5f
vp tank_p 0 dc 0.7 ac 1
vn tank_n 0 dc 0.7
hp out_p 0 vp 0.5
hn out_n 0 vn 0.5

{control(runs)}
"""


def tank_noise_deck(setup, band, common_v, vctrl_v, vbias_v, vreg_v, f0_hz, vtc_v):
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    return f"""Sigtide tank loss noise at the carrier, {setup.corner}
{includes(setup)}

* HELD NODES
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{levels_block(bits)}
vvreg vreg 0 dc {vreg_v:.6g}
vvctrl vctrl 0 dc {vctrl_v:.6g}
vvbias vbias 0 dc {vbias_v:.6g}
vvtc vtc 0 dc {vtc_v:.6g}

* COIL, VARACTORS AND BANK AT THE TANK'S MEAN LEVEL
xcoil tank_p tank_n 0 sigtide_coil
xvaractor tank_p tank_n vctrl vbias vreg 0 sigtide_varactor
xbank tank_p tank_n b0 b1 b2 b3 vreg 0 sigtide_capbank
xtcomp tank_p tank_n vtc vbias vreg 0 sigtide_tcomp
vp tank_p 0 dc {common_v:.6g} ac 1
vn tank_n 0 dc {common_v:.6g}
hp out_p 0 vp 0.5
hn out_n 0 vn 0.5

{control([f"noise v(out_p,out_n) vp lin 3 {0.99 * f0_hz:.6g} {1.01 * f0_hz:.6g}", "setplot previous", "wrdata tank_noise.txt onoise_spectrum"])}
"""


def ldo_noise_deck(setup):
    return f"""Sigtide LDO output noise, {setup.corner}
{includes(setup)}

* SUPPLY AND ENABLE
vavdd avdd 0 dc {{vdd}} ac 1
vlogic_hi logic_hi 0 {{vdd}}
rldo_en logic_hi ldo_en 1k
{BIAS_BLOCK}
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REGULATOR WITH ITS LOADS
* The core's current is a noiseless sink, so the run shows the regulator's own noise.
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
iload vreg 0 dc {CORE_CURRENT_A:.6g}
cw_vcal_mid vcal_mid 0 15f

{control([f"noise v(vreg) vavdd {NOISE_SWEEP}", "setplot previous", "wrdata ldo_noise.txt onoise_spectrum"])}
"""


def pump_noise_deck(setup, trim_code, vctrl_v, vreg_v):
    bits = {f"t{index}": (trim_code >> index) & 1 for index in range(loop.TRIM_BITS)}
    bits |= {"cal_en": 0, "cal_sel0": 0, "cal_sel1": 0, "cp_en": 1}
    states = {"both": (1, 1), "up": (1, 0), "dn": (0, 1)}
    runs = []
    for name, (up, dn) in states.items():
        runs += [f"alter vup dc = {up * vreg_v:.6g}", f"alter vupb dc = {(1 - up) * vreg_v:.6g}",
                 f"alter vdn dc = {dn * vreg_v:.6g}", f"alter vdnb dc = {(1 - dn) * vreg_v:.6g}",
                 "op", f"print i(vout) > pump_{name}.txt"]
    runs += ["alter vup dc = %.6g" % vreg_v, "alter vupb dc = 0", "alter vdn dc = %.6g" % vreg_v, "alter vdnb dc = 0",
             f"noise v(sense) vout {NOISE_SWEEP}", "setplot previous", "wrdata pump_noise.txt onoise_spectrum"]
    return f"""Sigtide pump output noise with both sources on, {setup.corner}
{includes(setup)}

* SUPPLY AND STATIC LEVELS
vavdd avdd 0 {{vdd}}
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
rldo_en logic_hi ldo_en 1k
{levels_block(bits)}
{BIAS_BLOCK}
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo avdd 0 ldo_en vref ib_ldo vreg vcal_lo vcal_mid vcal_hi sigtide_ldo
xvbias avdd 0 ib_vbias vcal_mid vbias sigtide_vbias
cw_vcal_lo vcal_lo 0 10f
cw_vcal_mid vcal_mid 0 15f
cw_vcal_hi vcal_hi 0 10f

* DETECTOR OUTPUTS AT VREG LEVELS THROUGH 1 KOHM
vup up_source 0 dc 0
vupb upb_source 0 dc {vreg_v:.6g}
vdn dn_source 0 dc 0
vdnb dnb_source 0 dc {vreg_v:.6g}
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k

* PUMP INTO A HELD CONTROL NODE
* The sense reads the output's short-circuit current in A.
xcp avdd 0 vref ib_cp cp_en up upb dn dnb t0 t1 t2 t3 t4 cal_en cal_sel0 cal_sel1
+ vcal_lo vcal_mid vcal_hi out sigtide_cp
vout out 0 dc {vctrl_v:.6g} ac 1
hsense sense 0 vout 1

{control(runs)}
"""


def edge_noise_deck(setup, vreg_v):
    threshold = vreg_v / 2
    return f"""Sigtide reference buffer first stage at its threshold, {setup.corner}
{includes(setup)}

* SUPPLY AND INPUT
vvreg vreg 0 dc {vreg_v:.6g}
vlogic_hi en 0 dc {vreg_v:.6g}
vin ref_source 0 dc 0 ac 1 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
rin ref_source ref 50
rdiv div 0 50
xpfd vreg 0 en ref div up upb dn dnb sigtide_pfd
cw_ref ref 0 10f

{control([
    "tran 1p 3n 0 1p",
    "linearize v(xpfd.ref_b)",
    "wrdata edge_wave.txt v(xpfd.ref_b)",
    "dc vin 0 {vdd} 2m".replace("{vdd}", f"{setup.vdd:.4g}"),
    f"meas dc trip when v(xpfd.ref_b)={threshold:.6g}",
    "alter vin dc = $&trip",
    f"noise v(xpfd.ref_b) vin {EDGE_NOISE_SWEEP}",
    "setplot previous",
    "wrdata edge_noise.txt onoise_spectrum",
])}
"""


# EDGES

def threshold_slope(t, v, threshold):
    """Slope at the first crossing of the threshold, from the samples either side."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v > threshold
    cross = np.flatnonzero(above[:-1] != above[1:])
    if cross.size == 0:
        raise BudgetError(f"the wave never crosses {threshold:.4g} V")
    index = int(cross[0])
    low, high = max(0, index - 2), min(t.size - 1, index + 3)
    slope = float(np.polyfit(t[low:high], v[low:high], 1)[0])
    if slope == 0:
        raise BudgetError("the wave is flat at its threshold")
    return abs(slope)


def edge_jitter_s(noise_f_hz, noise_psd, slope_v_per_s):
    return integrated_rms(noise_f_hz, noise_psd) / slope_v_per_s


# TERMS

@dataclass
class Sources:
    f0_hz: float
    phases: np.ndarray
    isf_s_per_c: np.ndarray
    oscillator_time_psd: np.ndarray   # free-running, on the band grid
    ldo_time_psd: np.ndarray          # free-running, on the band grid
    pump_current_psd: np.ndarray      # A^2/Hz at the filter, cycle mean, on the band grid
    mismatch: float
    edge_sigma_s: float
    pushing_hz_per_v: float
    vreg_step_v: float


def output_psds(case, sources, f_hz, folding_psd, mash_psd):
    """Excess time density of each source at the output, in s^2/Hz, for one loop operating point."""
    low = np.abs(case.closed_loop(f_hz)) ** 2
    high = np.abs(case.error_transfer(f_hz)) ** 2
    per_charge = 1 / (case.icp_a * loop.REFERENCE_HZ) ** 2
    return {
        "mash": low * mash_psd,
        "folding": low * folding_psd,
        "pump": low * sources.pump_current_psd * per_charge,
        "oscillator": high * sources.oscillator_time_psd,
        "ldo": high * sources.ldo_time_psd,
        "reference": low * sampled_white_psd(sources.edge_sigma_s, loop.REFERENCE_HZ),
    }


def loop_terms(case, sources, f_hz, folding_psd, mash_psd):
    """Jitter terms in seconds rms for one loop operating point."""
    psds = output_psds(case, sources, f_hz, folding_psd, mash_psd)
    terms = {name: integrated_rms(f_hz, psd) for name, psd in psds.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def write_phase_noise(path, f_hz, psds, f0_hz):
    """Single-sideband phase noise of each source in dBc/Hz, a wrdata-style table with a frequency scale."""
    with np.errstate(divide="ignore"):
        levels = {name: 10 * np.log10(psd * (2 * math.pi * f0_hz) ** 2 / 2) for name, psd in psds.items()}
    characterize.write_table(path, {"frequency": f_hz} | levels, BudgetError)


def modulator_psds(f_hz, vco_period_s, mismatch):
    """Analytic modulator density, and the folded density of the real sequence at the given mismatch."""
    code = fraction_code()
    error = divider_time_error(mash_sequence(code, FOLDING_SAMPLES), vco_period_s, code / (1 << MASH_BITS))
    bins, psd = welch_psd(folded_time_error(error, mismatch), loop.REFERENCE_HZ, FOLDING_SEGMENT)
    return mash_time_psd(f_hz, loop.REFERENCE_HZ, vco_period_s), binned_on(f_hz, bins, psd)


def lock_level(points, target_hz):
    """Control source level at which the lock band reaches the target, from the model bench's readings."""
    rows = sorted((level, frequency) for level, (_, frequency) in points)
    levels = np.array([row[0] for row in rows])
    hertz = np.array([row[1] for row in rows])
    if len(rows) < 2 or np.any(np.diff(hertz) <= 0):
        raise BudgetError("the lock band's readings do not rise with vctrl")
    return float(np.clip(np.interp(target_hz, hertz, levels), levels[0], levels[-1]))


def measure_sources(setup, band, points, trim_code, f_hz):
    level = lock_level(points, loop.OUTPUT_HZ)
    run = kicked_run(setup, band, level, loop.OUTPUT_HZ)
    return sources_from_run(setup, band, run, trim_code, f_hz)


def sources_from_run(setup, band, run, trim_code, f_hz):
    # Oscillator: kicks, frozen bias points and the vreg step
    waves, kicks, pull_s, stop_s = run
    edges = oscillator.tank_edges(waves["time"], waves["tank_p"], waves["tank_n"])
    edges_kicked = edges[edges < pull_s]
    phases, isf, fits = impulse_sensitivity(edges_kicked, kicks, KICK_CHARGE_C)
    f0 = 1 / fits[-1][1][1]
    push, vreg_step = pushing(waves, fits, edges, pull_s, stop_s)
    bias_phases, p_values, n_values = bias_points(waves, edges, kicks[0])
    t = waves["time"]
    before = (t > KICK_START_S - 10e-9) & (t < KICK_START_S)
    vreg_v = float(np.mean(waves["vreg"][before]))
    vctrl_lock = float(np.mean(waves["vctrl"][before]))
    vbias_v = float(np.mean(waves["vbias"][before]))
    vtc_v = float(np.mean(waves["vtc"][before]))
    common = float(np.mean((waves["tank_p"][before] + waves["tank_n"][before]) / 2))

    simulate(setup, "budget_core_noise", core_noise_deck(setup, vreg_v, p_values, n_values),
             [f"core_noise_{index}.txt" for index in range(BIAS_POINTS)])
    rows = []
    for index in range(BIAS_POINTS):
        table_f, psd = read_spectrum(setup.folder / f"core_noise_{index}.txt")
        rows.append(spectrum_on(f_hz, table_f, psd))
    simulate(setup, "budget_tank_noise", tank_noise_deck(setup, band, common, vctrl_lock, vbias_v, vreg_v, f0, vtc_v), ["tank_noise.txt"])
    _, tank_psd = read_spectrum(setup.folder / "tank_noise.txt")
    current_rows = np.array(rows) + float(np.mean(tank_psd))
    oscillator_psd = oscillator_time_psd(f_hz, phases, isf, bias_phases, current_rows)

    # Regulator through the measured pushing
    simulate(setup, "budget_ldo_noise", ldo_noise_deck(setup), ["ldo_noise.txt"])
    ldo_f, ldo_psd = read_spectrum(setup.folder / "ldo_noise.txt")
    ldo_time = frequency_noise_to_time(f_hz, (push / f0) ** 2 * spectrum_on(f_hz, ldo_f, ldo_psd))

    # Pump at the lock point, gated by the reset pulse
    outputs = ["pump_noise.txt"] + [f"pump_{name}.txt" for name in ("both", "up", "dn")]
    simulate(setup, "budget_pump_noise", pump_noise_deck(setup, trim_code, vctrl_lock, vreg_v), outputs)
    pump_f, pump_psd = read_spectrum(setup.folder / "pump_noise.txt")
    currents = {name: read_print(setup.folder / f"pump_{name}.txt", "i(vout)") for name in ("both", "up", "dn")}
    icp = (abs(currents["up"]) + abs(currents["dn"])) / 2
    if not icp > 0 or currents["up"] * currents["dn"] >= 0:
        raise BudgetError(f"pump currents up {currents['up']:.4g} A and dn {currents['dn']:.4g} A are not opposite")
    mismatch = max(MISMATCH_FLOOR, abs(currents["both"]) / icp)
    duty = PUMP_PULSE_S * loop.REFERENCE_HZ
    pump_current = duty * spectrum_on(f_hz, pump_f, pump_psd)

    # Reference path edges
    simulate(setup, "budget_edge_noise", edge_noise_deck(setup, vreg_v), ["edge_wave.txt", "edge_noise.txt"])
    wave = read_columns(setup.folder / "edge_wave.txt", ["v(xpfd.ref_b)"], scale="time")
    slope = threshold_slope(wave["time"], wave["v(xpfd.ref_b)"], vreg_v / 2)
    edge_f, edge_psd = read_spectrum(setup.folder / "edge_noise.txt")
    sigma = edge_jitter_s(edge_f, edge_psd, slope) * math.sqrt(EDGE_STAGES)

    extras = {"static_mismatch": abs(currents["both"]) / icp, "edge_stage_s": sigma / math.sqrt(EDGE_STAGES),
              "edge_slope": slope, "vreg_v": vreg_v, "vctrl_lock_v": vctrl_lock}
    return Sources(f0, phases, isf, oscillator_psd, ldo_time, pump_current, mismatch, sigma, push, vreg_step), extras


def read_print(path, name):
    """Value of one vector from 'print v > file' after an operating point."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower() == name.lower():
            try:
                value = float(fields[1])
            except ValueError:
                raise BudgetError(f"{path}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path}: {name} is not finite")
            return value
    raise BudgetError(f"{path}: no value of {name}")


def phase_noise_dbc(f_hz, time_psd, f0_hz, at_hz):
    # Single-sideband phase noise of an excess time density
    phase_psd = float(np.interp(at_hz, f_hz, time_psd)) * (2 * math.pi * f0_hz) ** 2
    return 10 * math.log10(phase_psd / 2)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run(setup, band, points, trim_code, loops):
    """Figures of the random jitter budget at the setup's corner over the model bench's loops."""
    start = cpu_minutes()
    f_hz = band_grid()
    sources, extras = measure_sources(setup, band, points, trim_code, f_hz)
    mash_psd, folding_psd = modulator_psds(f_hz, 1 / sources.f0_hz, sources.mismatch)

    results = {name: loop_terms(case, sources, f_hz, folding_psd, mash_psd) for name, case in loops.items()}
    names = list(results)
    _, worst_name = loop.worst([results[name]["total"] for name in names], names)
    worst = results[worst_name]
    write_phase_noise(setup.folder / PHASE_NOISE, f_hz,
                      output_psds(loops[worst_name], sources, f_hz, folding_psd, mash_psd), sources.f0_hz)

    figures = []
    for name in names:
        figures += [(f"rj_{name}_ps", results[name]["total"] * 1e12), (f"rj_mash_{name}_ps", results[name]["mash"] * 1e12),
                    (f"rj_ldo_{name}_ps", results[name]["ldo"] * 1e12)]
    for term in ("mash", "folding", "pump", "oscillator", "ldo", "reference"):
        figures.append((f"rj_{term}_ps", worst[term] * 1e12))
    figures += [
        ("rj_worst_bandwidth_mhz", loops[worst_name].bandwidth_hz() / 1e6),
        # Seconds per coulomb is femtoseconds per femtocoulomb
        ("budget_isf_rms_fs_per_fc", float(np.sqrt(np.sum(phase_weights(sources.phases) * sources.isf_s_per_c ** 2)))),
        ("budget_isf_mean_fs_per_fc", float(np.sum(phase_weights(sources.phases) * sources.isf_s_per_c))),
        ("budget_osc_pn_1mhz_dbc_hz", phase_noise_dbc(f_hz, sources.oscillator_time_psd, sources.f0_hz, 1e6)),
        ("budget_ldo_pn_1mhz_dbc_hz", phase_noise_dbc(f_hz, sources.ldo_time_psd, sources.f0_hz, 1e6)),
        ("budget_pushing_mhz_per_v", sources.pushing_hz_per_v / 1e6),
        ("budget_vreg_step_mv", sources.vreg_step_v * 1e3),
        ("budget_pump_static_mismatch_pct", extras["static_mismatch"] * 100),
        ("budget_pump_mismatch_used_pct", sources.mismatch * 100),
        ("budget_edge_stage_fs", extras["edge_stage_s"] * 1e15),
        ("budget_edge_slope_v_per_ns", extras["edge_slope"] / 1e9),
        ("budget_f0_ghz", sources.f0_hz / 1e9),
        ("budget_vctrl_lock_v", extras["vctrl_lock_v"]),
        ("rj_ps", worst["total"] * 1e12),
        ("budget_cpu_minutes", cpu_minutes() - start),
    ]
    return figures
