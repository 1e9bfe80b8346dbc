# Write one datasheet per library cell (<out>/<cell>.md) from the cell's sources and views: description
# (cells/<cell>/cell.md), Verilog model, LEF pins and size (views/voltdom.lef), Liberty figures at the three
# corners (views/voltdom__*.lib), a layout picture (<cell>.png, rendered by render.py) and the checks it passed
# (build/results/*.res of the last `make test`).
# Usage: python3 scripts/datasheet/datasheet.py <out dir> <results dir> <cell>...   (run by `make datasheets`)
# Everything above the "Checks" heading depends only on committed sources and views, so `make test` compares
# that part with docs/cells/ (datasheets-views); the checks part names the date of the results it read.
import datetime
import glob
import os
import re
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
import lef      # noqa: E402
import liberty  # noqa: E402

TOP = os.path.abspath(os.path.join(here, "..", ".."))
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
CHECKS_HEADING = "## Checks"
COMMAND = "make datasheets-update"
# checks that cover every library cell at once (their result lines do not name each cell)
LIBRARY_WIDE = ["abut-klayout", "abut-magic", "abut-npc4", "lef-views", "lef-pins", "lef-tlef", "verilog-views",
                "liberty-*", "kit-xor*", "block-cells", "block-routed", "block-drc_klayout", "block-lvs",
                "orfs-route", "orfs-drc_klayout", "orfs-lvs"]


def description(cell):
    """Title and first paragraph of cells/<cell>/cell.md."""
    with open(os.path.join(TOP, "cells", cell, "cell.md")) as f:
        lines = f.read().splitlines()
    title = lines[0].lstrip("# ").strip() if lines and lines[0].startswith("#") else cell
    para, started = [], False
    for ln in lines[1:]:
        if not ln.strip():
            if started:
                break
            continue
        if ln.startswith("#"):
            if started:
                break
            continue
        started = True
        para.append(ln.strip())
    return title, " ".join(para)


def verilog_summary(cell):
    """The model's header comment (its purpose lines) and its port list."""
    with open(os.path.join(TOP, "cells", cell, cell + ".v")) as f:
        text = f.read()
    head = []
    for ln in text.splitlines():
        if ln.startswith("//"):
            head.append(ln[2:].strip())
        elif ln.strip():
            break
    ports = re.findall(r"^\s*(input|output|inout)\s+(?:wire|reg)?\s*(\w+)", text, flags=re.M)
    return " ".join(head), ports


def fmt(x, scale=1.0, digits=4):
    return "-" if x is None else ("%.*g" % (digits, x * scale))


