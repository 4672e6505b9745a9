"""benches/varactor_body.py: the p-well path, the kit's sheet, and the Q runs."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import varactor_body as bench  # noqa: E402
from characterize import BenchError, run_ngspice  # noqa: E402

OMEGA = 2 * math.pi * bench.FREQUENCY_HZ


# P-WELL PATH

def test_squares_known_answers():
    # taps right at both ends of a uniformly fed line: L/12; one row only: access plus L/3
    assert bench.finger_squares(1.2, 0.0, 0.0, 1.0) == pytest.approx(0.1, abs=1e-12)
    assert bench.finger_squares(1.2, 0.3, 1e9, 1.0) == pytest.approx(0.3 + 0.4, abs=1e-6)
    drawn = ((0.3 + 1.15) * (1.15 + 0.74) / 3.34 - 2.3 / 6) / 0.83
    assert bench.finger_squares(2.3, 0.30, 0.74, 0.83) == pytest.approx(drawn, abs=1e-12)
    assert drawn == pytest.approx(0.5267, abs=1e-4)


def test_squares_symmetry_and_scaling():
    assert bench.finger_squares(2.0, 0.2, 0.9, 0.8) == pytest.approx(bench.finger_squares(2.0, 0.9, 0.2, 0.8), abs=1e-12)
    assert bench.finger_squares(2.0, 0.2, 0.9, 1.6) == pytest.approx(bench.finger_squares(2.0, 0.2, 0.9, 0.8) / 2, abs=1e-12)
    assert bench.finger_squares(4.0, 0.0, 0.0, 1.0) == pytest.approx(2 * bench.finger_squares(2.0, 0.0, 0.0, 1.0), abs=1e-12)
    with pytest.raises(ValueError):
        bench.finger_squares(0.0, 0.3, 0.74, 0.83)
    with pytest.raises(ValueError):
        bench.finger_squares(2.3, -0.1, 0.74, 0.83)


def test_body_resistors_give_the_path():
    # rbpb in parallel with rbpd + rbdb and rbps + rbsb, all equal
    rb = bench.body_ohm(40.0)
    assert 1 / (1 / rb + 2 / (2 * rb)) == pytest.approx(40.0, abs=1e-9)


# KIT SHEET

def kit_files(tmp_path, nominal="3816.0+corner_factor*1034.0", block=None):
    parameters = tmp_path / "parameters_res_high.spice"
    parameters.write_text(f".param sw_pw_rs = {{{nominal}}}\n")
    models = tmp_path / "models_resistors.spice"
    models.write_text(block if block is not None else (
        ".subckt  sky130_fd_pr__res_iso_pw r0 r1 b mult=1\n"
        ".param  l = -1 w = 2.65\n+ dl = 0.52\n+ av = 0.0133\n+ bv = 0.0302\n+ tref = 30.0\n"
        "+ vvt = 3.531e-3\n+ ut = 7.238e-6\n.ends\n"))
    return f".param corner_factor=1\n.include {parameters}\n.include {models}\n.temp 125\n"


def test_sheet_known_answer(tmp_path):
    sheet = bench.read_sheet(kit_files(tmp_path))
    assert sheet.nominal_ohm == pytest.approx(4850.0, abs=1e-9)
    expected = 4850 * (1 + 0.0302 * (1.45 - 1.2)) * (1 + 3.531e-3 * 95 + 7.238e-6 * 95 ** 2)
    assert sheet.ohm(1.2) == pytest.approx(expected, abs=1e-6)
    assert sheet.ohm(0.4) > sheet.ohm(1.2)


def test_sheet_cold_is_lower(tmp_path):
    header = kit_files(tmp_path, "3816.0+corner_factor*-1016.0").replace(".temp 125", ".temp -40")
    sheet = bench.read_sheet(header)
    expected = 2800 * (1 + 0.0302 * 1.05) * (1 - 3.531e-3 * 70 + 7.238e-6 * 70 ** 2)
    assert sheet.ohm(0.4) == pytest.approx(expected, abs=1e-6)


def test_sheet_from_the_kit():
    environment = os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    header = subprocess.run([str(ROOT / "benches" / "corner_header.sh"), "ss_hot"], capture_output=True, text=True,
                            check=True, env=environment).stdout
    sheet = bench.read_sheet(header)
    assert sheet.nominal_ohm == pytest.approx(4850.0, abs=1e-9)
    assert sheet.temperature_c == 125
    assert sheet.bias == pytest.approx(0.0302, abs=1e-9)


@pytest.mark.parametrize("cut", [".temp 125\n", ".param corner_factor=1\n"])
def test_sheet_header_missing_a_line(tmp_path, cut):
    with pytest.raises(BenchError):
        bench.read_sheet(kit_files(tmp_path).replace(cut, ""))


def test_sheet_kit_files_garbled(tmp_path):
    with pytest.raises(BenchError):
        bench.read_sheet(kit_files(tmp_path, nominal="3816.0"))
    with pytest.raises(BenchError):
        bench.read_sheet(kit_files(tmp_path, block=".subckt sky130_fd_pr__res_iso_pw r0 r1 b\n+ bv = 0.03\n.ends\n"))
    missing = kit_files(tmp_path).replace("parameters_res_high.spice", "parameters_res_gone.spice")
    with pytest.raises(BenchError):
        bench.read_sheet(missing)


# DEVICES

def test_devices_of_the_schematic():
    devices = bench.pair_devices((ROOT / "circuits" / "sigtide_varactor.spice").read_text(), "sigtide_varactor", "vctrl")
    assert [(device.name, device.fingers) for device in devices] == [("xvarp", 50), ("xvarn", 50)]
    assert devices[0].finger_um == pytest.approx(2.3, abs=1e-9)


def extracted(lines):
    return ".subckt sigtide_tcomp p n vtc vbias vreg avss\n" + "\n".join(lines) + "\n.ends\n"


def test_devices_of_an_extraction():
    fingers = [f"X{index} vtc g{index % 2} vtc vtc sky130_fd_pr__nfet_01v8 ad=0.2 w=1.42 l=0.5" for index in range(4)]
    devices = bench.pair_devices(extracted(fingers), "sigtide_tcomp", "vtc")
    assert [(device.name, device.fingers) for device in devices] == [(f"x{index}", 1) for index in range(4)]


def test_devices_refused():
    good = "X1 vtc g vtc vtc sky130_fd_pr__nfet_01v8 w=1.42 l=0.5"
    with pytest.raises(BenchError):
        bench.pair_devices(extracted([good, "X2 vtc g vtc avss sky130_fd_pr__nfet_01v8 w=1.42 l=0.5"]),
                           "sigtide_tcomp", "vtc")
    with pytest.raises(BenchError):
        bench.pair_devices(extracted([good, "X2 vtc g vtc vtc sky130_fd_pr__nfet_01v8 w=2.84 l=0.5"]),
                           "sigtide_tcomp", "vtc")
    with pytest.raises(BenchError):
        bench.pair_devices(extracted([good]), "sigtide_tcomp", "vtc")
    with pytest.raises(BenchError):
        bench.pair_devices(extracted([good, good]), "sigtide_varactor", "vtc")


# RESULTS

DEVICES = [bench.Varactor("xvarp", 4.0, 2), bench.Varactor("xvarn", 4.0, 2)]
POINTS = [(0.4, 1000.0), (0.5, 1100.0)]


def log_of(q_values, body=None):
    lines = []
    for (control_v, finger_ohm), q in zip(POINTS, q_values):
        lines.append(f"control_v = {control_v}")
        for device in DEVICES:
            for parameter in bench.BODY_PARAMETERS:
                lines.append(f"body_{device.name}_{parameter} = {body or bench.body_ohm(finger_ohm / 2)}")
        lines += ["c_ff = 90.5", f"q = {q}"]
    return "\n".join(lines) + "\n"


def test_read_runs_and_worst_in_both_orders():
    rows = bench.read_runs(log_of([12.5, 30.0]), DEVICES, POINTS)
    assert [row["q"] for row in rows] == [12.5, 30.0]
    assert bench.worst(rows)["control_v"] == pytest.approx(0.4, abs=1e-9)
    rows = bench.read_runs(log_of([30.0, 12.5]), DEVICES, POINTS)
    assert bench.worst(rows)["q"] == pytest.approx(12.5, abs=1e-9)
    assert bench.worst(rows)["control_v"] == pytest.approx(0.5, abs=1e-9)


def test_read_runs_refuses():
    with pytest.raises(BenchError):
        bench.read_runs(log_of([12.5]), DEVICES, POINTS)
    with pytest.raises(BenchError):
        bench.read_runs(log_of([12.5, 30.0]).replace("q = 30.0", "q = nan"), DEVICES, POINTS)
    with pytest.raises(BenchError):
        bench.read_runs(log_of([12.5, 30.0]).replace("q = 30.0", "q = 3O.0"), DEVICES, POINTS)
    with pytest.raises(BenchError):
        bench.read_runs(log_of([12.5, 30.0], body=50.0), DEVICES, POINTS)
    with pytest.raises(BenchError):
        bench.read_runs(log_of([12.5, 30.0]).replace("control_v = 0.5", "control_v = 0.45"), DEVICES, POINTS)


# RUNS ON A STAND-IN PAIR

# A 100 fF capacitor with 10 kohm across the tank, and two small BSIM4 devices off to one side
# whose body resistors the deck sets and reads back.
STAND_IN_HEADER = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cmim c0 c1 {2e-15*w*l}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b stand_in w=1u l=1u
.ends
.model stand_in nmos level=54 version=4.5 rbodymod=1
"""
STAND_IN_PAIR = """.subckt sigtide_varactor p n vctrl vbias vreg avss
cpn p n 100f
rpn p n 10k
xvarp vctrl gp vctrl vctrl sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xvarn vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
rgp gp avss 1meg
rgn gn avss 1meg
.ends
"""


