"""Two configurations built side by side into one scratch root keep apart."""

import shutil
import subprocess
import sys

import klayout.db as db

from predriver import config, paths
from predriver.facts import buffer as buffer_facts, detector as detector_facts, logic as logic_facts
from predriver.facts import receiver as receiver_facts

RECEIVER_CASES = paths.ROOT / "tests" / "cases" / "receiver_facts"
LOGIC_CASES = paths.ROOT / "tests" / "cases" / "logic_facts"
LOW_CASES = paths.ROOT / "tests" / "cases" / "devices_low"
PAIR_L_UM = 0.6
CONFIGS = {"lidar_pulse": paths.config_file("lidar_pulse"),
           "heavy_load": paths.ROOT / "tests" / "cases" / "configs" / "heavy_load.toml"}


def seed_facts(root, name):
    """The committed facts at the cache files that the tool keys for configuration name. The logic facts are keyed
    on the pair's sized length, which both configurations size alike, as the committed level shifter has it."""
    loaded = config.load(CONFIGS[name])
    devices = paths.Outputs(name, root).devices
    for corner in loaded.corners:
        seeds = {buffer_facts.path(corner, loaded.vboot, loaded.l_um, devices): paths.DEVICE_CASES,
                 buffer_facts.path(corner, loaded.vboot_low, loaded.l_um, devices): LOW_CASES,
                 receiver_facts.path(corner, loaded, devices): RECEIVER_CASES,
                 logic_facts.path(corner, loaded, devices, PAIR_L_UM): LOGIC_CASES,
                 detector_facts.path(corner, loaded, devices): paths.ROOT / "tests" / "cases" / "uv"}
        for path, cases in seeds.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(cases / f"{corner.name}.json", path)


def size_with_block_runs(root, name, monkeypatch, seed_block_runs):
    """One sizing in this process with ngspice barred, which leaves the committed block runs at the cache files of
    both centring passes of configuration name; the block's figures don't bear on these tests."""
    from predriver import __main__ as command, spice

    def refuse(deck, folder):
        raise AssertionError("ngspice was started although every cache was present")

    with monkeypatch.context() as patch:
        patch.setattr(spice, "run", refuse)
        seed_block_runs()
        command.size(config.load(CONFIGS[name]), paths.Outputs(name, root))


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return [cell.name for cell in layout.top_cells()]


def test_two_configurations_side_by_side(tmp_path, monkeypatch, seed_block_runs):
    for name in CONFIGS:
        seed_facts(tmp_path, name)
        size_with_block_runs(tmp_path, name, monkeypatch, seed_block_runs)
    runs = [subprocess.Popen([sys.executable, "-m", "predriver", "all", str(path), "--out", str(tmp_path)],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for path in CONFIGS.values()]
    for run in runs:
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output

    lidar, heavy = paths.Outputs("lidar_pulse", tmp_path), paths.Outputs("heavy_load", tmp_path)
    assert lidar.schematic("ho_buffer").read_text() == paths.Outputs("lidar_pulse").schematic("ho_buffer").read_text()
    assert ".subckt ho_buffer_heavy_load IN OUT HB HS GND" in heavy.schematic("ho_buffer").read_text()
    assert lidar.sizing.read_text() != heavy.sizing.read_text()
    assert top_cell(lidar.gds("ho_buffer")) == ["ho_buffer_lidar_pulse"]
    assert top_cell(heavy.gds("ho_buffer")) == ["ho_buffer_heavy_load"]
    assert "ho_buffer_heavy_load" in heavy.bench("buffer").read_text()

    # every fact came from a seeded file, so no run folder was made
    assert not [path for path in tmp_path.rglob("runs") if path.is_dir()]

    written = [path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file()]
    for path in written:
        assert path.parts[1] in CONFIGS, f"{path} belongs to no configuration's folder"


def test_a_configuration_file_that_is_missing_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "predriver", "size", str(tmp_path / "none.toml"), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "does not exist" in run.stderr
