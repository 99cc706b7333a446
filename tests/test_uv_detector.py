"""Tests of the under-voltage detector's prediction (predriver.sizing.latch on predriver.facts.detector) and of the
study that sets it beside a slow ramp of the committed cell (predriver.uv_study)."""

import dataclasses
import math

import numpy as np
import pytest

from predriver import config, netlist, paths, predict_bench, spice, uv_study
from predriver.facts import detector
from predriver.facts.detector import FactError
from predriver.sizing import latch
from predriver.sizing.buffer import SizingError
from predriver.spice import SpiceError
from predriver.uv_study import StudyError

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
OUT = paths.Outputs("lidar_pulse")
CASES = paths.ROOT / "tests" / "cases" / "uv"
CELL = paths.cell_name("rs_latch", "lidar_pulse")

# prediction against the simulated cell at tt_27: the thresholds lie 0.19 V apart, so a swap misses by that much
THRESHOLD_TOLERANCE_V = 0.03
CURRENT_TOLERANCE = 0.05


# hand-made facts

def hand_facts(hold_share=1.0):
    """Facts whose thresholds follow by hand. The sink carries 100 nA once G is a few tenths above HS, and the diode
    drops 1 V at 100 nA, so G sits 1 V below HB. The sensing nfet carries 100 nA at G = 1.5 V and e times more every
    0.1 V, the second path hold_share times as much, and the load 100 nA at any HB - HS (200 nA into HS). The release
    is then at 2.5 V and the fall at 2.5 - 0.1 ln(1 + hold_share) V."""
    step, top = 0.1, 6.0
    volts = np.round(np.arange(0.0, top + step / 2, step), 9)
    diode_volts = np.round(np.arange(0.0, top + 0.005, 0.01), 9)
    sense_row = [1e-7 * math.exp((v_g - 1.5) / 0.1) for v_g in volts]
    sink_row = [1e-7 * (1 - math.exp(-v_g / 0.05)) for v_g in volts]
    lengths = [min(j + 2, len(volts)) for j in range(len(volts))]
    return {"step": step, "top": top, "diode_step": 0.01,
            "diode_i": [1e-7 * math.exp((v_sg - 1.0) / 0.2) for v_sg in diode_volts],
            "sink_i": [sink_row[:length] for length in lengths],
            "sense_i": [sense_row[:length] for length in lengths],
            "hold_i": [[hold_share * value for value in sense_row[:length]] for length in lengths],
            "load_i": [1e-7 for _ in volts], "load_low_i": [2e-7 for _ in volts],
            "x_v": [v / 2 for v in volts], "v_tn": 0.7, "v_tp": 0.9}


