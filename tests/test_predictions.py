"""Tests of predriver.predictions: the error of a prediction, the worst row, and the rows of predictions.csv."""

import math

import pytest

from predriver import config, paths, predictions
from predriver.sizing.buffer import SizingError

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
    assert by_figure["delay_on"]["extracted_error_pct"] == pytest.approx(33.333, rel=1e-4, abs=0)
    assert all(one["corner"] == "tt_27" and one["supply"] == "nominal" and one["hs_v"] == 0.0 for one in table)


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
    assert lines[0] == "corner,supply,hs_v,figure,predicted_ns,schematic_ns,schematic_error_pct,extracted_ns,extracted_error_pct"
    assert lines[1] == "tt_27,nominal,0,delay_on,1,1.25,20,,"


# receiver, by supply and HS

NS = 1e-9
# every figure its own value, so a swapped edge, side, supply or HS shows, and each nowhere near twice another's
RECEIVER = {
    "t_ls_hs0": 0.50 * NS, "t_ls_hs5": 0.30 * NS, "t_f": 2.00 * NS, "t_latch": 0.70 * NS, "t_f_reset": 2.20 * NS,
    "t_latch_reset": 0.90 * NS, "delay_on_hs0": 5.00 * NS, "delay_on_hs5": 4.80 * NS, "delay_off_hs0": 5.60 * NS,
    "delay_off_hs5": 5.40 * NS, "rise": 2.10 * NS, "fall": 2.40 * NS, "q_rise": 0.33 * NS, "buffer_on": 1.1 * NS,
    "low_t_ls_hs0": 0.80 * NS, "low_t_ls_hs4.5": 0.60 * NS, "low_t_f": 2.60 * NS, "low_t_latch": 1.10 * NS,
    "low_t_f_reset": 2.90 * NS, "low_t_latch_reset": 1.30 * NS, "low_delay_on_hs0": 6.50 * NS,
    "low_delay_on_hs4.5": 6.20 * NS, "low_delay_off_hs0": 7.30 * NS, "low_delay_off_hs4.5": 7.00 * NS,
    "low_rise": 2.70 * NS, "low_fall": 3.10 * NS, "low_q_rise": 0.44 * NS,
}
FIGURE_NAMES = ("t_ls", "t_f", "t_latch", "t_ls_reset", "t_f_reset", "t_latch_reset", "delay_on", "delay_off", "rise",
                "fall")


@pytest.mark.parametrize("supply, hs, expected", [
    ("nominal", 0.0, (0.50, 2.00, 0.70, 0.50, 2.20, 0.90, 5.00, 5.60, 2.10, 2.40)),
    ("nominal", 5.0, (0.30, 2.00, 0.70, 0.30, 2.20, 0.90, 4.80, 5.40, 2.10, 2.40)),
    ("low", 0.0, (0.80, 2.60, 1.10, 0.80, 2.90, 1.30, 6.50, 7.30, 2.70, 3.10)),
    ("low", 4.5, (0.60, 2.60, 1.10, 0.60, 2.90, 1.30, 6.20, 7.00, 2.70, 3.10)),
])
def test_receiver_predicted_by_hand(supply, hs, expected):
    # a reset shares the set's t_LS, because both sides' level shifters are alike
    found = predictions.receiver_predicted(RECEIVER, supply, hs)
    assert list(found) == list(FIGURE_NAMES)
    assert [found[name] / NS for name in FIGURE_NAMES] == pytest.approx(list(expected), rel=1e-12, abs=0)


@pytest.mark.parametrize("supply, hs", [("nominal", 4.5), ("low", 5.0), ("low", 2.0)])
def test_receiver_predicted_at_an_hs_the_supply_was_not_sized_at_fails(supply, hs):
    with pytest.raises(KeyError):
        predictions.receiver_predicted(RECEIVER, supply, hs)


