"""Tests of the receiver's stage models against hand calculations on made-up tables."""

import dataclasses
import math
import sys
from pathlib import Path

import pytest

from predriver import config, paths
from predriver.sizing import buffer, gate, latch, level_shift, receiver
from predriver.sizing import filter as pulse_filter
from predriver.sizing.buffer import SizingError, Stage

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import hand_sizes  # noqa: E402

LIDAR = config.load(paths.config_file("lidar_pulse"))
HAND = dataclasses.replace(LIDAR, receiver=hand_sizes.RECEIVER)  # vboot 5 V, cload 10 pF
MOS = hand_sizes.MOS
HAND_LATCH = latch.Latch(1.0, 4.0)
FIRST = Stage("s1", "IN", "n1", 1.0, 2.19, 1.0, 1, 2.19, 1)
STEP = level_shift.STEP


def grid(function, step, rows, columns):
    """A gate table [vout][vin] of function(vin, vout) on a grid of step volts."""
    return [[function(column * step, row * step) for column in range(columns)] for row in range(rows)]


def accepting(depth, vboot=5.0, current=1.0, step=0.05):
    """An accepting NOR that switches hard once D is depth below HB: current x (1 - OK / vboot) with D - HS under
    vboot - depth, nothing above it."""
    return grid(lambda vin, vout: current * (1 - vout / vboot) if vin < vboot - depth - 1e-9 else 0.0, step,
                round(vboot / step) + 1, round(vboot / step) + 1)


def shifter_facts(pair=1e-4, follower=None, depth=2.2):
    """A pair of constant current at every Vds, a follower that is off unless given, an accepting NOR of depth, and a
    pair gate table linear in VGS at both drain biases."""
    linear = [1e-6 * k for k in range(37)]  # 0 to 1.8 V in 0.05 V steps
    return {"pair_vds_step": 0.1, "pair_i_per_um": {"0.5": [pair] * 106},
            "follower_step": 0.05, "follower_i_per_um": [0.0] * 101 if follower is None else follower,
            "gate_step": 0.05, "accept_i": accepting(depth),
            "pair_gate_step": 0.05, "pair_gate_vds": [5.0, 10.0], "pair_gate_i_per_um": {"0.5": [linear, linear]}}


# gate tables

# 1 + 2 i + 5 j + 4 i j uA at column i (vin = 0.5 i V) and row j (vout = 0.5 j V): bilinear, so exact between points
TABLE = grid(lambda vin, vout: 1e-6 * (1 + 4 * vin + 10 * vout + 16 * vin * vout), 0.5, 3, 4)


def test_gate_current_on_the_grid_points():
    # i = 2, j = 1: 1 + 4 + 5 + 8 = 18 uA; i = 3, j = 0: 7 uA; i = 0, j = 2: 11 uA
    assert TABLE[1][2] == pytest.approx(18e-6, rel=1e-12, abs=0)
    assert gate.gate_current(TABLE, 0.5, 1.0, 0.5) == pytest.approx(18e-6, rel=1e-12, abs=0)
    assert gate.gate_current(TABLE, 0.5, 1.5, 0.0) == pytest.approx(7e-6, rel=1e-6, abs=0)
    assert gate.gate_current(TABLE, 0.5, 0.0, 1.0) == pytest.approx(11e-6, rel=1e-6, abs=0)


def test_gate_current_between_the_points():
    # vin 0.25, vout 0.75 V: i = 0.5, j = 1.5, 1 + 1 + 7.5 + 3 = 12.5 uA
    assert gate.gate_current(TABLE, 0.5, 0.25, 0.75) == pytest.approx(12.5e-6, rel=1e-12, abs=0)
    # the step comes from the caller: on a 1 V grid vin 0.5 and vout 1.5 V are the same point
    assert gate.gate_current(TABLE, 1.0, 0.5, 1.5) == pytest.approx(12.5e-6, rel=1e-12, abs=0)


