"""Tests of predriver.facts.receiver and of the corner model lines on hand-made sweeps and the committed facts."""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from predriver import config, netlist, paths, spice
from predriver.facts import receiver as receiver_facts
from predriver.facts.receiver import FactError
from predriver.sizing import latch

CASES = Path(__file__).resolve().parent / "cases" / "receiver_facts"
LIDAR = config.load(paths.config_file("lidar_pulse"))
SWING = LIDAR.vboot
LOW_SWING = LIDAR.vboot_low
CORNERS = [corner.name for corner in LIDAR.corners]


def committed(name):
    return receiver_facts.read(CASES / f"{name}.json", SWING, LOW_SWING)


def good(**change):
    return committed("tt_27") | change


def good_low(**change):
    """The committed tt_27 facts with change made to those at the low supply."""
    facts = committed("tt_27")
    return facts | {"low": facts["low"] | change}


def corner(name):
    return next(one for one in LIDAR.corners if one.name == name)


# hand-made sweeps

VOLTS = np.arange(0.0, 10.5 + 0.05, 0.1)
SLOPES = [1e-3 * (k + 1) for k in range(len(receiver_facts.PAIR_LENGTHS_UM))]  # A/V of the pair


def sweep(volts=VOLTS, slopes=SLOPES):
    """Rows as wrdata writes them, a volts column before every current."""
    return [[value for slope in slopes for value in (v, slope * v)] for v in volts]


RESISTANCES = [11e3, 21e3]  # ohm at 10 and 20 um
CHARGES = {"res": [-2.5e-15, -4.0e-15], "mim": [260e-15, 1020e-15]}  # C at 5 V
CROSSINGS = {"block": 3.8, "accept": 2.8, "latch": 2.5}  # V above 0

# follower of W = 10 um on REF: 1 mA at its source = HS, falling by 0.5 mA/V to nothing at 2 V
FOLLOWER_VOLTS = np.arange(0.0, 5.0 + 0.025, 0.05)


def follower_rows(volts=FOLLOWER_VOLTS, at_hs=1e-3, slope=5e-4):
    """Rows as wrdata writes them: the source voltage and the current into the follower's drain."""
    return [[v, max(at_hs - slope * v, 0.0)] for v in volts]


# REF 1.8 V over HS; ngspice gives the bias current and the gate charge as negative numbers
LIMITER = receiver_facts.limiter_from(SWING, follower_rows(), 1.8, -4e-6, -18.5e-15)

# stage tables: each gate k drives (k + 1) x 0.1 mA/V x (swing - 2 vin - vout) into its output, which is not
# symmetric in vin and vout, so a transposed grid shows, and each gate has its own scale, so a swapped one shows
PAIR_W = LIDAR.receiver.pair_w_um
GATES = len(receiver_facts.STAGE_GATES)


def gate_made(k, vin, vout, swing=SWING):
    return (k + 1) * 1e-4 * (swing - 2 * vin - vout)


def gate_rows(swing=SWING, inputs=None, outputs=None):
    """Rows as wrdata writes the nested sweep: the input inner, a volts column before every current, and ngspice's
    sign, the current out of the gate's output."""
    step = receiver_facts.GATE_STEP
    inputs = np.arange(0.0, swing + step / 2, step) if inputs is None else inputs
    outputs = np.arange(0.0, swing + step / 2, step) if outputs is None else outputs
    return [[value for k in range(GATES) for value in (vin, -gate_made(k, vin, vout, swing))]
            for vout in outputs for vin in inputs]


def pair_gate_made(k, vg, bias):
    """Current of the pair at length index k, gate vg, and drain bias index bias (0: swing, 1: 2 swing)."""
    return (k + 1) * (bias + 1) * 1e-4 * vg


def pair_gate_rows(vdd=1.8, gates=None):
    gates = np.linspace(0.0, vdd, receiver_facts.PAIR_GATE_STEPS + 1) if gates is None else gates
    return [[value for k in range(len(receiver_facts.PAIR_LENGTHS_UM))
             for value in (vg, pair_gate_made(k, vg, 0), vg, pair_gate_made(k, vg, 1))] for vg in gates]


STAGES = (receiver_facts.gate_tables(gate_rows(), SWING)
          | receiver_facts.pair_gate_table(pair_gate_rows(), 1.8, SWING, PAIR_W))


def made(rows=None, limiter=LIMITER, crossings=CROSSINGS):
    return receiver_facts.facts_from(SWING, sweep() if rows is None else rows, RESISTANCES, CHARGES, crossings,
                                     limiter, STAGES, PAIR_W)


def test_facts_from_hand_made_sweeps():
    # resistor: (21k - 11k) / 10 um = 1000 ohm/um, heads 11k - 10 um x 1000 = 1000 ohm
    # body: (4.0 - 2.5) fC / 5 V / 10 um = 3e-17 F/um
    # mim: 52 fF at 5 um (25 um2, 20 um), 204 fF at 10 um (100 um2, 40 um)
    #   from 2 fF/um2 and 0.1 fF/um, read back from q = C x 5 V
    # depths below 5 V: 1.2, 2.2 and 2.5 V
    facts = made()
    assert facts["rsh_per_um"] == pytest.approx(1000.0, rel=1e-12, abs=0)
    assert facts["r_heads"] == pytest.approx(1000.0, rel=1e-9, abs=0)
    assert facts["c_res_per_um"] == pytest.approx(3e-17, rel=1e-9, abs=0)
    assert facts["c_mim_area"] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert facts["c_mim_perimeter"] == pytest.approx(1e-16, rel=1e-9, abs=0)
    assert (facts["v_block"], facts["v_accept"], facts["v_latch"]) == pytest.approx((1.2, 2.2, 2.5), rel=1e-12, abs=0)
    assert facts["pair_vds_step"] == 0.1

    # limiter: 1 mA / 10 um = 1e-4 A/um at HS, 0.5 mA at 1 V = 5e-5 A/um, nothing from 2 V up
    # REF as given, the bias current 4 uA, the gate charge 18.5 fC / 10 um = 1.85 fC/um
    assert facts["follower_step"] == 0.05
    table = facts["follower_i_per_um"]
    assert len(table) == 101
    assert (table[0], table[20], table[40], table[100]) == pytest.approx((1e-4, 5e-5, 0.0, 0.0), rel=1e-9, abs=1e-18)
    assert facts["v_ref"] == 1.8
    assert facts["i_bias"] == pytest.approx(4e-6, rel=1e-12, abs=0)
    assert facts["q_follower"] == pytest.approx(1.85e-15, rel=1e-12, abs=0)

    # the pair per um of the configured 4 um: 1e-3 A/V x 5 V / 4 um at L = 0.5 um
    assert facts["pair_i_per_um"]["0.5"][50] == pytest.approx(1.25e-3, rel=1e-9, abs=0)
    for name in ("gate_step", *[f"{gate}_i" for gate, _, _ in receiver_facts.STAGE_GATES], "pair_gate_step",
                 "pair_gate_vds", "pair_gate_i_per_um"):
        assert facts[name] == STAGES[name], name


