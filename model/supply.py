#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import characterize
import loop
import measure
from characterize import BenchError, setup_from_environment

ROOT = characterize.ROOT
CIRCUITS = ROOT / "circuits"

# OPERATING POINT
VCTRL_V = 0.80               # lock band centre, held by the loop at DC
LOCK_BANDS = {"tt": 8, "ss_hot": 11, "ff_cold": 4}   # nearest 2.793 GHz at 0.80 V, from the oscillator bench
RATIO_CODE = 12              # static ratio 28
P_SET_S = 0.5e-9
HOLD_HENRY = 100.0           # stands in for the loop at DC only, above 2 kHz it is open against the filter
JUNCTION_F = 0.25e-12        # p-well to deep n-well of both varactors at bias, estimated

# SENSITIVITY RUNS
# Every run starts from its own operating point with one group of ports moved, so the slow bias
# networks (tail gate, varactor gate, CML input) are settled at t = 0 and only the start-up is common.
RUN_STOP_S = 16e-9
WINDOW_S = 8e-9
MAX_STEP_S = characterize.MAX_STEP_S
# Groups that pull the tank only weakly get larger moves, so their change stands clear of the
# 20 kHz of run-to-run scatter in an 8 ns window.
MOVE_V = {"core": 0.02, "vctrl": 0.02, "vbias": 0.02, "bank": 0.05, "vreg_other": 0.05, "vco_avdd": 0.05, "loads": 0.1}
MOVE_A = 0.4e-6              # 2% of the 20 uA tail reference
RUN_TIMEOUT_S = 300          # the longest run takes under a CPU minute
# 100 Gohm from every node to ground. With 1 Tohm no operating point of the whole path is found at
# ff_cold and the transient's own start ran past the time-out; 100 Gohm draws at most 18 pA a node.
SHUNT_OHM = 1e11

# DIRECT CHECK
CHECK_HZ = 50e6
CHECK_AMPLITUDE_V = 0.05
CHECK_PERIODS = 1
CHECK_START_S = 8e-9

# REPORT
REPORT_HZ = (100e3, 300e3, 700e3, 1e6, 3e6, 10e6, 20e6, 50e6)
BUDGET_CORNER_HZ = 1e6
AC_POINTS_PER_DECADE = 50
AC_START_HZ = 10e3
AC_STOP_HZ = 200e6

# PORTS
# Each group is moved on its own. The oscillator's leaves get their own supply nodes, so the core,
# the bank and the rest of the oscillator on vreg are told apart, and the tank's next stages on avdd
# form one group. ib is a current port, read through its sense source.
VCO_SUPPLY_GROUPS = {"xcore": "core", "xbank": "bank"}
OTHER_VREG_GROUP = "vreg_other"
VCO_AVDD_GROUP = "vco_avdd"
LOAD_INSTANCES = ("xcml", "xdivbuf", "xmmd", "xretime")
LOAD_GROUP = "loads"
CURRENT_PORT = "ib"

PARENT_LINE = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


class SupplyError(BenchError):
    pass


@dataclass
class Transfer:
    frequencies_hz: np.ndarray
    total: np.ndarray                       # complex Hz per volt of avdd
    paths: dict                             # name -> complex Hz per volt of avdd
    vreg: np.ndarray                        # complex vreg per volt of avdd
    sensitivities: dict = field(default_factory=dict)   # group -> Hz per V (or per A for ib)
    cml_delay_s_per_v: float = math.nan
    centre_hz: float = math.nan


# NETLIST SURGERY

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        raw = re.split(r"\s[$;]", raw, maxsplit=1)[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_body(text, name):
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        found = PARENT_LINE.match(line.strip())
        if found and found.group(1).lower() == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].strip().lower().startswith(".ends"):
                    return found.group(2).split(), lines[start + 1:stop]
            raise SupplyError(f"subcircuit {name} has no .ends")
    raise SupplyError(f"subcircuit {name} not found")


def instance_nodes(line):
    tokens = line.split()
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    if tokens[0][0].lower() == "x":
        return tokens, 1, plain[-1]        # nodes, then the subcircuit name
    return tokens, 1, 3                     # two-terminal element


def rename_nodes(line, renames):
    tokens, first, stop = instance_nodes(line)
    tokens[first:stop] = [renames.get(token.lower(), token) for token in tokens[first:stop]]
    return " ".join(tokens)