def test_thresholds_follow_the_hand_calculation():
    figures = latch.detector_figures(hand_facts(), 5.0, 4.5)
    assert figures["release_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["fall_v"] == pytest.approx(2.5 - 0.1 * math.log(2), abs=1e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.1 * math.log(2), abs=1e-3)
    assert figures["working_v"] == pytest.approx(1.6)
    assert figures["current_a"] == pytest.approx(3e-7, rel=1e-3)


def test_a_stronger_second_path_lowers_only_the_fall():
    figures = latch.detector_figures(hand_facts(hold_share=3.0), 5.0, 4.5)
    assert figures["release_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["fall_v"] == pytest.approx(2.5 - 0.1 * math.log(4), abs=1e-3)


def test_sensing_gate_sits_one_diode_drop_below_hb():
    assert latch.sensing_gate_voltage(hand_facts(), 3.0) == pytest.approx(2.0, abs=1e-3)


def test_the_release_is_the_last_rise_and_the_fall_the_first():
    def excess(v):
        return math.sin(math.pi * v)  # rises through 0 at 2 V and 4 V

    assert latch.rise(excess, 1.5, 4.3, "release", last=True) == pytest.approx(4.0, abs=1e-5)
    assert latch.rise(excess, 1.5, 4.3, "release", last=False) == pytest.approx(2.0, abs=1e-5)


def test_a_threshold_not_reached_fails():
    with pytest.raises(SizingError, match="not found"):
        latch.rise(lambda v: -1.0, 0.1, 5.0, "release", last=True)
    # it rises at 2 V, then falls again before the top
    with pytest.raises(SizingError, match="not reached"):
        latch.rise(lambda v: math.sin(math.pi * v), 1.5, 3.4, "release", last=True)
    # both paths together carry more than the load at every HB - HS
    with pytest.raises(SizingError, match="fall"):
        latch.fall_voltage(hand_facts() | {"hold_i": [[1.0] * 61] * 61}, 2.5)


def test_predictions_cover_every_corner_and_both_supplies():
    found = latch.detector_predictions(LIDAR, {name: hand_facts() for name in CORNERS})
    assert set(found) == set(CORNERS)
    assert found["tt_27"]["current_low_a"] == pytest.approx(3e-7, rel=1e-3)


# facts

def stack_rows(top=1.0, step=0.1, drop=None):
    """Rows as the nested sweep writes them: each of the six vectors after its own copy of G."""
    volts = np.round(np.arange(0.0, top + step / 2, step), 9)
    rows = [[value for column in (1e-6, 1e-6, 1e-6, 1e-6, 1e-6, v / 2) for value in (g, column)]
            for v in volts for g in volts]
    return rows if drop is None else rows[:drop] + rows[drop + 1:]


def test_facts_parse_the_sweeps():
    top = 6.0
    diode = [[v, 1e-6] for v in np.arange(0.0, top + 0.005, 0.01)]
    found = detector.facts_from(top, diode, stack_rows(top), 0.7, 0.9)
    assert len(found["sink_i"]) == 61
    assert [len(found["sink_i"][k]) for k in (0, 1, 58, 59, 60)] == [2, 3, 60, 61, 61]
    assert found["x_v"][40] == pytest.approx(2.0)


def test_facts_refuse_a_short_or_garbled_sweep():
    diode = [[v, 1e-6] for v in np.arange(0.0, 6.005, 0.01)]
    with pytest.raises(FactError, match="rows"):
        detector.facts_from(6.0, diode, stack_rows(6.0, drop=100), 0.7, 0.9)
    shifted = [[value + 0.05 if k == 0 else value for k, value in enumerate(row)] for row in stack_rows(6.0)]
    with pytest.raises(FactError, match="sweep"):
        detector.facts_from(6.0, diode, shifted, 0.7, 0.9)


@pytest.mark.parametrize("change, message", [
    (lambda facts: facts.pop("hold_i"), "hold_i"),
    (lambda facts: facts["sense_i"][3].__setitem__(4, math.nan), "sense_i"),
    (lambda facts: facts.__setitem__("load_i", [0.0] * 61), "load_i"),
    (lambda facts: facts.__setitem__("v_tp", 2.1), "v_tp"),
    (lambda facts: facts.__setitem__("x_v", [0.0] * 61), "x_v"),
])
def test_check_refuses_garbled_facts(change, message):
    facts = hand_facts()
    facts["sense_i"] = [[min(value, 1e-4) for value in row] for row in facts["sense_i"]]
    facts["hold_i"] = facts["sense_i"]
    facts["diode_i"] = [min(value, 1e-4) for value in facts["diode_i"]]
    detector.check(facts)
    change(facts)
    with pytest.raises(FactError, match=message):
        detector.check(facts)


def test_reading_a_missing_or_garbled_cache_file_fails(tmp_path):
    with pytest.raises(FactError, match="missing"):
        detector.read(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(FactError, match="garbled"):
        detector.read(tmp_path / "garbled.json")


def test_the_cache_key_follows_the_detector_and_latch_sizes(monkeypatch):
    corner = CORNERS["tt_27"]
    first = detector.path(corner, LIDAR, "cache")
    monkeypatch.setattr(latch, "UV_SINK", (0.42, 4.0, 39))
    assert detector.path(corner, LIDAR, "cache") != first
    monkeypatch.undo()
    wider = dataclasses.replace(LIDAR, receiver=dataclasses.replace(LIDAR.receiver, latch_wn_um=1.2))
    assert detector.path(corner, wider, "cache") != first
    assert detector.path(corner, LIDAR, "cache") == first


def committed(name):
    return detector.read(CASES / f"{name}.json")


@pytest.mark.parametrize("name", list(CORNERS))
def test_committed_facts_release_above_their_fall_inside_the_bounds(name):
    figures = latch.detector_figures(committed(name), LIDAR.vboot, LIDAR.vboot_low)
    assert figures["release_v"] - figures["fall_v"] > 0.1
    assert figures["fall_v"] > figures["working_v"]
    assert figures["release_v"] < uv_study.RELEASE_LIMIT_V
    assert figures["current_low_a"] < figures["current_a"] < 5e-6


# the study's reading, on hand-made rows

def ramp_rows(hb, uv, q=None, current=None):
    """Rows of ramp.txt: time before each of HB, UV, Q and the current into Vhb."""
    q = np.zeros(len(hb)) if q is None else q
    current = np.asarray(hb) * 1e-6 if current is None else current
    return [[k, h, k, u, k, z, k, -c] for k, (h, u, z, c) in enumerate(zip(hb, uv, q, current))]


def triangle(top=3.0, step=0.01):
    up = np.round(np.arange(0.0, top + step / 2, step), 9)
    return np.concatenate([up, up[-2::-1]])


def released(hb, release=2.0, fall=1.8):
    """UV at HB until the release, 0 from there over the top and down to the fall, then at HB again."""
    peak = int(np.argmax(hb))
    return np.array([h if (k <= peak and h < release) or (k > peak and h < fall) else 0.0 for k, h in enumerate(hb)])


def test_release_fall_q_and_current_are_read():
    hb = triangle()
    found = uv_study.ramp_figures(ramp_rows(hb, released(hb)), 3.0, 2.0)
    # between the samples at 1.99 and 2.00 V, UV falls from 1.99 to 0; half of HB is passed at 1.99 + 0.995 / 199.5
    assert found["release_v"] == pytest.approx(1.99 + 0.01 * 0.995 / (0.995 + 1.0), abs=1e-9)
    assert found["fall_v"] == pytest.approx(1.80 - 0.01 * 0.9 / (0.9 + 0.895), abs=1e-9)
    assert found["q_high"] is False
    assert found["current_a"] == pytest.approx(2e-6)


def test_uv_just_below_half_at_the_top_is_released_and_just_above_is_not():
    hb = triangle()
    peak = int(np.argmax(hb))
    uv = released(hb)
    uv[peak] = 0.499 * hb[peak]
    assert uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)["release_v"] == pytest.approx(1.995, abs=1e-2)
    uv[peak] = 0.501 * hb[peak]
    with pytest.raises(StudyError, match="still high"):
        uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)


def test_uv_just_above_half_on_the_way_down_is_a_fall_and_just_below_is_not():
    hb = triangle()
    peak = int(np.argmax(hb))
    uv = released(hb, fall=-1.0)
    low = [k for k in range(peak, len(hb)) if hb[k] <= 1.0][0]
    uv[low] = 0.499 * hb[low]
    with pytest.raises(StudyError, match="never rises"):
        uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)
    uv[low] = 0.501 * hb[low]
    assert uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)["fall_v"] == pytest.approx(1.0, abs=1e-2)


