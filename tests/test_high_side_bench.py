"""Tests of benches/high_side.sp and benches/high_side_stages.sp on the committed high side, cut copies and stand-ins."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from predriver import config, paths, predictions, simulate
from predriver.facts import logic as logic_facts
from predriver.sizing import pulse
from predriver.spice import SpiceError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import joined, stand_ins  # noqa: E402

pytestmark = pytest.mark.spice

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
CORNER = CORNERS["tt_27"]
OUT = paths.Outputs("lidar_pulse")
CASES = paths.ROOT / "tests" / "cases" / "high_side"
LOGIC_CASES = paths.ROOT / "tests" / "cases" / "logic_facts"
FIGURES = simulate.HIGH_SIDE_FIGURES
STAGE_FIGURES = simulate.HIGH_SIDE_STAGE_FIGURES
HOLD_FIGURES = ("y_long_ns", "y_short1_ns", "y_short2_ns", "y_short3_ns", "y_short5_ns")

# rows
DELAY_NS = 15.0
EDGE_NS = 4.0
PULSE_ERROR_NS = 3.0
AFTER_SHORT_V = 0.5

# windows at 10 MHz
ON_WINDOW_NS = 50.0  # HI up at 22.1 ns to HI down at 72.1 ns
OFF_WINDOW_NS = 21.9  # HI down at 72.1 ns to 94 ns
NO_PULSE_ERROR_NS = 20.0  # a missing edge

# hand figures of pulse.predict on tests/cases/logic_facts/tt_27.json, 18 and 23 stages:
# tp is 9 falls and 9 rises of the line plus SET's fall less its rise, 9.0216 ns, and t_min is 12 falls and
# 11 rises plus the hold gate's fall, 11.7097 ns
PREDICTED = {"tp_ns": 9.0 * 0.4159165 + 9.0 * 0.584391 + 0.14547 - 0.126683,
             "t_min_ns": 12.0 * 0.4159165 + 11.0 * 0.584391 + 0.29045}
AGREEMENT_PCT = 10.0
LONG_Y_NS = 20.0 + 0.29045 - 0.168384  # the hold gate's fall less its rise

SWITCHING = {"on_ns": 5.0, "off_ns": 5.0, "edge_ns": 2.0, "pulse_ns": 20.0,
             "left1": 0.0, "left2": 0.0, "left3": 0.0, "left4": 0.0}
STAGES = {"set_at_ns": 22.5, "set_ns": 7.0, "y_at_ns": 136.5, "y_ns": 10.7}
NEVER_NS = 500.0  # past the run's end

SET_GATE = "XS DEL IN GND GND VDD VDD SET sky130_fd_sc_hd__and2b_1"
RST_GATE = "XR IN DEL GND GND VDD VDD RST sky130_fd_sc_hd__and2b_1"
HOLD_GATE = "XG IN HOLD OUT GND GND VDD VDD OUT sky130_fd_sc_hd__maj3_1"
BYPASS = "XG IN GND GND VDD VDD OUT sky130_fd_sc_hd__buf_1"
BYPASS_CORNERS = ("tt_27", "ss_125", "ff_m40")
# the reset side's load at a quarter width, a survivor of a random fault draw
RESET_LOAD = "XRR HB DR GND sky130_fd_pr__res_high_po w=0.35 l=18"
NARROW_RESET_LOAD = "XRR HB DR GND sky130_fd_pr__res_high_po w=0.0875 l=18"
DROP_V = 0.5

CELL_RUNS = {
    "committed": ("high_side", "tt_27", None, None, FIGURES),
    "stages": ("high_side_stages", "tt_27", None, None, STAGE_FIGURES),
    "set_cut": ("high_side", "tt_27", SET_GATE, "VCUT SET GND 0", FIGURES),
    "rst_cut": ("high_side", "tt_27", RST_GATE, "VCUT RST GND 0", FIGURES),
    "hold_gate": (CASES / "hold_gate.sp", "tt_27", None, None, HOLD_FIGURES),
    **{f"bypass_{name}": ("high_side", name, HOLD_GATE, BYPASS, FIGURES) for name in BYPASS_CORNERS},
    "short_low": ("short_low", "ff_125", None, None, ("drop_v",)),
    "reset_load_narrow": ("short_low", "ff_125", RESET_LOAD, NARROW_RESET_LOAD, ("drop_v",)),
}


def high_side(folder, old=None, new=None):
    """The committed high side in one file, with one line replaced."""
    return joined.with_line_replaced(OUT, folder / "high_side.spice", simulate.HIGH_SIDE_PARTS, old, new)


def run_cells(folder, bench, corner_name, old, new, figures):
    corner = CORNERS[corner_name]
    bench_path = OUT.bench(bench) if isinstance(bench, str) else bench
    return simulate.run_bench(bench_path, high_side(folder, old, new), corner,
                              simulate.bench_params(LIDAR, corner, 0.0), folder / "run", figures)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Every run on the kit's cells, started together three at a time, each in its own folder."""
    root = tmp_path_factory.mktemp("high_side_cells")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run_cells, root / name, *job) for name, job in CELL_RUNS.items()}
        yield lambda name: futures[name].result()


