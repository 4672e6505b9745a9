"""benches/tcomp_tb.sp on stand-in pairs of known admittance."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from characterize import BenchError, run_ngspice  # noqa: E402
from deck_figures import printed_figures  # noqa: E402

DECK = (ROOT / "benches" / "tcomp_tb.sp").read_text()
INCLUDE = ".include circuits/sigtide_tcomp.spice"
POINTS_V = [round(0.2 + 0.1 * index, 2) for index in range(11)]
C_DIFF_F = 100e-15
OMEGA = 2 * math.pi * 2.8e9

# The kit's MIM as an ideal 2 fF/um2, so that the deck runs without the kit's models.
MIM = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cmim c0 c1 {2e-15*w*l}
.ends
"""


def stand_in(base_s, slope_s_per_v, ports="p n vtc vbias vreg avss"):
    # 100 fF across the tank and a loss that follows vtc
    return MIM + f""".subckt sigtide_tcomp {ports}
cpn p n {C_DIFF_F}
bloss p n i = v(p,n)*({base_s} + {slope_s_per_v}*v(vtc))
.ends
"""


def run(tmp_path, pair):
    assert DECK.count(INCLUDE) == 1
    log = run_ngspice(tmp_path, "tcomp", DECK.replace(INCLUDE, pair), timeout_s=60)
    return printed_figures(log)


def expected_q(base_s, slope_s_per_v):
    return [OMEGA * C_DIFF_F / (base_s + slope_s_per_v * volts) for volts in POINTS_V]


# KNOWN ANSWERS

def test_capacitance_and_q_of_a_known_pair(tmp_path):
    figures = run(tmp_path, stand_in(2e-5, 8e-5))
    assert figures["q"] == pytest.approx(expected_q(2e-5, 8e-5), rel=1e-3)
    for volts in POINTS_V:
        name = f"{volts:.2f}".replace(".", "p")
        assert figures[f"c_vtc{name}_ff"] == pytest.approx([100.0], rel=1e-3)
        assert figures[f"vtc_at_{name}"] == pytest.approx([volts], abs=1e-6)
        assert figures[f"vbias_at_{name}"] == pytest.approx([1.30], abs=1e-6)


@pytest.mark.parametrize("base_s, slope_s_per_v, worst_v", [(2e-5, 8e-5, 1.2), (1e-4, -8e-5, 0.2)])
def test_worst_q_in_either_order(tmp_path, base_s, slope_s_per_v, worst_v):
    figures = run(tmp_path, stand_in(base_s, slope_s_per_v))
    assert figures["q_worst"] == pytest.approx([min(expected_q(base_s, slope_s_per_v))], rel=1e-3)
    assert figures["q_worst_vtc"] == pytest.approx([worst_v], abs=1e-9)


def test_a_lossless_pair_gives_no_passing_q(tmp_path):
    figures = run(tmp_path, stand_in(0, 0))
    assert not any(value >= 10 for value in figures.get("q", []))


# MISSING OR GARBLED PAIR

def test_missing_pair_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, MIM)


def test_pair_without_its_vtc_port_fails(tmp_path):
    pair = stand_in(2e-5, 8e-5, ports="p n vbias vreg avss").replace("v(vtc)", "v(vreg)")
    with pytest.raises(BenchError):
        run(tmp_path, pair)
