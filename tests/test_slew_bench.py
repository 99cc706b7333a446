"""Tests of benches/slew.sp, slew_in_pulse.sp and slew_slow.sp on a stand-in and on the committed cells."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from predriver import config, paths, simulate
from predriver.spice import SpiceError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import joined, stand_ins  # noqa: E402

pytestmark = pytest.mark.spice

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
OUT = paths.Outputs("lidar_pulse")
CASES = paths.ROOT / "tests" / "cases" / "slew"
HIGH_SIDE_CASES = paths.ROOT / "tests" / "cases" / "high_side"

SLEW_FIGURES = ("false_toggles", "ho_glitch_v", "held_toggles", "in_pulse_wrong_states")
IN_PULSE_FIGURES = ("wrong_states",)
SLOW_FIGURES = ("false_toggles", "ho_glitch_v")
GLITCH_V = 1.0  # slew_glitch
NEVER_NS = 200.0  # past the run's end

# HO follows HI 5 ns late: high after 20 ns, low after 41, high after 62, low after 83
HEALTHY = {"delay_ns": 5.0, "level1": 1, "level2": 0, "level3": 1, "level4": 0, "flip_on_ns": NEVER_NS,
           "flip_off_ns": NEVER_NS + 1, "glitch_ns": NEVER_NS, "glitch_v": 0.0, "glitch2_ns": NEVER_NS + 2,
           "glitch2_v": 0.0}

# the benches' reads of the in-pulse cases
SLEW_READS_NS = (31.3, 51.8, 72.8, 99.9)
IN_PULSE_READS_NS = (40.9, 61.9, 82.9, 99.9)
# a time inside each held window of the slew bench: HO high, low, high
SLEW_WINDOWS_NS = (34.0, 54.0, 75.0)


def stand_in(bench, params, folder, figures, dut=CASES / "stand_in.spice"):
    values = simulate.bench_params(LIDAR, CORNERS["tt_27"], 0.0) | HEALTHY | params
    return stand_ins.measured(OUT, bench, dut, values, folder, figures)


def flipped_at(read_ns):
    """HO inverted over a read, and back before the window that follows it."""
    return {"flip_on_ns": read_ns - 2.0, "flip_off_ns": read_ns + 0.05}


# slew bench on the stand-in

def test_a_block_that_follows_hi_passes_the_slew_bench(tmp_path):
    found = stand_in("slew", {}, tmp_path, SLEW_FIGURES)
    assert found == pytest.approx({"false_toggles": 0, "ho_glitch_v": 0, "held_toggles": 0,
                                   "in_pulse_wrong_states": 0}, abs=1e-3)


@pytest.mark.parametrize("read_ns", SLEW_READS_NS)
def test_each_wrong_in_pulse_state_counts_once(tmp_path, read_ns):
    found = stand_in("slew", flipped_at(read_ns), tmp_path, SLEW_FIGURES)
    assert found["in_pulse_wrong_states"] == 1
    assert found["held_toggles"] == 0
    assert found["false_toggles"] == 1


@pytest.mark.parametrize("inside_ns", SLEW_WINDOWS_NS)
def test_a_toggle_in_each_held_window_counts_once(tmp_path, inside_ns):
    found = stand_in("slew", {"flip_on_ns": inside_ns, "flip_off_ns": inside_ns + 1.0}, tmp_path, SLEW_FIGURES)
    assert found["held_toggles"] == 1
    assert found["in_pulse_wrong_states"] == 0
    assert found["false_toggles"] == 1


def test_a_state_wrong_from_the_start_counts_every_read(tmp_path):
    found = stand_in("slew", {"flip_on_ns": 0.0}, tmp_path, SLEW_FIGURES)
    assert found["in_pulse_wrong_states"] == 4


@pytest.mark.parametrize("inside_ns", SLEW_WINDOWS_NS)
@pytest.mark.parametrize("glitch_v", [0.99, 1.01])
def test_the_glitch_is_read_in_each_held_window(tmp_path, inside_ns, glitch_v):
    # a glitch up from the high rail counts as much as one down from it
    found = stand_in("slew", {"glitch_ns": inside_ns, "glitch_v": glitch_v}, tmp_path, SLEW_FIGURES)
    assert found["ho_glitch_v"] == pytest.approx(glitch_v, abs=0.005)
    assert (found["ho_glitch_v"] <= GLITCH_V) == (glitch_v < GLITCH_V)
    assert found["false_toggles"] == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_the_glitch_is_the_greatest_of_the_windows(tmp_path, first, second):
    found = stand_in("slew", {"glitch_ns": SLEW_WINDOWS_NS[0], "glitch_v": first, "glitch2_ns": SLEW_WINDOWS_NS[2],
                              "glitch2_v": second}, tmp_path, SLEW_FIGURES)
    assert found["ho_glitch_v"] == pytest.approx(0.6, abs=0.005)


def test_a_glitch_outside_the_held_windows_is_not_read(tmp_path):
    found = stand_in("slew", {"glitch_ns": 45.0, "glitch_v": 2.0}, tmp_path, SLEW_FIGURES)
    assert found["ho_glitch_v"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("params", [{"lag": 9.1e-9}, {"slew": 2.0}, {"lag": -1e-9}])
def test_a_ramp_outside_the_slew_timeline_voids_the_run(tmp_path, params):
    with pytest.raises(SpiceError, match="outside the bench's timeline"):
        stand_in("slew", params, tmp_path, SLEW_FIGURES)


def test_the_longest_lag_inside_the_slew_timeline_runs(tmp_path):
    assert stand_in("slew", {"lag": 8.9e-9}, tmp_path, SLEW_FIGURES)["false_toggles"] == 0


# in-pulse bench on the stand-in

def test_a_high_side_that_follows_hi_passes_the_in_pulse_bench(tmp_path):
    assert stand_in("slew_in_pulse", {}, tmp_path, IN_PULSE_FIGURES)["wrong_states"] == 0


@pytest.mark.parametrize("read_ns", IN_PULSE_READS_NS)
def test_each_wrong_state_after_a_pulse_counts_once(tmp_path, read_ns):
    assert stand_in("slew_in_pulse", flipped_at(read_ns), tmp_path, IN_PULSE_FIGURES)["wrong_states"] == 1


@pytest.mark.parametrize("lag, voids", [(13.9e-9, False), (14.1e-9, True)])
def test_the_in_pulse_lag_is_bounded_by_its_timeline(tmp_path, lag, voids):
    if voids:
        with pytest.raises(SpiceError, match="outside the bench's timeline"):
            stand_in("slew_in_pulse", {"lag": lag}, tmp_path, IN_PULSE_FIGURES)
    else:
        assert stand_in("slew_in_pulse", {"lag": lag}, tmp_path, IN_PULSE_FIGURES)["wrong_states"] == 0


# slow-ramp bench on the stand-in: HI falls at 41 ns only with held = 0

def slow(tmp_path, held, **params):
    levels = {"level2": held, "level3": held, "level4": held}
    return stand_in("slew_slow", {"held": held} | levels | params, tmp_path, SLOW_FIGURES)


@pytest.mark.parametrize("held", [0, 1])
def test_a_high_side_that_holds_its_state_passes_the_slow_bench(tmp_path, held):
    assert slow(tmp_path, held) == pytest.approx({"false_toggles": 0, "ho_glitch_v": 0}, abs=1e-3)


@pytest.mark.parametrize("held", [0, 1])
def test_a_toggle_during_the_slow_ramps_counts_once(tmp_path, held):
    assert slow(tmp_path, held, flip_on_ns=60.0, flip_off_ns=61.0)["false_toggles"] == 1


@pytest.mark.parametrize("held", [0, 1])
def test_a_state_wrong_at_the_start_and_the_end_counts_twice(tmp_path, held):
    assert slow(tmp_path, held, flip_on_ns=45.0)["false_toggles"] == 2


@pytest.mark.parametrize("held", [0, 1])
def test_a_toggle_that_stays_counts_for_the_end_too(tmp_path, held):
    assert slow(tmp_path, held, flip_on_ns=80.0)["false_toggles"] == 2


@pytest.mark.parametrize("params", [{"slew": 0.27}, {"held": 0.5}, {"slew": -1.0}])
def test_a_ramp_outside_the_slow_timeline_voids_the_run(tmp_path, params):
    with pytest.raises(SpiceError, match="outside the bench's timeline"):
        stand_in("slew_slow", params, tmp_path, SLOW_FIGURES)


# runs that must fail

@pytest.mark.parametrize("bench, figures", [("slew", SLEW_FIGURES), ("slew_in_pulse", IN_PULSE_FIGURES),
                                            ("slew_slow", SLOW_FIGURES)])
@pytest.mark.parametrize("dut, message", [
    (HIGH_SIDE_CASES / "not_spice.spice", "unknown subckt"),
    (HIGH_SIDE_CASES / "missing.spice", "Could not find include file"),
])
def test_a_garbled_or_missing_netlist_voids_the_run(tmp_path, bench, figures, dut, message):
    with pytest.raises(SpiceError, match=message):
        stand_in(bench, {}, tmp_path, figures, dut)


# committed cells on the kit's models

RST_GATE = "XR IN DEL GND GND VDD VDD RST sky130_fd_sc_hd__and2b_1"
CUT_RST = "VCUT RST GND 0"

KIT_RUNS = {
    "slew": ("slew", simulate.BLOCK_PARTS, None, SLEW_FIGURES),
    "slew_rst_cut": ("slew", simulate.BLOCK_PARTS, (RST_GATE, CUT_RST), SLEW_FIGURES),
    "in_pulse": ("slew_in_pulse", simulate.HIGH_SIDE_PARTS, None, IN_PULSE_FIGURES),
    "in_pulse_rst_cut": ("slew_in_pulse", simulate.HIGH_SIDE_PARTS, (RST_GATE, CUT_RST), IN_PULSE_FIGURES),
    "slow": ("slew_slow", simulate.HIGH_SIDE_PARTS, None, SLOW_FIGURES),
}


def kit_run(folder, bench, parts, cut, figures):
    path = joined.with_line_replaced(OUT, folder / "cells.spice", parts, *(cut or ()))
    corner = CORNERS["tt_27"]
    return simulate.run_bench(OUT.bench(bench), path, corner, simulate.bench_params(LIDAR, corner, 0.0),
                              folder / "run", figures)


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    root = tmp_path_factory.mktemp("slew_kit")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(kit_run, root / name, *job) for name, job in KIT_RUNS.items()}
        yield lambda name: futures[name].result()


def test_the_committed_block_holds_ho_through_the_ramps(kit):
    found = kit("slew")
    assert found["false_toggles"] == 0
    assert found["ho_glitch_v"] < GLITCH_V
    assert kit("in_pulse")["wrong_states"] == 0
    assert kit("slow")["false_toggles"] == 0


def test_a_block_without_its_reset_fails_both_in_pulse_resets(kit):
    # HO rises at the first set and never falls again
    assert kit("slew_rst_cut")["in_pulse_wrong_states"] == 2
    assert kit("in_pulse_rst_cut")["wrong_states"] == 2
