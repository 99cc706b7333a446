"""Tests of the level-shift, filter and latch sizing against hand calculations and the committed facts."""

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from predriver import config, paths
from predriver.facts import buffer as buffer_facts, receiver as receiver_facts
from predriver.sizing import filter as pulse_filter
from predriver.sizing import latch, level_shift
from predriver.sizing.buffer import SizingError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import hand_sizes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
FACTS = {corner.name: buffer_facts.read(CASES / "devices" / f"{corner.name}.json") for corner in LIDAR.corners}
RECEIVED = {corner.name: receiver_facts.read(CASES / "receiver_facts" / f"{corner.name}.json", LIDAR.vboot,
                                             LIDAR.vboot_low) for corner in LIDAR.corners}
LENGTHS = receiver_facts.PAIR_LENGTHS_UM

RECEIVER = hand_sizes.RECEIVER
HAND = dataclasses.replace(LIDAR, receiver=RECEIVER)  # vboot 5 V, vboot_low 4.5 V

# made-up facts: F/um, A/um, ohm, ohm/um, F/um2 and V below HB
MOS = hand_sizes.MOS
STEPS = 106
FOLLOWER_ROWS = 101  # 0 to 5 V in 0.05 V steps
LOW_FOLLOWER_ROWS = 91  # 0 to 4.5 V


def linear(per_volt):
    return [per_volt * 0.1 * k for k in range(STEPS)]


def constant(current):
    return [current] * STEPS


def falling(per_volt, knee, rows=FOLLOWER_ROWS):
    """A follower's current per um: per_volt x (knee - V) with its source V above HS, nothing from knee up."""
    return [per_volt * max(knee - 0.05 * k, 0.0) for k in range(rows)]


def made_up_low(table=None, follower=None, **change):
    """Made-up facts at the low supply."""
    return {"v_block": 1.1, "v_accept": 2.0, "v_latch": 2.3, "v_ref": 1.75, "i_bias": 3e-6, "q_follower": 1.04e-15,
            "pair_vds_step": 0.1, "pair_i_per_um": {"0.5": linear(1.8e-5) if table is None else table},
            "follower_step": 0.05,
            "follower_i_per_um": falling(1e-4, 3.0, LOW_FOLLOWER_ROWS) if follower is None else follower} | change


def made_up(table=None, follower=None, **change):
    return {"pair_vds_step": 0.1, "pair_i_per_um": {"0.5": linear(2e-5) if table is None else table},
            "rsh_per_um": 1000.0, "r_heads": 1000.0, "c_res_per_um": 3e-17, "c_mim_area": 2e-15,
            "c_mim_perimeter": 1e-16, "v_block": 1.2, "v_accept": 2.2, "v_latch": 2.5,
            "follower_step": 0.05, "follower_i_per_um": falling(1e-4, 3.0) if follower is None else follower,
            "v_ref": 1.8, "i_bias": 4e-6, "q_follower": 1.3e-15, "low": made_up_low()} | change


def with_receiver(**change):
    return dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, **change))


def both_orders(corners):
    return [corners, dict(reversed(corners.items()))]


# depths over corners and supplies

@pytest.mark.parametrize("deeper", ["a", "b"])
def test_switching_and_blocking_depth_take_the_deepest_corner_in_both_orders(deeper):
    # the blocking and accepting values differ per corner, so a swapped key shows
    deep = made_up(v_block=1.3, v_accept=2.4)
    shallow = made_up(v_block=1.0, v_accept=2.1)
    corners = {"a": deep, "b": shallow} if deeper == "a" else {"a": shallow, "b": deep}
    for order in both_orders(corners):
        assert level_shift.switching_depth(order) == 2.4
        assert level_shift.switching_depth(order, "nominal") == 2.4
        assert level_shift.blocking_depth(order) == 1.3


def test_switching_and_blocking_depth_may_come_from_different_corners():
    corners = {"a": made_up(v_block=1.0, v_accept=2.4), "b": made_up(v_block=1.3, v_accept=2.2)}
    assert level_shift.switching_depth(corners) == 2.4
    assert level_shift.blocking_depth(corners) == 1.3


@pytest.mark.parametrize("deeper", ["a", "b"])
def test_switching_depth_at_the_low_supply_takes_the_deepest_low_threshold_in_both_orders(deeper):
    # a is the deeper corner at the nominal supply, the low supply's deepest is the other one's
    low_deep, low_shallow = made_up_low(v_accept=2.05), made_up_low(v_accept=1.9)
    nominal_deep, nominal_shallow = made_up(v_accept=2.4), made_up(v_accept=2.1)
    if deeper == "a":
        corners = {"a": nominal_shallow | {"low": low_deep}, "b": nominal_deep | {"low": low_shallow}}
    else:
        corners = {"a": nominal_deep | {"low": low_shallow}, "b": nominal_shallow | {"low": low_deep}}
    for order in both_orders(corners):
        assert level_shift.switching_depth(order, "low") == 2.05
        assert level_shift.switching_depth(order, "nominal") == 2.4


def test_switching_depth_at_the_low_supply_without_its_facts_fails():
    bare = made_up()
    del bare["low"]
    with pytest.raises(receiver_facts.FactError, match="no receiver facts at the supply 'low'"):
        level_shift.switching_depth({"a": made_up(), "b": bare}, "low")


# level shifter, one equation each

def test_supply_swing_of_each_supply():
    assert level_shift.supply_swing(HAND, "nominal") == 5.0
    assert level_shift.supply_swing(HAND, "low") == 4.5
    assert [level_shift.supply_swing(HAND, supply) for supply in level_shift.SUPPLIES] == [5.0, 4.5]


@pytest.mark.parametrize("supply", ["high", "Nominal", ""])
def test_supply_swing_of_an_unknown_supply_fails(supply):
    with pytest.raises((ValueError, KeyError, SizingError, receiver_facts.FactError)):
        level_shift.supply_swing(HAND, supply)


def test_swing_min_by_hand():
    # 2.2 V x 1.4 = 3.08 V
    assert level_shift.swing_min(2.2, 1.4) == pytest.approx(3.08, rel=1e-12)


def test_swing_max_by_hand():
    # D stays 0.2 V above HS: 5 - 0.2 = 4.8 V, and 4.5 - 0.2 = 4.3 V at the low supply
    assert level_shift.swing_max(5.0, 0.2) == pytest.approx(4.8, rel=1e-12)
    assert level_shift.swing_max(4.5, 0.2) == pytest.approx(4.3, rel=1e-12)


def test_load_resistance_by_hand():
    # 1000 ohm + 22 um x 1000 ohm/um = 23 kohm
    assert level_shift.load_resistance(22.0, made_up()) == pytest.approx(23e3, rel=1e-12)


def test_mim_capacitance_by_hand():
    # 2 fF/um2 x 25 um2 + 0.1 fF/um x 20 um = 52 fF; 7 um: 98 + 2.8 = 100.8 fF
    assert level_shift.mim_capacitance(5.0, made_up()) == pytest.approx(52e-15, rel=1e-12, abs=0)
    assert level_shift.mim_capacitance(7.0, made_up()) == pytest.approx(100.8e-15, rel=1e-12, abs=0)
    # C_f is two such squares in series: 50.4 fF
    assert pulse_filter.filter_capacitance(7.0, made_up()) == pytest.approx(50.4e-15, rel=1e-12, abs=0)


def test_ground_and_drain_capacitance_by_hand():
    # ground: pair 4 um x 0.6 fF/um + load 22 um x 0.03 fF/um + wiring 2 fF = 2.4 + 0.66 + 2 = 5.06 fF
    # floating: clamps 1 um x (0.6 + 0.5) = 1.1 fF
    #   follower source 3 um x 0.6 fF/um = 1.8 fF (3 um, not the pair's 4 um, so a swapped width shows)
    #   blocking inverter 0.42 um x 1.6 fF/um x 5 / 0.5 + 4 um x 1.4 fF/um = 6.72 + 5.6 = 12.32 fF
    #   accepting NOR 1 um x 1.6 + 6 um x 1.4 = 10.0 fF
    #   1.1 + 1.8 + 12.32 + 10.0 = 25.22 fF, and 23.42 fF without a follower
    # drain: 5.06 + 25.22 = 30.28 fF
    assert level_shift.ground_capacitance(HAND, 22.0, MOS, made_up()) == pytest.approx(5.06e-15, rel=1e-9, abs=0)
    assert level_shift.floating_capacitance(HAND, 3.0, MOS) == pytest.approx(25.22e-15, rel=1e-9, abs=0)
    assert level_shift.floating_capacitance(HAND, 0.0, MOS) == pytest.approx(23.42e-15, rel=1e-9, abs=0)
    assert level_shift.drain_capacitance(HAND, 22.0, 3.0, MOS, made_up()) == pytest.approx(30.28e-15, rel=1e-9, abs=0)