def split_vco(text, moves, junction):
    ports, body = subckt_body(text, "sigtide_vco")
    out = [f".subckt sigtide_vco_split {' '.join(ports)}"]
    groups = {}
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens, first, stop = instance_nodes(stripped)
        name = tokens[0].lower()
        nodes = [token.lower() for token in tokens[first:stop]]
        renames = {"vctrl": "vctrl_in", "vbias": "vbias_in", "ib": "ib_in"}
        if not name.startswith("x") and {"vctrl", "vreg"} <= set(nodes):
            # A junction estimate between vctrl and vreg belongs to the varactor's supply node.
            renames["vreg"] = "vreg_xvaractor"
            junction = False
        if not name.startswith("x") and {"vtc", "vreg"} <= set(nodes):
            # The compensation pair's p-well junction likewise belongs to that pair's supply node.
            renames["vreg"] = "vreg_xtcomp"
        if name.startswith("x"):
            for supply in ("vreg", "avdd"):
                if supply in nodes:
                    renames[supply] = f"{supply}_{name}"
                    group = VCO_SUPPLY_GROUPS.get(name, OTHER_VREG_GROUP if supply == "vreg" else VCO_AVDD_GROUP)
                    groups[f"{supply}_{name}"] = (supply, group)
        out.append(rename_nodes(stripped, renames))
    if "xvaractor" not in [line.split()[0].lower() for line in body if line.strip()]:
        raise SupplyError("sigtide_vco has no xvaractor instance")

    out.append("* PORT MOVES")
    for node, (supply, group) in groups.items():
        out.append(f"vmove_{node} {node} {supply} dc {moves.get(group, 0.0):.6g} ac 0")
    out.append(f"vmove_vctrl vctrl_in vctrl dc {moves.get('vctrl', 0.0):.6g}")
    out.append(f"vmove_vbias vbias_in vbias dc {moves.get('vbias', 0.0):.6g}")
    out.append("vsense_ib ib ib_in dc 0")
    out.append(f"imove_ib avss ib_in dc {moves.get('ib', 0.0):.6g} ac 0")
    if junction:
        out.append("* The p-well junction is not in the schematic, so its capacitance at bias is added here.")
        out.append(f"cw_pwell vctrl_in vreg_xvaractor {JUNCTION_F:.4g}")
    out.append(".ends sigtide_vco_split")
    return "\n".join(out), groups


def split_pll(text, moves, vref_ldo_v=None, divider=True):
    ports, body = subckt_body(text, "sigtide_pll")
    out = [f".subckt sigtide_pll_split {' '.join(ports)}"]
    found = set()
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens, first, stop = instance_nodes(stripped)
        name = tokens[0].lower()
        renames = {}
        if name in LOAD_INSTANCES:
            supply = "avdd" if "avdd" in [token.lower() for token in tokens[first:stop]] else "vreg"
            renames[supply] = f"{supply}_{name}"
            found.add(name)
            out.append(f"vmove_{name} {supply}_{name} {supply} dc {moves.get(LOAD_GROUP, 0.0) if supply == 'avdd' else moves.get(OTHER_VREG_GROUP, 0.0):.6g}")
        if name == "xldo" and vref_ldo_v is not None:
            renames["vref"] = "vref_ldo"
        line = rename_nodes(stripped, renames)
        if name == "xmmd" and not divider:
            # A clocked divider has no DC state of its own, so the .ac copy ties its output low.
            line = "rmmd_out mmd_out avss 1meg"
        if name == "xvco":
            line = re.sub(r"\bsigtide_vco\b", "sigtide_vco_split", line)
        out.append(line)
    missing = set(LOAD_INSTANCES) - found
    if missing:
        raise SupplyError(f"sigtide_pll has no {', '.join(sorted(missing))}")

    out.append("* LOOP AT DC")
    out.append(f"lhold vctrl vctrl_hold {HOLD_HENRY:g}")
    out.append(f"vhold vctrl_hold avss dc {VCTRL_V:.4g}")
    if vref_ldo_v is not None:
        out.append(f"vref_high vref_high avss dc {vref_ldo_v:.6g}")
        out.append("rref_high vref_high vref_ldo 1k")
    out.append(".ends sigtide_pll_split")
    return "\n".join(out)


def varactor_has_junction(netlist_text):
    ports, body = subckt_body(netlist_text, "sigtide_varactor")
    vctrl, vreg = ports[2].lower(), ports[4].lower()
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens, first, stop = instance_nodes(stripped)
        nodes = {token.lower() for token in tokens[first:stop]}
        if vctrl in nodes and vreg in nodes and tokens[0][0].lower() in "xdc" and "nfet" not in stripped and "pfet" not in stripped:
            return True
    return False


