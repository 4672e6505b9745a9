#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from characterize import BenchError, run_ngspice  # noqa: E402

# DRAWN P-WELL PATH (um)
# Both pairs are drawn by layout/sigtide_varactor.py. Each finger's p-well reaches a tap row
# 0.30 um below its diffusion and one 0.74 um above it (gate gap, poly bar and implant space).
TAP_BELOW_UM = 0.30
TAP_ABOVE_UM = 0.74
FINGER_PITCH_UM = 0.83  # gate 0.5 plus a contacted strip

# P-WELL SHEET
# The kit's p-well resistor in deep n-well (sky130_fd_pr__res_iso_pw) gives the sheet: sw_pw_rs of
# the corner's resistor parameters, with that model's temperature terms and its bias term against
# the deep n-well, which sits on vreg.
VREG_V = 1.45
PARAMETER_FILE = r"^\s*\.include\s+\"?(\S*/parameters_res_\w+\.spice)\"?\s*$"
MODEL_FILE = r"^\s*\.include\s+\"?(\S*/models_resistors\.spice)\"?\s*$"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

FREQUENCY_HZ = 2.8e9
BODY_PARAMETERS = ("rbpb", "rbpd", "rbps", "rbdb", "rbsb")


@dataclass
class Pair:
    cell: str
    control: str
    points_v: tuple
    control_load: str  # what holds the control node in place of its driver


PAIRS = {
    "varactor": Pair(
        "sigtide_varactor", "vctrl", tuple(round(0.4 + 0.1 * index, 2) for index in range(9)),
        "rctl control_source vctrl 27k\nxcctl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20"),
    "tcomp": Pair(
        "sigtide_tcomp", "vtc", tuple(round(0.2 + 0.1 * index, 2) for index in range(11)),
        "rctl control_source vtc 20k\nxcctl vtc 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32"),
}

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\b(.*)$", re.I | re.M)


@dataclass
class Varactor:
    name: str
    width_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um / self.fingers


@dataclass
class Sheet:
    nominal_ohm: float  # sw_pw_rs at the corner
    temperature_c: float
    bias: float  # the model's bv, per volt of deep n-well above the p-well
    reference_c: float
    linear: float
    quadratic: float

    def ohm(self, pwell_v):
        warm = self.temperature_c - self.reference_c
        return (self.nominal_ohm * (1 + self.bias * (VREG_V - pwell_v))
                * (1 + self.linear * warm + self.quadratic * warm * warm))


# ESTIMATE

def finger_squares(finger_um, below_um, above_um, pitch_um):
    """Squares of p-well from one finger's channel to its two tap rows.

    The body current leaves the channel evenly along the finger and splits between the rows; the
    figure is the mean potential over the channel per unit current, in units of the sheet.
    """
    if min(finger_um, pitch_um) <= 0 or min(below_um, above_um) < 0:
        raise ValueError("finger, pitch and tap distances must be positive")
    span = below_um + finger_um + above_um
    length = (below_um + finger_um / 2) * (finger_um / 2 + above_um) / span - finger_um / 6
    return length / pitch_um


def read_sheet(header_text):
    """The p-well sheet's terms at the corner of a model header."""
    def one(pattern, text, what):
        found = re.search(pattern, text, re.I | re.M)
        if not found:
            raise BenchError(f"no {what}")
        return found

    temperature = float(one(rf"^\s*\.temp\s+{NUMBER}\s*$", header_text, ".temp in the header").group(1))
    factor = float(one(rf"^\s*\.param\s+corner_factor\s*=\s*{NUMBER}\s*$", header_text,
                       "corner_factor in the header").group(1))
    parameters = Path(one(PARAMETER_FILE, header_text, "resistor parameters in the header").group(1))
    models = Path(one(MODEL_FILE, header_text, "resistor models in the header").group(1))
    for path in (parameters, models):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")

    nominal = one(rf"^\s*\.param\s+sw_pw_rs\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}",
                  parameters.read_text(), f"sw_pw_rs in {parameters}")
    model_text = models.read_text()
    start = one(r"^\s*\.subckt\s+sky130_fd_pr__res_iso_pw\b", model_text, f"res_iso_pw in {models}").start()
    block = model_text[start:model_text.index(".ends", start)]
    terms = {name: float(one(rf"\b{name}\s*=\s*{NUMBER}", block, f"{name} of res_iso_pw").group(1))
             for name in ("bv", "tref", "vvt", "ut")}
    return Sheet(float(nominal.group(1)) + factor * float(nominal.group(2)), temperature,
                 terms["bv"], terms["tref"], terms["vvt"], terms["ut"])