def test_limiter_from_at_the_low_supply():
    # the sweep runs to 4.5 V, so 91 rows; a positive bias current and charge are taken as they are
    rows = follower_rows(np.arange(0.0, 4.5 + 0.025, 0.05))
    limiter = receiver_facts.limiter_from(LOW_SWING, rows, 1.75, 3e-6, 17e-15)
    assert len(limiter["follower_i_per_um"]) == 91
    assert (limiter["v_ref"], limiter["i_bias"]) == (1.75, 3e-6)
    assert limiter["q_follower"] == pytest.approx(1.7e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("volts, swing", [
    (np.arange(0.0, 5.0 + 0.0125, 0.025), SWING),  # half step
    (np.arange(0.0, 4.95 + 0.025, 0.05), SWING),  # ends at 4.95 V
    (np.arange(0.05, 5.0 + 0.025, 0.05), SWING),  # starts at 0.05 V
    (np.arange(0.0, 5.0 + 0.025, 0.05), LOW_SWING),  # the nominal sweep taken for the low supply's
], ids=["half-step", "short", "late-start", "other-supply"])
def test_follower_sweep_with_the_wrong_steps_fails(volts, swing):
    with pytest.raises(FactError, match=f"the follower sweep does not run from 0 to {swing:g} V in 0.05 V steps"):
        receiver_facts.follower_table(follower_rows(volts), swing)


@pytest.mark.parametrize("at_hs", [0.0, -1e-3, 0.9999e-5], ids=["none", "negative", "just-under-1uA/um"])
def test_follower_without_current_at_its_source_at_hs_fails(at_hs):
    # 0.9999e-5 A over 10 um is just under 1e-6 A/um, the least current that check() asks for
    limiter = receiver_facts.limiter_from(SWING, follower_rows(at_hs=at_hs, slope=0.0), 1.8, 4e-6, 18.5e-15)
    with pytest.raises(FactError, match="follower_i_per_um: the follower carries no current with its source at HS"):
        made(limiter=limiter)


def test_follower_with_just_over_1_ua_per_um_at_hs_passes():
    limiter = receiver_facts.limiter_from(SWING, follower_rows(at_hs=1.0001e-5, slope=0.0), 1.8, 4e-6, 18.5e-15)
    facts = made(limiter=limiter)
    assert facts["follower_i_per_um"][0] == pytest.approx(1.0001e-6, rel=1e-12, abs=0)


def test_pair_table_per_um_and_per_length():
    # each length its own slope, so a swapped column shows; 1e-3 A/V x 5 V / 4 um = 1.25e-3 A/um at L = 0.5
    table = receiver_facts.pair_table(sweep(), 4.0)
    assert list(table) == ["0.5", "0.6", "0.8", "1", "1.2", "1.5", "2"]
    for k, length in enumerate(table):
        assert len(table[length]) == 106
        assert table[length][50] == pytest.approx(SLOPES[k] * 5.0 / 4.0, rel=1e-9, abs=0)
    assert table["0.5"][0] == 0.0  # no current at Vds = 0 is allowed

    # the same sweep taken from a 10 um pair is 2.5 times less per um
    wide = receiver_facts.pair_table(sweep(), 10.0)
    assert wide["1"][50] == pytest.approx(table["1"][50] / 2.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("volts", [
    np.arange(0.0, 10.5 + 0.025, 0.05),  # half step
    np.arange(0.0, 10.4 + 0.05, 0.1),  # ends at 10.4 V
    np.arange(0.1, 10.5 + 0.05, 0.1),  # starts at 0.1 V
], ids=["half-step", "short", "late-start"])
def test_pair_sweep_with_the_wrong_steps_fails(volts):
    with pytest.raises(FactError, match="does not run from 0 to 10.5 V in 0.1 V steps"):
        receiver_facts.pair_table(sweep(volts), PAIR_W)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_pair_sweep_with_no_current_fails(current):
    rows = sweep()
    rows[40][2 * 3 + 1] = current  # L = 1 um at 4 V
    with pytest.raises(FactError, match="the pair at L = 1 um carries no current"):
        receiver_facts.pair_table(rows, PAIR_W)


def test_facts_from_with_reversed_thresholds_fails():
    crossings = {"block": 2.8, "accept": 3.8, "latch": 2.5}
    with pytest.raises(FactError, match="not shallower"):
        made(crossings=crossings)


# stage tables from hand-made sweeps

def test_gate_tables_by_output_then_input():
    # 21 x 21 points of 0.25 V over 5 V; grid[j][i] is output j x 0.25 V, input i x 0.25 V
    found = receiver_facts.gate_tables(gate_rows(), SWING)
    assert list(found) == ["gate_step", "accept_i", "latch_set_i", "latch_rise_i", "latch_reset_i"]
    assert found["gate_step"] == 0.25
    for k, (name, _, _) in enumerate(receiver_facts.STAGE_GATES):
        grid = found[f"{name}_i"]
        assert len(grid) == 21 and all(len(row) == 21 for row in grid), name
        # pulls up 0.5 mA x (k + 1) with both low, and down 1 mA x (k + 1) with both at the top
        assert grid[0][0] == pytest.approx((k + 1) * 5e-4, rel=1e-12, abs=0), name
        assert grid[-1][-1] == pytest.approx(-(k + 1) * 1e-3, rel=1e-12, abs=0), name
        # output 1 V, input 2 V: (k + 1) x 0.1 mA x (5 - 4 - 1) = 0; output 2 V, input 1 V: (k + 1) x 0.1 mA
        assert grid[4][8] == pytest.approx(0.0, abs=1e-15), name
        assert grid[8][4] == pytest.approx((k + 1) * 1e-4, rel=1e-9, abs=0), name


def test_gate_tables_at_the_low_supply():
    # 19 x 19 points over 4.5 V
    found = receiver_facts.gate_tables(gate_rows(LOW_SWING), LOW_SWING)
    assert len(found["accept_i"]) == 19 and len(found["accept_i"][0]) == 19
    assert found["latch_reset_i"][0][0] == pytest.approx(4 * 1e-4 * 4.5, rel=1e-12, abs=0)


def garbled_gate_rows():
    rows = gate_rows()
    rows[3], rows[4] = rows[4], rows[3]
    return rows


@pytest.mark.parametrize("rows, swing, message", [
    (gate_rows()[:-1], SWING, "the gate sweep holds 440 rows where 21 x 21 were written"),
    (gate_rows()[:-21], SWING, "the gate sweep holds 420 rows where 21 x 21 were written"),
    (gate_rows(LOW_SWING), SWING, "the gate sweep holds 361 rows where 21 x 21 were written"),
    (gate_rows(), LOW_SWING, "the gate sweep holds 441 rows where 19 x 19 were written"),
    (gate_rows(inputs=np.arange(0.0, 4.0 + 0.1, 0.2)), SWING,
     "the gate input sweep does not run from 0 to 5 V in 0.25 V steps"),
    (gate_rows(inputs=np.arange(0.25, 5.25 + 0.125, 0.25)), SWING,
     "the gate input sweep does not run from 0 to 5 V in 0.25 V steps"),
    (garbled_gate_rows(), SWING, "the gate input sweep does not run from 0 to 5 V in 0.25 V steps"),
], ids=["one-short", "one-output-short", "low-rows-for-nominal", "nominal-rows-for-low", "mis-stepped",
        "late-start", "garbled"])
def test_a_short_garbled_or_mis_stepped_gate_sweep_fails(rows, swing, message):
    with pytest.raises(FactError, match=message):
        receiver_facts.gate_tables(rows, swing)


def test_a_gate_sweep_garbled_past_its_first_output_step_fails():
    rows = gate_rows()
    rows[21 * 5 + 3], rows[21 * 5 + 4] = rows[21 * 5 + 4], rows[21 * 5 + 3]
    with pytest.raises(FactError, match="gate input sweep"):
        receiver_facts.gate_tables(rows, SWING)


def test_pair_gate_table_per_um_at_both_drain_biases():
    # (k + 1) x 0.1 mA/V x 1.8 V over 4 um at Vds = 5 V, twice that at 10 V
    found = receiver_facts.pair_gate_table(pair_gate_rows(), 1.8, SWING, 4.0)
    assert found["pair_gate_step"] == pytest.approx(0.05, rel=1e-12, abs=0)
    assert found["pair_gate_vds"] == [5.0, 10.0]
    table = found["pair_gate_i_per_um"]
    assert list(table) == ["0.5", "0.6", "0.8", "1", "1.2", "1.5", "2"]
    for k, length in enumerate(table):
        at_swing, at_twice = table[length]
        assert len(at_swing) == len(at_twice) == 37, length
        assert at_swing[-1] == pytest.approx((k + 1) * 1e-4 * 1.8 / 4.0, rel=1e-9, abs=0), length
        assert at_twice[-1] == pytest.approx(2 * (k + 1) * 1e-4 * 1.8 / 4.0, rel=1e-9, abs=0), length
        assert at_swing[20] == pytest.approx((k + 1) * 1e-4 * 1.0 / 4.0, rel=1e-9, abs=0), length

    # the configured width divides: a 10 um pair carries 2.5 times less per um
    wide = receiver_facts.pair_gate_table(pair_gate_rows(), 1.8, SWING, 10.0)
    assert wide["pair_gate_i_per_um"]["1"][1][-1] == pytest.approx(table["1"][1][-1] / 2.5, rel=1e-9, abs=0)


def test_pair_gate_table_at_the_low_supply():
    # the sweep to 1.62 V runs in 36 steps of 0.045 V and ends on VDD, 37 points, and the drains sit at 4.5 and 9 V
    found = receiver_facts.pair_gate_table(pair_gate_rows(1.62), 1.62, LOW_SWING, PAIR_W)
    assert found["pair_gate_vds"] == [4.5, 9.0]
    assert found["pair_gate_step"] == pytest.approx(0.045, rel=1e-12, abs=0)
    assert len(found["pair_gate_i_per_um"]["0.5"][0]) == 37


def garbled_pair_gate_rows():
    rows = pair_gate_rows()
    rows[10], rows[11] = rows[11], rows[10]
    return rows


@pytest.mark.parametrize("rows, vdd", [
    (pair_gate_rows()[:-1], 1.8),
    (pair_gate_rows(gates=np.arange(0.0, 1.8 + 0.05, 0.1)), 1.8),
    (pair_gate_rows(gates=np.arange(0.05, 1.85 + 0.025, 0.05)), 1.8),
    (garbled_pair_gate_rows(), 1.8),
    (pair_gate_rows(1.8), 1.62),
], ids=["short", "mis-stepped", "late-start", "garbled", "nominal-for-low"])
def test_a_short_garbled_or_mis_stepped_pair_gate_sweep_fails(rows, vdd):
    step = vdd / receiver_facts.PAIR_GATE_STEPS
    with pytest.raises(FactError, match=f"the pair gate sweep does not run from 0 to {vdd:g} V in {step:g} V steps"):
        receiver_facts.pair_gate_table(rows, vdd, SWING, PAIR_W)


@pytest.mark.parametrize("column, stop, step", [
    (np.arange(0.0, 5.0 + 0.125, 0.25), 5.0, 0.25),
    (np.arange(0.0, 1.62 + 0.025, 0.05), 1.62, 0.05),
    (list(np.arange(0.0, 5.0 + 0.125, 0.25) + 0.9e-6), 5.0, 0.25),  # inside the tolerance of 1 uV
])
def test_swept_takes_a_whole_sweep(column, stop, step):
    receiver_facts.swept(column, stop, step, "test")


@pytest.mark.parametrize("column", [
    np.arange(0.0, 4.75 + 0.125, 0.25),  # short
    np.arange(0.0, 5.25 + 0.125, 0.25),  # long
    np.arange(0.0, 5.0 + 0.0625, 0.125),  # half step
    np.arange(0.0, 5.0 + 0.125, 0.25) + 1.1e-6,  # just past the tolerance
    np.arange(0.0, 5.0 + 0.125, 0.25)[::-1],  # reversed
], ids=["short", "long", "half-step", "offset", "reversed"])
def test_swept_refuses_a_column_off_its_grid_naming_it(column):
    with pytest.raises(FactError, match="the test sweep does not run from 0 to 5 V in 0.25 V steps"):
        receiver_facts.swept(column, 5.0, 0.25, "test")


# bounds of check()

@pytest.mark.parametrize("name, value", [
    ("rsh_per_um", 100.0), ("rsh_per_um", 1e5), ("r_heads", 0.0), ("r_heads", 1e5),
    ("c_res_per_um", 1e-15), ("c_mim_area", 0.5e-15), ("c_mim_area", 5e-15),
    ("c_mim_perimeter", -1e-15), ("c_mim_perimeter", 1e-15),
    ("v_block", 0.05), ("v_accept", SWING), ("v_latch", 0.05), ("v_latch", SWING),
    ("v_ref", 0.3), ("v_ref", SWING), ("i_bias", 1e-9), ("i_bias", 20e-6),
    ("q_follower", 1e-17), ("q_follower", 1e-14)])
def test_fact_at_its_bound_passes(name, value):
    receiver_facts.check(good(**{name: value}), SWING)
    receiver_facts.check(good(**{name: value}), SWING, LOW_SWING)


@pytest.mark.parametrize("name, value", [
    ("rsh_per_um", 100.0 * 0.9999), ("rsh_per_um", 1e5 * 1.0001),
    ("r_heads", -1e-3), ("r_heads", 1e5 * 1.0001),
    ("c_res_per_um", -1e-21), ("c_res_per_um", 1e-15 * 1.0001),
    ("c_mim_area", 0.5e-15 * 0.9999), ("c_mim_area", 5e-15 * 1.0001),
    ("c_mim_perimeter", -1e-15 * 1.0001), ("c_mim_perimeter", 1e-15 * 1.0001),
    ("v_block", 0.05 * 0.999), ("v_block", SWING * 1.0001),
    ("v_accept", 0.05 * 0.999), ("v_accept", SWING * 1.0001),
    ("v_latch", 0.05 * 0.999), ("v_latch", SWING * 1.0001),
    ("v_ref", 0.3 * 0.9999), ("v_ref", SWING * 1.0001), ("i_bias", 1e-9 * 0.9999), ("i_bias", 20e-6 * 1.0001),
    ("q_follower", 1e-17 * 0.9999), ("q_follower", 1e-14 * 1.0001),
    ("rsh_per_um", math.nan), ("q_follower", math.nan)])
def test_fact_just_past_its_bound_fails(name, value):
    with pytest.raises(FactError, match=f"receiver fact {name} = .* is outside"):
        receiver_facts.check(good(**{name: value}), SWING)


def test_zero_resistor_body_capacitance_fails():
    with pytest.raises(FactError, match="c_res_per_um"):
        receiver_facts.check(good(c_res_per_um=0.0), SWING)


@pytest.mark.parametrize("value", ["995", None, True], ids=["string", "null", "bool"])
def test_fact_that_is_not_a_number_fails(value):
    with pytest.raises(FactError, match="receiver fact rsh_per_um = .* is not a number"):
        receiver_facts.check(good(rsh_per_um=value), SWING)


def test_missing_fact_fails():
    facts = good()
    del facts["v_latch"]
    with pytest.raises(FactError, match="receiver fact v_latch = None is not a number"):
        receiver_facts.check(facts, SWING)


@pytest.mark.parametrize("block, accept", [(2.2, 2.2), (2.2, 1.2)], ids=["equal", "reversed"])
def test_blocking_threshold_not_shallower_fails(block, accept):
    with pytest.raises(FactError, match="blocking threshold .* is not shallower than the accepting one"):
        receiver_facts.check(good(v_block=block, v_accept=accept), SWING)


def test_blocking_threshold_just_shallower_passes():
    receiver_facts.check(good(v_block=2.199, v_accept=2.2), SWING)


@pytest.mark.parametrize("table", [None, [1e-4], {"0.5": [1e-4]}], ids=["missing", "list", "one-length"])
def test_pair_table_without_every_length_fails(table):
    with pytest.raises(FactError, match="pair_i_per_um does not hold every pair length"):
        receiver_facts.check(good(pair_i_per_um=table), SWING)


# the follower's table in check()

@pytest.mark.parametrize("change", [
    {"follower_step": None}, {"follower_step": 0.0}, {"follower_step": True}, {"follower_step": "0.05"},
], ids=["no-step", "zero-step", "bool-step", "text-step"])
def test_follower_step_that_is_not_a_positive_number_fails(change):
    with pytest.raises(FactError, match="receiver fact follower_step = .* is not a positive number"):
        receiver_facts.check(good(**change), SWING)


def column(first=1e-4, points=101):
    return [first] + [1e-6] * (points - 1)


@pytest.mark.parametrize("table", [None, "1e-4", column(points=100), column(points=102), column()[:-1] + [math.nan],
                                   column()[:-1] + [math.inf], column()[:-1] + ["1e-6"], column()[:-1] + [True]],
                         ids=["missing", "text", "short", "long", "nan", "inf", "text-entry", "bool-entry"])
def test_follower_table_that_is_not_101_currents_fails(table):
    with pytest.raises(FactError, match="receiver fact follower_i_per_um is not 101 currents"):
        receiver_facts.check(good(follower_i_per_um=table), SWING)


def test_follower_table_follows_its_own_step():
    # 0.1 V steps over 5 V make 51 rows
    receiver_facts.check(good(follower_step=0.1, follower_i_per_um=column(points=51)), SWING)
    with pytest.raises(FactError, match="is not 51 currents"):
        receiver_facts.check(good(follower_step=0.1, follower_i_per_um=column()), SWING)


@pytest.mark.parametrize("first", [1e-6, 0.0, -1e-4])
def test_follower_without_current_at_hs_fails_in_check(first):
    with pytest.raises(FactError, match=r"follower_i_per_um: the follower carries no current with its source at HS"):
        receiver_facts.check(good(follower_i_per_um=column(first)), SWING)


def test_follower_with_just_over_1_ua_per_um_at_hs_passes_in_check():
    receiver_facts.check(good(follower_i_per_um=column(1.0001e-6)), SWING)


# the stage tables in check()

GATE_TABLES = [f"{name}_i" for name, _, _ in receiver_facts.STAGE_GATES]


def grid(points=21, first=1e-4, last=-1e-4):
    """points x points currents that pull up at (0, 0) and down at (top, top)."""
    rows = [[0.0] * points for _ in range(points)]
    rows[0][0], rows[-1][-1] = first, last
    return rows


def with_entry(row, column, value, points=21):
    rows = grid(points)
    rows[row][column] = value
    return rows


def test_committed_stage_tables_pass_check_supply_at_each_supply():
    for name in CORNERS:
        facts = committed(name)
        receiver_facts.check_supply(facts, SWING)
        receiver_facts.check_supply(receiver_facts.at_supply(facts, "low"), LOW_SWING, "low.")
        for table in GATE_TABLES:
            assert len(facts[table]) == 21 and len(facts["low"][table]) == 19, (name, table)


@pytest.mark.parametrize("table", GATE_TABLES)
@pytest.mark.parametrize("value", [
    None, "table", grid(20), grid(22), grid()[:-1] + [[0.0] * 20], grid()[:-1] + [[0.0] * 22],
    with_entry(3, 4, math.nan), with_entry(3, 4, math.inf), with_entry(3, 4, "1e-4"), with_entry(3, 4, True),
    with_entry(3, 4, None), [[1e-4] * 21] * 20 + ["row"],
], ids=["missing", "text", "20-rows", "22-rows", "short-row", "long-row", "nan", "inf", "text-entry", "bool-entry",
        "null-entry", "text-row"])
def test_a_gate_table_that_is_not_21_x_21_currents_fails(table, value):
    with pytest.raises(FactError, match=f"receiver fact {table} is not 21 x 21 currents"):
        receiver_facts.check(good(**{table: value}), SWING)


def test_a_missing_gate_table_fails_naming_it():
    for table in GATE_TABLES:
        facts = good()
        del facts[table]
        with pytest.raises(FactError, match=f"receiver fact {table} is not 21 x 21 currents"):
            receiver_facts.check(facts, SWING)


@pytest.mark.parametrize("table", GATE_TABLES)
@pytest.mark.parametrize("first, last", [(0.0, -1e-4), (-1e-12, -1e-4), (1e-4, 0.0), (1e-4, 1e-12), (0.0, 0.0),
                                         (-1e-4, 1e-4)],
                         ids=["no-pull-up", "pulls-down-low", "no-pull-down", "pulls-up-high", "neither", "reversed"])
def test_a_gate_that_does_not_pull_up_at_0_0_or_down_at_the_top_fails(table, first, last):
    with pytest.raises(FactError, match=f"receiver fact {table}: the gate does not pull its output up with its "
                                        "input low and down with it high"):
        receiver_facts.check(good(**{table: grid(first=first, last=last)}), SWING)


@pytest.mark.parametrize("table", GATE_TABLES)
def test_a_gate_that_just_pulls_up_and_down_passes(table):
    receiver_facts.check(good(**{table: grid(first=1e-15, last=-1e-15)}), SWING)


@pytest.mark.parametrize("step", [None, 0.0, -0.25, True, "0.25"])
def test_a_gate_step_that_is_not_a_positive_number_fails(step):
    with pytest.raises(FactError, match="receiver fact gate_step = .* is not a positive number"):
        receiver_facts.check(good(gate_step=step), SWING)


def test_gate_tables_follow_their_own_step():
    # 0.5 V steps over 5 V make 11 x 11 points
    tables = {table: grid(11) for table in GATE_TABLES}
    receiver_facts.check(good(gate_step=0.5, **tables), SWING)
    with pytest.raises(FactError, match="receiver fact accept_i is not 11 x 11 currents"):
        receiver_facts.check(good(gate_step=0.5), SWING)


def pair_gate(ends=(1e-4, 2e-4), points=37):
    """Both columns of every length, rising from 0 to their ends."""
    columns = [[end * k / (points - 1) for k in range(points)] for end in ends]
    return {f"{length:g}": [list(column) for column in columns] for length in receiver_facts.PAIR_LENGTHS_UM}


def pair_gate_with(length, columns):
    table = pair_gate()
    table[length] = columns
    return table


def test_hand_made_pair_gate_table_passes():
    receiver_facts.check(good(pair_gate_i_per_um=pair_gate()), SWING)
    # three points are the fewest taken, and the ends just over 0
    receiver_facts.check(good(pair_gate_i_per_um=pair_gate((1e-15, 1e-15), 3)), SWING)


@pytest.mark.parametrize("table", [
    None, [1e-4], {"0.5": pair_gate()["0.5"]},
    {key: value for key, value in pair_gate().items() if key != "2"},
    pair_gate() | {"3": pair_gate()["2"]},
], ids=["missing", "list", "one-length", "no-2um", "extra-length"])
def test_a_pair_gate_table_without_every_length_fails(table):
    with pytest.raises(FactError, match="receiver fact pair_gate_i_per_um does not hold every pair length"):
        receiver_facts.check(good(pair_gate_i_per_um=table), SWING)


@pytest.mark.parametrize("columns", [
    pair_gate((1e-4, 0.0))["1"], pair_gate((0.0, 2e-4))["1"], pair_gate((-1e-4, 2e-4))["1"],
    pair_gate((1e-4, -1e-15))["1"],
    pair_gate()["1"][:1], pair_gate()["1"] * 2, "columns",
    [pair_gate()["1"][0], pair_gate()["1"][1][:-1]],
    [pair_gate()["1"][0][:-1] + [math.nan], pair_gate()["1"][1]],
    [pair_gate()["1"][0], pair_gate()["1"][1][:-1] + ["2e-4"]],
    [pair_gate()["1"][0], pair_gate()["1"][1][:-1] + [True]],
    pair_gate(points=2)["1"],
], ids=["ends-at-0-at-twice", "ends-at-0-at-swing", "ends-negative", "ends-just-negative", "one-column",
        "four-columns", "text", "unequal", "nan", "text-entry", "bool-entry", "two-points"])
def test_a_pair_gate_column_that_ends_at_0_or_is_garbled_fails(columns):
    with pytest.raises(FactError, match="receiver fact pair_gate_i_per_um at L = 1 um is not two columns of "
                                        "currents that end positive"):
        receiver_facts.check(good(pair_gate_i_per_um=pair_gate_with("1", columns)), SWING)


@pytest.mark.parametrize("biases", [None, [5.0], [5.0, 10.0, 15.0], [10.0, 5.0], [5.0, 5.0], [0.0, 5.0],
                                    [-5.0, 5.0], ["5", "10"], [5.0, math.inf], (5.0, 10.0)],
                         ids=["missing", "one", "three", "falling", "equal", "zero", "negative", "text", "inf",
                              "tuple"])
def test_pair_gate_biases_that_are_not_two_rising_drain_biases_fail(biases):
    with pytest.raises(FactError, match="receiver fact pair_gate_vds = .* is not two rising drain biases"):
        receiver_facts.check(good(pair_gate_vds=biases), SWING)


def test_pair_gate_biases_just_rising_pass():
    receiver_facts.check(good(pair_gate_vds=[1e-9, 2e-9]), SWING)


@pytest.mark.parametrize("step", [None, 0.0, True, "0.05"])
def test_a_pair_gate_step_that_is_not_a_positive_number_fails(step):
    with pytest.raises(FactError, match="receiver fact pair_gate_step = .* is not a positive number"):
        receiver_facts.check(good(pair_gate_step=step), SWING)


@pytest.mark.parametrize("change, message", [
    ({"accept_i": grid()}, r"low\.accept_i is not 19 x 19 currents"),
    ({"latch_rise_i": grid(19, first=0.0)}, r"low\.latch_rise_i: the gate does not pull its output up"),
    ({"latch_reset_i": grid(19, last=0.0)}, r"low\.latch_reset_i: the gate does not pull its output up"),
    ({"gate_step": 0.0}, r"low\.gate_step = 0.0 is not a positive number"),
    ({"pair_gate_vds": [9.0, 4.5]}, r"low\.pair_gate_vds = .* is not two rising drain biases"),
    ({"pair_gate_i_per_um": pair_gate_with("0.5", pair_gate((1e-4, 0.0))["0.5"])},
     r"low\.pair_gate_i_per_um at L = 0.5 um is not two columns"),
    ({"pair_gate_i_per_um": {"0.5": pair_gate()["0.5"]}}, r"low\.pair_gate_i_per_um does not hold every pair length"),
], ids=["nominal-size", "no-pull-up", "no-pull-down", "step", "biases", "ends-at-0", "one-length"])
def test_a_garbled_low_supply_stage_table_fails_naming_low(change, message):
    with pytest.raises(FactError, match=message):
        receiver_facts.check(good_low(**change), SWING, LOW_SWING)


def test_a_low_supply_without_a_stage_table_fails_naming_low():
    for name in ("latch_set_i", "pair_gate_vds", "pair_gate_i_per_um", "gate_step", "pair_gate_step"):
        facts = good_low()
        del facts["low"][name]
        with pytest.raises(FactError, match=rf"receiver fact low\.{name}"):
            receiver_facts.check(facts, SWING, LOW_SWING)


# the facts at the low supply

def test_facts_without_the_low_supply_fail_when_it_is_asked():
    facts = good()
    del facts["low"]
    receiver_facts.check(facts, SWING)  # the nominal facts alone are whole
    with pytest.raises(FactError, match="receiver facts hold no table for the low supply"):
        receiver_facts.check(facts, SWING, LOW_SWING)


@pytest.mark.parametrize("low", [None, [], "low"], ids=["null", "list", "text"])
def test_a_low_supply_table_that_is_not_a_table_fails(low):
    with pytest.raises(FactError, match="receiver facts hold no table for the low supply"):
        receiver_facts.check(good(low=low), SWING, LOW_SWING)


@pytest.mark.parametrize("name, value", [
    ("v_accept", LOW_SWING * 1.0001), ("v_latch", 0.05 * 0.999), ("v_ref", LOW_SWING * 1.0001),
    ("i_bias", 20e-6 * 1.0001), ("q_follower", 1e-17 * 0.9999)])
def test_a_low_supply_fact_past_its_bound_fails_naming_low(name, value):
    with pytest.raises(FactError, match=rf"receiver fact low\.{name} = .* is outside"):
        receiver_facts.check(good_low(**{name: value}), SWING, LOW_SWING)


@pytest.mark.parametrize("name, value", [("v_accept", LOW_SWING), ("v_ref", LOW_SWING), ("i_bias", 20e-6)])
def test_a_low_supply_fact_at_its_bound_passes(name, value):
    receiver_facts.check(good_low(**{name: value}), SWING, LOW_SWING)


def test_a_low_supply_depth_between_both_swings_fails_at_the_low_one_only():
    # 4.6 V lies inside the 5 V swing, but not inside the 4.5 V one
    receiver_facts.check(good(v_accept=4.6), SWING, LOW_SWING)
    with pytest.raises(FactError, match=r"receiver fact low\.v_accept = 4.6 is outside 0.05 to 4.5"):
        receiver_facts.check(good_low(v_accept=4.6), SWING, LOW_SWING)


def test_a_low_supply_fact_that_is_missing_fails_naming_low():
    facts = good_low()
    del facts["low"]["q_follower"]
    with pytest.raises(FactError, match=r"receiver fact low\.q_follower = None is not a number"):
        receiver_facts.check(facts, SWING, LOW_SWING)


def test_low_supply_thresholds_not_shallower_fail_naming_low():
    with pytest.raises(FactError, match=r"low\.the blocking threshold .* is not shallower"):
        receiver_facts.check(good_low(v_block=2.0, v_accept=2.0), SWING, LOW_SWING)


@pytest.mark.parametrize("change, message", [
    ({"pair_i_per_um": {"0.5": [1e-4]}}, r"low\.pair_i_per_um does not hold every pair length"),
    ({"follower_i_per_um": column(points=101)}, r"low\.follower_i_per_um is not 91 currents"),
    ({"follower_i_per_um": column(0.0, points=91)}, r"low\.follower_i_per_um: the follower carries no current"),
    ({"follower_step": 0.0}, r"low\.follower_step = 0.0 is not a positive number"),
], ids=["pair", "nominal-length", "no-current", "step"])
def test_a_garbled_low_supply_table_fails_naming_low(change, message):
    with pytest.raises(FactError, match=message):
        receiver_facts.check(good_low(**change), SWING, LOW_SWING)


# at_supply

def test_at_supply_lays_the_low_facts_over_the_nominal_ones():
    facts = committed("tt_27")
    assert receiver_facts.at_supply(facts, "nominal") is facts
    low = receiver_facts.at_supply(facts, "low")
    for name in (*receiver_facts.SUPPLY_SCALARS, "pair_i_per_um", "follower_i_per_um"):
        assert low[name] == facts["low"][name], name
    for name in ("rsh_per_um", "r_heads", "c_res_per_um", "c_mim_area", "c_mim_perimeter"):
        assert low[name] == facts[name], name
    assert facts["v_accept"] != facts["low"]["v_accept"]  # so a swapped pick shows


@pytest.mark.parametrize("supply", ["high", "Low", "", None])
def test_at_supply_of_an_unknown_supply_fails(supply):
    with pytest.raises(FactError, match="no receiver facts at the supply"):
        receiver_facts.at_supply(committed("tt_27"), supply)


def test_at_supply_low_of_facts_without_it_fails():
    facts = good()
    del facts["low"]
    with pytest.raises(FactError, match="no receiver facts at the supply 'low'"):
        receiver_facts.at_supply(facts, "low")


# cache files

def test_facts_file_with_a_value_past_its_bound_fails_naming_it(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table.update(rsh_per_um=-1.0))
    with pytest.raises(FactError, match=re.escape(str(path))):
        receiver_facts.read(path, SWING, LOW_SWING)


def test_facts_file_without_the_low_supply_fails_naming_it(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table.pop("low"))
    with pytest.raises(FactError, match=re.escape(str(path)) + ": receiver facts hold no table for the low supply"):
        receiver_facts.read(path, SWING, LOW_SWING)


def test_facts_file_with_a_low_supply_fact_past_its_bound_fails_naming_it(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table["low"].update(i_bias=1.0))
    with pytest.raises(FactError, match=re.escape(str(path)) + r": receiver fact low\.i_bias"):
        receiver_facts.read(path, SWING, LOW_SWING)


def drop_step(table):
    del table["pair_vds_step"]


def short_column(table):
    table["pair_i_per_um"]["0.5"] = table["pair_i_per_um"]["0.5"][:3]


def text_column(table):
    table["pair_i_per_um"]["1"] = "1e-4"


def negative_column(table):
    table["pair_i_per_um"]["2"] = [-value for value in table["pair_i_per_um"]["2"]]


@pytest.mark.parametrize("change", [drop_step, short_column, text_column, negative_column],
                         ids=["no-step", "short", "text", "negative"])
def test_facts_file_with_a_garbled_pair_sweep_fails(rewritten, change):
    with pytest.raises(FactError):
        receiver_facts.read(rewritten(CASES / "tt_27.json", change), SWING, LOW_SWING)


def short_follower(table):
    table["follower_i_per_um"] = table["follower_i_per_um"][:-1]


def dead_follower(table):
    table["low"]["follower_i_per_um"][0] = 0.0


def no_low_pair(table):
    del table["low"]["pair_i_per_um"]


@pytest.mark.parametrize("change", [short_follower, dead_follower, no_low_pair],
                         ids=["short-follower", "dead-low-follower", "no-low-pair"])
def test_facts_file_with_a_garbled_limiter_or_low_table_fails(rewritten, change):
    with pytest.raises(FactError):
        receiver_facts.read(rewritten(CASES / "tt_27.json", change), SWING, LOW_SWING)


def no_low_gate_table(table):
    del table["low"]["latch_reset_i"]


def gate_without_pull_up(table):
    table["accept_i"][0][0] = 0.0


def short_gate_row(table):
    table["low"]["latch_set_i"][7] = table["low"]["latch_set_i"][7][:-1]


def pair_gate_ending_at_0(table):
    table["low"]["pair_gate_i_per_um"]["0.6"][1][-1] = 0.0


def no_pair_gate_biases(table):
    del table["pair_gate_vds"]


@pytest.mark.parametrize("change, words", [
    (no_low_gate_table, r"receiver fact low\.latch_reset_i is not 19 x 19 currents"),
    (gate_without_pull_up, r"receiver fact accept_i: the gate does not pull its output up"),
    (short_gate_row, r"receiver fact low\.latch_set_i is not 19 x 19 currents"),
    (pair_gate_ending_at_0, r"receiver fact low\.pair_gate_i_per_um at L = 0.6 um is not two columns"),
    (no_pair_gate_biases, r"receiver fact pair_gate_vds = None is not two rising drain biases"),
], ids=["no-low-gate-table", "no-pull-up", "short-row", "pair-gate-ends-at-0", "no-biases"])
def test_facts_file_with_a_garbled_stage_table_fails_naming_it(rewritten, change, words):
    path = rewritten(CASES / "tt_27.json", change)
    with pytest.raises(FactError, match=re.escape(f"{path}: ") + words):
        receiver_facts.read(path, SWING, LOW_SWING)


# committed facts

def test_committed_facts_cover_every_corner_and_read():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(CORNERS)
    for name in CORNERS:
        facts = committed(name)
        assert set(receiver_facts.SCALARS) <= set(facts)
        assert set(receiver_facts.SUPPLY_SCALARS) <= set(facts)
        assert set(receiver_facts.SUPPLY_TABLES) <= set(facts)
        assert set(facts["low"]) == {*receiver_facts.SUPPLY_SCALARS, *receiver_facts.SUPPLY_TABLES}
        assert set(receiver_facts.SUPPLY_TABLES) == {"pair_vds_step", "pair_i_per_um", "follower_step",
                                                     "follower_i_per_um", "gate_step", *GATE_TABLES,
                                                     "pair_gate_step", "pair_gate_vds", "pair_gate_i_per_um"}
        assert len(facts["follower_i_per_um"]) == 101 and len(facts["low"]["follower_i_per_um"]) == 91
        assert facts["pair_gate_vds"] == [5.0, 10.0] and facts["low"]["pair_gate_vds"] == [4.5, 9.0]
        # both gate sweeps run in 36 steps to their VDD, 37 points
        assert {len(column) for columns in facts["pair_gate_i_per_um"].values() for column in columns} == {37}
        assert {len(column) for columns in facts["low"]["pair_gate_i_per_um"].values() for column in columns} == {37}


def test_committed_facts_move_the_right_way_at_the_low_supply():
    # a lower gate drive and a lower HB: less pair current, shallower thresholds, REF a little lower,
    # less bias current and less gate charge, at every corner
    for name in CORNERS:
        facts = committed(name)
        low = facts["low"]
        assert low["pair_i_per_um"]["0.5"][50] < facts["pair_i_per_um"]["0.5"][50], name
        for fact in receiver_facts.SUPPLY_SCALARS:
            assert low[fact] < facts[fact], (name, fact)


def test_committed_follower_current_falls_as_its_source_rises():
    # REF sits two diode drops over HS, so the follower runs at its source = HS and is off with its source at REF
    for name in CORNERS:
        facts = committed(name)
        for one in (facts, facts["low"]):
            table = one["follower_i_per_um"]
            # past REF the follower is off and its current sits on ngspice's gmin floor (about 1e-12 A/V), which
            # wobbles by some 1e-17 A/um, so a rise of up to 1e-14 A/um counts as flat
            assert all(a >= b - 1e-14 for a, b in zip(table, table[1:])), name
            at_ref = table[round(one["v_ref"] / one["follower_step"])]
            assert at_ref < 1e-3 * table[0], name


def test_committed_passives_against_the_kit_models_at_tt_27():
    # res_high_po, w = 0.35 um, tt (models_resistors.spice, parameters_res_nom.spice)
    #   weff = 0.35 - 0.001 - 0.0672 x (0.69 - 0.35) = 0.326152 um
    #   body: 325 ohm/sq / weff x (1 + 0.514e-3 x (27 - 30)) = 994.93 ohm/um
    #   heads: 345.83 / (weff + 0.1558) + 0.247 um x 994.93 = 717.57 + 245.75 = 963.32 ohm
    #   body capacitance: weff x 1.06e-4 pF/um2 = 3.4572e-17 F/um
    # cap_mim_m3_1, tt: C = 2 fF/um2 x (s + 0.15)^2, fitted on s = 5 and 10 um
    #   25 A + 20 P = 2 fF x 26.5225, 100 A + 40 P = 2 fF x 103.0225
    #   A = 1.9991e-15 F/um2, P = 1.5338e-16 F/um
    facts = committed("tt_27")
    assert facts["rsh_per_um"] == pytest.approx(994.93, rel=1e-4, abs=0)
    assert facts["r_heads"] == pytest.approx(963.32, rel=1e-3, abs=0)
    assert facts["c_res_per_um"] == pytest.approx(3.4572e-17, rel=1e-3, abs=0)
    assert facts["c_mim_area"] == pytest.approx(1.9991e-15, rel=1e-3, abs=0)
    assert facts["c_mim_perimeter"] == pytest.approx(1.5338e-16, rel=2e-3, abs=0)


def test_committed_pair_current_matches_the_measured_ss_currents():
    # nfet_g5v0d10v5 W/L = 4/0.5 um, the configured pair, at 1.8 V gate drive, one ngspice operating point per
    # corner run for this test: 0.504 mA (ss, -40 C) and 0.395 mA (ss, 125 C) at Vds = 5 V, 4.94 mA (ss, -40 C) at
    # Vds = 10 V. The 10 um device these facts were taken from before carried 1.24, 1.00 and 12.9 mA.
    cold, hot = committed("ss_m40")["pair_i_per_um"]["0.5"], committed("ss_125")["pair_i_per_um"]["0.5"]
    assert 4 * cold[50] == pytest.approx(0.504e-3, rel=0.01, abs=0)
    assert 4 * hot[50] == pytest.approx(0.395e-3, rel=0.01, abs=0)
    assert 4 * cold[100] == pytest.approx(4.94e-3, rel=0.01, abs=0)


def test_committed_pair_gate_table_ends_on_the_pair_table():
    # the gate sweep's last point at Vds = vboot and 2 vboot is the pair table's point at VDD and that Vds, so the
    # two sweeps of one device agree where they meet
    for name in CORNERS:
        facts = committed(name)
        for length, (at_swing, at_twice) in facts["pair_gate_i_per_um"].items():
            column = facts["pair_i_per_um"][length]
            assert at_swing[-1] == pytest.approx(column[50], rel=1e-6, abs=0), (name, length)
            assert at_twice[-1] == pytest.approx(column[100], rel=1e-6, abs=0), (name, length)
            # rising with the gate, and more current at the higher drain bias
            assert all(a <= b + 1e-12 for a, b in zip(at_swing, at_swing[1:])), (name, length)
            assert at_twice[-1] > at_swing[-1], (name, length)


def test_committed_low_pair_gate_table_reaches_the_low_gate_drive():
    for name in CORNERS:
        low = committed(name)["low"]
        for length, (at_swing, _) in low["pair_gate_i_per_um"].items():
            assert at_swing[-1] == pytest.approx(low["pair_i_per_um"][length][45], rel=1e-3, abs=0), (name, length)


def test_committed_gate_tables_pull_the_right_way():
    # with every input low the NOR pulls its output towards the top rail, and with the driven input at the top
    # it pulls it down; more input gives less current into the output at every output level
    for name in CORNERS:
        for one in (committed(name), committed(name)["low"]):
            for table in GATE_TABLES:
                grid_ = one[table]
                assert all(row[0] >= 0 for row in grid_[:-1]), (name, table)
                assert all(row[-1] <= 0 for row in grid_[1:]), (name, table)
                for row in grid_:
                    assert all(a >= b - 1e-9 for a, b in zip(row, row[1:])), (name, table)


def test_committed_pair_current_falls_with_length():
    for name in CORNERS:
        table = committed(name)["pair_i_per_um"]
        at_5v = [table[f"{length:g}"][50] for length in receiver_facts.PAIR_LENGTHS_UM]
        assert at_5v == sorted(at_5v, reverse=True), name


def test_own_corner_differs_from_ss_125_in_its_passives_only():
    own, locked = committed("ss_125_low"), committed("ss_125")
    for name in ("v_block", "v_accept", "v_latch", "pair_i_per_um", "v_ref", "i_bias", "q_follower",
                 "follower_i_per_um", "low"):
        assert own[name] == locked[name], name
    for name in ("rsh_per_um", "c_res_per_um", "c_mim_area"):
        assert own[name] < locked[name], name


def test_blocking_threshold_is_shallower_at_every_committed_corner():
    for name in CORNERS:
        facts = committed(name)
        assert facts["v_block"] < facts["v_accept"], name


# corner model lines

KIT_SECTION = re.compile(r"^\.lib ss\s*$(.*?)^\.endl", re.S | re.M)


def test_model_lines_swap_the_passive_sections_of_a_high_corner():
    library = paths.model_library()
    kit = [line for line in KIT_SECTION.search(library.read_text())[1].splitlines() if line.startswith(".")]
    swapped = {"continuous/parameters_res_nom.spice": "continuous/parameters_res_high.spice",
               "continuous/parameters_cap_nom.spice": "continuous/parameters_cap_high.spice",
               "rescap/res_typical__cap_typical.spice": "rescap/res_high__cap_high.spice",
               "rescap/res_typical__cap_typical__lin.spice": "rescap/res_high__cap_high__lin.spice"}
    expected = []
    for line in kit:
        if line.startswith(".include"):
            name = line.split()[1]
            line = f".include {library.parent / swapped.get(name, name)}"
        expected.append(line)

    lines = spice.model_lines(corner("ss_125"))
    assert lines == [*expected, ".temp 125"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(Path(name).is_file() for name in includes)
    assert str(library.parent / "continuous/parameters_res_high.spice") in includes
    assert str(library.parent / "continuous/parameters_cap_high.spice") in includes
    assert not any("res_nom" in line or "cap_nom" in line or "typical" in line for line in lines)


def test_model_lines_of_a_typical_corner_are_the_plain_lib_line():
    assert spice.model_lines(corner("tt_27")) == [f".lib {paths.model_library()} tt", ".temp 27"]


def test_model_lines_of_a_mixed_corner_fail():
    mixed = config.Corner("ss_125_res_high", "ss", 125.0, 1.8, res="high", cap="typ")
    with pytest.raises(spice.SpiceError, match="both or neither"):
        spice.model_lines(mixed)


# limiter in the facts deck

@pytest.mark.parametrize("count", [3, 1, 2])
def test_limiter_lines_put_the_bias_pfets_in_series_from_the_top_rail_into_ref(count):
    sizes = dataclasses.replace(LIDAR.receiver, limiter_bias_count=count)
    lines = receiver_facts.limiter_lines(dataclasses.replace(LIDAR, receiver=sizes), "ref", "top", "tb", "")
    bias = [line.split() for line in lines if line.startswith("XLB")]
    assert [words[0] for words in bias] == [f"XLB{k}" for k in range(count)]
    # drain gate source body: from the sense source's node to ref, each gate on 0 (HS) and each body on top
    assert [words[3] for words in bias] == ["tb"] + [f"ref_b{k}" for k in range(1, count)]
    assert [words[1] for words in bias] == [f"ref_b{k}" for k in range(1, count)] + ["ref"]
    assert all(words[2] == "0" and words[4] == "top" for words in bias)
    assert all(" ".join(words[5:]) == receiver_facts.pfet(sizes.limiter_bias_l_um, sizes.limiter_bias_w_um)
               for words in bias)
    assert lines[0] == "Vtb top tb 0"


def test_facts_deck_holds_the_configured_limiter_twice():
    # one limiter for the follower sweep, one for the gate charge, each with its own bias chain
    text = receiver_facts.deck(corner("tt_27"), LIDAR)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("XLB")]
    count = LIDAR.receiver.limiter_bias_count
    assert names == [f"XLB{k}" for k in range(count)] + [f"XLB{k}Q" for k in range(count)]


def test_facts_deck_measures_the_resistors_at_the_configured_width():
    # the sizing takes rsh_per_um and c_res_per_um per um of length at the configured width
    for width in (0.35, 0.69):
        wide = dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, res_w_um=width))
        resistors = [line.split() for line in receiver_facts.deck(corner("tt_27"), wide).splitlines()
                     if "sky130_fd_pr__res_high_po" in line]
        assert len(resistors) == 4
        assert all(f"w={width:g}" in words for words in resistors)


