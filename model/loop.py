#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# FREQUENCY PLAN
REFERENCE_HZ = 100e6
RATIO = 27.93
OUTPUT_HZ = RATIO * REFERENCE_HZ

# CALIBRATION
NOMINAL_ICP_A = 83.8e-6      # at the reset code
NOMINAL_KVCO_HZ_PER_V = 105e6
NOMINAL_PRODUCT = 110e-6 * 80e6   # Icp Kvco that the filter is set for, A Hz/V
TRIM_UNITS = 40              # units at code 0, so a step is at most 1/40 of the current
TRIM_RESET = 12
TRIM_BITS = 5
TRIM_CODES = 1 << TRIM_BITS
CAL_TAPS_V = (0.55, 1.05)    # Kvco is counted between these two taps

# BAND ACCEPTANCE
# The sequencer extends the outer tap counts by RANGE_EXTENSION of their span on each side, rounded so that the
# range errs short, and accepts a band whose spread ends, each moved in by the drift margin, fit inside.
COUNT_HZ = REFERENCE_HZ / 2048 * 28         # one count of the 2048-cycle compare window at ratio 28
KVCO_COUNT_HZ = REFERENCE_HZ / 8192 * 28    # one count of the 8192-cycle Kvco window
RANGE_EXTENSION = 0 / 64
DRIFT_MARGIN_COUNTS = 13                    # reset value of the drift margin register
DRIFT_MARGIN_HZ = DRIFT_MARGIN_COUNTS * KVCO_COUNT_HZ
RESIDUAL_DRIFT_HZ = 3e6                # after calibration, from the band placement budget
HALF_SPREAD_HZ = 7e6

# GAIN RATIO
# Icp is vref across a resistor, so vref's spread at 3 sigma of the kit's mismatch moves the loop gain
# and the trim, which sees only Kvco, leaves it in.
VREF_SPREAD = 0.03

# SEARCH GRID
GRID_LOW_HZ = 1e3
GRID_HIGH_HZ = 1e10
GRID_POINTS = 4001


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    ratio: float = RATIO

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "r_ohm", "c1_f", "ratio"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        if not (math.isfinite(self.c2_f) and self.c2_f >= 0):
            raise LoopError(f"c2_f must be zero or positive, not {self.c2_f!r}")

    # FILTER

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r_ohm * self.c1_f)

    @property
    def pole_hz(self):
        if self.c2_f == 0:
            return math.inf
        return (self.c1_f + self.c2_f) / (2 * math.pi * self.r_ohm * self.c1_f * self.c2_f)

    def filter_impedance(self, f_hz):
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        series = self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        return (1 + s * self.r_ohm * self.c1_f) / (s * (self.c1_f + self.c2_f) * (1 + s * self.r_ohm * series))

    # TRANSFERS

    def open_loop(self, f_hz):
        # Pump Icp / 2pi A/rad, oscillator 2pi Kvco / s rad/s/V, divider 1 / N
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        return self.icp_a * self.kvco_hz_per_v * self.filter_impedance(f_hz) / (self.ratio * s)

    def closed_loop(self, f_hz):
        # Reference to output phase, divided by N so that it is 1 at DC
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def error_transfer(self, f_hz):
        # Oscillator phase disturbance to output phase
        return 1 / (1 + self.open_loop(f_hz))

    def kick_hz(self, output_hz=OUTPUT_HZ):
        # Frequency step of one oscillator period of edge motion, its charge put on C2
        if self.c2_f == 0:
            raise LoopError("the kick needs a C2")
        return self.kvco_hz_per_v * self.icp_a / (output_hz * self.c2_f)

    def gain(self):
        # Icp Kvco against the product the trim aims at
        return self.icp_a * self.kvco_hz_per_v / NOMINAL_PRODUCT

    def scaled(self, gain):
        return replace(self, icp_a=self.icp_a * gain)

    # FIGURES

    def unity_gain_hz(self):
        return _last_crossing(lambda f: np.abs(self.open_loop(f)), 1.0)

    def phase_margin_deg(self):
        f_unity = self.unity_gain_hz()
        return 180 + math.degrees(float(np.angle(self.open_loop(f_unity))))

    def bandwidth_hz(self):
        return _last_crossing(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2))


