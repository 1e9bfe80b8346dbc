#!/usr/bin/env python3
"""voltdom extracted-netlist simulation checks (issue 2, item 5, simulation part).

Reads Magic's parasitic netlists build/spice/<cell>.pex.spice (port order taken from the .subckt
line; ports Magic merged are resolved with the `equiv` lines of build/ext/<cell>.ext), builds one
ngspice deck per corner holding every test instance, one session per corner (models loaded once per
session; `sims.py run tt|ss` runs one, make schedules them under its -j, `sims.py judge` reads both),
and writes build/results/sim-<cell>.res plus sim-damage.res.

Corners: tt 1.80 V 25 C and ss 1.60 V 100 C.
Every limit is defined in LIMITS below with its reason.
Damage tests: hand-made broken netlists in tests/cases/sim_*.spice (and a swapped expected table)
must FAIL the same check that their hand-made good twin (or the real cell) PASSes.
"""
import math
import os
import re
import subprocess
import sys
import tempfile
import json

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.abspath(os.environ.get("BUILD", os.path.join(TOP, "build")))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
MODELS = os.path.join(PDK_ROOT, PDK, "libs.tech", "combined", "sky130.lib.spice")
CASES = os.path.join(TOP, "tests", "cases")
SITE_W = 0.46  # um, voltdom_site width (docs/CONVENTIONS.md)

CORNERS = [  # name, .lib section, VDD [V], temperature [C]  (issue 2 item 5)
    ("tt", "tt", 1.80, 25.0),
    ("ss", "ss", 1.60, 100.0),
]

LIMITS = {
    # Spare-gate logic: an output is read as 1 above VDD/2 and as 0 below (issue 2: "within VDD/2
    # threshold"), sampled at the end of each 2 ns input step; load 2 fF per output, about two
    # minimum gate inputs plus a short wire, which is what a spare gate drives after a metal fix.
    "spare_load_f": 2e-15,
    "spare_step_s": 2e-9,
    # Tied spare inputs are pulled towards VDD through 1 GOhm: an input that really floats then
    # reads 1 and flips its output, while a real tie (any path below ~1 MOhm) holds it at 0.
    "tied_pull_ohm": 1e9,
    # Tie cells: load is a resistor to the opposite rail that draws 10 uA when the output sits on
    # its rail (R = VDD / 10 uA); 10 uA is >1000x the DC input current of the gates a tie feeds
    # (gate leakage is pA), so it also covers many fan-outs. The output must stay within 100 mV of
    # its rail: 100 mV is ~6 % of VDD at ss and far inside the static noise margin of a gate input.
    "tie_load_a": 10e-6,
    "tie_max_drop_v": 0.100,
    # Antenna diode (n+ in p-well, DIODE to VNB/VGND). Forward: DIODE at -0.70 V must give more
    # than 100 nA into VGND/VNB; the kit junction model gives ~2.3 uA for the kit diode_2 area
    # (0.43 um2) at tt, so 100 nA needs a junction of >~0.02 um2, and a missing or cut diode gives
    # only capacitive (zero DC) current. Reverse: DIODE at +1.80 V (both corners, the highest
    # signal swing) must leak less than 1 nA; the model gives pA, and 1 nA is the level at which a
    # diode would start to load a minimum-size driver's dynamic node.
    "diode_fwd_v": -0.70,
    "diode_fwd_min_a": 100e-9,
    "diode_rev_v": 1.80,
    "diode_rev_max_a": 1e-9,
    # Decap: small-signal capacitance VPWR-VGND at 1 MHz, biased at VDD, VPB tied to VPWR and VNB
    # to VGND as in a row. Per site (0.46 x 2.38 um) it must be 1 .. 12 fF. Lower bound: rails and
    # wiring alone extract well below 0.5 fF per site, so > 1 fF proves the MOS capacitors are
    # connected. Upper bound: even the whole site area as 1.8 V gate oxide (~8.4 fF/um2 x 1.09 um2
    # = 9.2 fF) plus wiring and junctions stays below 12 fF; more means an extraction error.
    # (The exact figure for the cell description is measured by bench/decap_cap.*.)
    "decap_min_f_per_site": 1e-15,
    "decap_max_f_per_site": 12e-15,
    "ac_freq_hz": 1e6,
    # Static supply current of cells without logic (decap, fill): < 1 nA per site. These cells
    # have no DC path VPWR-VGND by design; junction/gate leakage is pA, and the 1e12 Ohm rshunt
    # added to every node for robustness contributes ~2 pA. 1 nA flags any resistive short.
    "leak_max_a_per_site": 1e-9,
    # Tap continuity: VPWR driven at VDD, VPB loaded by 1 MOhm to ground (VGND driven at 0 V, VNB
    # loaded by 1 MOhm to VDD). The loaded pin must be within 1 mV of the driven one, i.e. the
    # tap's connection is below ~1 kOhm; a well tap is a few hundred Ohm at worst, an open is
    # a full VDD off.
    "tap_load_ohm": 1e6,
    "tap_max_diff_v": 1e-3,
}

POWER = ["VGND", "VNB", "VPB", "VPWR"]


