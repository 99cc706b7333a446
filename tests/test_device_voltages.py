from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from predriver import config, paths
from predriver.checks import device_voltages as dv

CASES = paths.ROOT / "tests" / "cases" / "device_voltages"
BEFORE = CASES / "before_swing_control"
LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNERS = {corner.name: corner for corner in LIDAR.corners}
RUN_A = dv.Run("receiver", CORNERS["tt_27"], 0.0)
RUN_B = dv.Run("high_side", CORNERS["ff_m40"], 5.0)
RUN_SLEW = dv.Run("receiver_slew", CORNERS["tt_27"], None)
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"
EMPTY_LIST = CASES / "pending_empty"
MADE_UP_LIST = CASES / "pending_made_up"
T = [0.0, 1e-9]


def device(name, model, *nets):
    return dv.Device(name, model, tuple(nets), "synthetic")


def waves(time=T, **nodes):
    return dv.Waves(np.array(time, dtype=float), {node: np.array(v, dtype=float) for node, v in nodes.items()},
                    Path("synthetic.raw"))


def judged(devices, *runs_and_waves):
    """The merged result of the runs, each (run, waves)."""
    result = dv.Result("synthetic", CASES, [run for run, _ in runs_and_waves])
    for run, found in runs_and_waves:
        figures, missing = dv.measure(devices, found, run)
        for message in missing:
            result.error(message)
        result.add(devices, figures)
    return result


def past(result):
    return {(excess.device.name, excess.quantity) for excess in result.excesses}