def test_the_last_release_and_the_first_fall_are_read():
    hb = triangle()
    peak = int(np.argmax(hb))
    uv = released(hb)
    for k in range(len(hb)):
        early, late = k < peak and abs(hb[k] - 1.0) < 0.03, k > peak and abs(hb[k] - 1.0) < 0.03
        if early or late:
            uv[k] = 0.0  # a dip below half at 1 V on the way up and on the way down
    found = uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)
    assert found["release_v"] == pytest.approx(2.0, abs=1e-2)
    assert found["fall_v"] == pytest.approx(1.8, abs=1e-2)


def test_q_just_above_half_at_the_top_is_high():
    hb = triangle()
    peak = int(np.argmax(hb))
    for share, high in ((0.501, True), (0.499, False)):
        q = np.zeros(len(hb))
        q[peak] = share * hb[peak]
        assert uv_study.ramp_figures(ramp_rows(hb, released(hb), q), 3.0, 2.0)["q_high"] is high


def test_a_ramp_short_of_its_top_or_not_back_down_fails():
    hb = triangle()
    with pytest.raises(StudyError, match="not its top"):
        uv_study.ramp_figures(ramp_rows(hb - 0.0011 * (hb > 2.99), released(hb)), 3.0, 2.0)
    uv_study.ramp_figures(ramp_rows(hb - 0.0009 * (hb > 2.99), released(hb)), 3.0, 2.0)
    peak = int(np.argmax(hb))
    with pytest.raises(StudyError, match="back down"):
        uv_study.ramp_figures(ramp_rows(hb[:peak + 100], released(hb)[:peak + 100]), 3.0, 2.0)
    with pytest.raises(StudyError, match="never passes vboot"):
        uv_study.ramp_figures(ramp_rows(hb, released(hb)), 3.0, 3.5)


def test_an_up_ramp_without_a_sample_near_vboot_fails():
    hb = triangle(step=0.02)
    found = uv_study.ramp_figures(ramp_rows(hb, released(hb)), 3.0, 2.004)
    assert found["current_up_a"] == pytest.approx(2.0e-6)
    with pytest.raises(StudyError, match="no sample within"):
        uv_study.ramp_figures(ramp_rows(hb, released(hb)), 3.0, 2.01)


