import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import oscillator_fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHECK_PARAMS = CASES / "model_two_ellipse.txt"
PACKAGE = ROOT / "model" / "sigtide_model.sv"
MODEL = {name: ROOT / "model" / f"sigtide_model_{name}.sv" for name in ("oscillator", "mmd", "pfd_cp", "filter", "supply")}
RTL = Path(os.environ.get("SIGTIDE_RTL", ROOT / "rtl"))
TIMEOUT_S = 120


def build(tmp_path, top, sources):
    vvp = tmp_path / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(vvp),
                           *map(str, sources)], capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stderr
    return vvp


def run(vvp, *arguments, check=True):
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True, timeout=TIMEOUT_S)
    if check:
        assert done.returncode == 0, done.stdout + done.stderr
    return done


def parameters(tmp_path, name="params.txt", **changes):
    lines = CHECK_PARAMS.read_text().splitlines()
    for key, value in changes.items():
        matches = [index for index, line in enumerate(lines) if line.split()[:1] == [key]]
        assert len(matches) == 1, key
        lines[matches[0]] = f"{key} {value}"
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# OSCILLATOR

@pytest.fixture(scope="module")
def oscillator_bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("oscillator"), "model_oscillator_tb",
                 [PACKAGE, MODEL["oscillator"], CASES / "model_oscillator_tb.sv"])


def oscillator_points(vvp, tmp_path, params, points):
    path = tmp_path / "points.txt"
    path.write_text("".join(f"{band} {vctrl} {vreg} {temperature}\n" for band, vctrl, vreg, temperature in points))
    done = run(vvp, f"+params={params}", f"+points={path}")
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("POINT ")]
    assert "DONE" in done.stdout and len(rows) == len(points), done.stdout
    return np.array([float(row[4]) for row in rows])


def test_two_ellipse_check_case(oscillator_bench, tmp_path):
    # L = 10 nH, Cmax = 4 pF, Cmin = 1 pF, 0.5 V with the window centre at 0.8 V. The reference's check
    # case spans 0.795 to 1.59 GHz, reached at the centre less Amin and the centre plus
    # Amax = Amin sqrt(Cmax / Cmin) = 1.0 V. Half way in period, (Tmax + Tmin) / 2, is 1.0610 GHz.
    volts = [-2.0, 0.30, 0.80, 1.80, 4.0]
    hertz = oscillator_points(oscillator_bench, tmp_path, CHECK_PARAMS, [(0, v, 1.45, 27) for v in volts])
    expected = [0.7958e9, 0.7958e9, 1.0610e9, 1.5915e9, 1.5915e9]
    assert hertz == pytest.approx(expected, rel=5e-4)


def test_tuning_curve_rises_and_matches_equations(oscillator_bench, tmp_path):
    volts = np.linspace(0.2, 1.9, 18)
    hertz = oscillator_points(oscillator_bench, tmp_path, CHECK_PARAMS, [(3, v, 1.45, 27) for v in volts])
    assert np.all(np.diff(hertz[1:-1]) > 0)
    equations = 1 / oscillator_fit.period_s(10e-9, 4e-12, 1e-12, 0.5, volts - 0.8)
    assert hertz == pytest.approx(equations, rel=1e-5)


def test_band_drift_and_pushing(oscillator_bench, tmp_path):
    # Band 5 gets 1 pF more fixed capacitance. Drift 0.1 MHz/C over 100 C and pushing -200 MHz/V over
    # 50 mV shift the frequency by +10 and -10 MHz.
    params = parameters(tmp_path, osc_c_fixed_f_5="1e-12", osc_drift_hz_per_c="1e5", osc_pushing_hz_per_v="-2e8")
    hertz = oscillator_points(oscillator_bench, tmp_path, params,
                              [(0, 0.8, 1.45, 27), (5, 0.8, 1.45, 27), (0, 0.8, 1.45, 127), (0, 0.8, 1.50, 27)])
    base = 1 / (2 * math.pi * math.sqrt(10e-9) * (math.sqrt(4e-12) + math.sqrt(1e-12)) / 2)
    assert hertz[0] == pytest.approx(base, rel=1e-5)
    band5 = 2 / (2 * math.pi * math.sqrt(10e-9) * (math.sqrt(5e-12) + math.sqrt(2e-12)))
    assert hertz[1] == pytest.approx(band5, rel=1e-5)
    assert (hertz[2] - hertz[0]) / 1e6 == pytest.approx(10.0, abs=0.01)
    assert (hertz[3] - hertz[0]) / 1e6 == pytest.approx(-10.0, abs=0.01)


