"""Tests of predriver.predictions: the error of a prediction, the worst row, and the rows of predictions.csv."""

import math

import pytest

from predriver import config, paths, predictions

CORNER = config.load(paths.config_file("lidar_pulse")).corners[0]  # tt_27
PREDICTED = {"tt_27": {"delay_on": 1.0e-9, "delay_off": 1.2e-9, "rise": 2.0e-9, "fall": 2.4e-9}}
SIMULATED = {"delay_on_ns": 1.25, "delay_off_ns": 1.0, "rise_ns": 2.0, "fall_ns": 3.0}


# error_pct

@pytest.mark.parametrize("predicted, simulated, error", [
    (13.0, 10.0, 30.0),  # predicted above
    (7.0, 10.0, 30.0),  # predicted below: the same size of error
    (2.6, 2.0, 30.0), (1.0, 2.0, 50.0), (4.0, 2.0, 100.0),  # a factor of 2 either way
    (10.0, 10.0, 0.0),
])
def test_error_pct_both_orders(predicted, simulated, error):
    assert predictions.error_pct(predicted, simulated) == pytest.approx(error)


def test_error_pct_is_relative_to_the_simulated_figure():
    assert predictions.error_pct(2.0, 1.0) != predictions.error_pct(1.0, 2.0)  # 100 % and 50 %


@pytest.mark.parametrize("simulated", [0.0, -1.0, math.nan, None])
def test_error_pct_of_an_unusable_simulated_figure_fails(simulated):
    with pytest.raises((ValueError, TypeError)):
        predictions.error_pct(1.0, simulated)


# worst

def row(figure, predicted, simulated):
    return {"figure": figure, "schematic_error_pct": predictions.error_pct(predicted, simulated), "extracted_error_pct": ""}


@pytest.mark.parametrize("over, under, picked", [
    ((11.0, 10.0), (7.5, 10.0), "under"),  # 10 % above, 25 % below: the one below is worse
    ((12.5, 10.0), (9.0, 10.0), "over"),  # 25 % above, 10 % below
])
def test_worst_picks_the_largest_error_in_both_orders(over, under, picked):
    rows = [row("over", *over), row("under", *under)]
    assert predictions.worst(rows, "schematic_error_pct")["figure"] == picked
    assert predictions.worst(rows[::-1], "schematic_error_pct")["figure"] == picked


def test_worst_skips_empty_cells_and_gives_none_when_all_are_empty():
    rows = [row("a", 11.0, 10.0), row("b", 13.0, 10.0)]
    rows[1]["extracted_error_pct"] = 5.0
    assert predictions.worst(rows, "extracted_error_pct")["figure"] == "b"
    assert predictions.worst([row("a", 11.0, 10.0)], "extracted_error_pct") is None
    assert predictions.worst([], "schematic_error_pct") is None


def test_worst_of_a_missing_column_fails():
    with pytest.raises(KeyError):
        predictions.worst([row("a", 11.0, 10.0)], "layout_error_pct")


def test_worst_of_a_garbled_cell_fails():
    rows = [row("a", 11.0, 10.0), row("b", 13.0, 10.0)]
    rows[0]["schematic_error_pct"] = "12.x"
    with pytest.raises((TypeError, ValueError)):
        predictions.worst(rows, "schematic_error_pct")


def test_worst_of_a_none_cell_fails():
    with pytest.raises((TypeError, ValueError)):
        predictions.worst([{"figure": "a", "schematic_error_pct": None}], "schematic_error_pct")


# rows

def test_rows_by_hand():
    # 1.0 against 1.25 ns, 1.2 against 1.0, 2.0 against 2.0, 2.4 against 3.0; extracted 1.0 against 1.5 ns
    extracted = [(CORNER, 0.0, SIMULATED | {"delay_on_ns": 1.5})]
    table = predictions.rows(PREDICTED, [(CORNER, 0.0, SIMULATED)], extracted)
    by_figure = {one["figure"]: one for one in table}
    assert [one["figure"] for one in table] == ["delay_on", "delay_off", "rise", "fall"]
    assert by_figure["delay_on"]["predicted_ns"] == pytest.approx(1.0)
    assert [by_figure[f]["schematic_error_pct"] for f in ("delay_on", "delay_off", "rise", "fall")] == \
        pytest.approx([20.0, 20.0, 0.0, 20.0])
    assert by_figure["delay_on"]["extracted_error_pct"] == pytest.approx(33.333, rel=1e-4)
    assert all(one["corner"] == "tt_27" and one["hs_v"] == 0.0 for one in table)


