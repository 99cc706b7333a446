"""Tests of the input stage and pulse generator sizing against hand calculations and the committed facts."""

import dataclasses
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

from predriver import __main__ as command
from predriver import config, paths, spice
from predriver.facts import buffer as buffer_facts, logic as logic_facts, receiver as receiver_facts
from predriver.sizing import buffer, latch, level_shift, pulse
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
FILTER = pulse_filter.size(LIDAR, RECEIVED)
LATCH = latch.size(LIDAR)
PREDICTED = {name: level_shift.predict(LIDAR, SHIFTER, FACTS[name], RECEIVED[name])
             | pulse_filter.predict(LIDAR, FILTER, RECEIVED[name])
             | latch.predict(LIDAR, LATCH, CHAIN[0], FACTS[name]) for name in NAMES}

# made-up stage delays: 0.5 ns a pair at the fast corner, 0.6 ns at the slow one
FAST = {"stage_rise": 0.3e-9, "stage_fall": 0.2e-9}
SLOW = {"stage_rise": 0.4e-9, "stage_fall": 0.2e-9}


def sized(configuration=LIDAR, names=NAMES):
    """pulse.size on the committed facts of the named corners, in that order."""
    def pick(table):
        return {name: table[name] for name in names}

    return pulse.size(configuration, SHIFTER, pick(FACTS), pick(RECEIVED), pick(PREDICTED), pick(LOGIC))


def both_orders(corners):
    return [corners, dict(reversed(corners.items()))]


# one equation each

def test_line_delay_by_hand():
    # 0.2 ns a fall and 0.3 ns a rise; the first stage falls when the line's input rises
    # 4 stages: 2 falls and 2 rises either way, 1.0 ns
    # 5 stages: 3 falls and 2 rises, 1.2 ns, for a rising input; 2 falls and 3 rises, 1.3 ns, for a falling one
    # 1 stage: 0.2 ns rising, 0.3 ns falling
    assert pulse.line_delay(4, FAST) == pytest.approx(1.0e-9, rel=1e-12)
    assert pulse.line_delay(4, FAST, input_rises=False) == pytest.approx(1.0e-9, rel=1e-12)
    assert pulse.line_delay(5, FAST) == pytest.approx(1.2e-9, rel=1e-12)
    assert pulse.line_delay(5, FAST, input_rises=False) == pytest.approx(1.3e-9, rel=1e-12)
    assert pulse.line_delay(1, FAST) == pytest.approx(0.2e-9, rel=1e-12)
    assert pulse.line_delay(1, FAST, input_rises=False) == pytest.approx(0.3e-9, rel=1e-12)
    assert pulse.line_delay(0, FAST) == 0


def test_receiver_time_by_hand():
    # 0.3 + 2 + 0.1 = 2.4 ns
    assert pulse.receiver_time(0.3e-9, 2e-9, 0.1e-9) == pytest.approx(2.4e-9, rel=1e-12)


def test_recovery_time_by_hand():
    # 20 kohm x 50 fF = 1 ns, times ln(4 V / 1 V) = 1.3863 ns
    assert pulse.recovery_time(20e3, 50e-15, 4.0, 1.0) == pytest.approx(1e-9 * math.log(4), rel=1e-12)
    # 1 ns x ln 1.0001 = 0.1 ps, just above the blocking depth
    assert pulse.recovery_time(20e3, 50e-15, 1.0001, 1.0) == pytest.approx(1e-9 * math.log(1.0001), rel=1e-9)


@pytest.mark.parametrize("swing", [1.0, 0.5])
def test_recovery_time_of_a_swing_not_past_the_blocking_depth_is_zero(swing):
    assert pulse.recovery_time(20e3, 50e-15, swing, 1.0) == 0.0


# R_L C = 20 kohm x 10 fF = 0.2 ns, so 5 V/ns drags a D node by exactly 1 V
@pytest.mark.parametrize("slew, blanking", [(4.99e9, 0.0), (5.01e9, 1.0e-9)], ids=["below", "above"])
def test_rising_blanking_either_side_of_the_blocking_depth(slew, blanking):
    # 4.99 V/ns drags 0.998 V, short of V_b = 1 V; 5.01 V/ns drags 1.002 V, and then 5 V x 0.2 ns / 1 V = 1 ns
    assert pulse.rising_blanking(slew, 20e3, 10e-15, 1.0, 5.0) == pytest.approx(blanking, rel=1e-12)