def write_raw(path, time, nodes, points=None, flags="real", extra=b""):
    """An ngspice binary raw file: header text, then float64 rows of time, a current and the node voltages."""
    names = [("time", "time"), ("i(vhb)", "current")] + [(f"v({node})", "voltage") for node in nodes]
    header = ["Title: * synthetic", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(time) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    table = np.column_stack([time, np.zeros(len(time)), *nodes.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes() + extra)
    return path


# each rating, just past and just under

def rated_cases():
    """(model, quantity, limit) of every figure the table rates."""
    for model, rating in dv.RATINGS.items():
        for quantity, *_ in dv.QUANTITIES[rating.kind]:
            if rating.limit(quantity) is not None:
                yield pytest.param(model, quantity, rating.limit(quantity), id=f"{model[14:]}-{quantity}")


@pytest.mark.parametrize("model, quantity, limit", list(rated_cases()))
def test_a_figure_just_past_its_rating_fails_and_one_at_it_passes(model, quantity, limit):
    kind = dv.RATINGS[model].kind
    _, plus, minus, _ = next(q for q in dv.QUANTITIES[kind] if q[0] == quantity)
    one = device("xdut.xm", model, *(f"n_{terminal}" for terminal in dv.TERMINALS[kind]))
    for value, fails in ((limit + 0.002, True), (limit + 0.0004, False), (limit - 0.001, False)):
        nodes = {f"n_{terminal}": [0.0, 0.0] for terminal in dv.TERMINALS[kind]}
        nodes[f"n_{plus}"] = [value - 1.0, value]
        result = judged([one], (RUN_A, waves(**nodes)))
        assert result.figures[("xdut.xm", quantity)].value == pytest.approx(value)
        assert (("xdut.xm", quantity) in past(result)) == fails, (quantity, value)


@pytest.mark.parametrize("value, fails", [(5.502, True), (5.501, True), (5.5004, False), (5.499, False)])
def test_gate_source_of_a_g5v0d10v5_at_1_mv(value, fails):
    # source 1 V above the body keeps the junctions reverse; the gate below the source
    one = device("xdut.xmbsp", PFET, "d", "g", "s", "b")
    found = waves(d=[5.0, 5.0], g=[5.0, 5.0 - value], s=[5.0, 5.0], b=[5.0, 5.0])
    result = judged([one], (RUN_A, found))
    assert (("xdut.xmbsp", "gate-source") in past(result)) == fails
    if fails:
        line = next(e for e in result.excesses if e.quantity == "gate-source").line()
        assert f"gate-source {value:.3f} V, past its 5.5 V" in line


@pytest.mark.parametrize("model, nodes, quantity", [
    # an nfet's junction is forward when the body is above the terminal
    (NFET, {"d": 3.0, "g": 0.0, "s": 0.0, "b": 0.302}, "source junction forward"),
    (NFET, {"d": 0.0, "g": 0.0, "s": 3.0, "b": 0.302}, "drain junction forward"),
    (NFET, {"d": 0.0, "g": 0.0, "s": 5.502, "b": 0.0}, "source junction reverse"),
    (NFET, {"d": 10.502, "g": 5.0, "s": 5.0, "b": 0.0}, "drain junction reverse"),
    # a pfet's when the terminal is above the body
    (PFET, {"d": 0.0, "g": 0.0, "s": 5.302, "b": 5.0}, "source junction forward"),
    (PFET, {"d": 5.302, "g": 0.0, "s": 0.0, "b": 5.0}, "drain junction forward"),
    (PFET, {"d": 5.502, "g": 5.502, "s": 0.0, "b": 5.502}, "source junction reverse"),
    (PFET, {"d": 0.0, "g": 5.0, "s": 5.0, "b": 10.502}, "drain junction reverse"),
    ("sky130_fd_pr__nfet_01v8", {"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.302}, "source junction forward"),
    ("sky130_fd_pr__pfet_01v8_hvt", {"d": 1.8, "g": 0.0, "s": 1.902, "b": 1.8}, "source junction forward"),
], ids=["n-s-fwd", "n-d-fwd", "n-s-rev", "n-d-rev", "p-s-fwd", "p-d-fwd", "p-s-rev", "p-d-rev", "n18-fwd",
        "p18hvt-fwd"])
def test_junction_sense(model, nodes, quantity):
    one = device("xdut.xm", model, "d", "g", "s", "b")
    result = judged([one], (RUN_A, waves(**{n: [v, v] for n, v in nodes.items()})))
    assert ("xdut.xm", quantity) in past(result)
    other = quantity.replace("forward", "reverse") if "forward" in quantity else quantity.replace("reverse", "forward")
    assert result.figures[("xdut.xm", other)].value < 0.0


def test_the_forward_limits_of_the_table():
    forward = {model: {rating.limit(q) for q in ("source junction forward", "drain junction forward")}
               for model, rating in dv.RATINGS.items() if rating.kind in ("nfet", "pfet")}
    assert forward == {NFET: {0.3}, PFET: {0.3}, "sky130_fd_pr__nfet_01v8": {0.3}, "sky130_fd_pr__pfet_01v8": {0.1},
                       "sky130_fd_pr__pfet_01v8_hvt": {0.1}}


G5_FORWARD = {
    (NFET, "source junction forward"): lambda v: {"d": 3.0, "g": 0.0, "s": 0.0, "b": v},
    (NFET, "drain junction forward"): lambda v: {"d": 0.0, "g": 0.0, "s": 3.0, "b": v},
    (PFET, "source junction forward"): lambda v: {"d": 0.0, "g": 2.5, "s": 5.0 + v, "b": 5.0},
    (PFET, "drain junction forward"): lambda v: {"d": 5.0 + v, "g": 2.5, "s": 0.0, "b": 5.0},
}


@pytest.mark.parametrize("model, quantity", list(G5_FORWARD), ids=["n-s", "n-d", "p-s", "p-d"])
@pytest.mark.parametrize("value, fails", [(0.302, True), (0.301, True), (0.3004, False), (0.3, False),
                                          (0.002, False)])
def test_forward_bias_of_a_g5v0d10v5_junction_is_held_to_0_3_v(model, quantity, value, fails):
    one = device("xdut.xm", model, "d", "g", "s", "b")
    nodes = G5_FORWARD[(model, quantity)](value)
    result = judged([one], (RUN_B, waves(**{n: [v, v] for n, v in nodes.items()})))
    assert result.figures[("xdut.xm", quantity)].value == pytest.approx(value)
    assert past(result) == ({("xdut.xm", quantity)} if fails else set())
    if fails:
        assert f"{quantity} {value:.3f} V, past its 0.3 V" in result.excesses[0].line()


def test_a_g5v0d10v5_within_every_rating_passes():
    # an inverter from HB to HS at HS = 5 V, its output at HB
    n = device("xdut.xmn", NFET, "out", "in", "hs", "hs")
    p = device("xdut.xmp", PFET, "out", "in", "hb", "hb")
    result = judged([n, p], (RUN_A, waves(out=[10.0, 10.0], hs=[5.0, 5.0], hb=[10.0, 10.0], **{"in": [5.0, 5.0]})))
    assert result.passed, [e.line() for e in result.excesses]


# the largest figure

@pytest.mark.parametrize("swap", [False, True], ids=["largest-in-a", "largest-in-b"])
def test_the_largest_figure_over_devices_runs_and_time_is_kept(swap):
    low, high = (5.6, 5.7) if not swap else (5.7, 5.6)
    first, second = device("xdut.xa", NFET, "da", "ga", "0", "0"), device("xdut.xb", NFET, "db", "gb", "0", "0")
    # device a: its high figure in run A at t = 0; device b: its high one in run B at t = 1 ns
    run_a = waves(da=[0, 0], db=[0, 0], ga=[low, 1.0], gb=[2.0, 3.0])
    run_b = waves(da=[0, 0], db=[0, 0], ga=[1.0, 5.0], gb=[4.0, high])
    result = judged([first, second], (RUN_A, run_a), (RUN_B, run_b))
    a, b = result.figures[("xdut.xa", "gate-source")], result.figures[("xdut.xb", "gate-source")]
    assert (a.value, a.run, a.time) == (pytest.approx(low), RUN_A, 0.0)
    assert (b.value, b.run, b.time) == (pytest.approx(high), RUN_B, 1e-9)
    row = next(r for r in dv._rows(result) if r[:2] == (NFET, "gate-source"))
    assert row[4].name == ("xdut.xb" if not swap else "xdut.xa")
    assert row[3].value == pytest.approx(5.7)
    text = dv.report(LIDAR, result, "test")
    largest = "xdut.xb | high_side, ff_m40, HS = 5 V | 1.000" if not swap else "xdut.xa | receiver, tt_27, HS = 0 V | 0.000"
    assert f"| nfet_g5v0d10v5 | gate-source | 5.5 | 5.700 | {largest} |" in text
    assert {name for name, _ in past(result)} == {"xdut.xa", "xdut.xb"}


def test_runs_past_a_rating_are_counted():
    one = device("xdut.xm", NFET, "d", "g", "0", "0")
    other = dv.Run("receiver", CORNERS["ss_m40"], 5.0)
    result = judged([one], (RUN_A, waves(d=[0, 0], g=[0, 5.6])), (other, waves(d=[0, 0], g=[0, 5.4])))
    (excess,) = [e for e in result.excesses if e.quantity == "gate-source"]
    assert excess.runs_past == 1 and excess.figure.run == RUN_A
    assert "(past in 1 of 2 receiver runs)" in excess.line()


# the raw file

def test_a_raw_file_is_read(tmp_path):
    path = write_raw(tmp_path / "v.raw", [0.0, 1e-9, 2e-9], {"hb": [10.0, 10.0, 9.5], "xdut.xls.ds": [10.0, 4.2, 10.0]})
    found = dv.read_raw(path)
    assert list(found.time) == [0.0, 1e-9, 2e-9]
    assert list(found.voltage("xdut.xls.ds")) == [10.0, 4.2, 10.0]
    assert list(found.voltage("0")) == [0.0, 0.0, 0.0]
    assert set(found.voltages) == {"hb", "xdut.xls.ds"}  # the current is left out


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(dv.CheckError, match="ngspice wrote no .*voltages.raw"):
        dv.read_raw(tmp_path / "voltages.raw")


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_a_truncated_raw_file_fails(tmp_path, cut):
    path = write_raw(tmp_path / "v.raw", np.linspace(0, 1e-9, 20), {"hb": np.full(20, 10.0)})
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(dv.CheckError, match="is truncated"):
        dv.read_raw(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.replace(b"Binary:", b"Binery:"), "not an ngspice binary raw file"),
    (lambda data: b"\x00\x13garbage" + data, "not an ngspice binary raw file"),
    (lambda data: data.replace(b"No. Points: 20", b"No. Points: lots"), "no numbers of variables"),
    (lambda data: data.replace(b"\t2\tv(hb)", b"\t7\tv(hb)"), "variable line 2"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "where a transient writes real"),
    (lambda data: data + b"\x00" * 8, "bytes past its 20 points"),
    (lambda data: data.replace(b"\ttime\ttime", b"\tfreq\tfrequency"), "not time"),
], ids=["no-binary-line", "not-a-raw-file", "points", "variable-index", "complex", "trailing-bytes", "no-time"])
def test_a_garbled_raw_file_fails(tmp_path, change, message):
    path = write_raw(tmp_path / "v.raw", np.linspace(0, 1e-9, 20), {"hb": np.full(20, 10.0)})
    path.write_bytes(change(path.read_bytes()))
    with pytest.raises(dv.CheckError, match=message):
        dv.read_raw(path)


def test_a_raw_file_with_values_that_are_not_finite_fails(tmp_path):
    path = write_raw(tmp_path / "v.raw", [0.0, 1e-9], {"hb": [10.0, float("nan")]})
    with pytest.raises(dv.CheckError, match="not finite"):
        dv.read_raw(path)


# the flattener

def test_the_flattener_names_devices_and_nets_as_ngspice_saves_them():
    devices, failures = dv.flatten(CASES / "hierarchy.spice", "XDUT IN OUT HB HS VDD 0 top")
    assert failures == []
    found = {d.name: (d.model, d.nets) for d in devices}
    assert found == {
        "xdut.xi1.xmn": (NFET, ("xdut.n1", "in", "hs", "hs")),
        "xdut.xi1.xmp": (PFET, ("xdut.n1", "in", "hb", "hb")),  # joined from its continuation line
        "xdut.xi1.xr": (RES, ("hb", "xdut.xi1.mid", "0")),
        "xdut.xi2.xmn": (NFET, ("out", "xdut.n1", "hs", "hs")),
        "xdut.xi2.xmp": (PFET, ("out", "xdut.n1", "hb", "hb")),
        "xdut.xi2.xr": (RES, ("hb", "xdut.xi2.mid", "0")),
        "xdut.xc": ("sky130_fd_pr__cap_mim_m3_1", ("out", "hs")),
        "xdut.xg.x0": ("sky130_fd_pr__nfet_01v8", ("0", "in", "xdut.xg.a_1_2#", "0")),
        "xdut.xg.x1": ("sky130_fd_pr__nfet_01v8", ("xdut.xg.a_1_2#", "in", "xdut.g", "0")),
        "xdut.xg.x2": ("sky130_fd_pr__pfet_01v8_hvt", ("vdd", "in", "xdut.g", "vdd")),
    }


def test_the_receiver_before_swing_control_flattens(tmp_path):
    path = tmp_path / "receiver.spice"
    path.write_text("\n".join(BEFORE.joinpath(f"{part}_lidar_pulse.spice").read_text()
                              for part in dv.simulate.RECEIVER_PARTS))
    devices, failures = dv.flatten(path, "XDUT SET RST HO HB HS 0 receiver_lidar_pulse")
    assert failures == []
    found = {d.name: d for d in devices}
    assert len(found) == 4 + 20 + 29 + 8
    assert found["xdut.xpf.xmbsp"].nets == ("xdut.xpf.bs", "xdut.ds", "hb", "hb")
    assert found["xdut.xls.xms"].nets == ("xdut.ds", "set", "0", "0")
    assert found["xdut.xpf.xmcls"].clamp and found["xdut.xpf.xmchs"].clamp
    assert not found["xdut.xrs.xmud"].clamp  # gate on its drain, not its source


def test_an_unparsed_netlist_line_fails_naming_file_and_line():
    devices, failures = dv.flatten(CASES / "unparsed.spice", "XDUT A Y HB HS top")
    assert [d.name for d in devices] == ["xdut.xmn"]
    assert any(f"{CASES / 'unparsed.spice'}:4: not understood" in f and "R1 A Y 1k" in f for f in failures), failures


def test_a_line_outside_the_cells_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top A Y\nXM Y A 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n.ends\n.lib models.lib tt\n")
    _, failures = dv.flatten(path, "XDUT A Y top")
    assert failures == [f"{path}:4: not understood by the flattener: '.lib models.lib tt'"]


def test_a_device_without_a_rating_fails_naming_it():
    devices, failures = dv.flatten(CASES / "unrated.spice", "XDUT A Y HB HS top")
    assert [d.name for d in devices] == ["xdut.xmn"]
    assert failures == [f"{CASES / 'unrated.spice'}:4: xdut.xnv is a sky130_fd_pr__nfet_05v0_nvt, a kit device with "
                        "no rating in the check's table"]


@pytest.mark.parametrize("text, message", [
    (".subckt top A Y\nXM Y A 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5\n.ends\n", "gives 3 nets to sky130_fd_pr__nfet_g5v0d10v5"),
    (".subckt top A Y\nXS Y A other\n.ends\n", "instantiates other, which no .subckt defines"),
    (".subckt inner A B\n.ends\n.subckt top A Y\nXS Y inner\n.ends\n", "gives 1 nets to inner"),
    (".subckt top A Y\nXS A Y top\n.ends\n", "instantiates top inside itself"),
    (".subckt top A Y\nXM Y A 0 0 sky130_fd_pr__nfet_g5v0d10v5\n", ".subckt top has no .ends"),
    (".include no_such_cells.spice\n.subckt top A Y\n.ends\n", "top.spice:1: included file"),
], ids=["terminals", "undefined", "ports", "recursive", "no-ends", "include-missing"])
def test_a_netlist_the_flattener_cannot_follow_fails(tmp_path, text, message):
    path = tmp_path / "top.spice"
    path.write_text(text)
    _, failures = dv.flatten(path, "XDUT A Y top")
    assert any(message in f for f in failures), failures


# missing voltages, clamps and unrated figures

def test_a_device_net_without_a_saved_voltage_fails():
    one = device("xdut.xmbsp", PFET, "xdut.xpf.bs", "xdut.ds", "hb", "hb")
    result = judged([one], (RUN_A, waves(**{"xdut.xpf.bs": [0, 0], "hb": [5, 5]})))
    assert not result.passed
    assert result.errors == ["xdut.xmbsp (sky130_fd_pr__pfet_g5v0d10v5, synthetic): net xdut.ds of its terminal g has "
                             "no saved voltage in synthetic.raw"]


CLAMP = device("xdut.xpf.xmcls", NFET, "xdut.ds", "hs", "hs", "hs")
JUDGED_ALWAYS = ("gate-source", "gate-body", "gate-drain", "drain-source", "source junction reverse",
                 "drain junction reverse", "source junction forward")


def test_a_clamps_drain_junction_is_judged_at_a_fixed_hs():
    # D 0.7 V under HS = 0 V
    result = judged([CLAMP], (RUN_A, waves(**{"xdut.ds": [0.0, -0.7], "hs": [0.0, 0.0]})))
    assert CLAMP.clamp and CLAMP.note("drain junction forward") is None
    assert past(result) == {("xdut.xpf.xmcls", "drain junction forward")}
    assert result.figures[("xdut.xpf.xmcls", "drain junction forward")].value == pytest.approx(0.7)
    assert ("xdut.xpf.xmcls", dv.RAMP_FORWARD) not in result.figures
    assert dv.verdict(result) == "FAIL (1 excess not on signoff/pending)"
    text = dv.report(LIDAR, result, "test")
    assert "| nfet_g5v0d10v5 | drain junction forward | 0.3 | 0.700 | xdut.xpf.xmcls | receiver, tt_27, HS = 0 V |" \
        in text
    assert "| nfet_g5v0d10v5 | gate-source | 5.5 | 0.000 | xdut.xpf.xmcls | receiver, tt_27, HS = 0 V |" in text


def test_a_clamps_drain_junction_under_hs_ramps_is_reported_and_not_judged():
    result = judged([CLAMP], (RUN_SLEW, waves(**{"xdut.ds": [0.0, -0.7], "hs": [0.0, 0.0]})))
    assert CLAMP.note(dv.RAMP_FORWARD) == dv.CLAMP_NOTE
    assert all(CLAMP.note(q) is None for q in JUDGED_ALWAYS)
    assert result.figures[("xdut.xpf.xmcls", dv.RAMP_FORWARD)].value == pytest.approx(0.7)
    assert ("xdut.xpf.xmcls", "drain junction forward") not in result.figures
    assert result.passed
    text = dv.report(LIDAR, result, "test")
    assert ("| nfet_g5v0d10v5 | drain junction forward under ramps of its rail (junction clamps) | 0.3, not judged | "
            "0.700 | xdut.xpf.xmcls | receiver_slew, tt_27, HS ramp | 1.000 |") in text
    assert "| nfet_g5v0d10v5 | gate-source | 5.5 | 0.000 | xdut.xpf.xmcls | receiver_slew, tt_27, HS ramp |" in text

    # D 10.502 V above HS: its other figures are judged under ramps too
    result = judged([CLAMP], (RUN_SLEW, waves(**{"xdut.ds": [5.0, 15.502], "hs": [5.0, 5.0]})))
    assert past(result) == {("xdut.xpf.xmcls", q) for q in ("gate-drain", "drain-source", "drain junction reverse")}


@pytest.mark.parametrize("fixed, fails", [(0.4, True), (0.3, False)])
@pytest.mark.parametrize("ramp_first", [False, True], ids=["fixed-first", "ramp-first"])
def test_a_clamps_figure_under_ramps_stays_apart_from_its_figure_at_a_fixed_hs(fixed, fails, ramp_first):
    at_fixed = (RUN_A, waves(**{"xdut.ds": [0.0, -fixed], "hs": [0.0, 0.0]}))
    under_ramp = (RUN_SLEW, waves(**{"xdut.ds": [0.0, -0.7], "hs": [0.0, 0.0]}))
    result = judged([CLAMP], *((under_ramp, at_fixed) if ramp_first else (at_fixed, under_ramp)))
    judged_figure = result.figures[("xdut.xpf.xmcls", "drain junction forward")]
    ramp_figure = result.figures[("xdut.xpf.xmcls", dv.RAMP_FORWARD)]
    assert (judged_figure.value, judged_figure.run) == (pytest.approx(fixed), RUN_A)
    assert (ramp_figure.value, ramp_figure.run) == (pytest.approx(0.7), RUN_SLEW)
    assert past(result) == ({("xdut.xpf.xmcls", "drain junction forward")} if fails else set())


@pytest.mark.parametrize("gate, source, body, clamp", [
    ("hb", "hb", "hb", True),
    ("g", "hb", "hb", False),  # gate apart
    ("hb", "hb", "b", False),  # body apart
    ("d", "hb", "hb", False),  # diode-connected
], ids=["clamp", "gate-apart", "body-apart", "diode"])
def test_only_gate_source_and_body_on_one_net_make_a_clamp(gate, source, body, clamp):
    one = device("xdut.xm", PFET, "d", gate, source, body)
    assert one.clamp == clamp
    # the drain 0.302 V above HB: forward
    found = waves(d=[10.0, 10.302], g=[10.0, 10.0], hb=[10.0, 10.0], b=[10.0, 10.0])
    under_ramp = judged([one], (RUN_SLEW, found))
    assert (("xdut.xm", "drain junction forward") in past(under_ramp)) != clamp
    assert (("xdut.xm", dv.RAMP_FORWARD) in under_ramp.figures) == clamp
    assert ("xdut.xm", "drain junction forward") in past(judged([one], (RUN_A, found)))


RUN_START = dv.Run("startup", CORNERS["tt_27"], 0.0, ("hb", "vcc"))


@pytest.mark.parametrize("model, rail, apart", [
    (PFET, "hb", True),
    (PFET, "vcc", True),
    (NFET, "hs", False),  # HS stays at 0 V in the startup bench
    (NFET, "0", False),  # a tied-off input on GND
    ("sky130_fd_pr__pfet_01v8_hvt", "vdd", False),  # stepped, but not a ramped rail of the bench
], ids=["hb", "vcc", "hs", "gnd", "vdd"])
@pytest.mark.parametrize("value", [0.302, 0.7])
def test_under_supply_ramps_only_clamps_on_a_ramped_rail_stand_apart(model, rail, apart, value):
    one = device("xdut.xm", model, "d", rail, rail, rail)
    assert one.clamp
    # the drain forward by value: above a pfet's rail, below an nfet's
    sign = 1.0 if dv.RATINGS[model].kind == "pfet" else -1.0
    level = 0.0 if rail == "0" else 5.0
    found = waves(d=[level, level + sign * value], **({} if rail == "0" else {rail: [level, level]}))
    result = judged([one], (RUN_START, found))
    assert (("xdut.xm", dv.RAMP_FORWARD) in result.figures) == apart
    assert (("xdut.xm", "drain junction forward") in past(result)) == (not apart)
    figure = result.figures[("xdut.xm", dv.RAMP_FORWARD if apart else "drain junction forward")]
    assert figure.value == pytest.approx(value)
    # the same figure at a fixed HS, with no ramps, is judged
    assert ("xdut.xm", "drain junction forward") in past(judged([one], (RUN_A, found)))


@pytest.mark.parametrize("value, fails", [(0.302, True), (0.301, True), (0.3004, False), (0.3, False)])
def test_under_supply_ramps_a_node_above_a_falling_hb_is_judged_on_other_devices(value, fails):
    # a D node over HB as HB falls: the clamp's junction stands apart, the level-shift pfet's is judged
    clamp = device("xdut.xpf.xmchs", PFET, "xdut.ds", "hb", "hb", "hb")
    other = device("xdut.xpf.xmbsp", PFET, "xdut.ds", "xdut.g", "hb", "hb")
    found = waves(hb=[5.0, 0.0], **{"xdut.ds": [5.0, value], "xdut.g": [5.0, 0.0]})
    result = judged([clamp, other], (RUN_START, found))
    assert result.figures[("xdut.xpf.xmchs", dv.RAMP_FORWARD)].value == pytest.approx(value)
    assert past(result) == ({("xdut.xpf.xmbsp", "drain junction forward")} if fails else set())
    assert result.passed != fails


def test_the_report_names_the_rails_under_which_clamps_stand_apart():
    clamp = device("xdut.xpf.xmchs", PFET, "xdut.ds", "hb", "hb", "hb")
    found = waves(hb=[5.0, 0.0], **{"xdut.ds": [5.0, 0.7]})
    text = dv.report(LIDAR, judged([clamp], (RUN_SLEW, found), (RUN_START, found)), "test")
    assert "(on HS and HB in the receiver_slew runs, on HB and VCC in the startup runs)" in text
    assert "startup at HS = 0 V with its own HB and VCC ramps" in text
    assert "Those forward figures are judged like any other" in text
    assert ("| pfet_g5v0d10v5 | drain junction forward under ramps of its rail (junction clamps) | 0.3, not judged | "
            "0.700 | xdut.xpf.xmchs | receiver_slew, tt_27, HS ramp | 1.000 |") in text
    assert "Those forward figures" not in dv.report(LIDAR, judged([clamp], (RUN_SLEW, found)), "test")


def test_the_rails_each_run_ramps():
    assert RUN_A.ramped == () and RUN_SLEW.ramped == ("hs", "hb") and RUN_START.ramped == ("hb", "vcc")
    assert dv.Run("slew", CORNERS["tt_27"], None, ("vcc",)).ramped == ("hs", "hb", "vcc")


# each bench's own excesses

RUN_SWITCH = dv.Run("switching", CORNERS["ss_m40"], 5.0)
RUN_SWITCH_2 = dv.Run("switching", CORNERS["tt_27"], 0.0)


@pytest.mark.parametrize("startup_first", [False, True], ids=["switching-first", "startup-first"])
@pytest.mark.parametrize("switching, startup", [(0.69, 0.93), (0.93, 0.69)], ids=["startup-larger", "switching-larger"])
def test_an_excess_is_kept_per_bench(startup_first, switching, startup):
    # MUN1's drain below GND by the figure: one excess per bench, each with its own run
    one = device("xdut.xli.xmun1", NFET, "xdut.xli.ub", "xdut.xli.el", "0", "0")
    runs = [(RUN_SWITCH, waves(**{"xdut.xli.ub": [0.0, -switching], "xdut.xli.el": [0.0, 0.0]})),
            (RUN_SWITCH_2, waves(**{"xdut.xli.ub": [0.0, -0.1], "xdut.xli.el": [0.0, 0.0]})),
            (RUN_START, waves(**{"xdut.xli.ub": [0.0, -startup], "xdut.xli.el": [0.0, 0.0]}))]
    result = judged([one], *(runs[::-1] if startup_first else runs))
    found = {e.bench: e for e in result.excesses}
    assert set(found) == {"switching", "startup"}
    assert (found["switching"].figure.value, found["switching"].figure.run) == (pytest.approx(switching), RUN_SWITCH)
    assert (found["startup"].figure.value, found["startup"].figure.run) == (pytest.approx(startup), RUN_START)
    assert "(past in 1 of 2 switching runs)" in found["switching"].line()
    assert "(past in 1 of 1 startup runs)" in found["startup"].line()
    assert result.figures[("xdut.xli.xmun1", "drain junction forward")].value == pytest.approx(0.93)
    assert [e.bench for e in result.excesses] == (["startup", "switching"] if startup_first
                                                  else ["switching", "startup"])
    text = dv.report(LIDAR, result, "test")
    assert "## Excesses: 2" in text and "### switching: 1" in text and "### startup: 1" in text


def test_a_bench_within_its_ratings_adds_no_excess():
    one = device("xdut.xli.xmun1", NFET, "xdut.xli.ub", "xdut.xli.el", "0", "0")
    result = judged([one], (RUN_SWITCH, waves(**{"xdut.xli.ub": [0.0, -0.3], "xdut.xli.el": [0.0, 0.0]})),
                    (RUN_START, waves(**{"xdut.xli.ub": [0.0, -0.302], "xdut.xli.el": [0.0, 0.0]})))
    assert [e.bench for e in result.excesses] == ["startup"]


def test_the_resistors_body_is_reported_without_a_rating():
    res = device("xdut.xls.xrs", RES, "hb", "xdut.ds", "0")
    result = judged([res], (RUN_A, waves(hb=[10, 10], **{"xdut.ds": [10, 5.0]})))
    assert result.passed
    assert result.figures[("xdut.xls.xrs", "body to r0")].value == pytest.approx(10.0)
    text = dv.report(LIDAR, result, "python -m predriver.checks.device_voltages lidar_pulse")
    assert "| res_high_po | body to r0 | none | 10.000 | xdut.xls.xrs |" in text
    assert "the documentation gives it no rating" in text


# the deck and the report

def test_the_write_follows_the_one_tran_line():
    deck = "* t\nV1 a 0 1\n.control\ntran 1p 1n\nmeas tran x find v(a) at=1n\n.endc\n.end\n"
    lines = dv.with_write(deck).splitlines()
    assert lines[3:6] == ["tran 1p 1n", "set filetype=binary", "write voltages.raw"]
    with pytest.raises(dv.CheckError, match="2 tran lines"):
        dv.with_write(deck.replace(".endc", "tran 1p 2n\n.endc"))
    with pytest.raises(dv.CheckError, match="0 tran lines"):
        dv.with_write("* t\ntran 1p 1n\n.control\n.endc\n")


def test_the_report_names_its_generator_and_every_excess():
    one = device("xdut.xm", NFET, "d", "g", "0", "0")
    result = judged([one], (RUN_B, waves(d=[0, 0], g=[0, 5.6])))
    text = dv.report(LIDAR, result, "python -m predriver.checks.device_voltages lidar_pulse --report")
    lines = text.splitlines()
    assert lines[0] == ("<!-- generated by predriver.checks.device_voltages "
                        "(python -m predriver.checks.device_voltages lidar_pulse --report) -->")
    assert "| nfet_g5v0d10v5 | gate-source | 5.5 | 5.600 | xdut.xm | high_side, ff_m40, HS = 5 V | 1.000 |" in lines
    assert ("- xdut.xm (sky130_fd_pr__nfet_g5v0d10v5) gate-source 5.600 V, past its 5.5 V, at high_side, ff_m40, "
            "HS = 5 V, t = 1.000 ns (past in 1 of 1 high_side runs)") in lines
    assert "Result: FAIL (2 excesses not on signoff/pending)" in lines  # gate-source and gate-body


PLAN = {
    # bench: (parts, HS of its runs, rails it ramps itself)
    "receiver": (dv.simulate.RECEIVER_PARTS, (0.0, 5.0), ()),
    "receiver_slew": (dv.simulate.RECEIVER_PARTS, (None,), ("hs", "hb")),
    "high_side": (dv.simulate.HIGH_SIDE_PARTS, (0.0, 5.0), ()),
    "switching": (dv.simulate.BLOCK_PARTS, (0.0, 5.0), ()),
    "slew": (dv.simulate.BLOCK_PARTS, (None,), ("hs", "hb")),
    "idle": (dv.simulate.BLOCK_PARTS, (0.0, 5.0), ()),
    "startup": (dv.simulate.BLOCK_PARTS, (0.0,), ("hb", "vcc")),
}


def test_the_plan_covers_every_bench_at_every_corner():
    runs = dv.plan(LIDAR)
    assert len(runs) == 11 * len(LIDAR.corners) == 88
    assert {bench.name: bench.parts for bench in dv.BENCHES} == {name: parts for name, (parts, *_) in PLAN.items()}
    for name, (_, levels, ramped) in PLAN.items():
        own = [run for run in runs if run.bench == name]
        assert [(run.corner.name, run.hs) for run in own] == [(corner, hs) for corner in CORNERS for hs in levels]
        assert {run.ramped for run in own} == {ramped}, name
    assert dv.Run("startup", CORNERS["tt_27"], 0.0, ("hb", "vcc")).label == "startup, tt_27, HS = 0 V, HB and VCC ramps"
    assert dv.Run("slew", CORNERS["tt_27"], None).label == "slew, tt_27, HS ramp"


def test_a_bench_with_an_hs_level_the_plan_does_not_know_fails(monkeypatch):
    monkeypatch.setattr(dv, "BENCHES", (dv.Bench("switching", dv.simulate.BLOCK_PARTS, "sometimes"),))
    with pytest.raises(ValueError, match="HS level 'sometimes' is none of both, zero, own"):
        dv.plan(LIDAR)


def test_runs_of_a_bench_the_check_does_not_know_fail(tmp_path):
    run = dv.Run("no_such_bench", CORNERS["tt_27"], 0.0)
    result = dv.check(LIDAR, runs=[run], folder=tmp_path, pending=EMPTY_LIST)
    assert result.errors == ["runs of bench no_such_bench, which is none of the check's benches (receiver, "
                             "receiver_slew, high_side, switching, slew, idle, startup)"]
    assert dv.verdict(result) == "FAIL (1 finding it could not judge)"


def test_a_bench_without_its_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dv, "BENCHES", dv.BENCHES + (dv.Bench("no_deck", dv.simulate.BLOCK_PARTS, "zero"),))
    result = dv.check(LIDAR, runs=[dv.Run("no_deck", CORNERS["tt_27"], 0.0)], folder=tmp_path, pending=EMPTY_LIST)
    assert len(result.errors) == 1 and result.errors[0].startswith("no_deck: bench deck ")
    assert result.errors[0].endswith("benches/lidar_pulse/no_deck.sp is missing")
    assert not result.passed and not result.open


def test_a_ramped_rail_that_is_no_net_of_the_bench_fails(tmp_path, monkeypatch):
    # a misspelt rail would leave its clamps judged without a word; the bench's runs are then not started
    monkeypatch.setattr(dv, "BENCHES", (dv.Bench("startup", dv.simulate.BLOCK_PARTS, "zero", ("hb", "vccc")),))
    run = dv.Run("startup", CORNERS["tt_27"], 0.0, ("hb", "vccc"))
    result = dv.check(LIDAR, runs=[run], folder=tmp_path, pending=EMPTY_LIST)
    assert result.errors == ["startup: the ramped rail vccc is no net of the devices under XDUT"]
    assert result.figures == {} and not result.passed
    assert dv.unknown_rails([CLAMP], ("hs", "xdut.ds")) == []


@pytest.mark.parametrize("argv", [[], ["lidar_pulse", "--jobs", "0"], ["lidar_pulse", "--bogus"]])
def test_the_command_refuses_bad_arguments(capsys, argv):
    assert dv.main(argv) == 2
    assert capsys.readouterr().out.strip().splitlines()[-1] == "device voltages: FAIL (usage)"


def test_the_command_refuses_an_unknown_configuration(capsys):
    assert dv.main(["no_such_configuration"]) == 2
    assert capsys.readouterr().out.strip().splitlines()[-1] == "device voltages: FAIL (configuration)"


# open excesses on signoff/pending

def entry(glob, quantity, bound):
    return f"[device voltages open: {glob} {quantity} up to {bound} V]"


def open_list(tmp_path, *reasons):
    """A made-up signoff/pending with one row per reason."""
    path = tmp_path / "pending"
    path.write_text("".join(f"unbuilt:made_up:{k}  made up: {reason}\n" for k, reason in enumerate(reasons, 1)))
    return path


def with_list(result, path):
    """The result with the entries of an open list, read as the check reads them."""
    result.entries, failures = dv.open_entries(path, "lidar_pulse")
    for failure in failures:
        result.error(failure)
    return result


def across_caps(**values):
    """C_f of each named filter charged to its value, in one run at a fixed HS."""
    caps = [device(f"xdut.{name}.xcfs", CAP, f"{name}_c0", "hs") for name in values]
    nodes = {f"{name}_c0": [0.0, value] for name, value in values.items()}
    return judged(caps, (RUN_B, waves(hs=[0.0, 0.0], **nodes)))


def command(monkeypatch, capsys, result):
    """The command's exit code and last line, on a result in place of the runs."""
    monkeypatch.setattr(dv, "check", lambda config, **options: result)
    code = dv.main(["lidar_pulse"])
    return code, capsys.readouterr().out.strip().splitlines()[-1]


@pytest.mark.parametrize("value, verdict", [
    (5.6, "OPEN (1 excess, each on signoff/pending)"),
    (5.6004, "OPEN (1 excess, each on signoff/pending)"),
    (5.601, "FAIL (1 excess not on signoff/pending, 1 entry of signoff/pending under which nothing is past)"),
    (5.602, "FAIL (1 excess not on signoff/pending, 1 entry of signoff/pending under which nothing is past)"),
])
def test_an_excess_stands_open_up_to_its_entrys_bound(tmp_path, monkeypatch, capsys, value, verdict):
    path = open_list(tmp_path, entry("xdut.xpf.xcf?", "c0-c1", 5.6))
    result = with_list(across_caps(xpf=value), path)
    assert dv.verdict(result) == verdict
    assert command(monkeypatch, capsys, result) == (0 if verdict.startswith("OPEN") else 1,
                                                    f"device voltages: {verdict}")
    text = dv.report(LIDAR, result, "test")
    if verdict.startswith("OPEN"):
        assert ", open on signoff/pending: xdut.xpf.xcf? c0-c1 up to 5.6 V (pending:1)" in text
    else:
        assert "open on signoff/pending" not in text


def test_a_result_within_every_rating_and_without_entries_passes(monkeypatch, capsys):
    result = with_list(across_caps(xpf=5.0), EMPTY_LIST)
    assert dv.verdict(result) == "PASS"
    assert command(monkeypatch, capsys, result) == (0, "device voltages: PASS")


@pytest.mark.parametrize("value", [5.6, 5.0], ids=["beside-an-excess", "without-excesses"])
def test_an_entry_under_which_nothing_is_past_fails_naming_it(tmp_path, monkeypatch, capsys, value):
    covering = [entry("xdut.xpf.xcf?", "c0-c1", 5.6)] if value > 5.0 else []
    path = open_list(tmp_path, *covering, entry("xdut.xls.xr?", "r0-r1", 5.9))
    result = with_list(across_caps(xpf=value), path)
    assert [e.text for e in result.stale] == [f"xdut.xls.xr? r0-r1 up to 5.9 V (pending:{len(covering) + 1})"]
    assert dv.verdict(result) == "FAIL (1 entry of signoff/pending under which nothing is past)"
    assert command(monkeypatch, capsys, result)[0] == 1
    text = dv.report(LIDAR, result, "test")
    assert ("## Entries of signoff/pending under which nothing is past: 1\n\n"
            f"- xdut.xls.xr? r0-r1 up to 5.9 V (pending:{len(covering) + 1})") in text


@pytest.mark.parametrize("covered, bare", [("xpf", "xqf"), ("xqf", "xpf")])
def test_an_excess_beside_an_open_one_fails(tmp_path, monkeypatch, capsys, covered, bare):
    path = open_list(tmp_path, entry(f"xdut.{covered}.*", "c0-c1", 5.7))
    result = with_list(across_caps(xpf=5.6, xqf=5.7), path)
    assert [e.device.name for e in result.unlisted] == [f"xdut.{bare}.xcfs"]
    assert result.cover(next(e for e in result.excesses if e.device.name == f"xdut.{covered}.xcfs")) is not None
    assert dv.verdict(result) == "FAIL (1 excess not on signoff/pending)"
    assert command(monkeypatch, capsys, result)[0] == 1


def two_gate_excesses():
    # gate 5.6 V above the source and 5.65 V above the body, which sits 50 mV under the source
    one = device("xdut.xm", NFET, "d", "g", "s", "b")
    return judged([one], (RUN_B, waves(d=[0.0, 0.0], g=[0.0, 5.6], s=[0.0, 0.0], b=[0.0, -0.05])))


@pytest.mark.parametrize("reverse", [False, True], ids=["source-first", "body-first"])
def test_two_entries_for_one_device_cover_each_its_own_quantity(tmp_path, reverse):
    entries = [entry("xdut.xm", "gate-source", 5.6), entry("*.xm", "gate-body", 5.65)]
    path = open_list(tmp_path, " ".join(entries[::-1] if reverse else entries))
    result = with_list(two_gate_excesses(), path)
    assert {e.quantity for e in result.excesses} == {"gate-source", "gate-body"}
    assert {e.quantity: result.cover(e).pattern for e in result.excesses} == {"gate-source": "xdut.xm",
                                                                                "gate-body": "*.xm"}
    assert dv.verdict(result) == "OPEN (2 excesses, each on signoff/pending)"


@pytest.mark.parametrize("reverse", [False, True], ids=["tight-first", "wide-first"])
def test_of_two_globs_on_one_excess_the_one_below_it_is_stale(tmp_path, reverse):
    entries = [entry("xdut.xm", "gate-source", 5.59), entry("xdut.*", "gate-source", 5.6)]
    path = open_list(tmp_path, *(entries[::-1] if reverse else entries), entry("xdut.xm", "gate-body", 5.65))
    result = with_list(two_gate_excesses(), path)
    assert result.unlisted == []
    assert [e.pattern for e in result.stale] == ["xdut.xm"] and result.stale[0].bound == 5.59
    assert dv.verdict(result) == "FAIL (1 entry of signoff/pending under which nothing is past)"


def test_the_made_up_open_list_is_read():
    entries, failures = dv.open_entries(MADE_UP_LIST, "lidar_pulse")
    assert failures == []
    assert entries == [dv.OpenEntry("*.xpf.xma?p0", "drain junction forward", 0.61, "pending_made_up:4"),
                       dv.OpenEntry("xdut.xpf.xcf?", "c0-c1", 5.01, "pending_made_up:4")]
    assert dv.open_entries(EMPTY_LIST, "lidar_pulse") == ([], [])

    # the filter's floating node 0.60 V over HB and C_f at 5.003 V stand open
    pfet = device("xdut.xpf.xmasp0", PFET, "xdut.xpf.as", "xdut.ds", "hb", "hb")
    cap = device("xdut.xpf.xcfs", CAP, "xdut.xpf.fs", "hs")
    found = waves(hb=[10.0, 10.0], hs=[5.0, 5.0], **{"xdut.xpf.as": [10.0, 10.6], "xdut.ds": [5.0, 5.0],
                                                     "xdut.xpf.fs": [10.0, 10.003]})
    result = with_list(judged([pfet, cap], (RUN_B, found)), MADE_UP_LIST)
    assert {(e.device.name, e.quantity) for e in result.excesses} == {("xdut.xpf.xmasp0", "drain junction forward"),
                                                                     ("xdut.xpf.xcfs", "c0-c1")}
    assert dv.verdict(result) == "OPEN (2 excesses, each on signoff/pending)"


def test_the_projects_open_list_is_read_by_default():
    result = dv.check(LIDAR, runs=[])
    assert result.errors == ["no runs to judge"]
    assert result.entries and all(e.where.startswith("pending:") for e in result.entries)


@pytest.mark.parametrize("reason, message", [
    (entry("*.x", "gate-sauce", 2), "pending:1: 'gate-sauce' is no quantity of the check"),
    ("[device voltages open: *.x gate-source 2 V]", "pending:1: an entry of the form [device voltages open: GLOB "
                                                    "QUANTITY up to X V] is not read"),
    ("[device voltages open: *.x gate-source up to 2,1 V]", "pending:1: an entry of the form"),
    ("[device voltages open:*.x gate-source up to 2 V]", "pending:1: an entry of the form"),
], ids=["unknown-quantity", "no-up-to", "decimal-comma", "no-space"])
def test_an_entry_that_cannot_be_read_fails(tmp_path, reason, message):
    # beside an entry that covers the one excess, which alone would stand open
    path = open_list(tmp_path, entry("xdut.xpf.xcf?", "c0-c1", 5.6) + " " + reason)
    entries, failures = dv.open_entries(path, "lidar_pulse")
    assert [e.pattern for e in entries] == ["xdut.xpf.xcf?"]
    assert len(failures) == 1 and failures[0].startswith(message)
    result = with_list(across_caps(xpf=5.6), path)
    assert not result.open and not result.passed
    assert dv.verdict(result) == "FAIL (1 finding it could not judge)"
    assert dv.check(LIDAR, runs=[], pending=path).errors == [failures[0], "no runs to judge"]


def test_a_missing_open_list_fails(tmp_path):
    path = tmp_path / "pending"
    assert dv.open_entries(path, "lidar_pulse") == ([], [f"the open list {path} is missing"])
    result = with_list(across_caps(xpf=5.0), path)
    assert dv.verdict(result) == "FAIL (1 finding it could not judge)"
    assert dv.check(LIDAR, runs=[], pending=path).errors == [f"the open list {path} is missing", "no runs to judge"]


def mun1_in_two_benches():
    one = device("xdut.xli.xmun1", NFET, "xdut.xli.ub", "xdut.xli.el", "0", "0")
    return judged([one], (RUN_SWITCH, waves(**{"xdut.xli.ub": [0.0, -0.69], "xdut.xli.el": [0.0, 0.0]})),
                  (RUN_START, waves(**{"xdut.xli.ub": [0.0, -0.93], "xdut.xli.el": [0.0, 0.0]})))


@pytest.mark.parametrize("bound, verdict", [
    (0.93, "OPEN (2 excesses, each on signoff/pending)"),
    (0.929, "FAIL (1 excess not on signoff/pending, 1 entry of signoff/pending under which nothing is past)"),
])
def test_an_entry_for_one_bench_covers_that_bench_alone(tmp_path, bound, verdict):
    path = open_list(tmp_path, entry("xdut.xli.xmun1", "drain junction forward", 0.69),
                     f"[device voltages open: xdut.xli.xmun? drain junction forward up to {bound} V in startup]")
    entries, failures = dv.open_entries(path, "lidar_pulse")
    assert failures == [] and [e.bench for e in entries] == [None, "startup"]
    assert entries[1].text == f"xdut.xli.xmun? drain junction forward up to {bound:g} V in startup (pending:2)"
    result = with_list(mun1_in_two_benches(), path)
    assert dv.verdict(result) == verdict
    assert result.cover(next(e for e in result.excesses if e.bench == "switching")).bench is None


@pytest.mark.parametrize("order", [0, 1], ids=["scoped-first", "unscoped-first"])
def test_an_entry_for_one_bench_does_not_cover_another(tmp_path, order):
    # the startup entry's bound is past the switching figure, but it names the other bench
    reasons = ["[device voltages open: xdut.xli.xmun1 drain junction forward up to 0.93 V in startup]",
               "[device voltages open: xdut.xli.xmun1 gate-source up to 5.6 V in switching]"]
    path = open_list(tmp_path, *(reasons if order == 0 else reasons[::-1]))
    result = with_list(mun1_in_two_benches(), path)
    assert [(e.bench, e.quantity) for e in result.unlisted] == [("switching", "drain junction forward")]
    assert [e.bench for e in result.stale] == ["switching"]


@pytest.mark.parametrize("reason, message", [
    ("[device voltages open: *.x gate-source up to 2 V in nowhere]", "'nowhere' is none of the check's benches"),
    ("[device voltages open: *.x gate-source up to 2 V in]", "an entry of the form"),
    ("[device voltages open: *.x gate-source up to 2 V startup]", "an entry of the form"),
], ids=["unknown-bench", "no-bench", "no-in"])
def test_an_entry_with_a_garbled_bench_fails(tmp_path, reason, message):
    entries, failures = dv.open_entries(open_list(tmp_path, reason), "lidar_pulse")
    assert entries == [] and len(failures) == 1 and message in failures[0]


@pytest.mark.parametrize("line", ["# [device voltages open: *.x gate-source 2 V]",
                                  "   # unbuilt:made_up:1  " + entry("xdut.xpf.xcf?", "c0-c1", 5.6)],
                         ids=["garbled", "indented"])
def test_a_commented_line_that_mentions_the_mark_is_not_read(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(line + "\n")
    assert dv.open_entries(path, "lidar_pulse") == ([], [])
    assert dv.verdict(with_list(across_caps(xpf=5.0), path)) == "PASS"


def test_an_entry_cannot_hold_a_clamps_figure_under_ramps(tmp_path):
    # that figure is never judged, so an entry naming its quantity is not read and one on the judged name is stale
    result = judged([CLAMP], (RUN_SLEW, waves(**{"xdut.ds": [0.0, -0.7], "hs": [0.0, 0.0]})))
    assert dv.open_entries(open_list(tmp_path, entry("*.xmcl?", dv.RAMP_FORWARD, 0.7)), "lidar_pulse")[1]
    path = open_list(tmp_path, entry("*.xmcl?", "drain junction forward", 0.7))
    assert dv.verdict(with_list(result, path)) == "FAIL (1 entry of signoff/pending under which nothing is past)"


@pytest.mark.parametrize("reason", ["[ device voltages open: *.x gate-source up to 2 V]",
                                    "device voltages open: *.x gate-source up to 2 V"],
                         ids=["space-after-bracket", "no-brackets"])
def test_a_row_that_mentions_the_mark_outside_the_entry_form_fails(tmp_path, reason):
    assert dv.open_entries(open_list(tmp_path, reason), "lidar_pulse")[1]


def test_an_open_list_that_is_not_text_fails_as_a_finding(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"made_up:row:1  \xff\xfe [device voltages open: *.x gate-source up to 2 V]\n")
    assert dv.open_entries(path, "lidar_pulse")[1]


# ngspice: the receiver before swing control, and the committed design

@pytest.fixture(scope="module")
def before(tmp_path_factory):
    """The receiver bench at ff_m40, HS = 5 V on the receiver before swing control: one run for the real case
    and the hand figures."""
    folder = tmp_path_factory.mktemp("before_swing_control")
    run = dv.Run("receiver", CORNERS["ff_m40"], 5.0)
    result = dv.check(LIDAR, cells=BEFORE, runs=[run], jobs=1, folder=folder, pending=EMPTY_LIST)
    return result, folder / run.folder / dv.RAW


@pytest.mark.spice
def test_the_receiver_before_swing_control_fails_at_ff_m40(before):
    result, _ = before
    print(dv.report(LIDAR, result, "tests/test_device_voltages.py"))
    assert result.errors == [] and result.entries == []
    assert not result.passed and not result.open
    assert dv.verdict(result).startswith("FAIL (")
    excesses = {(e.device.name, e.quantity): e.figure.value for e in result.excesses}
    for pfet in ("xmbsp", "xmbrp", "xmasp1", "xmarp1"):
        assert excesses[(f"xdut.xpf.{pfet}", "gate-source")] == pytest.approx(5.84, abs=0.05), pfet
    for load in ("xrs", "xrr"):
        assert excesses[(f"xdut.xls.{load}", "r0-r1")] > 5.0
    # D pulled onto the clamps at a fixed HS: their drain junctions are judged
    for clamp in ("xmcls", "xmclr"):
        assert excesses[(f"xdut.xpf.{clamp}", "drain junction forward")] > 0.3
    # nothing on the gates of the nfets, whose sources sit at HS
    assert not any(name.startswith("xdut.xpf.xmb") and name.endswith("n") and quantity == "gate-source"
                   for name, quantity in excesses)


@pytest.mark.spice
def test_the_pairs_drain_at_rest_sits_at_hb(before):
    """MS at HS = 5 V at rest: source and body at GND, drain at HB = HS + vboot = 10.0 V through the load."""
    result, raw = before
    hb = 5.0 + LIDAR.vboot
    found = dv.read_raw(raw)
    rest = (found.time > 5e-9) & (found.time < 9.9e-9)  # after the start-up reset at 1 ns settles, before SET at 10 ns
    at_rest = dv.Waves(found.time[rest], {node: v[rest] for node, v in found.voltages.items()}, raw)
    ms = result.devices["xdut.xls.xms"]
    figures, missing = dv.measure([ms], at_rest, result.runs[0])
    assert missing == []
    assert figures[("xdut.xls.xms", "drain-source")].value == pytest.approx(hb, abs=0.010)
    assert figures[("xdut.xls.xms", "drain junction reverse")].value == pytest.approx(hb, abs=0.010)
    assert figures[("xdut.xls.xms", "drain junction forward")].value == pytest.approx(-hb, abs=0.010)
    # its gate's whole transient: SET's pulse of VDD
    assert result.figures[("xdut.xls.xms", "gate-source")].value == pytest.approx(CORNERS["ff_m40"].vdd, abs=0.001)


@pytest.fixture(scope="module")
def idle(tmp_path_factory):
    """The idle bench at tt_27, HS = 5 V on the block: the one short run of the block's benches here. The whole
    plan runs in make check-voltages."""
    folder = tmp_path_factory.mktemp("idle")
    (run,) = [run for run in dv.plan(LIDAR) if (run.bench, run.corner.name, run.hs) == ("idle", "tt_27", 5.0)]
    result = dv.check(LIDAR, runs=[run], jobs=1, folder=folder, pending=EMPTY_LIST)
    return result, folder / run.folder / dv.RAW


@pytest.mark.spice
def test_the_block_runs_on_the_idle_bench(idle):
    result, _ = idle
    assert result.errors == [], result.errors
    clamps = {name for name, device in result.devices.items() if device.clamp and device.terminals["s"] != "0"}
    assert clamps == {"xdut.xhi.xrx.xpf.xmcls", "xdut.xhi.xrx.xpf.xmclr", "xdut.xhi.xrx.xpf.xmchs",
                      "xdut.xhi.xrx.xpf.xmchr", "xdut.xli.xmdch", "xdut.xli.xer.x0"}
    # at a fixed HS and supplies every clamp's forward figure is judged
    assert not any(quantity == dv.RAMP_FORWARD for _, quantity in result.figures)
    assert {excess.bench for excess in result.excesses} <= {"idle"}


def settled_states(found, vdd, hold=20e-9):
    """{inputs high: (start, stop)}: the last 4 ns of each stretch of at least hold in which HI and LI stay at
    one rail, read from the run itself so that the bench's timeline can move."""
    high = (found.voltage("hi") > vdd - 0.01) & (found.voltage("li") > vdd - 0.01)
    low = (np.abs(found.voltage("hi")) < 0.01) & (np.abs(found.voltage("li")) < 0.01)
    states = {}
    for level, mask in ((True, high), (False, low)):
        edges = np.flatnonzero(np.diff(mask.astype(int))) + 1
        for begin, end in zip(np.r_[0, edges], np.r_[edges, len(mask)]):
            if mask[begin] and found.time[end - 1] - found.time[begin] >= hold:
                states[level] = (found.time[end - 1] - 4e-9, found.time[end - 1])
    return states


@pytest.mark.spice
@pytest.mark.parametrize("inputs_high, blocking, conducting", [
    (False, ("xdut.xhi.xrx.xho.xmp4", "xdut.xli.xlo.xmp4"), ("xdut.xhi.xrx.xho.xmn4", "xdut.xli.xlo.xmn4")),
    (True, ("xdut.xhi.xrx.xho.xmn4", "xdut.xli.xlo.xmn4"), ("xdut.xhi.xrx.xho.xmp4", "xdut.xli.xlo.xmp4")),
], ids=["inputs-low", "inputs-high"])
def test_the_output_stages_block_the_whole_swing_at_rest(idle, inputs_high, blocking, conducting):
    """By hand: HO swings vboot = 5 V over HS and LO swings VCC = 5 V, so the output device that is off holds
    the whole swing across drain and source and across its drain junction, and the one that is on holds none."""
    result, raw = idle
    found = dv.read_raw(raw)
    states = settled_states(found, CORNERS["tt_27"].vdd)
    assert set(states) == {False, True}, "the idle bench holds the inputs low and high for 20 ns each"
    start, stop = states[inputs_high]
    window = (found.time >= start) & (found.time <= stop)
    waves_in = dv.Waves(found.time[window], {node: v[window] for node, v in found.voltages.items()}, raw)
    figures, missing = dv.measure([result.devices[name] for name in blocking + conducting], waves_in, result.runs[0])
    assert missing == []
    for name in blocking:
        assert figures[(name, "drain-source")].value == pytest.approx(5.0, abs=0.010), name
        assert figures[(name, "drain junction reverse")].value == pytest.approx(5.0, abs=0.010), name
    for name in conducting:
        assert figures[(name, "drain-source")].value < 0.010, name


# an entry covers the configuration of its row

def rows_list(tmp_path, *keys):
    """A made-up open list with one C_f entry under each row key."""
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  made up: {entry('xdut.xpf.xcf?', 'c0-c1', 5.6)}\n" for key in keys))
    return path


@pytest.mark.parametrize("key, read", [("lidar_pulse:spec:idle_current", True), ("lidar_*:spec:x", True),
                                       ("unbuilt:cell:pulse_filter", True), ("motor_predriver:spec:x", False),
                                       ("lidar_pulse_2:spec:x", False), ("lidar:spec:x", False)],
                         ids=["own", "glob", "project", "other", "longer-name", "shorter-name"])
def test_an_entry_under_a_row_of_one_configuration_covers_that_one_alone(tmp_path, key, read):
    path = rows_list(tmp_path, key)
    entries, failures = dv.open_entries(path, "lidar_pulse")
    assert failures == [] and len(entries) == (1 if read else 0)
    result = with_list(across_caps(xpf=5.6), path)
    assert dv.verdict(result) == ("OPEN (1 excess, each on signoff/pending)" if read
                                  else "FAIL (1 excess not on signoff/pending)")


@pytest.mark.parametrize("order", [0, 1], ids=["other-first", "own-first"])
def test_an_entry_of_another_configuration_is_neither_cover_nor_stale(tmp_path, order):
    keys = ["motor_predriver:spec:x", "lidar_pulse:spec:y"]
    path = rows_list(tmp_path, *(keys if order == 0 else keys[::-1]))
    entries, failures = dv.open_entries(path, "lidar_pulse")
    assert failures == [] and [e.where for e in entries] == [f"pending:{2 - order}"]
    result = with_list(across_caps(xpf=5.0), path)
    assert dv.verdict(result) == "FAIL (1 entry of signoff/pending under which nothing is past)"
    assert [e.where for e in result.stale] == [f"pending:{2 - order}"]


@pytest.mark.parametrize("key", ["nokey", ":spec:x"], ids=["no-colon", "empty-name"])
def test_an_entry_under_no_row_key_fails(tmp_path, key):
    entries, failures = dv.open_entries(rows_list(tmp_path, key), "lidar_pulse")
    assert entries == [] and len(failures) == 1 and "an entry stands under no row" in failures[0]
