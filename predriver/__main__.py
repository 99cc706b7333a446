"""python -m predriver size|netlist|layout|predict|all CONFIG

Each step reads what the step before it wrote under build/CONFIG/ and prints a banner as it starts and ends:
configuration -> device facts -> sizing -> netlist -> layout -> predictions.
"""

import dataclasses
import json
import sys
import time

from . import config as configuration
from . import devices, netlist, paths, predictions, simulate, spice
from .sizing import buffer

STEPS = ("size", "netlist", "layout", "predict", "all")


def banner(text):
    print(f"== {text}", flush=True)


def size(config):
    facts = devices.facts(config.corners, config.vboot, config.l_um)
    chain = buffer.stages(config, facts)
    predicted = {name: buffer.predict(chain, config.cload, config.vboot, config.input_edge, one)
                 for name, one in facts.items()}
    out = paths.sizing_file(config.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({
        "generated_by": "predriver size", "config": config.name, "cell": "ho_buffer", "l_um": config.l_um,
        "stages": [dataclasses.asdict(stage) for stage in chain],
        "predicted_s": predicted,
    }, indent=1) + "\n")
    print(f"  {len(chain)} stages; final nfet {chain[-1].wn_um:g} um, pfet {chain[-1].wp_um:g} um; wrote {out}")


def read_sizing(config):
    path = paths.sizing_file(config.name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python -m predriver size {config.name} first")
    table = json.loads(path.read_text())
    return table, [buffer.Stage(**stage) for stage in table["stages"]]


def write_netlist(config):
    _, chain = read_sizing(config)
    print(f"  wrote {netlist.write_buffer(config, chain)}")


def layout(config):
    from .layout import ho_buffer  # klayout is needed from this step on only

    table, _ = read_sizing(config)
    out = paths.gds_file(config.name, "ho_buffer")
    ho_buffer.write_gds(table, out)
    print(f"  wrote {out}")


def predict(config):
    table, chain = read_sizing(config)
    folder = paths.build_dir(config.name) / "predict"
    schematic = simulate.buffer_runs(config, paths.schematic_file("ho_buffer"), folder / "schematic")
    extracted_path = paths.BUILD / "extracted" / "ho_buffer.spice"
    if not extracted_path.is_file():
        raise FileNotFoundError(f"{extracted_path} is missing: run make extract-{config.name} (signoff extract) first")
    extracted = simulate.buffer_runs(config, extracted_path, folder / "extracted")
    source = f"build/extracted/ho_buffer.spice (signoff extract signoff/{config.name}.toml ho_buffer)"
    rows = predictions.rows(table["predicted_s"], schematic, extracted)
    predictions.write_csv(paths.predictions_file(config.name), rows)
    report = paths.ROOT / "docs" / "ho_buffer.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(predictions.report(config, chain, rows, source))
    print(f"  wrote {paths.predictions_file(config.name)} and {report}")
    for column in ("schematic_error_pct", "extracted_error_pct"):
        worst = predictions.worst(rows, column)
        if worst:
            print(f"  worst {column}: {worst[column]:.1f} % ({worst['figure']} at {worst['corner']}, HS {worst['hs_v']:g} V)")


ACTIONS = {"size": [size], "netlist": [write_netlist], "layout": [layout], "predict": [predict],
           "all": [size, write_netlist, layout]}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2 or argv[0] not in STEPS:
        print(f"usage: python -m predriver {{{'|'.join(STEPS)}}} CONFIG", file=sys.stderr)
        return 2
    step, name = argv
    try:
        config = configuration.load(paths.config_file(name))
        for action in ACTIONS[step]:
            banner(f"{action.__name__} {name}: start")
            started = time.monotonic()
            action(config)
            banner(f"{action.__name__} {name}: done in {time.monotonic() - started:.1f} s")
    except (configuration.ConfigError, devices.DeviceError, spice.SpiceError, buffer.SizingError,
            FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"predriver {step} {name}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