def test_per_band_drift_replaces_the_single_figure(oscillator_bench, tmp_path):
    # The single figure says +0.1 MHz/C, band 3 its own -0.02 MHz/C and every other band +0.05 MHz/C,
    # so over 100 C band 3 moves -2 MHz and band 0 +5 MHz, neither +10.
    params = parameters(tmp_path, osc_drift_hz_per_c="1e5")
    drifts = "".join(f"osc_drift_hz_per_c_{band} {-2e4 if band == 3 else 5e4}\n" for band in range(16))
    params.write_text(params.read_text() + drifts)
    hertz = oscillator_points(oscillator_bench, tmp_path, params,
                              [(3, 0.8, 1.45, 27), (3, 0.8, 1.45, 127), (0, 0.8, 1.45, 27), (0, 0.8, 1.45, 127)])
    assert (hertz[1] - hertz[0]) / 1e6 == pytest.approx(-2.0, abs=0.01)
    assert (hertz[3] - hertz[2]) / 1e6 == pytest.approx(5.0, abs=0.01)


def test_per_band_drift_must_cover_every_band(oscillator_bench, tmp_path):
    params = parameters(tmp_path)
    params.write_text(params.read_text() + "".join(f"osc_drift_hz_per_c_{band} 1e4\n" for band in range(15)))
    points = tmp_path / "points.txt"
    points.write_text("0 0.8 1.45 27\n")
    done = run(oscillator_bench, f"+params={params}", f"+points={points}", check=False)
    assert done.returncode != 0 or "POINT" not in done.stdout
    assert "has osc_drift_hz_per_c_0 but not osc_drift_hz_per_c_15" in done.stdout + done.stderr


def test_vtc_code_moves_the_frequency_from_the_band_table_code(tmp_path):
    # vtc is 0.596 V at 27 C and rises 4.55 mV/K times 0.85, 1.00, 1.15 or 1.30, and the pair gives
    # 50 MHz/V. Bands 0 to 6 are fitted at code 1 and bands 7 to 15 at code 2, so band 7 at code 1 is
    # 0.15 x 4.55 mV/K x 98 K x 50 MHz/V = 3.344 MHz low at 125 C and 2.287 MHz high at -40 C.
    vvp = build(tmp_path, "model_vtc_tb", [PACKAGE, MODEL["oscillator"], CASES / "model_vtc_tb.sv"])
    done = run(vvp, f"+params={CHECK_PARAMS}")
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("VTC ")]
    assert "DONE" in done.stdout and len(rows) == 21, done.stdout
    mhz = {(int(band), int(code), float(degrees), int(wait)): float(hertz) / 1e6
           for band, code, degrees, wait, hertz in rows}
    step = 0.15 * 4.55e-3 * 50e6 / 1e6
    for degrees in (-40.0, 27.0, 125.0):
        fitted = mhz[7, 2, degrees, 300]
        assert mhz[7, 1, degrees, 300] - fitted == pytest.approx(-step * (degrees - 27), abs=0.01)
        assert mhz[6, 1, degrees, 0] == pytest.approx(fitted, abs=0.01)
        assert mhz[6, 2, degrees, 0] - fitted == pytest.approx(step * (degrees - 27), abs=0.01)
        assert mhz[7, 3, degrees, 300] - fitted == pytest.approx(step * (degrees - 27), abs=0.01)
    assert mhz[7, 3, 125.0, 300] - mhz[7, 1, 125.0, 300] == pytest.approx(6.688, abs=0.01)

    # the step from code 2 to 3 through the 23 us filter: none at once, 1 - 1/e after 23 us
    start, final = mhz[7, 2, 125.0, 300], mhz[7, 3, 125.0, 300]
    assert (mhz[7, 3, 125.0, 0] - start) / (final - start) == pytest.approx(0.0, abs=0.01)
    assert (mhz[7, 3, 125.0, 23] - start) / (final - start) == pytest.approx(1 - math.exp(-1), abs=0.01)


# PARAMETER FILE

