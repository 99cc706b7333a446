# bulwark-shift

bulwark-shift is a Python tool (package `predriver`) that sizes a floating high-side and low-side gate
pre-driver on SKY130 from equations. From a configuration (load, frequency, supplies) it writes the
block's SPICE netlist, its layout (GDS), its views and its datasheet, and `signoff` judges the result.
The high side is a pulse generator, a pulsed level shifter (two nfet_g5v0d10v5 into res_high_po loads),
a pulse filter, an RS latch and a tapered buffer in a deep n-well floating on HS. The low side is a
delay line matched to the high side. The topology follows section 2.2.2 ("Predriver") of "A GaN–Si
hybrid integrated driver for narrow-pulse and high-current LiDAR applications". The plan names three
configurations: lidar_pulse (10 pF), motor_predriver (50 pF) and bias_switch (1 pF).

What is built today: the floating HO buffer (sizing, netlist, layout in its deep n-well with guard rings,
the own guard-ring check), for the lidar_pulse configuration only. Every other part, the two other
configurations and every row of the block's specification stand on `signoff/pending` (see "The open
list" below).

## On a fresh machine

    make          # makes .venv, installs the tool into it, builds every configuration in configs/
    make test     # unit tests, then `signoff run` whole on every configuration; prints signoff/pending

`make` creates `.venv` with `python3 -m venv` (Python 3.11 or newer), installs the package from
`pyproject.toml` in editable form with its test extra (numpy, scipy, klayout, pytest), then runs
`python -m predriver all NAME` for each `configs/NAME.toml`: device facts, sizing, netlist, layout.

`make test` runs, in order: the unit tests (`pytest -q tests`), the build of every configuration, the
guard-ring check on every built layout, then `signoff run signoff/NAME.toml` whole for each
configuration that has a `signoff/NAME.toml`, one after the other. At the end it prints
`signoff/pending`. It fails when any step fails, and when a signoff run exits non-zero (SIGNOFF FAIL
or SIGNOFF ERROR). A run that ends SIGNOFF OPEN exits 0, so `make test` passes while rows stay open.

CI runs `.ci/run`. It installs make, patch, git and python3-venv with apt-get where they are missing,
stops when signoff, ngspice, magic or netgen is not on PATH or when there is no sky130A under
$PDK_ROOT (default /opt/pdk), then runs `make venv` and `make test`, and prints its wall time.

## Makefile targets for one configuration

For each configuration NAME (today configs/ holds lidar_pulse only):

| target | what it does |
|---|---|
| `make NAME` | size, netlist and lay out NAME (`python -m predriver all NAME`); makes .venv first if needed |
| `make layout-NAME` | redraws the layout from the sizing already in build/NAME/ (the planted layout faults rebuild with this) |
| `make check-guard-NAME` | the own guard-ring check on every GDS in build/NAME/ |
| `make extract-NAME` | `signoff extract signoff/NAME.toml ho_buffer`: the extracted netlist of the HO buffer |
| `make predict-NAME` | extract-NAME, then `python -m predriver predict NAME`: predictions beside the schematic and extracted simulations, into build/NAME/predictions.csv and docs/ho_buffer.md |
| `make signoff-NAME` | `signoff run signoff/NAME.toml`, whole (only where signoff/NAME.toml exists) |

Targets over every configuration: `make check-guard`, `make predict`, `make signoff`; `make unit` runs
the unit tests alone; `make venv` makes .venv alone.

The plan (architecture section 1) also names `make mc CONFIG=NAME` (300 mismatch samples, outside CI).
It is not in the Makefile yet; the row `unbuilt:study:monte_carlo_300` on signoff/pending carries it.

## Tools the project needs

- `signoff` on PATH: the project's sign-off. It runs the kit's DRC, Magic extraction, netgen LVS and
  the specification rows on the extracted netlists, and plants the configured faults. Only a last line
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending.
  `SIGNOFF PARTIAL` comes from a run with `--only`. `signoff help` and `signoff help drawn spec project`
  describe it.