def test_gate_current_with_vin_and_vout_swapped_differs():
    # vin 0.75, vout 0.25 V: i = 1.5, j = 0.5, 1 + 3 + 2.5 + 3 = 9.5 uA, against 12.5 uA the other way
    assert gate.gate_current(TABLE, 0.5, 0.75, 0.25) == pytest.approx(9.5e-6, rel=1e-12, abs=0)
    assert gate.gate_current(TABLE, 0.5, 0.25, 0.75) != pytest.approx(gate.gate_current(TABLE, 0.5, 0.75, 0.25))


def test_gate_current_clamps_outside_the_grid():
    # the grid runs to vin 1.5 V (i = 3) and vout 1 V (j = 2): 1 + 6 + 10 + 24 = 41 uA at the far corner
    assert gate.gate_current(TABLE, 0.5, 9.0, 9.0) == pytest.approx(41e-6, rel=1e-6, abs=0)
    assert gate.gate_current(TABLE, 0.5, -1.0, -1.0) == pytest.approx(1e-6, rel=1e-12, abs=0)
    # vin past the grid, vout 0.25 V: i = 3, j = 0.5, 1 + 6 + 2.5 + 6 = 15.5 uA
    assert gate.gate_current(TABLE, 0.5, 9.0, 0.25) == pytest.approx(15.5e-6, rel=1e-6, abs=0)
    # vout past the grid, vin 0.25 V: i = 0.5, j = 2, 1 + 1 + 10 + 4 = 16 uA
    assert gate.gate_current(TABLE, 0.5, 0.25, 9.0) == pytest.approx(16e-6, rel=1e-6, abs=0)


def test_output_edge_by_hand():
    # 0.8 x 5 V / 10 V/ns = 0.4 ns
    assert gate.output_edge(10e9, 5.0) == pytest.approx(0.4e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("slope", [0.0, -10e9, math.nan])
def test_output_edge_without_a_positive_slope_fails(slope):
    with pytest.raises(SizingError, match="gives no edge"):
        gate.output_edge(slope, 5.0)


def test_ramp_time_by_hand():
    # a 10-90 % edge of 0.16 ns is a 0.2 ns ramp, as the stage bench drives SET
    assert gate.ramp_time(0.16e-9) == pytest.approx(0.2e-9, rel=1e-12, abs=0)
    assert gate.ramp_time(receiver.BENCH_EDGE) == pytest.approx(0.2e-9, rel=1e-12, abs=0)


def test_filter_ramp_by_hand():
    # 5 V (1 - exp(-t / 1 ns)): half swing at 1 ns x ln 2, 3.16060 V at 1 ns
    assert gate.filter_ramp(5.0, 1e-9, 0.0) == 0.0
    assert gate.filter_ramp(5.0, 1e-9, 1e-9 * math.log(2)) == pytest.approx(2.5, rel=1e-12)
    assert gate.filter_ramp(5.0, 1e-9, 1e-9) == pytest.approx(3.16060, rel=1e-5)


# pair gate drive

def test_set_gate_by_hand():
    # a 0.2 ns ramp to 1.8 V: 0.45 V at 50 ps; nothing before the edge, 1.8 V after it
    assert level_shift.set_gate(1.8, 0.2e-9, -0.1e-9) == 0.0
    assert level_shift.set_gate(1.8, 0.2e-9, 0.05e-9) == pytest.approx(0.45, rel=1e-12)
    assert level_shift.set_gate(1.8, 0.2e-9, 0.2e-9) == pytest.approx(1.8, rel=1e-12)
    assert level_shift.set_gate(1.8, 0.2e-9, 1e-9) == pytest.approx(1.8, rel=1e-12)
    # no ramp is a step
    assert level_shift.set_gate(1.8, 0.0, 0.0) == 1.8


# the pair's current per um over VGS in 0.5 V steps, at Vds = 5 V (quadratic) and 10 V
GATE_FACTS = {"pair_gate_step": 0.5, "pair_gate_vds": [5.0, 10.0],
              "pair_gate_i_per_um": {"0.5": [[0.0, 1e-6, 4e-6, 9e-6, 16e-6], [0.0, 2e-6, 6e-6, 12e-6, 20e-6]]}}


def test_pair_drive_share_by_hand():
    # VDD 2 V: 4 / 16 = 0.25 at 5 V, 6 / 20 = 0.3 at 10 V, and halfway between at 7.5 V
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 2.0, 5.0) == pytest.approx(0.25, rel=1e-12)
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 2.0, 10.0) == pytest.approx(0.3, rel=1e-12)
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 2.0, 7.5) == pytest.approx(0.275, rel=1e-12)
    # the end biases hold outside them
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 2.0, 2.0) == pytest.approx(0.25, rel=1e-12)
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 2.0, 20.0) == pytest.approx(0.3, rel=1e-12)
    # VGS 0.75 V between points: 2.5 / 16 = 0.15625; VDD 1.8 V between points: 4 / 13.2 = 0.30303
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 0.75, 2.0, 5.0) == pytest.approx(0.15625, rel=1e-12)
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.0, 1.8, 5.0) == pytest.approx(4 / 13.2, rel=1e-12)
    assert level_shift.pair_drive_share(GATE_FACTS, 0.5, 1.8, 1.8, 5.0) == pytest.approx(1.0, rel=1e-12)


