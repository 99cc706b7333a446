"""Tests of predriver.facts.receiver and of the corner model lines on hand-made sweeps and the committed facts."""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from predriver import config, paths, spice
from predriver.facts import receiver as receiver_facts
from predriver.facts.receiver import FactError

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
SLOPES = [1e-3 * (k + 1) for k in range(len(receiver_facts.PAIR_LENGTHS_UM))]  # A/V of the 10 um device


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


def test_facts_from_hand_made_sweeps():
    # resistor: (21k - 11k) / 10 um = 1000 ohm/um, heads 11k - 10 um x 1000 = 1000 ohm
    # body: (4.0 - 2.5) fC / 5 V / 10 um = 3e-17 F/um
    # mim: 52 fF at 5 um (25 um2, 20 um), 204 fF at 10 um (100 um2, 40 um)
    #   from 2 fF/um2 and 0.1 fF/um, read back from q = C x 5 V
    # depths below 5 V: 1.2, 2.2 and 2.5 V
    facts = receiver_facts.facts_from(SWING, sweep(), RESISTANCES, CHARGES, CROSSINGS, LIMITER)
    assert facts["rsh_per_um"] == pytest.approx(1000.0, rel=1e-12)
    assert facts["r_heads"] == pytest.approx(1000.0, rel=1e-9)
    assert facts["c_res_per_um"] == pytest.approx(3e-17, rel=1e-9)
    assert facts["c_mim_area"] == pytest.approx(2e-15, rel=1e-9)
    assert facts["c_mim_perimeter"] == pytest.approx(1e-16, rel=1e-9)
    assert (facts["v_block"], facts["v_accept"], facts["v_latch"]) == pytest.approx((1.2, 2.2, 2.5), rel=1e-12)
    assert facts["pair_vds_step"] == 0.1

    # limiter: 1 mA / 10 um = 1e-4 A/um at HS, 0.5 mA at 1 V = 5e-5 A/um, nothing from 2 V up
    # REF as given, the bias current 4 uA, the gate charge 18.5 fC / 10 um = 1.85 fC/um
    assert facts["follower_step"] == 0.05
    table = facts["follower_i_per_um"]
    assert len(table) == 101
    assert (table[0], table[20], table[40], table[100]) == pytest.approx((1e-4, 5e-5, 0.0, 0.0), rel=1e-9, abs=1e-18)
    assert facts["v_ref"] == 1.8
    assert facts["i_bias"] == pytest.approx(4e-6, rel=1e-12)
    assert facts["q_follower"] == pytest.approx(1.85e-15, rel=1e-12)


def test_limiter_from_at_the_low_supply():
    # the sweep runs to 4.5 V, so 91 rows; a positive bias current and charge are taken as they are
    rows = follower_rows(np.arange(0.0, 4.5 + 0.025, 0.05))
    limiter = receiver_facts.limiter_from(LOW_SWING, rows, 1.75, 3e-6, 17e-15)
    assert len(limiter["follower_i_per_um"]) == 91
    assert (limiter["v_ref"], limiter["i_bias"]) == (1.75, 3e-6)
    assert limiter["q_follower"] == pytest.approx(1.7e-15, rel=1e-12)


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
        receiver_facts.facts_from(SWING, sweep(), RESISTANCES, CHARGES, CROSSINGS, limiter)


def test_follower_with_just_over_1_ua_per_um_at_hs_passes():
    limiter = receiver_facts.limiter_from(SWING, follower_rows(at_hs=1.0001e-5, slope=0.0), 1.8, 4e-6, 18.5e-15)
    facts = receiver_facts.facts_from(SWING, sweep(), RESISTANCES, CHARGES, CROSSINGS, limiter)
    assert facts["follower_i_per_um"][0] == pytest.approx(1.0001e-6, rel=1e-12)


def test_pair_table_per_um_and_per_length():
    # each length its own slope, so a swapped column shows; 1e-3 A/V x 5 V / 10 um = 5e-4 A/um at L = 0.5
    table = receiver_facts.pair_table(sweep())
    assert list(table) == ["0.5", "0.6", "0.8", "1", "1.2", "1.5", "2"]
    for k, length in enumerate(table):
        assert len(table[length]) == 106
        assert table[length][50] == pytest.approx(SLOPES[k] * 5.0 / 10.0, rel=1e-9)
    assert table["0.5"][0] == 0.0  # no current at Vds = 0 is allowed


