#!/usr/bin/env python3
"""Re-simulate one timing arc per cell from scratch and compare it with the Liberty table.

Usage: verify.py LIB BUILD RESFILE [TAG [CELL]]   (CELL: that cell only, as tests/liberty_damage.sh asks)

Independent of char.py: everything the bench needs is read from the Liberty file itself (corner from the
library name, supply and temperature from nom_voltage / nom_temperature, thresholds, the arc's related pin,
timing_type and `when` condition, the ff group, the table indices) and from the extracted netlist
BUILD/spice/<cell>.pex.spice. For every cell with a delay table the first cell_rise / cell_fall table of
the cell (file order) is checked, a domino cell's first data arc too (<cell>_data), and a static cell's (buffer,
inverter: no clock pin) cell_fall table of that arc too (<cell>_fall), each at its middle input transition and
middle load; it must agree within TOL with the simulation. One ngspice session (models loaded once), one transient with every cell in it.
Writes PASS/FAIL lines `liberty-arc-TAG-<cell>` to RESFILE.
"""
import os, re, subprocess, sys

TOL = 0.10


def parse_groups(text, split_complex=False):
    """The project's Liberty reader (also bench/liberty/leak_check.py, sta_chain.py, scripts/datasheet/liberty.py):
    returns a tree of (kind, arg, attrs, children) with attrs {name: raw value}; simple attributes lose their
    quotes. split_complex: a complex attribute (`values ("1, 2", "3, 4")`) becomes the list of its unquoted
    arguments instead of the raw text."""
    text = re.sub(r'/\*.*?\*/', '', text, flags=re.S)
    text = text.replace('\\\n', ' ')
    pos = 0
    root = ('root', '', {}, [])
    stack = [root]
    tok = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;|(\w+)\s*\(([^)]*)\)\s*;|(\}))', re.S)
    while True:
        m = tok.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise SystemExit('verify.py: cannot parse Liberty near: %r' % text[pos:pos + 80])
            break
        pos = m.end()
        if m.group(1):
            g = (m.group(1), m.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(g)
            stack.append(g)
        elif m.group(3):
            stack[-1][2][m.group(3)] = m.group(4).strip().strip('"')
        elif m.group(5):
            raw = m.group(6).strip()
            if split_complex:
                raw = re.findall(r'"([^"]*)"', raw) if '"' in raw else [a.strip() for a in raw.split(',')]
            stack[-1][2][m.group(5)] = raw
        elif m.group(7):
            stack.pop()
    return root


def floats(s):
    return [float(x) for x in re.findall(r'[-+0-9.eE]+', s)]


def table_values(g):
    rows = re.findall(r'"([^"]*)"', g[2]['values'])
    return [floats(r) for r in rows]


def arc_check(name, inst, pins, ff, clocks, opin, t, tb, templates, work, build, vdd, lo, hi, thr_in, thr_out, tu, cu):
    """One re-simulation of cell NAME's table TB (timing group T of output OPIN) at its middle entry: the instance
    INST, its stimulus and measurement; returns (inst, cell, description, table value in s, deck lines, meas)."""
    tmpl = templates[tb[1]][2]
    idx1 = floats(tb[2].get('index_1', tmpl['index_1']))
    idx2 = floats(tb[2].get('index_2', tmpl['index_2']))
    vals = table_values(tb)
    i, j = len(idx1) // 2, len(idx2) // 2
    want = vals[i][j] * tu
    slew = idx1[i] * tu
    load = idx2[j] * cu
    ck = t[2]['related_pin'].strip('"')
    ttype = t[2]['timing_type']
    rise_out = tb[0] == 'cell_rise'
    # netlist and ports
    spf = os.path.join(build, 'spice', name + '.pex.spice')
    txt = open(spf).read().replace('#', '_h')
    txt = re.sub(r'\n\+', ' ', txt)
    ports = re.search(r'^\.subckt\s+\S+\s+(.*)$', txt, re.M | re.I).group(1).split()
    with open(os.path.join(work, name + '.sp'), 'w') as f:
        f.write(txt)
    ins = [p for p, g in pins.items() if g[2].get('direction') == 'input']
    outs = [p for p, g in pins.items() if g[2].get('direction') == 'output']
    ramp = slew / (hi - lo)
    T = 1e-9
    # stimulus: a list of clock edges (time of the 50 % point) and static data levels
    levels = {p: 0 for p in ins if p != ck}
    if ff:
        clocked = ff[0][2]['clocked_on'].replace(' ', '')
        nxt = ff[0][2]['next_state'].replace(' ', '')
        iq = ff[0][1].split(',')[0].strip()
        func = pins[opin][2].get('function', '').replace(' ', '')
        if clocked != '!' + ck or nxt not in ins:
            raise SystemExit('verify.py: %s: only negative-edge D flip-flops are handled' % name)
        q_is_iq = (func == iq)
        dval = int(rise_out == q_is_iq)          # D captured at the measured edge
        # CLK high; falls at 1 ns (captures !dval), rises 2 ns, D -> dval at 2.5 ns, measured fall at 4 ns
        ck_pts = [(0, vdd), (1 * T - ramp / 2, vdd), (1 * T + ramp / 2, 0), (2 * T - ramp / 2, 0),
                  (2 * T + ramp / 2, vdd), (4 * T - ramp / 2, vdd), (4 * T + ramp / 2, 0)]
        d_pts = [(0, (1 - dval) * vdd), (2.5 * T, (1 - dval) * vdd), (2.5 * T + 0.1 * T, dval * vdd)]
        extra = {nxt: d_pts}
        trig = 'TRIG v(%s_%s) VAL=%g FALL=2' % (inst, ck, thr_in * vdd)
        targ_td = 3.5 * T
    else:
        when = t[2].get('when', '')
        for lit in when.split('&'):
            lit = lit.strip()
            if lit:
                levels[lit.lstrip('!')] = 0 if lit.startswith('!') else 1
        # CLK low (precharge), rises at 2 ns (evaluate), falls at 4 ns
        ck_pts = [(0, 0), (2 * T - ramp / 2, 0), (2 * T + ramp / 2, vdd), (4 * T - ramp / 2, vdd),
                  (4 * T + ramp / 2, 0)]
        extra = {}
        if ttype == 'rising_edge':
            trig = 'TRIG v(%s_%s) VAL=%g RISE=1' % (inst, ck, thr_in * vdd)
            targ_td = 1.5 * T
        elif ttype == 'falling_edge':
            trig = 'TRIG v(%s_%s) VAL=%g FALL=1' % (inst, ck, thr_in * vdd)
            targ_td = 3.5 * T
        elif ttype == 'combinational' and clocks and not rise_out:
            raise SystemExit('verify.py: %s: a clocked cell\'s combinational arc with a fall table is not handled' % name)
        elif ttype == 'combinational' and clocks:
            # a domino data arc: the clock (a `when` literal) rises at 1 ns with the usual 0.1 ns slew and stays
            # high, the related pin rises at 3 ns with the table's slew, its complement and the rest at `when`
            cr = 0.1 * T / (hi - lo)
            extra = {clocks[0]: [(0, 0), (1 * T - cr / 2, 0), (1 * T + cr / 2, vdd)]}
            ck_pts = [(0, 0), (3 * T - ramp / 2, 0), (3 * T + ramp / 2, vdd)]
            trig = 'TRIG v(%s_%s) VAL=%g RISE=1' % (inst, ck, thr_in * vdd)
            targ_td = 2.5 * T
        elif ttype == 'combinational' and not clocks and len(ins) == 1:
            # a static one-input cell (buffer, inverter): the related pin rises at 2 ns and falls at 4 ns with the
            # table's slew (ck_pts above); the input edge that gives the table's output edge depends on the sense
            sense = t[2].get('timing_sense', '')
            if sense not in ('positive_unate', 'negative_unate'):
                raise SystemExit('verify.py: %s: static arc with timing_sense %r not handled' % (name, sense))
            in_rise = rise_out == (sense == 'positive_unate')
            trig = 'TRIG v(%s_%s) VAL=%g %s=1' % (inst, ck, thr_in * vdd, 'RISE' if in_rise else 'FALL')
            targ_td = 1.5 * T if in_rise else 3.5 * T
        else:
            raise SystemExit('verify.py: %s: timing_type %s not handled' % (name, ttype))
    lines = []
    nets = []
    for p in ports:
        nets.append('vdd' if p in ('VPWR', 'VPB') else '0' if p in ('VGND', 'VNB') else '%s_%s' % (inst, p))
    lines.append('X%s %s %s' % (inst, ' '.join(nets), name))
    lines.append('V%s_%s %s_%s 0 PWL(%s)' % (inst, ck, inst, ck, ' '.join('%.6g %.6g' % pt for pt in ck_pts)))
    for p in ins:
        if p == ck:
            continue
        if p in extra:
            lines.append('V%s_%s %s_%s 0 PWL(%s)' % (inst, p, inst, p, ' '.join('%.6g %.6g' % pt for pt in extra[p])))
        else:
            lines.append('V%s_%s %s_%s 0 %g' % (inst, p, inst, p, levels[p] * vdd))
    for o in outs:
        lines.append('C%s_%s %s_%s 0 %g' % (inst, o, inst, o, load))
    meas = 'meas tran d_%s %s TARG v(%s_%s) VAL=%g TD=%g %s=1' % (
        inst.lower(), trig, inst, opin, thr_out * vdd, targ_td, 'RISE' if rise_out else 'FALL')
    desc = '%s->%s %s %s at slew %g load %g' % (ck, opin, ttype, tb[0], idx1[i], idx2[j])
    return (inst, name, desc, want, lines, meas)


def main():
    lib, build, res = sys.argv[1:4]
    tag = sys.argv[4] if len(sys.argv) > 4 else None
    only = sys.argv[5] if len(sys.argv) > 5 else None
    root = parse_groups(open(lib).read())
    L = root[3][0]
    la = L[2]
    corner = L[1].split('__')[-1]
    tag = tag or corner
    model = corner.split('_')[0]
    vdd = float(la['nom_voltage'])
    temp = float(la['nom_temperature'])
    lo = float(la['slew_lower_threshold_pct_rise']) / 100
    hi = float(la['slew_upper_threshold_pct_rise']) / 100
    thr_in = float(la['input_threshold_pct_rise']) / 100
    thr_out = float(la['output_threshold_pct_rise']) / 100
    tu = {'1ns': 1e-9, '1ps': 1e-12}[la['time_unit']]
    cu = {'1, pf': 1e-12, '1,pf': 1e-12, '1, ff': 1e-15}[la['capacitive_load_unit'].lower()]
    templates = {g[1]: g for g in L[3] if g[0] == 'lu_table_template'}
    work = os.path.join(build, 'liberty', 'verify-' + tag)
    os.makedirs(work, exist_ok=True)

    checks = []   # (instance, cell, description, table value in s, deck lines, meas)
    for cell in [g for g in L[3] if g[0] == 'cell']:
        name = cell[1]
        if only and name != only:
            continue
        pins = {g[1]: g for g in cell[3] if g[0] == 'pin'}
        ff = [g for g in cell[3] if g[0] == 'ff']
        # the cell's first delay table (file order), and for a cell with a clock pin its first combinational delay
        # table too (a domino data arc, valid while CLK is high)
        chosen = []
        for want_type in ('any', 'combinational'):
            for pname, pg in pins.items():
                for t in [g for g in pg[3] if g[0] == 'timing']:
                    if want_type == 'combinational' and t[2].get('timing_type', 'combinational') != 'combinational':
                        continue
                    tb = next((tb for tb in t[3] if tb[0] in ('cell_rise', 'cell_fall')), None)
                    if tb and (pname, t, tb) not in chosen:
                        chosen.append((pname, t, tb))
                        break
                if len(chosen) > (want_type == 'combinational'):
                    break
        clocks = [p for p, g in pins.items() if g[2].get('clock') == 'true']
        suffix = '_data'
        if not clocks:
            # a static cell: both output edges of its first arc (the register has a clock pin and one arc here)
            chosen = chosen[:1] + [(p, t, tb) for p, t, _ in chosen[:1] for tb in t[3] if tb[0] == 'cell_fall'
                                   and t[2].get('timing_type', 'combinational') == 'combinational'][:1]
            suffix = '_fall'
        for k, (opin, t, tb) in enumerate(chosen):
            checks.append(arc_check(name, name if k == 0 else name + suffix, pins, ff, clocks, opin, t, tb,
                                    templates, work, build, vdd, lo, hi, thr_in, thr_out, tu, cu))

    pdk = '%s/%s' % (os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
    deck = ['* voltdom liberty arc re-simulation %s' % tag,
            '.lib %s/libs.tech/combined/sky130.lib.spice %s' % (pdk, model), '.temp %g' % temp,
            '.option scale=1.0u', 'Vdd vdd 0 %g' % vdd,
            # one thread: make's -j gives each session one core (ngspice's default is two OpenMP threads)
            '.options num_threads=%s' % os.environ.get('NGSPICE_THREADS', '1')]
    deck += ['.include %s' % os.path.join(work, c + '.sp') for c in sorted(set(c[1] for c in checks))]
    # every cell sits in the one circuit with its own sources; one transient with a 2 ps step limit
    for c in checks:
        deck += c[4]
    deck += ['.control', 'tran 2p 6n'] + [c[5] for c in checks]
    deck += ['.endc', '.end', '']
    sp = os.path.join(work, 'verify.sp')
    with open(sp, 'w') as f:
        f.write('\n'.join(deck))
    r = subprocess.run(['ngspice', '-b', sp], capture_output=True, text=True, cwd=work,
                       env=dict(os.environ, OMP_NUM_THREADS='1'))
    with open(sp + '.log', 'w') as f:
        f.write(r.stdout + r.stderr)
    got = {}
    for line in r.stdout.splitlines():
        m = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)', line)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    out = []
    if not checks:
        out.append('FAIL liberty-arc-%s no delay table found in %s' % (tag, lib))
    for name, _, desc, want, _, _ in checks:
        sim = got.get('d_%s' % name.lower())
        if sim is None:
            out.append('FAIL liberty-arc-%s-%s %s: no simulated value (%s)' % (tag, name, desc, sp + '.log'))
            continue
        dev = (want - sim) / sim
        ok = abs(dev) <= TOL
        out.append('%s liberty-arc-%s-%s %s: table %.4g ns, re-simulated %.4g ns (%+.1f %%, limit %g %%)'
                   % ('PASS' if ok else 'FAIL', tag, name, desc, want * 1e9, sim * 1e9, dev * 100, TOL * 100))
    with open(res, 'w') as f:
        f.write('\n'.join(out) + '\n')
    print('\n'.join(out))


if __name__ == '__main__':
    main()
