"""Tests of predriver.predict_bench short of its ngspice runs."""

import copy
import math

import pytest

from predriver import config, paths, predict_bench
from predriver.predict_bench import BenchError

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
VARIABLES = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VBOOT", "PROCESS", "TEMP")

# made-up predictions in s at one point, each its own value
HIGH = {"front_on": 0.3e-9, "front_off": 0.4e-9, "receiver_delay_on_hs0": 4.0e-9, "receiver_delay_off_hs0": 4.5e-9,
        "receiver_delay_on_hs4.5": 3.8e-9, "receiver_delay_off_hs4.5": 4.3e-9, "receiver_rise": 2.1e-9,
        "receiver_fall": 2.2e-9}
LOW = {"delay_on": 4.6e-9, "delay_off": 4.9e-9, "rise": 2.15e-9, "fall": 2.05e-9}
POINT = "ss_125, low supply"
TABLE = {"pulse_predicted": {POINT: HIGH}, "low_predicted": {POINT: LOW}}
FIGURES = predict_bench.DELAYS + predict_bench.EDGES


def with_value(key, name, value):
    table = copy.deepcopy(TABLE)
    table[key][POINT][name] = value
    return table


def figures(value):
    return {name: value for name in FIGURES}


# signoff's corners

@pytest.mark.parametrize("name, vdd, vboot, corner, supply", [
    ("tt_27", 1.8, 5.0, "tt_27", "nominal"), ("ss_125_low_supply", 1.62, 4.5, "ss_125", "low"),
    ("tt_m40_low_supply", 1.62, 4.5, "tt_m40", "low"), ("ss_125_low", 1.8, 5.0, "ss_125_low", "nominal")])
def test_supply_of_maps_signoffs_corner_names(name, vdd, vboot, corner, supply):
    found, found_supply = predict_bench.supply_of(LIDAR, name, vdd, vboot)
    assert (found, found_supply) == (CORNERS[corner], supply)


@pytest.mark.parametrize("name", ["tt_28", "tt_27_low", "_low_supply", "tt_27_low_supply_low_supply", "TT_27", ""])
def test_supply_of_refuses_an_unknown_corner(name):
    with pytest.raises(BenchError, match="no corner"):
        predict_bench.supply_of(LIDAR, name, 1.8, 5.0)


@pytest.mark.parametrize("name, vdd, vboot", [("tt_27", 1.8, 5.0), ("ss_125_low_supply", 1.62, 4.5)])
@pytest.mark.parametrize("offset", [0.9e-6, -0.9e-6], ids=["above", "below"])
def test_supply_of_accepts_values_just_inside_the_tolerance(name, vdd, vboot, offset):
    predict_bench.supply_of(LIDAR, name, vdd + offset, vboot)
    predict_bench.supply_of(LIDAR, name, vdd, vboot + offset)


@pytest.mark.parametrize("name, vdd, vboot", [
    ("tt_27", 1.8 + 1.1e-6, 5.0), ("tt_27", 1.8, 5.0 - 1.1e-6), ("ss_125_low_supply", 1.62 - 1.1e-6, 4.5),
    ("ss_125_low_supply", 1.62, 4.5 + 1.1e-6), ("tt_27", 1.62, 4.5), ("tt_27_low_supply", 1.8, 5.0),
    ("tt_27", 1.8, 4.5), ("tt_27_low_supply", 1.62, 5.0)])
def test_supply_of_refuses_values_other_than_the_supplys(name, vdd, vboot):
    with pytest.raises(BenchError, match="where the sizing's"):
        predict_bench.supply_of(LIDAR, name, vdd, vboot)


# the sizing's predictions

def test_predicted_at_each_hs_in_ns():
    # HO's delay is the front end and the receiver at that HS
    assert predict_bench.predicted(TABLE, POINT, 0.0) == pytest.approx(
        {"ho_delay_on": 4.3, "ho_delay_off": 4.9, "ho_rise": 2.1, "ho_fall": 2.2,
         "lo_delay_on": 4.6, "lo_delay_off": 4.9, "lo_rise": 2.15, "lo_fall": 2.05}, rel=1e-12)
    found = predict_bench.predicted(TABLE, POINT, 4.5)
    assert (found["ho_delay_on"], found["ho_delay_off"]) == (pytest.approx(4.1), pytest.approx(4.7))
    assert found["lo_delay_on"] == pytest.approx(4.6)


@pytest.mark.parametrize("key, name", [*[("pulse_predicted", name) for name in HIGH],
                                       *[("low_predicted", name) for name in LOW]])
def test_predicted_refuses_a_missing_figure(key, name):
    table = copy.deepcopy(TABLE)
    del table[key][POINT][name]
    with pytest.raises(BenchError, match=f"no prediction '{name}'"):
        predict_bench.predicted(table, POINT, 4.5 if name.endswith("hs4.5") else 0.0)


