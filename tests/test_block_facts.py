"""Tests of predriver.facts.block: its points, its deck and the checks on what it reads back."""

import json
import math
from pathlib import Path

import pytest

from predriver import config, paths
from predriver.facts import block
from predriver.facts.block import FactError

CASES = Path(__file__).resolve().parent / "cases" / "block_facts"
LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
RUNS = ["nominal_hs0", "nominal_hs5", "low_hs0", "low_hs4.5"]
DELAYS = ("ho_on", "ho_off", "lo_on", "lo_off", "up_on", "up_off")


def table(case="pass1/tt_27.json"):
    return json.loads((CASES / case).read_text())


def changed(run, name, value):
    found = table()
    found[run][name] = value
    return found


def test_points_of_a_corner():
    assert block.points(CORNERS["tt_27"], LIDAR) == [("nominal_hs0", "nominal", 1.8, 5.0, 0.0),
                                                     ("nominal_hs5", "nominal", 1.8, 5.0, 5.0),
                                                     ("low_hs0", "low", 1.62, 4.5, 0.0),
                                                     ("low_hs4.5", "low", 1.62, 4.5, 4.5)]


@pytest.mark.parametrize("case", sorted(f"{folder.name}/{file.name}" for folder in CASES.iterdir() if folder.is_dir()
                                        for file in folder.glob("*.json")))
def test_committed_facts_hold_every_run_and_figure(case):
    found = block.read(CASES / case)
    assert list(found) == RUNS
    assert all(list(figures) == list(block.FIGURES) and figures["missed"] == 0 for figures in found.values())


def test_committed_facts_are_one_file_per_corner_and_pass():
    for folder in ("pass1", "pass2"):
        assert sorted(file.stem for file in (CASES / folder).glob("*.json")) == sorted(CORNERS)


def test_committed_passes_differ_in_the_line():
    # the second pass ran with 13 um off R_f's copy: LO is at least 0.4 ns earlier, HO moves by at most 25 ps
    for corner in CORNERS:
        first, second = table(f"pass1/{corner}.json"), table(f"pass2/{corner}.json")
        for run in RUNS:
            assert all(second[run][name] < first[run][name] - 0.4e-9 for name in ("lo_on", "lo_off")), (corner, run)
            assert all(abs(second[run][name] - first[run][name]) < 25e-12 for name in ("ho_on", "ho_off")), \
                (corner, run)


# check

def test_check_accepts_a_committed_table():
    block.check(table())


def test_check_refuses_an_empty_table():
    with pytest.raises(FactError, match="no point"):
        block.check({})


@pytest.mark.parametrize("value", [4.8e-9, [4.8e-9], None], ids=["number", "list", "none"])
def test_check_refuses_a_run_that_is_not_a_table(value):
    found = table()
    found["low_hs0"] = value
    with pytest.raises(FactError, match="low_hs0 are not a table"):
        block.check(found)


@pytest.mark.parametrize("name", [*DELAYS, "missed"])
def test_check_refuses_a_missing_figure(name):
    found = table()
    del found["nominal_hs5"][name]
    with pytest.raises(FactError, match=f"nominal_hs5.{name} = None is not a number"):
        block.check(found)


@pytest.mark.parametrize("value", ["4.8e-9", True, False, [4.8e-9]], ids=["text", "true", "false", "list"])
@pytest.mark.parametrize("name", ["lo_on", "missed"])
def test_check_refuses_a_figure_that_is_not_a_number(name, value):
    with pytest.raises(FactError, match="is not a number"):
        block.check(changed("low_hs4.5", name, value))


@pytest.mark.parametrize("value", [block.SECONDS_MIN, block.SECONDS_MAX], ids=["least", "largest"])
@pytest.mark.parametrize("name", DELAYS)
def test_check_accepts_a_delay_at_either_limit(name, value):
    block.check(changed("nominal_hs0", name, value))


@pytest.mark.parametrize("value", [block.SECONDS_MIN * (1 - 1e-6), block.SECONDS_MAX * (1 + 1e-6), 0.0, -4.8e-9,
                                   math.nan, math.inf], ids=["under", "over", "zero", "negative", "nan", "inf"])
@pytest.mark.parametrize("name", DELAYS)
def test_check_refuses_a_delay_just_outside_the_limits(name, value):
    with pytest.raises(FactError, match="outside"):
        block.check(changed("nominal_hs0", name, value))


