import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import logic_bench  # noqa: E402

LOG = """CHECK lock_tt calibrated pass status 0x00471807 after 16905 cycles
CALIBRATION lock_tt band 7 trim 4 counts 2037 2053 2068
CHECK lock_tt locked FAIL lock 0 lol 0
CHECK lock_tt model_assertions pass 0 assertion failures in the model
CASE lock_tt checks 3 failures 1
"""


# LOG PARSING

def test_log_counted():
    assert logic_bench.parse_log(LOG, "lock_tt") == (3, 1)


@pytest.mark.parametrize("broken", [
    LOG.replace("CASE lock_tt checks 3 failures 1\n", ""),
    LOG.replace("checks 3", "checks 4"),
    LOG.replace("failures 1", "failures 0"),
    LOG.replace("locked FAIL", "locked MAYBE"),
    LOG.replace("CHECK lock_tt locked", "CHECK spread_tt locked"),
    LOG + "CHECK lock_tt late pass after the end\n",
    LOG + "CASE lock_tt checks 3 failures 1\n",
    "CASE lock_tt checks 0 failures 0\n",
])
def test_garbled_log_refused(broken):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(broken, "lock_tt")


def test_log_of_another_case_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(LOG, "lock_ss_hot")


# SHIFTED PARAMETER FILE