- `ngspice` on PATH: the tool runs its own decks with it (device facts and the prediction runs), and
  signoff runs the benches with it.
- `magic` and `netgen` on PATH: signoff uses them for extraction and LVS.
- klayout's Python module (`klayout.db`): the layout generator and the guard-ring check use it. `make`
  installs it into .venv from pyproject.toml.
- The sky130A kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`). The tool reads the combined model library
  `libs.tech/combined/sky130.lib.spice` from the kit and never writes into the kit.
- `make`, `patch` (the test of the guard_ring_removed fault applies its patch to a copy), `git`, and
  Python 3.11 or newer with its venv module. .ci/run installs make, patch, git and python3-venv from
  Debian packages where they are missing; it does not install Python itself.

## Repository layout

This is the layout planned in architecture section 5. Each entry says whether it exists now.

    predriver/           the tool
      config.py          reads configs/NAME.toml and the locked limits it names into one Config        (built)
      devices.py         device facts of the g5v0d10v5 devices from ngspice, per corner, cached        (built)
      spice.py           runs ngspice (one thread, own folder, ng_nomodcheck), reads measures          (built)
      paths.py           every path the tool reads or writes, from one place                           (built; not in section 5)
      simulate.py        the tool's own bench runs at every corner                                     (built; not in section 5)
      predictions.py     predictions beside simulations: build/NAME/predictions.csv, docs/ho_buffer.md (built; not in section 5)
      sizing/            buffer.py built; level_shift.py pulse.py filter.py latch.py low_side.py not yet
      netlist.py         writes cells/*.spice and the tool's own decks                                 (built for sky130_fd_pr devices)
      layout/            tech.py, primitives.py, ho_buffer.py built; place.py route.py block.py not yet
      views/             lef.py symbol.py verilog.py datasheet.py                                      (not built yet)
      checks/            guard_ring.py built; device_voltages.py not yet
      __main__.py        python -m predriver size|netlist|layout|predict|all CONFIG (views: not yet)
    configs/             lidar_pulse.toml; motor_predriver.toml and bias_switch.toml not yet
    cells/               generated SPICE netlists, committed with a 'generated by' first line (ho_buffer.spice)
    benches/             ngspice decks: buffer.sp built; switching.sp slew.sp idle.sp startup.sp not yet
    signoff/             NAME.toml (lidar_pulse.toml), NAME.limits.toml (locked copies), pending
    views/               generated symbol, LEF, Verilog per configuration                              (not built yet)
    docs/                design notes, generated reports and datasheets; docs/design-review.md is the review table
    tests/               pytest; cases/ (own inputs), faults/ (planted-fault patches); fixtures/ (files taken from
                         elsewhere) does not exist yet, since nothing is taken from elsewhere
    Makefile, pyproject.toml, README.md, .ci/run                                                       (built)

Data flows one way: configuration -> device facts -> sizing -> netlist -> layout -> views -> signoff ->
datasheet. Each step reads what the step before wrote under build/NAME/.

`signoff/*.limits.toml` and `signoff/pending` are copies of the locked files. The project never edits a
limits file, and it adds to signoff/pending only rows whose reason starts with 'tool:'. The project may
drop or narrow the rows that are there.

## The open list

`signoff/pending` is the one list of what is not met or not built yet: the specification rows of each
configuration (NAME:spec:ROW) and the project's own rows for parts, faults, tool pieces, studies and
views (unbuilt:...). `make test` prints it. No release is cut while it holds a row. A row is dropped
in the change that meets it, and a row once met fails CI when it is missed again.
docs/design-review.md maps each review finding to the test, signoff row or pending row that carries it.

## What is never committed

GDS, waveforms and extraction output are never committed. They are built under build/ (layouts in
build/NAME/, extracted netlists in build/extracted/, signoff's runs in build/signoff/). .gitignore
keeps out build/ and every *.gds, *.raw, *.spef, *.def and *.log file. Committed: sources, the generated
netlists in cells/, small views, datasheets and short reports, each generated file with its generator.
