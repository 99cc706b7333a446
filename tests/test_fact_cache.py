"""Tests of the fact caches' keys on a scratch model tree, and of cache files that are garbled or cut short."""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from predriver import config, paths, spice
from predriver.facts import buffer as buffer_facts, cache, logic as logic_facts, receiver as receiver_facts

CASES = Path(__file__).resolve().parent / "cases"
LIDAR = config.load(paths.config_file("lidar_pulse"))
TT = config.Corner("tt_27", "tt", 27.0, 1.8)
BASE = dataclasses.replace(LIDAR, corners=(TT,))
PAIR_L_UM = 0.6  # the logic decks' pair, as sized for lidar_pulse


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    module: object
    case: Path
    error: type

    def facts(self, configuration, root, length=PAIR_L_UM):
        if self.module is buffer_facts:
            return buffer_facts.facts(configuration.corners, configuration.vboot, configuration.l_um, root, jobs=1)
        if self.module is logic_facts:
            return logic_facts.facts(configuration, root, length, jobs=1)
        return self.module.facts(configuration, root, jobs=1)

    def path(self, corner, configuration, root, length=PAIR_L_UM):
        if self.module is buffer_facts:
            return buffer_facts.path(corner, configuration.vboot, configuration.l_um, root)
        if self.module is logic_facts:
            return logic_facts.path(corner, configuration, root, length)
        return self.module.path(corner, configuration, root)

    def decks(self, corner, configuration, length=PAIR_L_UM):
        if self.module is buffer_facts:
            return buffer_facts.decks(corner, configuration.vboot, configuration.l_um)
        if self.module is logic_facts:
            return logic_facts.decks(corner, configuration, length)
        return self.module.decks(corner, configuration)

    def read(self, path, configuration):
        if self.module is receiver_facts:
            return receiver_facts.read(path, configuration.vboot, configuration.vboot_low)
        return self.module.read(path)

    def measured(self):
        """What measure() gives for tt_27: the committed case, as written before the cache adds units."""
        table = json.loads((self.case / "tt_27.json").read_text())
        table.pop("units", None)
        return table


KINDS = {
    "buffer": Kind("buffer", buffer_facts, CASES / "devices", buffer_facts.DeviceError),
    "receiver": Kind("receiver", receiver_facts, CASES / "receiver_facts", receiver_facts.FactError),
    "logic": Kind("logic", logic_facts, CASES / "logic_facts", logic_facts.FactError),
}


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A small model tree under a scratch PDK_ROOT: two sections, a nested include and the logic cells."""
    root = tmp_path / "pdk"
    combined = root / "sky130A" / "libs.tech" / "combined"
    files = {
        combined / "sky130.lib.spice": "* scratch model library\n.lib tt\n.param mc_switch=0\n"
                                       ".include continuous/models_tt.spice\n.endl tt\n\n"
                                       ".lib ss\n.include \"continuous/models_ss.spice\"\n.endl ss\n",
        combined / "continuous" / "models_tt.spice": "* tt models\n.include \"../corners/nested.spice\"\n",
        combined / "continuous" / "models_ss.spice": "* ss models\n",
        combined / "corners" / "nested.spice": "* nested models\n.param toxe_mult=1.0\n",
        root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice": "* logic cells\n",
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return combined


@pytest.fixture
def measured(monkeypatch):
    """measured(kind): replaces kind's measure() with one that logs (corner, texts, folder) and gives the case."""
    def fake(kind):
        log = []

        def measure(corner, *args):
            log.append((corner.name, args[-1], Path(args[-2])))
            return kind.measured()

        monkeypatch.setattr(kind.module, "measure", measure)
        return log

    return fake


def refuse_ngspice(monkeypatch, kind):
    """Puts back the real measure() and makes every start of ngspice fail the test."""
    def run(deck, folder):
        raise AssertionError("ngspice was started although the cache held the facts")

    monkeypatch.setattr(kind.module, "measure", MEASURES[kind.name])
    monkeypatch.setattr(spice, "run", run)


