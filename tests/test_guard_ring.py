"""Tests of the guard-ring check on own cases and on the HO buffer layout, whole and with its planted fault."""

from __future__ import annotations

import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from predriver.checks import guard_ring
from predriver.checks.guard_ring import check, main

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases import guard_ring_cases as cases  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
BOX = "deep n-well (0.000, 0.000)-(20.000, 20.000) um"
GENERATOR = "predriver.layout.ho_buffer"
GENERATOR_FILE = REPO / "predriver" / "layout" / "ho_buffer.py"
FAULT = REPO / "tests" / "faults" / "guard_ring_removed.patch"
BUILD_TIMEOUT_S = 300


def write(tmp_path, *domains, name="case.gds", **kwargs):
    return cases.write_case(tmp_path / name, list(domains), **kwargs)


def assert_fails_with(failures, *wanted):
    assert failures, "the check passed a layout that must fail"
    for text in wanted:
        assert any(text in f for f in failures), f"no failure says {text!r}: {failures}"


# good case and removed rings

def test_good_case_passes(tmp_path, capsys):
    path = write(tmp_path, cases.good())
    assert check(path) == []
    assert main([path]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "guard ring: PASS"
    assert any(BOX in line and "tied to HB" in line for line in lines)


@pytest.mark.parametrize("domain, message", [
    (cases.good(nwell=cases.Ring(present=False)), "no n-well ring"),
    (cases.good(ntap=cases.Ring(present=False)), "n+ tap ring missing or open"),
    (cases.good(ptap=cases.Ring(present=False)), "p+ substrate ring missing or open"),
], ids=["nwell", "ntap", "ptap"])
def test_removed_ring_fails(tmp_path, capsys, domain, message):
    path = write(tmp_path, domain)
    failures = check(path)
    assert_fails_with(failures, f"{BOX}: {message}")
    assert main([path]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("guard ring: FAIL (")


def test_layout_without_deep_nwell_fails(tmp_path):
    assert_fails_with(check(write(tmp_path, cases.good(dnw=False))), "no deep n-well")


def test_nwell_over_whole_deep_nwell_fails(tmp_path):
    failures = check(write(tmp_path, cases.good(nwell_fill=True)))
    assert_fails_with(failures, "no isolated p-well")


# ring gaps, abutting and one grid step

RING_FIELDS = {
    "nwell": ("nwell", None, "n-well ring open at"),
    "ntap": ("ntap", "HB", "n+ tap ring missing or open"),
    "ptap": ("ptap", "GND", "p+ substrate ring missing or open"),
}


def with_ring(kind, **ring_fields):
    field_name, label, _ = RING_FIELDS[kind]
    return cases.good(**{field_name: cases.Ring(label=label, **ring_fields)})


@pytest.mark.parametrize("kind", list(RING_FIELDS))
def test_ring_of_abutting_pieces_passes(tmp_path, kind):
    assert check(write(tmp_path, with_ring(kind, gap_um=0.0))) == []


@pytest.mark.parametrize("kind", list(RING_FIELDS))
def test_ring_with_one_grid_step_gap_fails(tmp_path, kind):
    failures = check(write(tmp_path, with_ring(kind, gap_um=cases.GRID_UM)))
    assert_fails_with(failures, f"{BOX}: {RING_FIELDS[kind][2]}")


def test_nwell_gap_is_located(tmp_path):
    failures = check(write(tmp_path, with_ring("nwell", gap_um=cases.GRID_UM)))
    # cut across the DNW's top edge
    assert_fails_with(failures, "n-well ring open at (10.000, 19.999)-(10.005, 20.001) um")


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_tap_ring_closed_only_at_a_corner_fails(tmp_path, kind):
    failures = check(write(tmp_path, with_ring(kind, corner_only=True)))
    assert_fails_with(failures, RING_FIELDS[kind][2])


def test_nwell_one_grid_step_outside_edge_passes(tmp_path):
    assert check(write(tmp_path, cases.good(nwell_out=cases.GRID_UM))) == []


def test_nwell_ending_at_deep_nwell_edge_fails(tmp_path):
    failures = check(write(tmp_path, cases.good(nwell_out=0.0)))
    assert_fails_with(failures, "n-well ring open at (-0.001, -0.001)-(20.001, 20.001) um")


def test_ntap_ring_one_grid_step_in_nwell_passes(tmp_path):
    # The n+ ring starts 0.3 um inside the DNW edge, so this n-well holds a closed 0.005 um band of it.
    # The tap's enclosure is left to DRC.
    assert check(write(tmp_path, cases.good(nwell_in=0.305))) == []


def test_ntap_ring_outside_nwell_fails(tmp_path):
    failures = check(write(tmp_path, cases.good(nwell_in=0.300)))
    assert_fails_with(failures, "n+ tap ring missing or open")


# ties to HB and GND

@pytest.mark.parametrize("domain, messages", [
    (cases.good(ntap=cases.Ring(label="HB", contacts=False)), ["n+ tap ring not tied to HB"]),
    (cases.good(ntap=cases.Ring(label="HB", label_detached=True)), ["n+ tap ring not tied to HB"]),
    (cases.good(ntap=cases.Ring(label=None)), ["n+ tap ring not tied to HB"]),
    (cases.good(ntap=cases.Ring(label="HS")), ["n+ tap ring not tied to HB (its net carries HS)"]),
    (cases.good(ptap=cases.Ring(label="GND", contacts=False)), ["p+ ring not tied to GND"]),
    (cases.good(ptap=cases.Ring(label="VSS")), ["p+ ring not tied to GND (its net carries VSS)"]),
    (cases.good(ntap=cases.Ring(label="GND"), ptap=cases.Ring(label="HB")),
     ["n+ tap ring not tied to HB (its net carries GND)", "p+ ring not tied to GND (its net carries HB)"]),
    (cases.good(short_rings=True),
     ["n+ tap ring not tied to HB (its net carries GND, HB)", "p+ ring not tied to GND (its net carries GND, HB)"]),
], ids=["ntap-no-contacts", "ntap-label-detached", "ntap-no-label", "ntap-HS", "ptap-no-contacts",
        "ptap-VSS", "HB-GND-swapped", "rings-shorted"])
def test_ring_not_tied_fails(tmp_path, domain, messages):
    failures = check(write(tmp_path, domain))
    assert_fails_with(failures, *[f"{BOX}: {m}" for m in messages])


@pytest.mark.parametrize("layer", [(67, 5), (67, 16), (67, 20), (68, 5), (68, 16), (68, 20)])
def test_label_on_each_accepted_layer_passes(tmp_path, layer):
    domain = cases.good(ntap=cases.Ring(label="HB", label_layer=layer),
                        ptap=cases.Ring(label="GND", label_layer=layer))
    assert check(write(tmp_path, domain)) == []


def test_label_on_other_layer_fails(tmp_path):
    domain = cases.good(ntap=cases.Ring(label="HB", label_layer=(235, 4)))
    assert_fails_with(check(write(tmp_path, domain)), "n+ tap ring not tied to HB")


def test_lower_case_label_fails(tmp_path):
    domain = cases.good(ntap=cases.Ring(label="hb"))
    assert_fails_with(check(write(tmp_path, domain)), "n+ tap ring not tied to HB")


def test_domain_in_subcell_with_labels_in_top_passes(tmp_path):
    path = cases.write_hierarchical_case(tmp_path / "h.gds", cases.good(), labels_in_top=True)
    assert check(path) == []


def test_labels_only_in_subcell_fail(tmp_path):
    # only top-cell labels count
    path = cases.write_hierarchical_case(tmp_path / "h.gds", cases.good(), labels_in_top=False)
    assert_fails_with(check(path), "n+ tap ring not tied to HB", "p+ ring not tied to GND")


# two deep n-wells, bad one first and last

BAD = {
    "ntap-removed": (dict(ntap=cases.Ring(present=False)), "n+ tap ring missing or open"),
    "ptap-gap": (dict(ptap=cases.Ring(label="GND", gap_um=cases.GRID_UM)), "p+ substrate ring missing or open"),
    "HS-label": (dict(ntap=cases.Ring(label="HS")), "n+ tap ring not tied to HB"),
}


@pytest.mark.parametrize("bad", list(BAD))
@pytest.mark.parametrize("bad_first", [True, False], ids=["bad-then-good", "good-then-bad"])
@pytest.mark.parametrize("drawn_reversed", [False, True], ids=["drawn-in-order", "drawn-reversed"])
def test_two_deep_nwells_one_bad_fails(tmp_path, bad, bad_first, drawn_reversed):
    changes, message = BAD[bad]
    left, right = (0.0, 40.0)
    bad_x, good_x = (left, right) if bad_first else (right, left)
    domains = [cases.good(x0=bad_x, **changes), cases.good(x0=good_x)]
    if drawn_reversed:
        domains.reverse()
    failures = check(write(tmp_path, *domains))
    bad_box = f"deep n-well ({bad_x:.3f}, 0.000)-({bad_x + 20:.3f}, 20.000) um"
    good_box = f"deep n-well ({good_x:.3f}, 0.000)-({good_x + 20:.3f}, 20.000) um"
    assert_fails_with(failures, f"{bad_box}: {message}")
    assert not any(good_box in f for f in failures), failures


def test_two_good_deep_nwells_pass(tmp_path):
    assert check(write(tmp_path, cases.good(), cases.good(x0=40.0))) == []


# inputs that can't be checked

def test_missing_file_fails(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")
    assert_fails_with(check(path), "GDS file not found")
    assert main([path]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("guard ring: FAIL (")


def test_directory_fails(tmp_path):
    assert_fails_with(check(tmp_path), "not a file")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(20261222).randbytes(4096))
    assert_fails_with(check(path), "not a GDS file")


def test_random_bytes_after_gds_header_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(guard_ring.GDS_HEADER + random.Random(7).randbytes(4096))
    assert_fails_with(check(path), "cannot read GDS")


def test_truncated_gds_fails(tmp_path):
    whole = Path(write(tmp_path, cases.good()))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    failures = check(cut)
    assert failures
    assert any("cannot read GDS" in f for f in failures), failures


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    assert_fails_with(check(path), "not a GDS file")


def test_gds_without_cells_fails(tmp_path):
    path = cases.write_empty(tmp_path / "empty.gds")
    assert_fails_with(check(path), "no cells in")


def test_wrong_top_cell_name_fails(tmp_path, capsys):
    path = write(tmp_path, cases.good())
    assert_fails_with(check(path, cell="nocell"), "no cell named nocell")
    assert main(["--cell", "nocell", path]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("guard ring: FAIL (")


def test_right_top_cell_name_passes(tmp_path):
    path = write(tmp_path, cases.good(), top="blk")
    assert check(path, cell="blk") == []
    assert main(["--cell", "blk", path]) == 0


def test_several_top_cells_without_cell_name_fail(tmp_path):
    path = write(tmp_path, cases.good(), extra_cells=("stray",))
    assert_fails_with(check(path), "several top cells")
    assert check(path, cell="guard_ring_case") == []


def test_crash_inside_check_is_a_failure(tmp_path, monkeypatch):
    def broken(*_):
        raise ValueError("planted in the test")
    monkeypatch.setattr(guard_ring, "_check_cell", broken)
    assert_fails_with(check(write(tmp_path, cases.good())), "could not run", "planted in the test")


# command line

def test_no_file_given_fails(capsys):
    assert main([]) != 0
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("guard ring: FAIL (")


def test_unknown_option_fails(capsys):
    assert main(["--nope"]) != 0
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("guard ring: FAIL (")


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_file_of_two_fails(tmp_path, capsys, bad_first):
    good = write(tmp_path, cases.good(), name="good.gds")
    bad = write(tmp_path, cases.good(ptap=cases.Ring(present=False)), name="bad.gds")
    files = [bad, good] if bad_first else [good, bad]
    assert main(files) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-1] == "guard ring: FAIL (1 finding in 1 of 2 files)"
    assert any(line.startswith(f"{bad}: {BOX}: p+ substrate ring missing or open") for line in out)


def test_command_line_module_runs(tmp_path):
    path = write(tmp_path, cases.good(ntap=cases.Ring(present=False)))
    run = subprocess.run([sys.executable, "-m", "predriver.checks.guard_ring", path],
                         cwd=REPO, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1, run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("guard ring: FAIL (")
    assert "Traceback" not in run.stderr


# built HO buffer and its planted fault

def _require(path: Path, what: str) -> None:
    assert path.is_file(), (f"{what} {path.relative_to(REPO)} does not exist yet: the built-layout "
                            f"guard-ring test cannot run and fails until it does")


def _sizing(tmp_path: Path) -> Path:
    path = tmp_path / "sizing_sample.json"
    path.write_text(json.dumps(cases.HO_BUFFER_SIZING, indent=2))
    return path


def _build(root: Path, sizing: Path, out: Path) -> None:
    env = dict(os.environ, PYTHONPATH=str(root))
    run = subprocess.run([sys.executable, "-m", GENERATOR, str(sizing), str(out)], cwd=root, env=env,
                         capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    assert run.returncode == 0, (f"python -m {GENERATOR} failed in {root} (exit {run.returncode}):\n"
                                 f"{run.stdout[-2000:]}\n{run.stderr[-3000:]}")
    assert out.is_file(), f"python -m {GENERATOR} wrote no {out}"


def test_built_ho_buffer_passes(tmp_path, capsys):
    _require(GENERATOR_FILE, "the layout generator")
    out = tmp_path / "ho_buffer.gds"
    _build(REPO, _sizing(tmp_path), out)
    assert check(out) == []
    assert main([str(out)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "guard ring: PASS"


def test_guard_ring_removed_fault_fails(tmp_path):
    _require(GENERATOR_FILE, "the layout generator")
    _require(FAULT, "the planted fault")
    assert shutil.which("patch"), "the program patch is not on PATH: the fault cannot be applied"
    copy = tmp_path / "repo"
    shutil.copytree(REPO / "predriver", copy / "predriver",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"patch -p1 {FAULT.name} failed:\n{applied.stdout}\n{applied.stderr}"
    # The build must import the patched copy, because the repository's package draws no fault.
    probe = subprocess.run([sys.executable, "-c", f"import {GENERATOR} as m; print(m.__file__)"],
                           cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                           capture_output=True, text=True, timeout=120)
    assert probe.returncode == 0, probe.stderr[-3000:]
    assert Path(probe.stdout.strip()).resolve().is_relative_to(copy.resolve()), probe.stdout
    out = tmp_path / "ho_buffer_fault.gds"
    _build(copy, _sizing(tmp_path), out)
    failures = check(out)
    assert failures, "the guard-ring check passed the layout built with guard_ring_removed.patch"
    assert all(f.startswith("deep n-well") or f.startswith("no deep n-well") for f in failures), failures
    assert any(f.endswith("no n-well ring over its edge") for f in failures), failures