def test_time_constant_min_by_hand():
    # 1.5 x 1.2 V / 5 V/ns = 0.36 ns
    assert level_shift.time_constant_min(1.2, 5e9, 1.5) == pytest.approx(0.36e-9, rel=1e-12, abs=0)


def test_time_constant_max_by_hand():
    # 1 ns / ln(3.08 / (3.08 - 2.2)) = 1 ns / ln 3.5 = 0.79824 ns
    assert level_shift.time_constant_max(1e-9, 3.08, 2.2) == pytest.approx(0.79824e-9, rel=1e-4, abs=0)


@pytest.mark.parametrize("swing", [2.2, 2.1999, 1.0])
def test_time_constant_max_with_a_swing_short_of_the_switching_depth_fails(swing):
    with pytest.raises(SizingError, match="never reaches the switching depth"):
        level_shift.time_constant_max(1e-9, swing, 2.2)


def test_time_constant_max_just_above_the_switching_depth_passes():
    # ln(2.2001 / 0.0001) = 10.0, so 0.1 ns
    assert level_shift.time_constant_max(1e-9, 2.2001, 2.2) == pytest.approx(1e-9 / math.log(22001), rel=1e-9, abs=0)


def test_pair_current_interpolates_by_hand():
    # 1e-5 A/um x V^2 on 0.1 V steps: at 0.15 V halfway between 0.1 and 0.4 uA/um = 0.25 uA/um
    one = made_up([1e-5 * (0.1 * k) ** 2 for k in range(STEPS)])
    assert level_shift.pair_current(one, 0.5, 0.15) == pytest.approx(2.5e-7, rel=1e-9, abs=0)
    # the step comes from the facts: 0.2 V steps put 0.3 V halfway between rows 1 and 2
    assert level_shift.pair_current(one | {"pair_vds_step": 0.2}, 0.5, 0.3) == pytest.approx(2.5e-7, rel=1e-9, abs=0)


def test_pair_current_at_a_length_without_facts_fails():
    with pytest.raises(SizingError, match="no pair facts at L = 0.7 um"):
        level_shift.pair_current(made_up(), 0.7, 1.0)


def test_follower_current_interpolates_by_hand():
    # 1e-4 A/um x V^2 on 0.05 V steps: at 0.075 V halfway between 0.25 and 1 uA/um = 0.625 uA/um
    one = made_up(follower=[1e-4 * (0.05 * k) ** 2 for k in range(FOLLOWER_ROWS)])
    assert level_shift.follower_current(one, 0.075) == pytest.approx(6.25e-7, rel=1e-9, abs=0)
    # the step comes from the facts: 0.1 V steps put 0.15 V halfway between rows 1 and 2
    assert level_shift.follower_current(one | {"follower_step": 0.1}, 0.15) == pytest.approx(6.25e-7, rel=1e-9, abs=0)
    # on a row: 1 V is row 20, 1e-4 A/um; past the sweep's ends the end rows hold
    assert level_shift.follower_current(one, 1.0) == pytest.approx(1e-4, rel=1e-9, abs=0)
    assert level_shift.follower_current(one, 6.0) == pytest.approx(2.5e-3, rel=1e-9)
    assert level_shift.follower_current(one, -0.5) == 0.0


def test_reference_droop_by_hand():
    # 4 um x 1.3 fC/um = 5.2 fC out of 52 fF: 0.1 V; twice the follower, twice the droop
    assert level_shift.reference_droop(4.0, 1.3e-15, 52e-15) == pytest.approx(0.1, rel=1e-12)
    assert level_shift.reference_droop(8.0, 1.3e-15, 52e-15) == pytest.approx(0.2, rel=1e-12)


# C_REF sides 5, 7, 10, 14 and 20 um give 52, 100.8, 204, 397.6 and 808 fF; a 4 um follower at 1.3 fC/um takes
# 5.2 fC, so 0.1 V off 52 fF; at 3 fC/um 12 fC, so 0.2308 V off 52 fF and 0.11905 V off 100.8 fF
@pytest.mark.parametrize("binding", ["a", "b"])
@pytest.mark.parametrize("supply", ["nominal", "low"])
def test_reference_capacitor_side_takes_the_least_side_in_both_orders(binding, supply):
    light = made_up()  # 1.3 fC/um nominal, 1.04 fC/um low
    heavy = made_up(q_follower=3e-15) if supply == "nominal" else made_up(low=made_up_low(q_follower=3e-15))
    corners = {"a": heavy, "b": light} if binding == "a" else {"a": light, "b": heavy}
    for order in both_orders(corners):
        assert level_shift.reference_capacitor_side(4.0, order, 0.15) == 7.0
    assert level_shift.reference_capacitor_side(4.0, {"a": light}, 0.15) == 5.0


def test_reference_capacitor_side_at_the_exact_limit():
    # a droop equal to the limit is taken; a hair less limit asks for the next side
    one = {"a": made_up(q_follower=3e-15)}
    limit = level_shift.reference_droop(4.0, 3e-15, level_shift.mim_capacitance(7.0, one["a"]))
    assert limit == pytest.approx(0.11905, rel=1e-4)
    assert level_shift.reference_capacitor_side(4.0, one, limit) == 7.0
    assert level_shift.reference_capacitor_side(4.0, one, limit * (1 - 1e-9)) == 10.0


def test_reference_capacitor_side_without_a_large_enough_side_fails():
    # 4 um x 30.4 fC/um = 121.6 fC needs 810.7 fF for 0.15 V, over the 808 fF of the largest side
    with pytest.raises(SizingError, match="no C_REF up to 20 um square keeps REF's droop under 0.15 V with a 4 um "
                                          "follower"):
        level_shift.reference_capacitor_side(4.0, {"a": made_up(), "b": made_up(q_follower=30.4e-15)}, 0.15)
    # 30.2 fC/um needs 805.3 fF, which the 20 um side holds
    assert level_shift.reference_capacitor_side(4.0, {"a": made_up(q_follower=30.2e-15)}, 0.15) == 20.0


def test_drain_current_by_hand():
    # D 2 V over HS = GND, HB 5 V, 20 kohm: load 3 V / 20 kohm = 0.15 mA
    # follower 2 um x 1e-4 A/V/um x (3 - 2) V = 0.2 mA, or 2 um x 1e-4 x (3 - 2 - 0.5) = 0.1 mA with REF 0.5 V down
    # pair 4 um x 2e-5 A/V/um x 2 V = 0.16 mA
    one = made_up()
    assert level_shift.drain_current(one, (4.0, 0.5, 2.0), 20e3, 0.0, 5.0, 2.0) == pytest.approx(1.9e-4, rel=1e-9)
    assert level_shift.drain_current(one, (4.0, 0.5, 2.0), 20e3, 0.0, 5.0, 2.0, 0.5) == pytest.approx(0.9e-4, rel=1e-9)


def test_settled_swing_against_a_hand_solved_load_line():
    # no follower current: I = 2e-5 A/V/um x D, W = 2 um, R = 20 kohm, HB = 5 V:
    # (5 - D) / R = 2 x 2e-5 x D, so 5 - D = 0.8 D, D = 2.7778 V and the swing is 2.2222 V
    one = made_up(follower=[0.0] * FOLLOWER_ROWS)
    assert level_shift.settled_swing(one, (2.0, 0.5, 2.0), 20e3, 0.0, 5.0) == pytest.approx(5.0 - 5.0 / 1.8, rel=1e-6)