@pytest.mark.parametrize("slew, blanking", [(4.99e9, 0.0), (5.01e9, 1.0e-9)], ids=["below", "above"])
def test_falling_blanking_either_side_of_the_switching_gap(slew, blanking):
    # swing 3 V less V_sw 2 V leaves 1 V, the same threshold as above
    assert pulse.falling_blanking(slew, 20e3, 10e-15, 3.0, 2.0, 5.0) == pytest.approx(blanking, rel=1e-12)


def test_falling_blanking_of_a_swing_just_past_the_switching_depth():
    # a 1 mV gap: 5 V x 0.2 ns / 1 mV = 1000 ns
    assert pulse.falling_blanking(5e9, 20e3, 10e-15, 2.001, 2.0, 5.0) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("swing", [2.0, 1.5])
def test_falling_blanking_of_a_swing_short_of_the_switching_depth_fails(swing):
    with pytest.raises(SizingError, match="never reaches the switching depth"):
        pulse.falling_blanking(5e9, 20e3, 10e-15, swing, 2.0, 5.0)


@pytest.mark.parametrize("blanking, width", [(0.0, 2.4e-9), (-1e-9, 2.4e-9), (1e-9, 5.4e-9)],
                         ids=["none", "negative", "one-ns"])
def test_blanked_width_by_hand(blanking, width):
    # t_LS 0.3 ns, t_f 2 ns, t_latch 0.1 ns: 2.4 ns unblanked, 0.3 + 2 + 1 + 2 + 0.1 = 5.4 ns after 1 ns of blanking
    assert pulse.blanked_width(0.3e-9, 2e-9, 0.1e-9, blanking) == pytest.approx(width, rel=1e-12)


@pytest.mark.parametrize("blanking, width", [(0.3e-9, 4.8e-9), (0.5e-9, 4.9e-9), (1e-9, 5.4e-9)],
                         ids=["margin", "blanking", "long-blanking"])
def test_pulse_width_needed_takes_the_larger_term(blanking, width):
    # margin 2 x 2.4 ns = 4.8 ns, against 4.4 + blanking ns
    assert pulse.pulse_width_needed(2.0, 0.3e-9, 2e-9, 0.1e-9, blanking) == pytest.approx(width, rel=1e-12)


HAND_RECEIVER = hand_sizes.RECEIVER
HAND_MOS = hand_sizes.MOS
HAND_RECEIVED = {"rsh_per_um": 1000.0, "r_heads": 1000.0, "c_res_per_um": 3e-17, "v_block": 1.2, "v_accept": 2.2}
HAND_PREDICTED = {"swing_hs0": 4.0, "swing_hs5": 4.6, "t_ls_hs0": 0.3e-9, "t_ls_hs5": 0.4e-9,
                  "t_f": 2e-9, "t_latch": 0.1e-9}
# pair 4 um, L 0.5 um, R_L 22 um, follower 4 um, C_REF 5 um square
HAND_SHIFTER = level_shift.LevelShift(4.0, 0.5, 22.0, 4.0, 5.0, {"nominal": [3.08, 4.8], "low": [2.8, 4.3]},
                                      (0.0, 1.0), 0.0, 0.0, False)


def test_corner_terms_by_hand():
    # R_L = 1000 + 22 um x 1000 ohm/um = 23 kohm, C_D = 30.88 fF, C_g = 5.06 fF (as in test_sizing_receiver:
    # the 4 um pair's drain and the 4 um follower's source each add 2.4 fF)
    # 5 V/ns x 23 kohm x 5.06 fF = 0.5819 V, short of V_b 1.2 V and of 4.0 - 2.2 = 1.8 V, so no blanking
    # recovery from the larger swing: 23 kohm x 30.88 fF x ln(4.6 / 1.2) = 0.71024 ns x 1.34373 = 0.95437 ns
    hand = dataclasses.replace(LIDAR, receiver=HAND_RECEIVER)
    terms = pulse.corner_terms(hand, HAND_SHIFTER, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED)
    assert terms == pytest.approx({"t_ls": 0.4e-9, "t_f": 2e-9, "t_latch": 0.1e-9, "blank_rise": 0.0,
                                   "blank_fall": 0.0, "recovery": 0.95437e-9}, rel=1e-4)


