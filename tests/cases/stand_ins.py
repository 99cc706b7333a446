"""Runs of a configuration's bench around a stand-in of ideal sources, which needs no kit models."""

from predriver import netlist, spice


def measured(out, bench, dut, values, folder, figures):
    """The figures of bench (the deck out.bench(bench)) around the stand-in netlist dut, with values as .param lines."""
    deck = "\n".join([f"* {bench} bench on {dut.name}", f".include {dut}", netlist.bench_body(out.bench(bench)),
                      *(f".param {name}={value:g}" for name, value in values.items()), ".end", ""])
    return spice.measures(spice.run(deck, folder), figures)