def test_decks_are_the_nominal_and_the_low_supply_deck():
    texts = receiver_facts.decks(corner("tt_27"), LIDAR)
    assert list(texts) == ["nominal", "low"]
    assert texts["nominal"] == receiver_facts.deck(corner("tt_27"), LIDAR)
    assert texts["low"] == receiver_facts.deck(corner("tt_27"), LIDAR, LIDAR.vdd_low, LIDAR.vboot_low)
    for name, vdd, swing in (("nominal", 1.8, 5.0), ("low", 1.62, 4.5)):
        lines = texts[name].splitlines()
        assert f"Vg g 0 {vdd}" in lines and f"Vtop top 0 {swing}" in lines, name


@pytest.mark.parametrize("width", [4.0, 2.5])
def test_facts_deck_measures_the_pair_at_the_configured_width(width):
    # narrow devices carry more per um, so the pair's tables are taken at the pair's own width
    sized = dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, pair_w_um=width))
    lines = [line.split() for line in receiver_facts.deck(corner("tt_27"), sized).splitlines()]
    pairs = {words[0]: words for words in lines if re.fullmatch(r"XP[AB]?\d", words[0])}
    count = len(receiver_facts.PAIR_LENGTHS_UM)
    assert sorted(pairs) == sorted(f"{name}{k}" for name in ("XP", "XPA", "XPB") for k in range(count))
    for name, words in pairs.items():
        length = receiver_facts.PAIR_LENGTHS_UM[int(name[-1])]
        assert " ".join(words[5:]) == receiver_facts.nfet(length, width), name
        assert f"W={width:g}" in words and f"L={length:g}" in words, name
    # the follower keeps the 10 um at which its table is taken per um
    follower = next(words for words in lines if words[:1] == ["XLF"])
    assert f"W={receiver_facts.W_UM:g}" in follower