def _last_crossing(magnitude, level):
    # Highest frequency at which the magnitude falls through the level, found on a log grid
    # and refined by bisection. A transfer with peaking crosses only once on the way down.
    grid = np.logspace(math.log10(GRID_LOW_HZ), math.log10(GRID_HIGH_HZ), GRID_POINTS)
    above = magnitude(grid) >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise LoopError(f"the transfer does not fall through {level:.4g} between {GRID_LOW_HZ:.3g} and {GRID_HIGH_HZ:.3g} Hz")
    low, high = grid[falls[-1]], grid[falls[-1] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# TRIM RULE

def trim_factor(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code < TRIM_CODES):
        raise LoopError(f"trim code {code!r} is not 0 to {TRIM_CODES - 1}")
    return (TRIM_UNITS + int(code)) / (TRIM_UNITS + TRIM_RESET)


def trim_code(kvco_hz_per_v):
    # The sequencer knows Icp only as its nominal value, so the code scales the nominal current by the
    # ratio of nominal to measured Kvco, to the nearest step, held inside the trim range.
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise LoopError(f"measured Kvco must be positive, not {kvco_hz_per_v!r}")
    wanted = NOMINAL_KVCO_HZ_PER_V / kvco_hz_per_v
    code = math.floor(wanted * (TRIM_UNITS + TRIM_RESET) - TRIM_UNITS + 0.5)
    return min(TRIM_CODES - 1, max(0, code))


def half_kvco(f_low_hz, f_mid_hz, f_high_hz, f_target_hz):
    # Slope of the tap half that holds the target, as the sequencer trims for the gain where the
    # spread will sit rather than for the average between the outer taps
    mid_v = (CAL_TAPS_V[0] + CAL_TAPS_V[1]) / 2
    if not math.isfinite(f_target_hz):
        raise LoopError(f"target {f_target_hz!r} is not a frequency")
    if f_target_hz > f_mid_hz:
        return (f_high_hz - f_mid_hz) / (CAL_TAPS_V[1] - mid_v)
    return (f_mid_hz - f_low_hz) / (mid_v - CAL_TAPS_V[0])


def extension_counts(span_counts):
    # Whole counts added on each side, rounded down as the sequencer's shift does
    if not (math.isfinite(span_counts) and span_counts > 0):
        raise LoopError(f"tap span of {span_counts!r} counts is not positive")
    return math.floor(RANGE_EXTENSION * span_counts)


def window_counts(count_low, count_high, drift_margin=DRIFT_MARGIN_COUNTS):
    # Lowest and highest count of the Kvco window that a spread end may reach in an accepted band
    extension = extension_counts(count_high - count_low)
    return count_low - extension + drift_margin, count_high + extension - drift_margin


def extension_hz(f_low_hz, f_high_hz):
    # The extension in hertz, in whole counts of the Kvco window as the sequencer takes it
    return extension_counts((f_high_hz - f_low_hz) / KVCO_COUNT_HZ) * KVCO_COUNT_HZ


def check_taps(f_low_hz, f_mid_hz, f_high_hz):
    if not (math.isfinite(f_low_hz) and f_low_hz < f_mid_hz < f_high_hz and math.isfinite(f_high_hz)):
        raise LoopError(f"tap frequencies {f_low_hz!r}, {f_mid_hz!r}, {f_high_hz!r} do not rise")


def reach_hz(f_low_hz, f_mid_hz, f_high_hz):
    # Lowest and highest frequency at which an accepted band can hold the locked loop: the band's
    # judged range less the drift margin, widened again by the residual drift and a count's error
    check_taps(f_low_hz, f_mid_hz, f_high_hz)
    extension = extension_hz(f_low_hz, f_high_hz)
    slack = DRIFT_MARGIN_HZ - RESIDUAL_DRIFT_HZ - COUNT_HZ
    return f_low_hz - extension + slack, f_high_hz + extension - slack


def half_reach_hz(f_low_hz, f_mid_hz, f_high_hz):
    # Frequencies the loop can reach under each half's trim. A spread centre within a count of the
    # middle tap can take either half, and the loop then sits up to half the spread and the drift beyond.
    lowest, highest = reach_hz(f_low_hz, f_mid_hz, f_high_hz)
    beyond = HALF_SPREAD_HZ + RESIDUAL_DRIFT_HZ + COUNT_HZ
    return {"low": (lowest, min(highest, f_mid_hz + beyond)), "high": (max(lowest, f_mid_hz - beyond), highest)}


def half_counts(f_low_hz, f_mid_hz, f_high_hz):
    # Count differences of the two tap halves over the 8192-cycle Kvco window
    check_taps(f_low_hz, f_mid_hz, f_high_hz)
    return (f_mid_hz - f_low_hz) / KVCO_COUNT_HZ, (f_high_hz - f_mid_hz) / KVCO_COUNT_HZ


def carried_factors(codes, counts):
    # What the operating points leave out of the gain ratio, each as a factor on it: half a trim step at
    # the coarsest code in use, one count's error on the smaller half, and vref's spread
    codes, counts = list(codes), [float(count) for count in counts]
    if not codes or not counts:
        raise LoopError("carried factors need the trim codes and the half counts")
    for code in codes:
        trim_factor(code)
    if not all(math.isfinite(count) and count >= 1 for count in counts):
        raise LoopError(f"half counts {counts!r} are not one count or more")
    return {"trim_step": 1 + max(0.5 / (TRIM_UNITS + int(code)) for code in codes),
            "count": 1 + 1 / min(counts),
            "vref": 1 + VREF_SPREAD}


def tap_kvco(f_low_hz, f_high_hz):
    # Counted frequencies at the two taps over their nominal spacing, as the sequencer divides them
    return (f_high_hz - f_low_hz) / (CAL_TAPS_V[1] - CAL_TAPS_V[0])


# SUPPLY RIPPLE

def ripple_jitter_pp_s(loop, f_hz, transfer_hz_per_v, amplitude_v, output_hz=OUTPUT_HZ):
    # A frequency deviation S A sin(2 pi fm t) is a phase of S A / fm radians amplitude in open loop,
    # cut by the error transfer, and is 2 S A |E| / (2 pi fm f0) seconds peak to peak at the output.
    f_hz = np.asarray(f_hz, dtype=float)
    transfer = np.abs(np.asarray(transfer_hz_per_v))
    if f_hz.ndim != 1 or f_hz.size == 0 or transfer.shape != f_hz.shape:
        raise LoopError(f"{f_hz.size} ripple frequencies against {transfer.size} transfer values")
    if not (np.all(np.isfinite(f_hz)) and np.all(f_hz > 0) and np.all(np.isfinite(transfer))):
        raise LoopError("ripple frequencies must be positive and the transfer finite")
    if not amplitude_v > 0 or not output_hz > 0:
        raise LoopError("ripple amplitude and output frequency must be positive")
    phase_rad = transfer * amplitude_v / f_hz * np.abs(loop.error_transfer(f_hz))
    return 2 * phase_rad / (2 * math.pi * output_hz)


def delay_jitter_pp_s(delay_s_per_v, amplitude_v):
    # An edge delay that follows the supply moves the output directly, outside the loop
    if not (math.isfinite(delay_s_per_v) and amplitude_v > 0):
        raise LoopError(f"delay sensitivity {delay_s_per_v!r} s/V or amplitude {amplitude_v!r} V is not usable")
    return 2 * amplitude_v * abs(delay_s_per_v)


def worst(values, keys):
    values = list(values)
    if not values or len(values) != len(keys):
        raise LoopError(f"{len(values)} values against {len(keys)} keys")
    index = int(np.argmax(values))
    return values[index], keys[index]


# PARAMETER FILES

FIELDS = {"icp_ua": 1e-6, "kvco_mhz_per_v": 1e6, "r_kohm": 1e3, "c1_pf": 1e-12, "c2_pf": 1e-12}


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in FIELDS:
            raise LoopError(f"{path}:{number}: expected one of {', '.join(FIELDS)} = number, read {line.strip()!r}")
        if name in values:
            raise LoopError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise LoopError(f"{path}:{number}: {value!r} is not a number") from None
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise LoopError(f"{path}: no value for {', '.join(missing)}")
    return Loop(values["icp_ua"] * FIELDS["icp_ua"], values["kvco_mhz_per_v"] * FIELDS["kvco_mhz_per_v"],
                values["r_kohm"] * FIELDS["r_kohm"], values["c1_pf"] * FIELDS["c1_pf"], values["c2_pf"] * FIELDS["c2_pf"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bandwidth and phase margin of the linear loop.")
    parser.add_argument("parameters", help="file of icp_ua, kvco_mhz_per_v, r_kohm, c1_pf and c2_pf, one per line")
    options = parser.parse_args(arguments)
    try:
        loop = read_parameters(options.parameters)
        lines = [
            f"zero_mhz = {loop.zero_hz / 1e6:.6g}",
            f"pole_mhz = {loop.pole_hz / 1e6:.6g}",
            f"unity_gain_mhz = {loop.unity_gain_hz() / 1e6:.6g}",
            f"phase_margin_deg = {loop.phase_margin_deg():.6g}",
            f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.6g}",
        ]
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
