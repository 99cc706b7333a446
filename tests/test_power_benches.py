"""Tests of benches/idle.sp, idle_settled.sp, startup.sp and brownout.sp on stand-ins and on the committed cells."""

import sys
from pathlib import Path

import pytest

from predriver import config, idle_study, netlist, paths, simulate, spice
from predriver.spice import SpiceError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import stand_ins  # noqa: E402

pytestmark = pytest.mark.spice

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
OUT = paths.Outputs("lidar_pulse")
CASES = paths.ROOT / "tests" / "cases" / "power"
HIGH_SIDE_CASES = paths.ROOT / "tests" / "cases" / "high_side"

IDLE_FIGURES = ("idle_ua", "low_ua", "high_ua", "wrong_states")
STARTUP_FIGURES = ("ho_settled_v", "lo_settled_v", "ho_late_set_v")
FAILING_UA = 1000.0
NEVER_NS = 500.0
NEVER_US = 100.0

IDLE_HEALTHY = {"ho_held": 0, "ho_from_ns": NEVER_NS, "ho_until_ns": NEVER_NS + 1, "lo_held": 0, "lo_from_ns": NEVER_NS, "vcc_low_ua": 2.0,
                "vcc_high_ua": 2.0, "hb_low_ua": 3.0, "hb_high_ua": 3.0}
STARTUP_CALM = {"ho_v": 0.0, "ho_at_us": NEVER_US, "ho2_v": 0.0, "ho2_at_us": NEVER_US + 2, "lo_v": 0.0,
                "lo_at_us": NEVER_US}
# the startup bench reads HO and LO after each ramp
STARTUP_READS_US = (4.9, 9.9, 29.9, 39.9)


def stand_in(bench, dut, params, folder, figures):
    values = simulate.bench_params(LIDAR, CORNERS["tt_27"], 0.0) | params
    return stand_ins.measured(OUT, bench, dut, values, folder, figures)


def idle(tmp_path, **params):
    return stand_in("idle", CASES / "idle_stand_in.spice", IDLE_HEALTHY | params, tmp_path, IDLE_FIGURES)


def startup(tmp_path, **params):
    return stand_in("startup", CASES / "startup_stand_in.spice", STARTUP_CALM | params, tmp_path, STARTUP_FIGURES)


# idle bench on the stand-in

def test_a_block_that_follows_its_inputs_prints_its_current(tmp_path):
    found = idle(tmp_path)
    assert found == pytest.approx({"idle_ua": 5.0, "low_ua": 5.0, "high_ua": 5.0, "wrong_states": 0}, abs=0.01)


@pytest.mark.parametrize("low, high", [((2.0, 3.0), (4.0, 5.0)), ((4.0, 5.0), (2.0, 3.0))])
def test_the_idle_current_is_the_larger_state(tmp_path, low, high):
    found = idle(tmp_path, vcc_low_ua=low[0], hb_low_ua=low[1], vcc_high_ua=high[0], hb_high_ua=high[1])
    assert found["low_ua"] == pytest.approx(sum(low), abs=0.01)
    assert found["high_ua"] == pytest.approx(sum(high), abs=0.01)
    assert found["idle_ua"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("vcc_ua, hb_ua", [(19.9, 0.0), (0.0, 20.1)])
def test_both_supplies_count(tmp_path, vcc_ua, hb_ua):
    found = idle(tmp_path, vcc_high_ua=vcc_ua, hb_high_ua=hb_ua)
    assert found["idle_ua"] == pytest.approx(vcc_ua + hb_ua, abs=0.01)


@pytest.mark.parametrize("params", [
    {"ho_held": 0, "ho_from_ns": 0.0},  # HO never rises
    {"ho_held": 1, "ho_from_ns": 0.0},  # HO high from the start
    {"lo_held": 0, "lo_from_ns": 0.0},
    {"lo_held": 1, "lo_from_ns": 0.0},
    {"ho_held": 0, "ho_from_ns": 32.0},  # HO falls inside the high window
])
def test_an_output_that_does_not_follow_prints_a_failing_current(tmp_path, params):
    found = idle(tmp_path, **params)
    assert found["wrong_states"] >= 1
    assert found["idle_ua"] == FAILING_UA


@pytest.mark.parametrize("held, wrong", [(0.09, 0), (0.11, 1)])
def test_an_output_within_a_tenth_of_its_low_rail_follows(tmp_path, held, wrong):
    assert idle(tmp_path, ho_held=held, ho_from_ns=45.0)["wrong_states"] == wrong


@pytest.mark.parametrize("held, wrong", [(0.91, 0), (0.89, 1)])
def test_an_output_within_a_tenth_of_its_high_rail_follows(tmp_path, held, wrong):
    assert idle(tmp_path, ho_held=held, ho_from_ns=25.0, ho_until_ns=40.0)["wrong_states"] == wrong


# startup bench on the stand-in

def test_outputs_that_stay_low_pass_the_startup_bench(tmp_path):
    assert startup(tmp_path) == pytest.approx({"ho_settled_v": 0.0, "lo_settled_v": 0.0, "ho_late_set_v": 0.0},
                                              abs=1e-3)


@pytest.mark.parametrize("read_us", STARTUP_READS_US)
@pytest.mark.parametrize("level", [0.49, 0.51])
def test_each_read_after_a_ramp_counts(tmp_path, read_us, level):
    found = startup(tmp_path, ho_v=level, ho_at_us=read_us - 0.5, lo_v=level, lo_at_us=read_us - 0.5)
    assert found["ho_settled_v"] == pytest.approx(level, abs=1e-3)
    assert found["lo_settled_v"] == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 4.0), (4.0, 0.3)])