def stage_chain(lines, prefix, top, output, driven):
    """(pfets from the top rail to the output, nfets) of one NOR, each as (driven, W)."""
    devices = [words for words in lines if words and words[0].startswith(prefix)]
    pfets = {words[3]: words for words in devices if "sky130_fd_pr__pfet_g5v0d10v5" in words}
    nfets = [words for words in devices if "sky130_fd_pr__nfet_g5v0d10v5" in words]
    chain, node = [], top
    while node != output:
        words = pfets[node]
        chain.append((words[2] == driven, float(dict(w.split("=") for w in words[6:] if "=" in w)["W"])))
        node = words[1]
    width = [(words[2] == driven, float(dict(w.split("=") for w in words[6:] if "=" in w)["W"])) for words in nfets]
    return chain, sorted(width)


def test_stage_gates_are_measured_as_the_committed_cells_draw_them():
    # the driven input's place in the pfet stack sets how the stack pulls up, so each table's gate must be the
    # cell's gate with the same input driven
    deck = [line.split() for line in receiver_facts.deck(corner("tt_27"), LIDAR).splitlines()]
    out = paths.Outputs("lidar_pulse")
    cells = [line.split() for part in ("pulse_filter", "rs_latch")
             for line in out.schematic(part).read_text().splitlines() if line.startswith("X")]
    in_cells = {"accept": ("XMAS", "OKS", "DS"), "latch_set": ("XML2", "QB", "S"),
                "latch_rise": ("XML3", "Q", "QB"), "latch_reset": ("XML3", "Q", "R")}
    for name, _, count in receiver_facts.STAGE_GATES:
        prefix, output, driven = in_cells[name]
        measured = stage_chain(deck, f"X{name}", "top", f"o{name}", "sin")
        drawn = stage_chain(cells, prefix, "HB", output, driven)
        assert measured == drawn, name
        assert len(measured[0]) == count and sum(one for one, _ in measured[0]) == 1, name


