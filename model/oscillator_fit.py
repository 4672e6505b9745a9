#!/usr/bin/env python3
import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import loop

BANDS = 16
POINTS_PER_BAND = 7
DRIFT_SPAN_C = 165.0          # -40 to 125 C
INDUCTANCE_H = 2e-9           # differential coil
# The curves fix only Cfix + Cmin and Cmax - Cmin. Cmin is put at (Cmax - Cmin) / 1.3, the 2.3 ratio
# of the varactor bench on the schematic.
VARACTOR_RATIO = 2.3
CURVE_HEADER = re.compile(r"^#.*drift -40 to 125 C (\S+) Hz\s*$")
# The drift of one band at 0.80 V from -40 to 125 C, with the compensation, as the oscillator bench
# writes it below the header for each band it measured.
BAND_DRIFT = re.compile(r"^# drift band (\d+) -40 to 125 C (\S+) Hz\s*$")

# LOOP PARAMETERS AT EACH CORNER
# Pump current at the reset code, mismatch, LDO rejection (1 MHz, 3 mA) and pushing are the block
# testbench figures of the schematic at that corner. R, C1 and C2 are the control node as the model bench
# fits it at 0.80 V in the lock band, with the varactors, well, pump and wiring on it (signoff sim
# signoff/sigtide.toml model --corner C, on the circuits of 1243dc7), so C2 holds about 0.8 pF besides
# the MIM part.
CORNERS = {
    "tt":      {"temperature_c": 27.0,  "avdd_v": 1.80, "icp_ua": 115.3, "mismatch": 0.0121, "rejection_db": 33.7,
                "pushing_mhz_per_v": -137.0, "r_kohm": 21.97, "c1_pf": 150.29, "c2_pf": 4.024},
    "ss_hot":  {"temperature_c": 125.0, "avdd_v": 1.71, "icp_ua": 95.6, "mismatch": 0.0223, "rejection_db": 29.1,
                "pushing_mhz_per_v": -120.0, "r_kohm": 26.29, "c1_pf": 167.76, "c2_pf": 4.413},
    "ff_cold": {"temperature_c": -40.0, "avdd_v": 1.89, "icp_ua": 138.2, "mismatch": 0.0143, "rejection_db": 35.8,
                "pushing_mhz_per_v": -151.0, "r_kohm": 18.36, "c1_pf": 133.4, "c2_pf": 3.663},
}
NOMINAL_ICP_A = loop.NOMINAL_ICP_A
RESET_FACTOR = loop.trim_factor(loop.TRIM_RESET)
FIXED = {
    "pfd_reset_delay_s": 200e-12,
    "cal_tap_0_v": 0.55,
    "cal_tap_1_v": 0.80,
    "cal_tap_2_v": 1.05,
    "cal_resistance_ohm": 3e3,       # tap of the ladder and transmission gate, assumed
    "ldo_vreg_v": 1.45,
    "ripple_amplitude_v": 0.0,
    "ripple_frequency_hz": 1e6,
}


class FitError(Exception):
    pass


# TWO-ELLIPSE PERIOD
# Tuning characteristic of an LC oscillator with large-swing MOS varactors, Chinese Journal of
# Semiconductors, vol. 26, section 3, eqs. 7 to 14, as in model/sigtide_model_oscillator.sv.
def period_s(inductance_h, c_high, c_low, a_min, d):
    d = np.asarray(d, dtype=float)
    t_max = 2 * math.pi * math.sqrt(inductance_h * c_high)
    t_min = 2 * math.pi * math.sqrt(inductance_h * c_low)
    a_max = a_min * math.sqrt(c_high / c_low)
    below = np.clip(d, -a_min, 0.0)
    above = np.clip(d, 0.0, a_max)
    a_low = np.sqrt(below ** 2 + c_high / c_low * (a_min ** 2 - below ** 2))
    a_high = np.sqrt(above ** 2 + c_low / c_high * (a_max ** 2 - above ** 2))
    lower = t_max / 2 + t_max / math.pi * np.arcsin(np.clip(-below / a_min, -1, 1)) \
        + t_min / 2 - t_min / math.pi * np.arcsin(np.clip(-below / a_low, -1, 1))
    upper = t_min / 2 + t_min / math.pi * np.arcsin(np.clip(above / a_max, -1, 1)) \
        + t_max / 2 - t_max / math.pi * np.arcsin(np.clip(above / a_high, -1, 1))
    return np.where(d <= -a_min, t_max, np.where(d >= a_max, t_min, np.where(d <= 0, lower, upper)))


@dataclass
class Band:
    c_fixed_f: float
    amplitude_v: float
    centre_v: float


@dataclass
class Oscillator:
    inductance_h: float
    c_var_min_f: float
    c_var_max_f: float
    bands: list

    def frequency_hz(self, band, vctrl):
        b = self.bands[band]
        return 1 / period_s(self.inductance_h, b.c_fixed_f + self.c_var_max_f, b.c_fixed_f + self.c_var_min_f,
                            b.amplitude_v, np.asarray(vctrl, dtype=float) - b.centre_v)