def test_settled_swing_with_a_follower_against_a_hand_solved_load_line():
    # pair 4 um x 2e-5 A/V/um x D, R = 20 kohm, so R x 8e-5 A/V = 1.6
    # follower 2 um x 1e-4 A/V/um x (3 - (D - HS)) below 3 V, so R x 2e-4 A/V = 4
    # HS = 0:     5 - D + 4 (3 - D) = 1.6 D, so D = 17 / 6.6 = 2.57576 V, swing 2.42424 V
    #             (without the follower 5 - D = 1.6 D, D = 1.92308 V, swing 3.07692 V)
    # REF 0.5 V down: 5 - D + 4 (2.5 - D) = 1.6 D, D = 15 / 6.6 = 2.27273 V, swing 2.72727 V
    # HS = 5 V, D = 5 + y: 5 - y + 4 (3 - y) = 1.6 (5 + y), so y = 9 / 6.6 = 1.36364 V, swing 3.63636 V
    one, sizes = made_up(), (4.0, 0.5, 2.0)
    assert level_shift.settled_swing(one, sizes, 20e3, 0.0, 5.0) == pytest.approx(5.0 - 17 / 6.6, rel=1e-6)
    assert level_shift.settled_swing(one, sizes, 20e3, 0.0, 5.0, 0.5) == pytest.approx(5.0 - 15 / 6.6, rel=1e-6)
    assert level_shift.settled_swing(one, sizes, 20e3, 5.0, 5.0) == pytest.approx(5.0 - 9 / 6.6, rel=1e-6)
    bare = made_up(follower=[0.0] * FOLLOWER_ROWS)
    assert level_shift.settled_swing(bare, sizes, 20e3, 0.0, 5.0) == pytest.approx(5.0 - 5.0 / 2.6, rel=1e-6)


@pytest.mark.parametrize("hs", [0.0, 5.0])
def test_settled_swing_is_vboot_when_the_follower_cannot_hold_d_above_hs(hs):
    # with D at HS the load gives 5 V / 20 kohm = 0.25 mA and the follower 2 um x 1e-4 x 3 = 0.6 mA: 0.85 mA,
    # which a constant 0.2125 mA/um just takes at 4 um; a hair more pulls D under HS and the swing is vboot,
    # a hair less leaves D a hair above HS
    one, sizes = made_up(), (4.0, 0.5, 2.0)
    assert level_shift.settled_swing(one | {"pair_i_per_um": {"0.5": constant(2.125e-4 * (1 + 1e-6))}}, sizes,
                                     20e3, hs, 5.0) == 5.0
    swing = level_shift.settled_swing(one | {"pair_i_per_um": {"0.5": constant(2.125e-4 * (1 - 1e-6))}}, sizes,
                                      20e3, hs, 5.0)
    assert 5.0 - 1e-3 < swing < 5.0
    # no follower at all against a strong pair
    dead = made_up(constant(1e-3), follower=[0.0] * FOLLOWER_ROWS)
    assert level_shift.settled_swing(dead, sizes, 20e3, hs, 5.0) == 5.0


# pair 4 um, L 0.5 um, R_L 22 um, a 4 um follower and C_REF 5 um square
HAND_SHIFTER = level_shift.LevelShift(4.0, 0.5, 22.0, 4.0, 5.0, {"nominal": [3.08, 4.8], "low": [2.8, 4.3]},
                                      (0.0, 1.0), 0.0, 0.0, False)


def test_level_shift_predict_by_hand():
    # R_L = 23 kohm; C_D = 5.06 + 1.1 + 4 um x 0.6 fF/um + 12.32 + 10.0 = 30.88 fF, so tau = 0.71024 ns; C_g = 5.06 fF
    # nominal: pair constant 50 uA/um x 4 um x 23 kohm = 4.6 V; follower 4 um x 1e-4 A/V/um x (1 - y), 9.2 x (1 - y)
    #   5 - y + 9.2 (1 - y) = 4.6, so y = 9.6 / 10.2 = 0.94118 V and the swing 4.05882 V at both HS
    #   C_REF = 52 fF, droop 4 um x 1.3 fC/um / 52 fF = 0.1 V: y = (9.6 - 0.92) / 10.2 = 0.85098 V, swing 4.14902 V
    # low: 45 uA/um gives 4.14 V; 4.5 - y + 9.2 (1 - y) = 4.14, y = 9.56 / 10.2 = 0.93725 V, swing 3.56275 V
    #   droop 4 um x 1.04 fC/um / 52 fF = 0.08 V: y = (9.56 - 0.736) / 10.2 = 0.86510 V, swing 3.63490 V
    # ramp 1 ns: 5 V/ns x 23 kohm x 5.06 fF x (1 - exp(-1 / 0.71024)) = 0.5819 V x 0.75536 = 0.43955 V
    one = made_up(constant(5e-5), falling(1e-4, 1.0), v_accept=2.2,
                  low=made_up_low(constant(4.5e-5), falling(1e-4, 1.0, LOW_FOLLOWER_ROWS)))
    found = level_shift.predict(HAND, HAND_SHIFTER, MOS, one)
    assert set(found) == {"swing_hs0", "swing_hs5", "swing_drooped_hs0", "swing_drooped_hs5", "ref_droop", "i_bias",
                          "low_swing_hs0", "low_swing_hs4.5", "low_swing_drooped_hs0", "low_swing_drooped_hs4.5",
                          "low_ref_droop", "low_i_bias", "common_mode_drop"}
    for hs in ("0", "5"):
        assert found[f"swing_hs{hs}"] == pytest.approx(4.05882, rel=1e-5)
        assert found[f"swing_drooped_hs{hs}"] == pytest.approx(4.14902, rel=1e-5)
    for hs in ("0", "4.5"):
        assert found[f"low_swing_hs{hs}"] == pytest.approx(3.56275, rel=1e-5)
        assert found[f"low_swing_drooped_hs{hs}"] == pytest.approx(3.63490, rel=1e-5)
    assert (found["ref_droop"], found["low_ref_droop"]) == pytest.approx((0.1, 0.08), rel=1e-9)
    assert (found["i_bias"], found["low_i_bias"]) == (4e-6, 3e-6)
    assert found["common_mode_drop"] == pytest.approx(0.43955, rel=1e-4)


# largest load, swing points and misses

def test_largest_load_takes_the_binding_corner_in_both_orders():
    # with a 4 um follower, C_D = 30.88 fF at 22 um and 30.94 fF at 24 um (0.03 fF/um of load body)
    # a: 1000 + 1000 L ohm, so 0.71024 ns at 22 um and 25 kohm x 30.94 fF = 0.7735 ns at 24 um
    # b: 1000 + 1100 L ohm, so 25.2 kohm x 30.88 fF = 0.77818 ns at 22 um and 27.4 kohm x 30.94 fF = 0.84776 ns at 24 um
    # b binds at 22 um with a top of 0.77818 ns; a hair less gives 20 um
    corners = {"a": made_up(), "b": made_up(rsh_per_um=1100.0)}
    mos = {"a": MOS, "b": MOS}
    high = 25.2e3 * 30.88e-15
    for order in both_orders(corners):
        assert level_shift.largest_load(HAND, mos, order, 4.0, high * (1 + 1e-9)) == 22.0
        assert level_shift.largest_load(HAND, mos, order, 4.0, high * (1 - 1e-9)) == 20.0
    # a wider follower adds to C_D: 10 um puts 3.6 fF more on it, and b then gives 23 kohm x 34.42 fF = 0.79166 ns
    # at 20 um and 20.8 kohm x 34.36 fF = 0.71469 ns at 18 um
    for order in both_orders(corners):
        assert level_shift.largest_load(HAND, mos, order, 10.0, high * (1 + 1e-9)) == 18.0
    # nothing fits under 1 ps
    assert level_shift.largest_load(HAND, mos, corners, 4.0, 1e-12) is None