MEASURES = {name: kind.module.measure for name, kind in KINDS.items()}


# changes of each kind's inputs

def edit(path, text):
    def change(configuration, kit_root):
        target = kit_root / path
        target.write_text(target.read_text() + text)
        return configuration
    return change


def receiver_sizes(**change):
    return lambda configuration, kit_root: dataclasses.replace(
        configuration, receiver=dataclasses.replace(configuration.receiver, **change))


def corner_change(**change):
    return lambda configuration, kit_root: dataclasses.replace(
        configuration, corners=tuple(dataclasses.replace(corner, **change) for corner in configuration.corners))


def config_change(**change):
    return lambda configuration, kit_root: dataclasses.replace(configuration, **change)


def pair_length(configuration, kit_root):
    """The logic decks' pair at another length, with the configuration as it was."""
    return configuration, 1.0


def logic_cells(configuration, kit_root):
    path = kit_root.parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    path.write_text(path.read_text() + "* one more line\n")
    return configuration


SHARED = {
    "temperature": corner_change(temp=125.0),
    "section": corner_change(process="ss"),
    "nested-model-file": edit("corners/nested.spice", ".param toxe_mult=1.01\n"),
    "section-model-file": edit("continuous/models_tt.spice", "* edited\n"),
    "library-file": edit("sky130.lib.spice", "* edited\n"),
}
CHANGES = {
    "buffer": SHARED | {"length": config_change(l_um=0.6), "supply": config_change(vboot=5.5)},
    "receiver": SHARED | {
        "resistor-width": receiver_sizes(res_w_um=0.5), "gate-width": receiver_sizes(block_wn_um=0.5),
        "limiter-length": receiver_sizes(limiter_bias_l_um=10.0), "pair-width": receiver_sizes(pair_w_um=5.0),
        "latch-width": receiver_sizes(latch_wp_um=5.0), "low-supply": config_change(vdd_low=1.7),
        "corner-supply": corner_change(vdd=1.9)},
    "logic": SHARED | {
        "pair-width": receiver_sizes(pair_w_um=5.0), "line-cap": config_change(pulse=dataclasses.replace(
            LIDAR.pulse, stage_cap_side_um=6.0)),
        "low-supply": config_change(vdd_low=1.7), "low-top": config_change(vboot_low=4.4),
        "nominal-top": config_change(vboot=5.5), "corner-supply": corner_change(vdd=1.9),
        "logic-cells": logic_cells, "pair-length": pair_length},
}
CASES_OF_CHANGES = [(kind, change) for kind, changes in CHANGES.items() for change in changes]


@pytest.mark.parametrize("kind, change", CASES_OF_CHANGES, ids=[f"{kind}-{change}" for kind, change in CASES_OF_CHANGES])
def test_a_changed_input_misses_the_cache(kit, measured, tmp_path, kind, change):
    kind_ = KINDS[kind]
    log = measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")
    first = kind_.path(TT, BASE, tmp_path / "devices")
    assert [name for name, _, _ in log] == ["tt_27"] and first.is_file()

    changed = CHANGES[kind][change](BASE, kit)
    changed, length = changed if isinstance(changed, tuple) else (changed, PAIR_L_UM)
    kind_.facts(changed, tmp_path / "devices", length)
    assert [name for name, _, _ in log] == ["tt_27", "tt_27"]
    second = kind_.path(changed.corners[0], changed, tmp_path / "devices", length)
    assert second != first and second.is_file()
    assert second.parent == first.parent == tmp_path / "devices" / kind


@pytest.mark.parametrize("kind", list(KINDS))
def test_an_unchanged_input_hits_the_cache_without_ngspice(kit, measured, monkeypatch, tmp_path, kind):
    kind_ = KINDS[kind]
    measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")

    refuse_ngspice(monkeypatch, kind_)
    found = kind_.facts(BASE, tmp_path / "devices")
    assert found == {"tt_27": kind_.read(kind_.case / "tt_27.json", BASE)}