# ----------------------------------------------------------------------------- netlists
def read_netlist(path):
    """Return (subckt name, ports, body lines) of the last top subckt in a Magic netlist."""
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for ln in raw:  # join continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    name, ports, start = None, None, None
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            name, ports, start = t[1], [p for p in t[2:] if "=" not in p], i
    if name is None:
        raise ValueError("no .subckt line")
    body = []
    for ln in lines[start + 1:]:
        t = ln.split()
        if t and t[0].lower() == ".ends":
            break
        body.append(ln)
    else:
        raise ValueError("no .ends after .subckt %s" % name)
    other = [ln for ln in lines[:start] if ln.split() and ln.split()[0].lower() == ".subckt"]
    if other:
        raise ValueError("more than one .subckt (hierarchical netlist not expected)")
    return name, ports, body


def gate_only_nodes(body, ports):
    """Internal nodes that touch only MOSFET gates (and capacitors): nothing drives them."""
    use = {}
    for ln in body:
        t = ln.split()
        if not t:
            continue
        if t[0][0] in "Xx" and len(t) > 5 and "fet" in t[5]:
            d, g, s_, b = t[1:5]
            use.setdefault(g, "gate")
            for n in (d, s_, b):
                use[n] = "other"
        elif t[0][0] not in "Cc*":
            for n in t[1:3]:
                use[n] = "other"
    # (a port counts too: a tied cell has no input ports, so one that reaches only gates is cut off)
    return sorted(n for n, k in use.items() if k == "gate" and n not in POWER)


def read_equivs(ext_path):
    """Pairs of names Magic merged into one net (equiv lines of the .ext file)."""
    pairs = []
    if ext_path and os.path.exists(ext_path):
        with open(ext_path) as f:
            for ln in f:
                m = re.match(r'\s*equiv\s+"([^"]+)"\s+"([^"]+)"', ln)
                if m:
                    pairs.append((m.group(1), m.group(2)))
    return pairs


def pin_to_port(pins, ports, equivs):
    """Map each pin name to the subckt port carrying it (directly or through equiv), or None."""
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x

    for a, b in equivs:
        parent[find(a)] = find(b)
    res = {}
    for p in pins:
        if p in ports:
            res[p] = p
            continue
        res[p] = next((q for q in ports if find(q) == find(p)), None)
    return res


def diode_units(line):
    """Magic's sky130A tech writes diodes as `X.. sky130_fd_pr__diode_* area=A perim=P` with A in
    um2 x 1e12 and P in um x 1e6 (its `a=area*1E12 p=perim*1E6`, the kit's sky130_fd_sc_hd netlist
    convention), but the combined ngspice library's diode subcircuits take area in um2 and perim in
    um (checked: area=0.3315 perim=2.32 gives 1.9 uA at 0.7 V forward, i.e. Js ~ 1e-17 A/um2,
    while Magic's area=3.315e11 gives 0.8 MA). Fixed conversion, applied to every diode line of
    every netlist (hand-made test cases are written in Magic's convention too)."""
    t = line.split()
    if not t or t[0][0] not in "Xx" or not any(w.startswith("sky130_fd_pr__diode_") for w in t):
        return line
    for i, w in enumerate(t):
        k, _, v = w.partition("=")
        if k.lower() in ("area", "perim") and v:
            try:
                t[i] = "%s=%.6g" % (k, float(v) * (1e-12 if k.lower() == "area" else 1e-6))
            except ValueError:
                pass
    return " ".join(t)


def cut_copy(src, dst, net, dev):
    """Copy a netlist with `net` renamed to `net`_cut on the terminals of devices whose model name
    contains `dev`; return how many terminals were cut (0 if src is missing)."""
    if not os.path.exists(src):
        return 0
    out, n = [], 0
    with open(src) as f:
        for ln in f.read().splitlines():
            t = ln.split()
            if t and t[0][0] in "Xx" and any(dev in w for w in t):
                mi = next(i for i, w in enumerate(t) if dev in w)
                for i in range(1, mi):
                    if t[i] == net:
                        t[i], n = net + "_cut", n + 1
                ln = " ".join(t)
            out.append(ln)
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")
    return n


