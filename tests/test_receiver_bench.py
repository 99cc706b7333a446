"""Tests of benches/receiver.sp and benches/receiver_slew.sp on the committed receiver, broken copies and stand-ins."""

import sys
from pathlib import Path

import pytest

from predriver import config, paths, simulate
from predriver.spice import SpiceError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import stand_ins  # noqa: E402

pytestmark = pytest.mark.spice

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNER = next(corner for corner in LIDAR.corners if corner.name == "tt_27")
OUT = paths.Outputs("lidar_pulse")
CASES = paths.ROOT / "tests" / "cases" / "receiver"
PARTS = ("ho_buffer", "level_shifter", "pulse_filter", "rs_latch", "receiver")
FIGURES = ("delay_on_ns", "delay_off_ns", "rise_ns", "fall_ns")
SLEW_FIGURES = ("false_toggles", "ho_glitch_v", "ho_final_set_v", "ho_final_rst_v")
STAGE_FIGURES = simulate.RECEIVER_FIGURES
SET_STAGES = ("t_accept_ns", "t_filter_ns", "t_latch_ns")
RESET_STAGES = ("t_accept_reset_ns", "t_filter_reset_ns", "t_latch_reset_ns")
ON_WINDOW_NS = 50.0  # SET at 10.1 ns to RST at 60.1 ns
OFF_WINDOW_NS = 59.9  # RST at 60.1 ns to the end at 120 ns
DELAY_NS = 15.0
EDGE_NS = 4.0
IDEAL = {"delay_ns": 5.0, "ho_gain": 1.0, "ho_base": 0.0, "glitch_v": 0.0, "glitch_ns": 30.0}


def receiver(tmp_path, drop=None, count=0):
    """The five committed cells in one file, less the lines that start with drop."""
    lines = [line for part in PARTS for line in OUT.schematic(part).read_text().splitlines()]
    kept = [line for line in lines if not (drop and line.startswith(drop))]
    assert len(lines) - len(kept) == count, f"{drop} starts {len(lines) - len(kept)} lines, not {count}"
    path = tmp_path / "receiver.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def run(bench, netlist_path, folder, figures, corner=CORNER):
    return simulate.run_bench(OUT.bench(bench), netlist_path, corner, simulate.bench_params(LIDAR, corner, 0.0),
                              folder, figures)


def stand_in(bench, dut, params, folder, figures):
    """A run of the bench around a stand-in made of ideal sources, which needs no kit models."""
    values = simulate.bench_params(LIDAR, CORNER, 0.0) | params
    return stand_ins.measured(OUT, bench, dut, values, folder, figures)


# committed receiver

def test_the_receiver_meets_its_rows(tmp_path):
    found = run("receiver", receiver(tmp_path), tmp_path / "run", FIGURES)
    for figure in ("delay_on_ns", "delay_off_ns"):
        assert 1.0 < found[figure] < DELAY_NS, figure
    for figure in ("rise_ns", "fall_ns"):
        assert 0.0 < found[figure] < EDGE_NS, figure


def test_the_latch_starts_reset_where_its_operating_point_is_metastable(tmp_path):
    """At ss_125 the latch's operating point sits near mid-rail unless RST is held high through it."""
    slow = next(corner for corner in LIDAR.corners if corner.name == "ss_125")
    found = run("receiver", receiver(tmp_path), tmp_path / "run", FIGURES, slow)
    assert 1.0 < found["delay_on_ns"] < DELAY_NS


def test_the_stage_bench_times_both_paths_of_the_committed_receiver(tmp_path):
    # each stage takes time, and each path's stages end before HO crosses half swing, the buffer's delay later
    found = run("receiver_stages", receiver(tmp_path), tmp_path / "run", STAGE_FIGURES)
    print(f"receiver stages at {CORNER.name}: {found}")
    assert all(found[name] > 0.0 for name in SET_STAGES + RESET_STAGES), found
    assert sum(found[name] for name in SET_STAGES) < found["delay_on_ns"] < DELAY_NS
    assert sum(found[name] for name in RESET_STAGES) < found["delay_off_ns"] < DELAY_NS


def test_the_receiver_holds_through_the_ramps(tmp_path):
    found = run("receiver_slew", receiver(tmp_path), tmp_path / "run", SLEW_FIGURES)
    assert found["false_toggles"] == 0


# broken copies