def test_corner_terms_take_a_swing_past_vboot_as_predicted():
    # the limiter now bounds the swing, so corner_terms no longer caps it at vboot + 0.6 V:
    # 5.7 V gives 0.71024 ns x ln(5.7 / 1.2) = 0.71024 ns x 1.55814 = 1.10666 ns, not ln(5.6 / 1.2) = 1.09410 ns
    hand = dataclasses.replace(LIDAR, receiver=HAND_RECEIVER)
    terms = pulse.corner_terms(hand, HAND_SHIFTER, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED | {"swing_hs5": 5.7})
    assert terms["recovery"] == pytest.approx(1.10666e-9, rel=1e-4)


def test_corner_terms_of_a_fast_ramp_by_hand():
    # 20 V/ns drags 20e9 x 23 kohm x 5.06 fF = 2.3276 V, past 1.2 V and 1.8 V
    # rising 5 V x 116.38 ps / 1.2 V = 0.48492 ns, falling from the smaller swing 5 V x 116.38 ps / 1.8 V = 0.32328 ns
    hand = dataclasses.replace(LIDAR, receiver=dataclasses.replace(HAND_RECEIVER, slew=20e9))
    terms = pulse.corner_terms(hand, HAND_SHIFTER, HAND_MOS, HAND_RECEIVED, HAND_PREDICTED)
    assert terms["blank_rise"] == pytest.approx(0.48492e-9, rel=1e-4)
    assert terms["blank_fall"] == pytest.approx(0.32328e-9, rel=1e-4)


# made-up gate delays on top of FAST
GATES = FAST | {"hold_rise": 0.1e-9, "hold_fall": 0.15e-9, "set_rise": 0.05e-9, "set_fall": 0.07e-9,
                "rst_rise": 0.08e-9, "rst_fall": 0.09e-9}


def test_held_widths_by_hand():
    # 5 stages: a high level 1.2 ns + hold_fall 0.15 = 1.35 ns, a low level 1.3 ns + hold_rise 0.1 = 1.4 ns
    # 4 stages: 1.0 ns either way, so 1.15 and 1.1 ns
    assert pulse.held_widths(5, GATES) == pytest.approx((1.35e-9, 1.4e-9), rel=1e-12)
    assert pulse.held_widths(4, GATES) == pytest.approx((1.15e-9, 1.1e-9), rel=1e-12)


def test_set_width_by_hand():
    # 4 stages 1.0 ns + set_fall 0.07 - set_rise 0.05 = 1.02 ns; 2 stages 0.5 ns give 0.52 ns
    assert pulse.set_width(4, GATES) == pytest.approx(1.02e-9, rel=1e-12)
    assert pulse.set_width(2, GATES) == pytest.approx(0.52e-9, rel=1e-12)


def test_predict_by_hand():
    # Tp = 4 stages 1.0 ns + set_fall 0.07 - set_rise 0.05 = 1.02 ns
    # T_min = 5 stages 1.2 ns + hold_fall 0.15 = 1.35 ns, and for a low level 1.3 + hold_rise 0.1 = 1.4 ns
    # ratio 1.0 / 2.4 = 0.41667; front on 0.1 + 0.05 = 0.15 ns, off 0.15 + 0.08 = 0.23 ns
    terms = {"t_ls": 0.3e-9, "t_f": 2e-9, "t_latch": 0.1e-9, "recovery": 0.5e-9}
    found = pulse.predict(pulse.PulseGenerator(4, 5, 5.0), terms, GATES)
    assert found == pytest.approx({"tp": 1.02e-9, "t_min": 1.35e-9, "t_min_low": 1.4e-9, "tp_ratio": 1.0 / 2.4,
                                   "front_on": 0.15e-9, "front_off": 0.23e-9} | terms, rel=1e-9)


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
    assert recovery == pytest.approx(0.6e-9, rel=1e-12)
    assert pulse.hold_stages(4, {"a": recovery}, 2.0, {"a": FAST}) == 9
    assert pulse.hold_stages(4, {"a": recovery * (1 + 1e-9)}, 2.0, {"a": FAST}) == 11
    assert pulse.line_delay(7, FAST) < pulse.line_delay(4, FAST) + 2.0 * recovery


def test_hold_stages_without_recovery_start_one_stage_past_the_pulse_line():
    # 5 stages, 1.2 ns, outlast Tp 1.0 ns
    assert pulse.hold_stages(4, {"a": 0.0}, 2.0, {"a": FAST}) == 5


