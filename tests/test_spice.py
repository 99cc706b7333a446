"""Tests of predriver.spice on the logs and tables of tests/cases/spice/ and on small decks without kit models."""

import math
from pathlib import Path

import pytest

from predriver import spice
from predriver.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases" / "spice"
LOG = (CASES / "measures.log").read_text()

# tau = 1 kOhm x 1 pF = 1 ns, and v(out) passes 0.5 V at 1.005 ns + tau ln 2
RC_DECK = """* RC step, tau = 1 ns
V1 in 0 pwl(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
meas tran t50 when v(out)=0.5 rise=1
let tau_ns = (t50 - 1.005n) / log(2) * 1e9
echo "tau_ns = $&tau_ns"
.endc
"""


# measures()

def test_measures_reads_consecutive_lines():
    # an earlier pattern ran one line's tail into the next and read every other line
    found = spice.measures("rise_ns = 1.25\nfall_ns = 2.5\ndelay_on_ns = 3e-1\n", ["rise_ns", "fall_ns", "delay_on_ns"])
    assert found == {"rise_ns": 1.25, "fall_ns": 2.5, "delay_on_ns": 0.3}


def test_measures_reads_ngspice_meas_lines_with_their_tail():
    found = spice.measures(LOG, ["qg_n", "qg_p", "qd_n", "rise_ns", "fall_ns"])
    assert found == {"qg_n": -8.18543e-14, "qg_p": 7.13978e-14, "qd_n": -2.97997e-14, "rise_ns": 1.25, "fall_ns": 2.5}


def test_measures_does_not_take_a_value_from_the_next_line():
    # a number alone on the next line is no value
    with pytest.raises(SpiceError, match="no value for glitch_v"):
        spice.measures(LOG, ["glitch_v"])


@pytest.mark.parametrize("name", [
    "qd_p",  # failed .meas
    "ho_delay_on_ns",  # never printed
    "delay_on_ns",  # nan
    "idle_ua",  # -inf
    "delay_off_ns",  # 1.2.3
    "skew_ns",  # 4.5ns, unit run on
])
def test_measures_fails_on_missing_nan_or_garbled(name):
    with pytest.raises(SpiceError, match=f"no value for {name}"):
        spice.measures(LOG, ["rise_ns", name], "case")


def test_measures_names_every_missing_figure():
    with pytest.raises(SpiceError, match="here: no value for a, b"):
        spice.measures("c = 1\n", ["a", "b", "c"], "here")


# table()

def test_table_reads_rows(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" 0 1e-3 \n 0.05 2e-3\n\n 0.1 3e-3\n")
    assert spice.table(path, 2) == [[0.0, 1e-3], [0.05, 2e-3], [0.1, 3e-3]]


def test_table_fails_on_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no"):
        spice.table(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("case, words", [
    ("iv_short.txt", "holds 2 rows, too few"),
    ("iv_garbled.txt", "iv_garbled.txt:4: not a row of numbers"),
    ("iv_three_columns.txt", "iv_three_columns.txt:3: 3 columns where 2 were written"),
])
def test_table_fails_on_broken_file(case, words):
    with pytest.raises(SpiceError, match=words):
        spice.table(CASES / case, 2)


def test_table_fails_on_wrong_column_count_asked(tmp_path):
    with pytest.raises(SpiceError, match="2 columns where 4 were written"):
        spice.table(CASES / "iv_three_columns.txt", 4)


# run()

def test_run_fails_without_ngspice_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(RC_DECK, tmp_path / "run")


@pytest.mark.spice
@pytest.mark.parametrize("deck, words", [
    # unknown subcircuit, exit 1
    ("* bad\nX1 a b nomodel\n.control\nop\n.endc\n", "unknown subckt"),
    # exit 0, error only in the log
    ("* bad\nR1 a 0 1k\nV1 a 0 1\n.control\nfoobar\nop\nprint v(a)\n.endc\n", "no such command"),
    ("* bad\nR1 a 0 {nowhere}\nV1 a 0 1\n.control\nop\n.endc\n", "Undefined parameter"),
], ids=["unknown-subckt", "bad-command-exit-0", "undefined-parameter"])
def test_run_fails_on_a_deck_with_an_error(tmp_path, deck, words):
    with pytest.raises(SpiceError, match=words):
        spice.run(deck, tmp_path / "run")


@pytest.mark.spice
def test_rc_deck_gives_its_figure_in_one_thread(tmp_path):
    folder = tmp_path / "rc"
    log = spice.run(RC_DECK, folder)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "deck.sp").read_text().rstrip().endswith(".end")
    tau_ns = spice.measures(log, ["tau_ns"])["tau_ns"]
    assert tau_ns == pytest.approx(1.0, rel=0.01)  # R C
    assert math.isclose(spice.measures(log, ["t50"])["t50"], 1.005e-9 + 1e-9 * math.log(2), rel_tol=0.01)


@pytest.mark.spice
def test_failed_measure_keeps_the_decks_failing_figure(tmp_path):
    # the deck's default stands when the edge never comes, and an unprinted figure fails
    deck = RC_DECK.replace("meas tran t50 when v(out)=0.5 rise=1", "let t50 = 10n\nmeas tran t50 when v(out)=2 rise=1")
    log = spice.run(deck, tmp_path / "run")
    assert spice.measures(log, ["tau_ns"])["tau_ns"] == pytest.approx((10 - 1.005) / math.log(2), rel=1e-4)
    with pytest.raises(SpiceError, match="no value for t60"):
        spice.measures(log, ["t60"])
