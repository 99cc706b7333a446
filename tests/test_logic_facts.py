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
from predriver.facts import logic as logic_facts
from predriver.facts.logic import FACTS, FactError

CASES = Path(__file__).resolve().parent / "cases" / "logic_facts"
LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = [corner.name for corner in LIDAR.corners]
BARRED = "sky130_fd_sc_hd__dlygate4sd3_1"


def committed(name):
    return logic_facts.read(CASES / f"{name}.json")


def good(**change):
    return committed("tt_27") | change


def corner(name):
    return next(one for one in LIDAR.corners if one.name == name)


# committed facts

def test_committed_facts_cover_every_corner_and_read():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(CORNERS)
    for name in CORNERS:
        facts = committed(name)
        assert list(facts) == list(FACTS)
        assert all(logic_facts.SECONDS_MIN <= value <= logic_facts.SECONDS_MAX for value in facts.values()), name


def test_committed_inverter_rises_slower_than_it_falls():
    # so the odd hold line is shorter for a rising input, the edge the sizing takes
    for name in CORNERS:
        facts = committed(name)
        assert facts["stage_rise"] > facts["stage_fall"], name


def test_own_corner_differs_from_ss_125_in_its_line_stages():
    # ss_125_low has the low passives and ss_125 the high ones: only the MIM-loaded stages move
    own, locked = committed("ss_125_low"), committed("ss_125")
    for name in ("stage_rise", "stage_fall"):
        assert own[name] < 0.8 * locked[name], name
    for name in ("hold_rise", "hold_fall", "set_rise", "set_fall", "rst_rise", "rst_fall"):
        assert own[name] == pytest.approx(locked[name], rel=0.01), name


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


def test_facts_file_reads_the_facts_alone(rewritten):
    path = rewritten(CASES / "tt_27.json", lambda table: table.update(note="extra"))
    assert logic_facts.read(path) == committed("tt_27")


# measure and cache without ngspice

def fake_log(facts):
    return "".join(f"{name} = {value:.6e}\n" for name, value in facts.items())


def test_measure_reads_the_printed_facts(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: fake_log(committed("tt_27")))
    assert logic_facts.measure(corner("tt_27"), LIDAR, tmp_path) == pytest.approx(committed("tt_27"), rel=1e-6)


def test_measure_without_a_printed_fact_fails(tmp_path, monkeypatch):
    facts = committed("tt_27")
    del facts["rst_rise"]
    monkeypatch.setattr(spice, "run", lambda deck, folder: fake_log(facts))
    with pytest.raises(spice.SpiceError, match="logic facts at tt_27: no value for rst_rise"):
        logic_facts.measure(corner("tt_27"), LIDAR, tmp_path)


def test_measure_of_an_unphysical_delay_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: fake_log(good(set_fall=-3e-8)))
    with pytest.raises(FactError, match="logic fact set_fall = .* is outside"):
        logic_facts.measure(corner("tt_27"), LIDAR, tmp_path)


def test_facts_read_a_full_cache_without_running(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path / "logic")

    def refuse(deck, folder):
        raise AssertionError("ngspice was started although the cache was full")

    monkeypatch.setattr(spice, "run", refuse)
    found = logic_facts.facts(LIDAR, tmp_path)
    assert list(found) == CORNERS
    assert found == {name: committed(name) for name in CORNERS}


def test_facts_measure_only_a_missing_corner_and_write_it_as_committed(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path / "logic")
    (tmp_path / "logic" / "tt_27.json").unlink()
    asked = []

    def measure(corner_, config_, folder):
        asked.append((corner_.name, Path(folder)))
        return json.loads((CASES / "tt_27.json").read_text())

    monkeypatch.setattr(logic_facts, "measure", measure)
    logic_facts.facts(LIDAR, tmp_path)
    assert asked == [("tt_27", tmp_path / "logic" / "runs" / "tt_27")]
    assert (tmp_path / "logic" / "tt_27.json").read_text() == (CASES / "tt_27.json").read_text()


# facts deck

@pytest.mark.parametrize("name", ["tt_27", "ss_125"])
def test_deck_holds_one_corner_and_the_kit_cells(name):
    lines = logic_facts.deck(corner(name), LIDAR).splitlines()
    models = spice.model_lines(corner(name))
    start = lines.index(models[0])
    assert lines[start:start + len(models)] == models
    assert sum(line.startswith((".lib", ".temp")) for line in lines) == sum(
        line.startswith((".lib", ".temp")) for line in models)
    assert lines.count(f".include {paths.logic_library()}") == 1
    assert lines[0].startswith(f"* logic facts at {name}")
    assert lines[-1] == ".end"


def test_deck_instances_only_the_design_cells_with_the_kit_ports():
    text = logic_facts.deck(corner("tt_27"), LIDAR)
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
    lines = logic_facts.deck(corner("tt_27"), LIDAR).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert [line for line in control if line.startswith("tran")] == ["tran 5p 45n"]
    assert [line for line in control if line.startswith("print")] == [f"print {name}" for name in FACTS]


def test_deck_loads_the_edge_gates_with_the_configured_pair():
    # SET and RST drive the level-shift pair's gates, so the edge gates' delays follow the pair's width
    lines = logic_facts.deck(corner("tt_27"), LIDAR).splitlines()
    pairs = [line.split() for line in lines if line.startswith(("XMS ", "XMR "))]
    assert [words[:5] for words in pairs] == [["XMS", "top", "set", "0", "0"], ["XMR", "top", "rst", "0", "0"]]
    assert all(f"W={LIDAR.receiver.pair_w_um:g}" in words for words in pairs)


# against ngspice

@pytest.mark.spice
def test_committed_case_matches_a_fresh_run_at_tt_27(tmp_path):
    fresh = logic_facts.measure(corner("tt_27"), LIDAR, tmp_path / "tt_27")
    case = json.loads((CASES / "tt_27.json").read_text())
    assert list(fresh) == list(case)
    for name in FACTS:
        assert fresh[name] == pytest.approx(case[name], rel=1e-6), name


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
