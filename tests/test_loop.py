import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
from loop import Loop, LoopError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def loop_with_gain(k, r_ohm, c1_f, c2_f, kvco=100e6, ratio=25.0):
    # K = Icp Kvco / N in A/(V s)
    return Loop(icp_a=k * ratio / kvco, kvco_hz_per_v=kvco, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, ratio=ratio)


def second_order(zeta, omega_n, r_ohm=10e3):
    # Without C2: wn^2 = K / C1 and zeta = R C1 wn / 2
    c1 = 2 * zeta / (omega_n * r_ohm)
    return loop_with_gain(omega_n ** 2 * c1, r_ohm, c1, 0.0)


# LOOP EQUATIONS

def test_filter_zero_and_pole_of_the_architecture():
    nominal = Loop(135e-6, 80e6, 18e3, 28e-12, 3.1e-12)
    assert nominal.zero_hz == pytest.approx(1 / (2 * math.pi * 18e3 * 28e-12))
    assert nominal.pole_hz == pytest.approx(31.1 / (2 * math.pi * 18e3 * 28e-12 * 3.1))
    assert abs(nominal.filter_impedance(1e9)) == pytest.approx(1 / (2 * math.pi * 1e9 * 3.1e-12), rel=1e-3)


def test_unity_gain_at_the_geometric_mean_gives_the_largest_margin():
    # C1 = 9 C2 puts the pole at ten times the zero. With |G| = 1 at sqrt(wz wp), the margin is
    # atan(sqrt(10)) - atan(1 / sqrt(10)) = 54.903 deg, and K = wc^2 (C1 + C2) / sqrt(10).
    r, c2 = 10e3, 2e-12
    c1 = 9 * c2
    omega_z = 1 / (r * c1)
    omega_c = math.sqrt(10) * omega_z
    case = loop_with_gain(omega_c ** 2 * (c1 + c2) / math.sqrt(10), r, c1, c2)
    assert case.pole_hz / case.zero_hz == pytest.approx(10)
    assert case.unity_gain_hz() == pytest.approx(omega_c / (2 * math.pi), rel=1e-6)
    assert case.phase_margin_deg() == pytest.approx(54.903, abs=1e-3)


def test_second_order_loop_against_its_closed_form():
    # zeta = 1/sqrt(2): unity gain at wn sqrt(1 + sqrt 2), margin atan(sqrt 2 sqrt(1 + sqrt 2)),
    # -3 dB at wn sqrt(2 + sqrt 5)
    omega_n = 2 * math.pi * 1e6
    case = second_order(1 / math.sqrt(2), omega_n)
    assert case.unity_gain_hz() == pytest.approx(1e6 * math.sqrt(1 + math.sqrt(2)), rel=1e-6)
    assert case.phase_margin_deg() == pytest.approx(math.degrees(math.atan(math.sqrt(2 + 2 * math.sqrt(2)))), abs=1e-6)
    assert case.bandwidth_hz() == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=1e-6)


@pytest.mark.parametrize("zeta", [0.4, 1.0, 2.0])
def test_second_order_bandwidth_over_damping(zeta):
    omega_n = 2 * math.pi * 0.5e6
    a = 1 + 2 * zeta ** 2
    expected = 0.5e6 * math.sqrt(a + math.sqrt(a * a + 1))
    assert second_order(zeta, omega_n).bandwidth_hz() == pytest.approx(expected, rel=1e-6)


def test_nominal_loop_of_the_architecture():
    # Hand figures: 1.0 MHz unity gain, 55 deg, 1.63 MHz
    nominal = loop.read_parameters(CASES / "loop_nominal.txt")
    assert nominal.unity_gain_hz() == pytest.approx(1.0e6, rel=0.02)
    assert nominal.phase_margin_deg() == pytest.approx(55.0, abs=0.5)
    assert nominal.bandwidth_hz() == pytest.approx(1.63e6, rel=0.02)