# CURVES FILE

def read_curves(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise FitError(f"{path} is empty")
    header = CURVE_HEADER.match(lines[0])
    if not header:
        raise FitError(f"{path}: the first line holds no drift from -40 to 125 C: {lines[0]!r}")
    drift_hz = parse_number(header.group(1), path, 1)
    curves = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or BAND_DRIFT.match(line):
            continue
        fields = line.split()
        if len(fields) != 3 or not re.fullmatch(r"\d+", fields[0]):
            raise FitError(f"{path} line {number} is not 'band vctrl frequency': {line!r}")
        band = int(fields[0])
        vctrl, hertz = parse_number(fields[1], path, number), parse_number(fields[2], path, number)
        if band >= BANDS:
            raise FitError(f"{path} line {number}: band {band} outside 0..{BANDS - 1}")
        if not (0.0 <= vctrl <= 2.0 and 1e8 < hertz < 1e11):
            raise FitError(f"{path} line {number}: vctrl {vctrl} V or frequency {hertz} Hz out of range")
        curves.setdefault(band, []).append((vctrl, hertz))
    for band in range(BANDS):
        found = len(curves.get(band, []))
        if found != POINTS_PER_BAND:
            raise FitError(f"{path}: band {band} has {found} points, not {POINTS_PER_BAND}")
    return drift_hz, {band: sorted(curves[band]) for band in range(BANDS)}


def read_band_drift(path):
    """Drift of every band from -40 to 125 C in Hz, or None where the curves file has none.

    The oscillator bench measures the bands that reach the spread range, and a band it did not
    measure takes the drift of the nearest measured band, the lower one on a tie.
    """
    path = Path(path)
    drift = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = BAND_DRIFT.match(line)
        if not found:
            continue
        band = int(found.group(1))
        if band >= BANDS or band in drift:
            raise FitError(f"{path} line {number}: band {band} outside 0..{BANDS - 1} or repeated")
        drift[band] = parse_number(found.group(2), path, number)
        if abs(drift[band]) > 1e9:
            raise FitError(f"{path} line {number}: a drift of {drift[band]} Hz is out of range")
    if not drift:
        return None
    measured = sorted(drift)
    return [drift[min(measured, key=lambda known: (abs(known - band), known))] for band in range(BANDS)]


def parse_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path} line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{path} line {number}: {text!r} is not finite")
    return value


# LEAST SQUARES
# Parameters in pF and V: per band Cfix + Cmin, amplitude and centre, and one varactor span for all
# bands, by Levenberg-Marquardt on the frequency error in MHz.

def unpack(x):
    span_f = x[0] * 1e-12
    c_var_min = span_f / (VARACTOR_RATIO - 1)
    bands = [Band(x[1 + 3 * band] * 1e-12 - c_var_min, x[2 + 3 * band], x[3 + 3 * band]) for band in range(BANDS)]
    return Oscillator(INDUCTANCE_H, c_var_min, c_var_min + span_f, bands)


def residuals_mhz(x, curves):
    oscillator = unpack(x)
    errors = []
    for band, points in curves.items():
        volts, hertz = np.array(points).T
        errors.append((oscillator.frequency_hz(band, volts) - hertz) / 1e6)
    return np.concatenate(errors)