@pytest.mark.parametrize("supply", ["high", "Low", ""])
def test_receiver_predicted_at_an_unknown_supply_fails(supply):
    with pytest.raises(SizingError, match=f"no supply {supply!r}"):
        predictions.receiver_predicted(RECEIVER, supply, 0.0)


def test_receiver_predicted_at_the_low_supply_without_its_figures_fails():
    nominal_only = {key: value for key, value in RECEIVER.items() if not key.startswith("low_")}
    with pytest.raises(KeyError):
        predictions.receiver_predicted(nominal_only, "low", 0.0)


# schematic figures of the stage bench, ns: each prediction is 10 % under its own or 25 % over it
RECEIVED_LOW = {"t_accept_ns": 0.60 / 1.25, "t_filter_ns": 2.60 / 0.9, "t_latch_ns": 1.10 / 0.9,
                "t_accept_reset_ns": 0.60 / 0.9, "t_filter_reset_ns": 2.90 / 1.25, "t_latch_reset_ns": 1.30 / 0.9,
                "delay_on_ns": 6.20 / 0.9, "delay_off_ns": 7.00 / 1.25, "rise_ns": 2.70 / 0.9, "fall_ns": 3.10 / 1.25,
                "swing_v": 4.1}


def test_receiver_rows_by_hand():
    table = predictions.receiver_rows({"receiver_predicted": {"tt_27": RECEIVER}},
                                      [(CORNER, "low", 4.5, RECEIVED_LOW)])
    assert [one["figure"] for one in table] == [f"receiver_{name}" for name in FIGURE_NAMES]
    assert all((one["corner"], one["supply"], one["hs_v"]) == ("tt_27", "low", 4.5) for one in table)
    by_figure = {one["figure"]: one for one in table}
    assert by_figure["receiver_t_ls"]["predicted_ns"] == pytest.approx(0.60)
    assert by_figure["receiver_t_latch_reset"]["predicted_ns"] == pytest.approx(1.30)
    over = ("t_ls", "t_f_reset", "delay_off", "fall")
    for name in FIGURE_NAMES:
        expected = 25.0 if name in over else 10.0
        assert by_figure[f"receiver_{name}"]["schematic_error_pct"] == pytest.approx(expected, rel=1e-9, abs=0), name
    assert predictions.worst(table, "schematic_error_pct")["figure"] in {f"receiver_{name}" for name in over}


def test_receiver_rows_of_a_run_without_the_reset_figures_fail():
    values = {key: value for key, value in RECEIVED_LOW.items() if key != "t_latch_reset_ns"}
    with pytest.raises(KeyError):
        predictions.receiver_rows({"receiver_predicted": {"tt_27": RECEIVER}}, [(CORNER, "low", 4.5, values)])


def test_schematic_table_names_the_supply_of_each_row_and_of_the_largest_error():
    table = predictions.receiver_rows({"receiver_predicted": {"tt_27": RECEIVER}},
                                      [(CORNER, "low", 4.5, RECEIVED_LOW)])
    lines = predictions.schematic_table(table, ["receiver_t_f_reset"])
    assert lines[0] == "| corner | supply | HS (V) | figure | predicted (ns) | schematic (ns) | error (%) |"
    assert "| tt_27 | low | 4.5 | receiver_t_f_reset | 2.900 | 2.320 | 25.0 |" in lines
    assert "- receiver_t_f_reset: largest error 25.0 % at tt_27, low supply, HS = 4.5 V." in lines


# high side

# the pulse generator's figures of one corner at each supply, with the receiver behind the edge gates
PULSE = {"front_on": 0.30 * NS, "front_off": 0.50 * NS, "tp": 9.0 * NS, "t_min": 11.7 * NS,
         "receiver_delay_on_hs0": 5.00 * NS, "receiver_delay_on_hs5": 4.80 * NS, "receiver_delay_off_hs0": 5.60 * NS,
         "receiver_delay_off_hs5": 5.40 * NS, "receiver_rise": 2.10 * NS, "receiver_fall": 2.40 * NS}
