"""Junction geometry of every MOS device in circuits/ follows one rule for its width and fingers."""
import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
DIFFUSION_UM = 0.29  # diffusion length beside each gate, as the kit's layouts draw it
MOS = re.compile(r"^x\S+\s.*\bsky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
GEOMETRY = ("ad", "as", "pd", "ps")


def expected(width_um, fingers):
    """Drain on the odd strips, source on the even ones, each strip counted with its full perimeter."""
    finger_um = width_um / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger_um * DIFFUSION_UM,
        "as": sources * finger_um * DIFFUSION_UM,
        "pd": 2 * drains * (finger_um + DIFFUSION_UM),
        "ps": 2 * sources * (finger_um + DIFFUSION_UM),
    }


def breaks(line):
    """Names of the geometry parameters that break the rule; a missing one counts as broken."""
    values = {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([-+\d.eE]+)", line)}
    if "w" not in values:
        raise ValueError(f"no width in {line!r}")
    rule = expected(values["w"], int(values.get("nf", 1)))
    return [key for key in GEOMETRY if key not in values or abs(values[key] - rule[key]) > 0.005 * max(rule[key], 1.0)]


def devices():
    for path in sorted(CIRCUITS.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if MOS.match(line):
                yield f"{path.name}:{number}", line


def test_rule_known_answers():
    pass_device = expected(800, 40)
    assert pass_device["ad"] == pytest.approx(116.0, abs=1e-9)
    assert pass_device["as"] == pytest.approx(121.8, abs=1e-9)
    assert pass_device["pd"] == pytest.approx(811.6, abs=1e-9)
    assert pass_device["ps"] == pytest.approx(852.18, abs=1e-9)
    single = expected(1, 1)
    assert single == pytest.approx({"ad": 0.29, "as": 0.29, "pd": 2.58, "ps": 2.58}, abs=1e-9)


def test_breaks_finds_each_slip():
    good = "xp vreg g avdd avdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18"
    assert breaks(good) == []
    assert breaks(good.replace("pd=811.6", "pd=11.6")) == ["pd"]
    assert breaks(good.replace("ad=116 as=121.8", "ad=121.8 as=116")) == ["ad", "as"]
    assert breaks(good.replace(" ps=852.18", "")) == ["ps"]
    with pytest.raises(ValueError):
        breaks("xp vreg g avdd avdd sky130_fd_pr__pfet_01v8_lvt l=0.35")


def test_every_device_follows_the_rule():
    found = list(devices())
    assert len(found) > 300
    slips = [f"{where} {key}" for where, line in found for key in breaks(line)]
    assert slips == []
