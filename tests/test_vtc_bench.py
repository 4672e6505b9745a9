"""benches/vtc_tb.sp on stand-in bias cells whose vtc follows a known line, supply gain, tap and filter."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from characterize import BenchError, run_ngspice  # noqa: E402
from deck_figures import printed_figures  # noqa: E402

DECK = (ROOT / "benches" / "vtc_tb.sp").read_text()
INCLUDE = ".include circuits/sigtide_bias.spice"
PORTS = "avdd avss en vref ib_ldo ib_cp ib_vco ib_cml ib_vbias vtc vtc_trim0 vtc_trim1"
TAP_OHM = 100e3
FILTER_OHM = 1e6
FILTER_F = 1.29e-12
LOAD_F = 300e-15  # the deck's own load on vtc
POLE_HZ = 1 / (2 * math.pi * (TAP_OHM + FILTER_OHM) * (FILTER_F + LOAD_F))
FILTER_POLE_HZ = 1 / (2 * math.pi * FILTER_OHM * (FILTER_F + LOAD_F))
BOLTZMANN = 1.380649e-23

# The kit's nfet as a plain resistor, so that the deck runs without the kit's models.
NFET = """.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 10k
.ends
"""


def stand_in(level_v, level_step_v, slope_mv, slope_step_mv, supply_mv, supply_step_mv, ports=PORTS):
    # vtc = level + slope (T - 27 C) + supply gain (avdd - 1.8 V), each term linear in the trim code
    code = "(u(v(vtc_trim0, avss) - 0.9) + 2*u(v(vtc_trim1, avss) - 0.9))"
    return NFET + f""".param vdd=1.8
.subckt sigtide_bias {ports}
rvref vref avss 1k
bcore core avss v = {level_v} + {level_step_v}*{code}
+ + ({slope_mv} + {slope_step_mv}*{code})*1e-3*(temper - 27)
+ + ({supply_mv} + {supply_step_mv}*{code})*1e-3*(v(avdd, avss) - 1.8)
rtap core vsel {TAP_OHM}
rfilter vsel vtc {FILTER_OHM}
cfilter vtc avss {FILTER_F}
.ends
"""


def run(tmp_path, cell):
    assert DECK.count(INCLUDE) == 1
    log = run_ngspice(tmp_path, "vtc", DECK.replace(INCLUDE, cell), timeout_s=120)
    return printed_figures(log)


def one(figures, name):
    assert len(figures[name]) == 1, name
    return figures[name][0]


def filtered(gain, frequency_hz):
    return gain / math.sqrt(1 + (frequency_hz / POLE_HZ) ** 2)


# KNOWN ANSWERS

def test_levels_and_slopes_of_a_known_cell(tmp_path):
    figures = run(tmp_path, stand_in(0.6, 0.002, 3.8, 0.7, 1.0, 0.0))
    for code in range(4):
        level = 0.6 + 0.002 * code
        slope = 3.8 + 0.7 * code
        assert one(figures, f"vtc_m40_code{code}") == pytest.approx(level - 67e-3 * slope, abs=1e-5)
        assert one(figures, f"vtc_27_code{code}") == pytest.approx(level, abs=1e-5)
        assert one(figures, f"vtc_125_code{code}") == pytest.approx(level + 98e-3 * slope, abs=1e-5)
        assert one(figures, f"slope_mv_per_k_code{code}") == pytest.approx(slope, abs=1e-3)
    assert one(figures, "vtc_27_spread_mv") == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("slope_mv, slope_step_mv", [(3.8, 0.7), (5.9, -0.7)])
def test_range_in_either_order_of_codes(tmp_path, slope_mv, slope_step_mv):
    figures = run(tmp_path, stand_in(0.6, 0.0, slope_mv, slope_step_mv, 1.0, 0.0))
    steepest = max(slope_mv, slope_mv + 3 * slope_step_mv)
    assert one(figures, "vtc_min_v") == pytest.approx(0.6 - 67e-3 * steepest, abs=1e-5)
    assert one(figures, "vtc_max_v") == pytest.approx(0.6 + 98e-3 * steepest, abs=1e-5)
    assert one(figures, "vtc_27_spread_mv") == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("supply_mv, supply_step_mv", [(1.0, 1.0), (4.0, -1.0)])
def test_worst_supply_transfer_in_either_order_of_codes(tmp_path, supply_mv, supply_step_mv):
    figures = run(tmp_path, stand_in(0.6, 0.0, 4.5, 0.0, supply_mv, supply_step_mv))
    for code in range(4):
        gain = supply_mv + supply_step_mv * code
        assert one(figures, f"supply_dc_mv_per_v_code{code}") == pytest.approx(gain, abs=1e-3)
    assert one(figures, "supply_dc_mv_per_v") == pytest.approx(4.0, abs=1e-3)
    assert one(figures, "supply_100k_mv_per_v") == pytest.approx(filtered(4.0, 1e5), abs=1e-3)
    assert one(figures, "supply_1m_mv_per_v") == pytest.approx(filtered(4.0, 1e6), abs=1e-3)
    assert one(figures, "supply_5m_mv_per_v") == pytest.approx(filtered(4.0, 5e6), abs=1e-3)


def test_noise_of_the_filter_resistor(tmp_path):
    figures = run(tmp_path, stand_in(0.6, 0.0, 4.5, 0.0, 1.0, 0.0))
    assert one(figures, "noise_point_100k_hz") == pytest.approx(1e5, abs=1)
    assert one(figures, "noise_point_1m_hz") == pytest.approx(1e6, abs=1)
    thermal_nv = math.sqrt(4 * BOLTZMANN * 300.15 * (TAP_OHM + FILTER_OHM)) * 1e9
    assert one(figures, "noise_100k_nv") == pytest.approx(filtered(thermal_nv, 1e5), abs=0.05)
    assert one(figures, "noise_1m_nv") == pytest.approx(filtered(thermal_nv, 1e6), abs=0.05)


def test_filter_corner_apart_from_the_tap(tmp_path):
    figures = run(tmp_path, stand_in(0.6, 0.0, 4.5, 0.0, 1.0, 0.0))
    assert one(figures, "filter_khz") == pytest.approx(FILTER_POLE_HZ / 1e3, abs=1.0)


# MISSING OR GARBLED CELL

def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, NFET + ".param vdd=1.8\n")


def test_cell_without_its_trim_ports_fails(tmp_path):
    cell = stand_in(0.6, 0.0, 4.5, 0.0, 1.0, 0.0, ports=PORTS.replace(" vtc_trim0 vtc_trim1", ""))
    cell = cell.replace("v(vtc_trim0, avss)", "0").replace("v(vtc_trim1, avss)", "0")
    with pytest.raises(BenchError):
        run(tmp_path, cell)