def test_pair_drive_share_at_a_length_without_a_table_fails():
    with pytest.raises(SizingError, match="no pair gate facts at L = 0.6 um"):
        level_shift.pair_drive_share(GATE_FACTS, 0.6, 1.0, 2.0, 5.0)


# level shift delay

def delay(one, hs, rise=0.0, c_drain=30e-15):
    """t_LS of a 2 um pair into 20 kohm, OK at 1 fF behind 1 Tohm, SET to 1.8 V."""
    return level_shift.level_shift_delay(one, (2.0, 0.5, 2.0), 20e3, c_drain, hs, 5.0, 1.8, rise, 1e-15, 1e12)


@pytest.mark.parametrize("hs", [0.0, 5.0])
def test_level_shift_delay_against_the_closed_form(hs):
    # 2 um x 0.1 mA/um into 20 kohm swings dV = 4 V, R C = 20 kohm x 30 fF = 0.6 ns, and SET is a step
    # D falls as dV (1 - exp(-t / R C)) and reaches 2.2 V at 0.6 ns x ln(4 / 1.8) = 0.47910 ns; the 1 A NOR then
    # charges OK to half swing within a step, and HS moves every node alike
    assert delay(shifter_facts(), hs) == pytest.approx(0.6e-9 * math.log(4.0 / 1.8), abs=4 * STEP)
    # a shallower depth of 1.6 V: 0.6 ns x ln(4 / 2.4) = 0.30649 ns
    assert delay(shifter_facts(depth=1.6), hs) == pytest.approx(0.6e-9 * math.log(4.0 / 2.4), abs=4 * STEP)


@pytest.mark.parametrize("hs", [0.0, 5.0])
def test_level_shift_delay_of_a_ramped_set_adds_about_half_its_ramp(hs):
    # with the share linear in VGS a ramp of T is the step response averaged over T, so past T
    # dV - x = dV exp(-t / tau) (exp(T / tau) - 1) tau / T, and the depth comes tau ln((exp(T / tau) - 1) tau / T)
    # after the step's 0.47910 ns; T = 0.3 ns and tau = 0.6 ns give 0.6 ns x ln(1.29744) = 0.15624 ns, about
    # T / 2; from SET at half swing t_LS is 0.47910 + 0.15624 - 0.15 = 0.48534 ns
    step = delay(shifter_facts(), hs)
    ramped = delay(shifter_facts(), hs, rise=0.3e-9)
    assert ramped == pytest.approx(0.48534e-9, abs=4 * STEP)
    assert ramped + 0.15e-9 - step == pytest.approx(0.15624e-9, abs=4 * STEP)
    assert ramped + 0.15e-9 - step == pytest.approx(0.15e-9, rel=0.05, abs=0)


def test_level_shift_delay_of_a_swing_short_of_the_depth_is_infinite():
    # dV = 4 V never reaches 4.1 V
    assert delay(shifter_facts(depth=4.1), 0.0) == math.inf
    # a 2 um follower of 1e-3 A/V/um below 2 V holds D at 5 - y + 40 (2 - y) = 4, y = 81 / 41 = 1.97561 V, a
    # swing of 3.02439 V, short of 3.5 V; without it D reaches 3.5 V at 0.6 ns x ln(4 / 0.5) = 1.24766 ns
    held = shifter_facts(follower=[1e-3 * max(2.0 - 0.05 * k, 0.0) for k in range(101)], depth=3.5)
    assert level_shift.settled_swing(held, (2.0, 0.5, 2.0), 20e3, 0.0, 5.0) == pytest.approx(5 - 81 / 41, rel=1e-6)
    assert delay(held, 0.0) == math.inf
    assert delay(shifter_facts(depth=3.5), 0.0) == pytest.approx(0.6e-9 * math.log(8.0), abs=4 * STEP)