def test_a_receiver_without_its_set_device_fails_both_benches(tmp_path):
    netlist_path = receiver(tmp_path, "XMS ", 1)
    found = run("receiver", netlist_path, tmp_path / "receiver", FIGURES)
    assert found["delay_on_ns"] == pytest.approx(ON_WINDOW_NS)
    assert found["rise_ns"] == pytest.approx(ON_WINDOW_NS)
    found = run("receiver_slew", netlist_path, tmp_path / "slew", SLEW_FIGURES)
    assert found["false_toggles"] > 0


def test_a_receiver_without_its_reset_device_fails_its_off_delay(tmp_path):
    found = run("receiver", receiver(tmp_path, "XMR ", 1), tmp_path / "run", FIGURES)
    assert found["delay_off_ns"] == pytest.approx(OFF_WINDOW_NS)
    assert found["fall_ns"] == pytest.approx(OFF_WINDOW_NS)


def test_a_receiver_without_filter_capacitors_is_reported(tmp_path):
    found = run("receiver_slew", receiver(tmp_path, "XCF", 4), tmp_path / "run", SLEW_FIGURES)
    # printed only; doc/lidar_pulse/slew_study.md records this case at every corner
    print(f"receiver without C_f at {CORNER.name}: {found}")


# stand-ins