def test_a_value_that_is_not_a_number_fails():
    hb = triangle()
    uv = released(hb)
    uv[40] = math.nan
    with pytest.raises(StudyError, match="not a number"):
        uv_study.ramp_figures(ramp_rows(hb, uv), 3.0, 2.0)


def test_a_missing_or_garbled_ramp_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        uv_study.read_run(tmp_path, 3.0, 2.0)
    (tmp_path / "ramp.txt").write_text("0 0 0 0 0 0 0 0\n1 1 1 1 1 1 1 1\nsimulation aborted\n")
    with pytest.raises(SpiceError, match="not a row of numbers"):
        uv_study.read_run(tmp_path, 3.0, 2.0)
    (tmp_path / "ramp.txt").write_text("\n".join("0 1 0 1 0 1" for _ in range(5)) + "\n")
    with pytest.raises(SpiceError, match="columns"):
        uv_study.read_run(tmp_path, 3.0, 2.0)


# the study's choices

@pytest.mark.parametrize("rows", [[("a", 0.010), ("b", -0.020)], [("b", -0.020), ("a", 0.010)]])
def test_worst_takes_the_largest_magnitude_in_either_order(rows):
    assert uv_study.worst(rows, lambda row: row[1])[0] == "b"


@pytest.mark.parametrize("rows", [[("a", 0.41), ("b", 0.39)], [("b", 0.39), ("a", 0.41)]])
def test_least_takes_the_least_in_either_order(rows):
    assert uv_study.least(rows)[0] == "b"


def test_worst_and_least_of_nothing_fail():
    with pytest.raises(StudyError):
        uv_study.worst([], abs)
    with pytest.raises(StudyError):
        uv_study.least([])


@pytest.mark.parametrize("release, fall", [(0.004, 0.001), (0.001, -0.004)])
def test_rate_difference_takes_the_larger_of_release_and_fall(release, fall):
    simulated = {"release_v": 2.0, "fall_v": 1.8}
    slower = {"release_v": 2.0 + release, "fall_v": 1.8 + fall}
    assert uv_study.rate_difference(simulated, slower) == pytest.approx(0.004)


def judged(release=2.4, fall=2.2, working=1.6, predicted_shift=0.0, slower_shift=0.0, q_high=False):
    simulated = {"release_v": release, "fall_v": fall, "hysteresis_v": release - fall, "q_high": q_high,
                 "q_top_v": 5.9 if q_high else 0.0}
    slower = simulated | {"release_v": release + slower_shift}
    guess = {"release_v": release + predicted_shift, "fall_v": fall + predicted_shift,
             "hysteresis_v": release - fall, "working_v": working}
    return [("tt_27", 5.0, simulated, slower, guess)]


@pytest.mark.parametrize("case, found", [
    (dict(release=4.001), "above 4"), (dict(release=3.999), None),
    (dict(fall=1.599), "working voltage"), (dict(fall=1.601), None),
    (dict(predicted_shift=0.301), "predicted"), (dict(predicted_shift=-0.299), None),
    (dict(slower_shift=0.0051), "slower ramp"), (dict(slower_shift=-0.0049), None),
    (dict(q_high=True), "Q is high"),
    (dict(release=2.2, fall=2.21), "not above its fall"),
])
def test_findings_just_past_each_limit(case, found):
    args = {"release": 2.4, "fall": 2.2} | case
    if "release" in case and "fall" not in case:
        args["fall"] = min(2.2, args["release"] - 0.1)
    lines = uv_study.findings(judged(**args))
    if found is None:
        assert lines == []
    else:
        assert any(found in line for line in lines), lines


def test_the_study_runs_signoffs_nine_corners():
    chosen = predict_bench.signoff_points(LIDAR)
    assert [name for name, _, _ in chosen] == [*CORNERS, "ss_125_low_supply"]
    name, corner, supply = chosen[-1]
    assert (corner.name, supply) == ("ss_125", "low")
    assert uv_study.supply_vboot(LIDAR, supply) == LIDAR.vboot_low


def test_a_sizing_without_the_prediction_fails():
    corner = CORNERS["tt_27"]
    with pytest.raises(StudyError, match="no under-voltage prediction"):
        uv_study.predicted({"latch": {}}, corner, "nominal")
    figures = {"release_v": 2.4, "fall_v": 2.2, "hysteresis_v": 0.2, "working_v": 1.6, "current_a": 3e-6,
               "current_low_a": "3 uA"}
    assert uv_study.predicted({"uv_predicted": {"tt_27": figures}}, corner, "nominal")["current_a"] == 3e-6
    with pytest.raises(StudyError, match="current_a"):
        uv_study.predicted({"uv_predicted": {"tt_27": figures}}, corner, "low")