@pytest.mark.parametrize("missed", [0, 1, len(block.CROSSINGS)])
def test_check_accepts_a_count_of_missed_crossings(missed):
    block.check(changed("low_hs0", "missed", missed))


@pytest.mark.parametrize("missed", [-1, len(block.CROSSINGS) + 1, 0.5], ids=["negative", "too-many", "fraction"])
def test_check_refuses_a_missed_count_out_of_range(missed):
    with pytest.raises(FactError, match="is not a count"):
        block.check(changed("low_hs0", "missed", missed))


@pytest.mark.parametrize("missed", [math.nan, math.inf], ids=["nan", "inf"])
def test_check_refuses_a_missed_count_that_is_not_finite(missed):
    with pytest.raises(FactError):
        block.check(changed("low_hs0", "missed", missed))


def test_check_leaves_the_delays_of_a_run_that_missed_a_crossing_unjudged():
    # a missing LO crossing is put at its window's end, 50 ns after the input
    found = changed("low_hs0", "lo_on", block.T_OFF - block.T_ON)
    found["low_hs0"]["missed"] = 1
    block.check(found)


# read

def test_read_gives_floats_of_every_figure(tmp_path):
    found = table()
    path = tmp_path / "tt_27.json"
    path.write_text(json.dumps(found))
    read = block.read(path)
    assert list(read) == RUNS
    assert read["nominal_hs0"]["lo_on"] == 5.41986e-09
    assert all(type(value) is float for figures in read.values() for value in figures.values())


@pytest.mark.parametrize("text, complaint", [(None, "are missing"), ('{"nominal_hs0": {', "are garbled"),
                                             ("[1e-9]", "are not a table"), ("{}", "no point"),
                                             ('{"low_hs0": {"lo_on": "x"}}', "is not a number")],
                         ids=["missing", "garbled", "list", "empty", "text"])
def test_read_refuses_a_bad_file(tmp_path, text, complaint):
    path = tmp_path / "tt_27.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FactError, match=complaint):
        block.read(path)


def test_read_names_the_file_it_refuses(tmp_path):
    path = tmp_path / "ss_125.json"
    path.write_text(json.dumps(changed("low_hs4.5", "up_off", 0.0)))
    with pytest.raises(FactError, match=f"{path}: block fact low_hs4.5.up_off"):
        block.read(path)


# deck

def test_deck_times_each_crossing_at_half_of_its_own_supply():
    text = block.deck(CORNERS["tt_27"], "* cells", "top", 1.62, 4.5, 4.5, 10e-12)
    lines = text.splitlines()
    assert lines[0].startswith("* block facts at tt_27, 1.62 V, 4.5 V, HS 4.5 V")
    for line in ["XB hi li ho lo vdd vcc hb hs 0 top", "Vhs hs 0 4.5", "Vcc vcc 0 pwl(0 0 1n 4.5)",
                 "Vhb hb hs pwl(0 0 1n 4.5)", "Cho ho hs 1e-11", "Clo lo 0 1e-11", "let vho = v(ho) - v(hs)"]:
        assert line in lines
    # HO, LO and U at half of VCC, the edge gates at half of VDD, each in its own edge's window
    assert "meas tran t_ho_on when vho=2.25 rise=1 from=2.21e-08 to=7.21e-08" in lines
    assert "meas tran t_lo_off when v(lo)=2.25 fall=1 from=7.21e-08 to=9.4e-08" in lines
    assert "meas tran t_el when v(xb.xli.el)=0.81 rise=1 from=2.21e-08 to=7.21e-08" in lines
    assert "meas tran t_u_off when v(xb.xli.u)=2.25 fall=1 from=7.21e-08 to=9.4e-08" in lines
    # the inputs cross half of VDD at T_ON and T_OFF
    assert "Vli li 0 pwl(0 0 22n 0 22.2n 1.62 72n 1.62 72.2n 0)" in lines
    assert block.T_ON == pytest.approx(22.1e-9) and block.T_OFF == pytest.approx(72.1e-9)
    assert [line for line in lines if line.startswith("print")] == [f"print {name}" for name in block.FIGURES]
    assert lines[-1] == ".end"


def test_decks_of_a_corner_are_its_four_runs():
    decks = block.decks(CORNERS["ss_125"], LIDAR, "* cells", "top")
    assert list(decks) == RUNS
    assert "Vhs hs 0 5.0" in decks["nominal_hs5"].splitlines() and "Vhs hs 0 0.0" in decks["low_hs0"].splitlines()
