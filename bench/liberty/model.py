#!/usr/bin/env python3
"""Which library cells are dynamic (domino) and what they evaluate, read from their Verilog models by simulation.

char.py must characterize every dynamic cell in cells/ (drives _2/_4, multiplier gates, ...) without a list to keep
up to date, and the cell's behaviour must be the one its model states. So every candidate model (a cell with a CLK
input and an output) is simulated once with iverilog, all candidates in one testbench: for every input word,
precharge (CLK=0, word applied) then evaluate (CLK=1). A cell is dynamic when every output is 0 in precharge for
every word and, in evaluation, a non-constant positive (monotone) function of the data inputs: domino logic can
only compute those (an output only rises during evaluation). The function is written as a Liberty expression, the
sum of its minimal true words (for a monotone function these are its prime implicants), terms and literals in pin
order. Anything else (the register, a static buffer) is not dynamic and is left to char.py's SPEC.
Usage: model.py CELL...   prints "<cell> <output> <function>" lines of the dynamic cells (a check by hand).
"""
import itertools, os, re, subprocess, sys, tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.normpath(os.path.join(HERE, '..', '..'))
POWER = {'VPWR', 'VGND', 'VPB', 'VNB'}
MAX_INPUTS = 12     # 4096 words per cell; a dynamic cell with more data inputs would need another method


def verilog_pins(cell):
    """[(pin, direction)] of the cell's model (its first module), in port order."""
    txt = open(os.path.join(TOP, 'cells', cell, cell + '.v')).read()
    order = re.search(r'module\s+\w+\s*\((.*?)\)\s*;', txt, re.S).group(1)
    names = re.findall(r'(\w+)\s*(?:,|$)', re.sub(r'(input|output|inout|wire|reg)', '', order).strip() + ',')
    dirs = dict((n, d) for d, n in re.findall(r'\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)', txt))
    return [(n, dirs[n]) for n in names if n in dirs]


def sop(table, ins):
    """Liberty expression of a monotone function given as {word tuple: 0/1}: its minimal true words; None when
    the function is not monotone (positive) or constant."""
    true = [w for w, v in table.items() if v]
    if not true or len(true) == len(table):
        return None
    for w, v in table.items():   # positive: raising any input of a true word keeps it true
        if v:
            for k in range(len(w)):
                if not w[k] and not table[w[:k] + (1,) + w[k + 1:]]:
                    return None
    minimal = [w for w in true if not any(u != w and all(a <= b for a, b in zip(u, w)) for u in true)]
    minimal.sort(key=lambda w: (sum(w), [-b for b in w]))
    return '|'.join('&'.join(p for p, b in zip(ins, w) if b) for w in minimal)


def dynamic_specs(cells, work=None):
    """{cell: {output: function}} for the dynamic cells among cells (one iverilog run for all candidates)."""
    cand = []
    for c in cells:
        pins = verilog_pins(c)
        ins = [p for p, d in pins if d == 'input' and p not in POWER and p != 'CLK']
        outs = [p for p, d in pins if d == 'output']
        if any(p == 'CLK' and d == 'input' for p, d in pins) and outs and ins and len(ins) <= MAX_INPUTS:
            cand.append((c, ins, outs))
    if not cand:
        return {}
    tb = ['`timescale 1ns/1ps', 'module tb;', 'integer w;']
    body = []
    for k, (c, ins, outs) in enumerate(cand):
        tb += ['reg [%d:0] in%d; reg ck%d;' % (len(ins) - 1, k, k), 'wire [%d:0] out%d;' % (len(outs) - 1, k)]
        conn = ['.CLK(ck%d)' % k] + ['.%s(in%d[%d])' % (p, k, j) for j, p in enumerate(ins)] + \
               ['.%s(out%d[%d])' % (p, k, j) for j, p in enumerate(outs)]
        tb.append('%s u%d (%s);' % (c, k, ', '.join(conn)))
        body += ['for (w = 0; w < %d; w = w + 1) begin' % (1 << len(ins)),
                 '  ck%d = 0; #1 in%d = w; #1 $display("P %d %%0d %%b", w, out%d);' % (k, k, k, k),
                 '  ck%d = 1; #1 $display("E %d %%0d %%b", w, out%d);' % (k, k, k),
                 'end']
    tb += ['initial begin'] + body + ['$finish;', 'end', 'endmodule', '']
    own = work is None
    work = work or tempfile.mkdtemp(prefix='vd-model-')
    os.makedirs(work, exist_ok=True)
    src, vvp = os.path.join(work, 'models_tb.v'), os.path.join(work, 'models_tb.vvp')
    with open(src, 'w') as f:
        f.write('\n'.join(tb))
    models = [os.path.join(TOP, 'cells', c, c + '.v') for c, _, _ in cand]
    r = subprocess.run(['iverilog', '-o', vvp, src] + models, capture_output=True, text=True)
    if r.returncode:
        sys.exit('model.py: iverilog failed on the models: %s' % r.stderr.strip()[:400])
    r = subprocess.run(['vvp', '-n', vvp], capture_output=True, text=True)
    if own:
        for f in (src, vvp):
            os.remove(f)
        os.rmdir(work)
    got = {}
    for line in r.stdout.splitlines():
        m = re.match(r'^([PE]) (\d+) (\d+) ([01xz]+)$', line)
        if m:
            got[(m.group(1), int(m.group(2)), int(m.group(3)))] = m.group(4)
    out = {}
    for k, (c, ins, outs) in enumerate(cand):
        n = len(ins)
        words = list(range(1 << n))
        if any(got.get(('P', k, w)) != '0' * len(outs) for w in words):
            continue          # an output not 0 in precharge: not domino (the register, a buffer, ...)
        funcs = {}
        for j, o in enumerate(outs):
            bit = len(outs) - 1 - j      # $display %b prints the highest index first
            table = {}
            for w in words:
                v = got.get(('E', k, w), 'x')[bit]
                if v not in '01':
                    table = None
                    break
                table[tuple((w >> i) & 1 for i in range(n))] = int(v)
            f = sop(table, ins) if table else None
            if f is None:
                funcs = None
                break
            funcs[o] = f
        if funcs:
            out[c] = funcs
    return out


if __name__ == '__main__':
    for c, fs in sorted(dynamic_specs(sys.argv[1:]).items()):
        for o, f in sorted(fs.items()):
            print(c, o, f)