def test_swing_points_cover_every_corner_supply_and_hs():
    corners = {"a": made_up(), "b": made_up(low=made_up_low(q_follower=2e-15))}
    sizes = (4.0, 0.5, 2.0)
    points = level_shift.swing_points(HAND, corners, sizes, 22.0, 5.0)
    assert [point[:3] for point in points] == [(name, supply, hs) for name in ("a", "b")
                                               for supply, top in (("nominal", 5.0), ("low", 4.5))
                                               for hs in (0.0, top)]
    for name, supply, hs, settled, drooped in points:
        seen = receiver_facts.at_supply(corners[name], supply)
        vboot = level_shift.supply_swing(HAND, supply)
        droop = 2.0 * seen["q_follower"] / 52e-15
        assert settled == pytest.approx(level_shift.settled_swing(seen, sizes, 23e3, hs, vboot), rel=1e-9)
        assert drooped == pytest.approx(level_shift.settled_swing(seen, sizes, 23e3, hs, vboot, droop), rel=1e-9)
        assert drooped > settled, (name, supply, hs)


BOUNDS = {"nominal": [3.08, 4.8], "low": [2.8, 4.3]}


@pytest.mark.parametrize("supply", ["nominal", "low"])
def test_swing_misses_either_side_of_the_bounds(supply):
    least, largest = BOUNDS[supply]
    under = ("a", supply, 0.0, least * (1 - 1e-9), least * (1 - 1e-9) + 0.1)
    over = ("b", supply, 5.0, largest - 0.1, largest * (1 + 1e-9))
    at_least = ("c", supply, 0.0, least, least + 0.1)
    at_largest = ("d", supply, 5.0, largest - 0.1, largest)
    # settled just short of dV_min, drooped just past the largest: both missed, in either order
    assert level_shift.swing_misses([under, over], BOUNDS) == [under, over]
    assert level_shift.swing_misses([over, under], BOUNDS) == [over, under]
    # on the bounds, and just inside, both pass
    inside = [at_least, at_largest, ("e", supply, 0.0, least * (1 + 1e-9), largest * (1 - 1e-9))]
    assert level_shift.swing_misses(inside, BOUNDS) == []
    assert level_shift.swing_misses([at_least, under, at_largest], BOUNDS) == [under]


def test_swing_misses_weigh_the_settled_swing_low_and_the_drooped_one_high():
    # a drooped swing past the largest misses although its settled one is inside; the lower bound reads
    # the settled swing only
    assert level_shift.swing_misses([("a", "nominal", 0.0, 4.0, 4.81)], BOUNDS) == [("a", "nominal", 0.0, 4.0, 4.81)]
    assert level_shift.swing_misses([("a", "nominal", 0.0, 3.07, 3.5)], BOUNDS) == [("a", "nominal", 0.0, 3.07, 3.5)]


def test_swing_misses_take_the_bounds_of_their_own_supply():
    # 4.5 V is inside the nominal bounds and past the low supply's 4.3 V; 3.0 V the other way about
    assert level_shift.swing_misses([("a", "nominal", 0.0, 4.0, 4.5)], BOUNDS) == []
    assert level_shift.swing_misses([("a", "low", 0.0, 4.0, 4.5)], BOUNDS) == [("a", "low", 0.0, 4.0, 4.5)]
    assert level_shift.swing_misses([("a", "low", 0.0, 3.0, 3.1)], BOUNDS) == []
    assert level_shift.swing_misses([("a", "nominal", 0.0, 3.0, 3.1)], BOUNDS) == [("a", "nominal", 0.0, 3.0, 3.1)]


# size() on made-up facts

def size_error(margin, corners):
    """The message of level_shift.size at a clamp margin on made-up facts, or "" when it sizes."""
    hand = dataclasses.replace(HAND, receiver=dataclasses.replace(RECEIVER, clamp_margin=margin))
    try:
        level_shift.size(hand, {name: MOS for name in corners}, corners, [0.5])
    except SizingError as error:
        return str(error)
    return ""


@pytest.mark.parametrize("margin, crossed", [(1.93, True), (1.91, False)])
def test_size_fails_when_the_bounds_cross_at_the_nominal_supply(margin, crossed):
    # dV_min 2.2 V x 1.4 = 3.08 V at the nominal supply; 1.0 V x 1.4 = 1.4 V at the low one, far under 4.5 - 1.93 V
    # a clamp margin of 1.93 V leaves 5 - 1.93 = 3.07 V, under 3.08 V; 1.91 V leaves 3.09 V, just over it
    message = size_error(margin, {"a": made_up(low=made_up_low(v_block=0.9, v_accept=1.0))})
    crossing = "at the nominal supply dV_min 3.08 V is not under the largest swing 3.07 V"
    assert (crossing in message) is crossed, message
    assert ("is not under the largest swing" in message) is crossed, message


@pytest.mark.parametrize("margin, crossed", [(1.7001, True), (1.6999, False)])
def test_size_fails_when_the_bounds_cross_at_the_low_supply(margin, crossed):
    # the low supply's 4.5 V less 1.7 V meets its dV_min of 2.0 V x 1.4 = 2.8 V; the nominal 5 - 1.7 = 3.3 V stays
    # over 3.08 V
    message = size_error(margin, {"a": made_up()})
    crossing = "at the low supply dV_min 2.8 V is not under the largest swing 2.8 V"
    assert (crossing in message) is crossed, message
    assert ("is not under the largest swing" in message) is crossed, message


@pytest.mark.parametrize("weak", ["a", "b"])
def test_size_fails_naming_the_corner_when_no_follower_keeps_the_upper_bound(weak):
    # a pair of 4 um x 0.1 mA/um pulls 0.4 mA at any Vds; R_L is 15 kohm or more at every follower width
    # (R_L C_D under the window's top), so with D at HS the load gives at most 0.33 mA
    # the strong corner's follower gives 1e-4 A/V/um x (1 V - y): at 40 um and R_L = 15 kohm
    # 5 - y + 60 (1 - y) = 6, y = 0.967 V and a swing of 4.03 V, inside 3.08 to 4.8 V;
    # the weak corner's gives 1e-7 A/um at HS, and even 40 um add 4 uA: D falls to HS, HB - D = 5 V past 4.8 V
    strong = made_up(constant(1e-4), falling(1e-4, 1.0),
                     low=made_up_low(constant(1e-4), falling(1e-4, 1.0, LOW_FOLLOWER_ROWS)))
    weak_one = made_up(constant(1e-4), falling(1e-7, 1.0),
                       low=made_up_low(constant(1e-4), falling(1e-7, 1.0, LOW_FOLLOWER_ROWS)))
    corners = {"a": weak_one, "b": strong} if weak == "a" else {"a": strong, "b": weak_one}
    for order in both_orders(corners):
        with pytest.raises(SizingError, match=rf"no follower up to 40 um and pair length keeps HB - D inside 3.08 "
                                              rf"to 4.8 V: 5 V settled, 5 V with REF drooped at {weak}, nominal "
                                              rf"supply, HS = 0 V"):
            level_shift.size(HAND, {"a": MOS, "b": MOS}, order, [0.5])


def test_size_without_pair_lengths_fails_clearly():
    with pytest.raises(SizingError):
        level_shift.size(LIDAR, FACTS, RECEIVED, [])


def test_size_at_a_pair_length_without_facts_fails():
    with pytest.raises(SizingError, match="no pair facts at L = 0.7 um"):
        level_shift.size(LIDAR, FACTS, RECEIVED, [0.7])


# filter, one equation each

def test_filter_parts_by_hand():
    # two squares of 2 fF/um2 x 25 um2 + 0.1 fF/um x 20 um = 52 fF in series, 26 fF; 1000 ohm + 58 um x 1000 ohm/um
    # = 59 kohm
    assert pulse_filter.filter_capacitance(5.0, made_up()) == pytest.approx(26e-15, rel=1e-12, abs=0)
    assert pulse_filter.filter_resistance(58.0, made_up()) == pytest.approx(59e3, rel=1e-12)
    # 5 V / 5 V/ns = 1 ns, times 1.5 = 1.5 ns; gap 2.2 - 1.2 = 1.0 V
    assert pulse_filter.glitch_duration(5.0, 5e9) == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert pulse_filter.filter_delay_min(1.5, 1e-9) == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert pulse_filter.threshold_gap(made_up()) == pytest.approx(1.0, rel=1e-12)