def stand_in(bench, dut, params, folder, figures):
    """A run of the bench around a stand-in made of ideal sources, which needs no kit models."""
    values = simulate.bench_params(LIDAR, CORNER, 0.0) | params
    return stand_ins.measured(OUT, bench, dut, values, folder, figures)


def switching(tmp_path, **params):
    return stand_in("high_side", CASES / "switching_stand_in.spice", SWITCHING | params, tmp_path, FIGURES)


def stages(tmp_path, **params):
    return stand_in("high_side_stages", CASES / "stages_stand_in.spice", STAGES | params, tmp_path, STAGE_FIGURES)


def agrees(figure, simulated):
    return predictions.error_pct(PREDICTED[figure], simulated) <= AGREEMENT_PCT


# committed high side

def test_the_high_side_meets_its_rows(cells):
    found = cells("committed")
    for figure in ("delay_on_ns", "delay_off_ns"):
        assert 1.0 < found[figure] < DELAY_NS, figure
    for figure in ("rise_ns", "fall_ns"):
        assert 0.0 < found[figure] < EDGE_NS, figure
    assert 0.0 <= found["pulse_error_ns"] < PULSE_ERROR_NS
    # HO sits on HS after each short pulse; since the swing limiter came in tt_27 reads -0.5 uV there, which is
    # numerical noise, so the floor allows 1 mV below HS
    assert -1e-3 <= found["after_short_v"] < AFTER_SHORT_V


def test_the_sizing_predicts_tp_and_t_min_from_the_committed_facts():
    generator = pulse.PulseGenerator(
        sum(logic_facts.STAGE in line for line in OUT.schematic("pulse_generator").read_text().splitlines()),
        sum(logic_facts.STAGE in line for line in OUT.schematic("input_stage").read_text().splitlines()),
        LIDAR.pulse.stage_cap_side_um)
    assert (generator.pulse_stages, generator.hold_stages) == (18, 23)

    # the receiver's terms only feed tp_ratio, which no bench prints
    found = pulse.predict(generator, {"t_ls": 1.0, "t_f": 0.0, "t_latch": 0.0},
                          logic_facts.read(LOGIC_CASES / "tt_27.json"))
    assert found["tp"] * 1e9 == pytest.approx(PREDICTED["tp_ns"], abs=1e-6)
    assert found["t_min"] * 1e9 == pytest.approx(PREDICTED["t_min_ns"], abs=1e-6)


def test_the_stage_bench_agrees_with_the_sizing(cells):
    found = cells("stages")
    for figure in STAGE_FIGURES:
        assert agrees(figure, found[figure]), f"{figure} {found[figure]:.3f} ns against {PREDICTED[figure]:.3f} ns"


def test_the_hold_gate_stretches_short_pulses_to_t_min(cells):
    found = cells("hold_gate")
    assert found["y_long_ns"] == pytest.approx(LONG_Y_NS, abs=0.1)
    shorts = [found[figure] for figure in HOLD_FIGURES[1:]]
    for width in shorts:
        assert agrees("t_min_ns", width), width

    # 1, 2, 3 and 5 ns of HI all give the one held width
    assert max(shorts) - min(shorts) < 0.05


