"""Implant check of layout/sky130.py (implant_faults), run in the layout scripts' Python, which has klayout.db."""
import json
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CELLS = ["sigtide_capbank", "sigtide_tcomp", "sigtide_varactor"]

CASES = r"""
import json
import sys

sys.path.insert(0, "layout")
import sky130 as kit
from sky130 import Box


def faults(canvas):
    return [list(fault) for fault in kit.implant_faults(canvas.layout, canvas.cell)]


def drawn(active, implant, active_box, implant_box):
    canvas = kit.Canvas("case")
    canvas.box(active, active_box)
    if implant:
        canvas.box(implant, implant_box)
    return faults(canvas)


TAP = Box(0.0, 0.0, 0.5, 2.0)
results = {
    "exact": drawn("tap", "psdm", TAP, Box(-0.125, -0.125, 0.625, 2.125)),
    "short_bottom": drawn("tap", "psdm", TAP, Box(-0.125, -0.12, 0.625, 2.125)),
    "short_top": drawn("tap", "psdm", TAP, Box(-0.125, -0.125, 0.625, 2.12)),
    "nsdm_short_left": drawn("tap", "nsdm", TAP, Box(-0.12, -0.125, 0.625, 2.125)),
    "diff_short_right": drawn("diff", "psdm", TAP, Box(-0.125, -0.125, 0.56, 2.125)),
    "bare": drawn("diff", None, TAP, None),
    "half": drawn("diff", "psdm", Box(0.0, 0.0, 1.0, 1.0), Box(-0.125, -0.125, 0.5, 1.125)),
}

# the kit's tap from a box half-way between grid points, as the bank's ground tap is
canvas = kit.Canvas("case")
kit.tap(canvas, Box(0.0, -43.6975, 0.5, -41.6975), "p")
psdm = canvas.cell.bbox_per_layer(canvas.layout.layer(*kit.LAYERS["psdm"])).to_dtype(canvas.layout.dbu)
tap = canvas.cell.bbox_per_layer(canvas.layout.layer(*kit.LAYERS["tap"])).to_dtype(canvas.layout.dbu)
results["tap_off_grid"] = faults(canvas)
results["tap_margins"] = [round(tap.left - psdm.left, 4), round(tap.bottom - psdm.bottom, 4),
                          round(psdm.right - tap.right, 4), round(psdm.top - tap.top, 4)]

# the kit's transistors from an origin off the grid
canvas = kit.Canvas("case")
kit.mosfet(canvas, "nfet", 0.0025, 0.0025, 2.8, 0.15, 2, gate_side="top")
kit.mosfet(canvas, "pfet", 5.0025, 0.0025, 2.0, 0.15, 1, gate_side="bottom")
results["mosfets_off_grid"] = faults(canvas)

# a faulty canvas is not written
canvas = kit.Canvas("refused")
canvas.box("tap", TAP)
canvas.box("psdm", Box(-0.125, -0.12, 0.625, 2.125))
try:
    canvas.write(sys.argv[1])
    results["write"] = "written"
except SystemExit as stop:
    results["write"] = str(stop)
print(json.dumps(results))
"""


def test_known_answers(tmp_path):
    written = tmp_path / "refused.gds"
    done = subprocess.run([PYTHON_EXE, "-c", CASES, str(written)], cwd=ROOT, check=True, capture_output=True,
                          text=True)
    results = json.loads(done.stdout)
    assert results["exact"] == []
    assert results["short_bottom"] == [["psdm 0.125", 0.25, -0.06]]
    assert results["short_top"] == [["psdm 0.125", 0.25, 2.06]]
    assert results["nsdm_short_left"] == [["nsdm 0.125", -0.06, 1.0]]
    assert results["diff_short_right"] == [["psdm 0.125", 0.53, 1.0]]
    assert results["bare"] == [["bare", 0.25, 1.0]]
    assert ["bare", 0.75, 0.5] in results["half"]
    assert ["partly psdm", 0.75, 0.5] in results["half"]
    assert results["tap_off_grid"] == []
    assert results["tap_margins"] == [0.125, 0.125, 0.125, 0.125]
    assert results["mosfets_off_grid"] == []
    assert results["write"] == "refused: implant faults, not written: [('psdm 0.125', 0.25, -0.06)]"
    assert not written.exists()


def test_cells_read_back(tmp_path):
    """Each drawn cell, written and read back from its GDS, has no implant fault."""
    for cell in CELLS:
        subprocess.run([PYTHON_EXE, f"layout/{cell}.py", str(tmp_path / f"{cell}.gds")], cwd=ROOT, check=True,
                       capture_output=True)
    read = r"""
import json
import sys

import klayout.db as db

sys.path.insert(0, "layout")
import sky130 as kit

found = {}
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    found[path] = [list(fault) for fault in kit.implant_faults(layout, layout.top_cell())]
print(json.dumps(found))
"""
    paths = [str(tmp_path / f"{cell}.gds") for cell in CELLS]
    done = subprocess.run([PYTHON_EXE, "-c", read] + paths, cwd=ROOT, check=True, capture_output=True, text=True)
    assert json.loads(done.stdout) == {path: [] for path in paths}


def test_planted_off_grid_tap(tmp_path):
    """The deliberate test bug in tests/cases/tap_implant_off_grid.patch, applied to a copy, is refused."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "cases" / "tap_implant_off_grid.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    output = tmp_path / "sigtide_capbank.gds"
    done = subprocess.run([PYTHON_EXE, "layout/sigtide_capbank.py", str(output)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "implant faults, not written: [('psdm 0.125', 114.325, -43.76)]" in done.stderr
    assert not output.exists()