# ----------------------------------------------------------------------------- Verilog model
def verilog_truth(vfile, module, fixed_inputs=None):
    """Simulate the Verilog model with iverilog over all input combinations.

    Returns (inputs, outputs, table) where table[k] = {out: '0'|'1'|'x'|'z'} for combination k,
    bit j of k driving inputs[j]."""
    pre = subprocess.run(["iverilog", "-E", "-DUSE_POWER_PINS", "-DFUNCTIONAL", "-o", "/dev/stdout",
                          vfile], capture_output=True, text=True)
    if pre.returncode:
        raise RuntimeError("iverilog -E failed: " + pre.stderr.strip()[:200])
    src = re.sub(r"//.*", "", pre.stdout)
    src = re.sub(r"/\*.*?\*/", "", src, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(module), src, re.S)
    if not m:
        raise RuntimeError("module %s not found in %s" % (module, vfile))
    text = m.group(1)
    dirs, cur, depth = {}, None, 0  # works for ANSI and non-ANSI port declarations
    for tok in re.findall(r"[A-Za-z_]\w*|\[[^\]]*\]|\S", text):
        if tok in ("input", "output", "inout"):
            cur = tok
        elif tok in (";", ")") or tok == "=":
            cur = None
        elif cur and re.match(r"^[A-Za-z_]\w*$", tok) and tok not in (
                "wire", "reg", "logic", "signed", "tri", "supply0", "supply1"):
            dirs[tok] = cur
    inputs = [n for n, d in dirs.items() if d == "input" and n not in POWER]
    outputs = [n for n, d in dirs.items() if d == "output"]
    power = [n for n in dirs if n in POWER]
    if not outputs:
        raise RuntimeError("could not read the outputs of %s" % module)
    n = len(inputs)  # 0 for a cell whose inputs are all tied inside: one row
    conns = [".%s(%s)" % (p, "s1" if p in ("VPWR", "VPB") else "s0") for p in power]
    conns += [".%s(v[%d])" % (p, j) for j, p in enumerate(inputs)]
    conns += [".%s(o_%s)" % (p, p) for p in outputs]
    disp = " ".join("%b" for _ in outputs)
    tb = ["module vd_tb;", "reg [%d:0] v; integer k; supply1 s1; supply0 s0;" % max(n - 1, 0)]
    tb += ["wire o_%s;" % p for p in outputs]
    tb += ["%s dut(%s);" % (module, ", ".join(conns))]
    tb += ["initial begin for (k = 0; k < %d; k = k + 1) begin v = k; #1 "
           "$display(\"TT %%0d %s\", k, %s); end end" % (2 ** n, disp,
                                                        ", ".join("o_" + p for p in outputs))]
    tb += ["endmodule"]
    with tempfile.TemporaryDirectory() as td:
        tbf = os.path.join(td, "tb.v")
        with open(tbf, "w") as f:
            f.write("\n".join(tb) + "\n")
        out = os.path.join(td, "tb.vvp")
        r = subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-DFUNCTIONAL", "-o", out, vfile, tbf],
                           capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError("iverilog failed: " + r.stderr.strip()[:300])
        r = subprocess.run(["vvp", "-n", out], capture_output=True, text=True)
    table = {}
    for ln in r.stdout.splitlines():
        t = ln.split()
        if t and t[0] == "TT":
            table[int(t[1])] = dict(zip(outputs, [x.lower() for x in t[2:]]))
    if len(table) != 2 ** n:
        raise RuntimeError("Verilog simulation gave %d of %d rows" % (len(table), 2 ** n))
    return inputs, outputs, table


