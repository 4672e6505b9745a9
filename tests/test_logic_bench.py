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
