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
    (105, 12),    # nominal, 52/52
    (136.5, 0),   # 52/40 of nominal
    (130, 2),     # high gain, 42/52
    (84, 25),     # low gain, 65/52
    (95.8, 17),   # 57/52
    (116.2, 7),   # 47/52
])
def test_trim_code_keeps_the_product(kvco_mhz, code):
    assert loop.trim_code(kvco_mhz * 1e6) == code
    factor = loop.trim_factor(code)
    # Within half a step, 1/(2 (40 + code)), of the product the trim aims at
    assert 83.8e-6 * factor * kvco_mhz * 1e6 == pytest.approx(83.8e-6 * 105e6, rel=0.5 / (40 + code) + 1e-3)


def test_nominal_product_is_that_of_the_filter():
    # 83.8 uA at 105 MHz/V is 110 uA at 80 MHz/V to 0.02%
    assert loop.NOMINAL_ICP_A == pytest.approx(83.8e-6, abs=1e-12)
    assert loop.NOMINAL_KVCO_HZ_PER_V == pytest.approx(105e6, abs=1.0)
    assert loop.NOMINAL_ICP_A * loop.NOMINAL_KVCO_HZ_PER_V / loop.NOMINAL_PRODUCT == pytest.approx(1.0, abs=2e-4)
    assert Loop(83.8e-6, 105e6, 22e3, 150e-12, 4e-12).gain() == pytest.approx(0.99989, abs=1e-5)


def test_trim_law_and_its_reset_code():
    assert loop.trim_factor(12) == pytest.approx(1.0, abs=1e-12)
    assert loop.NOMINAL_ICP_A * loop.trim_factor(0) == pytest.approx(64.4615e-6, abs=1e-9)
    assert loop.NOMINAL_ICP_A * loop.trim_factor(31) == pytest.approx(114.4192e-6, abs=1e-9)
    steps = [loop.trim_factor(code + 1) / loop.trim_factor(code) - 1 for code in range(31)]
    assert max(steps) == pytest.approx(0.025, abs=1e-9)
    assert min(steps) == pytest.approx(1 / 70, abs=1e-9)


def test_trim_code_clamps_at_both_ends():
    assert loop.trim_code(250e6) == 0
    assert loop.trim_code(136.5e6) == 0
    assert loop.trim_code(135e6) == 0
    assert loop.trim_code(134e6) == 1
    assert loop.trim_code(50e6) == 31
    assert loop.trim_code(76.9e6) == 31
    assert loop.trim_code(77.5e6) == 30


@pytest.mark.parametrize("kvco", [0.0, -80e6, math.nan, math.inf])
def test_trim_code_rejects_a_dead_or_garbled_kvco(kvco):
    with pytest.raises(LoopError):
        loop.trim_code(kvco)


@pytest.mark.parametrize("code", [-1, 32, 2.0])
def test_trim_factor_rejects_codes_outside_the_dac(code):
    with pytest.raises(LoopError):
        loop.trim_factor(code)


# KICK AND GAIN

def test_kick_is_one_period_of_charge_on_c2():
    case = Loop(110e-6, 80e6, 22e3, 150e-12, 4e-12)
    assert case.kick_hz(2.8e9) == pytest.approx(785714.3, abs=1.0)
    assert Loop(110e-6, 80e6, 22e3, 150e-12, 8e-12).kick_hz(2.8e9) == pytest.approx(392857.1, abs=1.0)
    assert case.kick_hz() == pytest.approx(8800 / (loop.OUTPUT_HZ * 4e-12), abs=1.0)
    with pytest.raises(LoopError):
        Loop(110e-6, 80e6, 22e3, 150e-12, 0.0).kick_hz()


def test_gain_is_against_the_trimmed_product():
    assert Loop(110e-6, 80e6, 22e3, 150e-12, 4e-12).gain() == pytest.approx(1.0, abs=1e-12)
    assert Loop(55e-6, 80e6, 22e3, 150e-12, 4e-12).gain() == pytest.approx(0.5, abs=1e-12)
    assert Loop(110e-6, 120e6, 22e3, 150e-12, 4e-12).gain() == pytest.approx(1.5, abs=1e-12)


# BAND ACCEPTANCE REACH

# BAND ACCEPTANCE WINDOW