@pytest.mark.parametrize("table", [{"low_predicted": TABLE["low_predicted"]},
                                   {"pulse_predicted": TABLE["pulse_predicted"]},
                                   {"pulse_predicted": {}, "low_predicted": TABLE["low_predicted"]}],
                         ids=["no-high", "no-low", "no-point"])
def test_predicted_refuses_a_missing_table_or_point(table):
    with pytest.raises(BenchError, match="no prediction"):
        predict_bench.predicted(table, POINT, 0.0)


def test_predicted_refuses_an_hs_it_holds_no_delay_at():
    with pytest.raises(BenchError, match="receiver_delay_on_hs5"):
        predict_bench.predicted(TABLE, POINT, 5.0)


@pytest.mark.parametrize("value", [0.0, -2e-9, "2e-9", True, None, math.nan, math.inf],
                         ids=["zero", "negative", "text", "true", "none", "nan", "inf"])
@pytest.mark.parametrize("key, name", [("pulse_predicted", "receiver_rise"), ("low_predicted", "delay_on"),
                                       ("low_predicted", "fall")])
def test_predicted_refuses_a_figure_that_is_not_a_positive_number(key, name, value):
    with pytest.raises(BenchError, match="is "):
        predict_bench.predicted(with_value(key, name, value), POINT, 0.0)


@pytest.mark.parametrize("value", [True, -0.1e-9, "0.3e-9", None], ids=["true", "negative", "text", "none"])
def test_predicted_refuses_a_bad_front_end(value):
    with pytest.raises(BenchError):
        predict_bench.predicted(with_value("pulse_predicted", "front_on", value), POINT, 0.0)


# the deck

def test_deck_sets_hs_in_the_committed_bench():
    text = predict_bench.BENCH.read_text()
    assert text.count(predict_bench.HS_LINE) == 1
    lines = predict_bench.deck("/h/header.spice", "/n/block.spice", "predriver_lidar_pulse", text, 4.5).splitlines()
    assert lines[:4] == ["* predict bench, switching at HS 4.5 V", ".include /h/header.spice",
                         ".include /n/block.spice", "XDUT HI LI HO LO VDD VCC HB HS 0 predriver_lidar_pulse"]
    assert ".param hs = 4.5" in lines and predict_bench.HS_LINE not in lines
    assert lines[-1] == ".end" and sum(line.strip().lower() == ".end" for line in lines) == 1


@pytest.mark.parametrize("hs, line", [(0.0, ".param hs = 0"), (5.0, ".param hs = 5")])
def test_deck_at_either_hs(hs, line):
    bench = "* bench\n.param hs = 0\nVHS HS 0 {hs}\n"
    assert line in predict_bench.deck("h", "n", "top", bench, hs).splitlines()


@pytest.mark.parametrize("bench", ["* bench\nVHS HS 0 0\n", "* bench\n.param hs = 0\n.param hs = 0\n",
                                   "* bench\n.param hs=0\n"], ids=["none", "twice", "unspaced"])
def test_deck_refuses_a_bench_that_does_not_set_hs_once(bench):
    with pytest.raises(BenchError, match="set HS once"):
        predict_bench.deck("h", "n", "top", bench, 5.0)


def test_deck_refuses_a_bench_that_sets_another_hs():
    with pytest.raises(BenchError):
        predict_bench.deck("h", "n", "top", "* bench\n.param hs = 0.5\n", 5.0)


# the worst errors

def test_error_by_hand_in_both_senses():
    # 6 ns against 5 ns simulated is 20 % off, 5 ns against 6 ns is 16.67 %
    late = {"ho_delay_on": 6.0}
    early = {"ho_delay_on": 5.0}
    guess, seen = figures(1.0) | late, figures(1.0) | early
    delay, edge, _ = predict_bench.worst_errors([(0.0, guess, seen)])
    assert delay[:2] == (pytest.approx(20.0, rel=1e-12), "ho_delay_on") and edge[0] == 0.0
    delay, _, _ = predict_bench.worst_errors([(0.0, seen, guess)])
    assert delay[0] == pytest.approx(100 / 6, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1], ids=["worst-first", "worst-last"])
def test_worst_delay_and_edge_in_either_order(order):
    # HS 0: lo_delay_off 10 % and ho_fall 30 % off; HS 5: ho_delay_on 25 % and lo_rise 5 % off
    at_zero = (0.0, figures(1.0) | {"lo_delay_off": 1.1, "ho_fall": 1.3}, figures(1.0))
    at_five = (5.0, figures(1.0) | {"ho_delay_on": 0.75, "lo_rise": 1.05}, figures(1.0))
    delay, edge, rows = predict_bench.worst_errors([at_zero, at_five][::order])
    assert delay == (pytest.approx(25.0), "ho_delay_on", 5.0, 0.75, 1.0)
    assert edge == (pytest.approx(30.0), "ho_fall", 0.0, 1.3, 1.0)
    assert len(rows) == 2 * len(FIGURES)