# ----------------------------------------------------------------------------- test instances
class Test:
    """One cell netlist under one kind of check; builds deck text for a corner and judges it."""

    def __init__(self, uid, kind, cell, netlist, ext=None, sites=None, model=None, label=None):
        self.uid, self.kind, self.cell, self.netlist, self.ext = uid, kind, cell, netlist, ext
        self.sites, self.model, self.label = sites, model, label or cell
        self.error = None      # a reason that makes every check of this test FAIL
        self.notes = []
        self.ports = None

    # classes of pins: pins of one class may be one net; pins of different classes may not,
    # except the pairs in allow.
    def pins(self):
        k = self.kind
        if k in ("spare_untied", "spare_tied"):
            cls = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
            for p in self.model["inputs"]:
                cls[p] = ("in_" + p) if k == "spare_untied" else "tin"
            for p in self.model["outputs"]:
                cls[p] = "out_" + p
            optional = set(self.model["inputs"]) if k == "spare_tied" else set()
            allow = {frozenset(("gnd", "tin"))}  # tied inputs: one net, or VGND itself
            return cls, optional, allow
        if k == "tap":
            cls = {"VPWR": "vdd", "VPB": "vpb", "VGND": "gnd", "VNB": "vnb"}
            return cls, set(), {frozenset(("vdd", "vpb")), frozenset(("gnd", "vnb"))}
        cls = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
        if k == "tiehi":
            cls["HI"] = "out"
        elif k == "tielo":
            cls["LO"] = "out"
        elif k == "diode":
            cls["DIODE"] = "sig"
        return cls, set(), set()

    def prepare(self):
        if not os.path.exists(self.netlist):
            self.error = "netlist missing: %s" % os.path.relpath(self.netlist, TOP)
            return
        if self.kind.startswith("spare") and self.model is None:
            self.error = "no Verilog model"
            return
        try:
            name, ports, body = read_netlist(self.netlist)
        except (OSError, ValueError) as e:
            self.error = "unreadable netlist %s: %s" % (self.netlist, e)
            return
        self.name, self.ports, self.body = name, ports, body
        cls, optional, allow = self.pins()
        m = pin_to_port(list(cls), ports, read_equivs(self.ext))
        for p, q in m.items():
            if q is None and p not in optional:
                self.error = "pin %s missing from %s (ports: %s)" % (p, os.path.basename(self.netlist),
                                                                     " ".join(ports))
                return
            if q is None:
                self.notes.append("%s not a port" % p)
        order = list(dict.fromkeys(cls.values()))  # class priority = order of definition
        self.port_node = {}
        for q in ports:
            on = sorted({cls[p] for p, qq in m.items() if qq == q}, key=order.index)
            for a in on:
                for b in on:
                    if a != b and frozenset((a, b)) not in allow:
                        pa = [p for p in cls if cls[p] == a and m[p] == q]
                        pb = [p for p in cls if cls[p] == b and m[p] == q]
                        self.error = "pins %s and %s are one net (%s)" % (pa[0], pb[0], q)
                        return
            if not on:
                self.port_node[q] = "%s_nc_%s" % (self.uid, q)
            elif on[0] == "tin":  # each separate tied-input port gets its own outside node
                self.port_node[q] = "%s_tin_%s" % (self.uid, q)
            else:  # separate ports of one class (e.g. VPWR and VPB) share the outside node
                self.port_node[q] = "%s_%s" % (self.uid, on[0])
        self.pin_node = {p: (self.port_node[q] if q else None) for p, q in m.items()}

    def subckt_text(self):
        out = ["* %s from %s" % (self.uid, os.path.relpath(self.netlist, TOP)),
               ".subckt %s_ckt %s" % (self.uid, " ".join(self.ports))]
        out += [diode_units(ln) for ln in self.body
                if ln.split() and ln.split()[0].lower() not in (".end",)]
        if self.kind == "spare_tied":
            # An input whose tie strap is cut touches nothing but gates and floats; pull such nodes
            # to VDD (the value opposite the tie) so a cut strap shows in the outputs.
            for i, node in enumerate(gate_only_nodes(self.body, self.ports)):
                out += ["Rfloat%d %s %s %g" % (i, node, self.ports[self.ports.index("VPWR")] if "VPWR" in self.ports
                                               else "VPWR", LIMITS["tied_pull_ohm"])]
        out += [".ends"]
        return out

    def inst(self, suffix="", remap=None):
        nodes = []
        for q in self.ports:
            n = self.port_node[q]
            if remap:
                n = remap.get(n, n)
            nodes.append(n)
        return "X%s%s %s %s_ckt" % (self.uid, suffix, " ".join(nodes), self.uid)

    def deck(self, vdd):
        """Return (lines, op_meas {key: expr}, tran_vecs {key: expr}, ac_meas {key: expr})."""
        u, L = self.uid, LIMITS
        lines, op, tr, ac = self.subckt_text(), {}, {}, {}
        n = self.pin_node
        node = lambda c: "%s_%s" % (u, c)
        if self.kind == "tap":
            lines += ["V%s_vdd %s 0 %g" % (u, node("vdd"), vdd), "V%s_gnd %s 0 0" % (u, node("gnd")),
                      "R%s_vpb %s 0 %g" % (u, n["VPB"], L["tap_load_ohm"]),
                      "R%s_vnb %s %s %g" % (u, n["VNB"], node("vdd"), L["tap_load_ohm"]), self.inst()]
            op = {"vpwr": "v(%s)" % n["VPWR"], "vpb": "v(%s)" % n["VPB"],
                  "vgnd": "v(%s)" % n["VGND"], "vnb": "v(%s)" % n["VNB"]}
            return lines, op, tr, ac
        lines += ["V%s_vdd %s 0 %g" % (u, node("vdd"), vdd), "V%s_gnd %s 0 0" % (u, node("gnd"))]
        if self.kind in ("tiehi", "tielo"):
            r = vdd / L["tie_load_a"]
            pin = "HI" if self.kind == "tiehi" else "LO"
            other = node("gnd") if self.kind == "tiehi" else node("vdd")
            lines += ["R%s_load %s %s %g" % (u, n[pin], other, r), self.inst()]
            op = {"out": "v(%s)" % n[pin]}
        elif self.kind == "diode":
            s = n["DIODE"]
            lines += ["V%s_f %s_f 0 %g" % (u, s, L["diode_fwd_v"]),
                      "V%s_r %s_r 0 %g" % (u, s, L["diode_rev_v"]),
                      self.inst("f", {s: s + "_f"}), self.inst("r", {s: s + "_r"})]
            # current into the + terminal of the source = current out of the DIODE pin
            op = {"ifwd": "i(V%s_f)" % u, "irev": "-i(V%s_r)" % u}
        elif self.kind in ("decap", "fill"):
            lines[-2] = "V%s_vdd %s 0 dc %g ac 1" % (u, node("vdd"), vdd)
            lines += [self.inst()]
            op = {"ileak": "-i(V%s_vdd)" % u}
            ac = {"cap": "-imag(i(V%s_vdd))/(2*pi*%g)" % (u, L["ac_freq_hz"])}
        elif self.kind == "spare_untied":
            T, edge = L["spare_step_s"], 50e-12
            for j, p in enumerate(self.model["inputs"]):
                pts, prev = ["0 %g" % (vdd * (0 & 1))], 0
                for k in range(2 ** len(self.model["inputs"])):
                    b = (k >> j) & 1
                    if k == 0:
                        pts = ["0 %g" % (vdd * b)]
                    elif b != prev:
                        pts += ["%g %g" % (k * T, vdd * prev), "%g %g" % (k * T + edge, vdd * b)]
                    prev = b
                lines += ["V%s_%s %s 0 pwl(%s)" % (u, p, n[p], " ".join(pts))]
            for p in self.model["outputs"]:
                lines += ["C%s_%s %s 0 %g" % (u, p, n[p], L["spare_load_f"])]
                tr[p] = "v(%s)" % n[p]
            lines += [self.inst()]
        elif self.kind == "spare_tied":
            for i, m in enumerate(sorted({n[p] for p in self.model["inputs"] if n[p]} - {node("gnd")})):
                lines += ["R%s_in%d %s %s %g" % (u, i, m, node("vdd"), L["tied_pull_ohm"])]
            for p in self.model["outputs"]:
                lines += ["C%s_%s %s 0 %g" % (u, p, n[p], L["spare_load_f"])]
                op[p] = "v(%s)" % n[p]
            lines += [self.inst()]
        return lines, op, tr, ac

    # ------------------------------------------------------------------ judging
    def judge(self, corner, vdd, res, expected=None):
        """Return list of (ok, check, detail) for one corner. res: dict with op/tran/ac values."""
        c, L, k = corner, LIMITS, self.kind
        if self.error:
            return [(False, "sim.%s.%s.%s" % (self.label, k, c), self.error)]
        get = lambda key: res.get("%s.%s" % (self.uid, key))
        out = []
        if k == "spare_untied":
            data = res.get("tran")
            if data is None:
                return [(False, "sim.%s.logic.%s" % (self.label, c), "no transient result")]
            tab = expected or self.model["table"]
            T = L["spare_step_s"]
            worst, bad = None, []
            for kk in sorted(tab):
                t = (kk + 1) * T - 0.1e-9
                for p in self.model["outputs"]:
                    v = sample(data, "%s.%s" % (self.uid, p), t)
                    e = tab[kk][p]
                    if v is None or e not in "01":
                        bad.append("%s@%d=%s exp %s" % (p, kk, v, e))
                        continue
                    margin = (v - vdd / 2) if e == "1" else (vdd / 2 - v)
                    if worst is None or margin < worst[0]:
                        worst = (margin, p, kk, v)
                    if margin <= 0:
                        bad.append("%s@in%s=%.3fV exp %s" % (p, bits(kk, self.model["inputs"]), v, e))
            det = "%d combos x %d outputs, load %gfF, VDD %.2fV" % (
                len(tab), len(self.model["outputs"]), L["spare_load_f"] * 1e15, vdd)
            if worst:
                det += ", worst margin to VDD/2 %.0f mV (%s@in%s)" % (
                    worst[0] * 1e3, worst[1], bits(worst[2], self.model["inputs"]))
            if bad:
                det += "; mismatches: " + ", ".join(bad[:6]) + (" ..." if len(bad) > 6 else "")
            out.append((not bad, "sim.%s.logic.%s" % (self.label, c), det))
        elif k == "spare_tied":
            # the tied model's outputs do not depend on its inputs; its row for all inputs = 1
            # matches the outside pull-up used here
            row = self.model["table"][2 ** len(self.model["inputs"]) - 1]
            bad, det = [], []
            for p in self.model["outputs"]:
                v = get(p)
                e = row[p]
                ok = v is not None and e in "01" and ((v > vdd / 2) == (e == "1"))
                det.append("%s=%s(exp %s)" % (p, "%.3fV" % v if v is not None else "?", e))
                if not ok:
                    bad.append(p)
            det = "inputs tied low inside, pulled to VDD by %gGOhm outside; " % (
                L["tied_pull_ohm"] / 1e9) + " ".join(det)
            if self.notes:
                det += " (" + ", ".join(self.notes) + ")"
            out.append((not bad, "sim.%s.tied.%s" % (self.label, c), det))
        elif k in ("tiehi", "tielo"):
            v = get("out")
            rail = vdd if k == "tiehi" else 0.0
            if expected is not None:
                rail = expected(vdd)
            ok = v is not None and abs(v - rail) <= L["tie_max_drop_v"]
            det = "%s=%s, rail %.2fV, limit %.0fmV, load %guA" % (
                "HI" if k == "tiehi" else "LO", "%.4fV" % v if v is not None else "?", rail,
                L["tie_max_drop_v"] * 1e3, L["tie_load_a"] * 1e6)
            if v is not None:
                det += ", off rail by %.1fmV" % (abs(v - rail) * 1e3)
            out.append((ok, "sim.%s.tie.%s" % (self.label, c), det))
        elif k == "diode":
            f, r = get("ifwd"), get("irev")
            out.append((f is not None and f > L["diode_fwd_min_a"], "sim.%s.diode_fwd.%s" % (self.label, c),
                        "I(DIODE=%.2fV)=%s, limit > %gnA" % (L["diode_fwd_v"], fmt(f, "A"),
                                                             L["diode_fwd_min_a"] * 1e9)))
            out.append((r is not None and abs(r) < L["diode_rev_max_a"], "sim.%s.diode_rev.%s" % (self.label, c),
                        "I(DIODE=+%.2fV)=%s, limit < %gnA" % (L["diode_rev_v"], fmt(r, "A"),
                                                              L["diode_rev_max_a"] * 1e9)))
        elif k in ("decap", "fill"):
            il = get("ileak")
            lim = L["leak_max_a_per_site"] * self.sites
            out.append((il is not None and abs(il) < lim, "sim.%s.leak.%s" % (self.label, c),
                        "I(VPWR)=%s, limit < %s (%d sites)" % (fmt(il, "A"), fmt(lim, "A"), self.sites)))
            if k == "decap":
                cap = get("cap")
                lo, hi = L["decap_min_f_per_site"], L["decap_max_f_per_site"]
                per = cap / self.sites if cap is not None else None
                ok = per is not None and lo <= per <= hi
                out.append((ok, "sim.%s.cap.%s" % (self.label, c),
                            "C(VPWR-VGND)=%s = %s/site over %d sites, range %g..%g fF/site" % (
                                fmt(cap, "F"), fmt(per, "F"), self.sites, lo * 1e15, hi * 1e15)))
        elif k == "tap":
            vals = {x: get(x) for x in ("vpwr", "vpb", "vgnd", "vnb")}
            for a, b, nm in (("vpwr", "vpb", "VPWR-VPB"), ("vgnd", "vnb", "VGND-VNB")):
                va, vb = vals[a], vals[b]
                ok = va is not None and vb is not None and abs(va - vb) <= L["tap_max_diff_v"]
                d = "|dV|=%s, limit %gmV with %gMOhm load" % (
                    fmt(abs(va - vb) if ok or (va is not None and vb is not None) else None, "V"),
                    L["tap_max_diff_v"] * 1e3, L["tap_load_ohm"] / 1e6)
                out.append((ok, "sim.%s.tap_%s.%s" % (self.label, nm, c), d))
        return out