@pytest.mark.parametrize("change, message", [
    ("drop", "has no osc_c_var_max_f"),
    ("garble", "has no number for osc_c_var_max_f"),
    ("unknown", "unknown name"),
    ("repeat", "repeats osc_inductance_h"),
    ("extra", "is not 'name value'"),
    ("swap", "0 < Cmin < Cmax"),
])
def test_parameter_file_faults_stop_the_run(oscillator_bench, tmp_path, change, message):
    lines = CHECK_PARAMS.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("osc_c_var_max_f"))
    if change == "drop":
        del lines[index]
    elif change == "garble":
        lines[index] = "osc_c_var_max_f 4e-12x"
    elif change == "unknown":
        lines.append("osc_c_var_mid_f 2e-12")
    elif change == "repeat":
        lines.append("osc_inductance_h 10e-9")
    elif change == "extra":
        lines[index] = "osc_c_var_max_f 4e-12 F"
    else:
        lines[index] = "osc_c_var_max_f 1e-12"
        lines[index - 1] = "osc_c_var_min_f 4e-12"
    params = tmp_path / "faulty.txt"
    params.write_text("\n".join(lines) + "\n")
    points = tmp_path / "points.txt"
    points.write_text("0 0.8 1.45 27\n")
    done = run(oscillator_bench, f"+params={params}", f"+points={points}", check=False)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "POINT" not in done.stdout


def test_missing_parameter_file_stops_the_run(oscillator_bench, tmp_path):
    points = tmp_path / "points.txt"
    points.write_text("0 0.8 1.45 27\n")
    done = run(oscillator_bench, f"+params={tmp_path / 'none.txt'}", f"+points={points}", check=False)
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr


# DIVIDER

def test_mmd_divides_by_the_launched_word(tmp_path):
    vvp = build(tmp_path, "model_mmd_tb", [PACKAGE, MODEL["mmd"], CASES / "model_mmd_tb.sv"])
    done = run(vvp)
    cycles = [tuple(map(int, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("CYCLE")]
    assert len(cycles) == 40
    assert [edges for _, _, edges in cycles] == [expected for _, expected, _ in cycles]
    assert {expected for _, expected, _ in cycles} == set(range(16, 32))



def test_mmd_refuses_a_first_cycle_it_cannot_count(tmp_path):
    setting = tmp_path / "first_edges.sv"
    setting.write_text("module first_edges;\n    defparam model_mmd_tb.mmd.FIRST_EDGES = 29;\nendmodule\n")
    vvp = tmp_path / "model_mmd_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "model_mmd_tb", "-s", "first_edges", "-o", str(vvp),
                           str(PACKAGE), str(MODEL["mmd"]), str(CASES / "model_mmd_tb.sv"), str(setting)],
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stderr
    done = run(vvp, check=False)
    assert done.returncode != 0 and "FIRST_EDGES 29 is outside 1 to 28" in done.stdout + done.stderr


# DETECTOR, PUMP AND FILTER

ICP_A = 83.8e-6 * (40 + 10) / 52 * 1.2     # trim 10, factor 1.2
MISMATCH = 0.04
R_OHM, C1_F, C2_F, TAP_OHM = 27e3, 18e-12, 0.8e-12, 3e3


def expm(matrix):
    # Scaling and squaring of a Taylor series, independent of the model's closed form
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 25):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def filter_reference(times_s):
    # Segments of constant pump current (A) and tap (V or None), from the bench's edges
    up, down = ICP_A * (1 + MISMATCH / 2), ICP_A * (1 - MISMATCH / 2)
    segments = [(0, 0.0, None), (10e-9, up, None), (11e-9, up - down, None), (11.2e-9, 0.0, None),
                (400e-9, -down, None), (401e-9, up - down, None), (401.2e-9, 0.0, None), (800e-9, 0.0, 1.05)]
    state, now, out = np.array([0.8, 0.8]), 1e-15, []
    edges = [start for start, _, _ in segments[1:]] + [np.inf]

    def step(state, current, tap, span):
        g, gt = 1 / R_OHM, (1 / TAP_OHM if tap is not None else 0.0)
        a = np.array([[-(g + gt) / C2_F, g / C2_F, (current + gt * (tap or 0.0)) / C2_F],
                      [g / C1_F, -g / C1_F, 0.0],
                      [0.0, 0.0, 0.0]])
        return (expm(a * span) @ np.append(state, 1.0))[:2]

    index = 0
    for t in times_s:
        while edges[index] <= t:
            state = step(state, segments[index][1], segments[index][2], edges[index] - now)
            now = edges[index]
            index += 1
        out.append(step(state, segments[index][1], segments[index][2], t - now)[0])
    return np.array(out)


