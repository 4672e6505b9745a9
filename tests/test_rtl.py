import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COSIM_RTL = [ROOT / "rtl" / name for name in
             ("sigtide_adder.sv", "sigtide_mash.sv", "sigtide_spread_centre.sv", "sigtide_profile.sv", "sigtide_divctl.sv",
              "sigtide_loop_cosim.sv")]
LOGIC_RTL = [ROOT / "rtl" / name for name in
             ("sigtide_adder.sv", "sigtide_mash.sv", "sigtide_spread_centre.sv", "sigtide_profile.sv", "sigtide_divctl.sv",
              "sigtide_calibration_pkg.sv", "sigtide_sync.sv", "sigtide_lock_detect.sv", "sigtide_registers.sv",
              "sigtide_sequencer.sv", "sigtide_logic.sv")]
RTL = [*LOGIC_RTL, ROOT / "rtl" / "sigtide_loop_cosim.sv"]
PACKAGES = [path for path in LOGIC_RTL if path.name.endswith("_pkg.sv")]
BENCHES = sorted((ROOT / "tests" / "rtl").glob("tb_*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def compile_icarus(output, top, sources, *flags):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", *flags, "-s", top, "-o", str(output),
         *map(str, sources)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


# TESTBENCHES

def test_benches_found():
    assert {bench.stem for bench in BENCHES} >= {
        "tb_mash", "tb_divctl", "tb_loop_cosim", "tb_profile", "tb_lock_detect",
        "tb_registers", "tb_sequencer"}


@pytest.mark.parametrize("bench", BENCHES, ids=lambda bench: bench.stem)
def test_bench_passes(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    # Icarus finds a package only after its declaration, so the package goes ahead of the bench
    sources = [*PACKAGES, bench, *(path for path in RTL if path not in PACKAGES)]
    compile_icarus(image, bench.stem, sources, "-Wno-timescale", "-I", str(bench.parent))
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=ROOT,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    verdicts = re.findall(rf"^VERDICT {bench.stem} (PASS|FAIL)\b.*$", log, re.MULTILINE)
    misses = re.findall(r"^MISS .*$", log, re.MULTILINE)
    assert result.returncode == 0, log
    assert len(verdicts) == 1, f"no single verdict line from {bench.stem}:\n{log}"
    assert not misses, "\n".join(misses)
    assert verdicts[0] == "PASS", log


# d_cosim MODEL

def test_cosim_model_builds(tmp_path):
    timescale = tmp_path / "timescale.f"
    timescale.write_text("+timescale+1ns/1ps\n")
    image = tmp_path / "sigtide_loop_cosim.vvp"
    result = compile_icarus(image, "sigtide_loop_cosim", COSIM_RTL, "-f", str(timescale))
    assert "warning" not in (result.stdout + result.stderr).lower()
    text = image.read_text()
    assert ":vpi_time_precision - 12;" in text
    assert re.search(r'\.scope module, "sigtide_loop_cosim"', text)


# SYNTHESIS

def synthesize(sources, tmp_path):
    log = tmp_path / "yosys.log"
    script = (f"read_slang {' '.join(map(str, sources))}; "
              "hierarchy -check -top sigtide_logic; synth -top sigtide_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; "
              "stat")
    result = subprocess.run([tool("yosys"), "-l", str(log), "-p", script], cwd=ROOT,
                            capture_output=True, text=True)
    return result, log.read_text() if log.exists() else ""


def test_synthesis_without_latches(tmp_path):
    result, log = synthesize(LOGIC_RTL, tmp_path)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert "Latch inferred" not in log
    assert "=== sigtide_logic ===" in log
    assert not re.search(r"unknown module|blackbox", log, re.IGNORECASE)


def test_synthesis_finds_a_latch(tmp_path):
    # Deliberate test bug: a combinational enable that holds its value.
    latch = tmp_path / "sigtide_logic.sv"
    text = (ROOT / "rtl" / "sigtide_logic.sv").read_text()
    text = text.replace("    // REF_CLK RESET\n",
                        "    logic held;\n    always_latch if (psel) held = pwrite;\n"
                        "    // REF_CLK RESET\n")
    text = text.replace(".pwrite       (pwrite),", ".pwrite       (held),")
    latch.write_text(text)
    result, _ = synthesize([*LOGIC_RTL[:-1], latch], tmp_path)
    assert result.returncode != 0


def test_synthesis_fails_on_a_missing_module(tmp_path):
    result, _ = synthesize([path for path in LOGIC_RTL if path.name != "sigtide_sync.sv"], tmp_path)
    assert result.returncode != 0


# RESET BENCH

def run_reset_bench(tmp_path, sources):
    image = tmp_path / "reset_bench.vvp"
    compile_icarus(image, "reset_bench", [ROOT / "tests" / "rtl" / "reset_bench.sv", *sources],
                   "-Wno-timescale")
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_reset_bench_prints_one_line():
    result = subprocess.run(["make", "--no-print-directory", "reset-bench"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.fullmatch(r"unknown_outputs = 0\n", result.stdout), result.stdout


def test_reset_bench_counts_an_unreset_register(tmp_path):
    # Deliberate test bug: prdata loses its reset, so 32 bits stay unknown
    # at each of the nine samples until the first read.
    registers = tmp_path / "sigtide_registers.sv"
    text = (ROOT / "rtl" / "sigtide_registers.sv").read_text()
    text = text.replace("            prdata <= '0;\n            pready <= 1'b0;\n",
                        "            pready <= 1'b0;\n", 1)
    registers.write_text(text)
    sources = [registers if path.name == registers.name else path for path in LOGIC_RTL]
    assert run_reset_bench(tmp_path, sources) == "unknown_outputs = 288\n"


def test_reset_bench_counts_a_div_clk_register(tmp_path):
    # Deliberate test bug: p takes its reset from the synchronised reset
    # only, which never releases or asserts without div_clk edges.
    divctl = tmp_path / "sigtide_divctl.sv"
    text = (ROOT / "rtl" / "sigtide_divctl.sv").read_text()
    text = text.replace("always_ff @(posedge div_clk or negedge rst_sync_n) begin\n        if (!rst_sync_n)\n            p <=",
                        "always_ff @(posedge div_clk) begin\n        if (!rst_sync_n)\n            p <=", 1)
    divctl.write_text(text)
    sources = [divctl if path.name == divctl.name else path for path in LOGIC_RTL]
    count = int(run_reset_bench(tmp_path, sources).split("=")[1])
    assert count >= 4


def test_reset_bench_missing_source_fails(tmp_path):
    image = tmp_path / "reset_bench.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "reset_bench", "-o", str(image),
         str(ROOT / "tests" / "rtl" / "reset_bench.sv"),
         *[str(path) for path in LOGIC_RTL if path.name != "sigtide_registers.sv"]],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
