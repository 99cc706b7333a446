"""Joined netlists of the committed cells for the bench tests, with one line replaced where a test cuts a path."""

from predriver import simulate


def with_line_replaced(out, path, parts, old=None, new=None):
    """The committed cells of parts in one file at path, with the one line old replaced by new."""
    path = simulate.joined_netlist(out, path, parts)
    if old:
        lines = path.read_text().splitlines()
        if lines.count(old) != 1:
            raise ValueError(f"{old!r} is {lines.count(old)} lines of the joined netlist, not one")
        path.write_text("\n".join(new if line == old else line for line in lines) + "\n")
    return path