# cut copies

def test_a_high_side_without_set_fails_at_its_windows(cells):
    found = cells("set_cut")
    assert found["delay_on_ns"] == pytest.approx(ON_WINDOW_NS)
    assert found["rise_ns"] == pytest.approx(ON_WINDOW_NS)
    assert found["delay_off_ns"] == pytest.approx(OFF_WINDOW_NS)
    assert found["fall_ns"] == pytest.approx(OFF_WINDOW_NS)
    assert found["pulse_error_ns"] == pytest.approx(NO_PULSE_ERROR_NS)
    assert found["after_short_v"] < AFTER_SHORT_V


def test_a_high_side_without_rst_leaves_ho_high(cells):
    found = cells("rst_cut")
    assert found["delay_off_ns"] == pytest.approx(OFF_WINDOW_NS)
    assert found["fall_ns"] == pytest.approx(OFF_WINDOW_NS)
    assert found["pulse_error_ns"] == pytest.approx(NO_PULSE_ERROR_NS)
    assert found["after_short_v"] == pytest.approx(LIDAR.vboot, abs=0.05)


# hold gate bypassed

def test_a_bypassed_hold_gate_still_drives_ho(cells):
    for name in BYPASS_CORNERS:
        found = cells(f"bypass_{name}")
        print(f"hold gate bypassed at {name}: {found}")
        assert 1.0 < found["delay_on_ns"] < DELAY_NS, name
        assert found["pulse_error_ns"] < PULSE_ERROR_NS, name


def test_the_short_pulse_row_catches_a_bypassed_hold_gate(cells):
    # without the hold gate SET and RST are as wide as the HI pulse; with the 18-stage pulse line a short pulse
    # leaves HO high at ff_m40 (5 V at the read in the run made with this change), while tt_27 and ss_125 end low
    left = {name: cells(f"bypass_{name}")["after_short_v"] for name in BYPASS_CORNERS}
    assert max(left.values()) > AFTER_SHORT_V, left


def test_a_set_t_min_after_its_reset_is_taken(cells):
    assert cells("short_low")["drop_v"] < DROP_V


def test_the_short_low_row_catches_a_narrow_reset_load(cells):
    # the load is 5.8 to 8.8 times R_L in the kit's model, so D_rst is still blocking when the set comes at ff_125
    # and HO stays low with HI high (5 V in the run made with this change)
    assert cells("reset_load_narrow")["drop_v"] > DROP_V


# switching stand-in