def bits(k, names):
    return "(" + ",".join("%s=%d" % (p, (k >> j) & 1) for j, p in enumerate(names)) + ")"


def fmt(x, unit):
    if x is None:
        return "?"
    for s, m in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(x) >= m:
            return "%.3g%s%s" % (x / m, s, unit)
    return "%.3g%s" % (x, unit)


def sample(data, key, t):
    if key not in data["cols"]:
        return None
    ts, col = data["time"], data["cols"][key]
    lo, hi = 0, len(ts) - 1
    if t < ts[0] or t > ts[-1]:
        return None
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return col[lo]
    return col[lo] + (col[hi] - col[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo])


# ----------------------------------------------------------------------------- ngspice
def run_corner(tests, corner, lib, vdd, temp, workdir):
    lines = ["* voltdom sim checks, corner %s VDD %.2f T %g" % (corner, vdd, temp),
             ".lib %s %s" % (MODELS, lib), ".temp %g" % temp,
             # rshunt: 1e12 Ohm from every node to ground so that a cut (floating) node in a
             # damaged netlist cannot make the whole session singular; 1.8 pA at VDD.
             ".options rshunt=1e12",
             # one thread: make's -j gives each session one core (ngspice's default is two OpenMP threads)
             ".options num_threads=%s" % os.environ.get("NGSPICE_THREADS", "1")]
    opm, trv, acm = {}, {}, {}
    for t in tests:
        if t.error:
            continue
        l, o, tr, a = t.deck(vdd)
        lines += l
        opm.update({"%s.%s" % (t.uid, k): v for k, v in o.items()})
        trv.update({"%s.%s" % (t.uid, k): v for k, v in tr.items()})
        acm.update({"%s.%s" % (t.uid, k): v for k, v in a.items()})
    dat = os.path.join(workdir, "tran_%s.dat" % corner)
    ctl = [".control", "op"]
    for i, (k, e) in enumerate(opm.items()):
        ctl += ["let m%d = %s" % (i, e), 'echo "VAL %s $&m%d"' % (k, i)]
    keys_tr = list(trv)
    if keys_tr:
        nsteps = max(2 ** len(t.model["inputs"]) for t in tests
                     if t.kind == "spare_untied" and not t.error)
        ctl += ["tran 10p %g 0 20p" % (nsteps * LIMITS["spare_step_s"]),
                "set wr_singlescale", "set wr_vecnames",
                "wrdata %s %s" % (dat, " ".join(trv[k] for k in keys_tr))]
    if acm:
        f = LIMITS["ac_freq_hz"]
        ctl += ["ac lin 1 %g %g" % (f, f)]
        for i, (k, e) in enumerate(acm.items()):
            ctl += ["let a%d = %s" % (i, e), 'echo "VAL %s $&a%d"' % (k, i)]
    ctl += [".endc", ".end"]
    deck = os.path.join(workdir, "sims_%s.spice" % corner)
    with open(deck, "w") as f:
        f.write("\n".join(lines + ctl) + "\n")
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300,
                       cwd=workdir)  # ngspice drops bsim4v5.out into its cwd
    with open(os.path.join(workdir, "sims_%s.log" % corner), "w") as f:
        f.write(r.stdout + r.stderr)
    res = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"VAL (\S+) (\S+)", ln.strip())
        if m:
            try:
                res[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    if keys_tr and os.path.exists(dat):
        with open(dat) as f:
            rows = [ln.split() for ln in f.read().splitlines()[1:] if ln.strip()]
        cols = {k: [float(rw[i + 1]) for rw in rows] for i, k in enumerate(keys_tr)}
        res["tran"] = {"time": [float(rw[0]) for rw in rows], "cols": cols}
    return res, r.returncode


# ----------------------------------------------------------------------------- main
def setup(work, cutdir):
    """Every test of both corners: real cells, hand-made cases, damaged copies of real netlists (written to
    cutdir). Cheap (no ngspice): run by each corner's session and again by the judge."""
    os.makedirs(work, exist_ok=True)
    os.makedirs(cutdir, exist_ok=True)
    spice = lambda c: os.path.join(BUILD, "spice", c + ".pex.spice")
    ext = lambda c: os.path.join(BUILD, "ext", c + ".ext")
    case = lambda n: os.path.join(CASES, "sim_%s.spice" % n)

    def lef_sites(cell):
        try:
            with open(os.path.join(BUILD, "lef", cell + ".lef")) as f:
                m = re.search(r"\bSIZE\s+([\d.]+)\s+BY", f.read())
            return int(round(float(m.group(1)) / SITE_W))
        except (OSError, AttributeError):
            m = re.search(r"_(\d+)$", cell)  # width suffix = sites, if the LEF is missing
            return int(m.group(1)) if m else 1

    models, model_err = {}, {}
    for kind, mod in (("spare_untied", "voltdom__spare_1_untied"), ("spare_tied", "voltdom__spare_1")):
        vfile = os.path.join(TOP, "cells", "voltdom__spare_1", mod + ".v")
        try:
            ins, outs, table = verilog_truth(vfile, mod)
            models[kind] = {"inputs": ins, "outputs": outs, "table": table, "file": vfile}
        except (OSError, RuntimeError) as e:
            model_err[kind] = "Verilog model unusable (%s): %s" % (os.path.relpath(vfile, TOP), e)

    cells = [("voltdom__tap_1", "tap"), ("voltdom__tiehi_1", "tiehi"), ("voltdom__tielo_1", "tielo"),
             ("voltdom__fill_1", "fill"), ("voltdom__fill_2", "fill"), ("voltdom__decap_4", "decap"),
             ("voltdom__decap_8", "decap"), ("voltdom__diode_2", "diode"),
             ("voltdom__spare_1", "spare_tied"), ("voltdom__spare_1_untied", "spare_untied")]
    # further widths of the parametric cells found in cells/ (e.g. voltdom__decap_12)
    known = {c for c, _ in cells}
    for d in sorted(os.listdir(os.path.join(TOP, "cells"))):
        m = re.match(r"voltdom__(decap|fill)_\d+$", d)
        if m and d not in known:
            cells.insert(-2, (d, m.group(1)))
    tests = []
    for i, (c, k) in enumerate(cells):
        t = Test("c%d" % i, k, c, spice(c), ext(c), sites=lef_sites(c), model=models.get(k))
        tests.append(t)
    # Hand-made good twins (controls) and damaged copies. (name, kind, cell-label, sites, damage)
    cases = [
        ("spare_good", "spare_untied", None), ("spare_cut", "spare_untied", "NAND pull-down node cut"),
        ("spare_swapout", "spare_untied", "NY/OY outputs swapped"),
        ("spare_tied_good", "spare_tied", None), ("spare_tied_cut", "spare_tied", "IA tie cut (floats)"),
        ("tiehi_good", "tiehi", None), ("tiehi_cut", "tiehi", "HI pin cut from its pull-up"),
        ("tielo_good", "tielo", None), ("tielo_weak", "tielo", "pull-down made 100x weaker (L=15um)"),
        ("diode_good", "diode", None), ("diode_cut", "diode", "diode junction removed (DIODE only caps)"),
        ("diode_leaky", "diode", "100 MOhm leak DIODE-VGND"),
        ("decap_good", "decap", None), ("decap_cut", "decap", "MOS gates cut off VPWR/VGND"),
        ("decap_huge", "decap", "extra 100 fF (extraction error)"),
        ("decap_short", "decap", "1 MOhm VPWR-VGND short"),
        ("tap_good", "tap", None), ("tap_cut", "tap", "VPWR-VPB contact cut"),
        ("fill_good", "fill", None), ("fill_short", "fill", "1 MOhm VPWR-VGND short"),
        ("missing", "tap", "netlist file does not exist"),
    ]
    ctests = {}
    for i, (n, k, dmg) in enumerate(cases):
        t = Test("h%d" % i, k, "case_" + n, case(n), None, sites=4, model=models.get(k),
                 label="case_" + n)
        t.damage = dmg
        ctests[n] = t
    # Damaged copies of the real extracted netlists (written to $BUILD/sim/): a net is cut from
    # the devices of one type, e.g. the untied spare's NY output from its nfet pull-down.
    rtests = []
    for j, (cell, net, dev, what) in enumerate([
            ("voltdom__spare_1_untied", "NY", "nfet", "NY cut from its nfet pull-down"),
            ("voltdom__tiehi_1", "HI", "pfet", "HI cut from its pfet pull-up"),
            ("voltdom__tielo_1", "LO", "nfet", "LO cut from its nfet pull-down"),
            ("voltdom__diode_2", "DIODE", "sky130_fd_pr__diode", "DIODE cut from the junction")]):
        real = next(t for t in tests if t.cell == cell)
        dst = os.path.join(cutdir, "cut_%s.spice" % cell)
        n = cut_copy(real.netlist, dst, net, dev)
        t = Test("r%d" % j, real.kind, cell, dst, real.ext, sites=real.sites, model=real.model,
                 label="cut_" + cell)
        t.damage, t.real = "%s (%d device terminals)" % (what, n), real
        if n == 0:
            t.error = "could not damage %s: no %s terminal on %s" % (cell, dev, net)
        rtests.append(t)
    alltests = tests + list(ctests.values()) + rtests
    for t in alltests:
        if t.kind.startswith("spare") and t.model is None:
            t.error = model_err[t.kind]
        else:
            t.prepare()

    if not os.path.exists(MODELS):
        err = "SPICE models missing: %s" % MODELS
        for t in alltests:
            t.error = t.error or err
    return tests, ctests, rtests, models, model_err, alltests


def corner_json(work, name):
    return os.path.join(work, "result_%s.json" % name)


def run_one(name, work):
    """One corner's ngspice session (models loaded once); its raw results go to work/result_<corner>.json."""
    c = next(c for c in CORNERS if c[0] == name)
    alltests = setup(work, os.path.join(work, "cut-" + name))[5]
    res, rc = run_corner(alltests, c[0], c[1], c[2], c[3], work)
    tmp = corner_json(work, name) + ".tmp"
    with open(tmp, "w") as f:
        json.dump({"res": res, "rc": rc}, f)
    os.replace(tmp, corner_json(work, name))
    return rc


def main():
    """sims.py run CORNER: one corner's session (make runs one per corner, as its -j allows);
    sims.py judge: read both corners' results, write the .res files; no argument: both corners in turn, then judge."""
    resdir = os.path.join(BUILD, "results")
    work = os.path.join(BUILD, "sim")
    args = sys.argv[1:]
    if args[:1] == ["run"] and len(args) == 2:
        run_one(args[1], work)
        return 0
    if not args:
        for c in CORNERS:
            run_one(c[0], work)
    elif args != ["judge"]:
        sys.exit(main.__doc__)
    os.makedirs(resdir, exist_ok=True)
    tests, ctests, rtests, models, model_err, alltests = setup(work, os.path.join(work, "cut-judge"))
    results = {}
    for c in CORNERS:
        try:
            with open(corner_json(work, c[0])) as f:
                r = json.load(f)
            results[c[0]] = (r["res"], r["rc"])
        except (OSError, ValueError) as e:
            results[c[0]] = ({}, "no result (%s)" % e)

    def judge(t, expected=None):
        out = []
        for name, lib, vdd, temp in CORNERS:
            res, rc = results[name]
            lines = t.judge(name, vdd, res, expected)
            if rc and not t.error:
                lines = [(False, ch, d + " [ngspice rc %s, see %s]" % (rc, os.path.join(work, "sims_%s.log" % name)))
                         for ok, ch, d in lines]
            out += lines
        return out

    def write(path, lines):
        with open(path, "w") as f:
            for ok, ch, d in lines:
                f.write("%s %s %s\n" % ("PASS" if ok else "FAIL", ch, " ".join(d.split())))

    allcell = []
    for t in tests:
        lines = judge(t)
        allcell += lines
        write(os.path.join(resdir, "sim-%s.res" % t.cell), lines)

    # ---------------------------------------------------------------- damage tests
    dam = []

    def damage(name, good_lines, bad_lines, what):
        gok = bool(good_lines) and all(ok for ok, _, _ in good_lines)
        bfail = [d for ok, ch, d in bad_lines if not ok]
        ok = gok and bool(bfail)
        if not gok:
            det = "control did not pass: " + "; ".join(
                "%s %s" % (ch, d) for ok2, ch, d in good_lines if not ok2)[:300]
        elif not bfail:
            det = "damaged input NOT rejected (%s)" % what
        else:
            det = "rejected %s: %s" % (what, bfail[0][:200])
        dam.append((ok, "sim.damage.%s" % name, det))

    jc = {n: judge(t) for n, t in ctests.items()}
    for n, t in ctests.items():
        if t.damage is None:
            continue
        good = n.rsplit("_", 1)[0] + "_good"
        if n == "missing":
            good = "tap_good"
        damage(n, jc[good], jc[n], t.damage)
    for t in rtests:
        damage(t.label, judge(t.real), judge(t), t.damage)
    # swapped expected values: two rows of the Verilog table exchanged for one output, judged on
    # the same simulated data (real untied spare if present, else the hand-made good twin).
    model = models.get("spare_untied")
    if model:
        passes = lambda t: all(ok for ok, _, _ in judge(t))
        # use the real cell when it passes its own check, else the hand-made good twin
        unt = next(t for t in tests if t.kind == "spare_untied")
        src = unt if passes(unt) else ctests["spare_good"]
        tab = {k: dict(v) for k, v in model["table"].items()}
        swapped = None
        for p in model["outputs"]:
            ks = sorted(tab)
            a = next((k for k in ks if tab[k][p] == "0"), None)
            b = next((k for k in ks if tab[k][p] == "1"), None)
            if a is not None and b is not None:
                tab[a][p], tab[b][p] = tab[b][p], tab[a][p]
                swapped = "%s rows %d<->%d" % (p, a, b)
                break
        damage("spare_expected_swapped(%s)" % src.label, judge(src), judge(src, tab),
               "expected table swapped: %s" % swapped)
        tie = next(t for t in tests if t.kind == "tiehi")
        tsrc = tie if passes(tie) else ctests["tiehi_good"]
        damage("tiehi_expected_rail_swapped(%s)" % tsrc.label, judge(tsrc),
               judge(tsrc, lambda vdd: 0.0), "expected rail VGND instead of VPWR")
    else:
        dam.append((False, "sim.damage.spare", model_err["spare_untied"]))
    # controls themselves are listed too, so a broken harness shows up as FAIL
    for n, t in ctests.items():
        if t.damage is None:
            gl = jc[n]
            dam.append((all(ok for ok, _, _ in gl), "sim.control.%s" % n,
                        "; ".join(d for _, _, d in gl)[:400]))
    write(os.path.join(resdir, "sim-damage.res"), dam)

    npass = sum(1 for ok, _, _ in allcell + dam if ok)
    nfail = sum(1 for ok, _, _ in allcell + dam if not ok)
    for ok, ch, d in allcell + dam:
        print("%s %s %s" % ("PASS" if ok else "FAIL", ch, " ".join(d.split())))
    print("sims: %d passed, %d failed" % (npass, nfail))
    return 0 if nfail == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
