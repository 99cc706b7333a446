"""Tests of the input stage and pulse generator sizing against hand calculations and the committed facts."""

import dataclasses
import functools
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

from predriver import __main__ as command
from predriver import config, paths, spice
from predriver.facts import buffer as buffer_facts, detector as detector_facts, logic as logic_facts
from predriver.facts import receiver as receiver_facts
from predriver.sizing import buffer, latch, level_shift, pulse, receiver
from predriver.sizing import filter as pulse_filter
from predriver.sizing.buffer import SizingError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import hand_sizes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
NAMES = [corner.name for corner in LIDAR.corners]

# committed facts, sized as python -m predriver size does it
FACTS = {name: buffer_facts.read(CASES / "devices" / f"{name}.json") for name in NAMES}
RECEIVED = {name: receiver_facts.read(CASES / "receiver_facts" / f"{name}.json", LIDAR.vboot, LIDAR.vboot_low)
            for name in NAMES}
LOGIC = {name: logic_facts.read(CASES / "logic_facts" / f"{name}.json") for name in NAMES}
CHAIN = buffer.stages(LIDAR, FACTS)
SHIFTER = level_shift.size(LIDAR, FACTS, RECEIVED, receiver_facts.PAIR_LENGTHS_UM)
LATCH = latch.size(LIDAR)
FILTER = pulse_filter.size(LIDAR, LATCH, FACTS, RECEIVED)
PARTS = (SHIFTER, FILTER, LATCH, CHAIN)
PREDICTED = {name: level_shift.predict(LIDAR, SHIFTER, FACTS[name], RECEIVED[name]) for name in NAMES}
POINTS = [pulse.point_name(name, supply) for name in NAMES for supply in level_shift.SUPPLIES]
LINES = {pulse.point_name(name, supply): logic_facts.at_supply(LOGIC[name], supply)
         for name in NAMES for supply in level_shift.SUPPLIES}

# made-up stage delays: 0.5 ns a pair at the fast corner, 0.6 ns at the slow one
FAST = {"stage_rise": 0.3e-9, "stage_fall": 0.2e-9}
SLOW = {"stage_rise": 0.4e-9, "stage_fall": 0.2e-9}


@functools.cache
def low_facts():
    """The buffer's facts at the low supply's swing, which the receiver's figures read there."""
    return {name: buffer_facts.read(CASES / "devices_low" / f"{name}.json") for name in NAMES}


def sized(configuration=LIDAR, names=NAMES):
    """pulse.size on the committed facts of the named corners, in that order."""
    corners = {corner.name: corner for corner in configuration.corners}
    picked = dataclasses.replace(configuration, corners=tuple(corners[name] for name in names))
    return pulse.size(picked, PARTS, {"nominal": FACTS, "low": low_facts()}, RECEIVED, PREDICTED, LOGIC)


def both_orders(corners):
    return [corners, dict(reversed(corners.items()))]


# one equation each