# DECKS

def band(corner):
    return LOCK_BANDS.get(corner, 8)


def pll_bench(setup, *, moves=None, avdd_source="{vdd}", vref_ldo_v=None, title="operating point", divider=True):
    moves = moves or {}
    netlist_text = setup.netlist.read_text()
    junction = not varactor_has_junction(netlist_text)
    vco, groups = split_vco((CIRCUITS / "sigtide_vco.spice").read_text(), moves, junction)
    pll = split_pll((CIRCUITS / "sigtide_pll.spice").read_text(), moves, vref_ldo_v, divider)
    standard = "" if "sky130_fd_sc_hd.spice" in setup.header.read_text() else f".include {characterize.STANDARD_CELLS}"

    bits = {f"b{index}": (band(setup.corner) >> index) & 1 for index in range(4)}
    bits |= {f"t{index}": (characterize.TRIM_CODE >> index) & 1 for index in range(loop.TRIM_BITS)}
    slope = characterize.read_trims()[band(setup.corner)]
    bits |= {f"vtc_trim{index}": (slope >> index) & 1 for index in range(2)}
    bits |= {"cal_en": 0, "cal_sel0": 0, "cal_sel1": 0, "pfd_en": 0, "cp_en": 1, "ldo_en": 1}
    levels = "\n".join(f"r{name} {'logic_hi' if level else 'logic_lo'} {name} 1k" for name, level in bits.items())

    # With p[3:0] at logic levels and no clock the MMD has no stable DC state at ff_cold, so the
    # operating point is found with p at mid-supply, as the loop bench's logic leaves it, and p
    # takes its levels at 0.5 ns.
    ratio = []
    for index in range(4):
        level = "{vdd}" if (RATIO_CODE >> index) & 1 else "0"
        ratio.append(f"vp{index} p{index}_source 0 pwl(0 {{vdd/2}} {P_SET_S:.3g} {{vdd/2}} {P_SET_S + 100e-12:.3g} {level})")
        ratio.append(f"rp{index} p{index}_source p{index} 1k")
    levels += "\n" + "\n".join(ratio)
    deck = f"""Sigtide supply bench, {title}, {setup.corner}
.include {setup.header}
{standard}
.include {setup.netlist}
.include {CIRCUITS / 'sigtide_mmd.spice'}
{vco}
{pll}

* SUPPLY
vavdd avdd_source 0 {avdd_source}
ravdd avdd_source avdd 50m

* STATIC LOGIC LEVELS
* pfd_en low holds up and dn inactive, so the pump is in tri-state with cp_en high.
vlogic_hi logic_hi 0 {{vdd}}
vlogic_lo logic_lo 0 0
{levels}
rref ref_clk 0 50

* DEVICE UNDER TEST
xpll avdd 0 ref_clk clk_out_p clk_out_n div_clk b0 b1 b2 b3 p0 p1 p2 p3 t0 t1 t2 t3 t4
+ vtc_trim0 vtc_trim1 cal_en cal_sel0 cal_sel1 pfd_en cp_en ldo_en sigtide_pll_split
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f
cclock div_clk 0 2.5f
"""
    return deck, groups


def ac_deck(setup, groups, vref_ldo_v=None, avdd_v=None):
    source = f"dc {avdd_v if avdd_v is not None else '{vdd}'} ac 1"
    deck, _ = pll_bench(setup, avdd_source=source, vref_ldo_v=vref_ldo_v, title="ac", divider=False)
    saved = ac_vectors(groups)
    sweep = f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    return deck + f"""
.option klu rshunt={SHUNT_OHM:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print v(xpll.vreg) v(xpll.vref) v(xpll.vctrl) v(xpll.vbias) i(vavdd)
{sweep}
wrdata ac.txt {' '.join(saved.values())}
alter vavdd acmag=0
alter @v.xpll.xvco.vmove_vreg_xvaractor[acmag]=1
{sweep}
wrdata ac_junction.txt v(xpll.xvco.vctrl_in)
alter @v.xpll.xvco.vmove_vreg_xvaractor[acmag]=0
alter @i.xpll.xvco.imove_ib[acmag]=1
{sweep}
wrdata ac_swing.txt i(v.xpll.xvco.vmove_vreg_xcore)
.endc
.end
"""