HAND_LATCH = latch.size(HAND)  # NOR2 1 / 4 um, set input 1 x 1.6 + 4 x 1.4 = 7.2 fF


def set_side_delay(length, one, configuration=HAND, latch_=HAND_LATCH, mos=MOS):
    """t_f of the set side as filter.size() weighs it: no pull-up and no wiring."""
    trial = pulse_filter.Filter(configuration.receiver.cf_side_um, length, 0.0, 6.0)
    tau = pulse_filter.side_time_constants(configuration, trial, latch_, mos, one, 0.0, 0.0)[0]
    return pulse_filter.filter_delay(tau)


@pytest.mark.parametrize("binding", ["a", "b"])
def test_filter_size_by_hand_in_both_orders(binding):
    # target 1.5 ns, so tau_f >= 1.5 ns / ln 2 = 2.16404 ns; C = 26 fF C_f (two 52 fF squares in series) + 7.2 fF
    # + half of 0.03 fF/um x L
    # 1000 ohm/um: 63.5 kohm x 34.1375 fF = 2.16773 ns at 62.5 um, 63.0 kohm x 34.13 fF = 2.15019 ns at 62 um
    # 800 ohm/um: 63.0 kohm x 34.3625 fF = 2.16484 ns at 77.5 um, 62.6 kohm x 34.355 fF = 2.15062 ns at 77 um
    # the lower sheet resistance binds at 77.5 um
    # hold capacitor: 21 fC / 0.3 V - 6 fF = 64 fF, which 5.6 um holds (62.72 + 2.24 = 64.96 fF) and 5.5 um not
    # (60.5 + 2.2 = 62.7 fF)
    long, short = made_up(rsh_per_um=800.0), made_up()
    corners = {"a": long, "b": short} if binding == "a" else {"a": short, "b": long}
    for order in both_orders(corners):
        sized = pulse_filter.size(HAND, HAND_LATCH, {"a": MOS, "b": MOS}, order)
        assert sized.res_l_um == 77.5
        assert sized.cf_side_um == 5.0
        assert sized.t_f_min == pytest.approx(1.5e-9, rel=1e-12, abs=0)
        assert sized.hold_side_um == 5.6
    assert set_side_delay(77.5, long) == pytest.approx(2.16484e-9 * math.log(2), rel=1e-5, abs=0)
    assert set_side_delay(77.5, long) >= 1.5e-9 > set_side_delay(77.0, long)
    assert set_side_delay(62.5, short) >= 1.5e-9 > set_side_delay(62.0, short)
    assert pulse_filter.size(HAND, HAND_LATCH, {"b": MOS}, {"b": short}).res_l_um == 62.5


def test_filter_size_with_the_blocking_threshold_not_shallower_fails():
    corners = {"a": made_up(), "b": made_up(v_block=2.2, v_accept=2.2)}
    with pytest.raises(SizingError, match="at b the blocking threshold is not shallower"):
        pulse_filter.size(HAND, HAND_LATCH, {"a": MOS, "b": MOS}, corners)


def test_filter_size_without_a_long_enough_resistor_fails():
    # 0.05 V/ns gives 150 ns, which needs tau_f of 216 ns against 401 kohm x 65.2 fF = 26.1 ns at 400 um
    slow = dataclasses.replace(HAND, receiver=dataclasses.replace(RECEIVER, slew=5e7))
    with pytest.raises(SizingError, match="no filter resistor up to 400 um gives t_f of 150 ns"):
        pulse_filter.size(slow, HAND_LATCH, {"a": MOS}, {"a": made_up()})


def test_filter_capacitor_voltage_by_hand():
    # two equal capacitors in series split the top rail: 5 V / 2 = 2.5 V, 4.5 V / 2 = 2.25 V
    assert pulse_filter.FILTER_CAP_COUNT == 2
    assert pulse_filter.filter_capacitor_voltage(5.0) == pytest.approx(2.5, rel=1e-12)
    assert pulse_filter.filter_capacitor_voltage(4.5) == pytest.approx(2.25, rel=1e-12)


@pytest.mark.parametrize("supply", ["vboot", "vboot_low"])
def test_filter_size_fails_when_vboot_puts_each_capacitor_past_its_share_of_the_rating(supply):
    # 0.8 x 5.0 V = 4 V on each capacitor, so 8 V across the two; the other supply stays where it is
    def at(vboot):
        return dataclasses.replace(HAND, **{supply: vboot})

    with pytest.raises(SizingError, match=r"^each filter capacitor sees 4 V at vboot 8 V, more than 0.8 of its 5 V "
                                          r"rating$"):
        pulse_filter.size(at(8.0 * (1 + 1e-9)), HAND_LATCH, {"a": MOS}, {"a": made_up()})
    for vboot in (8.0, 8.0 * (1 - 1e-9)):
        assert pulse_filter.size(at(vboot), HAND_LATCH, {"a": MOS}, {"a": made_up()}).cf_side_um == 5.0


# hold capacitor

def test_gate_step_charge_by_hand():
    # half of 6 um x 1.4 fF/um x 5 V = 21 fC; 4.5 V gives 18.9 fC
    assert pulse_filter.gate_step_charge(6.0, MOS, 5.0) == pytest.approx(21e-15, rel=1e-12, abs=0)
    assert pulse_filter.gate_step_charge(6.0, MOS, 4.5) == pytest.approx(18.9e-15, rel=1e-12, abs=0)


def test_inner_node_capacitance_by_hand():
    # a drain and a source of 6 um pfets at 0.5 fF/um: 6 fF
    assert pulse_filter.inner_node_capacitance(6.0, MOS) == pytest.approx(6e-15, rel=1e-12, abs=0)


def test_hold_capacitance_by_hand():
    # 21 fC / 0.3 V = 70 fF less the node's own 6 fF: 64 fF; 0.6 V asks 35 - 6 = 29 fF
    assert pulse_filter.FORWARD_LIMIT_V == 0.3
    assert pulse_filter.hold_capacitance(21e-15, 6e-15, 0.3) == pytest.approx(64e-15, rel=1e-12, abs=0)
    assert pulse_filter.hold_capacitance(21e-15, 6e-15, 0.6) == pytest.approx(29e-15, rel=1e-12, abs=0)


def hold_facts(need):
    """Made-up device facts whose 6 um pfets at 5 V ask a hold capacitance of need: 50 um x cg_p - 6 fF."""
    return MOS | {"cg_p": (need + 6e-15) / 50.0}


# heavy: 30 fC / 0.3 V - 6 fF = 94 fF (cg_p 2 fF/um) on 2 fF/um2, so 6.8 um (92.48 + 2.72 = 95.2 fF), not 6.7 um
# (89.78 + 2.68 = 92.46 fF); light: 64 fF on 1.6 fF/um2, so 6.3 um (63.504 + 2.52 = 66.024 fF), not 6.2 um
# (61.504 + 2.48 = 63.984 fF); the heavy pfets over the thinner MIM would ask 7.6 um (92.416 + 3.04 = 95.456 fF)
HEAVY = (hold_facts(94e-15), made_up())
LIGHT = (MOS, made_up(c_mim_area=1.6e-15))


def hold_side(corners, configuration=HAND):
    return pulse_filter.hold_capacitor_side(configuration, {name: pair[0] for name, pair in corners.items()},
                                            {name: pair[1] for name, pair in corners.items()})


@pytest.mark.parametrize("binding", ["a", "b"])
def test_hold_capacitor_side_takes_the_binding_corner_in_both_orders(binding):
    corners = {"a": HEAVY, "b": LIGHT} if binding == "a" else {"a": LIGHT, "b": HEAVY}
    for order in both_orders(corners):
        assert hold_side(order) == 6.8
    assert hold_side({"b": LIGHT}) == 6.3
    assert hold_side({"b": (HEAVY[0], LIGHT[1])}) == 7.6