def fake_outputs(deck, folder):
    """spice.run that writes hand-made sweeps of either supply into folder and gives a log of the measures."""
    lines = deck.splitlines()
    swing, vdd = (LOW_SWING, LIDAR.vdd_low) if f"Vtop top 0 {LOW_SWING:g}" in lines else (SWING, 1.8)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows in (("pair_iv.txt", sweep()), ("follower_iv.txt", follower_rows(np.arange(0.0, swing + 0.025, 0.05))),
                       ("gates.txt", gate_rows(swing)), ("pair_gate.txt", pair_gate_rows(vdd))):
        (folder / name).write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    values = {"ir0": -1 / RESISTANCES[0], "ir1": -1 / RESISTANCES[1], "q_res0": CHARGES["res"][0],
              "q_res1": CHARGES["res"][1], "q_mim0": CHARGES["mim"][0], "q_mim1": CHARGES["mim"][1],
              "v_block_at": swing - 1.2, "v_accept_at": swing - 2.2, "v_latch_at": swing - 2.5, "v_ref_at": 1.8,
              "i_bias_at": -4e-6, "q_follower": -18.5e-15}
    return "".join(f"{name} = {value:.12e}\n" for name, value in values.items())


@pytest.mark.parametrize("width", [4.0, 2.5])
def test_measure_takes_both_supplies_tables_per_um_of_the_configured_width(tmp_path, monkeypatch, width):
    sized = dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, pair_w_um=width))
    monkeypatch.setattr(spice, "run", fake_outputs)
    found = receiver_facts.measure(corner("tt_27"), sized, tmp_path)
    assert set(found["low"]) == {*receiver_facts.SUPPLY_SCALARS, *receiver_facts.SUPPLY_TABLES}
    for one, swing, vdd in ((found, SWING, 1.8), (found["low"], LOW_SWING, 1.62)):
        # 2e-3 A/V x 5 V at L = 0.6 um; the gate sweep's last point (k + 1) (bias + 1) x 0.1 mA/V x vdd
        assert one["pair_i_per_um"]["0.6"][50] == pytest.approx(2e-3 * 5.0 / width, rel=1e-9, abs=0)
        assert one["pair_gate_i_per_um"]["0.6"][1][-1] == pytest.approx(2 * 2 * 1e-4 * vdd / width, rel=1e-9, abs=0)
        assert one["pair_gate_vds"] == [swing, 2 * swing]
        assert one["latch_rise_i"][0][0] == pytest.approx(3 * 1e-4 * swing, rel=1e-9, abs=0)
        assert len(one["accept_i"]) == round(swing / 0.25) + 1