def pair_devices(netlist_text, cell, control):
    """Every varactor of the pair in a netlist, the schematic's two or the extraction's fingers.

    Each must have drain, source and body on the control net, and all must have one finger width.
    """
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    devices = []
    for name, drain, source, body, rest in DEVICE.findall(found.group(1)):
        if {drain, source, body} != {control}:
            raise BenchError(f"{name} does not have drain, source and body on {control}")
        values = dict(re.findall(r"\b(w|nf)=([\d.]+)", rest, re.I))
        if "w" not in values:
            raise BenchError(f"{name} has no w")
        devices.append(Varactor(name.lower(), float(values["w"]), int(float(values.get("nf", 1)))))
    if len(devices) < 2:
        raise BenchError(f"{len(devices)} varactors in {cell}, expected at least two")
    widths = {round(device.finger_um, 3) for device in devices}
    if len(widths) != 1:
        raise BenchError(f"the varactors of {cell} have fingers of {sorted(widths)} um")
    return devices


def body_ohm(path_ohm):
    """Each of the kit's five body resistors, so that the channel sees path_ohm to the body terminal.

    The kit's network is rbpb from the channel to the terminal in parallel with the two routes
    through the junction nodes (rbpd and rbdb, rbps and rbsb), all equal, so it is rb/2.
    """
    return 2 * path_ohm


# DECK

def deck(pair, header, netlist, devices, points):
    """points: (control voltage, p-well path of one finger) for each run, in order."""
    runs = []
    for control_v, finger_ohm in points:
        lines = [f"alter vctl dc = {control_v:.4f}"]
        for device in devices:
            for parameter in BODY_PARAMETERS:
                lines.append(f"alter @m.xdut.{device.name}.msky130_fd_pr__nfet_01v8[{parameter}] = "
                             f"{body_ohm(finger_ohm / device.fingers):.6g}")
        lines += ["op", f"let control_dc = v({pair.control})", 'echo "control_v = $&control_dc"']
        for device in devices:
            for parameter in BODY_PARAMETERS:
                lines += [f"let readback = @m.xdut.{device.name}.msky130_fd_pr__nfet_01v8[{parameter}]",
                          f'echo "body_{device.name}_{parameter} = $&readback"']
        lines += [
            f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
            "let ydiff = (i(vn) - i(vp))/2/(v(p) - v(n))",
            "let c_ff = 1e15*imag(ydiff)/(2*pi*frequency)",
            "let q = imag(ydiff)/real(ydiff)",
            'echo "c_ff = $&c_ff"',
            'echo "q = $&q"',
            "destroy all",
        ]
        runs.append("\n".join(lines))
    return f"""{pair.cell} Q with the estimated p-well path
.include "{header}"
.include "{netlist}"

* REGULATED SUPPLY AND GATE BIAS
vvreg vreg_source 0 {VREG_V}
rvreg vreg_source vreg 1
xcvreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vvbias vbias_source 0 1.30
rvbias vbias_source vbias 1k
xcvbias vbias 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* CONTROL
vctl control_source 0 0.8
{pair.control_load}

* TANK DRIVE
vp p_source 0 dc 0.72 ac 0.5
vn n_source 0 dc 0.72 ac 0.5 180
rp p_source p 25
rn n_source n 25

xdut p n {pair.control} vbias vreg 0 {pair.cell}

.option abstol=1e-9

.control
set num_threads=1

{chr(10).join(runs)}
.endc

.end
"""