def test_gain_moves_bandwidth_the_right_way():
    nominal = loop.read_parameters(CASES / "loop_nominal.txt")
    low, high = nominal.scaled(0.7), nominal.scaled(1.3)
    assert low.bandwidth_hz() < nominal.bandwidth_hz() < high.bandwidth_hz()
    assert nominal.scaled(2.0).unity_gain_hz() == pytest.approx(2 * nominal.unity_gain_hz(), rel=0.2)


def test_error_and_closed_transfers_add_to_one():
    nominal = loop.read_parameters(CASES / "loop_nominal.txt")
    f = np.logspace(4, 8, 9)
    assert np.allclose(nominal.closed_loop(f) + nominal.error_transfer(f), 1)
    assert abs(nominal.closed_loop(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(nominal.error_transfer(1e3)) < 1e-3


@pytest.mark.parametrize("field, value", [
    ("icp_a", 0.0), ("kvco_hz_per_v", 0.0), ("kvco_hz_per_v", -80e6), ("r_ohm", math.nan),
    ("c1_f", 0.0), ("c2_f", -1e-12), ("ratio", 0.0),
])
def test_loop_rejects_unphysical_values(field, value):
    values = dict(icp_a=135e-6, kvco_hz_per_v=80e6, r_ohm=18e3, c1_f=28e-12, c2_f=3.1e-12)
    values[field] = value
    with pytest.raises(LoopError):
        Loop(**values)


# TRIM RULE

@pytest.mark.parametrize("kvco_mhz, code", [
    (80, 6),      # nominal, 1.00x
    (100, 2),     # high gain, 0.80x
    (64, 11),     # low gain, 1.25x
    (72.7, 8),    # 1.10x
    (88.9, 4),    # 0.90x
])
def test_trim_code_keeps_the_product(kvco_mhz, code):
    assert loop.trim_code(kvco_mhz * 1e6) == code
    factor = loop.trim_factor(code)
    assert 135e-6 * factor * kvco_mhz * 1e6 == pytest.approx(135e-6 * 80e6, rel=0.026)


def test_trim_code_clamps_at_both_ends():
    assert loop.trim_code(200e6) == 0
    assert loop.trim_code(114.3e6) == 0
    assert loop.trim_code(40e6) == 15
    assert loop.trim_code(55.2e6) == 15
    assert loop.trim_factor(0) == pytest.approx(0.70)
    assert loop.trim_factor(15) == pytest.approx(1.45)


@pytest.mark.parametrize("kvco", [0.0, -80e6, math.nan, math.inf])
def test_trim_code_rejects_a_dead_or_garbled_kvco(kvco):
    with pytest.raises(LoopError):
        loop.trim_code(kvco)


@pytest.mark.parametrize("code", [-1, 16, 2.0])
def test_trim_factor_rejects_codes_outside_the_dac(code):
    with pytest.raises(LoopError):
        loop.trim_factor(code)


def test_tap_kvco_uses_the_nominal_spacing():
    assert loop.tap_kvco(2.773e9, 2.813e9) == pytest.approx(80e6)
    assert loop.tap_kvco(2.813e9, 2.773e9) == pytest.approx(-80e6)


# RIPPLE JITTER

def test_flat_transfer_open_loop():
    # 1 MHz/V at 1 MHz with 20 mV: 0.02 rad, 2 x 0.02 / (2 pi 2.793 GHz) = 2.2793 ps peak to peak
    weak = Loop(1e-15, 80e6, 18e3, 28e-12, 3.1e-12)
    f = np.array([1e5, 1e6, 1e7])
    jitter = loop.ripple_jitter_pp_s(weak, f, np.full(3, 1e6), 0.02)
    assert jitter[1] * 1e12 == pytest.approx(2.27934, rel=1e-4)
    assert jitter * 1e12 == pytest.approx(2.27934 * 1e6 / f, rel=1e-4)


def test_flat_transfer_through_the_error_transfer():
    # At wn of a second-order loop |E| = 1 / (2 zeta)
    case = second_order(1 / math.sqrt(2), 2 * math.pi * 1e6)
    jitter = loop.ripple_jitter_pp_s(case, [1e6], [1e6], 0.02)
    assert jitter[0] * 1e12 == pytest.approx(2.27934 / math.sqrt(2), rel=1e-4)
    complex_transfer = loop.ripple_jitter_pp_s(case, [1e6], [1e6 * np.exp(1j)], 0.02)
    assert complex_transfer[0] == pytest.approx(jitter[0], rel=1e-9, abs=0)


def test_ripple_rejects_bad_input():
    nominal = Loop(135e-6, 80e6, 18e3, 28e-12, 3.1e-12)
    with pytest.raises(LoopError):
        loop.ripple_jitter_pp_s(nominal, [1e6, 2e6], [1e6], 0.02)
    with pytest.raises(LoopError):
        loop.ripple_jitter_pp_s(nominal, [0.0], [1e6], 0.02)
    with pytest.raises(LoopError):
        loop.ripple_jitter_pp_s(nominal, [1e6], [math.nan], 0.02)
    with pytest.raises(LoopError):
        loop.ripple_jitter_pp_s(nominal, [1e6], [1e6], 0.0)


def test_delay_jitter_is_twice_the_delay_swing():
    # 3 ps/V at 20 mV amplitude swings the edge 60 fs each way
    assert loop.delay_jitter_pp_s(3e-12, 0.02) * 1e15 == pytest.approx(120)
    assert loop.delay_jitter_pp_s(-3e-12, 0.02) * 1e15 == pytest.approx(120)
    with pytest.raises(LoopError):
        loop.delay_jitter_pp_s(math.nan, 0.02)


def test_worst_picks_the_largest_in_either_order():
    assert loop.worst([1.0, 3.0, 2.0], ["a", "b", "c"]) == (3.0, "b")
    assert loop.worst([2.0, 3.0, 1.0][::-1], ["c", "b", "a"]) == (3.0, "b")
    assert loop.worst([5.0, 1.0], ["first", "second"]) == (5.0, "first")
    assert loop.worst([1.0, 5.0], ["first", "second"]) == (5.0, "second")
    with pytest.raises(LoopError):
        loop.worst([], [])


# PARAMETER FILES

def test_missing_parameter_file(tmp_path):
    with pytest.raises(LoopError, match="no such parameter file"):
        loop.read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("= 80", "= 8O"), "not a number"),
    (lambda text: text.replace("r_kohm = 18\n", ""), "no value for r_kohm"),
    (lambda text: text + "c1_pf = 28\n", "twice"),
    (lambda text: text.replace("c2_pf = 3.1", "c2_pf 3.1"), "expected"),
    (lambda text: text + "kvco = 80\n", "expected"),
    (lambda text: text.replace("kvco_mhz_per_v = 80", "kvco_mhz_per_v = 0"), "positive"),
])
def test_garbled_parameter_file(tmp_path, change, message):
    path = tmp_path / "parameters.txt"
    path.write_text(change((CASES / "loop_nominal.txt").read_text()))
    with pytest.raises(LoopError, match=message):
        loop.read_parameters(path)


def test_command_line(capsys, tmp_path):
    assert loop.main([str(CASES / "loop_nominal.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bandwidth_mhz"]) == pytest.approx(1.62, abs=0.02)
    assert loop.main([str(tmp_path / "absent.txt")]) == 1


def test_half_kvco_takes_the_half_that_holds_the_target():
    low, mid, high = 2.770e9, 2.790e9, 2.800e9   # 80 MHz/V below the middle tap, 40 MHz/V above it
    assert loop.half_kvco(low, mid, high, 2.785e9) == pytest.approx(80e6)
    assert loop.half_kvco(low, mid, high, 2.795e9) == pytest.approx(40e6)


def test_half_kvco_trim_matches_the_sequencer_rule():
    # The sequencer counts n while 5852 >= slope (10 n + 135), slope in counts a 0.5 V at 1.37 MHz a count
    count_hz = 28 * loop.REFERENCE_HZ / 2048
    for slope in (15, 20, 29, 33, 42):
        kvco = slope * count_hz / 0.5
        sequencer = sum(1 for n in range(1, 16) if slope * (10 * n + 135) <= 5852)
        assert loop.trim_code(kvco) == sequencer