def first_guess(curves):
    # From each band's middle reading and end-to-end slope: df/f = -dC/(2C), with the whole span
    # spread over a window of about 1.2 V and the centre's gain 1.25 times the average
    middles, spans = [], []
    for band in range(BANDS):
        volts, hertz = np.array(curves[band]).T
        middle = hertz[len(hertz) // 2]
        slope = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
        c_total = 1 / ((2 * math.pi * middle) ** 2 * INDUCTANCE_H)
        middles.append((c_total, float(volts[len(volts) // 2])))
        spans.append(2 * c_total * 1.25 * slope * 1.2 / middle)
    span = float(np.median(spans))
    x = [span * 1e12]
    for c_total, centre in middles:
        x += [(c_total - span / 2) * 1e12, 0.6, centre]
    return np.array(x)


def levenberg_marquardt(function, x, iterations=200, tolerance=1e-12):
    damping = 1e-3
    error = function(x)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(abs(x[index]), 1e-3)
            shifted = x.copy()
            shifted[index] += step
            jacobian[:, index] = (function(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + delta
            trial_error = function(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improvement = cost - trial_cost
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x, error
        if improvement <= tolerance * max(cost, 1e-30):
            break
    return x, error


def fit(curves):
    x, error = levenberg_marquardt(lambda values: residuals_mhz(values, curves), first_guess(curves))
    oscillator = unpack(x)
    if oscillator.c_var_min_f <= 0 or any(b.c_fixed_f <= 0 or b.amplitude_v <= 0 for b in oscillator.bands):
        raise FitError("the fit ended with a capacitance or an amplitude that is not positive")
    worst = np.abs(error).reshape(BANDS, POINTS_PER_BAND).max(axis=1)
    return oscillator, worst


def refit_band(values, band, points):
    # One band's fixed capacitance, amplitude and centre fitted again to other readings, with the
    # coil and the varactor span of the parameter file
    names = [f"osc_c_fixed_f_{band}", f"osc_amplitude_v_{band}", f"osc_centre_v_{band}"]
    inductance, c_low, c_high = values["osc_inductance_h"], values["osc_c_var_min_f"], values["osc_c_var_max_f"]
    volts, hertz = np.array(sorted(points), dtype=float).T
    if volts.size < 3:
        raise FitError(f"band {band} needs three or more readings, has {volts.size}")

    def residual(x):
        return (1 / period_s(inductance, x[0] * 1e-12 + c_high, x[0] * 1e-12 + c_low, x[1], volts - x[2]) - hertz) / 1e6

    start = np.array([values[names[0]] * 1e12, values[names[1]], values[names[2]]])
    x, error = levenberg_marquardt(residual, start)
    if x[0] <= 0 or x[1] <= 0:
        raise FitError(f"the refit of band {band} ended with a capacitance or an amplitude that is not positive")
    return dict(zip(names, (x[0] * 1e-12, x[1], x[2]))), float(np.abs(error).max())


# PARAMETER FILE

def parameter_lines(oscillator, drift_hz, corner, band_drift_hz=None):
    loop = CORNERS[corner]
    values = {
        "osc_inductance_h": oscillator.inductance_h,
        "osc_c_var_min_f": oscillator.c_var_min_f,
        "osc_c_var_max_f": oscillator.c_var_max_f,
    }
    for band, b in enumerate(oscillator.bands):
        values[f"osc_c_fixed_f_{band}"] = b.c_fixed_f
        values[f"osc_amplitude_v_{band}"] = b.amplitude_v
        values[f"osc_centre_v_{band}"] = b.centre_v
    values |= {
        "osc_temperature_c": loop["temperature_c"],
        "osc_drift_hz_per_c": drift_hz / DRIFT_SPAN_C,
    }
    for band, hertz in enumerate(band_drift_hz or []):
        values[f"osc_drift_hz_per_c_{band}"] = hertz / DRIFT_SPAN_C
    values |= {
        "osc_pushing_hz_per_v": loop["pushing_mhz_per_v"] * 1e6,
        "cp_current_factor": loop["icp_ua"] * 1e-6 / (NOMINAL_ICP_A * RESET_FACTOR),
        "cp_mismatch": loop["mismatch"],
        "filter_r_ohm": loop["r_kohm"] * 1e3,
        "filter_c1_f": loop["c1_pf"] * 1e-12,
        "filter_c2_f": loop["c2_pf"] * 1e-12,
        "avdd_v": loop["avdd_v"],
        "ldo_rejection_db": loop["rejection_db"],
    } | FIXED
    return [f"{name} {value:.9g}" for name, value in values.items()]


def write_parameters(path, oscillator, worst_mhz, drift_hz, corner, command, source, band_drift_hz=None):
    header = [
        "# Generated by model/oscillator_fit.py, do not edit.",
        f"# Command: {command}",
        f"# Run: {source}",
        f"# Corner {corner}; worst fit error {worst_mhz.max():.3f} MHz (band {int(worst_mhz.argmax())}).",
        "# Oscillator terms are fitted to the oscillator bench's curves of the run above. Pump factor, mismatch,",
        "# LDO rejection and pushing are the schematic block testbench figures at this corner, and R, C1",
        "# and C2 the control node as the model bench fits it (see CORNERS in the script).",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(header + parameter_lines(oscillator, drift_hz, corner, band_drift_hz)) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the model's two-ellipse oscillator to the oscillator bench's curves.")
    parser.add_argument("curves", help="curves.txt of an oscillator bench run")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--source", default=None, help="run named in the file's header (default: the curves path)")
    options = parser.parse_args(arguments)
    try:
        drift_hz, curves = read_curves(options.curves)
        band_drift_hz = read_band_drift(options.curves)
        oscillator, worst = fit(curves)
    except FitError as error:
        print(f"oscillator_fit: {error}", file=sys.stderr)
        return 1
    command = shlex.join(["model/oscillator_fit.py", *(arguments if arguments is not None else sys.argv[1:])])
    write_parameters(options.out, oscillator, worst, drift_hz, options.corner, command, options.source or options.curves,
                     band_drift_hz)
    for band in range(BANDS):
        b = oscillator.bands[band]
        print(f"band {band:2d}: Cfix {b.c_fixed_f * 1e12:.4f} pF, amplitude {b.amplitude_v:.3f} V, "
              f"centre {b.centre_v:.3f} V, worst {worst[band]:.3f} MHz")
    print(f"varactor {oscillator.c_var_min_f * 1e12:.4f} to {oscillator.c_var_max_f * 1e12:.4f} pF")
    print(f"worst_fit_error_mhz = {worst.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