def test_measure_runs_the_nominal_deck_first_in_its_own_folder(tmp_path, monkeypatch):
    ran = []

    def run(deck, folder):
        ran.append((deck, Path(folder)))
        raise spice.SpiceError("stopped")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="stopped"):
        receiver_facts.measure(corner("tt_27"), LIDAR, tmp_path)
    assert ran == [(receiver_facts.decks(corner("tt_27"), LIDAR)["nominal"], tmp_path / "nominal")]


# committed case against fresh runs

@pytest.mark.spice
def test_committed_case_matches_a_fresh_run_at_tt_27(tmp_path):
    fresh = receiver_facts.measure(corner("tt_27"), LIDAR, tmp_path / "tt_27")
    case = json.loads((CASES / "tt_27.json").read_text())
    assert set(fresh) == set(case)
    assert set(fresh["low"]) == set(case["low"])
    for name in receiver_facts.SCALARS:
        assert fresh[name] == pytest.approx(case[name], rel=1e-6, abs=0), name
    for made, kept, where in ((fresh, case, "nominal"), (fresh["low"], case["low"], "low")):
        assert (made["pair_vds_step"], made["follower_step"]) == (kept["pair_vds_step"], kept["follower_step"])
        for name in receiver_facts.SUPPLY_SCALARS:
            assert made[name] == pytest.approx(kept[name], rel=1e-6, abs=0), (where, name)
        for length, currents in kept["pair_i_per_um"].items():
            assert made["pair_i_per_um"][length] == pytest.approx(currents, rel=1e-6, abs=1e-20), (where, length)
        assert made["follower_i_per_um"] == pytest.approx(kept["follower_i_per_um"], rel=1e-6, abs=1e-15), where

        # the stage tables: the gates' grids and the pair over its gate at both drain biases
        assert (made["gate_step"], made["pair_gate_step"]) == (kept["gate_step"], kept["pair_gate_step"]), where
        assert made["pair_gate_vds"] == pytest.approx(kept["pair_gate_vds"], rel=1e-12, abs=0), where
        for name in GATE_TABLES:
            assert len(made[name]) == len(kept[name]), (where, name)
            for row, kept_row in zip(made[name], kept[name]):
                assert row == pytest.approx(kept_row, rel=1e-6, abs=1e-15), (where, name)
        assert set(made["pair_gate_i_per_um"]) == set(kept["pair_gate_i_per_um"]), where
        for length, columns in kept["pair_gate_i_per_um"].items():
            for column, kept_column in zip(made["pair_gate_i_per_um"][length], columns, strict=True):
                assert column == pytest.approx(kept_column, rel=1e-6, abs=1e-15), (where, length)