def mid(tab):
    """The value at the middle index of a 2-D table (or the only value of a scalar)."""
    if not tab:
        return None
    row = tab[len(tab) // 2]
    return row[len(row) // 2]


KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"]


def liberty_figures(cell, libs):
    """Rows (label, [text per corner]) of the key Liberty figures: area, leakage, input caps, and per timing arc
    its delay/transition (or constraint) values at the tables' middle index, joined with " / "."""
    keys, per = [], {}
    for corner, lib in libs.items():
        c = {x.name: x for x in lib.sub("cell")}.get(cell)
        d = {}
        if c is not None:
            d["area (um2)"] = fmt(float(c.get("area", "nan")))
            d["leakage, cell_leakage_power (nW)"] = fmt(float(c.get("cell_leakage_power", "nan")))
            for pin in c.sub("pin"):
                if pin.get("direction") == "input" and pin.get("capacitance") is not None:
                    d["%s input capacitance (fF)" % pin.name] = fmt(float(pin.get("capacitance")), 1000.0)
            for pin in c.sub("pin"):
                for t in pin.sub("timing"):
                    ttype = t.get("timing_type", "combinational")
                    tabs = {g.kind: mid(liberty.table(g)) for g in t.groups if g.kind in KINDS}
                    kinds = [k for k in KINDS if k in tabs]
                    if not kinds:
                        continue
                    if ttype.startswith(("setup", "hold", "recovery", "removal")):
                        arc = "%s %s to %s" % (pin.name, ttype, t.get("related_pin", "?"))
                    else:
                        arc = "%s -> %s %s" % (t.get("related_pin", "?"), pin.name, ttype)
                    if t.get("when"):
                        arc += " when `%s`" % t.get("when")
                    label = "%s: %s (ns)" % (arc, " / ".join(kinds))
                    d[label] = " / ".join(fmt(tabs[k]) for k in kinds)
        per[corner] = d
        for k in d:
            if k not in keys:
                keys.append(k)
    return [(k, [per[c].get(k, "-") for c in libs]) for k in keys]


def template_note(lib):
    t = lib.sub("lu_table_template")
    if not t:
        return ""
    i1 = [float(x) for x in t[0].get("index_1")[0].split(",")]
    i2 = [float(x) for x in t[0].get("index_2")[0].split(",")]
    return ("delay and transition tables read at their middle index: input transition %g ns, output load %g fF"
            % (i1[len(i1) // 2], i2[len(i2) // 2] * 1000.0))


def checks(cell, resdir):
    """Result lines naming this cell, and the library-wide checks, from <resdir>/*.res; with the results' date."""
    # the datasheet checks themselves are left out: they judge these files, not the cell
    files = sorted(f for f in glob.glob(os.path.join(resdir, "*.res"))
                   if not os.path.basename(f).startswith("datasheets-"))
    if not files:
        return None, [], []
    newest = max(os.path.getmtime(f) for f in files)
    word = re.compile(r"(?<![A-Za-z0-9_])%s(?![A-Za-z0-9_])" % re.escape(cell))
    mine, wide = [], []
    for f in files:
        base = os.path.basename(f)[:-4]
        with open(f) as fp:
            lines = [ln.rstrip("\n") for ln in fp if ln.startswith(("PASS ", "FAIL "))]
        for ln in lines:
            if word.search(ln):
                mine.append(ln)
        if any(re.fullmatch(p.replace("*", ".*"), base) for p in LIBRARY_WIDE):
            np_ = sum(1 for ln in lines if ln.startswith("PASS "))
            nf = sum(1 for ln in lines if ln.startswith("FAIL "))
            wide.append((base, np_, nf))
    when = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return when, mine, wide


def write(cell, outdir, resdir, lefs, libs):
    title, para = description(cell)
    vhead, ports = verilog_summary(cell)
    m = lefs.get(cell)
    o = []
    o.append("# %s" % title)
    o.append("")
    o.append("<!-- Generated by `%s` (scripts/datasheet/datasheet.py); do not edit. Sources: cells/%s/, "
             "views/voltdom.lef, views/voltdom__*.lib, build/gds/%s.gds, build/results/. -->" % (COMMAND, cell, cell))
    o.append("")
    o.append("![%s layout](%s.png)" % (cell, cell))
    o.append("")
    o.append("Layout from `build/gds/%s.gds`, rendered by KLayout in batch (scripts/datasheet/render.py, kit layer colours)."
             % cell)
    o.append("")
    o.append("## Function")
    o.append("")
    o.append(para)
    o.append("")
    o.append("Verilog model (`cells/%s/%s.v`): %s" % (cell, cell, vhead))
    funcs = []
    lib_tt = libs[CORNERS[0]]
    c_tt = {c.name: c for c in lib_tt.sub("cell")}.get(cell)
    if c_tt is not None:
        for pin in c_tt.sub("pin"):
            if pin.get("function"):
                funcs.append("`%s = %s`" % (pin.name, pin.get("function")))
        for ff in c_tt.sub("ff"):
            funcs.append("register: clocked_on `%s`, next_state `%s`" % (ff.get("clocked_on"), ff.get("next_state")))
    if funcs:
        o.append("")
        o.append("Liberty function: " + "; ".join(funcs) + ".")
    o.append("Full description: [cells/%s/cell.md](../../cells/%s/cell.md)." % (cell, cell))
    o.append("")
    o.append("## Size and pins")
    o.append("")
    if m is None:
        o.append("Not in views/voltdom.lef.")
    else:
        w, h = m["size"]
        o.append("%.3f x %.3f um (%d sites of `%s`), %.3f um2; LEF class `%s`, symmetry `%s`."
                 % (w, h, round(w / 0.46), m["site"], w * h, m["class"], m["symmetry"]))
        o.append("")
        o.append("| pin | direction | use | layers (LEF) | antenna (LEF) |")
        o.append("|---|---|---|---|---|")
        for p in m["pins"]:
            o.append("| %s | %s | %s | %s | %s |" % (p["name"], p["direction"].lower(), p["use"].lower(),
                                                    ", ".join(p["layers"]), "; ".join(p["antenna"]) or "-"))
    o.append("")
    o.append("## Liberty figures")
    o.append("")
    o.append("From views/voltdom__{%s}.lib; %s." % (",".join(CORNERS), template_note(lib_tt)))
    o.append("")
    rows = liberty_figures(cell, libs)
    o.append("| figure | " + " | ".join(CORNERS) + " |")
    o.append("|---|" + "---|" * len(CORNERS))
    for label, vals in rows:
        o.append("| %s | %s |" % (label.replace("|", "\\|"), " | ".join(vals)))
    o.append("")
    o.append(CHECKS_HEADING)
    o.append("")
    when, mine, wide = checks(cell, resdir)
    if when is None:
        o.append("No results found in build/results: run `make test`, then `%s`." % COMMAND)
    else:
        npass = sum(1 for ln in mine if ln.startswith("PASS "))
        o.append("From build/results/*.res of the last `make test` (newest result %s): %d result lines name this cell, "
                 "%d PASS, %d FAIL." % (when, len(mine), npass, len(mine) - npass))
        o.append("")
        for ln in mine:
            s = ln if len(ln) <= 200 else ln[:197] + "..."
            o.append("- `%s`" % s.replace("`", "'"))
        o.append("")
        o.append("Library-wide checks that include this cell: " +
                 ", ".join("`%s` %s" % (b, "PASS" if nf == 0 and np_ > 0 else "FAIL (%d)" % nf)
                           for b, np_, nf in wide) + ".")
    o.append("")
    with open(os.path.join(outdir, cell + ".md"), "w") as f:
        f.write("\n".join(o))


def main():
    outdir, resdir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    os.makedirs(outdir, exist_ok=True)
    lefs = lef.parse(os.path.join(TOP, "views", "voltdom.lef"))
    libs = {c: liberty.parse(os.path.join(TOP, "views", "voltdom__%s.lib" % c)) for c in CORNERS}
    for cell in cells:
        write(cell, outdir, resdir, lefs, libs)
    print("wrote %d datasheets to %s" % (len(cells), outdir))


if __name__ == "__main__":
    main()