def test_rows_without_extracted_leave_its_columns_empty():
    table = predictions.rows(PREDICTED, [(CORNER, 5.0, SIMULATED)], [])
    assert all(one["extracted_ns"] == "" and one["extracted_error_pct"] == "" for one in table)
    assert predictions.worst(table, "extracted_error_pct") is None


@pytest.mark.parametrize("values, error", [
    ({k: v for k, v in SIMULATED.items() if k != "fall_ns"}, KeyError),  # a figure missing from the run
    (SIMULATED | {"rise_ns": math.nan}, ValueError),
    (SIMULATED | {"rise_ns": 0.0}, ValueError),
    (SIMULATED | {"rise_ns": "2.0ns"}, TypeError),
])
def test_rows_with_a_garbled_simulated_row_fail(values, error):
    with pytest.raises(error):
        predictions.rows(PREDICTED, [(CORNER, 0.0, values)], [])


def test_rows_without_a_prediction_for_the_corner_fail():
    with pytest.raises(KeyError):
        predictions.rows({"ss_125": PREDICTED["tt_27"]}, [(CORNER, 0.0, SIMULATED)], [])


def test_write_csv_round_numbers(tmp_path):
    path = tmp_path / "predictions.csv"
    predictions.write_csv(path, predictions.rows(PREDICTED, [(CORNER, 0.0, SIMULATED)], []))
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(predictions.COLUMNS)
    assert lines[1] == "tt_27,0,delay_on,1,1.25,20,,"


# high side

RECEIVER = {"t_ls_hs0": 0.5e-9, "t_ls_hs5": 0.1e-9, "t_f": 2.0e-9, "t_latch": 0.5e-9}
BUFFER = {"delay_on": 1.5e-9, "delay_off": 2.0e-9, "rise": 2.2e-9, "fall": 2.4e-9}
PULSE = {"front_on": 0.3e-9, "front_off": 0.5e-9, "tp": 7.0e-9, "t_min": 11.0e-9}
TABLE = {"receiver_predicted": {"tt_27": RECEIVER}, "predicted_s": {"tt_27": BUFFER}, "pulse_predicted": {"tt_27": PULSE}}
STAGED = {"delay_on_ns": 6.0, "delay_off_ns": 5.0, "rise_ns": 2.2, "fall_ns": 2.0, "pulse_error_ns": 0.7,
          "after_short_v": 0.0, "tp_ns": 7.0, "t_min_ns": 10.0}


@pytest.mark.parametrize("hs, on, off", [(0.0, 4.8, 5.5), (5.0, 4.4, 5.1)])
def test_high_side_predicted_by_hand(hs, on, off):
    # on: 0.3 + t_LS + 2.0 + 0.5 + 1.5 ns with t_LS 0.5 ns at HS = 0 and 0.1 ns at HS = 5 V
    # off: 0.5 + t_LS + 2.0 + 0.5 + 2.0 ns
    found = predictions.high_side_predicted(RECEIVER, BUFFER, PULSE, hs)
    assert found["delay_on"] == pytest.approx(on * 1e-9)
    assert found["delay_off"] == pytest.approx(off * 1e-9)
    assert (found["rise"], found["fall"], found["tp"], found["t_min"]) == (2.2e-9, 2.4e-9, 7.0e-9, 11.0e-9)


def test_high_side_rows_by_hand():
    # 4.8 against 6.0 ns is 20 %, 5.5 against 5.0 is 10 %, 2.4 against 2.0 is 20 %, 11 against 10 is 10 %
    table = predictions.high_side_rows(TABLE, [(CORNER, 0.0, STAGED)])
    by_figure = {one["figure"]: one for one in table}
    assert list(by_figure) == ["high_side_delay_on", "high_side_delay_off", "high_side_rise", "high_side_fall",
                               "high_side_tp", "high_side_t_min"]
    errors = [by_figure[f"high_side_{name}"]["schematic_error_pct"] for name in ("delay_on", "delay_off", "rise",
                                                                                  "fall", "tp", "t_min")]
    assert errors == pytest.approx([20.0, 10.0, 0.0, 20.0, 0.0, 10.0])


def test_high_side_rows_of_a_run_without_the_stage_figures_fail():
    with pytest.raises(KeyError):
        predictions.high_side_rows(TABLE, [(CORNER, 0.0, {k: v for k, v in STAGED.items() if k != "t_min_ns"})])


def test_high_side_rows_without_pulse_predictions_for_the_corner_fail():
    with pytest.raises(KeyError):
        predictions.high_side_rows(TABLE | {"pulse_predicted": {"ss_125": PULSE}}, [(CORNER, 0.0, STAGED)])