def test_hold_stages_up_to_the_longest_line():
    # 199 stages, 100 falls and 99 rises, give 49.7 ns; over Tp 1.0 ns with margin 2 that covers 24.35 ns
    longest = pulse.line_delay(pulse.MAX_STAGES - 1, FAST)
    assert longest == pytest.approx(49.7e-9, rel=1e-12)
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


# sized design from the committed facts

def test_committed_facts_give_the_built_lines_in_both_orders():
    for names in (NAMES, NAMES[::-1]):
        generator, _ = sized(names=names)
        assert generator == pulse.PulseGenerator(14, 19, LIDAR.pulse.stage_cap_side_um)


def test_committed_design_keeps_its_margins_at_every_corner():
    generator, terms = sized()
    for name in NAMES:
        one, logic = terms[name], LOGIC[name]
        t_p, t_min = pulse.line_delay(generator.pulse_stages, logic), pulse.line_delay(generator.hold_stages, logic)
        assert t_p >= LIDAR.pulse.margin * pulse.receiver_time(one["t_ls"], one["t_f"], one["t_latch"]), name
        assert t_min >= t_p + LIDAR.pulse.recovery_margin * one["recovery"], name


def needed_tp(terms):
    return {name: pulse.pulse_width_needed(LIDAR.pulse.margin, one["t_ls"], one["t_f"], one["t_latch"],
                                           max(one["blank_rise"], one["blank_fall"])) for name, one in terms.items()}


def test_committed_pulse_line_is_bound_by_ff_m40():
    # ff_m40 needs 2 x (0.20994 + 2.88927 + 0.10700) = 6.4124 ns, and 12 stages give 6 x (0.62847 + 0.38838) = 6.1011 ns
    # tt_125, the next nearest, needs 2 x (0.29266 + 2.38584 + 0.14362) = 5.6442 ns, and 12 stages give
    # 6 x (0.53891 + 0.42486) = 5.7826 ns
    _, terms = sized()
    needed = needed_tp(terms)
    assert needed["ff_m40"] == pytest.approx(6.4124e-9, rel=1e-4)
    assert pulse.line_delay(12, LOGIC["ff_m40"]) == pytest.approx(6.1011e-9, rel=1e-4)
    assert needed["tt_125"] == pytest.approx(5.6442e-9, rel=1e-4)
    assert pulse.line_delay(12, LOGIC["tt_125"]) == pytest.approx(5.7826e-9, rel=1e-4)
    short = [name for name in NAMES if pulse.line_delay(12, LOGIC[name]) < needed[name]]
    assert short == ["ff_m40"]
    assert all(pulse.line_delay(14, LOGIC[name]) >= needed[name] for name in NAMES)


def test_committed_hold_line_is_bound_by_ff_125():
    # ff_125's recovery: R_L 17.640 kohm x C_D 33.844 fF = 0.59702 ns, from its largest swing 4.57715 V (HS = 5 V)
    # to V_b 1.01696 V, x ln 4.50083 = 0.89808 ns
    # it needs Tp 7 x (0.31325 + 0.44827) = 5.3306 ns plus 2 x 0.89808 ns = 7.1268 ns
    # 19 stages give 10 x 0.31325 + 9 x 0.44827 = 7.1669 ns there, the least room of any corner (0.040 ns)
    # 17 stages give 9 x 0.31325 + 8 x 0.44827 = 6.4054 ns, 0.72 ns short, the most of the six corners they miss
    _, terms = sized()
    assert terms["ff_125"]["recovery"] == pytest.approx(0.89808e-9, rel=1e-4)

    def room(count, name):
        needed = pulse.line_delay(14, LOGIC[name]) + LIDAR.pulse.recovery_margin * terms[name]["recovery"]
        return pulse.line_delay(count, LOGIC[name]) - needed

    assert all(room(19, name) >= 0 for name in NAMES)
    assert min(NAMES, key=lambda name: room(19, name)) == "ff_125"
    assert room(19, "ff_125") == pytest.approx(0.0401e-9, abs=0.001e-9)
    short = [name for name in NAMES if room(17, name) < 0]
    assert short == ["tt_27", "tt_125", "ss_125", "ff_m40", "ff_125", "ss_125_low"]
    assert min(short, key=lambda name: room(17, name)) == "ff_125"
    assert pulse.line_delay(19, LOGIC["ff_125"]) == pytest.approx(7.1669e-9, rel=1e-4)
    assert pulse.line_delay(17, LOGIC["ff_125"]) == pytest.approx(6.4054e-9, rel=1e-4)