def test_line_delay_by_hand():
    # 0.2 ns a fall and 0.3 ns a rise; the first stage falls when the line's input rises
    # 4 stages: 2 falls and 2 rises either way, 1.0 ns
    # 5 stages: 3 falls and 2 rises, 1.2 ns, for a rising input; 2 falls and 3 rises, 1.3 ns, for a falling one
    # 1 stage: 0.2 ns rising, 0.3 ns falling
    assert pulse.line_delay(4, FAST) == pytest.approx(1.0e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(4, FAST, input_rises=False) == pytest.approx(1.0e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(5, FAST) == pytest.approx(1.2e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(5, FAST, input_rises=False) == pytest.approx(1.3e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(1, FAST) == pytest.approx(0.2e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(1, FAST, input_rises=False) == pytest.approx(0.3e-9, rel=1e-12, abs=0)
    assert pulse.line_delay(0, FAST) == 0


def test_receiver_time_by_hand():
    # 0.3 + 2 + 0.1 = 2.4 ns
    assert pulse.receiver_time(0.3e-9, 2e-9, 0.1e-9) == pytest.approx(2.4e-9, rel=1e-12, abs=0)


def test_recovery_time_by_hand():
    # 20 kohm x 50 fF = 1 ns, times ln(4 V / 1 V) = 1.3863 ns
    assert pulse.recovery_time(20e3, 50e-15, 4.0, 1.0) == pytest.approx(1e-9 * math.log(4), rel=1e-12, abs=0)
    # 1 ns x ln 1.0001 = 0.1 ps, just above the blocking depth
    assert pulse.recovery_time(20e3, 50e-15, 1.0001, 1.0) == pytest.approx(1e-9 * math.log(1.0001), rel=1e-9, abs=0)


@pytest.mark.parametrize("swing", [1.0, 0.5])
def test_recovery_time_of_a_swing_not_past_the_blocking_depth_is_zero(swing):
    assert pulse.recovery_time(20e3, 50e-15, swing, 1.0) == 0.0


# R_L C = 20 kohm x 10 fF = 0.2 ns, so 5 V/ns drags a D node by exactly 1 V
@pytest.mark.parametrize("slew, blanking", [(4.99e9, 0.0), (5.01e9, 1.0e-9)], ids=["below", "above"])
def test_rising_blanking_either_side_of_the_blocking_depth(slew, blanking):
    # 4.99 V/ns drags 0.998 V, short of V_b = 1 V; 5.01 V/ns drags 1.002 V, and then 5 V x 0.2 ns / 1 V = 1 ns
    assert pulse.rising_blanking(slew, 20e3, 10e-15, 1.0, 5.0) == pytest.approx(blanking, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, blanking", [(4.99e9, 0.0), (5.01e9, 1.0e-9)], ids=["below", "above"])
def test_falling_blanking_either_side_of_the_switching_gap(slew, blanking):
    # swing 3 V less V_sw 2 V leaves 1 V, the same threshold as above
    assert pulse.falling_blanking(slew, 20e3, 10e-15, 3.0, 2.0, 5.0) == pytest.approx(blanking, rel=1e-12, abs=0)


def test_falling_blanking_of_a_swing_just_past_the_switching_depth():
    # a 1 mV gap: 5 V x 0.2 ns / 1 mV = 1000 ns
    assert pulse.falling_blanking(5e9, 20e3, 10e-15, 2.001, 2.0, 5.0) == pytest.approx(1e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("swing", [2.0, 1.5])
def test_falling_blanking_of_a_swing_short_of_the_switching_depth_fails(swing):
    with pytest.raises(SizingError, match="never reaches the switching depth"):
        pulse.falling_blanking(5e9, 20e3, 10e-15, swing, 2.0, 5.0)


@pytest.mark.parametrize("blanking, width", [(0.0, 2.4e-9), (-1e-9, 2.4e-9), (1e-9, 5.4e-9)],
                         ids=["none", "negative", "one-ns"])
def test_blanked_width_by_hand(blanking, width):
    # t_LS 0.3 ns, t_f 2 ns, t_latch 0.1 ns: 2.4 ns unblanked, 0.3 + 2 + 1 + 2 + 0.1 = 5.4 ns after 1 ns of blanking
    assert pulse.blanked_width(0.3e-9, 2e-9, 0.1e-9, blanking) == pytest.approx(width, rel=1e-12, abs=0)


@pytest.mark.parametrize("blanking, width", [(0.3e-9, 4.8e-9), (0.5e-9, 4.9e-9), (1e-9, 5.4e-9)],
                         ids=["margin", "blanking", "long-blanking"])
def test_pulse_width_needed_takes_the_larger_term(blanking, width):
    # margin 2 x 2.4 ns = 4.8 ns, against 4.4 + blanking ns
    assert pulse.pulse_width_needed(2.0, 0.3e-9, 2e-9, 0.1e-9, blanking) == pytest.approx(width, rel=1e-12, abs=0)


def test_point_name_of_each_supply():
    assert pulse.point_name("ss_125", "nominal") == "ss_125"
    assert pulse.point_name("ss_125", "low") == "ss_125, low supply"
    assert POINTS[:4] == ["tt_27", "tt_27, low supply", "tt_m40", "tt_m40, low supply"]
    assert len(set(POINTS)) == 2 * len(NAMES)


HAND_RECEIVER = hand_sizes.RECEIVER
HAND_MOS = hand_sizes.MOS
HAND = dataclasses.replace(LIDAR, receiver=HAND_RECEIVER)  # wiring 5 fF from the configuration
HAND_RECEIVED = {"rsh_per_um": 1000.0, "r_heads": 1000.0, "c_res_per_um": 3e-17, "v_block": 1.2, "v_accept": 2.2,
                 "low": {"v_block": 1.1, "v_accept": 2.0}}
HAND_PREDICTED = {"swing_hs0": 4.0, "swing_hs5": 4.6, "low_swing_hs0": 3.6, "low_swing_hs4.5": 4.0}
# pair 4 um, L 0.5 um, R_L 22 um, follower 4 um, C_REF 5 um square
HAND_SHIFTER = level_shift.LevelShift(4.0, 0.5, 22.0, 4.0, 5.0, {"nominal": [3.08, 4.8], "low": [2.8, 4.3]},
                                      (0.0, 1.0), 0.0, 0.0, False)
HAND_PARTS = (HAND_SHIFTER, None, None, None)
# a set slower than a reset in every stage, and the reverse
SET_SLOWER = {"t_ls_hs0": 0.3e-9, "t_ls_hs5": 0.4e-9, "t_ls_hs4.5": 0.45e-9, "t_f": 2.1e-9, "t_f_reset": 2e-9,
              "t_latch": 0.15e-9, "t_latch_reset": 0.1e-9}
RESET_SLOWER = {"t_ls_hs0": 0.4e-9, "t_ls_hs5": 0.3e-9, "t_ls_hs4.5": 0.35e-9, "t_f": 2e-9, "t_f_reset": 2.1e-9,
                "t_latch": 0.1e-9, "t_latch_reset": 0.15e-9}


def stub_figures(monkeypatch, found):
    """receiver.figures replaced by found, and the list of the calls it got."""
    calls = []

    def figures(config, parts, facts_one, receiver_facts_one, supply, vdd, set_edge, wire):
        calls.append({"supply": supply, "vdd": vdd, "set_edge": set_edge, "wire": wire, "facts": facts_one})
        return found

    monkeypatch.setattr(receiver, "figures", figures)
    return calls


@pytest.mark.parametrize("found", [SET_SLOWER, RESET_SLOWER], ids=["set-slower", "reset-slower"])
@pytest.mark.parametrize("edges", [(0.13e-9, 0.12e-9), (0.12e-9, 0.13e-9)], ids=["set-edge", "rst-edge"])
def test_corner_terms_by_hand(monkeypatch, found, edges):
    # the slower HS, the slower of set and reset in each stage: t_LS 0.4 ns, t_f 2.1 ns, t_latch 0.15 ns
    # R_L = 1000 + 22 um x 1000 ohm/um = 23 kohm, C_D = 30.88 fF, C_g = 5.06 fF (as in test_sizing_receiver:
    # the 4 um pair's drain and the 4 um follower's source each add 2.4 fF)
    # 5 V/ns x 23 kohm x 5.06 fF = 0.5819 V, short of V_b 1.2 V and of 4.0 - 2.2 = 1.8 V, so no blanking
    # recovery from the larger swing: 23 kohm x 30.88 fF x ln(4.6 / 1.2) = 0.71024 ns x 1.34373 = 0.95437 ns
    # the figures see the slower of SET's and RST's edges, 0.13 ns, and the configuration's 5 fF of wiring
    calls = stub_figures(monkeypatch, found)
    logic_one = {"set_edge": edges[0], "rst_edge": edges[1]}
    terms = pulse.corner_terms(HAND, HAND_PARTS, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED, logic_one, 1.8, "nominal")
    assert terms == pytest.approx({"t_ls": 0.4e-9, "t_f": 2.1e-9, "t_latch": 0.15e-9, "blank_rise": 0.0,
                                   "blank_fall": 0.0, "recovery": 0.95437e-9}, rel=1e-4, abs=0)
    assert len(calls) == 1
    assert calls[0]["set_edge"] == 0.13e-9
    assert calls[0]["wire"] == LIDAR.pulse.wiring == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert (calls[0]["supply"], calls[0]["vdd"], calls[0]["facts"]) == ("nominal", 1.8, HAND_MOS)


def test_corner_terms_at_the_low_supply_by_hand(monkeypatch):
    # t_LS the slower of HS = 0 and 4.5 V, 0.45 ns; recovery from the low supply's larger swing to its own V_b:
    # 0.71024 ns x ln(4.0 / 1.1) = 0.71024 ns x 1.29098 = 0.91691 ns
    calls = stub_figures(monkeypatch, SET_SLOWER)
    logic_one = {"set_edge": 0.15e-9, "rst_edge": 0.14e-9}
    terms = pulse.corner_terms(HAND, HAND_PARTS, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED, logic_one, 1.62, "low")
    assert terms == pytest.approx({"t_ls": 0.45e-9, "t_f": 2.1e-9, "t_latch": 0.15e-9, "blank_rise": 0.0,
                                   "blank_fall": 0.0, "recovery": 0.91691e-9}, rel=1e-4, abs=0)
    assert (calls[0]["supply"], calls[0]["vdd"], calls[0]["set_edge"]) == ("low", 1.62, 0.15e-9)


def test_corner_terms_take_a_swing_past_vboot_as_predicted(monkeypatch):
    # the limiter now bounds the swing, so corner_terms no longer caps it at vboot + 0.6 V:
    # 5.7 V gives 0.71024 ns x ln(5.7 / 1.2) = 0.71024 ns x 1.55814 = 1.10666 ns, not ln(5.6 / 1.2) = 1.09410 ns
    stub_figures(monkeypatch, SET_SLOWER)
    terms = pulse.corner_terms(HAND, HAND_PARTS, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED | {"swing_hs5": 5.7},
                               {"set_edge": 0.1e-9, "rst_edge": 0.1e-9}, 1.8, "nominal")
    assert terms["recovery"] == pytest.approx(1.10666e-9, rel=1e-4, abs=0)


def test_corner_terms_of_a_fast_ramp_by_hand(monkeypatch):
    # 20 V/ns drags 20e9 x 23 kohm x 5.06 fF = 2.3276 V, past 1.2 V and 1.8 V
    # rising 5 V x 116.38 ps / 1.2 V = 0.48492 ns, falling from the smaller swing 5 V x 116.38 ps / 1.8 V = 0.32328 ns
    stub_figures(monkeypatch, SET_SLOWER)
    hand = dataclasses.replace(HAND, receiver=dataclasses.replace(HAND_RECEIVER, slew=20e9))
    terms = pulse.corner_terms(hand, HAND_PARTS, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED,
                               {"set_edge": 0.1e-9, "rst_edge": 0.1e-9}, 1.8, "nominal")
    assert terms["blank_rise"] == pytest.approx(0.48492e-9, rel=1e-4, abs=0)
    assert terms["blank_fall"] == pytest.approx(0.32328e-9, rel=1e-4, abs=0)


def test_corner_terms_at_the_committed_binding_point():
    # ff_125 at the nominal supply, behind and2b_1 edges of 0.11009 ns (SET) and 0.10879 ns (RST), 5 fF of wiring
    # t_f, the reset side: R_f 47.449 kohm and the accepting NOR's pull-up 2.371 kohm (D settled 0.658 V over HS),
    # C_f 45.563 fF (two 91.126 fF squares in series), NOR3 input 10.523 fF, half of 1.353 fF of body and 5 fF, so
    # 49.820 kohm x 61.763 fF = 3.07705 ns, and t_f 2.13285 ns
    # recovery: R_L 17.640 kohm x C_D 33.844 fF = 0.59702 ns, from the larger swing 4.58034 V (HS = 5 V) to V_b
    # 1.01696 V, x ln 4.50395 = 0.89849 ns
    name = "ff_125"
    terms = pulse.corner_terms(LIDAR, PARTS, FACTS[name], RECEIVED[name], PREDICTED[name], LINES[name], 1.8, "nominal")
    assert LINES[name]["set_edge"] > LINES[name]["rst_edge"]
    found = receiver.figures(LIDAR, PARTS, FACTS[name], RECEIVED[name], "nominal", 1.8, LINES[name]["set_edge"],
                             5e-15)
    assert terms["t_ls"] == max(found["t_ls_hs0"], found["t_ls_hs5"])
    assert terms["t_latch"] == max(found["t_latch"], found["t_latch_reset"])
    assert terms["t_f"] == found["t_f_reset"] > found["t_f"]
    assert terms["t_f"] == pytest.approx(2.13285e-9, rel=1e-4, abs=0)
    assert terms["recovery"] == pytest.approx(0.89849e-9, rel=1e-4, abs=0)
    assert terms["blank_rise"] == terms["blank_fall"] == 0.0


# made-up gate delays on top of FAST
GATES = FAST | {"hold_rise": 0.1e-9, "hold_fall": 0.15e-9, "set_rise": 0.05e-9, "set_fall": 0.07e-9,
                "rst_rise": 0.08e-9, "rst_fall": 0.09e-9}


def test_held_widths_by_hand():
    # 5 stages: a high level 1.2 ns + hold_fall 0.15 = 1.35 ns, a low level 1.3 ns + hold_rise 0.1 = 1.4 ns
    # 4 stages: 1.0 ns either way, so 1.15 and 1.1 ns
    assert pulse.held_widths(5, GATES) == pytest.approx((1.35e-9, 1.4e-9), rel=1e-12, abs=0)
    assert pulse.held_widths(4, GATES) == pytest.approx((1.15e-9, 1.1e-9), rel=1e-12, abs=0)


def test_set_width_by_hand():
    # 4 stages 1.0 ns + set_fall 0.07 - set_rise 0.05 = 1.02 ns; 2 stages 0.5 ns give 0.52 ns
    assert pulse.set_width(4, GATES) == pytest.approx(1.02e-9, rel=1e-12, abs=0)
    assert pulse.set_width(2, GATES) == pytest.approx(0.52e-9, rel=1e-12, abs=0)


def test_predict_by_hand():
    # Tp = 4 stages 1.0 ns + set_fall 0.07 - set_rise 0.05 = 1.02 ns
    # T_min = 5 stages 1.2 ns + hold_fall 0.15 = 1.35 ns, and for a low level 1.3 + hold_rise 0.1 = 1.4 ns
    # ratio 1.0 / 2.4 = 0.41667; front on 0.1 + 0.05 = 0.15 ns, off 0.15 + 0.08 = 0.23 ns
    terms = {"t_ls": 0.3e-9, "t_f": 2e-9, "t_latch": 0.1e-9, "recovery": 0.5e-9}
    found = pulse.predict(pulse.PulseGenerator(4, 5, 5.0), terms, GATES)
    assert found == pytest.approx({"tp": 1.02e-9, "t_min": 1.35e-9, "t_min_low": 1.4e-9, "tp_ratio": 1.0 / 2.4,
                                   "front_on": 0.15e-9, "front_off": 0.23e-9} | terms, rel=1e-9, abs=0)


# line counts over corners

@pytest.mark.parametrize("binding", ["fast", "slow"])
def test_pulse_stages_take_the_binding_corner_in_both_orders(binding):
    # fast: 2.6 ns needs 6 pairs of 0.5 ns, 12 stages; slow: 2.0 ns needs 4 pairs of 0.6 ns, 8 stages
    # slow asking 4.0 ns needs 7 pairs, 14 stages (12 give 3.6 ns)
    needed = {"fast": 2.6e-9, "slow": 2.0e-9 if binding == "fast" else 4.0e-9}
    logic = {"fast": FAST, "slow": SLOW}
    for order in both_orders(needed):
        assert pulse.pulse_stages(order, logic) == (12 if binding == "fast" else 14)


def test_pulse_stages_at_the_exact_boundary():
    # 12 stages meet exactly their own delay; a hair more needs 14, and 10 fall short
    needed = pulse.line_delay(12, FAST)
    assert pulse.pulse_stages({"a": needed}, {"a": FAST}) == 12
    assert pulse.pulse_stages({"a": needed * (1 + 1e-9)}, {"a": FAST}) == 14
    assert pulse.line_delay(10, FAST) < needed


def test_pulse_stages_up_to_the_longest_line():
    # 200 stages of 0.5 ns a pair give 50 ns, the longest line
    needed = pulse.line_delay(pulse.MAX_STAGES, FAST)
    assert pulse.pulse_stages({"a": needed}, {"a": FAST}) == pulse.MAX_STAGES
    with pytest.raises(SizingError, match="no delay line of up to 200 stages gives Tp of 50 ns at a"):
        pulse.pulse_stages({"a": needed * (1 + 1e-9)}, {"a": FAST})


def test_pulse_stages_failure_names_the_corner_that_falls_short():
    # a needs 58 ns and its slow line gives 60 ns at 200 stages; b needs 55 ns against 50 ns
    for order in both_orders({"a": 58e-9, "b": 55e-9}):
        with pytest.raises(SizingError, match="gives Tp of 55 ns at b$"):
            pulse.pulse_stages(order, {"a": SLOW, "b": FAST})


@pytest.mark.parametrize("binding", ["fast", "slow"])
def test_hold_stages_take_the_binding_corner_in_both_orders(binding):
    # a 4-stage pulse line: Tp 1.0 ns fast, 1.2 ns slow; margin 2 over the recovery
    # odd lines for a rising input, from 5 stages up: fast 1.2, 1.7, 2.2, 2.7 and 3.2 ns, slow 1.4, 2.0, 2.6 and 3.2 ns
    # fast binds: recovery 1.0 ns needs 3.0 ns, 13 stages; slow 0.5 ns needs 2.2 ns, 9 stages
    # slow binds: recovery 0.9 ns needs 3.0 ns, 11 stages; fast 0.5 ns needs 2.0 ns, 9 stages
    recovery = {"fast": 1.0e-9, "slow": 0.5e-9} if binding == "fast" else {"fast": 0.5e-9, "slow": 0.9e-9}
    logic = {"fast": FAST, "slow": SLOW}
    for order in both_orders(recovery):
        assert pulse.hold_stages(4, order, 2.0, logic) == (13 if binding == "fast" else 11)


def test_hold_stages_at_the_exact_boundary():
    # 9 stages give 2.2 ns over Tp 1.0 ns, so a recovery of 0.6 ns is met exactly; a hair more needs 11
    recovery = (pulse.line_delay(9, FAST) - pulse.line_delay(4, FAST)) / 2.0
    assert recovery == pytest.approx(0.6e-9, rel=1e-12, abs=0)
    assert pulse.hold_stages(4, {"a": recovery}, 2.0, {"a": FAST}) == 9
    assert pulse.hold_stages(4, {"a": recovery * (1 + 1e-9)}, 2.0, {"a": FAST}) == 11
    assert pulse.line_delay(7, FAST) < pulse.line_delay(4, FAST) + 2.0 * recovery


def test_hold_stages_without_recovery_start_one_stage_past_the_pulse_line():
    # 5 stages, 1.2 ns, outlast Tp 1.0 ns
    assert pulse.hold_stages(4, {"a": 0.0}, 2.0, {"a": FAST}) == 5


def test_hold_stages_up_to_the_longest_line():
    # 199 stages, 100 falls and 99 rises, give 49.7 ns; over Tp 1.0 ns with margin 2 that covers 24.35 ns
    longest = pulse.line_delay(pulse.MAX_STAGES - 1, FAST)
    assert longest == pytest.approx(49.7e-9, rel=1e-12, abs=0)
    recovery = (longest - pulse.line_delay(4, FAST)) / 2.0
    assert pulse.hold_stages(4, {"a": recovery}, 2.0, {"a": FAST}) == pulse.MAX_STAGES - 1
    with pytest.raises(SizingError, match="no hold line of up to 200 stages"):
        pulse.hold_stages(4, {"a": recovery * (1 + 1e-9)}, 2.0, {"a": FAST})


def test_hold_stages_failure_names_the_corner_that_falls_short():
    # 199 stages give 59.6 ns slow and 49.7 ns fast, over Tp 1.2 and 1.0 ns with margin 2
    # a's recovery 28 ns needs 57.2 ns and is met; b's 25 ns needs 51.0 ns and falls 1.3 ns short
    for order in both_orders({"a": 28e-9, "b": 25e-9}):
        with pytest.raises(SizingError, match="recovery at b$"):
            pulse.hold_stages(4, order, 2.0, {"a": SLOW, "b": FAST})


@pytest.mark.parametrize("count", [5, 1])
def test_hold_stages_refuse_an_odd_pulse_line(count):
    with pytest.raises(SizingError, match=f"a pulse line of {count} stages is odd"):
        pulse.hold_stages(count, {"a": 0.0}, 2.0, {"a": FAST})


# size() over made-up points: corners a and b at both supplies, each with a fast line at the nominal supply and a
# slow one at the low supply, and the receiver's terms looked up by point
LINE_GATES = {"hold_rise": 0.1e-9, "hold_fall": 0.15e-9, "set_rise": 0.05e-9, "set_fall": 0.07e-9,
              "rst_rise": 0.08e-9, "rst_fall": 0.09e-9, "set_edge": 0.1e-9, "rst_edge": 0.1e-9}
MADE_UP_LOGIC = {name: FAST | LINE_GATES | {"low": SLOW | LINE_GATES} for name in ("a", "b")}


def made_up_size(monkeypatch, receiver_times, recoveries, names=("a", "b"), configuration=LIDAR):
    """pulse.size with corner_terms giving each point its receiver time (all in t_f) and recovery."""
    def corner_terms(config, parts, facts_one, receiver_facts_one, predicted_one, logic_one, vdd, supply):
        point = pulse.point_name(receiver_facts_one["name"], supply)
        return {"t_ls": 0.0, "t_f": receiver_times[point], "t_latch": 0.0, "blank_rise": 0.0, "blank_fall": 0.0,
                "recovery": recoveries[point]}

    monkeypatch.setattr(pulse, "corner_terms", corner_terms)
    corners = tuple(dataclasses.replace(LIDAR.corners[0], name=name) for name in names)
    empty = {name: {} for name in names}
    return pulse.size(dataclasses.replace(configuration, corners=corners), None, {"nominal": empty, "low": empty},
                      {name: {"name": name} for name in names}, empty, MADE_UP_LOGIC)


# margin 2 over the receiver time; a fast line gives 0.5 ns a pair of stages, a slow one 0.6 ns
# low binds: "b, low supply" needs 4.0 ns, 14 slow stages (12 give 3.6 ns); a needs 2.6 ns, 12 fast stages
#   (10 give 2.5 ns); the hold line over 14 stages: "a, low supply" needs 4.2 + 2 x 0.95 = 6.1 ns of the slow
#   line's shorter level, 0.6 x 10 + 0.2 = 6.2 ns at 21 stages (5.6 ns at 19); 0.5 ns of recovery needs 19 at most
# nominal binds: a needs 12 fast stages and "b, low supply" only 6 slow ones (1.6 ns); the hold line over 12
#   stages: b needs 3.0 + 2 x 1.5 = 6.0 ns of the fast line's shorter level, 0.5 x 12 + 0.2 = 6.2 ns at 25
#   stages (5.7 ns at 23), "a, low supply" 3.6 + 1.9 = 5.5 ns, 0.6 x 9 + 0.2 = 5.6 ns at 19
SCENARIOS = {
    "low": ({"a": 1.3e-9, "a, low supply": 1.3e-9, "b": 0.9e-9, "b, low supply": 2.0e-9},
            {"a": 0.5e-9, "a, low supply": 0.95e-9, "b": 0.5e-9, "b, low supply": 0.5e-9}, (14, 21)),
    "nominal": ({"a": 1.3e-9, "a, low supply": 1.3e-9, "b": 0.9e-9, "b, low supply": 0.8e-9},
                {"a": 0.5e-9, "a, low supply": 0.95e-9, "b": 1.5e-9, "b, low supply": 0.5e-9}, (12, 25)),
}


@pytest.mark.parametrize("scenario", SCENARIOS)
@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")], ids=["a-first", "b-first"])
def test_size_takes_the_binding_point_in_both_orders(monkeypatch, scenario, names):
    receiver_times, recoveries, counts = SCENARIOS[scenario]
    generator, terms = made_up_size(monkeypatch, receiver_times, recoveries, names)
    assert (generator.pulse_stages, generator.hold_stages) == counts
    assert list(terms) == [pulse.point_name(name, supply) for name in names for supply in level_shift.SUPPLIES]
    assert all(terms[point]["recovery"] == recoveries[point] for point in terms)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")], ids=["a-first", "b-first"])
def test_size_names_the_low_supply_point_past_the_room(monkeypatch, names):
    # lines of 14 and 21 stages; Tp 7 x 0.6 ns + 0.07 - 0.05 ns = 4.22 ns at the low supply, and with
    # "a, low supply"'s 0.95 ns of recovery 5.17 ns, the most of any point (4.72 ns at "b, low supply", and
    # 3.52 + 0.5 = 4.02 ns at either nominal point)
    receiver_times, recoveries, _ = SCENARIOS["low"]
    limit = 4.22e-9 + 0.95e-9
    worst = pulse.set_width(14, MADE_UP_LOGIC["a"]["low"]) + recoveries["a, low supply"]
    assert worst == pytest.approx(limit, rel=1e-12, abs=0)
    made_up_size(monkeypatch, receiver_times, recoveries, names, with_room(limit * (1 + 1e-9)))
    with pytest.raises(SizingError, match=r"^at a, low supply Tp 4.22 ns and the recovery 0.95 ns pass 5.17 ns$"):
        made_up_size(monkeypatch, receiver_times, recoveries, names, with_room(limit * (1 - 1e-9)))


# sized design from the committed facts

def test_committed_facts_give_the_built_lines_in_both_orders():
    for names in (NAMES, NAMES[::-1]):
        generator, terms = sized(names=names)
        assert generator == pulse.PulseGenerator(18, 23, LIDAR.pulse.stage_cap_side_um)
        assert sorted(terms) == sorted(POINTS)


def test_committed_design_keeps_its_margins_at_every_corner_and_supply():
    generator, terms = sized()
    room = pulse.TEST_PULSE - LIDAR.pulse_error_limit
    for point in POINTS:
        one, lines = terms[point], LINES[point]
        t_p = pulse.line_delay(generator.pulse_stages, lines)
        held = min(pulse.line_delay(generator.hold_stages, lines),
                   pulse.line_delay(generator.hold_stages, lines, input_rises=False))
        assert t_p >= LIDAR.pulse.margin * pulse.receiver_time(one["t_ls"], one["t_f"], one["t_latch"]), point
        assert held >= t_p + LIDAR.pulse.recovery_margin * one["recovery"], point
        assert pulse.set_width(generator.pulse_stages, lines) + one["recovery"] <= room, point
        assert max(pulse.held_widths(generator.hold_stages, lines)) <= min(pulse.TEST_PULSE, 0.5 / LIDAR.freq), point


def needed_tp(terms):
    return {point: pulse.pulse_width_needed(LIDAR.pulse.margin, one["t_ls"], one["t_f"], one["t_latch"],
                                            max(one["blank_rise"], one["blank_fall"])) for point, one in terms.items()}


def test_committed_pulse_line_is_bound_by_ff_125():
    # ff_125 needs 2 x (0.43569 + 2.13285 + 0.65515) = 6.44738 ns, and 16 stages give 8 x (0.44827 + 0.31325) =
    # 6.09212 ns, 18 stages 6.85363 ns, the least room at 18 (0.406 ns)
    # tt_125 needs 2 x (0.47800 + 2.68050 + 0.78950) = 7.89600 ns against 8 x (0.53891 + 0.42486) = 7.71014 ns, and
    # ff_m40 2 x (0.32443 + 3.15890 + 0.67110) = 8.30886 ns against 8 x (0.62847 + 0.38838) = 8.13480 ns; every low
    # supply point is met at 16 stages, because the low VDD slows the line more than the receiver
    _, terms = sized()
    needed = needed_tp(terms)
    assert needed["ff_125"] == pytest.approx(6.44738e-9, rel=1e-4, abs=0)
    assert pulse.line_delay(16, LINES["ff_125"]) == pytest.approx(6.09212e-9, rel=1e-5, abs=0)
    assert pulse.line_delay(18, LINES["ff_125"]) == pytest.approx(6.85363e-9, rel=1e-5, abs=0)
    assert needed["tt_125"] == pytest.approx(7.89600e-9, rel=1e-4, abs=0)
    assert needed["ff_m40"] == pytest.approx(8.30886e-9, rel=1e-4, abs=0)
    short = [point for point in POINTS if pulse.line_delay(16, LINES[point]) < needed[point]]
    assert short == ["tt_125", "ff_m40", "ff_125"]
    assert all(pulse.line_delay(18, LINES[point]) >= needed[point] for point in POINTS)
    assert min(POINTS, key=lambda point: pulse.line_delay(18, LINES[point]) - needed[point]) == "ff_125"


def test_committed_hold_line_is_bound_by_ff_125():
    # ff_125's recovery: R_L 17.640 kohm x C_D 33.844 fF = 0.59702 ns, from its largest swing 4.58034 V (HS = 5 V)
    # to V_b 1.01696 V, x ln 4.50395 = 0.89849 ns
    # it needs Tp 9 x (0.31325 + 0.44827) = 6.85363 ns plus 2 x 0.89849 ns = 8.65061 ns
    # 23 stages give 12 x 0.31325 + 11 x 0.44827 = 8.68991 ns there, the least room of any point (0.039 ns)
    # 21 stages give 11 x 0.31325 + 10 x 0.44827 = 7.92839 ns, 0.72 ns short, the most of the eight points they miss
    _, terms = sized()
    assert terms["ff_125"]["recovery"] == pytest.approx(0.89849e-9, rel=1e-4, abs=0)

    def room(count, point):
        needed = pulse.line_delay(18, LINES[point]) + LIDAR.pulse.recovery_margin * terms[point]["recovery"]
        return min(pulse.line_delay(count, LINES[point]),
                   pulse.line_delay(count, LINES[point], input_rises=False)) - needed

    assert all(room(23, point) >= 0 for point in POINTS)
    assert min(POINTS, key=lambda point: room(23, point)) == "ff_125"
    assert room(23, "ff_125") == pytest.approx(0.0386e-9, abs=0.001e-9)
    short = [point for point in POINTS if room(21, point) < 0]
    assert short == ["tt_27", "tt_125", "tt_125, low supply", "ss_125", "ff_m40", "ff_125", "ff_125, low supply",
                     "ss_125_low"]
    assert min(short, key=lambda point: room(21, point)) == "ff_125"
    assert pulse.line_delay(23, LINES["ff_125"]) == pytest.approx(8.68991e-9, rel=1e-5, abs=0)
    assert pulse.line_delay(21, LINES["ff_125"]) == pytest.approx(7.92839e-9, rel=1e-5, abs=0)


def test_committed_design_blanks_nothing():
    # R_L C_g is far under the window's least, so no ramp reaches a blocking depth (see test_sizing_receiver)
    _, terms = sized()
    assert all(one["blank_rise"] == one["blank_fall"] == 0.0 for one in terms.values())


def test_size_command_writes_the_committed_lines(tmp_path, monkeypatch, seed_block_runs):
    # the command reads the committed caches and must not start ngspice
    out = paths.Outputs("lidar_pulse", tmp_path)
    low = low_facts()
    for corner in LIDAR.corners:
        seeds = {buffer_facts.path(corner, LIDAR.vboot, LIDAR.l_um, out.devices): CASES / "devices",
                 buffer_facts.path(corner, LIDAR.vboot_low, LIDAR.l_um, out.devices): CASES / "devices_low",
                 receiver_facts.path(corner, LIDAR, out.devices): CASES / "receiver_facts",
                 logic_facts.path(corner, LIDAR, out.devices, SHIFTER.pair_l_um): CASES / "logic_facts",
                 detector_facts.path(corner, LIDAR, out.devices): CASES / "uv"}
        for path, cases in seeds.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(cases / f"{corner.name}.json", path)

    seed_block_runs()

    def refuse(deck, folder):
        raise AssertionError("ngspice was started although every cache was present")

    monkeypatch.setattr(spice, "run", refuse)
    command.size(LIDAR, out)
    table = json.loads(out.sizing.read_text())
    assert table["pulse"] == {"pulse_stages": 18, "hold_stages": 23, "cap_side_um": 5.0}
    built = table["filter"]
    assert (built["res_l_um"], built["cf_side_um"], built["hold_side_um"]) == (50.0, 7.1, 6.1)
    assert (table["low_side"]["trim_um"], table["low_side"]["filter_res_l_um"]) == (11.5, 38.5)
    generator, terms = sized()
    for corner in LIDAR.corners:
        for supply in level_shift.SUPPLIES:
            point = pulse.point_name(corner.name, supply)
            lines = LINES[point]
            found = table["pulse_predicted"][point]
            assert {key: found[key] for key in pulse.predict(generator, terms[point], lines)} == pytest.approx(
                pulse.predict(generator, terms[point], lines), rel=1e-12, abs=0), point
            behind = receiver.figures(LIDAR, PARTS, {"nominal": FACTS, "low": low}[supply][corner.name],
                                      RECEIVED[corner.name], supply, receiver.supply_gate_drive(LIDAR, corner, supply),
                                      max(lines["set_edge"], lines["rst_edge"]), 0.0)
            assert {key: found[f"receiver_{key}"] for key in behind} == pytest.approx(behind, rel=1e-12, abs=0), point


# limits inside size()

ROOM = pulse.TEST_PULSE - LIDAR.pulse_error_limit
LOW_POINT = "ss_125, low supply"


def with_room(room):
    return dataclasses.replace(LIDAR, pulse_error_limit=pulse.TEST_PULSE - room)


def test_committed_room_is_17_ns():
    # 20 ns less the 3 ns ho_pulse limit
    assert ROOM == pytest.approx(17e-9, rel=1e-12, abs=0)
    assert pulse.TEST_PULSE == pytest.approx(20e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["forward", "reversed"])
def test_size_fails_when_tp_and_recovery_pass_the_room(names):
    # ss_125 at the low supply: Tp 9 x (0.73120 + 0.92619) + 0.22795 - 0.19921 = 14.94521 ns, and its recovery
    # R_L 22.012 kohm x C_D 34.151 fF = 0.75174 ns, from its largest swing 3.93486 V (HS = 4.5 V) to V_b 1.05140 V,
    # x ln 3.74250 = 0.99211 ns, 15.93732 ns in all, the most of any point (ss_m40's low point 13.97566 ns next)
    _, terms = sized(names=names)
    assert terms[LOW_POINT]["recovery"] == pytest.approx(0.99211e-9, rel=1e-4, abs=0)
    limit = pulse.set_width(18, LINES[LOW_POINT]) + terms[LOW_POINT]["recovery"]
    assert limit == pytest.approx(15.93732e-9, rel=1e-5, abs=0)
    assert max(POINTS, key=lambda point: pulse.set_width(18, LINES[point]) + terms[point]["recovery"]) == LOW_POINT
    generator, _ = sized(with_room(limit * (1 + 1e-9)), names)
    assert (generator.pulse_stages, generator.hold_stages) == (18, 23)
    with pytest.raises(SizingError, match=r"^at ss_125, low supply Tp 14.9 ns and the recovery 0.992 ns pass 15.9 "
                                          r"ns$"):
        sized(with_room(limit * (1 - 1e-9)), names)


# ss_125 at the low supply holds a high level 12 x 0.73120 + 11 x 0.92619 + 0.44527 = 19.40771 ns and a low one
# 11 x 0.73120 + 12 x 0.92619 + 0.24692 = 19.40435 ns, the longest of any point (ss_m40's low point 17.59545 ns next)
LONGEST = 19.40771e-9


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["forward", "reversed"])
def test_size_fails_when_t_min_passes_the_test_pulse(names, monkeypatch):
    # a shorter test pulse, with the ho_pulse limit moved along so that the 17 ns room stays
    held = pulse.held_widths(23, LINES[LOW_POINT])
    assert held == pytest.approx((19.40771e-9, 19.40435e-9), rel=1e-5, abs=0)
    assert max(POINTS, key=lambda point: max(pulse.held_widths(23, LINES[point]))) == LOW_POINT
    t_min = max(held)

    def with_test_pulse(width):
        monkeypatch.setattr(pulse, "TEST_PULSE", width)
        return dataclasses.replace(LIDAR, pulse_error_limit=width - ROOM)

    sized(with_test_pulse(t_min * (1 + 1e-9)), names)
    with pytest.raises(SizingError, match=r"^at ss_125, low supply T_min 19.4 ns passes 19.4 ns or half a period$"):
        sized(with_test_pulse(t_min * (1 - 1e-9)), names)


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["forward", "reversed"])
def test_size_fails_when_t_min_passes_half_a_period(names):
    # a higher frequency moves only half a period, about 25.76 MHz for 19.40771 ns, and leaves the test pulse
    t_min = max(pulse.held_widths(23, LINES[LOW_POINT]))
    assert t_min == pytest.approx(LONGEST, rel=1e-5, abs=0)
    sized(dataclasses.replace(LIDAR, freq=0.5 / (t_min * (1 + 1e-9))), names)
    with pytest.raises(SizingError, match=r"^at ss_125, low supply T_min 19.4 ns passes 20 ns or half a period$"):
        sized(dataclasses.replace(LIDAR, freq=0.5 / (t_min * (1 - 1e-9))), names)


# paired with ff_125, ss_125 gives lines of 18 and 23 stages as the whole set does
# ss_125 at the nominal supply holds a high level 12 x 0.59087 + 11 x 0.75802 + 0.36222 = 15.79086 ns and a low
# one 11 x 0.59087 + 12 x 0.75802 + 0.20795 = 15.80373 ns, so its low level is the longer
# at the low supply the high level is the longer, 19.40771 against 19.40435 ns
@pytest.mark.parametrize("point, level, widths, shown", [("ss_125", 1, (15.79086e-9, 15.80373e-9), "15.8"),
                                                         (LOW_POINT, 0, (19.40771e-9, 19.40435e-9), "19.4")],
                         ids=["low-level-binds", "high-level-binds"])
def test_size_checks_the_longer_held_level_against_half_a_period(point, level, widths, shown):
    held = pulse.held_widths(23, LINES[point])
    assert held == pytest.approx(widths, rel=1e-5, abs=0)
    longer, shorter = held[level], held[1 - level]
    for names in (["ss_125", "ff_125"], ["ff_125", "ss_125"]):
        generator, _ = sized(names=names)
        assert (generator.pulse_stages, generator.hold_stages) == (18, 23)

        # half a period just under the longer level still covers the shorter one
        half = longer * (1 - 1e-9)
        assert shorter < half
        with pytest.raises(SizingError, match=f"^at {point} T_min {shown} ns passes 20 ns or half a period$"):
            sized(dataclasses.replace(LIDAR, freq=0.5 / half), names)

        # just over it the point passes; the nominal point's low supply twin, longer still, is named next
        over = dataclasses.replace(LIDAR, freq=0.5 / (longer * (1 + 1e-9)))
        if point == LOW_POINT:
            sized(over, names)
        else:
            with pytest.raises(SizingError, match=f"^at {LOW_POINT} T_min 19.4 ns passes 20 ns or half a period$"):
                sized(over, names)


def test_size_fails_when_the_predicted_t_min_passes_half_a_period():
    # 26.04 MHz puts half a period at 19.2 ns, between ss_125's low supply line of 18.96244 ns and its predicted
    # T_min of 19.40771 ns (19.40435 ns for a low level)
    generator, terms = sized()
    predicted = pulse.predict(generator, terms[LOW_POINT], LINES[LOW_POINT])
    assert predicted["t_min"] == pytest.approx(19.40771e-9, rel=1e-5, abs=0)
    assert predicted["t_min_low"] == pytest.approx(19.40435e-9, rel=1e-5, abs=0)
    assert pulse.line_delay(23, LINES[LOW_POINT]) == pytest.approx(18.96244e-9, rel=1e-5, abs=0)
    with pytest.raises(SizingError, match=r"^at ss_125, low supply T_min 19.4 ns passes 20 ns or half a period$"):
        sized(dataclasses.replace(LIDAR, freq=0.5 / 19.2e-9))


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_hold_stages_hold_a_low_level_as_long_as_a_high_one(rise, fall):
    # Tp of 2 stages is 0.8 ns, and 0.8 + 2 x 0.6 ns asks 2.0 ns of both levels
    # 5 stages give 2.1 ns for one input edge and 1.9 ns for the other, 7 stages 2.9 and 2.7 ns
    logic = {"a": {"stage_rise": rise, "stage_fall": fall}}
    assert pulse.hold_stages(2, {"a": 0.6e-9}, 2.0, logic) == 7


# t_LS behind the edge gates

def t_ls_behind_the_edge_gates(tmp_path, name):
    """(predicted, simulated) t_LS in ns at HS = 5 V, with SET's edge from the logic facts."""
    from predriver import netlist, simulate

    corner = next(one for one in LIDAR.corners if one.name == name)
    lines = logic_facts.at_supply(LOGIC[name], "nominal")
    edge = max(lines["set_edge"], lines["rst_edge"])
    predicted = receiver.figures(LIDAR, PARTS, FACTS[name], RECEIVED[name], "nominal", corner.vdd, edge,
                                 0.0)["t_ls_hs5"]
    cells = simulate.joined_netlist(paths.Outputs("lidar_pulse"), tmp_path / "cells.spice", simulate.HIGH_SIDE_PARTS)
    bench = tmp_path / "probe.sp"
    bench.write_text("* set-path probe of high_side_lidar_pulse\nXDUT HI HO VDD HB HS 0 high_side_lidar_pulse\n"
                     ".include tests/cases/high_side/set_path_probe.sp\n.end\n")
    found = simulate.run_bench(bench, cells, corner, simulate.bench_params(LIDAR, corner, 5.0), tmp_path / "run",
                               ("t_ls_ns",))
    assert found["t_ls_ns"] < 50, "the probe found no set"
    return predicted * 1e9, found["t_ls_ns"]


@pytest.mark.spice
def test_t_ls_behind_the_edge_gates_is_predicted_within_15_percent_at_hs_5_at_ff_m40(tmp_path):
    # 11.8 % short since the hold MIM on the accepting NOR's inner node, 17.3 % before
    predicted, simulated = t_ls_behind_the_edge_gates(tmp_path, "ff_m40")
    assert predicted == pytest.approx(simulated, rel=0.15, abs=0)


@pytest.mark.spice
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the logic facts time SET's edge with the pair's drain held at a DC source, so the edge "
                          "lacks the load of D's fall through the pair's gate-drain capacitance; at HS = 5 V the "
                          "design's SET is slower, with a long tail, and t_LS behind the edge gates comes out about "
                          "18 % short at tt_27 (design review M2)")
def test_t_ls_behind_the_edge_gates_is_predicted_within_15_percent_at_hs_5_at_tt_27(tmp_path):
    predicted, simulated = t_ls_behind_the_edge_gates(tmp_path, "tt_27")
    assert predicted == pytest.approx(simulated, rel=0.15, abs=0)