def test_level_shift_delay_of_ok_against_the_filter_resistor():
    # D falls within 20 kohm x 1 fF x ln(4 / 1.8) = 16 ps; then a NOR of a constant 0.1 mA charges OK at 10 fF
    # against R_f = 40 kohm towards 4 V, and OK crosses 2.5 V after 0.4 ns x ln(4 / 1.5) = 0.39233 ns, 0.40830 ns
    # in all; against 20 kohm OK settles at 2 V and never crosses
    one = shifter_facts() | {"accept_i": grid(lambda vin, vout: 1e-4 if vin < 2.8 - 1e-9 else 0.0, 0.05, 101, 101)}
    delay = level_shift.level_shift_delay(one, (2.0, 0.5, 2.0), 20e3, 1e-15, 0.0, 5.0, 1.8, 0.0, 10e-15, 40e3)
    assert delay == pytest.approx(0.40830e-9, abs=4 * STEP)
    assert level_shift.level_shift_delay(one, (2.0, 0.5, 2.0), 20e3, 1e-15, 0.0, 5.0, 1.8, 0.0, 10e-15,
                                         20e3) == math.inf


def test_accepting_capacitance_by_hand():
    # the NOR's drains 2 x 1 um x 0.6 fF/um + 6 um x 0.5 fF/um = 4.2 fF, half of 50 um x 0.03 fF/um of R_f's body
    # 0.75 fF, and wiring: 2 fF from the configuration, 6.95 fF; none, 4.95 fF; 5 fF, 9.95 fF
    one = {"c_res_per_um": 3e-17}
    assert level_shift.accepting_capacitance(HAND, 50.0, MOS, one) == pytest.approx(6.95e-15, rel=1e-9, abs=0)
    assert level_shift.accepting_capacitance(HAND, 50.0, MOS, one, 0.0) == pytest.approx(4.95e-15, rel=1e-9, abs=0)
    assert level_shift.accepting_capacitance(HAND, 50.0, MOS, one, 5e-15) == pytest.approx(9.95e-15, rel=1e-9, abs=0)


def test_ground_and_drain_capacitance_take_the_given_wire():
    # as in test_sizing_receiver, C_g 5.06 fF and C_D 30.28 fF with 2 fF of wiring: 3.06 and 28.28 fF without
    one = {"c_res_per_um": 3e-17}
    assert level_shift.ground_capacitance(HAND, 22.0, MOS, one, 0.0) == pytest.approx(3.06e-15, rel=1e-9, abs=0)
    assert level_shift.drain_capacitance(HAND, 22.0, 3.0, MOS, one, 0.0) == pytest.approx(28.28e-15, rel=1e-9, abs=0)
    assert level_shift.drain_capacitance(HAND, 22.0, 3.0, MOS, one, 7e-15) == pytest.approx(35.28e-15, rel=1e-9, abs=0)


# filter

# 0.1 mA x (10 - j) (10 - i) / 10 at vin = 0.5 i V and vout = 0.5 j V
PULL_UP = {"gate_step": 0.5, "accept_i": grid(lambda vin, vout: 1e-5 * (10 - 2 * vout) * (10 - 2 * vin), 0.5, 11, 11)}