def test_no_band_file(tmp_path):
    target = logic_bench.shifted_parameters(ROOT / "model" / "fits" / "tt.txt", tmp_path / "shifted.txt", 1e-12)
    source = {line.split()[0]: float(line.split()[1]) for line in (ROOT / "model" / "fits" / "tt.txt").read_text()
              .splitlines() if line.strip() and not line.startswith("#")}
    shifted = {line.split()[0]: float(line.split()[1]) for line in Path(target).read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    assert set(source) == set(shifted)
    for name, value in source.items():
        expected = value + 1e-12 if name.startswith("osc_c_fixed_f_") else value
        assert shifted[name] == pytest.approx(expected, rel=1e-8)


def test_file_without_bands_refused(tmp_path):
    source = tmp_path / "short.txt"
    source.write_text("osc_inductance_h 2e-09\nosc_c_fixed_f_0 1e-12\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.shifted_parameters(source, tmp_path / "out.txt", 1e-12)


# RUNS

def test_register_case_runs(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path), "--case", "registers"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 0", "cases = 1"]


def test_missing_model_fails(tmp_path):
    assert logic_bench.main(["--out", str(tmp_path), "--case", "registers",
                             "--model-dir", str(tmp_path / "nomodel")]) != 0


def test_strict_exit_follows_the_failed_checks(monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "run", lambda out, model_dir, names, jobs: {"lock_tt": (10, 2), "no_band": (5, 0)})
    assert logic_bench.main(["--case", "lock_tt", "--case", "no_band"]) == 0
    assert logic_bench.main(["--case", "lock_tt", "--case", "no_band", "--strict"]) == 1
    assert "miss_lock_tt = 1" in capsys.readouterr().out.splitlines()
    monkeypatch.setattr(logic_bench, "run", lambda out, model_dir, names, jobs: {"lock_tt": (10, 0)})
    assert logic_bench.main(["--case", "lock_tt", "--strict"]) == 0


# EXPECTED FAILURES

def test_expected_failure_counts_only_when_it_passes():
    name = "cold_then_hot_uncompensated"
    assert name in logic_bench.EXPECTED_TO_FAIL
    assert logic_bench.misses({name: (15, 5), "lock_tt": (12, 0)}) == (0, [])
    assert logic_bench.misses({name: (15, 0), "lock_tt": (12, 0)}) == (1, [name])
    assert logic_bench.misses({"lock_tt": (12, 3), name: (15, 5)}) == (3, ["lock_tt"])
    assert logic_bench.misses({"lock_tt": (12, 3), "no_band": (6, 2)}) == (5, ["lock_tt", "no_band"])


def test_expected_failure_printed_as_a_miss_when_it_passes(monkeypatch, capsys):
    name = "cold_then_hot_uncompensated"
    monkeypatch.setattr(logic_bench, "run", lambda out, model_dir, names, jobs: {name: (15, 0)})
    assert logic_bench.main(["--case", name, "--strict"]) == 1
    assert capsys.readouterr().out.splitlines() == ["failures = 1", "cases = 1", f"miss_{name} = 1"]


# CHANGED PARAMETER FILES

FIT = ROOT / "model" / "fits" / "tt.txt"


def values_of(path):
    return logic_bench.read_parameters(path)


def test_kvco_scaled_about_the_middle(tmp_path):
    source = values_of(FIT)
    scaled = values_of(logic_bench.scaled_kvco_parameters(FIT, tmp_path / "kvco.txt", 0.6))
    span = source["osc_c_var_max_f"] - source["osc_c_var_min_f"]
    assert (scaled["osc_c_var_max_f"] - scaled["osc_c_var_min_f"]) * 1e15 == pytest.approx(0.6 * span * 1e15, abs=1e-3)
    assert (scaled["osc_c_var_max_f"] + scaled["osc_c_var_min_f"]) * 1e15 == pytest.approx(
        (source["osc_c_var_max_f"] + source["osc_c_var_min_f"]) * 1e15, abs=1e-3)
    assert {name: value for name, value in scaled.items() if "c_var" not in name} == \
        {name: value for name, value in source.items() if "c_var" not in name}


def test_kvco_scaled_so_far_that_no_capacitance_is_left_refused(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.scaled_kvco_parameters(FIT, tmp_path / "kvco.txt", 40.0)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.scaled_kvco_parameters(FIT, tmp_path / "kvco.txt", -1.0)


def test_drift_file_merged(tmp_path):
    drift = tmp_path / "drift.txt"
    drift.write_text("# test\n" + "".join(f"osc_drift_hz_per_c_{band} {-1000.0 * band}\n" for band in range(16)))
    merged = values_of(logic_bench.drift_parameters(FIT, tmp_path / "merged.txt", drift))
    assert merged["osc_drift_hz_per_c_7"] == pytest.approx(-7000.0, abs=1e-6)
    assert merged["osc_drift_hz_per_c"] == pytest.approx(values_of(FIT)["osc_drift_hz_per_c"], abs=1e-3)
    assert set(merged) == set(values_of(FIT)) | {f"osc_drift_hz_per_c_{band}" for band in range(16)}


@pytest.mark.parametrize("text", [
    "".join(f"osc_drift_hz_per_c_{band} 1\n" for band in range(15)),
    "".join(f"osc_drift_hz_per_c_{band} 1\n" for band in range(16)) + "osc_drift_hz_per_c 1\n",
    "".join(f"osc_drift_hz_per_c_{band} 1\n" for band in range(16)).replace(" 1\n", " x\n", 1),
])
def test_broken_drift_file_refused(tmp_path, text):
    drift = tmp_path / "drift.txt"
    drift.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.drift_parameters(FIT, tmp_path / "merged.txt", drift)


def test_committed_drift_files_are_the_budget_and_the_old_drift():
    budget = values_of(logic_bench.DRIFT_FILES["drift_budget"])
    old = values_of(logic_bench.DRIFT_FILES["drift_uncompensated"])
    assert [budget[f"osc_drift_hz_per_c_{band}"] * 165 / 1e6 for band in range(16)] == pytest.approx([-3.0] * 16, abs=1e-3)
    assert [old[f"osc_drift_hz_per_c_{band}"] * 165 / 1e6 for band in range(16)] == pytest.approx([-39.98] * 16, abs=0.01)


def test_midway_shift_puts_the_centre_between_two_bands(tmp_path):
    # Checked against the fit's own two-ellipse frequencies with the shift applied
    import oscillator_fit
    shifted = values_of(logic_bench.midway_parameters(FIT, tmp_path / "midway.txt"))
    bands = [oscillator_fit.Band(shifted[f"osc_c_fixed_f_{band}"], shifted[f"osc_amplitude_v_{band}"],
                                 shifted[f"osc_centre_v_{band}"]) for band in range(16)]
    oscillator = oscillator_fit.Oscillator(shifted["osc_inductance_h"], shifted["osc_c_var_min_f"],
                                           shifted["osc_c_var_max_f"], bands)
    at_mid = [float(oscillator.frequency_hz(band, 0.80)) for band in range(16)]
    centre = (27.0 + (0xFFFFFF - 800 * 1468) / 2 ** 24) * 100e6
    pair = max(band for band in range(15) if at_mid[band] <= centre)
    assert (at_mid[pair] + at_mid[pair + 1]) / 2 / 1e6 == pytest.approx(centre / 1e6, abs=0.01)
    assert at_mid[pair + 1] - at_mid[pair] > 20e6
    # The smallest shift: under half a band step of capacitance either way
    step_f = values_of(FIT)["osc_c_fixed_f_6"] - values_of(FIT)["osc_c_fixed_f_7"]
    shift = shifted["osc_c_fixed_f_6"] - values_of(FIT)["osc_c_fixed_f_6"]
    assert abs(shift) < step_f / 2 + 1e-16


def test_spread_centre_follows_the_reset_step():
    text = (ROOT / "rtl" / "sigtide_registers.sv").read_text()
    step = int(re.search(r"SPREAD_STEP_RESET\s*=\s*13'd(\d+)", text).group(1))
    assert logic_bench.SPREAD_CENTRE_RATIO == pytest.approx(27.0 + (2 ** 24 - 1 - 800 * step) / 2 ** 24, abs=1e-12)
    assert logic_bench.SPREAD_CENTRE_RATIO == pytest.approx(27.93, abs=0.001)


def test_every_change_named_by_a_case_is_made(tmp_path):
    for name, (corner, change) in logic_bench.CASES.items():
        path = logic_bench.case_parameters(name, ROOT / "model" / "fits", tmp_path)
        assert Path(path).is_file()
        assert (Path(path).parent == tmp_path) == (change is not None), name


def test_unknown_change_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(logic_bench.CASES, "lock_tt", ("tt", "colder"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_parameters("lock_tt", ROOT / "model" / "fits", tmp_path)


def test_garbled_parameter_file_refused(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("osc_inductance_h 2e-09\nosc_c_var_min_f\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_parameters(path)
