import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RIPPLE = {"name": "ripple_jitter", "figure": "model.ripple_jitter_pp_ps", "max": 4.0, "unit": "ps"}
MARGIN = {"name": "phase_margin", "figure": "model.phase_margin_deg", "min": 50, "unit": "deg"}
BANDWIDTH = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 1.2, "max": 3.2, "unit": "MHz"}


# VALUES

def test_values_grouped_by_row():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert sorted(values) == ["bandwidth", "phase_margin", "ripple_jitter"]
    assert values["ripple_jitter"][1] == (5.96, "ss_hot", "schematic")


def test_missing_values_file(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nripple_jitter,tt,fast,ps,schematic\n",
    "row,where,value,unit,netlist\nripple_jitter,tt,nan,ps,schematic\n",
    "name,corner,figure\nripple_jitter,tt,3.1\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


# WORST READING

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_under_a_max_and_over_a_min_either_order(reverse):
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    ripple = values["ripple_jitter"][::-1] if reverse else values["ripple_jitter"]
    margin = values["phase_margin"][::-1] if reverse else values["phase_margin"]
    assert datasheet.worst(RIPPLE, ripple) == (5.96, "ss_hot", "schematic")
    assert datasheet.worst(MARGIN, margin) == (54.1, "ss_hot", "layout")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_window_is_nearest_an_edge(reverse):
    # 1.36 MHz is 0.16 from its floor, 2.59 MHz is 0.61 from its ceiling
    readings = [(1.36, "tt", "schematic"), (2.59, "ff_cold", "schematic")]
    assert datasheet.worst(BANDWIDTH, readings[::-1] if reverse else readings)[0] == 1.36
    readings = [(1.9, "tt", "schematic"), (3.1, "ff_cold", "schematic")]
    assert datasheet.worst(BANDWIDTH, readings[::-1] if reverse else readings)[0] == 3.1


def test_rows_say_met_missed_and_their_source():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows = {row[0]: row for row in datasheet.row_lines({"ripple_jitter": RIPPLE, "phase_margin": MARGIN}, values,
                                                       "bank extracted")}
    assert rows["ripple_jitter"][1:] == ("at most 4 ps", "5.96", "ss_hot", "model on schematic, bank extracted", "model",
                                         "**missed**")
    assert rows["phase_margin"][2:] == ("54.1", "ss_hot", "model on extracted layout", "model", "met")


def test_a_netlist_of_another_kind_fails():
    with pytest.raises(DatasheetError):
        datasheet.netlist_text("extracted", "")


def test_a_row_without_a_value_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError):
        datasheet.row_lines({"spread_depth": {"name": "spread_depth", "figure": "model.spread_depth_pct", "min": 0.45}}, values)


# TUNING CURVES

def test_curves_read_as_band_vctrl_frequency():
    rows = datasheet.read_curves(CASES / "datasheet_curves.txt")
    assert rows == [(0, 0.4, 2.6e9), (0, 1.2, 2.66e9), (1, 0.4, 2.63e9), (1, 1.2, 2.69e9)]


def test_garbled_curves(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("# header\n0 0.4\n")
    with pytest.raises(DatasheetError):
        datasheet.read_curves(path)
    path.write_text("# only a header\n")
    with pytest.raises(DatasheetError):
        datasheet.read_curves(path)


def test_printed_figure_read_from_the_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop.lock_time_us = 1.5\nlocked_vctrl_v = 0.944473\npreset_vctrl_v = 0.93\n")
    assert datasheet.printed_figure(log, "locked_vctrl_v") == pytest.approx(0.944473, abs=1e-6)
    assert datasheet.printed_figure(log, "preset_vctrl_v") == pytest.approx(0.93, abs=1e-6)


@pytest.mark.parametrize("text", ["preset_vctrl_v = 0.93\n", "locked_vctrl_v = high\n",
                                  "locked_vctrl_v = 0.9\nlocked_vctrl_v = 0.8\n"])
def test_printed_figure_missing_garbled_or_twice(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figure(log, "locked_vctrl_v")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figure(tmp_path / "none.log", "locked_vctrl_v")


def test_settled_vctrl_is_the_last_window():
    time = np.linspace(0.0, 3e-6, 3001)
    vctrl = np.where(time < 2e-6, 0.64, 0.94)
    assert datasheet.settled_vctrl({"time": time, "vctrl": vctrl}) == pytest.approx(0.94, abs=1e-3)
    assert datasheet.settled_vctrl({"time": time, "vctrl": vctrl[::-1]}) == pytest.approx(0.64, abs=1e-3)