def test_hold_capacitor_side_one_step_under_misses_the_limit():
    facts, received = HEAVY
    side = hold_side({"a": HEAVY})
    need = pulse_filter.hold_capacitance(pulse_filter.gate_step_charge(6.0, facts, 5.0),
                                         pulse_filter.inner_node_capacitance(6.0, facts), pulse_filter.FORWARD_LIMIT_V)
    assert need == pytest.approx(94e-15, rel=1e-12, abs=0)
    shorter = side - pulse_filter.MIM_STEP_UM
    assert level_shift.mim_capacitance(side, received) >= need > level_shift.mim_capacitance(shorter, received)


@pytest.mark.parametrize("scale, side", [(1 - 1e-9, 6.8), (1 + 1e-9, 6.9)])
def test_hold_capacitor_side_either_side_of_a_square(scale, side):
    # 6.8 um gives 95.2 fF: a hair less is held there, a hair more asks the next square
    assert hold_side({"a": (hold_facts(95.2e-15 * scale), made_up())}) == side


def test_hold_capacitor_side_takes_the_supply_that_asks_more():
    # the gate steps by HB - HS, so 5 V binds over 4.5 V, and a made-up low supply of 5.5 V over the nominal one:
    # 0.5 x 6 um x 1.4 fF/um x 5.5 V = 23.1 fC, 77 - 6 = 71 fF, so 5.9 um (69.62 + 2.36 = 71.98 fF), not 5.8 um
    # (67.28 + 2.32 = 69.6 fF)
    assert hold_side({"a": (MOS, made_up())}) == 5.6
    assert hold_side({"a": (MOS, made_up())}, dataclasses.replace(HAND, vboot_low=5.5)) == 5.9


def test_hold_capacitor_side_past_the_largest_square_fails():
    # 30 um square: 2 fF/um2 x 900 um2 + 0.1 fF/um x 120 um = 1812 fF
    with pytest.raises(SizingError, match=r"^no MIM up to 30 um square holds the accepting NOR's inner node within "
                                          r"0.3 V of HB$"):
        hold_side({"a": LIGHT, "b": (hold_facts(1812e-15 * (1 + 1e-9)), made_up())})


def test_hold_capacitor_side_takes_the_largest_square():
    # a hair under 1812 fF: only 30 um holds it, 29.9 um gives 1788.02 + 11.96 = 1799.98 fF
    assert hold_side({"a": (hold_facts(1812e-15 * (1 - 1e-9)), made_up())}) == 30.0


def test_hold_capacitor_side_without_a_gate_figure_fails():
    bare = dict(MOS)
    del bare["cg_p"]
    with pytest.raises(KeyError, match="cg_p"):
        hold_side({"a": LIGHT, "b": (bare, made_up())})


# sized design from the committed facts

def sized(configuration=LIDAR):
    return level_shift.size(configuration, FACTS, RECEIVED, LENGTHS)


SHIFTER = sized()
LATCH = latch.size(LIDAR)


def test_committed_facts_give_the_built_design():
    shifter, filter_ = SHIFTER, pulse_filter.size(LIDAR, LATCH, FACTS, RECEIVED)
    assert (shifter.pair_w_um, shifter.pair_l_um, shifter.res_l_um) == (4.0, 0.6, 18.0)
    assert (shifter.follower_w_um, shifter.ref_cap_side_um) == (8.0, 10.0)
    assert (filter_.cf_side_um, filter_.res_l_um, filter_.hold_side_um) == (7.1, 50.0, 6.1)

    # the deepest accepting threshold is ss_m40's at both supplies: 2.235018 V x 1.4 = 3.12903 V nominal and
    # 2.070098 V x 1.4 = 2.89814 V low; the largest swings are 5 - 0.3 = 4.7 V and 4.5 - 0.3 = 4.2 V
    for supply in level_shift.SUPPLIES:
        assert max(RECEIVED, key=lambda name: receiver_facts.at_supply(RECEIVED[name], supply)["v_accept"]) == "ss_m40"
    assert shifter.swing_bounds["nominal"] == pytest.approx([1.4 * RECEIVED["ss_m40"]["v_accept"], 4.7], rel=1e-12)
    assert shifter.swing_bounds["low"] == pytest.approx([1.4 * RECEIVED["ss_m40"]["low"]["v_accept"], 4.2], rel=1e-12)
    assert shifter.swing_bounds["nominal"][0] == pytest.approx(3.12903, rel=1e-5)
    assert shifter.swing_bounds["low"][0] == pytest.approx(2.89814, rel=1e-5)


def test_committed_load_is_the_largest_inside_the_window():
    # the top is 1 ns / ln(3.12903 / (3.12903 - 2.235018)) = 1 ns / ln 3.5 = 0.79824 ns; the 8 um follower's source
    # adds 8 um x 0.638 fF/um = 5.1 fF to C_D at ss_125, which binds: 22.012 kohm x 34.246 fF = 0.7538 ns at
    # 18 um, and 24.338 kohm x 34.331 fF = 0.8356 ns at 20 um, where ff_m40's 0.8021 ns passes the top too
    high = SHIFTER.window[1]
    assert high == pytest.approx(0.79824e-9, rel=1e-4, abs=0)

    def tau(name, res_l):
        return (level_shift.load_resistance(res_l, RECEIVED[name])
                * level_shift.drain_capacitance(LIDAR, res_l, SHIFTER.follower_w_um, FACTS[name], RECEIVED[name]))

    assert all(tau(name, 18.0) <= high for name in RECEIVED)
    assert max(RECEIVED, key=lambda name: tau(name, 18.0)) == "ss_125"
    assert [name for name in RECEIVED if tau(name, 20.0) > high] == ["ss_125", "ff_m40"]
    assert tau("ss_125", 18.0) == pytest.approx(0.7538e-9, rel=1e-4, abs=0)
    assert tau("ss_125", 20.0) == pytest.approx(0.8356e-9, rel=1e-4, abs=0)
    assert level_shift.largest_load(LIDAR, FACTS, RECEIVED, SHIFTER.follower_w_um, high) == 18.0


def test_committed_reference_capacitor_is_the_least_that_keeps_the_droop():
    # ss_m40 binds at the nominal supply: 8 um x 1.89575 fC/um = 15.166 fC, out of 88.597 fF at 7 um square
    # (1.779892 fF/um2 x 49 um2 + 0.049355 fF/um x 28 um) 0.17118 V, past 0.15 V, and out of 179.963 fF at 10 um
    # 0.08427 V
    limit = LIDAR.receiver.ref_droop
    sides = level_shift.REF_CAP_SIDES_UM
    side = SHIFTER.ref_cap_side_um
    narrower = sides[sides.index(side) - 1]
    assert (narrower, side) == (7.0, 10.0)

    def droops(square):
        return {(name, supply): level_shift.reference_droop(
                    SHIFTER.follower_w_um, receiver_facts.at_supply(one, supply)["q_follower"],
                    level_shift.mim_capacitance(square, one))
                for name, one in RECEIVED.items() for supply in level_shift.SUPPLIES}

    assert max(droops(side).values()) <= limit
    over = droops(narrower)
    assert max(over, key=over.get) == ("ss_m40", "nominal")
    assert over[("ss_m40", "nominal")] == pytest.approx(0.17118, rel=1e-4)
    assert droops(side)[("ss_m40", "nominal")] == pytest.approx(0.08427, rel=1e-4)
    assert level_shift.reference_capacitor_side(SHIFTER.follower_w_um, RECEIVED, limit) == side


def misses_at(follower_w, length):
    """(lower, upper): the points that miss dV_min and the largest swing, with the load and C_REF size() takes for
    that follower."""
    res_l = level_shift.largest_load(LIDAR, FACTS, RECEIVED, follower_w, SHIFTER.window[1])
    side = level_shift.reference_capacitor_side(follower_w, RECEIVED, LIDAR.receiver.ref_droop)
    points = level_shift.swing_points(LIDAR, RECEIVED, (SHIFTER.pair_w_um, length, follower_w), res_l, side)
    bounds = SHIFTER.swing_bounds
    missed = level_shift.swing_misses(points, bounds)
    lower = [point for point in missed if point[3] < bounds[point[1]][0]]
    upper = [point for point in missed if point[4] > bounds[point[1]][1]]
    assert len(lower) + len(upper) >= len(missed)
    return lower, upper