@pytest.mark.parametrize("delay_ns, edge_ns", [(14.9, 3.9), (15.1, 4.1), (3.0, 0.5)])
def test_the_receiver_bench_reads_known_edges(tmp_path, delay_ns, edge_ns):
    found = stand_in("receiver", CASES / "switching_stand_in.spice",
                     {"on_ns": delay_ns, "off_ns": delay_ns, "edge_ns": edge_ns}, tmp_path, FIGURES)
    assert found["delay_on_ns"] == pytest.approx(delay_ns, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(delay_ns, abs=0.01)
    assert found["rise_ns"] == pytest.approx(edge_ns, abs=0.01)
    assert found["fall_ns"] == pytest.approx(edge_ns, abs=0.01)


SWING_FIGURES = ("swing_set_v", "swing_reset_v", "swing_v", "d_above_hs_v")


@pytest.mark.parametrize("d_set_v, d_reset_v", [(0.7, 0.9), (0.9, 0.7), (-0.2, 1.1), (0.29, 0.31)])
def test_the_receiver_bench_reads_the_swing_of_each_d_node(tmp_path, d_set_v, d_reset_v):
    # HB - D of each node, the larger of the two, and the lower D - HS, with the D nodes' levels in both orders
    given = SWITCHING[2] | {"d_set_v": d_set_v, "d_reset_v": d_reset_v}
    found = stand_in("receiver", CASES / "switching_stand_in.spice", given, tmp_path, FIGURES + SWING_FIGURES)
    vboot = LIDAR.vboot
    assert found["swing_set_v"] == pytest.approx(vboot - d_set_v, abs=1e-3)
    assert found["swing_reset_v"] == pytest.approx(vboot - d_reset_v, abs=1e-3)
    assert found["swing_v"] == pytest.approx(vboot - min(d_set_v, d_reset_v), abs=1e-3)
    assert found["d_above_hs_v"] == pytest.approx(min(d_set_v, d_reset_v), abs=1e-3)
    # the swing lines leave the bench's timing figures as they were
    assert found["delay_on_ns"] == pytest.approx(5.0, abs=0.01)
    assert found["fall_ns"] == pytest.approx(2.0, abs=0.01)


def test_the_stage_bench_prints_the_swing_of_the_receiver_bench(tmp_path):
    # the stage stand-in holds D_set 0.5 V and D_rst 0.6 V above HS
    found = stand_in("receiver_stages", CASES / "stages_stand_in.spice", STAGE_TIMES, tmp_path, SWING_FIGURES)
    assert found["swing_v"] == pytest.approx(LIDAR.vboot - 0.5, abs=1e-3)
    assert found["d_above_hs_v"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("params, toggles, glitch_v", [
    ({}, 0, 0.0),
    ({"glitch_v": -2.6}, 1, 2.6),  # past mid-rail while held high
    ({"glitch_v": -2.4}, 0, 2.4),
    ({"glitch_v": -1.1}, 0, 1.1),  # just past the glitch row
    ({"glitch_v": -2.6, "glitch_ns": 57.4}, 1, 2.6),  # peak inside the high window's end
    ({"glitch_v": -2.6, "glitch_ns": 58.6}, 0, 0.0),  # wholly after it
    ({"glitch_v": 2.6, "glitch_ns": 90.0}, 1, 2.6),  # past mid-rail while held low
    ({"glitch_v": -2.6, "glitch_ns": 150.0}, 1, 0.0),  # set case read low
    ({"glitch_v": 2.6, "glitch_ns": 190.0}, 1, 0.0),  # reset case read high
    ({"delay_ns": 9.4}, 0, None),
    ({"delay_ns": 10.4}, 2, None),  # not yet switched when each hold window opens
    ({"ho_gain": 0.0}, 2, 5.0),  # stuck low
    ({"ho_gain": 0.0, "ho_base": 5.0}, 2, 5.0),  # stuck high
])
def test_the_slew_bench_counts_toggles(tmp_path, params, toggles, glitch_v):
    found = stand_in("receiver_slew", CASES / "slew_stand_in.spice", IDEAL | params, tmp_path, SLEW_FIGURES)
    assert found["false_toggles"] == toggles
    if glitch_v is not None:
        assert found["ho_glitch_v"] == pytest.approx(glitch_v, abs=0.01)


# stage times of the stage stand-in, each its own value, so a swapped read shows
STAGE_TIMES = {"accept_ns": 0.6, "filter_ns": 2.3, "latch_ns": 1.1, "accept_reset_ns": 0.8, "filter_reset_ns": 2.9,
               "latch_reset_ns": 1.4}
NEVER_NS = 500.0  # past the run's end


def stage_run(tmp_path, **params):
    return stand_in("receiver_stages", CASES / "stages_stand_in.spice", STAGE_TIMES | params, tmp_path,
                    STAGE_FIGURES)


@pytest.mark.parametrize("params", [
    {},
    {"accept_ns": 0.8, "accept_reset_ns": 0.6, "latch_ns": 1.4, "latch_reset_ns": 1.1},  # the sides swapped
    {"filter_ns": 5.0, "filter_reset_ns": 0.4},
])
def test_the_stage_bench_reads_known_stage_times_on_both_paths(tmp_path, params):
    times = STAGE_TIMES | params
    found = stage_run(tmp_path, **params)
    for figure, name in zip(SET_STAGES + RESET_STAGES, times):
        assert found[figure] == pytest.approx(times[name], abs=0.01), figure
    # HO follows Q, so each delay is its path's three stages
    assert found["delay_on_ns"] == pytest.approx(times["accept_ns"] + times["filter_ns"] + times["latch_ns"],
                                                 abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(
        times["accept_reset_ns"] + times["filter_reset_ns"] + times["latch_reset_ns"], abs=0.01)


@pytest.mark.parametrize("missing, expected", [
    ("accept_reset_ns", (OFF_WINDOW_NS, 0.0, 0.0)),  # OK never rises: its window, and nothing after it
    ("filter_reset_ns", (0.8, OFF_WINDOW_NS - 0.8, 0.0)),
    ("latch_reset_ns", (0.8, 2.9, OFF_WINDOW_NS - 0.8 - 2.9)),
])
def test_a_receiver_that_never_resets_prints_its_window(tmp_path, missing, expected):
    # the reset path's three figures add up to its window from RST to the end of the run, so a sum that the
    # predictions compare against can't pass
    found = stage_run(tmp_path, **{missing: NEVER_NS})
    print(f"never resets at {missing}: {found}")
    assert [found[name] for name in RESET_STAGES] == pytest.approx(list(expected), abs=0.01)
    assert sum(found[name] for name in RESET_STAGES) == pytest.approx(OFF_WINDOW_NS, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(OFF_WINDOW_NS, abs=0.01)
    # the set path reads as before
    assert [found[name] for name in SET_STAGES] == pytest.approx([0.6, 2.3, 1.1], abs=0.01)


@pytest.mark.parametrize("missing, expected", [
    ("accept_ns", (ON_WINDOW_NS, 0.0, 0.0)),
    ("filter_ns", (0.6, ON_WINDOW_NS - 0.6, 0.0)),
    ("latch_ns", (0.6, 2.3, ON_WINDOW_NS - 0.6 - 2.3)),
])
def test_a_receiver_that_never_sets_prints_its_window(tmp_path, missing, expected):
    found = stage_run(tmp_path, **{missing: NEVER_NS})
    assert [found[name] for name in SET_STAGES] == pytest.approx(list(expected), abs=0.01)
    assert found["delay_on_ns"] == pytest.approx(ON_WINDOW_NS, abs=0.01)


SWITCHING = ("receiver", "switching_stand_in.spice", {"on_ns": 5.0, "off_ns": 5.0, "edge_ns": 2.0}, FIGURES)
SLEW = ("receiver_slew", "slew_stand_in.spice", IDEAL, SLEW_FIGURES)


@pytest.mark.parametrize("case, params", [
    (SWITCHING, {"freq": 5e6}),
    (SWITCHING, {"freq": 30e6}),
    (SWITCHING, {"tp": 0.0}),
    (SLEW, {"slew": -5.0}),
    (SLEW, {"slew": 0.29}),
    (SLEW, {"lag": 24.1e-9}),
    (SLEW, {"tp": 15e-9}),
])
def test_a_stimulus_outside_the_timeline_voids_the_run(tmp_path, case, params):
    bench, dut, given, figures = case
    with pytest.raises(SpiceError, match="outside the bench's timeline"):
        stand_in(bench, CASES / dut, given | params, tmp_path, figures)


@pytest.mark.parametrize("dut, message", [
    ("cut_receiver.spice", "incomplete or empty netlist"),
    ("not_spice.spice", "unknown subckt"),
    ("missing.spice", "Could not find include file"),
])
def test_a_garbled_or_missing_receiver_voids_the_run(tmp_path, dut, message):
    with pytest.raises(SpiceError, match=message):
        stand_in("receiver", CASES / dut, SWITCHING[2], tmp_path, FIGURES)


def test_a_stand_in_without_its_parameters_voids_the_run(tmp_path):
    with pytest.raises(SpiceError, match="Undefined parameter"):
        stand_in("receiver_slew", CASES / "slew_stand_in.spice", {}, tmp_path, SLEW_FIGURES)


# common-mode bench: HO held low through the first common-mode pulse, set at 40 ns, held high through the second

KEPT = {"state1": 0, "state2": 1, "state3": 1}


@pytest.mark.parametrize("states, lost", [
    ({}, 0),
    ({"state1": 1}, 1),
    ({"state2": 0, "state3": 0}, 2),
    ({"state3": 0}, 1),
    ({"state1": 1, "state2": 0, "state3": 0}, 3),
])
def test_the_common_mode_bench_counts_each_lost_state(tmp_path, states, lost):
    found = stand_in("receiver_common_mode", CASES / "common_mode_stand_in.spice", KEPT | states, tmp_path,
                     ("lost_states",))
    assert found["lost_states"] == lost


@pytest.mark.parametrize("tp, voids", [(18.9e-9, False), (19.1e-9, True), (0.0, True)])
def test_the_common_mode_pulse_is_bounded_by_its_timeline(tmp_path, tp, voids):
    params = KEPT | {"tp": tp}
    if voids:
        with pytest.raises(SpiceError, match="outside the bench's timeline"):
            stand_in("receiver_common_mode", CASES / "common_mode_stand_in.spice", params, tmp_path, ("lost_states",))
    else:
        assert stand_in("receiver_common_mode", CASES / "common_mode_stand_in.spice", params, tmp_path,
                        ("lost_states",))["lost_states"] == 0


def test_a_missing_receiver_voids_the_common_mode_run(tmp_path):
    with pytest.raises(SpiceError, match="Could not find include file"):
        stand_in("receiver_common_mode", CASES / "missing.spice", KEPT, tmp_path, ("lost_states",))


def test_the_committed_receiver_keeps_its_state_under_a_common_mode_drop(tmp_path):
    assert run("receiver_common_mode", receiver(tmp_path), tmp_path / "run", ("lost_states",))["lost_states"] == 0


@pytest.mark.parametrize("device", ["XMBSP ", "XMBRP "])
def test_a_filter_without_a_blocking_pfet_loses_a_state_under_a_common_mode_drop(tmp_path, device):
    # draws of unbuilt:draw:filter_common_mode_path; the study finds the quarter-width pfet and the clamps harmless
    found = run("receiver_common_mode", receiver(tmp_path, device, 1), tmp_path / "run", ("lost_states",))
    assert found["lost_states"] >= 1