@pytest.mark.parametrize("kind", list(KINDS))
def test_a_model_file_outside_the_corner_section_does_not_miss(kit, measured, tmp_path, kind):
    kind_ = KINDS[kind]
    log = measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")
    (kit / "continuous" / "models_ss.spice").write_text("* ss models, edited\n")
    kind_.facts(BASE, tmp_path / "devices")
    assert len(log) == 1


@pytest.mark.parametrize("kind", list(KINDS))
def test_measure_gets_the_keyed_decks_and_a_run_folder_beside_the_file(kit, measured, tmp_path, kind):
    kind_ = KINDS[kind]
    log = measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")
    file = kind_.path(TT, BASE, tmp_path / "devices")
    (_, texts, folder), = log
    assert texts == kind_.decks(TT, BASE)
    assert file.name == f"tt_27-{cache.key(texts)[:16]}.json"
    assert re.fullmatch(r"tt_27-[0-9a-f]{16}\.json", file.name)
    assert folder == file.parent / "runs" / file.stem


@pytest.mark.parametrize("kind", list(KINDS))
def test_measure_runs_exactly_the_keyed_decks(kit, monkeypatch, tmp_path, kind):
    kind_ = KINDS[kind]
    ran = []

    def run(deck, folder):
        ran.append(deck)
        raise spice.SpiceError("stopped after the first deck")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="stopped after the first deck"):
        kind_.facts(BASE, tmp_path / "devices")
    assert ran == [next(iter(kind_.decks(TT, BASE).values()))]
    assert not list((tmp_path / "devices" / kind).glob("*.json"))


def test_logic_measure_runs_both_keyed_decks_in_order(kit, monkeypatch, tmp_path):
    ran = []

    def run(deck, folder):
        ran.append((deck, Path(folder).name))
        delays = logic_facts.read(CASES / "logic_facts" / "tt_27.json")
        return "".join(f"{name} = {delays[name]:.6e}\n" for name in logic_facts.FACTS)

    monkeypatch.setattr(spice, "run", run)
    logic_facts.facts(BASE, tmp_path / "devices", PAIR_L_UM, jobs=1)
    texts = logic_facts.decks(TT, BASE, PAIR_L_UM)
    assert ran == [(texts["nominal"], "nominal"), (texts["low"], "low")]


# garbled, cut or non-table cache files