def ac_vectors(groups):
    vectors = {"avdd": "v(avdd)", "vreg": "v(xpll.vreg)", "vctrl": "v(xpll.xvco.vctrl_in)",
               "vbias": "v(xpll.xvco.vbias_in)", "ib": "i(v.xpll.xvco.vsense_ib)",
               LOAD_GROUP: "v(xpll.avdd_xcml)", "vreg_loads": "v(xpll.vreg_xretime)"}
    for node in groups:
        vectors[node] = f"v(xpll.xvco.{node})"
    return vectors


def run_vectors(groups):
    vectors = {"avdd": "v(avdd)", "tank_p": "v(xpll.tank_p)", "tank_n": "v(xpll.tank_n)", "out_p": "v(clk_out_p)",
               "out_n": "v(clk_out_n)", "vctrl": "v(xpll.xvco.vctrl_in)", "vbias": "v(xpll.xvco.vbias_in)",
               "ib": "i(v.xpll.xvco.vsense_ib)", LOAD_GROUP: "v(xpll.avdd_xcml)",
               "vreg_loads": "v(xpll.vreg_xretime)"}
    for node in groups:
        vectors[node] = f"v(xpll.xvco.{node})"
    return vectors


def transient_deck(setup, groups, moves, stop_s, avdd_source="{vdd}", title="run"):
    deck, _ = pll_bench(setup, moves=moves, avdd_source=avdd_source, title=title)
    saved = " ".join(run_vectors(groups).values())
    return deck + f"""
* The tank starts 10 mV apart, so the oscillator needs no noise to start.
.ic v(xpll.tank_p)=0.715 v(xpll.tank_n)=0.705

.option method=trap abstol=1e-9 klu rshunt={SHUNT_OHM:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {MAX_STEP_S:.3g} {stop_s:.6g} 0 {MAX_STEP_S:.3g}
wrdata waves.txt {saved}
.endc
.end
"""


# SIMULATION

def run_folder(setup, name):
    # The model bench shares its run folder, so every run here gets a prefixed folder of its own.
    return setup.folder / f"supply_{name}"


def simulate(setup, name, deck, outputs):
    folder = run_folder(setup, name)
    folder.mkdir(parents=True, exist_ok=True)
    run = characterize.Setup(setup.corner, folder, setup.header, setup.netlist, setup.vdd)
    return run, characterize.run_ngspice(folder, name, deck, outputs, RUN_TIMEOUT_S, SupplyError)


# MEASUREMENT

def read_complex(path, names):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path}: no such ac file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SupplyError(f"{path}: {len(lines)} lines, no ac data")
    expected = ["frequency", *(name.lower() for name in names for _ in range(2))]
    header = lines[0].lower().split()
    if header != expected:
        raise SupplyError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise SupplyError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise SupplyError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise SupplyError(f"{path}:{number}: non-finite value")
        rows.append(values)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SupplyError(f"{path}: frequency does not increase")
    result = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return result


def interpolate_complex(frequencies_hz, grid_hz, values):
    frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if np.any(frequencies_hz < grid_hz[0] * (1 - 1e-9)) or np.any(frequencies_hz > grid_hz[-1] * (1 + 1e-9)):
        raise SupplyError(f"frequencies outside the ac sweep, {grid_hz[0]:.4g} to {grid_hz[-1]:.4g} Hz")
    where = np.log(frequencies_hz)
    grid = np.log(grid_hz)
    return np.interp(where, grid, values.real) + 1j * np.interp(where, grid, values.imag)


def window_frequency(t, p, n, t_start, t_stop):
    keep = t >= t_start - 1e-9
    edges = characterize.output_edges(t[keep], p[keep], n[keep])
    ppm = measure.freq_error_ppm(edges, t_start, t_stop, characterize.TARGET_HZ)
    return characterize.TARGET_HZ * (1 + 1e-6 * ppm)


def edge_delay_s(early_edges, late_edges):
    early_edges, late_edges = measure._edges(early_edges), measure._edges(late_edges)
    if early_edges.size < 3 or late_edges.size < 2:
        raise SupplyError(f"{early_edges.size} and {late_edges.size} edges, too few for a delay")
    period = float(np.median(np.diff(early_edges)))
    index = np.searchsorted(early_edges, late_edges) - 1
    keep = index >= 0
    delays = late_edges[keep] - early_edges[index[keep]]
    if delays.size == 0:
        raise SupplyError("no output edge follows a tank edge")
    return float(np.mean(delays)), period