PULSE_LOW = {"front_on": 0.40 * NS, "front_off": 0.65 * NS, "tp": 10.8 * NS, "t_min": 14.1 * NS,
             "receiver_delay_on_hs0": 6.50 * NS, "receiver_delay_on_hs4.5": 6.20 * NS,
             "receiver_delay_off_hs0": 7.30 * NS, "receiver_delay_off_hs4.5": 7.00 * NS, "receiver_rise": 2.70 * NS,
             "receiver_fall": 3.10 * NS}
TABLE = {"pulse_predicted": {"tt_27": PULSE, "tt_27, low supply": PULSE_LOW}}
STAGED = {"delay_on_ns": 6.0, "delay_off_ns": 5.0, "rise_ns": 2.1, "fall_ns": 2.0, "pulse_error_ns": 0.7,
          "after_short_v": 0.0, "tp_ns": 9.0, "t_min_ns": 13.0}


@pytest.mark.parametrize("pulse, hs, on, off, rise, fall, tp, t_min", [
    (PULSE, 0.0, 5.30, 6.10, 2.10, 2.40, 9.0, 11.7),  # on: 0.3 + 5.0 ns, off: 0.5 + 5.6 ns
    (PULSE, 5.0, 5.10, 5.90, 2.10, 2.40, 9.0, 11.7),  # on: 0.3 + 4.8 ns, off: 0.5 + 5.4 ns
    (PULSE_LOW, 0.0, 6.90, 7.95, 2.70, 3.10, 10.8, 14.1),  # on: 0.4 + 6.5 ns, off: 0.65 + 7.3 ns
    (PULSE_LOW, 4.5, 6.60, 7.65, 2.70, 3.10, 10.8, 14.1),  # on: 0.4 + 6.2 ns, off: 0.65 + 7.0 ns
])
def test_high_side_predicted_by_hand(pulse, hs, on, off, rise, fall, tp, t_min):
    found = predictions.high_side_predicted(pulse, hs)
    assert list(found) == ["delay_on", "delay_off", "rise", "fall", "tp", "t_min"]
    assert [found[name] / NS for name in found] == pytest.approx([on, off, rise, fall, tp, t_min], rel=1e-12, abs=0)


def test_high_side_predicted_at_an_hs_the_point_was_not_sized_at_fails():
    with pytest.raises(KeyError):
        predictions.high_side_predicted(PULSE_LOW, 5.0)


def test_high_side_rows_by_hand():
    # nominal, HS = 0: 5.3 against 6.0 ns, 6.1 against 5.0, 2.1 against 2.1, 2.4 against 2.0, 9.0 against 9.0 and
    # 11.7 against 13.0; low, HS = 4.5 V: 6.6 against 6.0, 7.65 against 5.0, 2.7 against 2.1, 3.1 against 2.0,
    # 10.8 against 9.0 and 14.1 against 13.0
    table = predictions.high_side_rows(TABLE, [(CORNER, "nominal", 0.0, STAGED), (CORNER, "low", 4.5, STAGED)])
    names = [f"high_side_{name}" for name in ("delay_on", "delay_off", "rise", "fall", "tp", "t_min")]
    assert [one["figure"] for one in table] == names * 2
    assert [one["supply"] for one in table] == ["nominal"] * 6 + ["low"] * 6
    assert [one["hs_v"] for one in table] == [0.0] * 6 + [4.5] * 6
    errors = [one["schematic_error_pct"] for one in table]
    assert errors == pytest.approx([100 * 0.7 / 6.0, 100 * 1.1 / 5.0, 0.0, 20.0, 0.0, 10.0,
                                    10.0, 53.0, 100 * 0.6 / 2.1, 55.0, 20.0, 100 * 1.1 / 13.0])


def test_high_side_rows_of_a_run_without_the_stage_figures_fail():
    with pytest.raises(KeyError):
        predictions.high_side_rows(TABLE, [(CORNER, "nominal", 0.0,
                                            {k: v for k, v in STAGED.items() if k != "t_min_ns"})])