def test_stand_in_pair(tmp_path):
    (tmp_path / "header.spice").write_text(STAND_IN_HEADER)
    (tmp_path / "pair.spice").write_text(STAND_IN_PAIR)
    pair = bench.PAIRS["varactor"]
    devices = bench.pair_devices(STAND_IN_PAIR, pair.cell, pair.control)
    points = [(0.4, 800.0), (1.2, 1600.0)]
    deck = bench.deck(pair, tmp_path / "header.spice", tmp_path / "pair.spice", devices, points)
    rows = bench.read_runs(run_ngspice(tmp_path, "stand_in", deck, timeout_s=60), devices, points)
    for row in rows:
        assert row["c_ff"] == pytest.approx(100.0, abs=0.5)
        assert row["q"] == pytest.approx(OMEGA * 100e-15 * 10e3, rel=5e-3)
        assert row["body_xvarp_rbpb"] in (pytest.approx(800.0, abs=1e-6), pytest.approx(1600.0, abs=1e-6))


# KIT RUN

def test_schematic_at_tt(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    header = tmp_path / "tt.spice"
    environment = os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    header.write_text(subprocess.run([str(ROOT / "benches" / "corner_header.sh"), "tt"], capture_output=True,
                                     text=True, check=True, env=environment).stdout)
    bench.run("varactor", tmp_path, header, ROOT / "circuits" / "sigtide_varactor.spice", "tt")
    printed = capsys.readouterr().out
    worst = float(printed.split("q_worst = ")[1].split()[0])
    paths = [float(line.split(" = ")[1]) for line in printed.splitlines() if line.startswith("path_ohm = ")]
    # the estimate holds the depletion Q near 12, against about 15 with the kit's own 25 ohm network
    assert worst == pytest.approx(11.84, abs=0.3)
    assert len(paths) == 9 and all(39 < path < 42 for path in paths)
