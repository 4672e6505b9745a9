"""Metal-only trace of layout/sigtide_capbank.py, run in the layout scripts' Python, which has klayout.db."""
import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

CASES = r"""
import json
import sys

sys.path.insert(0, "layout")
import sky130 as kit
from sky130 import Box
from sigtide_capbank import Trace


def ground(canvas):
    canvas.rect("met1", 10.0, 0.0, 11.0, 4.0)
    return ("met1", 10.5, 2.0)


def tap_with_wire(top):
    canvas = kit.Canvas("trace")
    kit.tap(canvas, Box(0.0, 0.0, 0.5, 4.0), "p", top=top)
    canvas.rect("met1", 0.0, 1.0, 10.5, 1.5)
    point = ground(canvas)
    return len(Trace(canvas).loose_taps(point))


results = {"met1": tap_with_wire("met1"), "li": tap_with_wire("li")}

# two substrate taps, one tied and one not, and a well tap left alone
canvas = kit.Canvas("trace")
kit.tap(canvas, Box(0.0, 0.0, 0.5, 4.0), "p", top="met1")
canvas.rect("met1", 0.0, 1.0, 10.5, 1.5)
kit.tap(canvas, Box(3.0, 6.0, 3.5, 8.0), "p", top="met1")
kit.tap(canvas, Box(3.0, -4.0, 3.5, -2.0), "n", top="met1")
point = ground(canvas)
results["mixed"] = [[box.left, box.bottom, box.right, box.top] for box in Trace(canvas).loose_taps(point)]

# a MIM's plates stay apart, a via3 stack outside capm joins met3 to met4
canvas = kit.Canvas("trace")
cap = kit.mim(canvas, 0.0, 0.0, 5.0, 5.0)
kit.stack(canvas, Box(8.0, 0.0, 9.0, 1.0), "met3", "met4")
trace = Trace(canvas)
results["plates"] = trace.joined(("met3", cap.bottom.left + 0.1, 2.5), ("met4", 2.5, 2.5))
results["stack"] = trace.joined(("met3", 8.5, 0.5), ("met4", 8.5, 0.5))
try:
    trace.net("met2", 2.5, 2.5)
    results["nothing"] = "found"
except ValueError:
    results["nothing"] = "refused"
print(json.dumps(results))
"""


def run_cases():
    done = subprocess.run([PYTHON_EXE, "-c", CASES], cwd=ROOT, check=True, capture_output=True, text=True)
    return json.loads(done.stdout)


def test_trace_known_answers():
    results = run_cases()
    assert results["met1"] == 0
    assert results["li"] == 1
    assert results["mixed"] == [[3.0, 6.0, 3.5, 8.0]]
    assert results["plates"] is False
    assert results["stack"] is True
    assert results["nothing"] == "refused"