@pytest.mark.parametrize("supply", ["nominal", "low"])
def test_high_side_rows_without_pulse_predictions_for_the_point_fail(supply):
    # only the other supply's point is sized
    other = "tt_27, low supply" if supply == "nominal" else "tt_27"
    with pytest.raises(KeyError):
        predictions.high_side_rows({"pulse_predicted": {other: TABLE["pulse_predicted"][other]}},
                                   [(CORNER, supply, 0.0, STAGED)])


# Tp over the simulated stage times

SS = config.load(paths.config_file("lidar_pulse")).corners[4]  # ss_125


def stages(accept, filter_, latch, accept_reset, filter_reset, latch_reset):
    return {"t_accept_ns": accept, "t_filter_ns": filter_, "t_latch_ns": latch, "t_accept_reset_ns": accept_reset,
            "t_filter_reset_ns": filter_reset, "t_latch_reset_ns": latch_reset}


# tt_27 nominal: a set of 3.0 and a reset of 3.5 ns at HS = 0, a set of 3.2 and a reset of 2.9 ns at HS = 5 V,
# so 3.5 ns; SET 9.0 ns wide at HS = 0 and 8.4 ns at 5 V, so 8.4 ns and a ratio of 2.4
# tt_27 low: 4.0 against 4.4 ns at HS = 0, 5.0 against 4.2 ns at 4.5 V, so 5.0 ns; SET 10.0 and 11.0 ns, so 2.0
# ss_125 nominal: 6.0 ns and SET 12.0 ns, 2.0 at both HS; ss_125 low: 7.0 ns and SET 12.6 ns, 1.8
RECEIVED = [(CORNER, "nominal", 0.0, stages(0.5, 2.0, 0.5, 0.6, 2.2, 0.7)),
            (CORNER, "nominal", 5.0, stages(0.7, 2.0, 0.5, 0.2, 2.0, 0.7)),
            (CORNER, "low", 0.0, stages(0.8, 2.4, 0.8, 0.9, 2.6, 0.9)),
            (CORNER, "low", 4.5, stages(1.0, 3.0, 1.0, 0.6, 2.8, 0.8)),
            (SS, "nominal", 0.0, stages(1.0, 4.0, 1.0, 1.0, 4.0, 1.0)),
            (SS, "nominal", 5.0, stages(1.0, 4.0, 1.0, 1.0, 4.0, 1.0)),
            (SS, "low", 0.0, stages(1.0, 5.0, 1.0, 1.0, 5.0, 1.0)),
            (SS, "low", 4.5, stages(1.0, 5.0, 1.0, 1.0, 5.0, 1.0))]
STAGE_RUNS = [(CORNER, "nominal", 0.0, {"tp_ns": 9.0}), (CORNER, "nominal", 5.0, {"tp_ns": 8.4}),
              (CORNER, "low", 0.0, {"tp_ns": 10.0}), (CORNER, "low", 4.5, {"tp_ns": 11.0}),
              (SS, "nominal", 0.0, {"tp_ns": 12.0}), (SS, "nominal", 5.0, {"tp_ns": 12.0}),
              (SS, "low", 0.0, {"tp_ns": 12.6}), (SS, "low", 4.5, {"tp_ns": 12.6})]
RATIOS = {"tt_27": 2.4, "tt_27, low supply": 2.0, "ss_125": 2.0, "ss_125, low supply": 1.8}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_simulated_ratios_by_hand_in_both_orders(order):
    received, staged = (RECEIVED, STAGE_RUNS) if order == "forward" else (RECEIVED[::-1], STAGE_RUNS[::-1])
    found = predictions.simulated_ratios(received, staged)
    assert found == pytest.approx(RATIOS, rel=1e-12, abs=0)