def test_the_settled_figure_is_the_highest_read(tmp_path, first, second):
    found = startup(tmp_path, ho_v=first, ho_at_us=STARTUP_READS_US[0] - 0.5, ho2_v=second,
                    ho2_at_us=STARTUP_READS_US[2] - 0.5)
    assert found["ho_settled_v"] == pytest.approx(4.0, abs=1e-3)
    assert found["lo_settled_v"] == pytest.approx(0.0, abs=1e-3)


def test_a_high_output_between_the_reads_is_not_read(tmp_path):
    found = startup(tmp_path, ho_v=5.0, ho_at_us=1.0, lo_v=5.0, lo_at_us=15.0)
    assert found["ho_settled_v"] == pytest.approx(0.0, abs=1e-3)
    assert found["lo_settled_v"] == pytest.approx(0.0, abs=1e-3)


def test_the_late_set_is_read_before_hi_falls(tmp_path):
    assert startup(tmp_path, ho_v=5.0, ho_at_us=6.1)["ho_late_set_v"] == pytest.approx(5.0, abs=1e-3)


# runs that must fail

@pytest.mark.parametrize("bench, figures", [("idle", IDLE_FIGURES), ("startup", STARTUP_FIGURES)])
@pytest.mark.parametrize("dut, message", [
    (HIGH_SIDE_CASES / "not_spice.spice", "unknown subckt"),
    (HIGH_SIDE_CASES / "missing.spice", "Could not find include file"),
])
def test_a_garbled_or_missing_netlist_voids_the_run(tmp_path, bench, figures, dut, message):
    params = IDLE_HEALTHY if bench == "idle" else STARTUP_CALM
    with pytest.raises(SpiceError, match=message):
        stand_in(bench, dut, params, tmp_path, figures)


# committed cells on the kit's models

def kit_run(tmp_path, bench, figures, corner="tt_27", hs=0.0):
    path = simulate.joined_netlist(OUT, tmp_path / "cells.spice", simulate.BLOCK_PARTS)
    where = CORNERS[corner]
    return simulate.run_bench(OUT.bench(bench), path, where, simulate.bench_params(LIDAR, where, hs),
                              tmp_path / "run", figures)


def test_the_committed_block_idles_under_its_limit(tmp_path):
    found = kit_run(tmp_path, "idle", IDLE_FIGURES)
    assert found["wrong_states"] == 0
    assert 1.0 < found["high_ua"] <= found["idle_ua"] <= 20.0


def test_the_committed_block_starts_with_both_outputs_low(tmp_path):
    found = kit_run(tmp_path, "startup", STARTUP_FIGURES)
    assert found["ho_settled_v"] <= 0.5
    assert found["lo_settled_v"] <= 0.5


# settled idle bench and the idle study's report