@pytest.mark.spice
def test_thresholds_and_pair_current_against_operating_points_at_tt_27(tmp_path):
    # each gate's input is held 50 mV either side of its measured depth below the top rail:
    # deeper leaves the output high, shallower pulls it low
    facts = committed("tt_27")
    lines = ["* receiver facts cross-check at tt_27", *spice.model_lines(corner("tt_27")), f"Vtop top 0 {SWING}"]
    outputs = []
    for gate, name in (("block", "v_block"), ("accept", "v_accept"), ("latch", "v_latch")):
        for side, offset in (("deep", 0.05), ("shallow", -0.05)):
            tag = f"{gate[0]}{side[0]}"
            lines += [f"Vin{tag} in{tag} 0 {SWING - facts[name] - offset}",
                      *receiver_facts.gate_lines(tag, gate, f"in{tag}", f"y{tag}", "top", LIDAR)]
            outputs.append((gate, side, tag))

    # pair at its configured width, 1.8 V gate drive and Vds = 5 V, shortest and longest length
    width = LIDAR.receiver.pair_w_um
    lines += [f"Vg g 0 {corner('tt_27').vdd}", "Vd d 0 5",
              "Vshort d ds 0", f"XPS ds g 0 0 {receiver_facts.nfet(0.5, width)}",
              "Vlong d dl 0", f"XPL dl g 0 0 {receiver_facts.nfet(2.0, width)}"]

    # one point of three gate tables, each gate drawn by the netlister with its output held by a source, which
    # takes the current the gate drives into it: (table, inputs, driven, vin, vout, wn, wp)
    sizes = LIDAR.receiver
    nor3_wp = latch.nor3_pfet_width(sizes.latch_wp_um)
    points = [("accept_i", 2, 0, 1.5, 2.5, sizes.accept_wn_um, sizes.accept_wp_um),
              ("latch_rise_i", 3, 2, 2.5, 2.5, sizes.latch_wn_um, nor3_wp),
              ("latch_reset_i", 3, 0, 3.5, 2.5, sizes.latch_wn_um, nor3_wp)]
    for k, (_, count, driven, vin, vout, wn, wp) in enumerate(points):
        inputs = [f"gi{k}" if n == driven else "0" for n in range(count)]
        lines += [f"Vgi{k} gi{k} 0 {vin}", f"Vgo{k} go{k} 0 {vout}",
                  *netlist.nor(f"MG{k}", inputs, f"go{k}", "top", "0", wn, wp)]

    # the pair's gate at 1.5 V and its drain at 2 vboot, L = 0.6 um
    lines += ["Vpg pg 0 1.5", f"Vpd pd 0 {2 * SWING}", "Vpm pd pm 0", f"XPG pm pg 0 0 {receiver_facts.nfet(0.6, width)}"]
    lines += [".control", "op", *[f"let out_{tag} = v(y{tag})" for _, _, tag in outputs],
              *[f"print out_{tag}" for _, _, tag in outputs],
              "let i_short = i(Vshort)", "let i_long = i(Vlong)", "print i_short", "print i_long",
              *[f"let i_gate{k} = i(Vgo{k})" for k in range(len(points))],
              *[f"print i_gate{k}" for k in range(len(points))], "let i_pair_gate = i(Vpm)", "print i_pair_gate",
              ".endc", ".end", ""]
    log = spice.run("\n".join(lines), tmp_path / "op")
    found = spice.measures(log, [f"out_{tag}" for _, _, tag in outputs] + ["i_short", "i_long", "i_pair_gate"]
                           + [f"i_gate{k}" for k in range(len(points))])
    for gate, side, tag in outputs:
        level = found[f"out_{tag}"]
        assert (level > SWING / 2) if side == "deep" else (level < SWING / 2), (gate, side, level)
    assert found["i_short"] / width == pytest.approx(facts["pair_i_per_um"]["0.5"][50], rel=1e-4, abs=0)
    assert found["i_long"] / width == pytest.approx(facts["pair_i_per_um"]["2"][50], rel=1e-4, abs=0)

    # at tt_27 the points are 0.54 mA and 0.21 mA pulled up and 0.30 mA pulled down
    for k, (table, _, _, vin, vout, _, _) in enumerate(points):
        expected = facts[table][round(vout / facts["gate_step"])][round(vin / facts["gate_step"])]
        assert found[f"i_gate{k}"] == pytest.approx(expected, rel=1e-3, abs=0), table
    assert found["i_pair_gate"] / width == pytest.approx(facts["pair_gate_i_per_um"]["0.6"][1][30], rel=1e-4, abs=0)