# RESULTS

def read_runs(log, devices, points):
    """One row for each point, in order, with every figure present, finite and as set."""
    names = ["control_v"]
    names += [f"body_{device.name}_{parameter}" for device in devices for parameter in BODY_PARAMETERS]
    names += ["c_ff", "q"]
    columns = {}
    for name in names:
        values = []
        for text in re.findall(rf"^{name} = (\S+)\s*$", log, re.M):
            try:
                values.append(float(text))
            except ValueError:
                raise BenchError(f"{name} is not a number: {text!r}") from None
        if len(values) != len(points):
            raise BenchError(f"{len(values)} values of {name}, expected {len(points)}")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{name} is not finite: {values}")
        columns[name] = values

    rows = []
    for index, (control_v, finger_ohm) in enumerate(points):
        row = {name: columns[name][index] for name in names}
        if abs(row["control_v"] - control_v) > 5e-3:
            raise BenchError(f"the control node is at {row['control_v']} V for the point at {control_v} V")
        for device in devices:
            resistance = body_ohm(finger_ohm / device.fingers)
            for parameter in BODY_PARAMETERS:
                read = row[f"body_{device.name}_{parameter}"]
                if abs(read - resistance) > 1e-4 * resistance:
                    raise BenchError(f"{device.name} {parameter} reads {read} ohm at {control_v} V, set {resistance} ohm")
        if row["c_ff"] <= 0:
            raise BenchError(f"capacitance of {row['c_ff']} fF at {control_v} V")
        rows.append(row)
    return rows


def worst(rows):
    return min(rows, key=lambda row: row["q"])


# BENCH

def run(pair_name, folder, header, netlist, corner):
    pair = PAIRS[pair_name]
    devices = pair_devices(netlist.read_text(), pair.cell, pair.control)
    squares = finger_squares(devices[0].finger_um, TAP_BELOW_UM, TAP_ABOVE_UM, FINGER_PITCH_UM)
    sheet = read_sheet(header.read_text())
    fingers = sum(device.fingers for device in devices) // 2

    points = [(control_v, squares * sheet.ohm(control_v)) for control_v in pair.points_v]
    log = run_ngspice(folder, f"{pair_name}_body", deck(pair, header, netlist, devices, points), timeout_s=600)
    rows = read_runs(log, devices, points)

    print(f"* {pair.cell} at {corner} from {netlist.name}: {len(devices)} devices, {fingers} fingers a side of "
          f"{devices[0].finger_um:.3g} um, {squares:.4f} squares a finger, sheet {sheet.nominal_ohm:.0f} ohm "
          f"at {sheet.temperature_c:g} C before its temperature and bias terms")
    for (control_v, finger_ohm), row in zip(points, rows):
        print(f"* {pair.control} {control_v:.2f} V: {finger_ohm:.0f} ohm a finger, {finger_ohm / fingers:.1f} ohm a side, "
              f"C {row['c_ff']:.1f} fF, Q {row['q']:.2f}")
    for row in rows:
        print(f"q = {row['q']:.6g}")
    for _, finger_ohm in points:
        print(f"path_ohm = {finger_ohm / fingers:.6g}")
    lowest = worst(rows)
    print(f"q_worst = {lowest['q']:.6g}")
    print(f"q_worst_v = {lowest['control_v']:.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Varactor pair Q on the schematic with the drawn p-well path.")
    parser.add_argument("pair", choices=sorted(PAIRS))
    parser.add_argument("--corner", help="a corner header from build/corners, outside signoff")
    options = parser.parse_args(arguments)

    corner = os.environ.get("SIGNOFF_CORNER") or options.corner or "tt"
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "dev" / f"{options.pair}_body" / corner
        folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER", ROOT / "build" / "corners" / f"{corner}.spice"))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "circuits" / f"{PAIRS[options.pair].cell}.spice"))
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        run(options.pair, folder.resolve(), header.resolve(), netlist.resolve(), corner)
    except (BenchError, OSError) as error:
        print(f"{options.pair} body: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
