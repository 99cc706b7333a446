"""Tests of the level-shift, filter and latch sizing against hand calculations and the committed facts."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from predriver import config, devices, paths, receiver_facts
from predriver.sizing import filter as pulse_filter
from predriver.sizing import latch, level_shift
from predriver.sizing.buffer import SizingError, Stage

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
FACTS = {corner.name: devices.read(CASES / "devices" / f"{corner.name}.json") for corner in LIDAR.corners}
RECEIVED = {corner.name: receiver_facts.read(CASES / "receiver_facts" / f"{corner.name}.json", LIDAR.vboot)
            for corner in LIDAR.corners}
LENGTHS = receiver_facts.PAIR_LENGTHS_UM

# receiver sizes written out here, so the hand figures below do not follow edits of the configuration
RECEIVER = config.Receiver(
    pair_w_um=2.1, res_w_um=0.35, clamp_w_um=1.0, block_wn_um=0.42, block_ln_um=5.0, block_wp_um=4.0,
    accept_wn_um=1.0, accept_wp_um=6.0, latch_wn_um=1.0, latch_wp_um=4.0, cf_side_um=5.0, wire_c=2e-15,
    slew=5e9, swing_margin=1.4, window_margin=1.5, filter_margin=1.5, delay_share=6e-9, hs_share=1e-9)
HAND = dataclasses.replace(LIDAR, receiver=RECEIVER)

# made-up facts: F/um, A/um, ohm, ohm/um, F/um2 and V below HB
MOS = {"i_fall_1090": 5e-4, "i_rise_1090": 2e-4, "i_fall_50": 6e-4, "i_rise_50": 3e-4,
       "cg_n": 1.6e-15, "cg_p": 1.4e-15, "cd_n": 0.6e-15, "cd_p": 0.5e-15}
STEPS = 106


def linear(per_volt):
    return [per_volt * 0.1 * k for k in range(STEPS)]


def constant(current):
    return [current] * STEPS


def made_up(table=None, **change):
    return {"pair_vds_step": 0.1, "pair_i_per_um": {"0.5": table or linear(2e-5)}, "rsh_per_um": 1000.0,
            "r_heads": 1000.0, "c_res_per_um": 3e-17, "c_mim_area": 2e-15, "c_mim_perimeter": 1e-16,
            "v_block": 1.2, "v_accept": 2.2, "v_latch": 2.5} | change


def with_receiver(**change):
    return dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, **change))


# depths over corners

@pytest.mark.parametrize("deeper", ["a", "b"])
def test_switching_and_blocking_depth_take_the_deepest_corner_in_both_orders(deeper):
    # the blocking and accepting values differ per corner, so a swapped key shows
    deep = made_up(v_block=1.3, v_accept=2.4)
    shallow = made_up(v_block=1.0, v_accept=2.1)
    corners = {"a": deep, "b": shallow} if deeper == "a" else {"a": shallow, "b": deep}
    for order in (corners, dict(reversed(corners.items()))):
        assert level_shift.switching_depth(order) == 2.4
        assert level_shift.blocking_depth(order) == 1.3


def test_switching_and_blocking_depth_may_come_from_different_corners():
    corners = {"a": made_up(v_block=1.0, v_accept=2.4), "b": made_up(v_block=1.3, v_accept=2.2)}
    assert level_shift.switching_depth(corners) == 2.4
    assert level_shift.blocking_depth(corners) == 1.3


# level shifter, one equation each

def test_swing_min_by_hand():
    # 2.2 V x 1.4 = 3.08 V
    assert level_shift.swing_min(2.2, 1.4) == pytest.approx(3.08, rel=1e-12)


def test_load_resistance_by_hand():
    # 1000 ohm + 22 um x 1000 ohm/um = 23 kohm
    assert level_shift.load_resistance(22.0, made_up()) == pytest.approx(23e3, rel=1e-12)


def test_ground_and_drain_capacitance_by_hand():
    # ground: pair 2.1 um x 0.6 fF/um + load 22 um x 0.03 fF/um + wiring 2 fF = 1.26 + 0.66 + 2 = 3.92 fF
    # floating: clamps 1 um x (0.6 + 0.5) = 1.1 fF
    #   blocking inverter 0.42 um x 1.6 fF/um x 5 / 0.5 + 4 um x 1.4 fF/um = 6.72 + 5.6 = 12.32 fF
    #   accepting NOR 1 um x 1.6 + 6 um x 1.4 = 10.0 fF
    # drain: 3.92 + 1.1 + 12.32 + 10.0 = 27.34 fF
    assert level_shift.ground_capacitance(HAND, 22.0, MOS, made_up()) == pytest.approx(3.92e-15, rel=1e-9)
    assert level_shift.floating_capacitance(HAND, MOS) == pytest.approx(23.42e-15, rel=1e-9)
    assert level_shift.drain_capacitance(HAND, 22.0, MOS, made_up()) == pytest.approx(27.34e-15, rel=1e-9)


def test_time_constant_min_by_hand():
    # 1.5 x 1.2 V / 5 V/ns = 0.36 ns
    assert level_shift.time_constant_min(1.2, 5e9, 1.5) == pytest.approx(0.36e-9, rel=1e-12)


def test_time_constant_max_by_hand():
    # 1 ns / ln(3.08 / (3.08 - 2.2)) = 1 ns / ln 3.5 = 0.79824 ns
    assert level_shift.time_constant_max(1e-9, 3.08, 2.2) == pytest.approx(0.79824e-9, rel=1e-4)


@pytest.mark.parametrize("swing", [2.2, 2.1999, 1.0])
def test_time_constant_max_with_a_swing_short_of_the_switching_depth_fails(swing):
    with pytest.raises(SizingError, match="never reaches the switching depth"):
        level_shift.time_constant_max(1e-9, swing, 2.2)


def test_time_constant_max_just_above_the_switching_depth_passes():
    # ln(2.2001 / 0.0001) = 10.0, so 0.1 ns
    assert level_shift.time_constant_max(1e-9, 2.2001, 2.2) == pytest.approx(1e-9 / math.log(22001), rel=1e-9)


def test_pair_current_interpolates_by_hand():
    # 1e-5 A/um x V^2 on 0.1 V steps: at 0.15 V halfway between 0.1 and 0.4 uA/um = 0.25 uA/um
    one = made_up([1e-5 * (0.1 * k) ** 2 for k in range(STEPS)])
    assert level_shift.pair_current(one, 0.5, 0.15) == pytest.approx(2.5e-7, rel=1e-9)
    # the step comes from the facts: 0.2 V steps put 0.3 V halfway between rows 1 and 2
    assert level_shift.pair_current(one | {"pair_vds_step": 0.2}, 0.5, 0.3) == pytest.approx(2.5e-7, rel=1e-9)


def test_pair_current_at_a_length_without_facts_fails():
    with pytest.raises(SizingError, match="no pair facts at L = 0.7 um"):
        level_shift.pair_current(made_up(), 0.7, 1.0)


def test_settled_swing_against_a_hand_solved_load_line():
    # I = 2e-5 A/V/um x D, W = 2 um, R = 20 kohm, HB = 5 V:
    # (5 - D) / R = 2 x 2e-5 x D, so 5 - D = 0.8 D, D = 2.7778 V and the swing is 2.2222 V
    assert level_shift.settled_swing(made_up(), 2.0, 0.5, 20e3, 5.0) == pytest.approx(5.0 - 5.0 / 1.8, rel=1e-6)


def test_level_shift_delay_against_the_closed_form():
    # a constant 0.1 mA/um: W = 2 um, R = 20 kohm, so dV = 4 V, and C = 30 fF, so R C = 0.6 ns
    # t_LS = 0.6 ns x ln(4 / (4 - 2.2)) = 0.4791 ns, at HB = 5 V and 10 V alike
    one = made_up(constant(1e-4))
    for top in (5.0, 10.0):
        delay = level_shift.level_shift_delay(one, 2.0, 0.5, 20e3, 30e-15, top, 2.2)
        assert delay == pytest.approx(0.6e-9 * math.log(4.0 / 1.8), rel=0.02)


def test_level_shift_delay_of_a_swing_short_of_the_depth_is_infinite():
    # dV = 4 V never reaches 4.1 V
    assert level_shift.level_shift_delay(made_up(constant(1e-4)), 2.0, 0.5, 20e3, 30e-15, 5.0, 4.1) == math.inf


def test_level_shift_predict_by_hand():
    # R_L = 23 kohm, C_D = 27.34 fF, so tau = 0.62882 ns, and C_g = 3.92 fF
    # constant 0.1 mA/um at 2.1 um: dV = 0.21 mA x 23 kohm = 4.83 V at both HS
    # t_LS = 0.62882 ns x ln(4.83 / 2.63) = 0.38224 ns
    # ramp 1 ns: 5 V/ns x 23 kohm x 3.92 fF x (1 - exp(-1 / 0.62882)) = 0.4508 V x 0.79611 = 0.35889 V
    shifter = level_shift.LevelShift(2.1, 0.5, 22.0, 3.08, (0.0, 1.0), 0.0, 0.0, False)
    found = level_shift.predict(HAND, shifter, MOS, made_up(constant(1e-4), v_accept=2.2))
    assert found["swing_hs0"] == pytest.approx(4.83, rel=1e-6)
    assert found["swing_hs5"] == pytest.approx(4.83, rel=1e-6)
    assert found["t_ls_hs0"] == pytest.approx(0.38224e-9, rel=0.02)
    assert found["t_ls_hs5"] == pytest.approx(0.38224e-9, rel=0.02)
    assert found["common_mode_drop"] == pytest.approx(0.35889, rel=1e-4)
    assert found["clamped_at_hs5"] is False  # 4.83 V is short of 5 V + 0.6 V


# filter, one equation each

def test_filter_parts_by_hand():
    # 2 fF/um2 x 25 um2 + 0.1 fF/um x 20 um = 52 fF; 1000 ohm + 58 um x 1000 ohm/um = 59 kohm
    assert pulse_filter.filter_capacitance(5.0, made_up()) == pytest.approx(52e-15, rel=1e-12)
    assert pulse_filter.filter_resistance(58.0, made_up()) == pytest.approx(59e3, rel=1e-12)
    # 5 V / 5 V/ns = 1 ns, times 1.5 = 1.5 ns; gap 2.2 - 1.2 = 1.0 V
    assert pulse_filter.glitch_duration(5.0, 5e9) == pytest.approx(1e-9, rel=1e-12)
    assert pulse_filter.filter_delay_min(1.5, 1e-9) == pytest.approx(1.5e-9, rel=1e-12)
    assert pulse_filter.threshold_gap(made_up()) == pytest.approx(1.0, rel=1e-12)


def test_filter_delay_by_hand():
    # 60 kohm x 50 fF x ln(5 / 2.5) = 3 ns x 0.69315 = 2.0794 ns
    assert pulse_filter.filter_delay(60e3, 50e-15, 5.0, 2.5) == pytest.approx(3e-9 * math.log(2), rel=1e-12)


@pytest.mark.parametrize("v_latch", [0.0, -0.1, 5.0, 5.1])
def test_filter_delay_with_the_latch_threshold_outside_the_swing_fails(v_latch):
    with pytest.raises(SizingError, match="lies outside the swing"):
        pulse_filter.filter_delay(60e3, 50e-15, 5.0, v_latch)


def filter_delay_at(length, one, cf_side=5.0, vboot=5.0):
    return pulse_filter.filter_delay(pulse_filter.filter_resistance(length, one),
                                     pulse_filter.filter_capacitance(cf_side, one), vboot, one["v_latch"])


@pytest.mark.parametrize("binding", ["a", "b"])
def test_filter_size_by_hand_in_both_orders(binding):
    # target 1.5 ns; C_f = 52 fF
    # v_latch 2.5 V: (1000 + 1000 L) x 52 fF x ln 2 >= 1.5 ns, L >= 40.62 um, so 41.0 um
    # v_latch 2.0 V: ln 2.5 gives L >= 30.48 um, so 30.5 um
    slow, fast = made_up(v_latch=2.5), made_up(v_latch=2.0)
    corners = {"a": slow, "b": fast} if binding == "a" else {"a": fast, "b": slow}
    for order in (corners, dict(reversed(corners.items()))):
        sized = pulse_filter.size(HAND, order)
        assert sized.res_l_um == 41.0
        assert sized.cf_side_um == 5.0
        assert sized.t_f_min == pytest.approx(1.5e-9, rel=1e-12)
        assert filter_delay_at(41.0, slow) >= 1.5e-9 > filter_delay_at(40.5, slow)


def test_filter_size_with_the_blocking_threshold_not_shallower_fails():
    corners = {"a": made_up(), "b": made_up(v_block=2.2, v_accept=2.2)}
    with pytest.raises(SizingError, match="at b the blocking threshold is not shallower"):
        pulse_filter.size(HAND, corners)


def test_filter_size_without_a_long_enough_resistor_fails():
    # 0.05 V/ns gives 150 ns, which needs 4.2 Mohm against 401 kohm at 400 um
    slow = dataclasses.replace(HAND, receiver=dataclasses.replace(RECEIVER, slew=5e7))
    with pytest.raises(SizingError, match="no filter resistor up to 400 um gives t_f of 150 ns"):
        pulse_filter.size(slow, {"a": made_up()})


# latch

def test_gate_delay_by_hand():
    # 0.5 x 5 V x 20 fF / (2 um x 0.3 mA/um) = 83.33 ps
    assert latch.gate_delay(20e-15, 2.0, 3e-4, 5.0) == pytest.approx(83.333e-12, rel=1e-4)


def test_latch_predict_by_hand():
    # NOR3 pfets 1.5 x 4 = 6 um
    # QB falls: NOR3 input 1 x 1.6 + 6 x 1.4 = 10 fF, own 2 x 0.6 + 4 x 0.5 = 3.2 fF
    #   0.5 x 5 V x 13.2 fF / (1 um x 0.6 mA/um) = 55.0 ps
    # Q rises: NOR2 input 1 x 1.6 + 4 x 1.4 = 7.2 fF, buffer 1 x 1.6 + 2.19 x 1.4 = 4.666 fF,
    #   own 3 x 0.6 + 6 x 0.5 = 4.8 fF, 16.666 fF through 6 / 3 = 2 um at 0.3 mA/um: 69.44 ps
    assert latch.nor3_pfet_width(4.0) == 6.0
    first = Stage("s1", "IN", "n1", 1.0, 2.19, 1.0, 1, 2.19, 1)
    found = latch.predict(HAND, latch.Latch(1.0, 4.0), first, MOS)
    assert found["t_latch"] == pytest.approx(55.0e-12 + 69.442e-12, rel=1e-4)


# sized design from the committed facts

def sized(configuration=LIDAR):
    return level_shift.size(configuration, FACTS, RECEIVED, LENGTHS)


def test_committed_facts_give_the_built_design():
    shifter, filter_ = sized(), pulse_filter.size(LIDAR, RECEIVED)
    assert (shifter.pair_w_um, shifter.pair_l_um, shifter.res_l_um) == (2.1, 0.5, 22.0)
    assert (filter_.cf_side_um, filter_.res_l_um) == (5.0, 58.0)

    # the deepest accepting threshold is ss_m40's, 2.23502 V x 1.4 = 3.12903 V
    assert max(RECEIVED, key=lambda name: RECEIVED[name]["v_accept"]) == "ss_m40"
    assert shifter.swing_min == pytest.approx(1.4 * RECEIVED["ss_m40"]["v_accept"], rel=1e-12)


def test_committed_load_is_the_largest_inside_the_window():
    high = sized().window[1]

    def tau(name, res_l):
        return (level_shift.load_resistance(res_l, RECEIVED[name])
                * level_shift.drain_capacitance(LIDAR, res_l, FACTS[name], RECEIVED[name]))

    assert all(tau(name, 22.0) <= high for name in RECEIVED)
    assert any(tau(name, 24.0) > high for name in RECEIVED)


def test_committed_pair_length_is_the_longest_that_swings():
    shifter = sized()

    def swing(name, length):
        r_load = level_shift.load_resistance(shifter.res_l_um, RECEIVED[name])
        return level_shift.settled_swing(RECEIVED[name], shifter.pair_w_um, length, r_load, LIDAR.vboot)

    assert all(swing(name, 0.5) >= shifter.swing_min for name in RECEIVED)
    assert any(swing(name, 0.6) < shifter.swing_min for name in RECEIVED)


def test_committed_filter_meets_its_target_and_one_step_shorter_misses():
    filter_ = pulse_filter.size(LIDAR, RECEIVED)
    vboot = LIDAR.vboot
    assert all(filter_delay_at(filter_.res_l_um, one, filter_.cf_side_um, vboot) >= filter_.t_f_min
               for one in RECEIVED.values())
    shorter = filter_.res_l_um - pulse_filter.LENGTH_STEP_UM
    assert any(filter_delay_at(shorter, one, filter_.cf_side_um, vboot) < filter_.t_f_min for one in RECEIVED.values())


@pytest.mark.xfail(strict=True, reason="the R_L C window is empty (design review P1): R_L C_g is 0.07 to 0.11 ns "
                                       "against the least 0.415 ns, so a 5 V/ns ramp drags both D nodes by about "
                                       "0.35 V, short of every blocking depth")
def test_committed_design_keeps_the_ground_time_constant_inside_the_window():
    shifter = sized()
    low = shifter.window[0]
    for name in RECEIVED:
        r_load = level_shift.load_resistance(shifter.res_l_um, RECEIVED[name])
        c_ground = level_shift.ground_capacitance(LIDAR, shifter.res_l_um, FACTS[name],
                                                  RECEIVED[name])
        assert r_load * c_ground >= low, name


def test_level_shift_size_without_a_load_inside_the_window_fails():
    with pytest.raises(SizingError, match="no load of 2 um or more keeps R_L C_D under"):
        sized(with_receiver(hs_share=1e-12))


def passes(width):
    try:
        sized(with_receiver(pair_w_um=width))
    except SizingError as error:
        assert "no pair length gives a swing" in str(error)
        return False
    return True


def test_narrowed_pair_fails_below_the_width_that_swings_dv_min():
    low, high = 1.0, LIDAR.receiver.pair_w_um
    assert passes(high) and not passes(low)
    while high - low > 0.005:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle

    # hand: at the boundary the weakest corner's load line meets dV_min exactly, with L = 0.5 um and R_L = 22 um,
    # W = dV_min / (R_L I(vboot - dV_min)), largest over the corners
    shifter = sized()
    need = {}
    for name, one in RECEIVED.items():
        r_load = level_shift.load_resistance(shifter.res_l_um, one)
        current = np.interp(LIDAR.vboot - shifter.swing_min, np.arange(STEPS) * 0.1, one["pair_i_per_um"]["0.5"])
        need[name] = shifter.swing_min / (r_load * current)
    weakest = max(need, key=need.get)
    print(f"pair width boundary: {low:.3f} to {high:.3f} um (bisection), {need[weakest]:.3f} um by hand at {weakest}")

    assert weakest == "ss_125_low"
    assert high - low <= 0.05
    assert low - 0.05 <= need[weakest] <= high + 0.05
    assert passes(high) and not passes(low)
    assert sized(with_receiver(pair_w_um=high)).res_l_um == shifter.res_l_um


def test_committed_design_reports_that_a_ramp_does_not_block():
    assert sized().common_mode_blocks is False