def delay_change_s(base_s, moved_s, period_s):
    # The delay is taken modulo the period, so a change is folded into half a period either way.
    return (moved_s - base_s + period_s / 2) % period_s - period_s / 2


def solve_sensitivities(port_changes, frequency_changes):
    matrix = np.asarray(port_changes, dtype=float)
    rhs = np.asarray(frequency_changes, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or rhs.shape != (matrix.shape[0],):
        raise SupplyError(f"{matrix.shape} port changes against {rhs.shape} frequency changes")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(rhs)):
        raise SupplyError("a port or frequency change is not finite")
    if np.linalg.cond(matrix) > 1e6:
        raise SupplyError("the moves do not separate the ports")
    return np.linalg.solve(matrix, rhs)


def fit_tone(t, y, frequency_hz, drift_order=2):
    t, y = measure._wave(t, y)
    if t.size < 2 * drift_order + 6:
        raise SupplyError(f"{t.size} samples, too few to fit a tone")
    span = t[-1] - t[0]
    if span * frequency_hz < 1:
        raise SupplyError(f"{span:.4g} s holds less than one period at {frequency_hz:.4g} Hz")
    centred = (t - t[0]) / span - 0.5
    columns = [centred ** order for order in range(drift_order + 1)]
    columns += [np.cos(2 * np.pi * frequency_hz * t), np.sin(2 * np.pi * frequency_hz * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    cosine, sine = solution[-2:]
    return complex(cosine, -sine)    # y ~ Re{X exp(j w t)}


def cycle_frequencies(edges):
    edges = measure._edges(edges)
    if edges.size < 3:
        raise SupplyError(f"{edges.size} edges, too few for cycle frequencies")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def rejection_db(ratio):
    magnitude = np.abs(np.asarray(ratio))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise SupplyError("rejection of a zero or non-finite transfer")
    return -20 * np.log10(magnitude)


def worst_against_budget(frequencies_hz, magnitudes, corner_hz=BUDGET_CORNER_HZ):
    # The budget is flat to corner_hz and rises with the ripple frequency above it, so each figure
    # is scaled back to its flat-part equivalent before the worst is taken.
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    magnitudes = np.abs(np.asarray(magnitudes, dtype=complex))
    if frequencies_hz.size == 0 or frequencies_hz.shape != magnitudes.shape:
        raise SupplyError(f"{frequencies_hz.size} frequencies against {magnitudes.size} figures")
    if not np.all(np.isfinite(magnitudes)) or np.any(frequencies_hz <= 0):
        raise SupplyError("a frequency or figure is not finite and positive")
    scaled = magnitudes / np.maximum(1.0, frequencies_hz / corner_hz)
    index = int(np.argmax(scaled))
    return float(scaled[index]), float(frequencies_hz[index])


def op_values(log_text, names):
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log_text, re.M | re.I)
        if not found:
            raise SupplyError(f"{name} not printed in the operating point")
        try:
            values[name] = float(found.group(1))
        except ValueError:
            raise SupplyError(f"{name} printed as {found.group(1)!r}") from None
    return values


# RUNS

def move_groups(groups):
    names = ["core", "bank", OTHER_VREG_GROUP, LOAD_GROUP, "vbias", "vctrl", CURRENT_PORT]
    if any(group == VCO_AVDD_GROUP for _, group in groups.values()):
        names.insert(4, VCO_AVDD_GROUP)
    present = {group for _, group in groups.values()}
    for needed in ("core", "bank"):
        if needed not in present:
            raise SupplyError(f"no oscillator leaf in the {needed} group")
    return names


def move_size(group):
    return MOVE_A if group == CURRENT_PORT else MOVE_V[group]


def group_value(waves, groups, group, move):
    # Voltage groups read their moved nodes, ib reads the current into the oscillator's port.
    if group == CURRENT_PORT:
        return waves["ib"] + move
    if group in ("vbias", "vctrl", LOAD_GROUP):
        return waves[group]
    nodes = [node for node, (_, name) in groups.items() if name == group]
    if group == OTHER_VREG_GROUP:
        nodes.append("vreg_loads")
    return np.mean([waves[node] for node in nodes], axis=0)


def oscillator_run(setup, groups, name, moves, stop_s=RUN_STOP_S, avdd_source="{vdd}"):
    vectors = run_vectors(groups)
    deck = transient_deck(setup, groups, moves, stop_s, avdd_source=avdd_source, title=name)
    run, _ = simulate(setup, name, deck, ["waves.txt"])
    waves = measure.read_waves(run.folder / "waves.txt", list(vectors.values()))
    waves = characterize.rename(waves, vectors)
    if abs(waves["time"][-1] - stop_s) > 1e-3 * stop_s:
        raise SupplyError(f"{name} ended at {waves['time'][-1]:.4g} s, not {stop_s:.4g} s")
    return waves


def run_figures(waves, groups, names, moves):
    t = waves["time"]
    t_stop = RUN_STOP_S
    t_start = t_stop - WINDOW_S
    frequency = window_frequency(t, waves["tank_p"], waves["tank_n"], t_start, t_stop)
    ports = [measure.window_mean(t, group_value(waves, groups, group, moves.get(group, 0.0)), t_start, t_stop)
             for group in names]
    keep = (t >= t_start) & (t <= t_stop)
    tank = characterize.output_edges(t[keep], waves["tank_p"][keep], waves["tank_n"][keep])
    output = characterize.output_edges(t[keep], waves["out_p"][keep], waves["out_n"][keep])
    delay, period = edge_delay_s(tank, output)
    return frequency, np.array(ports), delay, period


def sensitivities(setup, groups, base_stop_s=RUN_STOP_S):
    names = move_groups(groups)
    base = oscillator_run(setup, groups, "base", {}, stop_s=base_stop_s)
    base_frequency, base_ports, base_delay, period = run_figures(base, groups, names, {})
    port_changes, frequency_changes = [], []
    cml_delay = math.nan
    for group in names:
        moves = {group: move_size(group)}
        frequency, ports, delay, _ = run_figures(
            oscillator_run(setup, groups, f"move_{group}", moves), groups, names, moves)
        port_changes.append(ports - base_ports)
        frequency_changes.append(frequency - base_frequency)
        if group == LOAD_GROUP:
            change = ports[names.index(LOAD_GROUP)] - base_ports[names.index(LOAD_GROUP)]
            cml_delay = delay_change_s(base_delay, delay, period) / change
    solved = solve_sensitivities(port_changes, frequency_changes)
    return dict(zip(names, solved)), cml_delay, base_frequency, base


def ac_transfers(setup, groups):
    vectors = ac_vectors(groups)
    _, log = simulate(setup, "ac", ac_deck(setup, groups), ["ac.txt", "ac_junction.txt", "ac_swing.txt"])
    folder = run_folder(setup, "ac")
    data = read_complex(folder / "ac.txt", list(vectors.values()))
    junction = read_complex(folder / "ac_junction.txt", ["v(xpll.xvco.vctrl_in)"])
    tail = read_complex(folder / "ac_swing.txt", ["i(v.xpll.xvco.vmove_vreg_xcore)"])["i(v.xpll.xvco.vmove_vreg_xcore)"]
    if not np.array_equal(data["frequency"], junction["frequency"]):
        raise SupplyError("the ac sweeps have different frequencies")
    data = {role: data[name] for role, name in vectors.items()} | {"frequency": data["frequency"]}
    avdd = data["avdd"]
    if np.any(np.abs(avdd) < 0.5):
        raise SupplyError("avdd carries less than half of the ac source")

    per_avdd = {}
    for group in ("core", "bank", OTHER_VREG_GROUP, VCO_AVDD_GROUP):
        nodes = [node for node, (_, name) in groups.items() if name == group]
        if group == OTHER_VREG_GROUP:
            nodes.append("vreg_loads")
        if nodes:
            per_avdd[group] = np.mean([data[node] for node in nodes], axis=0) / avdd
    for group in (LOAD_GROUP, "vbias", "vctrl", CURRENT_PORT, "vreg"):
        per_avdd[group] = data[group] / avdd

    # The tail reference reaches the tank through the core's own filter, so the ib current is weighted
    # by the core's supply current per unit of ib, normalised to its value at the start of the sweep.
    if abs(tail[0]) < 1:
        raise SupplyError(f"the core draws {abs(tail[0]):.3g} A per A of ib, less than one")
    per_avdd[CURRENT_PORT] = per_avdd[CURRENT_PORT] * tail / tail[0]
    junction_node = next(node for node, (_, name) in groups.items() if node == "vreg_xvaractor")
    per_avdd["junction"] = junction["v(xpll.xvco.vctrl_in)"] * data[junction_node] / avdd
    per_avdd["pump"] = per_avdd["vctrl"] - per_avdd["junction"]
    operating = op_values(log, ["v(xpll.vreg)", "v(xpll.vref)", "v(xpll.vctrl)", "v(xpll.vbias)"])
    return data["frequency"], per_avdd, operating


def combine(grid_hz, per_avdd, sensitivity):
    paths = {
        "core": sensitivity["core"] * per_avdd["core"],
        "swing": sensitivity[CURRENT_PORT] * per_avdd[CURRENT_PORT],
        "bank": sensitivity["bank"] * per_avdd["bank"],
        "vbias": sensitivity["vbias"] * per_avdd["vbias"],
        "pump": sensitivity["vctrl"] * per_avdd["pump"],
        "junction": sensitivity["vctrl"] * per_avdd["junction"],
        OTHER_VREG_GROUP: sensitivity[OTHER_VREG_GROUP] * per_avdd[OTHER_VREG_GROUP],
        LOAD_GROUP: sensitivity[LOAD_GROUP] * per_avdd[LOAD_GROUP],
    }
    if VCO_AVDD_GROUP in sensitivity:
        paths[VCO_AVDD_GROUP] = sensitivity[VCO_AVDD_GROUP] * per_avdd[VCO_AVDD_GROUP]
    return paths


def transfer_at(frequencies_hz, grid_hz, per_avdd, sensitivity, cml_delay, centre):
    """Frequency deviation per volt of avdd, complex Hz/V, in total and for each path."""
    paths = combine(grid_hz, per_avdd, sensitivity)
    frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    paths = {name: interpolate_complex(frequencies_hz, grid_hz, values) for name, values in paths.items()}
    return Transfer(frequencies_hz, sum(paths.values()), paths,
                    interpolate_complex(frequencies_hz, grid_hz, per_avdd["vreg"]),
                    sensitivity, cml_delay, centre)


# DIRECT CHECK

def check_stop_s(frequency_hz=CHECK_HZ, periods=CHECK_PERIODS):
    return CHECK_START_S + periods / frequency_hz + 2e-9


def ripple_response(base, rippled, frequency_hz, t_start):
    # The rippled run minus the base run, so the start-up of the oscillator and the LDO cancels.
    def cycles(waves):
        t = waves["time"]
        keep = t >= t_start - 1e-9
        edges = characterize.output_edges(t[keep], waves["tank_p"][keep], waves["tank_n"][keep])
        return cycle_frequencies(edges[edges >= t_start])

    stop = min(base["time"][-1], rippled["time"][-1])
    times, hertz = cycles(rippled)
    base_times, base_hertz = cycles(base)
    inside = times <= base_times[-1]
    times, hertz = times[inside], hertz[inside] - np.interp(times[inside], base_times, base_hertz)
    deviation = fit_tone(times, hertz, frequency_hz)

    def node(name):
        late = (rippled["time"] >= t_start) & (rippled["time"] <= stop)
        t = rippled["time"][late]
        return fit_tone(t, rippled[name][late] - np.interp(t, base["time"], base[name]), frequency_hz)

    ripple = node("avdd")
    return deviation / ripple, node("vreg_xcore") / ripple, ripple


def direct_check(setup, groups, base, frequency_hz=CHECK_HZ, amplitude_v=CHECK_AMPLITUDE_V):
    if base["time"][-1] < check_stop_s(frequency_hz) * (1 - 1e-3):
        raise SupplyError("the base run is shorter than the rippled run")
    source = f"dc {{vdd}} sin({{vdd}} {amplitude_v:.4g} {frequency_hz:.6g})"
    rippled = oscillator_run(setup, groups, f"ripple_{frequency_hz / 1e6:g}mhz", {}, stop_s=check_stop_s(frequency_hz),
                             avdd_source=source)
    hertz_per_v, vreg_per_v, ripple = ripple_response(base, rippled, frequency_hz, CHECK_START_S)
    if abs(ripple) < 0.5 * amplitude_v:
        raise SupplyError(f"avdd carries {abs(ripple) * 1e3:.3g} mV of ripple, not {amplitude_v * 1e3:.3g} mV")
    return hertz_per_v, vreg_per_v


# DR7 CASE

def dropout_case(setup, groups, vref_v):
    deck = ac_deck(setup, groups, vref_ldo_v=1.05 * vref_v, avdd_v=1.69)
    _, log = simulate(setup, "dr7", deck, ["ac.txt", "ac_junction.txt"])
    vectors = ac_vectors(groups)
    data = read_complex(run_folder(setup, "dr7") / "ac.txt", list(vectors.values()))
    vreg = op_values(log, ["v(xpll.vreg)"])["v(xpll.vreg)"]
    ratio = data["v(xpll.vreg)"] / data["v(avdd)"]
    return vreg, data["frequency"], ratio


# BENCH

def label(frequency_hz):
    if frequency_hz >= 1e6:
        return f"{frequency_hz / 1e6:g}mhz"
    return f"{frequency_hz / 1e3:g}khz"


def bench(setup, frequencies_hz=None):
    """The bench's figures, and the transfer at frequencies_hz (None when none are asked for)."""
    _, groups = pll_bench(setup)
    grid, per_avdd, operating = ac_transfers(setup, groups)
    sensitivity, cml_delay, centre, base = sensitivities(setup, groups, base_stop_s=check_stop_s())
    paths = combine(grid, per_avdd, sensitivity)
    total = sum(paths.values())

    figures = {"centre_ghz": centre / 1e9, "band": band(setup.corner), "vctrl_v": operating["v(xpll.vctrl)"],
               "vreg_v": operating["v(xpll.vreg)"]}
    for group, value in sensitivity.items():
        figures[f"sensitivity_{group}_" + ("mhz_per_ua" if group == CURRENT_PORT else "mhz_per_v")] = \
            value / 1e6 * (1e-6 if group == CURRENT_PORT else 1)
    figures["cml_delay_ps_per_v"] = cml_delay * 1e12

    report = np.array(REPORT_HZ)
    for frequency in report:
        tag = label(frequency)
        for name, values in paths.items():
            figures[f"{name}_{tag}_mhz_per_v"] = abs(interpolate_complex(frequency, grid, values)[0]) / 1e6
        value = interpolate_complex(frequency, grid, total)[0]
        figures[f"total_{tag}_mhz_per_v"] = abs(value) / 1e6
        figures[f"total_{tag}_deg"] = math.degrees(cmath.phase(value))
        figures[f"ldo_rejection_{tag}_db"] = float(rejection_db(interpolate_complex(frequency, grid, per_avdd["vreg"]))[0])

    span = np.geomspace(REPORT_HZ[0], REPORT_HZ[-1], 401)
    low = np.geomspace(REPORT_HZ[0], BUDGET_CORNER_HZ, 101)
    worst, worst_hz = worst_against_budget(span, interpolate_complex(span, grid, total) / 1e6)
    figures["worst_mhz_per_v"] = worst
    figures["worst_at_mhz"] = worst_hz / 1e6
    figures["ldo_rejection_worst_db"] = float(np.min(rejection_db(interpolate_complex(low, grid, per_avdd["vreg"]))))

    direct, direct_vreg = direct_check(setup, groups, base)
    product = interpolate_complex(CHECK_HZ, grid, total)[0]
    tag = label(CHECK_HZ)
    figures[f"direct_{tag}_ldo_rejection_db"] = float(rejection_db([direct_vreg])[0])
    figures[f"direct_{tag}_mhz_per_v"] = abs(direct) / 1e6
    figures[f"product_{tag}_mhz_per_v"] = abs(product) / 1e6
    figures[f"direct_{tag}_deg"] = math.degrees(cmath.phase(direct))
    figures[f"product_{tag}_deg"] = math.degrees(cmath.phase(product))

    if setup.corner == "ss_hot":
        vreg, dr7_grid, ratio = dropout_case(setup, groups, operating["v(xpll.vref)"])
        figures["dr7_vreg_v"] = vreg
        figures["dr7_rejection_1mhz_db"] = float(rejection_db(interpolate_complex(1e6, dr7_grid, ratio))[0])
        figures["dr7_rejection_worst_db"] = float(np.min(rejection_db(interpolate_complex(low, dr7_grid, ratio))))
    if frequencies_hz is None:
        return figures, None
    return figures, transfer_at(frequencies_hz, grid, per_avdd, sensitivity, cml_delay, centre)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Supply-to-frequency bench at one corner.")
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    if options.corner:
        environment.setdefault("SIGNOFF_CORNER", options.corner)
    try:
        setup = setup_from_environment(environment, "supply")
        figures, _ = bench(setup)
        lines = characterize.figure_lines({name: float(value) for name, value in figures.items()}
                                          | {"cpu_minutes": characterize.cpu_minutes()})
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
