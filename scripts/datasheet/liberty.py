# Liberty for the datasheets, read by the project's one Liberty reader (bench/liberty/verify.parse_groups) and
# wrapped as nested groups with attribute look-up: kind ("cell", "pin", "timing", ...), name argument, attributes
# (a complex attribute as the list of its unquoted arguments) and subgroups in file order.
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench", "liberty"))
from verify import parse_groups  # noqa: E402


class Group:
    """One Liberty group: kind, its name argument, attributes and subgroups."""

    def __init__(self, node):
        self.kind, arg, self.attrs, kids = node
        self.name = arg.split(",")[0].strip()     # the first argument (ff (IQ, IQN) is "IQ")
        self.groups = [Group(k) for k in kids]

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def get(self, key, default=None):
        return self.attrs.get(key, default)


def parse(path):
    """Return the top group (the library) of a Liberty file."""
    with open(path) as f:
        libs = [g for g in parse_groups(f.read(), split_complex=True)[3] if g[0] == "library"]
    if not libs:
        raise ValueError("liberty %s: no library group" % path)
    return Group(libs[0])


def table(g):
    """Values of a table group (cell_rise, rise_constraint, ...) as a list of rows of floats."""
    vals = g.get("values", [])
    return [[float(x) for x in row.split(",")] for row in vals]
