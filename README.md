# bulwark-shift

bulwark-shift sizes a floating high-side and low-side gate pre-driver on SKY130 from equations. From a
configuration (load, frequency, supplies) the Python package `predriver` writes the block's SPICE netlist,
its layout and its reports, and `signoff` judges the result. The topology follows section 2.2.2
("Predriver") of "A GaN–Si hybrid integrated driver for narrow-pulse and high-current LiDAR applications".

    make          # creates .venv, then sizes, netlists and draws every configuration in configs/
    make test     # unit tests, the builds, the guard-ring and device-voltage checks, then signoff on every configuration

`make test` is what CI runs (`.ci/run`). It fails when a unit test, the guard-ring check or the device-voltage
check fails, or when a signoff run ends in SIGNOFF FAIL or SIGNOFF ERROR. A run that ends in SIGNOFF OPEN passes,
and the open list `signoff/pending` is printed at the end.

Today the configuration lidar_pulse has the whole block on the schematic. The HO buffer is laid out and
signed off. The level shifter with its swing limiter, the pulse filter and the RS latch (doc/receiver.md), the
input stage and pulse generator of sky130_fd_sc_hd cells (doc/high_side.md) and the low side with its delay
line and LO buffer (doc/low_side.md) are sized and netlisted. The block predriver_lidar_pulse meets its
switching, slew, idle, startup and prediction rows on the schematic (doc/block.md for idle and power-up). Its
layout, the configurations motor_predriver and bias_switch and every row that waits for them stand on
`signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | The project's sign-off: the kit's DRC, Magic extraction, netgen LVS, the specification's rows on the extracted netlists, and the planted faults. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. |
| `ngspice` | The tool's own runs (device facts, predictions) and signoff's benches. |
| `magic`, `netgen` | Extraction and LVS, called by signoff. |
| sky130A under `$PDK_ROOT` | The combined model library `libs.tech/combined/sky130.lib.spice` and the sky130_fd_sc_hd netlists `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, read only. |
| Python 3.11 with venv | `make` installs numpy, scipy, klayout and pytest into `.venv` from `pyproject.toml`. |
| `make`, `patch`, `git` | The flow and signoff's planted faults. `.ci/run` installs them with apt-get where they are missing. |

`.ci/run` stops when signoff, ngspice, magic or netgen is missing or no sky130A lies under `$PDK_ROOT`
(default `/opt/pdk`), because these come with the machine.

## Targets

| target | what it does |
|---|---|
| `make NAME` | sizes, netlists and draws configuration NAME (`python -m predriver all NAME`) |
| `make netlist-NAME` | sizes and netlists again from the device facts in `build/NAME/` |
| `make layout-NAME` | redraws the layout from the sizing in `build/NAME/` |
| `make check-guard-NAME` | the guard-ring check on every GDS in `build/NAME/` |
| `make check-voltages-NAME` | the device-voltage check (`python -m predriver.checks.device_voltages NAME [--jobs N] [--report]`): the receiver, receiver_slew, high_side, switching, slew, idle and startup benches at every corner on the schematic, every device's largest gate, drain-source and junction voltages against its SKY130 rating; prints its report, and `--report`, run outside CI, writes it to `doc/NAME/device_voltages.md` |
| `make extract-NAME` | `signoff extract` of the HO buffer into `build/NAME/extracted/` |
| `make predict-NAME` | extracts, then writes predictions beside simulations of the HO buffer, and of the receiver's and high side's stages and delays at both supplies, to `build/NAME/predictions.csv` and `doc/NAME/` |
| `make signoff-NAME` | `signoff run signoff/NAME.toml`, whole |
| `make unit` | the unit tests alone |
| `make crossings CONFIG=NAME` | the high side's bench and the block's switching bench at the crossings of process, temperature, passives and supply, into `doc/NAME/crossings.md` and `doc/NAME/block_crossings.md` (outside CI) |
| `make matching CONFIG=NAME` | the matching study: each term of HO's delay less LO's, predicted at every corner, supply and HS, beside the switching bench, into `doc/NAME/matching_study.md` (outside CI) |
| `make mc CONFIG=NAME` | the switching bench over 300 mismatch samples at tt_27 through `signoff sim`, with its report in `doc/NAME/monte_carlo.md` (outside CI) |
| `make predict-bench-NAME` | the predict bench, which signoff runs at each corner as the command of its bench predict |
| `python -m predriver.slew_study NAME` | the receiver's slew bench with and without C_f at every corner, into `doc/NAME/slew_study.md` |
| `python -m predriver.idle_study NAME` | the idle bench beside a 2.5 us hold of each state (benches/idle_settled.sp) at every corner and both HS values, into `doc/NAME/idle_study.md` |
| `python -m predriver.swing_study NAME` | the level shifter's swing (HB - D and D - HS) at every corner, at the nominal and the low supply and at both HS values, beside the sizing's prediction, into `doc/NAME/swing_study.md` |
| `python -m predriver.swing_study NAME --mismatch` | the receiver bench through `signoff sim` with 30 mismatch samples at the corners where D - HS and HB - D come nearest their bounds, into its own section of `doc/NAME/swing_study.md` (outside CI) |

`make check-guard`, `make check-voltages`, `make predict` and `make signoff` run over every configuration.

## Files

| path | contents |
|---|---|
| `predriver/` | the tool: configuration, device facts, sizing, netlister, layout, own checks |
| `configs/NAME.toml` | a configuration, which names its locked specification |
| `cells/NAME/` | generated netlists of the configuration's cells, each named `PART_NAME` |
| `benches/` | ngspice decks; `benches/NAME/` holds each configuration's generated deck around its cell |
| `signoff/` | `NAME.toml`, the locked `NAME.limits.toml` and the open list `pending` |
| `doc/` | design notes, the review table `design_review.rst` and generated reports in `doc/NAME/` |
| `tests/` | unit tests, own inputs in `cases/`, planted-fault patches in `faults/` |
| `build/NAME/` | device facts, sizing, layouts and extracted netlists (never committed) |

Data flows one way: configuration, device facts, sizing, netlist, layout, sign-off. Each step reads what the
step before wrote under `build/NAME/`. Each configuration writes only under its own folders, so two can be
built and signed off side by side.

GDS, waveforms and extraction output are never committed. Generated netlists, decks and reports are
committed, and each says on its first line what generated it.

## The open list

`signoff/pending` holds every specification row not met yet (`NAME:spec:ROW`) and the project's rows for
parts, faults, studies and views not built yet (`unbuilt:...`). It is a copy of the locked list, from which a
row is dropped in the change that meets it. A row once met fails CI when it is missed again. The rows of a part
that is not laid out yet (`lidar_pulse:spec:receiver_*`, `lidar_pulse:spec:high_side_*`) stand there until its
layout exists, while their items `ROW/schematic` hold the part's schematic to the same limits.
