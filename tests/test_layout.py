"""Tests of the HO buffer layout's sizing checks and pins, on a sizing from the committed device facts."""

import copy
import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from predriver import config, paths
from predriver.facts import buffer as buffer_facts
from predriver.layout import ho_buffer, tech
from predriver.layout.ho_buffer import SizingError
from predriver.sizing import buffer

CASES = Path(__file__).resolve().parent / "cases" / "devices"
LIDAR = config.load(paths.config_file("lidar_pulse"))
FACTS = {corner.name: buffer_facts.read(CASES / f"{corner.name}.json") for corner in LIDAR.corners}
SIZING = {"generated_by": "tests/test_layout.py", "config": LIDAR.name, "cell": "ho_buffer", "l_um": LIDAR.l_um,
          "stages": [dataclasses.asdict(stage) for stage in buffer.stages(LIDAR, FACTS)]}


def changed(edit):
    sizing = copy.deepcopy(SIZING)
    edit(sizing)
    return sizing


def fails(sizing, words):
    with pytest.raises(SizingError, match=words):
        ho_buffer.read_sizing(sizing)


def test_read_sizing_of_the_committed_facts():
    cell, l_um, stages = ho_buffer.read_sizing(SIZING)
    assert (cell, l_um, len(stages)) == ("ho_buffer", 0.5, 4)
    assert (stages[-1].wn, stages[-1].nfn, stages[-1].wp, stages[-1].nfp) == (4.59, 8, 4.74, 17)


@pytest.mark.parametrize("key", ["l_um", "stages"])
def test_missing_top_key_fails(key):
    fails(changed(lambda s: s.pop(key)), f"the key '{key}' is missing")


@pytest.mark.parametrize("key", ho_buffer.STAGE_KEYS)
def test_missing_stage_key_fails(key):
    fails(changed(lambda s: s["stages"][1].pop(key)), rf"stage 2 .*the key '{key}' is missing")


@pytest.mark.parametrize("key, value", [("wf_n_um", 0.0), ("wf_p_um", -1.0), ("wf_n_um", 0.415), ("wf_p_um", 10.005)])
def test_width_out_of_range_fails(key, value):
    # 0.415 and 10.005 um lie one grid step past difftap.2 and the finger limit
    fails(changed(lambda s: s["stages"][0].update({key: value})), f"stage 1 .*{key} = ")


@pytest.mark.parametrize("key, value", [("wf_n_um", 0.42), ("wf_p_um", 10.0)])
def test_width_at_its_bound_passes(key, value):
    ho_buffer.read_sizing(changed(lambda s: s["stages"][0].update({key: value})))


def test_width_off_grid_fails():
    fails(changed(lambda s: s["stages"][0].update({"wf_n_um": 1.002})), "not on the 0.005 um grid")


@pytest.mark.parametrize("key, value, words", [
    ("nf_n", 0, "at least 1 finger"), ("nf_p", -2, "at least 1 finger"), ("nf_n", 2.0, "not a whole number"),
    ("nf_p", True, "not a whole number")])
def test_bad_finger_count_fails(key, value, words):
    fails(changed(lambda s: s["stages"][2].update({key: value})), words)


def test_broken_chain_fails():
    fails(changed(lambda s: s["stages"][2].update({"input": "n9"})), r"stage 3 \(s3\): input 'n9', but the chain brings 'n2'")


def test_first_stage_not_on_in_fails():
    fails(changed(lambda s: s["stages"][0].update({"input": "n0"})), "but the chain brings 'IN'")


def test_last_stage_not_on_out_fails():
    fails(changed(lambda s: s["stages"][-1].update({"output": "n4"})), "the last stage's output is 'n4'")


def test_stage_output_on_a_port_fails():
    fails(changed(lambda s: s["stages"][0].update({"output": "HB"})), "is a port or an earlier stage's net")


def test_draw_has_its_pins_labelled_on_metal():
    layout, top = ho_buffer.draw(SIZING)
    assert top.name == "ho_buffer"
    found = {}
    for metal, (text_layer, _) in tech.PIN_LAYERS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*getattr(tech, metal.upper()))))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                inside = not (drawn & db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
                found[shape.text.string] = (metal, inside)
    assert set(found) == {"IN", "OUT", "HB", "HS", "GND"}
    assert all(inside for _, inside in found.values()), found
    assert found["OUT"][0] == "met2" and found["HB"][0] == found["HS"][0] == found["IN"][0] == "met1"
