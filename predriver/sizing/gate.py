"""The floating gates as the stage models see them: DC output current over input and output, and edges."""

import math

from .buffer import SizingError


def gate_current(table, step, vin, vout):
    """Current a gate drives into its output, from its table [vout][vin] on a grid of step volts above HS."""
    rows, columns = len(table), len(table[0])
    x = min(max(vin / step, 0.0), columns - 1 - 1e-9)
    y = min(max(vout / step, 0.0), rows - 1 - 1e-9)
    i, j = int(x), int(y)
    fx, fy = x - i, y - j
    return ((1 - fx) * (1 - fy) * table[j][i] + fx * (1 - fy) * table[j][i + 1]
            + (1 - fx) * fy * table[j + 1][i] + fx * fy * table[j + 1][i + 1])


def output_edge(slope, swing):
    """10-90 % edge of a ramp with the output's slope at half swing."""
    if not slope > 0:
        raise SizingError(f"an output slope of {slope!r} V/s gives no edge")
    return 0.8 * swing / slope


def ramp_time(edge):
    """0-100 % time of a linear ramp with a 10-90 % edge."""
    return edge / 0.8


def filter_ramp(swing, tau, t):
    """A filter node charging from HS towards the top rail through its RC."""
    return swing * (1.0 - math.exp(-t / tau))