@pytest.mark.parametrize("counts, window", [
    ((8115, 8268), (8128, 8255)),    # 153 counts, 105 MHz/V: the taps less the 13 of the margin
    ((8100, 8292), (8113, 8279)),    # 192 counts
    ((8100, 8117), (8113, 8104)),    # 17 counts: the margin closes the window
])
def test_window_of_known_tap_counts(counts, window):
    assert loop.window_counts(*counts) == window


def test_window_ends_at_the_taps():
    assert loop.RANGE_EXTENSION == 0
    assert loop.extension_counts(153.6) == 0
    assert loop.window_counts(8115, 8268, drift_margin=0) == (8115, 8268)
    with pytest.raises(LoopError):
        loop.window_counts(8268, 8115)
    with pytest.raises(LoopError):
        loop.extension_counts(math.nan)


def test_reach_is_the_judged_range_less_the_margin_plus_the_drift():
    # Taps 40 MHz apart are judged at the taps themselves. The margin of 13 counts (4.443 MHz) less the drift of 3 and a compare count of
    # 1.367 MHz leaves 0.076 MHz inside.
    low, high = loop.reach_hz(2.78e9, 2.80e9, 2.82e9)
    assert low == pytest.approx(2780.0762e6, abs=1e3)
    assert high == pytest.approx(2819.9238e6, abs=1e3)
    halves = loop.half_reach_hz(2.78e9, 2.80e9, 2.82e9)
    assert halves["low"] == pytest.approx((2780.0762e6, 2811.3672e6), abs=1e3)
    assert halves["high"] == pytest.approx((2788.6328e6, 2819.9238e6), abs=1e3)


def test_reach_of_a_short_band_is_held_inside_its_range():
    # Taps 10 MHz apart: each half reaches no further than the whole band does
    low, high = loop.reach_hz(2.795e9, 2.80e9, 2.805e9)
    halves = loop.half_reach_hz(2.795e9, 2.80e9, 2.805e9)
    assert halves["low"] == pytest.approx((low, high), abs=1.0)
    assert halves["high"] == pytest.approx((low, high), abs=1.0)


@pytest.mark.parametrize("taps", [(2.80e9, 2.78e9, 2.82e9), (2.78e9, 2.82e9, 2.80e9), (math.nan, 2.80e9, 2.82e9),
                                  (2.78e9, 2.80e9, math.inf)])
def test_reach_rejects_taps_that_do_not_rise(taps):
    with pytest.raises(LoopError):
        loop.reach_hz(*taps)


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




# CARRIED GAIN FACTORS

def test_half_counts_over_the_kvco_window():
    # 105 MHz/V over 0.25 V is 26.25 MHz, 76.8 counts of 0.3418 MHz
    assert loop.half_counts(2766.75e6, 2793e6, 2819.25e6) == pytest.approx((76.8, 76.8), abs=1e-9)
    assert loop.half_counts(2770e6, 2790e6, 2800e6) == pytest.approx((58.514, 29.257), abs=1e-3)
    with pytest.raises(LoopError):
        loop.half_counts(2800e6, 2790e6, 2770e6)


def test_carried_factors_take_the_coarsest_step_and_the_smaller_half():
    for codes, counts in (((12, 28), (76.8, 58.5)), ((28, 12), (58.5, 76.8))):
        factors = loop.carried_factors(codes, counts)
        assert factors["trim_step"] == pytest.approx(1 + 0.5 / 52, abs=1e-12)
        assert factors["count"] == pytest.approx(1 + 1 / 58.5, abs=1e-12)
        assert factors["vref"] == pytest.approx(1.03, abs=1e-12)
    # Code 12 at 76.8 counts: 0.96%, 1.30% and 3%, 5.35% in all
    product = math.prod(loop.carried_factors([12, 12], [76.8, 76.8]).values())
    assert product == pytest.approx(1.0535, abs=1e-4)


@pytest.mark.parametrize("codes, counts", [([], [76.8]), ([12], []), ([32], [76.8]), ([12], [0.0]),
                                           ([12], [math.nan]), ([12.5], [76.8])])
def test_carried_factors_refuse_garbled_input(codes, counts):
    with pytest.raises(LoopError):
        loop.carried_factors(codes, counts)
