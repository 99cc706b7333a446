"""Tests of benches/buffer.sp on broken copies of the HO buffer: a missing edge prints a failing figure."""

import re

import pytest

from predriver import config, paths, simulate

pytestmark = pytest.mark.spice

LIDAR = config.load(paths.config_file("lidar_pulse"))
CORNER = next(corner for corner in LIDAR.corners if corner.name == "tt_27")
OUT = paths.Outputs("lidar_pulse")
BENCH = OUT.bench("buffer")
SCHEMATIC = OUT.schematic("ho_buffer")
CELL = "ho_buffer_lidar_pulse"
WINDOW_NS = 30.0  # 10 to 40 ns rising, 40 to 70 ns falling
DELAY_FAIL_NS = 29.75  # window end less IN's 50 % crossing at 10.25 or 40.25 ns
LIMIT_NS = 4.0


def run(netlist, folder):
    return simulate.run_bench(BENCH, netlist, CORNER, simulate.bench_params(LIDAR, CORNER, 0.0), folder,
                              simulate.BUFFER_FIGURES)


def broken(tmp_path, drop):
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(drop + " ")]
    assert len(kept) == len(lines) - 1, f"{drop} is not one line of {SCHEMATIC}"
    path = tmp_path / "broken.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_the_schematic_meets_its_rows(tmp_path):
    found = run(SCHEMATIC, tmp_path / "run")
    for figure in ("rise_ns", "fall_ns"):
        assert 0.5 < found[figure] < LIMIT_NS, figure
    for figure in ("delay_on_ns", "delay_off_ns"):
        assert 0.2 < found[figure] < 5.0, figure


def test_an_output_that_never_rises_prints_failing_figures(tmp_path):
    """The final pfet removed: OUT never rises."""
    last = max(int(n) for n in re.findall(r"^XMP(\d+)", SCHEMATIC.read_text(), re.M))
    found = run(broken(tmp_path, f"XMP{last}"), tmp_path / "run")
    assert found["rise_ns"] == pytest.approx(WINDOW_NS)
    assert found["delay_on_ns"] == pytest.approx(DELAY_FAIL_NS)
    assert found["rise_ns"] > LIMIT_NS


def test_an_output_that_never_falls_prints_failing_figures(tmp_path):
    """The final nfet removed: OUT never falls."""
    last = max(int(n) for n in re.findall(r"^XMN(\d+)", SCHEMATIC.read_text(), re.M))
    found = run(broken(tmp_path, f"XMN{last}"), tmp_path / "run")
    assert found["fall_ns"] == pytest.approx(WINDOW_NS)
    assert found["delay_off_ns"] == pytest.approx(DELAY_FAIL_NS)


def test_an_inverting_buffer_fails_its_delays(tmp_path):
    """One more inverter at the end: the delays must not time the wrong edge."""
    text = SCHEMATIC.read_text()
    text = re.sub(r"^(X\S+ )OUT ", r"\1outb ", text, flags=re.M)
    extra = ["XMNX OUT outb HS HS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 m=8",
             "XMPX OUT outb HB HB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 m=16"]
    path = tmp_path / "inverting.spice"
    path.write_text(text.replace(f".ends {CELL}", "\n".join([*extra, f".ends {CELL}"])))
    found = run(path, tmp_path / "run")
    assert found["delay_on_ns"] > LIMIT_NS
    assert found["delay_off_ns"] > LIMIT_NS