def test_committed_design_blanks_nothing():
    # R_L C_g is far under the window's least, so no ramp reaches a blocking depth (see test_sizing_receiver)
    _, terms = sized()
    assert all(one["blank_rise"] == one["blank_fall"] == 0.0 for one in terms.values())


def test_size_command_writes_the_committed_lines(tmp_path, monkeypatch):
    # the command reads the committed caches and must not start ngspice
    out = paths.Outputs("lidar_pulse", tmp_path)
    for corner in LIDAR.corners:
        seeds = {buffer_facts.path(corner, LIDAR.vboot, LIDAR.l_um, out.devices): CASES / "devices",
                 receiver_facts.path(corner, LIDAR, out.devices): CASES / "receiver_facts",
                 logic_facts.path(corner, LIDAR, out.devices): CASES / "logic_facts"}
        for path, cases in seeds.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(cases / f"{corner.name}.json", path)

    def refuse(deck, folder):
        raise AssertionError("ngspice was started although every cache was present")

    monkeypatch.setattr(spice, "run", refuse)
    command.size(LIDAR, out)
    table = json.loads(out.sizing.read_text())
    assert table["pulse"] == {"pulse_stages": 14, "hold_stages": 19, "cap_side_um": 5.0}
    generator, terms = sized()
    for name in NAMES:
        assert table["pulse_predicted"][name] == pytest.approx(pulse.predict(generator, terms[name], LOGIC[name]),
                                                               rel=1e-12), name


# limits inside size()

ROOM = pulse.TEST_PULSE - LIDAR.pulse_error_limit


def with_room(room):
    return dataclasses.replace(LIDAR, pulse_error_limit=pulse.TEST_PULSE - room)


def test_committed_room_is_17_ns():
    # 20 ns less the 3 ns ho_pulse limit
    assert ROOM == pytest.approx(17e-9, rel=1e-12)


@pytest.mark.parametrize("names", [["ss_125", "ff_125"], ["ff_125", "ss_125"]], ids=["ss-first", "ff-first"])
def test_size_fails_when_tp_and_recovery_pass_the_room(names):
    # these two corners give 12 and 17 stages
    # ss_125's recovery: R_L 22.012 kohm x C_D 34.246 fF = 0.75382 ns, from its largest swing 4.49930 V (HS = 5 V)
    # to V_b 1.09131 V, x ln 4.12286 = 1.06783 ns
    # at ss_125 Tp 6 x (0.59087 + 0.75802) + 0.18295 - 0.15467 = 8.1216 ns, and with the recovery 9.1894 ns
    # ss_125 holds a low level 9 x 0.75802 + 8 x 0.59087 + 0.20795 = 11.7571 ns, ff_125 only 6.6921 ns
    # the larger ho_pulse limit moves the room under ss_125's Tp and recovery, and above everything of ff_125
    generator, terms = sized(names=names)
    assert (generator.pulse_stages, generator.hold_stages) == (12, 17)
    assert terms["ss_125"]["recovery"] == pytest.approx(1.06783e-9, rel=1e-4)
    limit = pulse.set_width(12, LOGIC["ss_125"]) + terms["ss_125"]["recovery"]
    assert limit == pytest.approx(9.1894e-9, rel=1e-4)
    assert max(pulse.held_widths(17, LOGIC["ss_125"])) == pytest.approx(11.7571e-9, rel=1e-5)
    assert max(pulse.held_widths(17, LOGIC["ff_125"])) == pytest.approx(6.6921e-9, rel=1e-4)
    with pytest.raises(SizingError, match="at ss_125 Tp 8.12 ns and the recovery 1.07 ns pass 9.19 ns"):
        sized(with_room(limit * (1 - 1e-9)), names)

    # just above, the T_min check of ss_125 still stops it
    with pytest.raises(SizingError, match="at ss_125 T_min 11.8 ns passes 9.19 ns"):
        sized(with_room(limit * (1 + 1e-9)), names)


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["forward", "reversed"])
def test_size_fails_when_t_min_passes_the_room(names):
    # ss_125 holds a high level 10 x 0.59087 + 9 x 0.75802 + 0.36222 = 13.0931 ns
    # and a low one 9 x 0.59087 + 10 x 0.75802 + 0.20795 = 13.1060 ns, the longest; next is ss_m40's 10.7249 ns
    # the larger ho_pulse limit moves the room to either side of it
    assert pulse.held_widths(19, LOGIC["ss_125"]) == pytest.approx((13.0931e-9, 13.1060e-9), rel=1e-5)
    assert max(pulse.held_widths(19, LOGIC["ss_m40"])) == pytest.approx(10.7249e-9, rel=1e-5)
    t_min = max(pulse.held_widths(19, LOGIC["ss_125"]))
    sized(with_room(t_min * (1 + 1e-9)), names)
    with pytest.raises(SizingError, match="at ss_125 T_min 13.1 ns passes 13.1 ns or half a period"):
        sized(with_room(t_min * (1 - 1e-9)), names)


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]], ids=["forward", "reversed"])
def test_size_fails_when_t_min_passes_half_a_period(names):
    # a higher frequency moves only half a period, about 38.15 MHz for ss_125's 13.1060 ns, and leaves the 17 ns room
    t_min = max(pulse.held_widths(19, LOGIC["ss_125"]))
    sized(dataclasses.replace(LIDAR, freq=0.5 / (t_min * (1 + 1e-9))), names)
    with pytest.raises(SizingError, match="at ss_125 T_min 13.1 ns passes 17 ns or half a period"):
        sized(dataclasses.replace(LIDAR, freq=0.5 / (t_min * (1 - 1e-9))), names)