def test_the_settled_bench_reads_each_supply_in_each_state(tmp_path):
    values = simulate.bench_params(LIDAR, CORNERS["tt_27"], 0.0) | IDLE_HEALTHY | {
        "vcc_high_ua": 2.0, "hb_high_ua": 3.0, "vcc_low_ua": 1.5, "hb_low_ua": 4.0}
    dut = CASES / "idle_stand_in.spice"
    deck = "\n".join(["* settled idle bench on the stand-in", f".include {dut}",
                      "XDUT HI LI HO LO VDD VCC HB HS 0 predriver_lidar_pulse",
                      netlist.bench_body(paths.ROOT / "benches" / "idle_settled.sp"),
                      *(f".param {name}={value:g}" for name, value in values.items()), ".end", ""])
    found = spice.measures(spice.run(deck, tmp_path), idle_study.SETTLED_FIGURES)
    assert found == pytest.approx({"high_ua": 5.0, "low_ua": 5.5, "vcc_high_ua": 2.0, "hb_high_ua": 3.0,
                                   "vcc_low_ua": 1.5, "hb_low_ua": 4.0}, abs=0.01)


def settled(high, low):
    return {"high_ua": high, "low_ua": low, "vcc_high_ua": 1.0, "hb_high_ua": high - 1.0, "vcc_low_ua": 1.0,
            "hb_low_ua": low - 1.0}


@pytest.mark.parametrize("first, second", [(7.0, 3.0), (3.0, 7.0)])
def test_the_study_names_the_largest_excess_of_the_bench(first, second):
    results = [("tt_27", 0.0, {"high_ua": 5.0 + first, "low_ua": 5.0}, settled(5.0, 5.0)),
               ("ss_125", 0.0, {"high_ua": 5.0, "low_ua": 5.0 + second}, settled(5.0, 5.0))]
    text = idle_study.report(LIDAR, results)
    worst = "tt_27" if first > second else "ss_125"
    assert f"at most 7.00 uA above the settled current ({worst}, HS = 0 V)" in text
    assert "so its figure bounds the static current" in text


def test_the_study_names_a_bench_figure_under_the_settled_current():
    results = [("tt_27", 5.0, {"high_ua": 4.0, "low_ua": 6.0}, settled(5.0, 5.0))]
    assert "reads below the settled current at tt_27, HS = 5 V" in idle_study.report(LIDAR, results)


# brownout bench on the stand-in

BROWNOUT_FIGURES = ("ho_reset_v", "ho_after_dip_v", "lost_sets")
RESET = {"before_v": 5.0, "after_v": 0.0, "fresh_v": 5.0}


def brownout(tmp_path, **params):
    return stand_in("brownout", CASES / "brownout_stand_in.spice", RESET | params, tmp_path, BROWNOUT_FIGURES)


def test_a_high_side_reset_by_the_dip_passes(tmp_path):
    assert brownout(tmp_path) == pytest.approx({"ho_reset_v": 0.0, "ho_after_dip_v": 0.0, "lost_sets": 0}, abs=1e-3)


@pytest.mark.parametrize("level", [0.49, 0.51, 5.0])
def test_the_figure_is_ho_after_the_dip(tmp_path, level):
    assert brownout(tmp_path, after_v=level)["ho_reset_v"] == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("params", [{"before_v": 4.4}, {"fresh_v": 4.4}, {"before_v": 0.0, "fresh_v": 0.0}])
def test_a_lost_set_prints_the_full_swing(tmp_path, params):
    found = brownout(tmp_path, **params)
    assert found["lost_sets"] >= 1
    assert found["ho_reset_v"] == pytest.approx(LIDAR.vboot, abs=1e-6)


@pytest.mark.parametrize("level, lost", [(4.51, 0), (4.49, 1)])
def test_a_set_within_a_tenth_of_the_rail_counts(tmp_path, level, lost):
    assert brownout(tmp_path, before_v=level)["lost_sets"] == lost


@pytest.mark.parametrize("dip", [-0.1, 5.1])
def test_a_dip_outside_the_supply_voids_the_run(tmp_path, dip):
    with pytest.raises(SpiceError, match="dip outside"):
        brownout(tmp_path, dip=dip)


@pytest.mark.parametrize("dut, message", [
    (HIGH_SIDE_CASES / "not_spice.spice", "unknown subckt"),
    (HIGH_SIDE_CASES / "missing.spice", "Could not find include file"),
])
def test_a_garbled_or_missing_high_side_voids_the_brownout_run(tmp_path, dut, message):
    with pytest.raises(SpiceError, match=message):
        stand_in("brownout", dut, RESET, tmp_path, BROWNOUT_FIGURES)