def test_committed_follower_is_the_least_that_keeps_the_upper_bound():
    # 8 um is the fourth of the widths tried; with 2, 4 or 6 um every pair length that keeps dV_min (0.5 and
    # 0.6 um) lets the drooped swing past the largest, and every longer one misses dV_min
    widths = level_shift.FOLLOWER_WIDTHS_UM
    assert widths.index(SHIFTER.follower_w_um) == 3
    for narrower in widths[:3]:
        for length in LENGTHS:
            lower, upper = misses_at(narrower, length)
            assert lower or upper, (narrower, length)
        assert [length for length in LENGTHS if not misses_at(narrower, length)[0]] == [0.5, 0.6], narrower
    # at 0.6 um the 6 um follower (R_L 18 um, C_REF 7 um) lets ff_125 reach 4.726 V drooped at HS = 5 V, past 4.7 V
    _, upper = misses_at(widths[2], 0.6)
    assert [(name, supply, hs) for name, supply, hs, *_ in upper] == [("ff_125", "nominal", 5.0)]
    assert upper[0][4] == pytest.approx(4.726, abs=1e-3)


def test_committed_pair_length_is_the_longest_that_keeps_dv_min():
    # with the 8 um follower, 0.6 um keeps every swing inside; 0.8 um misses dV_min at HS = 0 (ss_m40 2.790 V and
    # ss_125_low 2.324 V at the low supply, under 2.898 V, and ss_125_low 3.100 V at the nominal one, under
    # 3.129 V) and nothing else, and 0.5 um lets the drooped swing past the largest (tt_125 and ff_125 at HS = 5 V,
    # 4.71 and 4.77 V nominal, 4.22 V low at ff_125)
    assert misses_at(SHIFTER.follower_w_um, SHIFTER.pair_l_um) == ([], [])
    longer = LENGTHS[LENGTHS.index(SHIFTER.pair_l_um) + 1]
    lower, upper = misses_at(SHIFTER.follower_w_um, longer)
    assert upper == []
    assert [(name, supply, hs) for name, supply, hs, *_ in lower] == [
        ("ss_m40", "low", 0.0), ("ss_125_low", "nominal", 0.0), ("ss_125_low", "low", 0.0)]
    assert [point[3] for point in lower] == pytest.approx([2.790, 3.100, 2.324], abs=1e-3)
    shorter_lower, shorter_upper = misses_at(SHIFTER.follower_w_um, LENGTHS[0])
    assert shorter_lower == []
    assert [(name, supply, hs) for name, supply, hs, *_ in shorter_upper] == [
        ("tt_125", "nominal", 5.0), ("ff_125", "nominal", 5.0), ("ff_125", "low", 4.5)]


def test_committed_predictions_keep_every_swing_inside_its_bounds():
    for name in RECEIVED:
        found = level_shift.predict(LIDAR, SHIFTER, FACTS[name], RECEIVED[name])
        for supply, prefix, vboot in (("nominal", "", LIDAR.vboot), ("low", "low_", LIDAR.vboot_low)):
            least, largest = SHIFTER.swing_bounds[supply]
            for hs in (0.0, vboot):
                settled, drooped = found[f"{prefix}swing_hs{hs:g}"], found[f"{prefix}swing_drooped_hs{hs:g}"]
                assert least <= settled <= drooped <= largest, (name, supply, hs, settled, drooped)
            assert 0.0 < found[f"{prefix}ref_droop"] <= LIDAR.receiver.ref_droop, (name, supply)


def test_committed_filter_meets_its_target_and_one_step_shorter_misses():
    # ss_m40 binds, with the least C_f: at 50 um R_f 40.658 kohm into 45.563 fF C_f (two squares of 1.779892 fF/um2 x
    # 50.41 um2 + 0.049355 fF/um x 28.4 um = 91.126 fF in series), 7.168 fF of NOR2 input and half of 1.447 fF of
    # body, 53.454 fF, so tau_f 2.17333 ns and t_f 1.50643 ns; at 49.5 um 40.259 kohm x 53.447 fF = 2.15173 ns and
    # t_f 1.49147 ns, under 1.5 ns
    filter_ = pulse_filter.size(LIDAR, LATCH, FACTS, RECEIVED)

    def delay(length, name):
        return set_side_delay(length, RECEIVED[name], LIDAR, LATCH, FACTS[name])

    assert filter_.t_f_min == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert all(delay(filter_.res_l_um, name) >= filter_.t_f_min for name in RECEIVED)
    assert min(RECEIVED, key=lambda name: delay(filter_.res_l_um, name)) == "ss_m40"
    assert delay(50.0, "ss_m40") == pytest.approx(1.50643e-9, rel=1e-5, abs=0)
    shorter = filter_.res_l_um - pulse_filter.LENGTH_STEP_UM
    assert [name for name in RECEIVED if delay(shorter, name) < filter_.t_f_min] == ["ss_m40"]
    assert delay(shorter, "ss_m40") == pytest.approx(1.49147e-9, rel=1e-5, abs=0)


def test_committed_hold_capacitor_is_the_least_that_holds_the_inner_node():
    # ff_125 at 5 V binds: half of 6 um x 1.474182 fF/um x 5 V = 22.113 fC, over 0.3 V 73.709 fF, less the node's
    # 12 um x 0.534798 fF/um = 6.418 fF, so 67.292 fF; 6.1 um gives 1.779892 fF/um2 x 37.21 um2 + 0.049355 fF/um x
    # 24.4 um = 67.434 fF there, and 6.0 um 65.261 fF, which no other corner passes
    width = LIDAR.receiver.accept_wp_um
    assert width == 6.0

    def need(name, vboot):
        return pulse_filter.hold_capacitance(pulse_filter.gate_step_charge(width, FACTS[name], vboot),
                                             pulse_filter.inner_node_capacitance(width, FACTS[name]),
                                             pulse_filter.FORWARD_LIMIT_V)

    def short_at(side):
        return [(name, vboot) for name in RECEIVED for vboot in (LIDAR.vboot, LIDAR.vboot_low)
                if level_shift.mim_capacitance(side, RECEIVED[name]) < need(name, vboot)]

    side = pulse_filter.size(LIDAR, LATCH, FACTS, RECEIVED).hold_side_um
    assert side == 6.1
    assert short_at(side) == []
    assert short_at(side - pulse_filter.MIM_STEP_UM) == [("ff_125", 5.0)]
    assert need("ff_125", 5.0) == pytest.approx(67.292e-15, rel=1e-4, abs=0)
    assert level_shift.mim_capacitance(6.1, RECEIVED["ff_125"]) == pytest.approx(67.434e-15, rel=1e-4, abs=0)
    assert level_shift.mim_capacitance(6.0, RECEIVED["ff_125"]) == pytest.approx(65.261e-15, rel=1e-4, abs=0)


@pytest.mark.xfail(strict=True, reason="the R_L C window is empty (design review P1): R_L C_g is 0.076 to 0.117 ns "
                                       "against the least 0.415 ns, so a 5 V/ns ramp drags both D nodes by 0.38 to "
                                       "0.59 V, short of every blocking depth")
def test_committed_design_keeps_the_ground_time_constant_inside_the_window():
    shifter = SHIFTER
    low = shifter.window[0]
    for name in RECEIVED:
        r_load = level_shift.load_resistance(shifter.res_l_um, RECEIVED[name])
        c_ground = level_shift.ground_capacitance(LIDAR, shifter.res_l_um, FACTS[name],
                                                  RECEIVED[name])
        assert r_load * c_ground >= low, name


def test_level_shift_size_without_a_load_inside_the_window_fails():
    with pytest.raises(SizingError, match="no load of 2 um or more keeps R_L C_D under .* ns with a 2 um follower"):
        sized(with_receiver(hs_share=1e-12))


def test_level_shift_size_without_a_large_enough_reference_capacitor_fails():
    # 2 um x 1.92 fC/um (ff_m40) = 3.85 fC would need 3.85 pF to droop 1 mV
    with pytest.raises(SizingError, match="no C_REF up to 20 um square keeps REF's droop under 0.001 V with a 2 um"):
        sized(with_receiver(ref_droop=1e-3))


