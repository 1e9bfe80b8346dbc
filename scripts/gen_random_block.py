#!/usr/bin/env python3
# Seeded random netlist generator for the routing tests (issue 9, item 4c): structural Verilog over the
# voltdom library, read from the library LEF (pins, directions, uses), so new cells join by themselves.
# Every library cell with an output is used at least COPIES times, every output pin drives at least one input
# pin, every clock pin is on the one clock net `clk`; the remaining inputs take a random output of another
# instance or a block input. Cells without outputs but with inputs (the antenna diode) are used COPIES times
# too. Not a useful circuit: a routing load with the library's real pin mix.
# Usage: scripts/gen_random_block.py <views/voltdom.lef> <seed> <out.v> [copies (5)] [module name]
import random, re, sys

lef, seed, out = sys.argv[1], int(sys.argv[2]), sys.argv[3]
copies = int(sys.argv[4]) if len(sys.argv) > 4 else 5
top = sys.argv[5] if len(sys.argv) > 5 else f"voltdom_random_s{seed}"
rng = random.Random(seed)

# LEF macros -> (inputs, outputs, clocks), power and well pins left to the flow's global connection
cells, cur, pin = {}, None, None
for line in open(lef):
    t = line.split()
    if t[:1] == ["MACRO"]:
        cur = t[1]; cells[cur] = {"in": [], "out": [], "clk": []}; pin = None
    elif t[:1] == ["PIN"] and cur:
        pin = {"name": t[1], "dir": "INPUT", "use": "SIGNAL"}
    elif t[:1] == ["DIRECTION"] and pin:
        pin["dir"] = t[1]
    elif t[:1] == ["USE"] and pin:
        pin["use"] = t[1]
    elif t[:1] == ["END"] and pin and t[1:2] == [pin["name"]]:
        if pin["use"] == "CLOCK":
            cells[cur]["clk"].append(pin["name"])
        elif pin["use"] == "SIGNAL":
            cells[cur]["out" if pin["dir"] == "OUTPUT" else "in"].append(pin["name"])
        pin = None
used = sorted(c for c, p in cells.items() if p["out"] or p["in"])
insts = []  # (name, cell)
for c in used:
    for k in range(copies):
        insts.append((f"u{len(insts)}", c))
rng.shuffle(insts)
conn = {name: {} for name, _ in insts}
outputs = [(name, p) for name, c in insts for p in cells[c]["out"]]
inputs = [(name, p) for name, c in insts for p in cells[c]["in"]]
for name, c in insts:
    for p in cells[c]["clk"]:
        conn[name][p] = "clk"
for name, p in outputs:
    conn[name][p] = f"n_{name}_{p}"
cellof = dict(insts)
# every output drives one input of another instance (a random free input); then the free inputs are filled
rng.shuffle(inputs)
free = list(inputs)
for oname, op in outputs:
    for k, (iname, ip) in enumerate(free):
        if iname != oname:
            conn[iname][ip] = f"n_{oname}_{op}"
            del free[k]
            break
    else:
        sys.exit(f"seed {seed}: not enough inputs for every output to drive one")
nin = 0
pis = []
for iname, ip in free:
    if rng.random() < 0.25 or not outputs:
        nin += 1; n = f"in{nin}"; pis.append(n)
    else:
        oname, op = rng.choice([o for o in outputs if o[0] != iname])
        n = f"n_{oname}_{op}"
    conn[iname][ip] = n
# a few outputs also leave the block: their nets are renamed to the port names
pos = [f"n_{o}_{p}" for o, p in rng.sample(outputs, min(4, len(outputs)))]
ren = {n: f"o{k}" for k, n in enumerate(pos)}
for name in conn:
    conn[name] = {p: ren.get(n, n) for p, n in conn[name].items()}
with open(out, "w") as f:
    f.write(f"// {top}: random routing-test netlist, scripts/gen_random_block.py seed {seed}, {copies} copies "
            f"of each of {len(used)} cells ({len(insts)} instances); generated, do not edit\n")
    ports = ["clk"] + pis + [f"o{k}" for k in range(len(pos))]
    f.write(f"module {top} ({', '.join(ports)});\n  input {', '.join(['clk'] + pis)};\n")
    f.write(f"  output {', '.join(f'o{k}' for k in range(len(pos)))};\n")
    for n in sorted({f'n_{o}_{p}' for o, p in outputs} - set(pos)):
        f.write(f"  wire {n};\n")
    for name, c in sorted(insts, key=lambda x: int(x[0][1:])):
        f.write(f"  {c} {name} ({', '.join(f'.{p}({n})' for p, n in conn[name].items())});\n")
    f.write("endmodule\n")
