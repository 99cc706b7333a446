"""Tests of predriver.facts.buffer on the committed facts of tests/cases/devices/ and on garbled input."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from predriver import config, paths, spice
from predriver.facts import buffer as buffer_facts, logic as logic_facts, receiver as receiver_facts
from predriver.facts.buffer import DeviceError
from predriver.sizing import buffer

CASES = Path(__file__).resolve().parent / "cases" / "devices"
LOW_CASES = Path(__file__).resolve().parent / "cases" / "devices_low"
SPICE_CASES = Path(__file__).resolve().parent / "cases" / "spice"
CORNERS = ["tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125", "ss_125_low"]
CURRENTS = ("i_fall_1090", "i_rise_1090", "i_fall_50", "i_rise_50")


def committed():
    return {name: buffer_facts.read(CASES / f"{name}.json") for name in CORNERS}


def committed_low():
    return {name: buffer_facts.read(LOW_CASES / f"{name}.json") for name in CORNERS}


def good(**change):
    return buffer_facts.read(CASES / "tt_27.json") | change


# committed facts

def test_committed_facts_read_and_lie_inside_the_bounds():
    facts = committed()
    assert set(facts) == set(CORNERS)
    for one in facts.values():
        assert set(one) == set(buffer_facts.FACTS)
        for name, value in one.items():
            low, high = (1e-6, 2e-3) if name.startswith("i") else (0.05e-15, 20e-15)  # buffer_facts.check's bounds
            assert low <= value <= high, name


def test_committed_facts_are_the_corners_of_the_configuration():
    c = config.load(paths.config_file("lidar_pulse"))
    assert [corner.name for corner in c.corners] == CORNERS


def test_cache_file_is_named_by_corner_and_key(tmp_path):
    c = config.load(paths.config_file("lidar_pulse"))
    path = buffer_facts.path(c.corners[0], c.vboot, c.l_um, tmp_path)
    assert path.parent == tmp_path / "buffer"
    assert re.fullmatch(r"tt_27-[0-9a-f]{16}\.json", path.name)


def test_committed_low_swing_facts_cover_every_corner_and_read():
    assert sorted(path.stem for path in LOW_CASES.glob("*.json")) == sorted(CORNERS)
    facts = committed_low()
    assert all(set(one) == set(buffer_facts.FACTS) for one in facts.values())
    assert (LOW_CASES / "ss_125_low.json").read_bytes() == (LOW_CASES / "ss_125.json").read_bytes()


def test_committed_low_swing_facts_carry_less_current_and_about_the_same_charge():
    # 4.5 V of gate drive against 5 V, with a threshold near 0.8 V: a square-law device keeps (3.7 / 4.2)^2 = 0.78
    # of its current and a velocity-saturated one 3.7 / 4.2 = 0.88, so the ratio lies between; the charges per
    # volt move by a few % only
    nominal, low = committed(), committed_low()
    for name in CORNERS:
        for fact in CURRENTS:
            assert 0.75 < low[name][fact] / nominal[name][fact] < 0.9, (name, fact)
        for fact in ("cg_n", "cg_p", "cd_n", "cd_p"):
            assert low[name][fact] == pytest.approx(nominal[name][fact], rel=0.03, abs=0), (name, fact)
        assert low[name]["i_fall_1090"] > low[name]["i_rise_1090"], name


def test_low_swing_cache_file_is_keyed_apart_from_the_nominal_one(tmp_path):
    c = config.load(paths.config_file("lidar_pulse"))
    nominal = buffer_facts.path(c.corners[0], c.vboot, c.l_um, tmp_path)
    low = buffer_facts.path(c.corners[0], c.vboot_low, c.l_um, tmp_path)
    assert low != nominal and low.parent == nominal.parent
    assert re.fullmatch(r"tt_27-[0-9a-f]{16}\.json", low.name)


@pytest.mark.parametrize("corner", CORNERS)
def test_nfet_carries_more_current_per_um_than_pfet(corner):
    one = committed()[corner]
    assert one["i_fall_1090"] > one["i_rise_1090"]
    assert one["i_fall_50"] > one["i_rise_50"]


@pytest.mark.parametrize("temp", ["m40", "125"])
@pytest.mark.parametrize("current", CURRENTS)
def test_ss_slower_than_tt_slower_than_ff(temp, current):
    facts = committed()
    assert facts[f"ss_{temp}"][current] < facts[f"tt_{temp}"][current] < facts[f"ff_{temp}"][current]


@pytest.mark.parametrize("current", CURRENTS)
def test_hot_is_slower_than_cold(current):
    facts = committed()
    for process in ("tt", "ss", "ff"):
        assert facts[f"{process}_125"][current] < facts[f"{process}_m40"][current]


def test_edge_current_is_below_the_half_swing_current():
    # the 10-90 % average reaches into triode, the 50 % one stays near saturation
    for one in committed().values():
        assert one["i_fall_1090"] < one["i_fall_50"] and one["i_rise_1090"] < one["i_rise_50"]


# weakest corner, both orders

def test_width_ratio_picks_the_weakest_rise_corner_in_both_orders():
    weak = good(i_rise_1090=1e-4, i_fall_1090=3e-4)  # ratio 3
    strong = good(i_rise_1090=2e-4, i_fall_1090=5e-4)  # ratio 2.5
    assert buffer.width_ratio({"a": weak, "b": strong}) == pytest.approx(3.0)
    assert buffer.width_ratio({"b": strong, "a": weak}) == pytest.approx(3.0)
    # the other corner weaker
    weak, strong = good(i_rise_1090=2e-4, i_fall_1090=3e-4), good(i_rise_1090=1e-4, i_fall_1090=5e-4)
    assert buffer.width_ratio({"a": weak, "b": strong}) == pytest.approx(5.0)
    assert buffer.width_ratio({"b": strong, "a": weak}) == pytest.approx(5.0)


def test_width_ratio_of_the_committed_facts_is_that_of_ss_125():
    facts = committed()
    assert min(facts, key=lambda name: facts[name]["i_rise_1090"]) == "ss_125"
    assert buffer.width_ratio(facts) == pytest.approx(facts["ss_125"]["i_fall_1090"] / facts["ss_125"]["i_rise_1090"])


# bounds of check()

@pytest.mark.parametrize("name, value", [
    ("i_fall_1090", 2e-3), ("i_rise_50", 1e-6), ("cg_n", 20e-15), ("cd_p", 0.05e-15)])
def test_fact_at_its_bound_passes(name, value):
    buffer_facts.check(good(**{name: value}))


@pytest.mark.parametrize("name, value", [
    ("i_fall_1090", 2e-3 * 1.0001), ("i_rise_50", 1e-6 * 0.9999), ("cg_n", 20e-15 * 1.0001), ("cd_p", 0.05e-15 * 0.9999),
    ("i_rise_1090", -2e-4), ("cg_p", math.nan)])
def test_fact_just_past_its_bound_fails(name, value):
    with pytest.raises(DeviceError, match=f"device fact {name} = .* is outside"):
        buffer_facts.check(good(**{name: value}))


# missing or garbled cache

READERS = {
    "device": (buffer_facts.read, DeviceError),
    "receiver": (lambda path: receiver_facts.read(path, 5.0, 4.5), receiver_facts.FactError),
    "logic": (logic_facts.read, logic_facts.FactError),
}


@pytest.mark.parametrize("reader", list(READERS))
def test_missing_cache_file_fails_naming_it(tmp_path, reader):
    read, error = READERS[reader]
    path = tmp_path / "tt_27.json"
    with pytest.raises(error, match=re.escape(f"{reader} facts {path} are missing")):
        read(path)


@pytest.mark.parametrize("reader", list(READERS))
@pytest.mark.parametrize("text, words", [
    ('{"stage_rise": 5.8e-10,', "are garbled"),
    ("", "are garbled"),
    ("[1, 2]", "are not a table"),
    ('"tt_27"', "are not a table"),
], ids=["cut", "empty", "list", "string"])
def test_garbled_or_non_table_cache_file_fails_naming_it(tmp_path, reader, text, words):
    read, error = READERS[reader]
    path = tmp_path / "tt_27.json"
    path.write_text(text)
    with pytest.raises(error, match=re.escape(f"{reader} facts {path} {words}")):
        read(path)


def test_cache_file_without_a_fact_fails_naming_it(tmp_path):
    table = json.loads((CASES / "tt_27.json").read_text())
    del table["cd_p"]
    path = tmp_path / "tt_27.json"
    path.write_text(json.dumps(table))
    with pytest.raises(DeviceError, match=re.escape(f"{path}: device fact cd_p is missing")):
        buffer_facts.read(path)


@pytest.mark.parametrize("value", ["5.3e-4", None], ids=["string", "null"])
def test_cache_file_with_a_non_number_fact_fails_with_device_error(tmp_path, value):
    table = json.loads((CASES / "tt_27.json").read_text())
    table["i_fall_1090"] = value
    path = tmp_path / "tt_27.json"
    path.write_text(json.dumps(table))
    with pytest.raises(DeviceError, match="i_fall_1090"):
        buffer_facts.read(path)


# facts from the sweeps

SWING = 5.0
VOLTS = np.arange(0.0, SWING + 1e-9, 0.05)
CHARGES = {"cg_n": -8e-14, "cg_p": 7e-14, "cd_n": -3e-14, "cd_p": 2.5e-14}


def test_facts_from_sweeps_by_hand():
    # nfet: a constant 5 mA, so 5 mA / 10 um = 5e-4 A/um for every average
    # pfet: I = k Vsd with k = 1 mA/V, whose average from a to b is k (b - a) / ln(b / a)
    #   10-90 %, Vsd 0.5 to 4.5 V: 1e-3 x 4 / ln 9 / 10 um = 1.8205e-4 A/um
    #   50 %, Vsd 2.5 to 5 V: 1e-3 x 2.5 / ln 2 / 10 um = 3.6067e-4 A/um
    # a pfet sweep read as Vsd = V would meet zero current at 5 V and fail
    # charges: |q| / 5 V / 10 um = 1.6, 1.4, 0.6 and 0.5 fF/um
    n_rows = [[v, 5e-3] for v in VOLTS]
    p_rows = [[v, 1e-3 * (SWING - v) + 1e-12] for v in VOLTS]
    facts = buffer_facts.facts_from(SWING, n_rows, p_rows, CHARGES)
    assert facts["i_fall_1090"] == pytest.approx(5e-4, rel=1e-6, abs=0)
    assert facts["i_fall_50"] == pytest.approx(5e-4, rel=1e-6, abs=0)
    assert facts["i_rise_1090"] == pytest.approx(1.8205e-4, rel=2e-3, abs=0)
    assert facts["i_rise_50"] == pytest.approx(3.6067e-4, rel=2e-3, abs=0)
    assert [facts[name] for name in CHARGES] == pytest.approx([1.6e-15, 1.4e-15, 0.6e-15, 0.5e-15], rel=1e-9, abs=0)


def test_sweep_not_monotonic_fails():
    n_rows = [[v, 5e-3] for v in VOLTS]
    n_rows[10], n_rows[11] = n_rows[11], n_rows[10]
    with pytest.raises(DeviceError, match="not monotonic"):
        buffer_facts.facts_from(SWING, n_rows, [[v, 2e-3] for v in VOLTS], CHARGES)


def test_pfet_current_of_the_wrong_sign_fails():
    with pytest.raises(DeviceError, match="carries no current"):
        buffer_facts.facts_from(SWING, [[v, 5e-3] for v in VOLTS], [[v, -2e-3] for v in VOLTS], CHARGES)


# garbled ngspice output

def fake_run(log, files):
    def run(deck, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (Path(folder) / name).write_text(text)
        return log
    return run


def sweep_text(amps):
    return "".join(f" {v:.10e}  {amps:.10e} \n" for v in VOLTS)


def corner():
    return config.load(paths.config_file("lidar_pulse")).corners[0]


GOOD_LOG = "qg_n = -8e-14\nqg_p = 7e-14\nqd_n = -3e-14\nqd_p = 2.5e-14\n"


def test_measure_runs_the_one_deck_of_decks(tmp_path, monkeypatch):
    ran = []

    def run(deck, folder):
        ran.append(deck)
        return fake_run(GOOD_LOG, {"nfet_iv.txt": sweep_text(5e-3), "pfet_iv.txt": sweep_text(2e-3)})(deck, folder)

    monkeypatch.setattr(spice, "run", run)
    buffer_facts.measure(corner(), SWING, 0.5, tmp_path)
    assert ran == list(buffer_facts.decks(corner(), SWING, 0.5).values())
    assert ran == [buffer_facts.deck(corner(), SWING, 0.5)]


def test_measure_with_good_fake_output_gives_facts(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(GOOD_LOG, {"nfet_iv.txt": sweep_text(5e-3), "pfet_iv.txt": sweep_text(2e-3)}))
    facts = buffer_facts.measure(corner(), SWING, 0.5, tmp_path)
    assert facts["i_fall_1090"] == pytest.approx(5e-4) and facts["i_rise_1090"] == pytest.approx(2e-4)


@pytest.mark.parametrize("log, files, words", [
    ((SPICE_CASES / "measures.log").read_text(), None, "device facts at tt_27: no value for qd_p"),
    (GOOD_LOG, {"nfet_iv.txt": (SPICE_CASES / "iv_garbled.txt").read_text()}, "nfet_iv.txt:4: not a row of numbers"),
    (GOOD_LOG, {"pfet_iv.txt": (SPICE_CASES / "iv_short.txt").read_text()}, "pfet_iv.txt holds 2 rows"),
    (GOOD_LOG, {"pfet_iv.txt": None}, "ngspice wrote no .*pfet_iv.txt"),
], ids=["log-without-qd_p", "garbled-nfet-sweep", "short-pfet-sweep", "no-pfet-sweep"])
def test_measure_with_garbled_or_missing_output_fails(tmp_path, monkeypatch, log, files, words):
    written = {"nfet_iv.txt": sweep_text(5e-3), "pfet_iv.txt": sweep_text(2e-3)} | (files or {})
    monkeypatch.setattr(spice, "run", fake_run(log, {k: v for k, v in written.items() if v is not None}))
    # unreadable output raises spice's own error, which names the file
    with pytest.raises((DeviceError, spice.SpiceError), match=words):
        buffer_facts.measure(corner(), SWING, 0.5, tmp_path)


# committed case against a fresh run

@pytest.mark.spice
def test_committed_case_matches_a_fresh_run_at_tt_27(tmp_path):
    c = config.load(paths.config_file("lidar_pulse"))
    fresh = buffer_facts.measure(c.corners[0], c.vboot, c.l_um, tmp_path / "tt_27")
    assert fresh == pytest.approx(committed()["tt_27"], rel=1e-6, abs=0)


@pytest.mark.spice
def test_committed_low_swing_case_matches_a_fresh_run_at_tt_27(tmp_path):
    c = config.load(paths.config_file("lidar_pulse"))
    fresh = buffer_facts.measure(c.corners[0], c.vboot_low, c.l_um, tmp_path / "tt_27")
    assert fresh == pytest.approx(committed_low()["tt_27"], rel=1e-6, abs=0)
    # the 5 V facts lie outside that band, so a swapped swing shows
    assert fresh["i_fall_50"] < 0.9 * committed()["tt_27"]["i_fall_50"]