def cut(text):
    return text[:len(text) // 2]


@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("damage, words", [
    (cut, "are garbled"),
    (lambda text: "}" + text, "are garbled"),
    (lambda text: "\x00\xff" * 8, "are garbled"),
    (lambda text: "[1, 2]\n", "are not a table"),
], ids=["cut", "garbled", "binary", "list"])
def test_a_damaged_cache_file_fails_naming_it(kit, measured, monkeypatch, tmp_path, kind, damage, words):
    kind_ = KINDS[kind]
    measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")
    file = kind_.path(TT, BASE, tmp_path / "devices")
    file.write_bytes(damage(file.read_text()).encode("latin-1"))

    refuse_ngspice(monkeypatch, kind_)
    label = "device" if kind == "buffer" else kind
    with pytest.raises(kind_.error, match=re.escape(f"{label} facts {file} {words}")):
        kind_.facts(BASE, tmp_path / "devices")


@pytest.mark.parametrize("kind, drop", [("buffer", "cd_p"), ("receiver", "low"), ("logic", "low"),
                                        ("logic", "stage_rise")])
def test_a_cache_file_cut_to_a_smaller_table_fails_naming_it(kit, measured, monkeypatch, tmp_path, kind, drop):
    kind_ = KINDS[kind]
    measured(kind_)
    kind_.facts(BASE, tmp_path / "devices")
    file = kind_.path(TT, BASE, tmp_path / "devices")
    table = json.loads(file.read_text())
    del table[drop]
    file.write_text(json.dumps(table))

    refuse_ngspice(monkeypatch, kind_)
    with pytest.raises(kind_.error, match=re.escape(f"{file}: ")):
        kind_.facts(BASE, tmp_path / "devices")


# files the decks reach

def test_reached_follows_the_section_and_its_nested_includes(kit):
    texts = {"one": f".lib {kit / 'sky130.lib.spice'} tt\n.temp 27\n"}
    assert list(cache.reached(texts)) == [(kit / name).resolve() for name in (
        "sky130.lib.spice", "continuous/models_tt.spice", "corners/nested.spice")]


def test_reached_takes_a_relative_path_from_the_including_files_folder(kit, tmp_path, monkeypatch):
    # a nested.spice in the working folder must not stand in for the one beside models_tt.spice
    elsewhere = tmp_path / "elsewhere" / "continuous"
    elsewhere.mkdir(parents=True)
    (elsewhere.parent / "corners").mkdir()
    (elsewhere.parent / "corners" / "nested.spice").write_text("* not the kit's\n")
    monkeypatch.chdir(elsewhere)
    files = cache.reached({"one": f".include {kit / 'continuous' / 'models_tt.spice'}\n"})
    assert files[(kit / "corners" / "nested.spice").resolve()].startswith(b"* nested models")
    assert (elsewhere.parent / "corners" / "nested.spice").resolve() not in files


def test_reached_reads_an_include_cycle_once(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".INCLUDE 'a.spice'\n")
    assert len(cache.reached({"one": f".inc {tmp_path / 'a.spice'}\n"})) == 2


def test_a_deck_naming_a_missing_file_fails_naming_it(tmp_path):
    missing = tmp_path / "gone.spice"
    with pytest.raises(spice.SpiceError, match=re.escape(f"the one deck names {missing}, which can't be read")):
        cache.key({"one": f".include {missing}\n"})


def test_a_missing_nested_file_fails_naming_it_and_its_includer(kit):
    (kit / "corners" / "nested.spice").unlink()
    with pytest.raises(spice.SpiceError, match=re.escape(
            f"{kit / 'continuous' / 'models_tt.spice'} names {kit / 'continuous' / '../corners/nested.spice'}")):
        cache.key({"one": f".lib {kit / 'sky130.lib.spice'} tt\n"})


def test_a_deck_naming_a_missing_section_fails(kit):
    with pytest.raises(spice.SpiceError, match=re.escape(f"{kit / 'sky130.lib.spice'} has no section ff")):
        cache.key({"one": f".lib {kit / 'sky130.lib.spice'} ff\n"})


def test_a_deck_naming_a_relative_path_fails():
    with pytest.raises(spice.SpiceError, match="the one deck names models.spice by a relative path"):
        cache.key({"one": ".include models.spice\n"})


def test_a_missing_logic_library_fails_the_key(kit, tmp_path):
    (kit.parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").unlink()
    with pytest.raises(RuntimeError, match="logic cell netlists .* are missing"):
        logic_facts.path(TT, BASE, tmp_path, PAIR_L_UM)


# the key itself

def test_key_follows_the_decks_the_spiceinit_and_ngspice(kit, monkeypatch):
    texts = {"one": f".lib {kit / 'sky130.lib.spice'} tt\n"}
    first = cache.key(texts)
    assert cache.key(dict(texts)) == first
    assert cache.key({"two": texts["one"]}) != first
    assert cache.key({"one": texts["one"] + "* comment\n"}) != first

    with monkeypatch.context() as patch:
        patch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set ngbehavior=ps\n")
        assert cache.key(texts) != first
    with monkeypatch.context() as patch:
        patch.setattr(cache, "simulator", lambda: b"another build of ngspice")
        assert cache.key(texts) != first
    assert cache.key(texts) == first


def test_key_without_ngspice_fails(kit, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        cache.key({"one": f".lib {kit / 'sky130.lib.spice'} tt\n"})
