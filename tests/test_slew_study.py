"""Tests of predriver.slew_study's netlist edits, searches, picks and report, and its blanking onset against the hand
bound."""

import json
import re
from pathlib import Path

import pytest

from predriver import config, paths, simulate, slew_study, spice

CASES = Path(__file__).resolve().parent / "cases" / "slew_study"
LIDAR = config.load(paths.config_file("lidar_pulse"))
OUT = paths.Outputs("lidar_pulse")
FILTER = OUT.schematic("pulse_filter").read_text()
CELL = paths.cell_name("receiver", "lidar_pulse")
TT = next(corner for corner in LIDAR.corners if corner.name == "tt_27")
RESOLUTION = slew_study.TOP / 2 ** slew_study.STEPS


@pytest.fixture
def joined(tmp_path):
    return simulate.joined_netlist(OUT, tmp_path / "cells.spice").read_text()


def subckt_body(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.S | re.M)
    return match[1].splitlines()


# netlist edits

def test_without_filter_capacitors_takes_out_exactly_the_mim_lines():
    # C_f is two MIMs in series on each side; the accepting NORs' hold MIMs stay
    bare = slew_study.without_filter_capacitors(FILTER)
    assert not [line for line in bare.splitlines() if line.startswith("XCF")]
    assert len(FILTER.splitlines()) - len(bare.splitlines()) == 4
    assert [line.split()[0] for line in bare.splitlines() if "cap_mim_m3_1" in line] == ["XCHS", "XCHR"]
    assert "XRFS OKS S HS" in bare


def test_a_filter_without_capacitors_fails():
    with pytest.raises(ValueError, match="no filter capacitor"):
        slew_study.without_filter_capacitors(slew_study.without_filter_capacitors(FILTER))


def test_the_capacitance_is_added_exactly_once_inside_the_receiver(joined):
    loaded = slew_study.with_added_capacitance(joined, CELL)
    body = subckt_body(loaded, CELL)
    assert body.count("CGS DS GND {cgs}") == 1 and body.count("CGR DR GND {cgr}") == 1
    assert len(re.findall(r"^CG[SR] ", loaded, re.M)) == 2
    assert loaded.replace("CGS DS GND {cgs}\nCGR DR GND {cgr}\n", "") == joined


def test_capacitance_added_twice_fails(joined):
    with pytest.raises(ValueError, match="already holds"):
        slew_study.with_added_capacitance(slew_study.with_added_capacitance(joined, CELL), CELL)


def test_capacitance_in_a_netlist_without_the_receiver_fails():
    with pytest.raises(ValueError, match="0 times"):
        slew_study.with_added_capacitance(FILTER, CELL)


@pytest.mark.parametrize("fault", list(slew_study.FAULTS))
def test_each_fault_changes_exactly_its_device(joined, fault):
    device, width = slew_study.FAULTS[fault]
    edited = slew_study.faulted(joined, fault)
    removed = set(joined.splitlines()) - set(edited.splitlines())
    assert [line.split()[0] for line in removed] == [device]
    if width is None:
        assert len(edited.splitlines()) == len(joined.splitlines()) - 1
    else:
        (line,) = set(edited.splitlines()) - set(joined.splitlines())
        assert line.startswith(f"{device} BS DS HB HB " if device == "XMBSP" else f"{device} BR DR HB HB ")
        assert " W=1 " in line and " ad=0.5 " in line and " L=0.5 " in line


@pytest.mark.parametrize("edit", [lambda text: slew_study.without_device(text, "XMBSQ"),
                                  lambda text: slew_study.narrowed(text, "XMBSQ", 1.0),
                                  lambda text: slew_study.without_device(text + "XMBSP BS DS HB HB x\n", "XMBSP")])
def test_a_fault_edit_that_finds_no_single_device_fails(joined, edit):
    with pytest.raises(ValueError, match="where exactly one is needed"):
        edit(joined)


# searches and picks

@pytest.mark.parametrize("limit", [100.3e-15, 0.5 * RESOLUTION, slew_study.TOP - 0.5 * RESOLUTION])
def test_the_search_finds_a_limit_to_its_resolution(limit):
    calls = []

    def fails(added):
        calls.append(added)
        return added >= limit

    found = slew_study.first_failing(fails)
    assert limit <= found < limit + RESOLUTION
    assert len(calls) == slew_study.STEPS + 2


def test_a_search_just_past_its_top_reports_above_top():
    found = slew_study.first_failing(lambda added: added > slew_study.TOP)
    assert found is None
    assert slew_study.capacitance_text(found) == "> 400"


def test_a_search_failing_at_zero_gives_zero():
    assert slew_study.first_failing(lambda added: True) == 0.0


@pytest.mark.parametrize("value", [float("nan"), -1e-15, float("inf")])
def test_a_capacitance_that_no_search_gives_fails(value):
    with pytest.raises(ValueError, match="not a search result"):
        slew_study.capacitance_text(value)


@pytest.mark.parametrize("values", [[None, 3e-15, 2e-15], [2e-15, None, 3e-15]])
def test_the_least_of_several_searches(values):
    assert slew_study.least_found(values) == 2e-15
    assert slew_study.least_found(reversed(values)) == 2e-15


def test_searches_that_never_toggled_give_none():
    assert slew_study.least_found([None, None]) is None


@pytest.mark.parametrize("blankings", [{1.0: 0.5, 2.0: 1.2}, {2.0: 1.2, 1.0: 0.5}])
def test_the_longest_blanking_in_either_order(blankings):
    assert slew_study.longest(blankings) == (2.0, 1.2)
    assert slew_study.longest({rate: 1.7 - value for rate, value in blankings.items()}) == (1.0, 1.2)


def test_the_longest_blanking_of_nothing_fails():
    with pytest.raises(ValueError, match="no blanking"):
        slew_study.longest({})


