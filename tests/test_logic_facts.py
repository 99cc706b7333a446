"""Tests of predriver.facts.logic on the committed facts of tests/cases/logic_facts/ and on garbled input."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from predriver import config, netlist, paths, spice
from predriver.facts import logic as logic_facts, receiver as receiver_facts
from predriver.facts.logic import FACTS, FactError

CASES = Path(__file__).resolve().parent / "cases" / "logic_facts"
LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = [corner.name for corner in LIDAR.corners]
BARRED = "sky130_fd_sc_hd__dlygate4sd3_1"
# the pair's length in cells/lidar_pulse/level_shifter_lidar_pulse.spice, at which the committed facts were taken
PAIR_L_UM = 0.6


def committed(name):
    return logic_facts.read(CASES / f"{name}.json")


def good(**change):
    return committed("tt_27") | change


def good_low(**change):
    """The committed tt_27 delays with change made to those at the low supply."""
    facts = committed("tt_27")
    return facts | {"low": facts["low"] | change}


def corner(name):
    return next(one for one in LIDAR.corners if one.name == name)


TEXTS = logic_facts.decks(corner("tt_27"), LIDAR, PAIR_L_UM)


# committed facts

def test_committed_facts_cover_every_corner_and_read():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(CORNERS)
    for name in CORNERS:
        facts = committed(name)
        assert list(facts) == [*FACTS, "low"]
        assert list(facts["low"]) == list(FACTS)
        for one in (facts, facts["low"]):
            assert all(logic_facts.SECONDS_MIN <= one[fact] <= logic_facts.SECONDS_MAX for fact in FACTS), name


def test_committed_inverter_rises_slower_than_it_falls():
    # so the odd hold line is shorter for a rising input, the edge the sizing takes
    for name in CORNERS:
        for supply in ("nominal", "low"):
            facts = logic_facts.at_supply(committed(name), supply)
            assert facts["stage_rise"] > facts["stage_fall"], (name, supply)


def test_committed_delays_are_longer_at_the_low_supply():
    # 1.62 V against 1.8 V: less gate drive in every cell, at every corner
    for name in CORNERS:
        facts = committed(name)
        for fact in FACTS:
            assert facts["low"][fact] > facts[fact], (name, fact)


def test_own_corner_differs_from_ss_125_in_its_line_stages():
    # ss_125_low has the low passives and ss_125 the high ones: only the MIM-loaded stages move
    for supply in ("nominal", "low"):
        own = logic_facts.at_supply(committed("ss_125_low"), supply)
        locked = logic_facts.at_supply(committed("ss_125"), supply)
        for name in ("stage_rise", "stage_fall"):
            assert own[name] < 0.8 * locked[name], (supply, name)
        for name in ("hold_rise", "hold_fall", "set_rise", "set_fall", "rst_rise", "rst_fall", "set_edge",
                     "rst_edge"):
            assert own[name] == pytest.approx(locked[name], rel=0.01, abs=0), (supply, name)


def test_committed_facts_are_at_the_committed_pair():
    # the edge gates' load is the level-shift pair as the committed cell draws it
    cell = paths.Outputs("lidar_pulse").schematic("level_shifter").read_text().splitlines()
    pairs = [dict(word.split("=") for word in line.split()[6:]) for line in cell if line.startswith(("XMS ", "XMR "))]
    assert len(pairs) == 2
    assert all(float(one["L"]) == PAIR_L_UM and float(one["W"]) == LIDAR.receiver.pair_w_um for one in pairs)


def test_committed_edges_are_those_of_an_edge_gate_into_the_pair():
    # SET and RST come from like and2b_1 gates into like loads, so their edges agree within 2 %, and a 10-90 %
    # edge into one pair gate lies between 50 and 250 ps at every corner and supply
    for name in CORNERS:
        for supply in ("nominal", "low"):
            facts = logic_facts.at_supply(committed(name), supply)
            assert facts["set_edge"] == pytest.approx(facts["rst_edge"], rel=0.02, abs=0), (name, supply)
            assert 50e-12 < facts["set_edge"] < 250e-12 and 50e-12 < facts["rst_edge"] < 250e-12, (name, supply)


# bounds of check()

@pytest.mark.parametrize("name, value", [("stage_rise", logic_facts.SECONDS_MIN),
                                         ("set_fall", logic_facts.SECONDS_MAX)])
def test_fact_at_its_bound_passes(name, value):
    logic_facts.check(good(**{name: value}))


@pytest.mark.parametrize("name, value", [
    ("stage_rise", logic_facts.SECONDS_MIN * 0.9999), ("set_fall", logic_facts.SECONDS_MAX * 1.0001),
    ("hold_rise", 0.0), ("hold_fall", -1.5e-10), ("rst_rise", math.nan), ("rst_fall", math.inf)])
def test_fact_just_past_its_bound_fails(name, value):
    with pytest.raises(FactError, match=f"logic fact {name} = .* is outside"):
        logic_facts.check(good(**{name: value}))


@pytest.mark.parametrize("value", ["4.2e-10", None, True, [4.2e-10]], ids=["string", "null", "bool", "list"])
def test_fact_that_is_not_a_number_fails(value):
    with pytest.raises(FactError, match="logic fact stage_fall = .* is not a number"):
        logic_facts.check(good(stage_fall=value))


def test_missing_fact_fails():
    facts = good()
    del facts["rst_fall"]
    with pytest.raises(FactError, match="logic fact rst_fall = None is not a number"):
        logic_facts.check(facts)


# the edges of SET and RST, checked as every other fact

def test_facts_hold_both_edges():
    assert FACTS[-2:] == ("set_edge", "rst_edge")


@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
@pytest.mark.parametrize("value", [logic_facts.SECONDS_MIN, logic_facts.SECONDS_MAX])
def test_an_edge_at_its_bound_passes(name, value):
    logic_facts.check(good(**{name: value}))
    logic_facts.check(good_low(**{name: value}))


@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
@pytest.mark.parametrize("value", [logic_facts.SECONDS_MIN * 0.9999, logic_facts.SECONDS_MAX * 1.0001, 0.0, -1.1e-10,
                                   math.nan, math.inf])
def test_an_edge_past_its_bound_fails_at_either_supply(name, value):
    with pytest.raises(FactError, match=f"logic fact {name} = .* is outside"):
        logic_facts.check(good(**{name: value}))
    with pytest.raises(FactError, match=rf"logic fact low\.{name} = .* is outside"):
        logic_facts.check(good_low(**{name: value}))


@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
@pytest.mark.parametrize("value", ["1.1e-10", None, True, [1.1e-10]], ids=["string", "null", "bool", "list"])
def test_an_edge_that_is_not_a_number_fails_at_either_supply(name, value):
    with pytest.raises(FactError, match=f"logic fact {name} = .* is not a number"):
        logic_facts.check(good(**{name: value}))
    with pytest.raises(FactError, match=rf"logic fact low\.{name} = .* is not a number"):
        logic_facts.check(good_low(**{name: value}))


@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
def test_a_missing_edge_fails_at_either_supply(name):
    facts = good()
    del facts[name]
    with pytest.raises(FactError, match=f"logic fact {name} = None is not a number"):
        logic_facts.check(facts)
    facts = good()
    facts["low"] = {key: value for key, value in facts["low"].items() if key != name}
    with pytest.raises(FactError, match=rf"logic fact low\.{name} = None is not a number"):
        logic_facts.check(facts)


# the low supply's table

def test_facts_without_the_low_supply_fail():
    facts = good()
    del facts["low"]
    with pytest.raises(FactError, match="logic facts hold no table for the low supply"):
        logic_facts.check(facts)


@pytest.mark.parametrize("low", [None, [], "low", 1.0e-10], ids=["null", "list", "string", "number"])
def test_a_low_supply_table_that_is_not_a_table_fails(low):
    with pytest.raises(FactError, match="logic facts hold no table for the low supply"):
        logic_facts.check(good(low=low))


@pytest.mark.parametrize("name, value", [
    ("stage_rise", logic_facts.SECONDS_MIN * 0.9999), ("set_fall", logic_facts.SECONDS_MAX * 1.0001),
    ("hold_fall", -1.5e-10), ("rst_rise", math.nan)])
def test_a_low_supply_delay_past_its_bound_fails_naming_low(name, value):
    with pytest.raises(FactError, match=rf"logic fact low\.{name} = .* is outside"):
        logic_facts.check(good_low(**{name: value}))


@pytest.mark.parametrize("name, value", [("stage_rise", logic_facts.SECONDS_MIN),
                                         ("set_fall", logic_facts.SECONDS_MAX)])
def test_a_low_supply_delay_at_its_bound_passes(name, value):
    logic_facts.check(good_low(**{name: value}))


@pytest.mark.parametrize("value", ["4.2e-10", None, True], ids=["string", "null", "bool"])
def test_a_low_supply_delay_that_is_not_a_number_fails_naming_low(value):
    with pytest.raises(FactError, match=r"logic fact low\.hold_rise = .* is not a number"):
        logic_facts.check(good_low(hold_rise=value))


def test_a_low_supply_table_without_a_delay_fails_naming_low():
    facts = good()
    facts["low"] = {name: value for name, value in facts["low"].items() if name != "rst_fall"}
    with pytest.raises(FactError, match=r"logic fact low\.rst_fall = None is not a number"):
        logic_facts.check(facts)


# at_supply

def test_at_supply_lays_the_low_delays_over_the_nominal_ones():
    facts = committed("tt_27")
    assert logic_facts.at_supply(facts, "nominal") is facts
    low = logic_facts.at_supply(facts, "low")
    for name in FACTS:
        assert low[name] == facts["low"][name], name
        assert facts["low"][name] != facts[name], name  # so a swapped pick shows


@pytest.mark.parametrize("supply", ["high", "Low", "", None])
def test_at_supply_of_an_unknown_supply_fails(supply):
    with pytest.raises(FactError, match="no logic facts at the supply"):
        logic_facts.at_supply(committed("tt_27"), supply)


@pytest.mark.parametrize("low", [None, "missing"], ids=["null", "missing"])
def test_at_supply_low_of_delays_without_it_fails(low):
    facts = good()
    if low == "missing":
        del facts["low"]
    else:
        facts["low"] = low
    with pytest.raises(FactError, match="no logic facts at the supply 'low'"):
        logic_facts.at_supply(facts, "low")


# cache files

@pytest.mark.parametrize("name, value, words", [
    ("hold_rise", True, "is not a number"),
    ("hold_rise", "1.7e-10", "is not a number"),
    ("set_rise", -1.0e-10, "is outside"),
    ("stage_rise", 2.1e-8, "is outside"),
], ids=["bool", "string", "negative", "past-max"])
def test_facts_file_with_a_bad_value_fails_naming_file_and_fact(rewritten, name, value, words):
    path = rewritten(CASES / "tt_27.json", lambda table: table.update({name: value}))
    with pytest.raises(FactError, match=re.escape(f"{path}: logic fact {name} = ") + f".* {words}"):
        logic_facts.read(path)


def test_facts_file_without_a_fact_fails_naming_file_and_fact(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table.pop("hold_fall"))
    with pytest.raises(FactError, match=re.escape(f"{path}: logic fact hold_fall = None is not a number")):
        logic_facts.read(path)


def test_facts_file_without_the_low_supply_fails_naming_it(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table.pop("low"))
    with pytest.raises(FactError, match=re.escape(f"{path}: logic facts hold no table for the low supply")):
        logic_facts.read(path)


def test_facts_file_with_a_low_supply_delay_past_its_bound_fails_naming_it(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table["low"].update(set_rise=-1.0e-10))
    with pytest.raises(FactError, match=re.escape(f"{path}: logic fact low.set_rise = ") + ".* is outside"):
        logic_facts.read(path)


@pytest.mark.parametrize("where", ["top", "low"])
@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
def test_facts_file_without_an_edge_fails_naming_it(rewritten, where, name):
    path = rewritten(CASES / "tt_27.json", lambda table: (table if where == "top" else table["low"]).pop(name))
    label = name if where == "top" else f"low.{name}"
    with pytest.raises(FactError, match=re.escape(f"{path}: logic fact {label} = None is not a number")):
        logic_facts.read(path)


def test_facts_file_reads_the_facts_alone(rewritten):
    def extra(table):
        table.update(note="extra")
        table["low"].update(note="extra")

    assert logic_facts.read(rewritten(CASES / "tt_27.json", extra)) == committed("tt_27")


# measure and cache without ngspice

def fake_log(facts):
    return "".join(f"{name} = {facts[name]:.6e}\n" for name in FACTS if name in facts)


def fake_run(nominal, low):
    """spice.run that prints nominal's delays for the nominal deck and low's for the low one."""
    def run(deck, folder):
        return fake_log(low if f"Vdd vdd 0 {LIDAR.vdd_low}" in deck.splitlines() else nominal)
    return run


def test_measure_reads_the_printed_facts_of_each_supply(tmp_path, monkeypatch):
    facts = committed("tt_27")
    monkeypatch.setattr(spice, "run", fake_run(facts, facts["low"]))
    found = logic_facts.measure(corner("tt_27"), LIDAR, tmp_path, TEXTS)
    assert list(found) == [*FACTS, "low"]
    assert {name: found[name] for name in FACTS} == pytest.approx({name: facts[name] for name in FACTS}, rel=1e-6, abs=0)
    assert found["low"] == pytest.approx(facts["low"], rel=1e-6, abs=0)


def test_measure_runs_each_deck_of_decks_in_its_own_folder(tmp_path, monkeypatch):
    ran = []

    def run(deck, folder):
        ran.append((deck, Path(folder)))
        return fake_log(committed("tt_27")["low"])

    monkeypatch.setattr(spice, "run", run)
    logic_facts.measure(corner("tt_27"), LIDAR, tmp_path, TEXTS)
    texts = logic_facts.decks(corner("tt_27"), LIDAR, PAIR_L_UM)
    assert ran == [(texts["nominal"], tmp_path / "nominal"), (texts["low"], tmp_path / "low")]


@pytest.mark.parametrize("supply, words", [("nominal", "1.8 V and 5 V"), ("low", "1.62 V and 4.5 V")])
def test_measure_without_a_printed_fact_fails_naming_the_supply(tmp_path, monkeypatch, supply, words):
    facts = committed("tt_27")
    short = {name: value for name, value in facts.items() if name != "rst_rise"}
    monkeypatch.setattr(spice, "run", fake_run(short, facts["low"]) if supply == "nominal"
                        else fake_run(facts, short))
    with pytest.raises(spice.SpiceError, match=f"logic facts at tt_27, {words}: no value for rst_rise"):
        logic_facts.measure(corner("tt_27"), LIDAR, tmp_path, TEXTS)


@pytest.mark.parametrize("supply, words", [("nominal", "1.8 V and 5 V"), ("low", "1.62 V and 4.5 V")])
@pytest.mark.parametrize("name", ["set_edge", "rst_edge"])
def test_measure_without_a_printed_edge_fails_naming_it_and_the_supply(tmp_path, monkeypatch, supply, words, name):
    facts = committed("tt_27")
    short = {key: value for key, value in facts.items() if key != name}
    monkeypatch.setattr(spice, "run", fake_run(short, facts["low"]) if supply == "nominal"
                        else fake_run(facts, {key: value for key, value in facts["low"].items() if key != name}))
    with pytest.raises(spice.SpiceError, match=f"logic facts at tt_27, {words}: no value for {name}"):
        logic_facts.measure(corner("tt_27"), LIDAR, tmp_path, TEXTS)


@pytest.mark.parametrize("supply, words", [("nominal", "set_fall"), ("low", r"low\.set_fall")])
def test_measure_of_an_unphysical_delay_fails(tmp_path, monkeypatch, supply, words):
    facts = committed("tt_27")
    bad = facts | {"set_fall": -3e-8}
    monkeypatch.setattr(spice, "run", fake_run(bad, facts["low"]) if supply == "nominal" else fake_run(facts, bad))
    with pytest.raises(FactError, match=f"logic fact {words} = .* is outside"):
        logic_facts.measure(corner("tt_27"), LIDAR, tmp_path, TEXTS)


def seed(cache):
    """The committed facts at the keyed names of a cache, as the tool names them."""
    for one in LIDAR.corners:
        path = logic_facts.path(one, LIDAR, cache, PAIR_L_UM)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"{one.name}.json", path)


def test_facts_read_a_full_cache_without_running(tmp_path, monkeypatch):
    seed(tmp_path)

    def refuse(deck, folder):
        raise AssertionError("ngspice was started although the cache was full")

    monkeypatch.setattr(spice, "run", refuse)
    found = logic_facts.facts(LIDAR, tmp_path, PAIR_L_UM)
    assert list(found) == CORNERS
    assert found == {name: committed(name) for name in CORNERS}


def test_facts_measure_only_a_missing_corner_and_write_it_as_committed(tmp_path, monkeypatch):
    seed(tmp_path)
    missing = logic_facts.path(corner("tt_27"), LIDAR, tmp_path, PAIR_L_UM)
    missing.unlink()
    asked = []

    def measure(corner_, config_, folder, texts):
        asked.append((corner_.name, Path(folder), texts))
        return json.loads((CASES / "tt_27.json").read_text())

    monkeypatch.setattr(logic_facts, "measure", measure)
    logic_facts.facts(LIDAR, tmp_path, PAIR_L_UM)
    assert asked == [("tt_27", tmp_path / "logic" / "runs" / missing.stem, logic_facts.decks(corner("tt_27"), LIDAR, PAIR_L_UM))]
    assert missing.read_text() == (CASES / "tt_27.json").read_text()


# facts deck

@pytest.mark.parametrize("name", ["tt_27", "ss_125"])
def test_deck_holds_one_corner_and_the_kit_cells(name):
    lines = logic_facts.deck(corner(name), LIDAR, PAIR_L_UM).splitlines()
    models = spice.model_lines(corner(name))
    start = lines.index(models[0])
    assert lines[start:start + len(models)] == models
    assert sum(line.startswith((".lib", ".temp")) for line in lines) == sum(
        line.startswith((".lib", ".temp")) for line in models)
    assert lines.count(f".include {paths.logic_library()}") == 1
    assert lines[0].startswith(f"* logic facts at {name}")
    assert lines[-1] == ".end"


def test_deck_instances_only_the_design_cells_with_the_kit_ports():
    text = logic_facts.deck(corner("tt_27"), LIDAR, PAIR_L_UM)
    assert BARRED not in text
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    assert used == {logic_facts.STAGE, logic_facts.HOLD, logic_facts.EDGE}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("sky130_fd_sc_hd__"):
            ports = netlist.subckt_ports(paths.logic_library(), words[-1])
            assert len(words) - 2 == len(ports), line
            assert words[-6:-2] == ["0", "0", "vdd", "vdd"], line


def test_deck_runs_one_tran_and_prints_every_fact():
    lines = logic_facts.deck(corner("tt_27"), LIDAR, PAIR_L_UM).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert [line for line in control if line.startswith("tran")] == ["tran 5p 45n"]
    assert [line for line in control if line.startswith("print")] == [f"print {name}" for name in FACTS]


def test_decks_are_the_nominal_and_the_low_supply_deck():
    texts = logic_facts.decks(corner("tt_27"), LIDAR, PAIR_L_UM)
    assert list(texts) == ["nominal", "low"]
    assert texts["nominal"] == logic_facts.deck(corner("tt_27"), LIDAR, PAIR_L_UM)
    for name, vdd, top in (("nominal", 1.8, 5.0), ("low", 1.62, 4.5)):
        lines = texts[name].splitlines()
        assert lines[0] == f"* logic facts at tt_27, {vdd:g} V and {top:g} V, written by predriver.facts.logic"
        assert f"Vdd vdd 0 {vdd}" in lines and f"Vtop top 0 {top}" in lines, name
        assert f"Vin in 0 pwl(0 0 2n 0 2.2n {vdd} 30n {vdd} 30.2n 0)" in lines, name
        assert f"meas tran set_on when v(set)={vdd / 2} rise=1" in lines, name


def test_decks_differ_only_in_the_supply_lines():
    nominal, low = (text.splitlines() for text in logic_facts.decks(corner("tt_27"), LIDAR, PAIR_L_UM).values())
    changed = [(a, b) for a, b in zip(nominal, low) if a != b]
    assert len(nominal) == len(low)
    assert all(a.startswith(("*", "Vdd ", "Vtop ", "Vin ", "Vhold ", "Vdel ", "meas tran")) for a, _ in changed)


def test_decks_measure_each_edge_from_10_to_90_percent_of_its_supply():
    for name, vdd in (("nominal", 1.8), ("low", 1.62)):
        lines = TEXTS[name].splitlines()
        control = lines[lines.index(".control"):lines.index(".endc")]
        for node in ("set", "rst"):
            for level in (10, 90):
                found = [line for line in control if line.startswith(f"meas tran {node}_{level} ")]
                assert len(found) == 1, (name, node, level)
                match = re.fullmatch(rf"meas tran {node}_{level} when v\({node}\)=(\S+) rise=1", found[0])
                assert match and float(match[1]) == pytest.approx(level / 100 * vdd, rel=1e-9, abs=0), found[0]
            assert f"let {node}_edge = {node}_90 - {node}_10" in control, (name, node)


@pytest.mark.parametrize("length", [0.5, 1.0, 2.0])
def test_decks_take_the_pair_length_in_the_pair_lines_alone(length):
    texts = logic_facts.decks(corner("tt_27"), LIDAR, length)
    for name in ("nominal", "low"):
        changed = [(a, b) for a, b in zip(TEXTS[name].splitlines(), texts[name].splitlines(), strict=True) if a != b]
        assert [a.split()[0] for a, _ in changed] == ["XMS", "XMR"], name
        for _, line in changed:
            assert line.split()[5:] == receiver_facts.nfet(length, LIDAR.receiver.pair_w_um).split(), name
            assert f"L={length:g}" in line.split()


def test_a_changed_pair_length_misses_the_cache(tmp_path, monkeypatch):
    seed(tmp_path)
    asked = []

    def measure(corner_, config_, folder, texts):
        asked.append((corner_.name, texts))
        return json.loads((CASES / f"{corner_.name}.json").read_text())

    monkeypatch.setattr(logic_facts, "measure", measure)
    logic_facts.facts(LIDAR, tmp_path, PAIR_L_UM)
    assert asked == []
    logic_facts.facts(LIDAR, tmp_path, 1.0)
    assert [name for name, _ in asked] == CORNERS
    assert all(texts == logic_facts.decks(corner(name), LIDAR, 1.0) for name, texts in asked)
    for one in LIDAR.corners:
        assert logic_facts.path(one, LIDAR, tmp_path, 1.0) != logic_facts.path(one, LIDAR, tmp_path, PAIR_L_UM)
        assert logic_facts.path(one, LIDAR, tmp_path, 1.0).is_file()


def test_deck_loads_the_edge_gates_with_the_configured_pair():
    # SET and RST drive the level-shift pair's gates, so the edge gates' delays follow the pair's width
    lines = logic_facts.deck(corner("tt_27"), LIDAR, PAIR_L_UM).splitlines()
    pairs = [line.split() for line in lines if line.startswith(("XMS ", "XMR "))]
    assert [words[:5] for words in pairs] == [["XMS", "top", "set", "0", "0"], ["XMR", "top", "rst", "0", "0"]]
    assert all(f"W={LIDAR.receiver.pair_w_um:g}" in words for words in pairs)


# against ngspice

@pytest.mark.spice
def test_committed_case_matches_a_fresh_run_at_tt_27(tmp_path):
    fresh = logic_facts.measure(corner("tt_27"), LIDAR, tmp_path / "tt_27", TEXTS)
    case = json.loads((CASES / "tt_27.json").read_text())
    assert list(fresh) == list(case)
    assert list(fresh["low"]) == list(case["low"])
    for name in FACTS:
        assert fresh[name] == pytest.approx(case[name], rel=1e-6, abs=0), name
        assert fresh["low"][name] == pytest.approx(case["low"][name], rel=1e-6, abs=0), ("low", name)


@pytest.mark.spice
def test_low_supply_stage_delays_against_a_second_deck_at_tt_27(tmp_path):
    # a chain of five inv_1, each into a 5 um cap_mim_m3_1, one input edge at 1.62 V: d3 falls after d2 rises
    # and d4 rises after d3 falls, one sample of each delay that the facts deck averages over two edges
    vdd, side = LIDAR.vdd_low, LIDAR.pulse.stage_cap_side_um
    lines = ["* second deck for the logic facts at tt_27 and the low supply", *spice.model_lines(corner("tt_27")),
             f".include {paths.logic_library()}", f"Vdd vdd 0 {vdd}", f"Va d0 0 pwl(0 0 1n 0 1.1n {vdd})"]
    for k in range(1, 6):
        lines += [f"X{k} d{k - 1} 0 0 vdd vdd d{k} {logic_facts.STAGE}",
                  f"XC{k} d{k} 0 {logic_facts.MIM} w={side:g} l={side:g}"]
    lines += [".control", "tran 5p 12n",
              f"meas tran t2 when v(d2)={vdd / 2} rise=1", f"meas tran t3 when v(d3)={vdd / 2} fall=1",
              f"meas tran t4 when v(d4)={vdd / 2} rise=1",
              "let rise_delay = t4 - t3", "let fall_delay = t3 - t2", "print rise_delay fall_delay",
              ".endc", ".end", ""]
    found = spice.measures(spice.run("\n".join(lines), tmp_path / "chain"), ["rise_delay", "fall_delay"])
    low, nominal = committed("tt_27")["low"], committed("tt_27")
    assert found["rise_delay"] == pytest.approx(low["stage_rise"], rel=0.02, abs=0)
    assert found["fall_delay"] == pytest.approx(low["stage_fall"], rel=0.02, abs=0)
    # the nominal delays lie outside that band, so a swapped supply shows
    assert nominal["stage_rise"] < 0.9 * low["stage_rise"] and nominal["stage_fall"] < 0.9 * low["stage_fall"]


@pytest.mark.spice
@pytest.mark.parametrize("supply", ["nominal", "low"])
def test_set_edge_against_a_second_deck_at_tt_27(tmp_path, supply):
    # one and2b_1 with A_N low and B on a 0.2 ns ramp, into the pair at its committed size with its drain on the
    # top rail; the facts deck drives B from the hold gate instead, whose slower edge moves SET's edge by about 1 %
    (_, vdd, top), = [one for one in receiver_facts.supplies(corner("tt_27"), LIDAR) if one[0] == supply]
    lines = [f"* second deck for the SET edge at tt_27, {vdd:g} V", *spice.model_lines(corner("tt_27")),
             f".include {paths.logic_library()}", f"Vdd vdd 0 {vdd}", f"Vtop top 0 {top}",
             f"Vb b 0 pwl(0 0 1n 0 1.2n {vdd})", f"XS 0 b 0 0 vdd vdd set {logic_facts.EDGE}",
             f"XMS top set 0 0 {receiver_facts.nfet(PAIR_L_UM, LIDAR.receiver.pair_w_um)}",
             ".control", "tran 2p 4n", f"meas tran s10 when v(set)={0.1 * vdd} rise=1",
             f"meas tran s90 when v(set)={0.9 * vdd} rise=1", "let edge = s90 - s10", "print edge", ".endc", ".end", ""]
    found = spice.measures(spice.run("\n".join(lines), tmp_path / "edge"), ["edge"])["edge"]
    facts = logic_facts.at_supply(committed("tt_27"), supply)
    assert found == pytest.approx(facts["set_edge"], rel=0.03, abs=0)
    # the other supply's edge lies outside that band, so a swapped supply shows
    other = logic_facts.at_supply(committed("tt_27"), "low" if supply == "nominal" else "nominal")
    assert abs(other["set_edge"] / facts["set_edge"] - 1) > 0.1


def checked_run(folder, corner_, cells):
    """ngspice on the cells with BSIM4's parameter check left on: (exit code, log)."""
    folder.mkdir(parents=True)
    init = [line for line in spice.SPICEINIT.splitlines() if line.strip() != "set ng_nomodcheck"]
    assert len(init) == len(spice.SPICEINIT.splitlines()) - 1
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    vdd = corner_.vdd
    lines = [f"* parameter check of {len(cells)} cells at {corner_.name}", *spice.model_lines(corner_),
             f".include {paths.logic_library()}", f"Vdd vdd 0 {vdd}", f"Va a 0 pwl(0 0 1n 0 1.1n {vdd})"]
    for k, cell in enumerate(cells):
        inputs = len(netlist.subckt_ports(paths.logic_library(), cell)) - 5
        lines.append(f"X{k} {' '.join(['a'] * inputs)} 0 0 vdd vdd y{k} {cell}")
    lines += [".control", "tran 10p 3n", *[f"meas tran y{k}_end find v(y{k}) at=2.9n" for k in range(len(cells))],
              *[f"print y{k}_end" for k in range(len(cells))], ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=spice.SECONDS)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.spice
@pytest.mark.parametrize("name", [one.name for one in LIDAR.corners if one.process == "ss"])
def test_design_cells_pass_the_parameter_check_that_the_delay_gate_fails(tmp_path, name):
    # every input tied to one rising node: inv_1 ends low, maj3_1 high, and2b_1 (A_N and B alike) low
    cells = [logic_facts.STAGE, logic_facts.HOLD, logic_facts.EDGE]
    code, log = checked_run(tmp_path / "design", corner(name), cells)
    assert code == 0, log[-2000:]
    assert not [line for line in log.splitlines() if spice.ERROR.search(line)], log[-2000:]
    ends = spice.measures(log, ["y0_end", "y1_end", "y2_end"], f"parameter check at {name}")
    vdd = corner(name).vdd
    assert ends["y0_end"] < 0.1 * vdd and ends["y1_end"] > 0.9 * vdd and ends["y2_end"] < 0.1 * vdd, ends

    code, log = checked_run(tmp_path / "barred", corner(name), [BARRED])
    assert code != 0
    assert re.search(r"^Fatal: (Pclm = \S+ is not positive|Dsub = \S+ is negative)", log, re.M), log[-2000:]