@pytest.mark.parametrize("on_ns, off_ns, edge_ns, freq", [
    (14.9, 14.9, 3.9, 10e6),
    (15.1, 15.1, 4.1, 10e6),
    (3.0, 7.0, 0.5, 10e6),
    (7.0, 3.0, 0.5, 10e6),
    (5.0, 6.0, 2.0, 16.6e6),  # HI falls at 52.2 ns
])
def test_the_high_side_bench_reads_known_edges(tmp_path, on_ns, off_ns, edge_ns, freq):
    found = switching(tmp_path, on_ns=on_ns, off_ns=off_ns, edge_ns=edge_ns, freq=freq)
    assert found["delay_on_ns"] == pytest.approx(on_ns, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(off_ns, abs=0.01)
    assert found["rise_ns"] == pytest.approx(edge_ns, abs=0.01)
    assert found["fall_ns"] == pytest.approx(edge_ns, abs=0.01)
    assert found["pulse_error_ns"] == pytest.approx(0.0, abs=0.01)
    assert found["after_short_v"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("freq, on_window_ns, off_window_ns", [
    (10e6, ON_WINDOW_NS, OFF_WINDOW_NS),
    (16.6e6, 0.5e9 / 16.6e6, 94.0 - 22.1 - 0.5e9 / 16.6e6),
])
def test_ho_that_never_rises_prints_its_windows(tmp_path, freq, on_window_ns, off_window_ns):
    found = switching(tmp_path, on_ns=NEVER_NS, off_ns=NEVER_NS + 100.0, freq=freq)
    assert found["delay_on_ns"] == pytest.approx(on_window_ns, abs=0.01)
    assert found["rise_ns"] == pytest.approx(on_window_ns, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(off_window_ns, abs=0.01)
    assert found["fall_ns"] == pytest.approx(off_window_ns, abs=0.01)
    assert found["pulse_error_ns"] == pytest.approx(NO_PULSE_ERROR_NS, abs=0.01)
    assert found["after_short_v"] == pytest.approx(0.0, abs=0.01)


def test_ho_that_never_falls_prints_its_windows(tmp_path):
    found = switching(tmp_path, off_ns=NEVER_NS)
    assert found["delay_on_ns"] == pytest.approx(5.0, abs=0.01)
    assert found["delay_off_ns"] == pytest.approx(OFF_WINDOW_NS, abs=0.01)
    assert found["fall_ns"] == pytest.approx(OFF_WINDOW_NS, abs=0.01)
    assert found["pulse_error_ns"] == pytest.approx(NO_PULSE_ERROR_NS, abs=0.01)
    assert found["after_short_v"] == pytest.approx(LIDAR.vboot, abs=0.01)


@pytest.mark.parametrize("pulse_ns, error_ns", [(22.9, 2.9), (17.1, 2.9), (23.1, 3.1), (16.9, 3.1)])
def test_the_pulse_error_is_read_both_ways(tmp_path, pulse_ns, error_ns):
    found = switching(tmp_path, pulse_ns=pulse_ns)
    assert found["pulse_error_ns"] == pytest.approx(error_ns, abs=0.01)
    assert (found["pulse_error_ns"] <= PULSE_ERROR_NS) == (error_ns < PULSE_ERROR_NS)


def test_a_20_ns_pulse_that_ends_late_fails_its_row(tmp_path):
    # HO 30 ns wide, 10 ns of error
    found = switching(tmp_path, on_ns=14.95, pulse_ns=30.0)
    assert found["pulse_error_ns"] > PULSE_ERROR_NS, found["pulse_error_ns"]


@pytest.mark.parametrize("levels, greatest", [
    ((3.0, 0.0, 0.0, 0.0), 3.0),  # before the 2 ns pulse only
    ((0.0, 3.0, 0.0, 0.0), 3.0),
    ((0.0, 0.0, 3.0, 0.0), 3.0),
    ((0.0, 0.0, 0.0, 3.0), 3.0),  # at the end only
    ((4.0, 0.0, 0.0, 2.0), 4.0),
    ((2.0, 0.0, 0.0, 4.0), 4.0),
    ((1.0, 4.0, 2.0, 3.0), 4.0),
    ((3.0, 2.0, 4.0, 1.0), 4.0),
    ((0.0, 0.0, 0.0, 0.49), 0.49),
    ((0.51, 0.0, 0.0, 0.0), 0.51),
])
def test_after_short_v_is_the_greatest_read(tmp_path, levels, greatest):
    found = switching(tmp_path, **{f"left{k}": level for k, level in enumerate(levels, 1)})
    assert found["after_short_v"] == pytest.approx(greatest, abs=0.01)
    assert found["pulse_error_ns"] == pytest.approx(0.0, abs=0.01)


# short-low stand-in

def short_low(tmp_path, levels):
    values = {f"level{k}": level for k, level in enumerate(levels)}
    return stand_in("short_low", CASES / "short_low_stand_in.spice", values, tmp_path, ("drop_v",))


@pytest.mark.parametrize("levels, least", [
    ((2.0, 5.0, 5.0, 5.0, 5.0), 2.0),  # HO never set before the first low pulse
    ((5.0, 2.0, 5.0, 5.0, 5.0), 2.0),
    ((5.0, 5.0, 5.0, 2.0, 5.0), 2.0),
    ((5.0, 5.0, 5.0, 5.0, 2.0), 2.0),  # at the end only
    ((5.0, 1.0, 5.0, 3.0, 5.0), 1.0),
    ((5.0, 3.0, 5.0, 1.0, 5.0), 1.0),
    ((5.0, 5.0, 4.51, 5.0, 5.0), 4.51),
    ((5.0, 5.0, 4.49, 5.0, 5.0), 4.49),
])
def test_drop_v_is_the_swing_less_the_least_read(tmp_path, levels, least):
    assert short_low(tmp_path, levels)["drop_v"] == pytest.approx(5.0 - least, abs=0.01)


def test_a_short_low_stand_in_without_its_levels_voids_the_run(tmp_path):
    with pytest.raises(SpiceError):
        stand_in("short_low", CASES / "short_low_stand_in.spice", {}, tmp_path, ("drop_v",))


# stage stand-in

@pytest.mark.parametrize("params, tp_ns, t_min_ns", [
    ({}, 7.0, 10.7),
    ({"set_ns": 3.0, "y_ns": 14.0}, 3.0, 14.0),
    ({"set_at_ns": NEVER_NS}, 94.0 - 22.1, 10.7),  # window 22.1 to 94 ns
    ({"set_ns": NEVER_NS}, 94.0 - 22.5, 10.7),
    ({"y_at_ns": NEVER_NS}, 7.0, 176.0 - 136.1),  # window 136.1 to 176 ns
    ({"y_ns": NEVER_NS}, 7.0, 176.0 - 136.5),
    ({"y_ns": 20.0}, 7.0, 20.0),  # the longest held width the sizing allows ends inside its window
])
def test_the_stage_bench_reads_known_widths(tmp_path, params, tp_ns, t_min_ns):
    found = stages(tmp_path, **params)
    assert found["tp_ns"] == pytest.approx(tp_ns, abs=0.01)
    assert found["t_min_ns"] == pytest.approx(t_min_ns, abs=0.01)


@pytest.mark.parametrize("ratio, agreed", [(1.09, True), (1.11, False), (0.91, True), (0.89, False),
                                           (2.0, False), (0.5, False)])
def test_the_stage_comparison_catches_a_wrong_width(tmp_path, ratio, agreed):
    """ratio is the prediction over the simulated width, so the error is |ratio - 1|."""
    found = stages(tmp_path, set_ns=PREDICTED["tp_ns"] / ratio, y_ns=PREDICTED["t_min_ns"] / ratio)
    for figure in STAGE_FIGURES:
        assert agrees(figure, found[figure]) == agreed, figure


# runs that must fail

@pytest.mark.parametrize("freq", [9.9e6, 16.8e6, 5e6])
def test_a_freq_outside_the_timeline_voids_the_run(tmp_path, freq):
    with pytest.raises(SpiceError, match="outside 10 to 16.7 MHz"):
        switching(tmp_path, freq=freq)


@pytest.mark.parametrize("freq", [9.9e6, 16.8e6, 5e6])
def test_a_freq_outside_the_timeline_voids_the_stage_run(tmp_path, freq):
    with pytest.raises(SpiceError, match="outside 10 to 16.7 MHz"):
        stages(tmp_path, freq=freq)


@pytest.mark.parametrize("bench", ["high_side", "high_side_stages"])
@pytest.mark.parametrize("dut, message", [
    ("cut_high_side.spice", "incomplete or empty netlist"),
    ("not_spice.spice", "unknown subckt"),
    ("missing.spice", "Could not find include file"),
])
def test_a_garbled_or_missing_high_side_voids_the_run(tmp_path, bench, dut, message):
    with pytest.raises(SpiceError, match=message):
        stand_in(bench, CASES / dut, SWITCHING | STAGES, tmp_path, FIGURES if bench == "high_side" else STAGE_FIGURES)


def test_a_missing_netlist_voids_a_run_on_the_kit(tmp_path):
    with pytest.raises(SpiceError, match="Could not find include file"):
        simulate.run_bench(OUT.bench("high_side"), tmp_path / "missing.spice", CORNER,
                           simulate.bench_params(LIDAR, CORNER, 0.0), tmp_path / "run", FIGURES)


def test_a_stand_in_without_its_parameters_voids_the_run(tmp_path):
    with pytest.raises(SpiceError, match="Undefined parameter"):
        stand_in("high_side", CASES / "switching_stand_in.spice", {}, tmp_path, FIGURES)