@pytest.mark.parametrize("volts", [
    np.arange(0.0, 10.5 + 0.025, 0.05),  # half step
    np.arange(0.0, 10.4 + 0.05, 0.1),  # ends at 10.4 V
    np.arange(0.1, 10.5 + 0.05, 0.1),  # starts at 0.1 V
], ids=["half-step", "short", "late-start"])
def test_pair_sweep_with_the_wrong_steps_fails(volts):
    with pytest.raises(FactError, match="does not run from 0 to 10.5 V in 0.1 V steps"):
        receiver_facts.pair_table(sweep(volts))


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_pair_sweep_with_no_current_fails(current):
    rows = sweep()
    rows[40][2 * 3 + 1] = current  # L = 1 um at 4 V
    with pytest.raises(FactError, match="the pair at L = 1 um carries no current"):
        receiver_facts.pair_table(rows)


def test_facts_from_with_reversed_thresholds_fails():
    crossings = {"block": 2.8, "accept": 3.8, "latch": 2.5}
    with pytest.raises(FactError, match="not shallower"):
        receiver_facts.facts_from(SWING, sweep(), RESISTANCES, CHARGES, crossings, LIMITER)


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


# committed facts

def test_committed_facts_cover_every_corner_and_read():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(CORNERS)
    for name in CORNERS:
        facts = committed(name)
        assert set(receiver_facts.SCALARS) <= set(facts)
        assert set(receiver_facts.SUPPLY_SCALARS) <= set(facts)
        assert set(facts["low"]) == {*receiver_facts.SUPPLY_SCALARS, "pair_vds_step", "pair_i_per_um",
                                     "follower_step", "follower_i_per_um"}
        assert len(facts["follower_i_per_um"]) == 101 and len(facts["low"]["follower_i_per_um"]) == 91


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
    assert facts["rsh_per_um"] == pytest.approx(994.93, rel=1e-4)
    assert facts["r_heads"] == pytest.approx(963.32, rel=1e-3)
    assert facts["c_res_per_um"] == pytest.approx(3.4572e-17, rel=1e-3)
    assert facts["c_mim_area"] == pytest.approx(1.9991e-15, rel=1e-3)
    assert facts["c_mim_perimeter"] == pytest.approx(1.5338e-16, rel=2e-3)


def test_committed_pair_current_matches_the_measured_ss_currents():
    # nfet_g5v0d10v5 W/L = 10/0.5 at 1.8 V gate drive, measured earlier for the plan:
    # 1.24 mA (ss, -40 C) and 1.00 mA (ss, 125 C) at Vds = 5 V, 12.9 mA (ss, -40 C) at Vds = 10 V
    cold, hot = committed("ss_m40")["pair_i_per_um"]["0.5"], committed("ss_125")["pair_i_per_um"]["0.5"]
    assert 10 * cold[50] == pytest.approx(1.24e-3, rel=0.01)
    assert 10 * hot[50] == pytest.approx(1.00e-3, rel=0.01)
    assert 10 * cold[100] == pytest.approx(12.9e-3, rel=0.01)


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
    assert names == ["XLB0", "XLB1", "XLB2", "XLB0Q", "XLB1Q", "XLB2Q"]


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
        assert fresh[name] == pytest.approx(case[name], rel=1e-6), name
    for made, kept, where in ((fresh, case, "nominal"), (fresh["low"], case["low"], "low")):
        assert (made["pair_vds_step"], made["follower_step"]) == (kept["pair_vds_step"], kept["follower_step"])
        for name in receiver_facts.SUPPLY_SCALARS:
            assert made[name] == pytest.approx(kept[name], rel=1e-6), (where, name)
        for length, currents in kept["pair_i_per_um"].items():
            assert made["pair_i_per_um"][length] == pytest.approx(currents, rel=1e-6, abs=1e-20), (where, length)
        assert made["follower_i_per_um"] == pytest.approx(kept["follower_i_per_um"], rel=1e-6, abs=1e-15), where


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

    # pair at 1.8 V gate drive and Vds = 5 V, shortest and longest length
    lines += [f"Vg g 0 {corner('tt_27').vdd}", "Vd d 0 5",
              "Vshort d ds 0", f"XPS ds g 0 0 {receiver_facts.nfet(0.5)}",
              "Vlong d dl 0", f"XPL dl g 0 0 {receiver_facts.nfet(2.0)}"]
    lines += [".control", "op", *[f"let out_{tag} = v(y{tag})" for _, _, tag in outputs],
              *[f"print out_{tag}" for _, _, tag in outputs],
              "let i_short = i(Vshort)", "let i_long = i(Vlong)", "print i_short", "print i_long", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), tmp_path / "op")
    found = spice.measures(log, [f"out_{tag}" for _, _, tag in outputs] + ["i_short", "i_long"])
    for gate, side, tag in outputs:
        level = found[f"out_{tag}"]
        assert (level > SWING / 2) if side == "deep" else (level < SWING / 2), (gate, side, level)
    assert found["i_short"] / 10 == pytest.approx(facts["pair_i_per_um"]["0.5"][50], rel=1e-4)
    assert found["i_long"] / 10 == pytest.approx(facts["pair_i_per_um"]["2"][50], rel=1e-4)
