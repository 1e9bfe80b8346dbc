# Minimal Liberty reader for the datasheets: groups "name (args) { ... }", attributes "name : value ;" and
# complex attributes "name (v, ...) ;" into nested dicts. Enough for voltdom's generated views, not a full parser.
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.!&|^+\-*/\[\]\']+|[(){};:,]')


class Group:
    """One Liberty group: kind ("cell", "pin", "timing", ...), its name argument, attributes and subgroups."""

    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.attrs = {}       # simple and complex attributes, value as a string or a list of strings
        self.groups = []      # subgroups in file order

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def get(self, key, default=None):
        return self.attrs.get(key, default)


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)   # comments
    text = text.replace("\\\n", " ")                    # line continuations
    return _TOKEN.findall(text)


def parse(path):
    """Return the top group (the library) of a Liberty file."""
    with open(path) as f:
        toks = _tokens(f.read())
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g):
        nonlocal pos
        while toks[pos] != "}":
            key = toks[pos]
            pos += 1
            if toks[pos] == ":":                          # simple attribute
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs[key] = " ".join(vals)
            elif toks[pos] == "(":                        # group or complex attribute
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    sub = Group(key, args[0] if args else "")
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.attrs[key] = args
            else:
                raise ValueError("liberty %s: unexpected token %r after %r" % (path, toks[pos], key))
        pos += 1

    if toks[0] != "library":
        raise ValueError("liberty %s: no library group" % path)
    pos = 1
    while toks[pos] != "{":
        pos += 1
    lib = Group("library", toks[2] if len(toks) > 2 else "")
    pos += 1
    group_body(lib)
    return lib


def table(g):
    """Values of a table group (cell_rise, rise_constraint, ...) as a list of rows of floats."""
    vals = g.get("values", [])
    return [[float(x) for x in row.split(",")] for row in vals]