@pytest.mark.parametrize("toggles", [{5.0: False, 10.0: False, 20.0: True, 50.0: False},
                                     {50.0: False, 20.0: True, 10.0: False, 5.0: False}])
def test_the_highest_rate_stops_at_the_first_toggle(toggles):
    assert slew_study.highest_passing(toggles) == (10.0, 20.0)


def test_the_highest_rate_when_none_or_the_first_toggles():
    assert slew_study.highest_passing({5.0: False, 300.0: False}) == (300.0, None)
    assert slew_study.highest_passing({300.0: False, 5.0: True}) == (None, 5.0)


def test_the_step_is_a_tenth_of_the_ramp_at_most():
    for slew in (*slew_study.RATES, *slew_study.BLANKING_RATES, 333.0):
        bound = min(slew_study.LONGEST_STEP, 0.1 * slew_study.HEIGHT / slew * 1e-9)
        assert 0.99 * bound <= slew_study.time_step(slew) <= bound
        assert float(f"{slew_study.time_step(slew):g}") <= bound


# bench figures

def stress_figures(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", lambda deck, folder: log)
    stress = slew_study.Stress(LIDAR, OUT, tmp_path)
    return stress.run(tmp_path / "cells.spice", TT, "nominal", "one")


GOOD = "".join(f"{name} = 1.5\n" for name in slew_study.STRESS_FIGURES)


def test_every_bench_figure_is_read(monkeypatch, tmp_path):
    assert stress_figures(monkeypatch, tmp_path, GOOD) == {name: 1.5 for name in slew_study.STRESS_FIGURES}


@pytest.mark.parametrize("log", [GOOD.replace("toggled = 1.5\n", ""), GOOD.replace("toggled = 1.5", "toggled = nan"),
                                 GOOD.replace("blanking_ns = 1.5", "blanking_ns = 1.5.2"),
                                 GOOD.replace("drop_v = 1.5", "drop_v = $&drop_v")])
def test_a_missing_or_garbled_bench_figure_fails(monkeypatch, tmp_path, log):
    with pytest.raises(spice.SpiceError, match="no value for"):
        stress_figures(monkeypatch, tmp_path, log)


# report

def test_the_slew_table_names_the_runs_that_toggle():
    results = [("with C_f", "tt_27", 5.0, {"false_toggles": 0.0, "ho_glitch_v": 0.01}),
               ("without C_f", "ss_125", 1.0, {"false_toggles": 2.0, "ho_glitch_v": 5.0})]
    assert slew_study.slew_lines(LIDAR, results)[-1] == "Runs that toggle HO: without C_f at ss_125, 1 V/ns."
    assert slew_study.slew_lines(LIDAR, results[:1])[-1] == "Runs that toggle HO: none."


def test_searches_without_a_toggle_show_above_top_and_no_number():
    results = {}
    for corner in LIDAR.corners:
        for variant in slew_study.CF_VARIANTS:
            for direction in slew_study.DIRECTIONS:
                results |= {("imbalance", variant, corner.name, side, direction): None for side in slew_study.SIDES}
                results |= {("common_mode", variant, corner.name, held, direction): None for held in (0.0, 1.0)}
    results["imbalance", "without C_f", "tt_27", "set", "rising"] = 72.65625e-15
    lines = slew_study.imbalance_lines(LIDAR, results)
    rows = {tuple(line.split(" | ")[:2]): line.split(" | ")[2:] for line in lines[2:]}
    assert rows["| tt_27", "without C_f"][0] == "72.7"
    cells = [cell.strip(" |") for key, row in rows.items() for cell in row]
    assert cells.count("> 400") == len(cells) - 1


def both_results(lost):
    return {("both", "with C_f", corner.name, held, hs): {"kept": (corner.name, held, hs) not in lost, "d_least_v": 0.4}
            for corner in LIDAR.corners for held in (0.0, 1.0) for hs in (0.0, slew_study.HEIGHT)}


def test_set_and_rst_together_names_the_cases_that_lost_ho():
    names = [corner.name for corner in LIDAR.corners]
    assert slew_study.both_pulses_text(both_results(set()), "with C_f", names) == "kept"
    every = {(name, 1.0, 5.0) for name in names} | {("ff_125", 0.0, 0.0)}
    assert slew_study.both_pulses_text(both_results(every), "with C_f", names) == (
        "lost with HO high, HS = 5 V (every corner); HO low, HS = 0 V (ff_125)")
    assert slew_study.both_pulses_text(both_results(every), "with C_f", ["tt_27"]) == (
        "lost with HO high, HS = 5 V (tt_27)")


# blanking onset against the hand bound

def test_blanking_onset_against_the_hand_bound():
    # the study's onset at tt_27, nominal supply. The bound takes an instant 5 V step, so the simulated onset lies
    # above it (3.9 times in the committed run), and at most 6 times catches a doubled onset. The ramp model's
    # onset, the drop at the end of the 1 ns ramp, is 0.66 of the simulated one and catches a halved one
    case = json.loads((CASES / "onset_tt_27.json").read_text())
    hand = slew_study.hand_onset(case["c_g"], case["c_d"], case["v_b"])
    ramp = slew_study.ramp_onset(case["c_g"], case["c_d"], case["r_l"], case["v_b"])
    assert slew_study.HEIGHT * (case["c_g"] + hand) / (case["c_d"] + hand) == pytest.approx(case["v_b"])
    assert hand <= ramp <= case["added_c"] <= 6 * hand

    # the drop itself, against the ramp model at the simulated onset
    modelled = slew_study.ramp_drop(case["c_g"], case["c_d"], case["r_l"], case["added_c"])
    assert case["drop_v"] == pytest.approx(modelled, rel=0.05)