# ngspice

@pytest.fixture(scope="module")
def tt_27_facts(tmp_path_factory):
    return detector.measure(CORNERS["tt_27"], LIDAR, tmp_path_factory.mktemp("uv_facts"))


@pytest.fixture(scope="module")
def tt_27_simulated(tmp_path_factory):
    return uv_study.run_one(CORNERS["tt_27"], OUT.schematic("rs_latch"), CELL, LIDAR.vboot, uv_study.RATE,
                            tmp_path_factory.mktemp("uv_ramp"))


@pytest.mark.spice
def test_prediction_against_the_cell_at_tt_27(tt_27_facts, tt_27_simulated):
    figures = latch.detector_figures(tt_27_facts, LIDAR.vboot, LIDAR.vboot_low)
    for name in uv_study.FIGURES:
        assert figures[name] == pytest.approx(tt_27_simulated[name], abs=THRESHOLD_TOLERANCE_V), name
    assert figures["current_a"] == pytest.approx(tt_27_simulated["current_a"], rel=CURRENT_TOLERANCE)
    assert tt_27_simulated["q_high"] is False


@pytest.mark.spice
def test_committed_facts_are_those_of_the_deck_at_tt_27(tt_27_facts):
    seeded = committed("tt_27")
    assert set(seeded) == set(tt_27_facts)
    for name, value in tt_27_facts.items():
        rows = value if name in detector.TABLES else [value]
        seeded_rows = seeded[name] if name in detector.TABLES else [seeded[name]]
        assert len(seeded_rows) == len(rows), name
        for seen, measured in zip(seeded_rows, rows):
            assert seen == pytest.approx(measured, rel=1e-6, abs=0), name


@pytest.mark.spice
def test_release_above_fall_at_tt_27(tt_27_facts, tt_27_simulated):
    figures = latch.detector_figures(tt_27_facts, LIDAR.vboot, LIDAR.vboot_low)
    assert figures["release_v"] - figures["fall_v"] > 0.1
    assert tt_27_simulated["release_v"] - tt_27_simulated["fall_v"] > 0.1


@pytest.mark.spice
def test_both_devices_of_a_latch_gate_conduct_at_the_working_voltage(tmp_path, tt_27_facts):
    """An inverter of the latch's sizes on the working voltage: at its switching point each device sits near its
    threshold current (200 nA for the nfet, 800 nA for the pfet), so the largest through current lies between them.
    At half or twice the supply it would be orders of magnitude away."""
    supply = latch.working_voltage(tt_27_facts)
    sizes = LIDAR.receiver
    text = "\n".join([
        "* inverter of the latch's sizes on the predicted working voltage",
        *spice.model_lines(CORNERS["tt_27"]), f"Vtop top 0 {supply:.6g}", "Vin in 0 0", "Vm top t 0",
        netlist.mos("MN", netlist.NFET, "out", "in", "0", "0", sizes.latch_wn_um, 0.5),
        netlist.mos("MP", netlist.PFET, "out", "in", "t", "t", sizes.latch_wp_um, 0.5),
        ".control", f"dc Vin 0 {supply:.6g} 0.005", "meas dc peak max i(Vm)", ".endc", ".end", ""])
    peak = spice.measures(spice.run(text, tmp_path), ["peak"])["peak"]
    assert 100e-9 < peak < 1.6e-6


@pytest.mark.spice
def test_the_study_reads_a_stand_in_deck(tmp_path):
    spice.run((CASES / "stand_in.sp").read_text(), tmp_path)
    found = uv_study.read_run(tmp_path, 3.0, 2.0)
    assert found["release_v"] == pytest.approx(2.0 + 1 / 2000.5, abs=1e-5)
    assert found["fall_v"] == pytest.approx(1.8 - 0.9 / 1799.5, abs=1e-5)
    assert found["hysteresis_v"] == pytest.approx(found["release_v"] - found["fall_v"])
    assert found["q_high"] is False
    assert found["current_a"] == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.spice
def test_a_stand_in_deck_that_writes_no_ramp_or_does_not_run_fails(tmp_path):
    text = (CASES / "stand_in.sp").read_text()
    spice.run(text.replace("wrdata ramp.txt", "print"), tmp_path / "silent")
    with pytest.raises(SpiceError, match="wrote no"):
        uv_study.read_run(tmp_path / "silent", 3.0, 2.0)
    with pytest.raises(SpiceError):
        spice.run(text.replace("tran 1n 6u 0 10n", "tran 1n"), tmp_path / "broken")