# paired with ff_125, which holds at most 6.6921 ns, either corner gives lines of 12 and 17 stages
# ss_125 holds a high level 9 x 0.59087 + 8 x 0.75802 + 0.36222 = 11.7442 ns and a low one 11.7571 ns
# ss_125_low holds a high level 9 x 0.44530 + 8 x 0.57160 + 0.36221 = 8.9427 ns and a low one
# 8 x 0.44530 + 9 x 0.57160 + 0.20793 = 8.9147 ns
@pytest.mark.parametrize("corner, level, widths, shown", [("ss_125", 1, (11.7442e-9, 11.7571e-9), "11.8"),
                                                          ("ss_125_low", 0, (8.9427e-9, 8.9147e-9), "8.94")],
                         ids=["low-binds", "high-binds"])
def test_size_checks_the_longer_held_level_against_half_a_period(corner, level, widths, shown):
    held = pulse.held_widths(17, LOGIC[corner])
    assert held == pytest.approx(widths, rel=1e-5)
    longer, shorter = held[level], held[1 - level]
    for names in ([corner, "ff_125"], ["ff_125", corner]):
        generator, _ = sized(names=names)
        assert (generator.pulse_stages, generator.hold_stages) == (12, 17)

        # half a period just under the longer level still covers the shorter one
        half = longer * (1 - 1e-9)
        assert shorter < half
        sized(dataclasses.replace(LIDAR, freq=0.5 / (longer * (1 + 1e-9))), names)
        with pytest.raises(SizingError, match=f"at {corner} T_min {shown} ns passes 17 ns or half a period"):
            sized(dataclasses.replace(LIDAR, freq=0.5 / half), names)


def test_size_fails_when_the_predicted_t_min_passes_half_a_period():
    # 38.76 MHz puts half a period at 12.9 ns, between the line's 12.73 ns and the predicted 13.09 ns at ss_125
    # (13.11 ns for a low level)
    generator, terms = sized()
    predicted = pulse.predict(generator, terms["ss_125"], LOGIC["ss_125"])
    assert predicted["t_min"] == pytest.approx(13.0931e-9, rel=1e-5)
    assert predicted["t_min_low"] == pytest.approx(13.1060e-9, rel=1e-5)
    assert pulse.line_delay(19, LOGIC["ss_125"]) == pytest.approx(12.7309e-9, rel=1e-5)
    with pytest.raises(SizingError, match="at ss_125 T_min 13.1 ns passes 17 ns or half a period"):
        sized(dataclasses.replace(LIDAR, freq=0.5 / 12.9e-9))


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_hold_stages_hold_a_low_level_as_long_as_a_high_one(rise, fall):
    # Tp of 2 stages is 0.8 ns, and 0.8 + 2 x 0.6 ns asks 2.0 ns of both levels
    # 5 stages give 2.1 ns for one input edge and 1.9 ns for the other, 7 stages 2.9 and 2.7 ns
    logic = {"a": {"stage_rise": rise, "stage_fall": fall}}
    assert pulse.hold_stages(2, {"a": 0.6e-9}, 2.0, logic) == 7