@pytest.mark.parametrize("margin, largest", [(1.6018628 * 1.0001, "2.9"), (1.87, "2.63")])
def test_committed_size_fails_when_the_clamp_margin_crosses_the_bounds(margin, largest):
    # the low supply crosses first: 4.5 - 1.6018628 V = 2.8981372 V, its dV_min; at 1.87 V the nominal supply's
    # 5 - 1.87 = 3.13 V would still (just) hold its 3.129 V, but the low one's 2.63 V is far under 2.898 V
    with pytest.raises(SizingError, match=f"at the low supply dV_min 2.9 V is not under the largest swing {largest} V"):
        sized(with_receiver(clamp_margin=margin))


@pytest.mark.parametrize("margin", [1.0, 1.6018628 * 0.9999])
def test_committed_size_fails_when_no_follower_keeps_the_upper_bound(margin):
    # D - HS must stay over the margin; a follower on REF (1.35 to 2.11 V over HS) holds D a threshold or more
    # under REF, so no width keeps 1 V: at the 40 um follower (R_L 10 um, C_REF 20 um) tt_27 still swings
    # 4.06 V settled and 4.10 V drooped at HS = 0, past 5 - 1 = 4 V
    with pytest.raises(SizingError) as error:
        sized(with_receiver(clamp_margin=margin))
    message = str(error.value)
    assert message.startswith("no follower up to 40 um and pair length keeps HB - D inside 3.13 to ")
    assert "is not under the largest swing" not in message
    assert re.search(r"at \w+, (nominal|low) supply, HS = [\d.]+ V$", message), message
    if margin == 1.0:
        assert message.endswith("inside 3.13 to 4 V: 4.06 V settled, 4.1 V with REF drooped at tt_27, nominal supply, "
                                "HS = 0 V")


def passes(width):
    try:
        sized(with_receiver(pair_w_um=width))
    except SizingError as error:
        assert "no follower up to 40 um and pair length keeps HB - D inside" in str(error)
        return False
    return True


def test_narrowed_pair_fails_below_the_width_that_swings_dv_min():
    low, high = 2.5, 3.0
    assert passes(high) and not passes(low)
    while high - low > 0.01:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle

    # hand: at the boundary the weakest corner's load line meets dV_min exactly at HS = 0, with L = 0.5 um,
    # R_L = 18 um and the 8 um follower, as size() picks there:
    # dV_min / R_L + W_f I_f(D) = W I_p(D) at D = vboot - dV_min, so W = (dV_min / R_L + W_f I_f(D)) / I_p(D),
    # largest over the corners and supplies; ss_125_low at the low supply binds with D = 4.5 - 2.898137 =
    # 1.601863 V, R_L = 16.502 kohm, I_p = 60.731 uA/um (measured on the 4 um pair) and the follower off
    # (7 pA/um), so W = 2.898137 V / 16.502 kohm / 60.731 uA/um = 175.62 uA / 60.731 uA/um = 2.8917 um
    shifter = SHIFTER
    need = {}
    for name, one in RECEIVED.items():
        for supply in level_shift.SUPPLIES:
            seen = receiver_facts.at_supply(one, supply)
            least = shifter.swing_bounds[supply][0]
            drain = level_shift.supply_swing(LIDAR, supply) - least
            r_load = level_shift.load_resistance(shifter.res_l_um, one)
            current = np.interp(drain, np.arange(STEPS) * 0.1, seen["pair_i_per_um"]["0.5"])
            follower = np.interp(drain, np.arange(len(seen["follower_i_per_um"])) * 0.05, seen["follower_i_per_um"])
            need[(name, supply)] = (least / r_load + shifter.follower_w_um * follower) / current
    weakest = max(need, key=need.get)
    print(f"pair width boundary: {low:.3f} to {high:.3f} um (bisection), {need[weakest]:.3f} um by hand at {weakest}")

    assert weakest == ("ss_125_low", "low")
    assert need[weakest] == pytest.approx(2.8917, abs=0.001)
    assert high - low <= 0.01
    assert low - 0.01 <= need[weakest] <= high + 0.01
    boundary = sized(with_receiver(pair_w_um=high))
    assert (boundary.res_l_um, boundary.follower_w_um, boundary.pair_l_um) == (shifter.res_l_um, 8.0, 0.5)


def test_committed_design_reports_that_a_ramp_does_not_block():
    assert SHIFTER.common_mode_blocks is False


def test_follower_length_of_the_netlist_is_the_one_its_facts_were_measured_at():
    assert level_shift.FOLLOWER_L_UM == receiver_facts.FOLLOWER_L_UM


# the layout's budget of capacitance to GND on the D nodes

def test_the_ramp_drop_against_a_hand_calculation():
    # 5 V/ns into 20 kOhm with 3 fF to GND of 30 fF: 0.3 V times 1 - exp(-1 / 0.6)
    drop = level_shift.ramp_drop(5e9, 5.0, 20e3, 3e-15, 30e-15)
    assert drop == pytest.approx(0.3 * (1 - math.exp(-1 / 0.6)), rel=1e-9)
    # an instant step shares the charge: 5 V C_g / C_D
    assert level_shift.ramp_drop(5e15, 5.0, 20e3, 3e-15, 30e-15) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("depth", [0.8, 1.2, 2.2])
def test_the_drop_onset_is_the_least_added_capacitance(depth):
    added = level_shift.drop_onset(5e9, 5.0, 20e3, 3e-15, 30e-15, depth)
    assert level_shift.ramp_drop(5e9, 5.0, 20e3, 3e-15 + added, 30e-15 + added) >= depth
    below = added - 0.01e-15
    assert level_shift.ramp_drop(5e9, 5.0, 20e3, 3e-15 + below, 30e-15 + below) < depth


def test_a_drop_already_past_its_depth_needs_nothing_added():
    assert level_shift.drop_onset(5e9, 5.0, 20e3, 3e-15, 30e-15, 0.1) == 0.0


def test_a_depth_that_no_capacitance_reaches_fails():
    with pytest.raises(SizingError, match="does not drop D"):
        level_shift.drop_onset(5e9, 5.0, 20e3, 3e-15, 30e-15, 5.1)


def test_the_ground_budget_is_the_least_over_corners_and_supplies():
    shifter = level_shift.size(LIDAR, FACTS, RECEIVED, LENGTHS)
    budget = level_shift.ground_budget(LIDAR, shifter, FACTS, RECEIVED)
    assert len(budget["points"]) == 2 * len(LIDAR.corners)
    for key in ("both_nodes", "one_node"):
        assert budget[key] == min(one[key] for one in budget["points"].values())
    # the accepting depth lies past the blocking one, so one node alone takes more
    assert all(one["one_node"] > one["both_nodes"] > 0 for one in budget["points"].values())


@pytest.mark.parametrize("order", [1, -1])
def test_the_ground_budget_takes_the_weakest_corner_in_either_order(order):
    names = list(FACTS)[::order]
    facts = {name: FACTS[name] for name in names}
    shifter = level_shift.size(LIDAR, FACTS, RECEIVED, LENGTHS)
    weak = dict(RECEIVED)
    weak[names[-1]] = RECEIVED[names[-1]] | {"v_block": 0.5 * RECEIVED[names[-1]]["v_block"]}
    budget = level_shift.ground_budget(LIDAR, shifter, facts, weak)
    assert budget["both_nodes"] == budget["points"][f"{names[-1]}, nominal"]["both_nodes"]


def test_the_budget_onset_against_the_stress_study():
    # the study's simulated onset at tt_27 (25 fF) lies 1.5 times above the sizing's, because the blocking inverter
    # needs a deeper drop in 1 ns than its DC depth; a doubled or halved onset falls outside
    case = json.loads((CASES / "slew_study" / "onset_tt_27.json").read_text())
    modelled = level_shift.drop_onset(LIDAR.receiver.slew, LIDAR.vboot, case["r_l"], case["c_g"], case["c_d"],
                                      case["v_b"])
    assert modelled <= case["added_c"] < 2 * modelled