def test_pull_up_resistance_by_hand():
    # D 1 V over HS, OK at 5 - 0.5 = 4.5 V: 0.1 mA x 1 x 8 / 10 = 80 uA, so 0.5 V / 80 uA = 6.25 kohm
    assert pulse_filter.pull_up_resistance(PULL_UP, 1.0, 5.0) == pytest.approx(6.25e3, rel=1e-9)
    # D 0.75 V over HS: 85 uA, 5.88235 kohm; at 4.5 V, OK at 4 V: 0.1 mA x 2 x 8 / 10 = 160 uA, 3.125 kohm
    assert pulse_filter.pull_up_resistance(PULL_UP, 0.75, 5.0) == pytest.approx(0.5 / 85e-6, rel=1e-9, abs=0)
    assert pulse_filter.pull_up_resistance(PULL_UP, 1.0, 4.5) == pytest.approx(3.125e3, rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_pull_up_resistance_of_a_gate_without_current_fails(current):
    table = {"gate_step": 0.5, "accept_i": grid(lambda vin, vout: current, 0.5, 11, 11)}
    with pytest.raises(SizingError, match="the accepting NOR drives no current with D 1 V above HS"):
        pulse_filter.pull_up_resistance(table, 1.0, 5.0)


def test_filter_time_constant_by_hand():
    # (50 + 5 kohm) x (50 fF + 7 fF + 2 fF / 2 + 1 fF) = 55 kohm x 59 fF = 3.245 ns; 50 kohm x 58 fF = 2.9 ns bare
    with_pull_up = pulse_filter.filter_time_constant(50e3, 5e3, 50e-15, 7e-15, 2e-15, 1e-15)
    bare = pulse_filter.filter_time_constant(50e3, 0.0, 50e-15, 7e-15, 2e-15, 0.0)
    assert with_pull_up == pytest.approx(3.245e-9, rel=1e-12, abs=0)
    assert bare == pytest.approx(2.9e-9, rel=1e-12, abs=0)


def test_filter_delay_by_hand():
    # half swing at tau ln 2: 3.245 ns x 0.693147 = 2.24926 ns
    assert pulse_filter.filter_delay(3.245e-9) == pytest.approx(2.24926e-9, rel=1e-5, abs=0)


def test_side_time_constants_by_hand():
    # R_f 1000 + 50 um x 1000 ohm/um = 51 kohm, with a 5 kohm pull-up 56 kohm
    # C_f two squares of 2 fF/um2 x 25 um2 + 0.1 fF/um x 20 um = 52 fF in series, 26 fF, half of 1.5 fF of body,
    # 1 fF of wiring
    # set side into the NOR2: 1 x 1.6 + 4 x 1.4 = 7.2 fF, 56 kohm x 34.95 fF = 1.9572 ns
    # reset side into the NOR3 (pfets 6 um): 1 x 1.6 + 6 x 1.4 = 10 fF, 56 kohm x 37.75 fF = 2.114 ns, the heavier
    one = {"rsh_per_um": 1000.0, "r_heads": 1000.0, "c_res_per_um": 3e-17, "c_mim_area": 2e-15,
           "c_mim_perimeter": 1e-16}
    set_side, reset_side = pulse_filter.side_time_constants(HAND, pulse_filter.Filter(5.0, 50.0, 1.5e-9, 6.0),
                                                            HAND_LATCH, MOS, one, 5e3, 1e-15)
    assert set_side == pytest.approx(1.9572e-9, rel=1e-9, abs=0)
    assert reset_side == pytest.approx(2.114e-9, rel=1e-9, abs=0)
    assert reset_side > set_side


def filter_facts(rsh_per_um):
    return {"rsh_per_um": rsh_per_um, "r_heads": 1000.0, "c_res_per_um": 3e-17, "c_mim_area": 2e-15,
            "c_mim_perimeter": 1e-16, "v_block": 1.2, "v_accept": 2.2}


def set_side_delay(length, one):
    trial = pulse_filter.Filter(5.0, length, 0.0, 6.0)
    return pulse_filter.filter_delay(pulse_filter.side_time_constants(HAND, trial, HAND_LATCH, MOS, one, 0.0, 0.0)[0])


@pytest.mark.parametrize("binding", ["a", "b"])
def test_filter_size_at_the_exact_boundary_in_both_orders(binding):
    # the target is set, through the filter margin, to exactly t_f of the 800 ohm/um corner at 77.5 um,
    # 63.0 kohm x (26 + 7.2 + 1.1625) fF x ln 2 = 63.0 kohm x 34.3625 fF x ln 2 = 1.50055 ns; 1000 ohm/um meets it
    # from 62.5 um (63.5 kohm x 34.1375 fF x ln 2 = 1.50256 ns)
    long, short = filter_facts(800.0), filter_facts(1000.0)
    boundary = set_side_delay(77.5, long)
    assert boundary == pytest.approx(1.50055e-9, rel=1e-5, abs=0)
    glitch = pulse_filter.glitch_duration(HAND.vboot, HAND.receiver.slew)
    margin = boundary / glitch
    while pulse_filter.filter_delay_min(margin, glitch) < boundary:
        margin = math.nextafter(margin, math.inf)
    while pulse_filter.filter_delay_min(margin, glitch) > boundary:
        margin = math.nextafter(margin, 0.0)
    assert pulse_filter.filter_delay_min(margin, glitch) == boundary
    exact = dataclasses.replace(HAND, receiver=dataclasses.replace(HAND.receiver, filter_margin=margin))
    past = dataclasses.replace(HAND, receiver=dataclasses.replace(HAND.receiver,
                                                                    filter_margin=math.nextafter(margin, math.inf)))
    corners = {"a": long, "b": short} if binding == "a" else {"a": short, "b": long}
    for order in (corners, dict(reversed(corners.items()))):
        mos = {name: MOS for name in order}
        assert pulse_filter.size(exact, HAND_LATCH, mos, order).res_l_um == 77.5
        assert pulse_filter.size(past, HAND_LATCH, mos, order).res_l_um == 78.0
    # one step under misses
    assert set_side_delay(77.0, long) < boundary


# latch nodes

def test_latch_input_capacitances_by_hand():
    # NOR2 input 1 x 1.6 + 4 x 1.4 = 7.2 fF; NOR3 pfets 1.5 x 4 = 6 um, so 1 x 1.6 + 6 x 1.4 = 10 fF
    assert latch.nor3_pfet_width(4.0) == 6.0
    assert latch.set_input_capacitance(HAND_LATCH, MOS) == pytest.approx(7.2e-15, rel=1e-12, abs=0)
    assert latch.reset_input_capacitance(HAND_LATCH, MOS) == pytest.approx(10e-15, rel=1e-12, abs=0)


def test_qb_capacitance_by_hand():
    # NOR2 drains 2 x 1 x 0.6 + 4 x 0.5 = 3.2 fF, NOR3 input 10 fF, half of the inner node's 2 x 4 x 0.5 = 4 fF,
    # so 15.2 fF, and 16.2 fF with 1 fF of wiring
    assert latch.qb_capacitance(HAND_LATCH, MOS, 0.0) == pytest.approx(15.2e-15, rel=1e-12, abs=0)
    assert latch.qb_capacitance(HAND_LATCH, MOS, 1e-15) == pytest.approx(16.2e-15, rel=1e-12, abs=0)


def test_q_capacitance_by_hand_rising_and_falling():
    # NOR3 drains 3 x 1 x 0.6 + 6 x 0.5 = 4.8 fF, NOR2 input 7.2 fF, buffer 1 x 1.6 + 2.19 x 1.4 = 4.666 fF,
    # 16.666 fF; each NOR3 inner node holds 2 x 6 x 0.5 = 6 fF
    # rising, both inner nodes: 16.666 + 12 = 28.666 fF; falling, half of the one next to Q: 16.666 + 3 = 19.666 fF
    rising = latch.q_capacitance(HAND_LATCH, FIRST, MOS, 0.0, True)
    falling = latch.q_capacitance(HAND_LATCH, FIRST, MOS, 0.0, False)
    assert rising == pytest.approx(28.666e-15, rel=1e-9, abs=0)
    assert falling == pytest.approx(19.666e-15, rel=1e-9, abs=0)
    assert latch.q_capacitance(HAND_LATCH, FIRST, MOS, 1e-15, True) == pytest.approx(29.666e-15, rel=1e-9, abs=0)


# linear gates on a 0.25 V grid: the NOR2 sinks 10 uA/V x S from QB into 10 fF (1 / ns), the NOR3 sources
# 40 uA/V x (5 V - QB) into Q at 10 fF (4 / ns), and on reset sinks 10 uA/V x R from Q at 10 fF (1 / ns)
LATCH_STEP = 0.25


def latch_facts(set_gain=10e-6, rise_gain=40e-6, reset_gain=10e-6, step=LATCH_STEP):
    points = round(5.0 / step) + 1
    return {"gate_step": step,
            "latch_set_i": grid(lambda vin, vout: -set_gain * vin, step, points, points),
            "latch_rise_i": grid(lambda vin, vout: rise_gain * (5.0 - vin), step, points, points),
            "latch_reset_i": grid(lambda vin, vout: -reset_gain * vin, step, points, points)}


def test_set_delay_of_linear_gates_by_hand():
    # S = 5 (1 - exp(-t)) with t in ns and tau 1 ns: QB = 5 - 5 (t - 1 + exp(-t)),
    # Q = 4 x 5 x (t^2 / 2 - t + 1 - exp(-t)), which reaches 2.5 V at t = 0.98031 ns with QB at 3.22247 V
    # t_latch = 0.98031 - ln 2 = 0.28717 ns; Q's slope there 4 / ns x (5 - 3.22247) V = 7.11013 V/ns
    t_latch, slope = latch.set_delay(latch_facts(), 5.0, 1e-9, 10e-15, 10e-15)
    assert t_latch == pytest.approx(0.28717e-9, abs=3 * latch.STEP)
    assert slope == pytest.approx(7.11013e9, rel=0.01)


def test_reset_delay_of_a_linear_gate_by_hand():
    # R = 5 (1 - exp(-t)): Q = 5 - 5 (t - 1 + exp(-t)) reaches 2.5 V at t = 1.19829 ns
    # t_latch = 1.19829 - ln 2 = 0.50514 ns; Q's slope there 5 (1 - exp(-1.19829)) = 3.49145 V/ns
    t_latch, slope = latch.reset_delay(latch_facts(), 5.0, 1e-9, 10e-15)
    assert t_latch == pytest.approx(0.50514e-9, abs=3 * latch.STEP)
    assert slope == pytest.approx(3.49145e9, rel=0.01)


@pytest.mark.parametrize("dead", ["set_gain", "rise_gain"])
def test_set_delay_of_a_latch_that_never_sets_fails(dead):
    with pytest.raises(SizingError, match="the latch does not set within 20 ns"):
        latch.set_delay(latch_facts(**{dead: 0.0}), 5.0, 1e-9, 10e-15, 10e-15)


def test_reset_delay_of_a_latch_that_never_resets_fails():
    with pytest.raises(SizingError, match="the latch does not reset within 20 ns"):
        latch.reset_delay(latch_facts(reset_gain=0.0), 5.0, 1e-9, 10e-15)


# the receiver composed

def receiver_facts_one():
    """A 4 um pair of 50 uA/um into 20 kohm (dV = 4 V), no follower, a 1 A accepting NOR at 2.2 V and the linear
    latch, on one 0.05 V grid."""
    return shifter_facts(pair=5e-5) | filter_facts(1000.0) | latch_facts(step=0.05)


HAND_SHIFTER = level_shift.LevelShift(4.0, 0.5, 19.0, 0.0, 5.0, {"nominal": [3.08, 4.8], "low": [2.8, 4.3]},
                                      (0.0, 1.0), 0.0, 0.0, False)
CHAIN = [FIRST, Stage("s2", "n1", "OUT", 10.0, 20.0, 10.0, 1, 20.0, 1)]
PARTS = (HAND_SHIFTER, pulse_filter.Filter(5.0, 50.0, 1.5e-9, 6.0), HAND_LATCH, CHAIN)


def test_receiver_figures_by_hand():
    # R_L 1000 + 19 um x 1000 ohm/um = 20 kohm, dV = 4 x 50 uA x 20 kohm = 4 V, D settles 1 V over HS
    # C_D = 4 x 0.6 + 19 x 0.03 = 2.97 fF to GND and 23.42 fF floating without a follower, 26.39 fF, so
    # tau 0.52780 ns; the bench's 0.2 ns ramp gives 0.52780 x ln(4 / 1.8) + 0.52780 x ln((exp(0.2 / 0.52780) - 1)
    # x 0.52780 / 0.2) - 0.1 = 0.42145 + 0.10315 - 0.1 = 0.42461 ns at both HS
    # pull-up at D 1 V over HS and OK at 4.5 V: 1 A x 0.1 = 0.1 A, 5 ohm; R_f 51 kohm and C_f 26 fF (two 52 fF
    # squares in series)
    # set side: 51.005 kohm x (26 + 7.2 + 0.75) fF = 1.73162 ns, t_f 1.20027 ns
    # reset side: 51.005 kohm x (26 + 10 + 0.75) fF = 1.87443 ns, t_f 1.29926 ns
    one = receiver_facts_one()
    found = receiver.figures(HAND, PARTS, MOS, one, "nominal", 1.8, receiver.BENCH_EDGE, 0.0)
    for hs in ("0", "5"):
        assert found[f"t_ls_hs{hs}"] == pytest.approx(0.42461e-9, abs=4 * STEP)
    assert found["t_f"] == pytest.approx(1.20027e-9, rel=1e-5, abs=0)
    assert found["t_f_reset"] == pytest.approx(1.29926e-9, rel=1e-5, abs=0)

    # the latch against the filter's ramps, into QB 15.2 fF and Q 28.666 fF rising, 19.666 fF falling
    t_latch, rising = latch.set_delay(one, 5.0, 1.73162e-9, 15.2e-15, 28.666e-15)
    t_latch_reset, falling = latch.reset_delay(one, 5.0, 1.87443e-9, 19.666e-15)
    assert found["t_latch"] == pytest.approx(t_latch, abs=2 * latch.STEP)
    assert found["t_latch_reset"] == pytest.approx(t_latch_reset, abs=2 * latch.STEP)
    assert found["q_rise"] == pytest.approx(0.8 * 5.0 / rising, rel=1e-3, abs=0)
    assert found["q_fall"] == pytest.approx(0.8 * 5.0 / falling, rel=1e-3, abs=0)

    # the HO buffer behind Q's edges, then the sums at each HS
    on = buffer.predict(CHAIN, HAND.cload, 5.0, found["q_rise"], MOS)
    off = buffer.predict(CHAIN, HAND.cload, 5.0, found["q_fall"], MOS)
    assert found["buffer_on"] == pytest.approx(on["delay_on"], rel=1e-12, abs=0)
    assert found["buffer_off"] == pytest.approx(off["delay_off"], rel=1e-12, abs=0)
    assert (found["rise"], found["fall"]) == pytest.approx((on["rise"], off["fall"]), rel=1e-12, abs=0)
    for hs in ("0", "5"):
        assert found[f"delay_on_hs{hs}"] == pytest.approx(
            found[f"t_ls_hs{hs}"] + found["t_f"] + found["t_latch"] + found["buffer_on"], rel=1e-12, abs=0)
        assert found[f"delay_off_hs{hs}"] == pytest.approx(
            found[f"t_ls_hs{hs}"] + found["t_f_reset"] + found["t_latch_reset"] + found["buffer_off"], rel=1e-12, abs=0)


def test_receiver_figures_count_the_wiring_on_every_floating_net():
    # 5 fF more on D (tau 0.62780 ns), on OK and on each filter node: the set side 51.005 kohm x 38.95 fF =
    # 1.98664 ns, t_f 1.37704 ns; t_LS 0.62780 x (ln(4 / 1.8) + ln((exp(0.2 / 0.62780) - 1) x 0.62780 / 0.2))
    # - 0.1 = 0.50131 + 0.10275 - 0.1 = 0.50406 ns
    found = receiver.figures(HAND, PARTS, MOS, receiver_facts_one(), "nominal", 1.8, receiver.BENCH_EDGE, 5e-15)
    assert found["t_f"] == pytest.approx(1.37704e-9, rel=1e-5, abs=0)
    assert found["t_ls_hs0"] == pytest.approx(0.50406e-9, abs=4 * STEP)


def test_supply_gate_drive_of_each_supply():
    corner = LIDAR.corners[0]
    assert receiver.supply_gate_drive(LIDAR, corner, "nominal") == corner.vdd == 1.8
    assert receiver.supply_gate_drive(LIDAR, corner, "low") == LIDAR.vdd_low == 1.62