def test_filter_charge_steps_and_tap(tmp_path):
    vvp = build(tmp_path, "model_filter_tb", [PACKAGE, MODEL["pfd_cp"], MODEL["filter"], CASES / "model_filter_tb.sv"])
    params = parameters(tmp_path, cp_current_factor="1.2", cp_mismatch=str(MISMATCH))
    done = run(vvp, f"+params={params}", "+trim=10")
    rows = np.array([list(map(float, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("SAMPLE")])
    t_s, vctrl, c1 = rows[:, 0] * 1e-9, rows[:, 1], rows[:, 2]
    assert len(t_s) == 3201

    # Reference ahead by 1 ns: 1.2 ns of up, 0.2 ns of down. The charge ends on C1 + C2 (18.8 pF).
    charge_up = ICP_A * ((1 + MISMATCH / 2) * 1.2e-9 - (1 - MISMATCH / 2) * 0.2e-9)
    assert charge_up * 1e15 == pytest.approx(99.400, abs=0.01)
    settled = (t_s > 390e-9) & (t_s < 400e-9)
    assert (vctrl[settled] - 0.8) * 1e3 == pytest.approx(5.287, abs=0.005)
    assert (c1[settled] - 0.8) * 1e3 == pytest.approx(5.287, abs=0.005)
    # Just after the pulse the charge sits on C2 (0.8 pF), less what R has passed to C1 since.
    just_after = np.argmin(abs(t_s - 11.5e-9))
    assert 0.8 + 0.9 * charge_up / C2_F < vctrl[just_after] < 0.8 + charge_up / C2_F

    # Divider ahead by 1 ns pulls the other way: 5.00 mV down from the last level.
    settled = (t_s > 790e-9) & (t_s <= 800e-9)
    assert (vctrl[settled] - 0.8) * 1e3 == pytest.approx(5.287 - 4.999, abs=0.005)

    # The whole wave, against an independent solution of the same circuit
    assert vctrl[1:] == pytest.approx(filter_reference(t_s[1:]), abs=20e-6)

    # The top tap pulls both nodes toward 1.05 V without passing it.
    tap = t_s > 801e-9
    assert np.all(np.diff(c1[tap]) > 0) and np.all(vctrl[tap] < 1.05)
    assert vctrl[-1] == pytest.approx(1.0443, abs=0.0005)


# WHOLE MODEL

MODEL_SOURCES = [PACKAGE, *MODEL.values()]


def test_whole_model_runs_300_us_inside_a_minute(tmp_path):
    # The logic is taken from rtl/ (SIGTIDE_RTL names another folder), so this fails until it is there.
    logic = RTL / "sigtide_logic.sv"
    assert logic.is_file(), f"{logic} is missing"
    vvp = build(tmp_path, "model_top_tb", [*MODEL_SOURCES, *sorted(RTL.glob("*.sv")), CASES / "model_top_tb.sv"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = run(vvp, f"+params={ROOT / 'model' / 'fits' / 'tt.txt'}", "+stop_us=300")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert "END 300.000 us" in done.stdout
    assert "sigtide_model:" in done.stdout and "assertion failures" in done.stdout
    assert cpu_s < 60, f"{cpu_s:.1f} s of CPU"


def test_assertions_count_each_forced_fault(tmp_path):
    # Clean start to lock at tt, with the logic's lock, p and the lock time limit forced in turn
    logic = RTL / "sigtide_logic.sv"
    assert logic.is_file(), f"{logic} is missing"
    vvp = build(tmp_path, "model_assertions_tb",
                [*MODEL_SOURCES, *sorted(RTL.glob("*.sv")), CASES / "model_assertions_tb.sv"])
    done = run(vvp, f"+params={ROOT / 'model' / 'fits' / 'tt.txt'}")
    assert "TIMEOUT" not in done.stdout and "LOCKED" in done.stdout
    counts = {line.split()[1]: list(map(int, line.split()[2:])) for line in done.stdout.splitlines()
              if line.startswith("COUNTS ")}
    # modulus, vctrl, lock time, false lock; each step adds only its own kind
    vctrl = counts["vctrl"]
    assert vctrl[1] > 0 and vctrl[0] == vctrl[2] == vctrl[3] == 0
    false_lock = counts["false_lock"]
    assert false_lock[3] > 0 and false_lock[:3] == vctrl[:3]
    locked = counts["lock"]
    assert locked[2] == 1 and locked[0] == 0 and locked[1] == vctrl[1] and locked[3] == false_lock[3]
    assert counts["modulus"][0] > 0
    summary = re.search(r"sigtide_model: (\d+) assertion failures", done.stdout)
    assert summary and int(summary.group(1)) >= sum(counts["modulus"])