@pytest.mark.parametrize("order", [1, -1], ids=["delays-first", "edges-first"])
def test_worst_edge_is_never_a_delay(order):
    # a 50 % delay error stays out of the edges' worst, and a 40 % edge error out of the delays'
    guess = figures(1.0) | {"lo_delay_on": 1.5, "lo_fall": 1.4}
    names = list(FIGURES)[::order]
    delay, edge, _ = predict_bench.worst_errors([(0.0, {name: guess[name] for name in names}, figures(1.0))])
    assert (delay[1], edge[1]) == ("lo_delay_on", "lo_fall")
    assert (delay[0], edge[0]) == (pytest.approx(50.0), pytest.approx(40.0))


@pytest.mark.parametrize("name", FIGURES)
def test_worst_errors_refuse_a_run_missing_a_figure(name):
    seen = figures(1.0)
    del seen[name]
    with pytest.raises(BenchError, match=f"printed no {name}_ns"):
        predict_bench.worst_errors([(0.0, figures(1.0), figures(1.0)), (5.0, figures(1.0), seen)])


def test_worst_errors_refuse_no_run():
    with pytest.raises(BenchError, match="no switching run"):
        predict_bench.worst_errors([])


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan], ids=["zero", "negative", "nan"])
def test_worst_errors_refuse_a_simulated_figure_that_is_not_positive(value):
    with pytest.raises(ValueError, match="can't be compared"):
        predict_bench.worst_errors([(0.0, figures(1.0), figures(1.0) | {"lo_rise": value})])


# the command

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    """Every SIGNOFF_* variable set as signoff sets it at ss_125_low_supply; a test then unsets or spoils one."""
    values = {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(tmp_path / "block.spice"),
              "DIR": str(tmp_path / "runs"), "CORNER": "ss_125_low_supply", "VDD": "1.62", "VBOOT": "4.5",
              "PROCESS": "ss", "TEMP": "125", "RES": "high", "CAP": "high"}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    return monkeypatch


def test_main_without_signoffs_variables_fails(signoff_env, capsys):
    for key in VARIABLES:
        signoff_env.delenv(f"SIGNOFF_{key}")
    assert predict_bench.main(["lidar_pulse"]) != 0
    error = capsys.readouterr().err
    assert "FAILED" in error and all(f"SIGNOFF_{key}" in error for key in VARIABLES)


@pytest.mark.parametrize("key", VARIABLES)
@pytest.mark.parametrize("unset", [True, False], ids=["unset", "empty"])
def test_main_with_one_variable_unset_fails(signoff_env, capsys, key, unset):
    if unset:
        signoff_env.delenv(f"SIGNOFF_{key}")
    else:
        signoff_env.setenv(f"SIGNOFF_{key}", "")
    assert predict_bench.main(["lidar_pulse"]) != 0
    assert f"SIGNOFF_{key} not set" in capsys.readouterr().err


@pytest.mark.parametrize("key, value, complaint", [("CORNER", "tt_28", "no corner"), ("VDD", "1.8", "where the sizing"),
                                                   ("VBOOT", "4.5 V", "could not convert")])
def test_main_with_a_corner_it_cant_serve_fails_before_any_run(signoff_env, capsys, tmp_path, key, value, complaint):
    signoff_env.setenv(f"SIGNOFF_{key}", value)
    assert predict_bench.main(["lidar_pulse"]) != 0
    assert complaint in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("argv", [[], ["lidar_pulse", "extra"]], ids=["none", "two"])
def test_main_without_exactly_one_config_fails(signoff_env, capsys, argv):
    assert predict_bench.main(argv) != 0
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("given, word", [({"process": "ff"}, "process ff"), ({"temp": -40.0}, "temperature -40"),
                                         ({"res": "low"}, "res low"), ({"cap": "low"}, "cap low")])
def test_supply_of_refuses_another_process_temperature_or_passive(given, word):
    values = {"process": "ss", "temp": 125.0, "res": "high", "cap": "high"} | given
    with pytest.raises(BenchError, match=word):
        predict_bench.supply_of(LIDAR, "ss_125_low_supply", 1.62, 4.5, **values)
    # ss_125_low differs from ss_125 in its passives alone
    assert predict_bench.supply_of(LIDAR, "ss_125_low", 1.8, 5.0, "ss", 125.0, "low", "low")[0].name == "ss_125_low"