def test_simulated_ratios_take_the_reset_where_it_is_slower():
    # the reset at tt_27 nominal, HS = 0 made the faster: the set of 3.2 ns at HS = 5 V binds, 8.4 / 3.2
    received = [(corner, supply, hs, values | ({"t_filter_reset_ns": 1.0} if (corner, supply, hs) ==
                                                (CORNER, "nominal", 0.0) else {}))
                for corner, supply, hs, values in RECEIVED]
    assert predictions.simulated_ratios(received, STAGE_RUNS)["tt_27"] == pytest.approx(8.4 / 3.2, rel=1e-12, abs=0)


@pytest.mark.parametrize("side", ["received", "staged"])
def test_simulated_ratios_with_one_hs_missing_on_either_side_fail(side):
    missing = (CORNER, "nominal", 0.0)
    received = [one for one in RECEIVED if not (side == "received" and one[:3] == missing)]
    staged = [one for one in STAGE_RUNS if not (side == "staged" and one[:3] == missing)]
    with pytest.raises(ValueError, match="differ in their HS values at tt_27"):
        predictions.simulated_ratios(received, staged)


@pytest.mark.parametrize("side", ["received", "staged"])
def test_simulated_ratios_with_a_whole_point_missing_on_either_side_fail(side):
    dropped = (SS, "low")
    received = [one for one in RECEIVED if not (side == "received" and one[:2] == dropped)]
    staged = [one for one in STAGE_RUNS if not (side == "staged" and one[:2] == dropped)]
    with pytest.raises(ValueError, match="ss_125, low supply"):
        predictions.simulated_ratios(received, staged)


def test_simulated_ratios_of_a_run_without_a_reset_figure_fail():
    received = [(*RECEIVED[0][:3], {k: v for k, v in RECEIVED[0][3].items() if k != "t_accept_reset_ns"}),
                *RECEIVED[1:]]
    with pytest.raises(KeyError):
        predictions.simulated_ratios(received, STAGE_RUNS)


def high_side_table():
    one = {"t_ls": 0.5 * NS, "t_f": 2.0 * NS, "t_latch": 1.0 * NS, "tp": 9.0 * NS, "tp_ratio": 2.57,
           "blank_rise": 0.0, "blank_fall": 0.0, "recovery": 1.5 * NS, "t_min": 11.7 * NS}
    return {"pulse": {"pulse_stages": 18, "hold_stages": 23, "cap_side_um": 5.0},
            "pulse_predicted": {name: one for name in RATIOS}}


@pytest.mark.parametrize("ratios, least", [
    (RATIOS, "ss_125, low supply"),
    (dict(reversed(list(RATIOS.items()))), "ss_125, low supply"),
    (RATIOS | {"tt_27": 1.79}, "tt_27"),
    (dict(reversed(list((RATIOS | {"tt_27": 1.79}).items()))), "tt_27"),
], ids=["forward", "reversed", "first-least", "first-least-reversed"])
def test_high_side_report_names_the_least_ratio(ratios, least):
    lidar = config.load(paths.config_file("lidar_pulse"))
    text = predictions.high_side_report(lidar, high_side_table(), [], 17e-9, ratios)
    assert f"The least ratio of Tp to the simulated stage times is {ratios[least]:.2f}, at {least}." in text
    for name, ratio in ratios.items():
        assert any(line.startswith(f"| {name} |") and line.endswith(f"| {ratio:.2f} |") for line in text.splitlines())


def test_high_side_report_marks_a_point_without_a_run():
    lidar = config.load(paths.config_file("lidar_pulse"))
    ratios = {name: ratio for name, ratio in RATIOS.items() if name != "tt_27"}
    text = predictions.high_side_report(lidar, high_side_table(), [], 17e-9, ratios)
    assert any(line.startswith("| tt_27 |") and line.endswith("| not run |") for line in text.splitlines())
    assert "is 1.80, at ss_125, low supply." in text


def test_high_side_report_without_any_ratio_fails():
    lidar = config.load(paths.config_file("lidar_pulse"))
    with pytest.raises(ValueError):
        predictions.high_side_report(lidar, high_side_table(), [], 17e-9, {})
