import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterize  # noqa: E402

PAIR = """.subckt pair p n vctrl
X0 gp vbias avss sky130_fd_pr__res_high_po_0p35 l=7
X1 vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=3.0 ps=9.0 w=2.3 l=0.5
X2 vctrl gp vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0 ps=0 w=2.3 l=0.5
X3 vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0 ps=0 w=2.3 l=0.5
X4 vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=1.0 ps=3.0
+ w=2.3 l=0.5
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def parameters(tokens):
    return dict(token.split("=") for token in tokens[6:])


def test_fingers_with_the_same_terminals_become_one_instance():
    merged = devices(characterize.merge_parallel_fingers(PAIR))
    assert [tokens[0] for tokens in merged] == ["X0", "X1", "X2"]
    gn = parameters(merged[1])
    assert gn["m"] == "3" and gn["w"] == "2.3" and gn["l"] == "0.5"
    # Junction areas and perimeters keep their totals over the three fingers
    assert float(gn["ad"]) * 3 == pytest.approx(0.9, abs=1e-9)
    assert float(gn["as"]) * 3 == pytest.approx(4.0, abs=1e-9)
    assert float(gn["pd"]) * 3 == pytest.approx(6.0, abs=1e-9)
    assert float(gn["ps"]) * 3 == pytest.approx(12.0, abs=1e-9)
    assert "m" not in parameters(merged[2]) and merged[2][2] == "gp"


def test_swapped_terminals_sizes_and_subcircuits_stay_apart():
    text = PAIR.replace("X3 vctrl gn vctrl vctrl", "X3 vctrl gn vbias vctrl")
    text = text.replace("X4 vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.3", "X4 vctrl gn vctrl vctrl sky130_fd_pr__nfet_01v8 ad=0.3")
    text = text.replace("+ w=2.3 l=0.5", "+ w=2.4 l=0.5")
    assert len(devices(characterize.merge_parallel_fingers(text))) == 5
    twice = PAIR + PAIR.replace(".subckt pair", ".subckt other")
    assert len(devices(characterize.merge_parallel_fingers(twice))) == 6


def test_devices_the_merge_cannot_read_are_left_as_they_are():
    odd = [
        "X7 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2",
        "X8 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58",
        "X9 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=x as=0.29 pd=2.58 ps=2.58",
    ]
    text = ".subckt odd d g s b\n" + "\n".join(odd + odd) + "\n.ends\n"
    assert characterize.merge_parallel_fingers(text).splitlines()[1:-1] == odd + odd
