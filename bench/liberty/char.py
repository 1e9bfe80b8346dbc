#!/usr/bin/env python3
"""Liberty characterization of the voltdom library cells on their extracted netlists.

Usage: char.py units CELL...                             the make units: "<unit>:<cell>,<cell>..." lines
       char.py unit CORNER BUILD OUT.part UNIT CELL...     characterize one unit, write its cell groups (JSON)
       char.py assemble CORNER BUILD OUT.lib PART...       the corner's library from its units' parts
       char.py CORNER BUILD OUT.lib CELL...                all units in turn, then assemble (no make)
CORNER like tt_025C_1v80 (models, temperature, supply). mk/liberty.mk makes every cell x corner unit its own
target, so make's -j decides how many sessions run at once.

A unit is one cell with timing arcs, or all cells without arcs together; each unit is ONE ngspice session
(models loaded once, pipe mode, bench/liberty/deck.py):
  batch 1: every NLDM table point, input capacitance, leakage states, clock-only energy, and a coarse
           sweep of the data offset for every setup/hold constraint;
  batches 2..1+NBISECT: one halving of each constraint's bracket per batch.
A session's circuit holds each of its cells once (own supply source, a source on every input, a load
on every output); each measurement is its own analysis after `alter` re-sets every source and load.
The cell's behaviour comes from SPEC below (same functions as the cells' Verilog models); a library cell
missing from SPEC stops the run, so a new cell cannot be left out silently.
Output: deterministic (numbers rounded to 4 significant digits, cells sorted, no date in the header).
"""
import os, re, subprocess, sys, itertools, json, time
from deck import Deck, Session, sig, plain, OP_GMIN, SLEWS, LOADS, MID, LO_TH, HI_TH, STEP_TABLE, STEP_CONS

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.normpath(os.path.join(HERE, '..', '..'))

# --- what each library cell is --------------------------------------------------------------------
# domino: precharge CLK=0, evaluate CLK=1; outputs rise on the rising edge when their function is true,
#         fall on the falling edge (precharge). dff: negative-edge D flip-flop (Q, Q_N).
# const: outputs are constants (tie cells, spare gates with strapped inputs). phys: power pins only.
SPEC = {
    'voltdom__xcnand4_1': ('domino', {'Y': 'A_N|B_N|C_N|D_N', 'Y_N': 'A&B&C&D'}),
    'voltdom__xcnor4_1':  ('domino', {'Y': 'A_N&B_N&C_N&D_N', 'Y_N': 'A|B|C|D'}),
    'voltdom__xcdand2_1': ('domino', {'Y': 'A&B', 'Y_N': 'A_N|B_N'}),
    'voltdom__xcdmaj3_1': ('domino', {'Y': 'A&B|B&C|C&A', 'Y_N': 'A_N&B_N|B_N&C_N|C_N&A_N'}),
    'voltdom__srand4_1':  ('domino', {'Y': 'A&B&C&D'}),
    'voltdom__sror4_1':   ('domino', {'Y': 'A|B|C|D'}),
    'voltdom__dfn_1':     ('dff', {'Q': 'IQ', 'Q_N': 'IQN'}),
    'voltdom__spare_1':   ('const', {'IY': '1', 'NY': '1', 'OY': '1'}),
    'voltdom__tiehi_1':   ('const', {'HI': '1'}),
    'voltdom__tielo_1':   ('const', {'LO': '0'}),
    'voltdom__tap_1':     ('phys', {}),
    'voltdom__fill_1':    ('phys', {}),
    'voltdom__fill_2':    ('phys', {}),
    'voltdom__decap_4':   ('phys', {}),
    'voltdom__decap_8':   ('phys', {}),
    'voltdom__diode_2':   ('phys', {}),
}
# --- criteria of the constraints -------------------------------------------------------------------
DEGRADE = 1.10                    # setup/hold: clock-to-output delay may grow by at most 10 %
GLITCH = 0.10                     # domino setup of a falling input: wrong output stays below 10 % VDD
COARSE = [round(-0.8 + 0.25 * k, 3) for k in range(9)]   # offsets of the coarse sweep, ns
NBISECT = 3                       # halvings of each coarse bracket (0.25 ns -> 31 ps) before interpolating
# the sources the cells are drawn from (a commit elsewhere, e.g. macros, does not change the views)
REV_PATHS = ['cells', 'tech', 'lib/voltdom.tcl', 'lib/domino', 'scripts/build_cell.tcl']
LEAK_T = 1e6                      # register leakage: transient length (ns, 1 ms), averaged over its last tenth
LEAK_SETTLE = 0.05                # ... which must agree with the average over 0.5..0.6 LEAK_T within 5 % (settled)
LEAK_RES = 1e-6                   # leakage resolution (nW); ngspice's results below it are numerical noise
POWER = {'VPWR': 'primary_power', 'VGND': 'primary_ground', 'VPB': 'nwell', 'VNB': 'pwell'}

def settled(i, e, vdd):
    """A leakage transient's current i (A, last tenth) agrees with e (A, 0.5..0.6 of the run) within LEAK_SETTLE
    (or within the leakage resolution LEAK_RES)."""
    return abs(i - e) <= LEAK_SETTLE * max(abs(i), abs(e)) or abs(i - e) * vdd * 1e9 <= LEAK_RES


def corner_of(name):
    m = re.fullmatch(r'(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)', name)
    if not m:
        sys.exit('char.py: corner %s is not like tt_025C_1v80' % name)
    temp = -int(m.group(3)) if m.group(2) else int(m.group(3))
    return m.group(1), temp, float('%s.%s' % (m.group(4), m.group(5)))


def lexpr(expr, vals):
    """Evaluate a Liberty boolean expression (& | ! and parentheses) on a dict of 0/1 values."""
    py = re.sub(r'[A-Za-z_]\w*', lambda m: 'v[%r]' % m.group(0), expr)
    py = py.replace('&', ' and ').replace('|', ' or ').replace('!', ' not ')
    return int(bool(eval(py, {}, {'v': vals})))


def verilog_pins(cell):
    txt = open(os.path.join(TOP, 'cells', cell, cell + '.v')).read()
    order = re.search(r'module\s+\w+\s*\((.*?)\)\s*;', txt, re.S).group(1)
    names = re.findall(r'(\w+)\s*(?:,|$)', re.sub(r'(input|output|inout|wire|reg)', '', order).strip() + ',')
    dirs = dict((n, d) for d, n in re.findall(r'\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)', txt))
    return [(n, dirs[n]) for n in names if n in dirs]


def read_netlist(path):
    txt = open(path).read().replace('#', '_h')
    txt = re.sub(r'\n\+', ' ', txt)
    m = re.search(r'^\.subckt\s+(\S+)\s+(.*)$', txt, re.M | re.I)
    return m.group(1), m.group(2).split(), txt


def lef_area(build, cell):
    txt = open(os.path.join(build, 'lef', cell + '.lef')).read()
    w, h = re.search(r'SIZE\s+([\d.]+)\s+BY\s+([\d.]+)', txt).groups()
    return float(w) * float(h)


def fire_word(func, ins, pin=None):
    """Input word (dict) that makes func true with the fewest inputs at 1 (dual-rail pairs complementary); with pin: pin must control it
    (func false with pin=0 and true with pin=1, the other inputs as in the word)."""
    best = None
    for bits in itertools.product([0, 1], repeat=len(ins)):
        w = dict(zip(ins, bits))
        # dual-rail inputs (X and X_N both pins) come as complements: only such words are real states, and an
        # arc's `when` made of any other word would never hold in a design (STA would drop the arc)
        if any(p + '_N' in w and w[p + '_N'] == w[p] for p in ins):
            continue
        if pin is None:
            if not lexpr(func, w):
                continue
        else:
            if w[pin] != 1 or not lexpr(func, w) or lexpr(func, dict(w, **{pin: 0})):
                continue
        key = (sum(bits), [-b for b in bits])
        if best is None or key < best[0]:
            best = (key, w)
    return best[1] if best else None


def arc_word(func, ins):
    """Input word for a domino output's clock arc: func true, the chain input A (with A_N) controlling it
    (flipping the A rail pair makes func false, as when the cell passes a chain signal), the fewest true rails
    at 1; dual-rail pairs complementary. Falls back to fire_word when A controls nothing."""
    best = None
    for bits in itertools.product([0, 1], repeat=len(ins)):
        w = dict(zip(ins, bits))
        if any(p + '_N' in w and w[p + '_N'] == w[p] for p in ins) or not lexpr(func, w):
            continue
        f = dict(w, A=1 - w['A'])
        if 'A_N' in w:
            f['A_N'] = 1 - w['A_N']
        if lexpr(func, f):
            continue
        key = (sum(v for p, v in w.items() if not p.endswith('_N')), bits)
        if best is None or key < best[0]:
            best = (key, w)
    return best[1] if best else fire_word(func, ins)


class Char:
    def __init__(self, corner, build, cells):
        self.corner = corner
        self.model, self.temp, self.vdd = corner_of(corner)
        self.build = build
        self.work = os.path.join(build, 'liberty', corner)
        os.makedirs(self.work, exist_ok=True)
        self.cells = {}
        self.includes = []
        for c in cells:
            if c not in SPEC:
                sys.exit('char.py: cell %s is not in SPEC (bench/liberty/char.py): say how to characterize it' % c)
            name, ports, txt = read_netlist(os.path.join(build, 'spice', c + '.pex.spice'))
            sp = os.path.join(self.work, c + '.sp')
            with open(sp, 'w') as f:
                f.write(txt)
            self.includes.append('.include %s' % sp)
            pins = verilog_pins(c)
            self.cells[c] = dict(ports=ports, pins=pins, kind=SPEC[c][0], funcs=SPEC[c][1],
                                 ins=[n for n, d in pins if d == 'input' and n not in POWER],
                                 outs=[n for n, d in pins if d == 'output'], area=lef_area(build, c))
        self.vals = {}
        self.todo = []     # (key, callback) evaluated after a pass

    def header(self):
        pdk = '%s/%s' % (os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
        return ('* voltdom liberty characterization %s\n.lib %s/libs.tech/combined/sky130.lib.spice %s\n.temp %d'
                % (self.corner, pdk, self.model, self.temp))

    # ---------------------------------------------------------------- the session of a unit
    def run(self, unit):
        """Every measurement of the unit's cells in ONE ngspice session (models loaded once): batch 1 holds
        every table point, capacitance, leakage state, clock-only energy and the coarse constraint sweep;
        then NBISECT batches bisect each constraint's bracket. Returns the constraint values."""
        self.res = {}
        self.cons = []     # constraint runs: (key, offset, run, batch)
        self.leak_ops = {}  # leakage operating-point runs: run -> (cell, state)
        self.leak_tran = {}  # register leakage transients: measurement name -> (Q held, inputs at VDD)
        self.counter = [0]
        cells = sorted(self.cells)
        d = Deck(self.vdd, cells, self.cells, self.counter)
        for c in cells:
            info = self.cells[c]
            self.leakage(d, c, info)
            self.capacitance(d, c, info)
            if info['kind'] == 'domino':
                self.domino_tables(d, c, info)
                self.domino_cons(d, c, info, None)
            elif info['kind'] == 'dff':
                self.dff_tables(d, c, info)
                self.dff_cons(d, c, info, None)
        inc = [x for x in self.includes if any(x.endswith('/%s.sp' % c) for c in cells)]
        s = Session(d.text(self.header(), inc), os.path.join(self.work, 'unit-%s.sp' % unit))
        try:
            self.vals.update(s.run(d.take()))
            self.check_ops(s)
            cons = self.constraints(d, s)
        finally:
            s.close()
        return cons

    def check_ops(self, s):
        """Refuse a leakage state whose operating point is not a DC solution: when ngspice's Newton iteration,
        gmin and source stepping all fail, `op` silently returns the end of a 10 us transient from zero, and the
        supply current then includes the charging of nodes that only leakage holds (at ff -40 C this read
        643.8 nW for the XC cells' precharge state, whose DC leakage is 0.009 nW; docs/liberty.md)."""
        bad = sorted(self.leak_ops[p] for p in s.fallback if p in self.leak_ops)
        if bad:   # (the caller's finally closes the session)
            sys.exit('char.py: %s: leakage operating point not converged (ngspice fell back to a transient op), '
                     'refusing to measure it: %s (see %s)' % (self.corner, ', '.join('%s %s' % b for b in bad),
                                                               self.work))

    def check_leak_tran(self, c, when, name, extra, i):
        """A register leakage state must be the state asked for (Q at its rail at the end) and settled (the last
        tenth's average within LEAK_SETTLE of the average over 0.5..0.6 LEAK_T): until 2026-12-16 the average was
        over 0.9..1 us at ngspice's gmin 1e-12 and still held the latches' charging current and gmin's (ff -40 C
        !CLK&!D&!Q 0.1234 nW; settled at gmin 1e-18: 0.0216 nW, docs/liberty.md)."""
        q, _ = self.leak_tran[name]
        vq = self.need(self.v(name + '_q'), name + '_q')
        if abs(vq - q * self.vdd) > 0.1 * self.vdd:
            sys.exit('char.py: %s %s leakage state %s: Q ends at %.3f V, not %s (the state was not set)'
                     % (self.corner, c, when, vq, 'VDD' if q else '0'))
        e = self.need(self.v(name + '_e'), name + '_e') + sum(self.need(self.v(x + '_e'), x + '_e') for x in extra)
        if not settled(i, e, self.vdd):
            sys.exit('char.py: %s %s leakage state %s not settled: %.4g nW over 0.5..0.6 of %g ns, %.4g nW over '
                     'its last tenth' % (self.corner, c, when, -e * self.vdd * 1e9, LEAK_T, -i * self.vdd * 1e9))

    def v(self, name):
        return self.vals.get(name.lower())

    def drive_static(self, info, word, extra=None):
        drv = {pin: (word.get(pin, 0), []) for pin in info['ins']}
        if extra:
            drv.update(extra)
        return drv

    # leakage: static states, average supply current over the last ns of 6 ns
    def leakage(self, d, c, info):
        """Power from VPWR/VPB and from every input held at VDD, in static states. Dynamic cells: precharge
        and each output fired (both have one DC solution: operating point); evaluation with no input word is
        not static (the dynamic nodes float) and is not listed. Register: every CLK, D, Q (a transient sets
        the state; the latches' stack nodes settle slowly, so the average is over the last tenth of LEAK_T). Other cells: their one state (operating point)."""
        states = []
        if info['kind'] == 'domino':
            ins = [i for i in info['ins'] if i != 'CLK']
            states.append(({'CLK': 0}, {}))
            for o in sorted(info['funcs']):
                w = fire_word(info['funcs'][o], ins)
                states.append((dict(w, CLK=1), {}))
        elif info['kind'] == 'dff':
            for q in (0, 1):
                for ck in (0, 1):
                    for dv in (0, 1):
                        states.append(({'CLK': ck, 'D': dv}, {'Q': q}))
        else:
            states.append(({}, {}))
        lk = []
        for k, (st, internal) in enumerate(states):
            highs = [pin for pin in info['ins'] if st.get(pin, 0)]
            if info['kind'] == 'dff':
                # capture q: CLK 1 -> 0 at 0.5 ns with D = q; then CLK to ck at 2 ns, D to dv at 3 ns
                q = internal['Q']
                ck_edges = [(0.5, SLEWS[MID])] + ([(2.0, SLEWS[MID])] if st['CLK'] == 1 else [])
                d_edges = [(3.0, SLEWS[MID])] if st['D'] != q else []
                drv = {'CLK': (1, ck_edges), 'D': (q, d_edges)}
                p = d.inst(c, info['ports'], info['pins'], drv, {o: LOADS[MID] for o in info['outs']},
                           tstop=LEAK_T, step=LEAK_T / 1000, gmin=OP_GMIN)
                name = 'lk_%s_%d' % (p, k)
                for n, src in [(name, d.sup(p))] + [('%s_%s' % (name, pin.lower()), d.src(p, pin)) for pin in highs]:
                    d.m(n, 'AVG i(%s) FROM=%sn TO=%sn' % (src, plain(LEAK_T * 0.9), plain(LEAK_T)))
                    d.m(n + '_e', 'AVG i(%s) FROM=%sn TO=%sn' % (src, plain(LEAK_T * 0.5), plain(LEAK_T * 0.6)))
                d.m(name + '_q', 'FIND v(%s) AT=%sn' % (d.nd(p, 'Q'), plain(LEAK_T)))
                self.leak_tran[name] = (q, highs)
            else:
                drv = {pin: (st.get(pin, 0), []) for pin in info['ins']}
                p = d.inst(c, info['ports'], info['pins'], drv, {o: LOADS[MID] for o in info['outs']}, op=True)
                name = 'lk_%s_%d' % (p, k)
                for n, src in [(name, d.sup(p))] + [('%s_%s' % (name, pin.lower()), d.src(p, pin)) for pin in highs]:
                    d.let(n, 'i(%s)' % src)
            name = (name, ['%s_%s' % (name, pin.lower()) for pin in highs])
            when = '&'.join((pin if st[pin] else '!' + pin) for pin in sorted(st)) if st else ''
            if info['kind'] == 'dff':
                when = '&'.join([when, 'Q' if internal['Q'] else '!Q'])
            else:
                self.leak_ops[p] = (c, when or '(the one state)')
            lk.append((name, when))
        self.res[(c, 'leak')] = lk

    # input capacitance: charge drawn from the pin's source over a rising and a falling ramp
    def capacitance(self, d, c, info):
        caps = {}
        for pin in info['ins']:
            if info['kind'] == 'dff':
                rest = {'CLK': (1, [])} if pin == 'D' else {'D': (0, [])}
            else:
                rest = {i: (0, []) for i in info['ins'] if i != pin}
            drv = dict(rest)
            drv[pin] = (0, [(1.0, SLEWS[MID]), (3.0, SLEWS[MID])])
            p = d.inst(c, info['ports'], info['pins'], drv, {o: LOADS[MID] for o in info['outs']})
            d.integ('cr_%s' % p, d.src(p, pin), 0.5, 2.5)
            d.integ('cf_%s' % p, d.src(p, pin), 2.5, 4.5)
            caps[pin] = ('cr_%s' % p, 'cf_%s' % p)
        self.res[(c, 'cap')] = caps

    # domino NLDM: CLK rises at 1 ns (output evaluates), falls at 3.5 ns (precharge)
    def domino_tables(self, d, c, info):
        ins = [i for i in info['ins'] if i != 'CLK']
        t_r, t_f, t_mid, t_end = 1.0, 4.0, 3.0, 6.5
        clk_only = {}
        for i, s in enumerate(SLEWS):
            drv = self.drive_static(info, {}, {'CLK': (0, [(t_r, s), (t_f, s)])})
            p = d.inst(c, info['ports'], info['pins'], drv, {o: LOADS[MID] for o in info['outs']}, tstop=t_end)
            tr = s / (HI_TH - LO_TH)
            d.integ('er_%s' % p, d.sup(p), t_r - tr, t_mid)
            d.integ('ef_%s' % p, d.sup(p), t_mid, t_end)
            clk_only[i] = p
        self.res[(c, 'clkonly')] = clk_only
        arcs = {}
        for o in sorted(info['funcs']):
            w = arc_word(info['funcs'][o], ins)
            tab = {}
            for i, s in enumerate(SLEWS):
                for j, cl in enumerate(LOADS):
                    drv = self.drive_static(info, w, {'CLK': (0, [(t_r, s), (t_f, s)])})
                    loads = {x: LOADS[MID] for x in info['outs']}
                    loads[o] = cl
                    p = d.inst(c, info['ports'], info['pins'], drv, loads, tstop=t_end)
                    d.delay('dr_%s' % p, p, 'CLK', 'RISE', o, 'RISE')
                    d.slew('sr_%s' % p, p, o, 'RISE')
                    d.delay('df_%s' % p, p, 'CLK', 'FALL', o, 'FALL')
                    d.slew('sf_%s' % p, p, o, 'FALL')
                    tr = s / (HI_TH - LO_TH)
                    d.integ('er_%s' % p, d.sup(p), t_r - tr, t_mid)
                    d.integ('ef_%s' % p, d.sup(p), t_mid, t_end)
                    tab[(i, j)] = p
            arcs[o] = (w, tab)
        self.res[(c, 'arcs')] = arcs

    # dff NLDM: CLK 1 -> 0 at 0.5 ns captures !q, rises at 1.5 ns, D -> q at 2 ns, falls at 3 ns (measured),
    # rises at 5.5 ns; energy of the measured edge over 3 ns - ramp .. 5 ns
    def dff_tables(self, d, c, info):
        clk_only = {}
        for i, s in enumerate(SLEWS):
            drv = {'CLK': (1, [(0.5, s), (1.5, s), (3.0, s), (5.5, s)]), 'D': (1, [])}
            p = d.inst(c, info['ports'], info['pins'], drv, {o: LOADS[MID] for o in info['outs']}, tstop=7.5)
            tr = s / (HI_TH - LO_TH)
            d.integ('ef_%s' % p, d.sup(p), 3.0 - tr, 5.0)
            d.integ('er_%s' % p, d.sup(p), 5.0, 7.5)
            clk_only[i] = p
        self.res[(c, 'clkonly')] = clk_only
        arcs = {}
        for o in info['outs']:
            tab = {}
            for q in (1, 0):
                for i, s in enumerate(SLEWS):
                    for j, cl in enumerate(LOADS):
                        drv = {'CLK': (1, [(0.5, s), (1.5, s), (3.0, s), (5.5, s)]), 'D': (1 - q, [(2.0, SLEWS[MID])])}
                        loads = {x: LOADS[MID] for x in info['outs']}
                        loads[o] = cl
                        p = d.inst(c, info['ports'], info['pins'], drv, loads, tstop=7.5)
                        odir = 'RISE' if (q == 1) == (o == 'Q') else 'FALL'
                        d.delay('dl_%s' % p, p, 'CLK', 'FALL', o, odir, td=2.5)
                        d.slew('sl_%s' % p, p, o, odir, td=2.5)
                        tr = s / (HI_TH - LO_TH)
                        d.integ('e_%s' % p, d.sup(p), 3.0 - tr, 5.0)
                        tab[(odir, i, j)] = p
            arcs[o] = tab
        self.res[(c, 'arcs')] = arcs

    # ---------------------------------------------------------------- constraints
    # every constraint: a list of offsets, one instance per offset, and a metric that must be <= a limit;
    # pass 1 sweeps COARSE (plus a far 'nominal' point), pass 2 sweeps NFINE points inside the bracket
    def offsets(self, key, step):
        """Pass 1 (step None): the coarse sweep; bisection step k: the middle of the key's bracket."""
        if step is None:
            return COARSE
        lo, hi = self.bracket[key]
        return [(lo + hi) / 2]

    def domino_cons(self, d, c, info, fine):
        ins = [i for i in info['ins'] if i != 'CLK']
        t_r, t_f = 1.5, 4.0
        s_ck = s_d = SLEWS[MID]
        for pin in ins:
            for o in sorted(info['funcs']):
                w = fire_word(info['funcs'][o], ins, pin)
                if w:
                    break
            for kind in ('setup_rise', 'setup_fall', 'hold_fall'):
                key = (c, pin, kind)
                offs = self.offsets(key, fine)
                if fine is None:
                    offs = [1.3] + offs   # nominal: data long settled
                for off in offs:
                    t_d = t_r - off if kind.startswith('setup') else t_r + off
                    l0 = 0 if kind == 'setup_rise' else 1
                    drv = self.drive_static(info, w, {'CLK': (0, [(t_r, s_ck), (t_f, s_ck)]), pin: (l0, [(t_d, s_d)])})
                    p = d.inst(c, info['ports'], info['pins'], drv, {x: LOADS[MID] for x in info['outs']}, step=STEP_CONS)
                    if kind == 'setup_fall':
                        d.m('mx_%s' % p, 'MAX v(%s) FROM=%sn TO=%sn' % (d.nd(p, o), sig(t_r, 6), sig(t_f - 0.2, 6)))
                    else:
                        d.delay('dl_%s' % p, p, 'CLK', 'RISE', o, 'RISE')
                        d.m('fv_%s' % p, 'FIND v(%s) AT=%sn' % (d.nd(p, o), sig(t_f - 0.2, 6)))
                    self.cons.append((key, off, p, fine))
                self.res[(c, 'cons', pin)] = (o, w)

    def dff_cons(self, d, c, info, fine):
        # measured falling edge at 3 ns; earlier falling edge at 0.5 ns sets Q to the opposite value
        t0 = 3.0
        s = SLEWS[MID]
        for kind in ('setup_rise', 'setup_fall', 'hold_rise', 'hold_fall'):
            key = (c, 'D', kind)
            offs = self.offsets(key, fine)
            if fine is None:
                offs = [1.3] + offs
            for off in offs:
                rising = kind.endswith('rise')
                if kind.startswith('setup'):
                    new = 1 if rising else 0
                    drv = {'CLK': (1, [(0.5, s), (1.5, s), (t0, s), (4.5, s)]), 'D': (1 - new, [(t0 - off, s)])}
                else:
                    # captured value = 1 - (D's final value); D moves to it at 1 ns, leaves it at t0 + off
                    new = 0 if rising else 1
                    drv = {'CLK': (1, [(0.5, s), (1.5, s), (t0, s), (4.5, s)]),
                           'D': (1 - new, [(1.0, s), (t0 + off, s)])}
                p = d.inst(c, info['ports'], info['pins'], drv, {x: LOADS[MID] for x in info['outs']}, step=STEP_CONS)
                d.delay('dl_%s' % p, p, 'CLK', 'FALL', 'Q', 'RISE' if new else 'FALL', td=2.5)
                d.m('fv_%s' % p, 'FIND v(%s) AT=4.3n' % d.nd(p, 'Q'))
                self.cons.append((key, off, p, fine))
                self.res[(c, 'cons', 'D', kind)] = new

    def metric(self, key, p):
        """(value, limit-ok) of one constraint instance."""
        c, pin, kind = key
        if kind == 'setup_fall' and self.cells[c]['kind'] == 'domino':
            mx = self.v('mx_%s' % p)
            return (mx if mx is not None else float('inf')), GLITCH * self.vdd
        dl = self.v('dl_%s' % p)
        fv = self.v('fv_%s' % p)
        if self.cells[c]['kind'] == 'dff':
            new = self.res[(c, 'cons', 'D', kind)]
            good = fv is not None and (fv > 0.5 * self.vdd) == bool(new)
        else:
            good = fv is not None and fv > 0.5 * self.vdd
        return (dl if (good and dl is not None) else float('inf')), None

    def collect(self, fine):
        """Add the metric of every instance of this pass to its constraint's samples; in pass 1 the first
        (far, nominal) point of each constraint sets its limit."""
        for key, off, p, f in self.cons:
            if f != fine:
                continue
            m, lim = self.metric(key, p)
            if key not in self.limit:
                self.limit[key] = lim if lim is not None else DEGRADE * m
                self.samples[key] = []
                if m == float('inf'):
                    sys.exit('char.py: %s fails at its nominal point' % (key,))
            else:
                self.samples[key].append((off, m))

    def brackets(self):
        """Per constraint: the samples just missing and just meeting the limit (larger offset = safer)."""
        out = {}
        for key, smp in sorted(self.samples.items()):
            smp.sort()
            lim = self.limit[key]
            k = len(smp)
            while k > 0 and smp[k - 1][1] <= lim:
                k -= 1
            if k == len(smp):
                sys.exit('char.py: %s never meets its limit (%s); widen COARSE' % (key, lim))
            if k == 0:
                sys.exit('char.py: %s meets its limit at every offset; widen COARSE' % (key,))
            out[key] = (smp[k - 1], smp[k])
        return out

    def constraints(self, d, s):
        """Limits and brackets from the coarse sweep, then NBISECT halvings of every bracket in the same
        session (one batch per halving, all constraints of the unit in it), then linear interpolation of the
        metric between the final failing and passing offsets (the passing one when the failing has no value)."""
        self.limit, self.samples = {}, {}
        self.collect(None)
        br = self.brackets()
        for k in range(NBISECT):
            if not br:
                break
            self.bracket = {key: (a[0], b[0]) for key, (a, b) in br.items()}
            for c in sorted(self.cells):
                info = self.cells[c]
                if info['kind'] == 'domino':
                    self.domino_cons(d, c, info, k)
                elif info['kind'] == 'dff':
                    self.dff_cons(d, c, info, k)
            self.vals.update(s.run(d.take()))
            for key, off, p, f in self.cons:
                if f != k:
                    continue
                m, _ = self.metric(key, p)
                if m <= self.limit[key]:
                    br[key] = (br[key][0], (off, m))
                else:
                    br[key] = ((off, m), br[key][1])
        out = {}
        for key, ((o_f, m_f), (o_p, m_p)) in br.items():
            lim = self.limit[key]
            if m_f == float('inf'):
                val = o_p
            else:
                val = o_p + (o_f - o_p) * (lim - m_p) / (m_f - m_p)
            out[key] = val
        return out

    # ---------------------------------------------------------------- Liberty
    def energy(self, name):
        q = self.v(name)
        return None if q is None else -q * self.vdd * 1e12   # pJ (charge in C)

    def need(self, x, what):
        if x is None:
            sys.exit('char.py: measurement %s missing (see %s/pass*.sp.log)' % (what, self.work))
        return x

    def library_head(self):
        """The library group up to its first cell (corner, units, thresholds, templates), as lines."""
        V = self.vdd
        rev = subprocess.run(['git', 'log', '-1', '--format=%h', '--'] + REV_PATHS,
                             capture_output=True, text=True, cwd=TOP).stdout.strip() or 'unknown'
        pdk = '$PDK_ROOT/%s' % os.environ.get('PDK', 'sky130A')
        L = []
        a = L.append
        a('/* voltdom standard cells, corner %s (models %s, %g C, %g V)' % (self.corner, self.model, self.temp, V))
        a('   generated by bench/liberty/char.py (make liberty) from the extracted netlists build/spice/<cell>.pex.spice')
        a('   model file: %s/libs.tech/combined/sky130.lib.spice, section %s' % (pdk, self.model))
        a('   cell sources: git revision %s (git log -1 -- %s)' % (rev, ' '.join(REV_PATHS)))
        a('   delays 50 %% to 50 %%, transitions %d-%d %% of VDD; tables %dx%d over input transition and load */'
          % (LO_TH * 100, HI_TH * 100, len(SLEWS), len(LOADS)))
        a('library (voltdom__%s) {' % self.corner)
        for line in ['delay_model : table_lookup', 'technology (cmos)', 'time_unit : "1ns"',
                     'voltage_unit : "1V"', 'current_unit : "1mA"', 'pulling_resistance_unit : "1kohm"',
                     'leakage_power_unit : "1nW"', 'capacitive_load_unit (1, pf)',
                     'nom_process : 1', 'nom_temperature : %g' % self.temp, 'nom_voltage : %g' % V,
                     'operating_conditions (%s) { process : 1 ; temperature : %g ; voltage : %g ; }'
                     % (self.corner, self.temp, V),
                     'default_operating_conditions : %s' % self.corner,
                     'voltage_map (VPWR, %g)' % V, 'voltage_map (VGND, 0)', 'voltage_map (VPB, %g)' % V,
                     'voltage_map (VNB, 0)',
                     'input_threshold_pct_rise : 50', 'input_threshold_pct_fall : 50',
                     'output_threshold_pct_rise : 50', 'output_threshold_pct_fall : 50',
                     'slew_lower_threshold_pct_rise : %g' % (LO_TH * 100), 'slew_lower_threshold_pct_fall : %g' % (LO_TH * 100),
                     'slew_upper_threshold_pct_rise : %g' % (HI_TH * 100), 'slew_upper_threshold_pct_fall : %g' % (HI_TH * 100),
                     'slew_derate_from_library : 1', 'default_cell_leakage_power : 0',
                     'default_fanout_load : 1', 'default_inout_pin_cap : 0', 'default_input_pin_cap : 0',
                     'default_output_pin_cap : 0', 'default_leakage_power_density : 0', 'default_max_transition : 1.5',
                     'in_place_swap_mode : match_footprint']:
            if line.startswith('operating_conditions'):
                a('  %s' % line)
            else:
                a('  %s ;' % line)
        a('  lu_table_template (vd_delay) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ;')
        a('    index_1 ("%s") ; index_2 ("%s") ; }' % (', '.join(map(sig, SLEWS)), ', '.join(map(sig, LOADS))))
        a('  power_lut_template (vd_power) { variable_1 : input_transition_time ; variable_2 : total_output_net_capacitance ;')
        a('    index_1 ("%s") ; index_2 ("%s") ; }' % (', '.join(map(sig, SLEWS)), ', '.join(map(sig, LOADS))))
        return L

    def cell_texts(self, cons):
        """{cell: its cell group as text} for the cells of this unit."""
        out = {}
        for c in sorted(self.cells):
            L = []
            self.write_cell(L.append, c, cons)
            out[c] = '\n'.join(L) + '\n'
        return out

    def table(self, a, ind, name, vals):
        rows = ['"%s"' % ', '.join(sig(vals[(i, j)]) for j in range(len(LOADS))) for i in range(len(SLEWS))]
        a('%s%s (%s) { values (%s) ; }' % (ind, name, 'vd_power' if 'power' in name else 'vd_delay',
                                           ' , '.join(rows)))

    def write_cell(self, a, c, cons):
        info = self.cells[c]
        V = self.vdd
        a('  cell (%s) {' % c)
        a('    area : %s ;' % sig(info['area']))
        if info['kind'] == 'phys':
            a('    dont_use : true ;')
        lk = []
        for (name, extra), when in self.res[(c, 'leak')]:
            i = self.need(self.v(name), name) + sum(self.need(self.v(x), x) for x in extra)
            if name in self.leak_tran:
                self.check_leak_tran(c, when, name, extra, i)
            lk.append((when, -i * V * 1e9))
        res = lambda x: sig(round(x / LEAK_RES) * LEAK_RES)
        lk = [(w, float(res(x))) for w, x in lk]
        a('    cell_leakage_power : %s ;' % res(sum(x for _, x in lk) / len(lk)))
        if len(lk) > 1:
            for when, pw in lk:
                a('    leakage_power () { when : "%s" ; value : %s ; }' % (when, res(pw)))
        for pg, typ in POWER.items():
            if any(n == pg for n, _ in info['pins']):
                a('    pg_pin (%s) { pg_type : %s ; voltage_name : %s ; }' % (pg, typ, pg))
        if info['kind'] == 'dff':
            a('    ff (IQ, IQN) { clocked_on : "!CLK" ; next_state : "D" ; }')
        caps = self.res[(c, 'cap')]
        for pin, dirn in info['pins']:
            if pin in POWER:
                continue
            a('    pin (%s) {' % pin)
            a('      direction : %s ;' % dirn)
            a('      related_power_pin : VPWR ; related_ground_pin : VGND ;')
            if dirn == 'input':
                cr = self.need(self.v(caps[pin][0]), pin) * -1 / V * 1e12
                cf = self.need(self.v(caps[pin][1]), pin) / V * 1e12
                a('      capacitance : %s ; rise_capacitance : %s ; fall_capacitance : %s ;'
                  % (sig(max(cr, cf)), sig(cr), sig(cf)))
                if pin == 'CLK':
                    a('      clock : true ;')
                    co = self.res[(c, 'clkonly')][MID]
                    er = self.need(self.energy('er_%s' % co), co)
                    ef = self.need(self.energy('ef_%s' % co), co)
                    a('      internal_power () { rise_power (scalar) { values ("%s") ; } fall_power (scalar) { values ("%s") ; } }'
                      % (sig(er), sig(ef)))
                self.write_cons(a, c, pin, cons)
            elif dirn == 'output':
                f = info['funcs'].get(pin)
                if info['kind'] == 'domino':
                    a('      function : "CLK&(%s)" ;' % f)
                elif f is not None:
                    a('      function : "%s" ;' % f)
                if info['kind'] in ('domino', 'dff'):
                    self.write_arcs(a, c, pin)
            a('    }')
        a('  }')

    def write_cons(self, a, c, pin, cons):
        info = self.cells[c]
        if info['kind'] == 'domino':
            kinds = [('setup_rising', 'setup_rise', 'setup_fall'), ('hold_rising', None, 'hold_fall')]
        elif info['kind'] == 'dff':
            kinds = [('setup_falling', 'setup_rise', 'setup_fall'), ('hold_falling', 'hold_rise', 'hold_fall')]
        else:
            return
        if pin == 'CLK':
            return
        for tt, rk, fk in kinds:
            a('      timing () {')
            a('        related_pin : "CLK" ; timing_type : %s ;' % tt)
            if rk:
                a('        rise_constraint (scalar) { values ("%s") ; }' % sig(cons[(c, pin, rk)]))
            if fk:
                a('        fall_constraint (scalar) { values ("%s") ; }' % sig(cons[(c, pin, fk)]))
            a('      }')

    def write_arcs(self, a, c, o):
        info = self.cells[c]
        V = self.vdd
        arcs = self.res[(c, 'arcs')][o]
        co = self.res[(c, 'clkonly')]
        ind = '        '
        if info['kind'] == 'domino':
            w, tab = arcs
            when = '&'.join((p if w[p] else '!' + p) for p in sorted(w))
            get = lambda pre: {k: self.need(self.v('%s_%s' % (pre, p)), '%s_%s' % (pre, p)) for k, p in tab.items()}
            er = {k: self.need(self.energy('er_%s' % p), p) - self.energy('er_%s' % co[k[0]]) - LOADS[k[1]] * V * V
                  for k, p in tab.items()}
            ef = {k: self.need(self.energy('ef_%s' % p), p) - self.energy('ef_%s' % co[k[0]]) for k, p in tab.items()}
            for typ, dl, sl, dname, sname, en, pname in (
                    ('rising_edge', 'dr', 'sr', 'cell_rise', 'rise_transition', er, 'rise_power'),
                    ('falling_edge', 'df', 'sf', 'cell_fall', 'fall_transition', ef, 'fall_power')):
                a('      timing () {')
                a('        related_pin : "CLK" ; timing_type : %s ; when : "%s" ; sdf_cond : "%s" ;'
                  % (typ, when, when.replace('&', ' & ')))
                self.table(a, ind, dname, {k: v * 1e9 for k, v in get(dl).items()})
                self.table(a, ind, sname, {k: v * 1e9 for k, v in get(sl).items()})
                a('      }')
            a('      internal_power () {')
            a('        related_pin : "CLK" ; when : "%s" ;' % when)
            self.table(a, ind, 'rise_power', er)
            self.table(a, ind, 'fall_power', ef)
            a('      }')
        else:
            tab = arcs
            a('      timing () {')
            a('        related_pin : "CLK" ; timing_type : falling_edge ; timing_sense : non_unate ;')
            ens = {}
            for odir, dname, sname in (('RISE', 'cell_rise', 'rise_transition'), ('FALL', 'cell_fall', 'fall_transition')):
                dd = {(i, j): self.need(self.v('dl_%s' % tab[(odir, i, j)]), tab[(odir, i, j)]) * 1e9
                      for i in range(len(SLEWS)) for j in range(len(LOADS))}
                ss = {(i, j): self.need(self.v('sl_%s' % tab[(odir, i, j)]), tab[(odir, i, j)]) * 1e9
                      for i in range(len(SLEWS)) for j in range(len(LOADS))}
                self.table(a, ind, dname, dd)
                self.table(a, ind, sname, ss)
                # energy of the edge minus the clock-only energy and the loads charged from the supply
                ens[odir] = {}
                for i in range(len(SLEWS)):
                    for j in range(len(LOADS)):
                        p = tab[(odir, i, j)]
                        e = self.need(self.energy('e_%s' % p), p) - self.energy('ef_%s' % co[i])
                        rising = [x for x in info['outs'] if (x == o) == (odir == 'RISE')]
                        for x in rising:
                            e -= (LOADS[j] if x == o else LOADS[MID]) * V * V
                        ens[odir][(i, j)] = e
            a('      }')
            a('      internal_power () {')
            a('        related_pin : "CLK" ;')
            self.table(a, ind, 'rise_power', ens['RISE'])
            self.table(a, ind, 'fall_power', ens['FALL'])
            a('      }')


def units(cells):
    """The make units: one per cell with timing arcs, one ('others') for all cells without (their session is a
    few operating points and capacitance ramps, far below the 4 s of model loading a session of its own costs)."""
    for c in cells:
        if c not in SPEC:
            sys.exit('char.py: cell %s is not in SPEC (bench/liberty/char.py): say how to characterize it' % c)
    act = [c for c in sorted(cells) if SPEC[c][0] in ('domino', 'dff')]
    rest = [c for c in sorted(cells) if c not in act]
    # longest first (make starts them in this order, so the short ones fill the gaps at the end): a rough count
    # of transients, a data pin of a domino cell costing its 3 constraints x (1 + COARSE + NBISECT) runs, the
    # register its 4 constraints, 36 table runs and 8 leakage transients of 1 us (about 10 short runs each)
    def cost(c):
        n = len([p for p, d in verilog_pins(c) if d == 'input' and p not in POWER])
        return 3 * (n - 1) * (1 + len(COARSE) + NBISECT) if SPEC[c][0] == 'domino' else 4 * (1 + len(COARSE) + NBISECT) + 36 + 80
    act.sort(key=lambda c: (-cost(c), c))
    return [(c, [c]) for c in act] + ([('others', rest)] if rest else [])


def do_unit(corner, build, out, unit, cells):
    t0 = time.time()
    ch = Char(corner, build, cells)
    cons = ch.run(unit)
    txt = ch.cell_texts(cons)
    with open(out + '.tmp', 'w') as f:
        json.dump(txt, f, indent=0, sort_keys=True)
    os.replace(out + '.tmp', out)
    return time.time() - t0


def do_assemble(corner, build, out, parts):
    """The corner's library: head, every cell of every part sorted by name, closing brace."""
    cells = {}
    for p in parts:
        with open(p) as f:
            cells.update(json.load(f))
    ch = Char(corner, build, [])
    txt = '\n'.join(ch.library_head()) + '\n' + ''.join(cells[c] for c in sorted(cells)) + '}\n'
    with open(out, 'w') as f:
        f.write(txt)


def main():
    a = sys.argv[1:]
    if a[:1] == ['units']:                     # units CELL...          -> "unit:cell,cell,..." lines
        for u, cs in units(a[1:]):
            print('%s:%s' % (u, ','.join(cs)))
    elif a[:1] == ['unit'] and len(a) >= 6:    # unit CORNER BUILD OUT.part UNIT CELL...
        do_unit(a[1], os.path.abspath(a[2]), a[3], a[4], a[5:])
    elif a[:1] == ['assemble'] and len(a) >= 4:   # assemble CORNER BUILD OUT.lib PART...
        do_assemble(a[1], os.path.abspath(a[2]), a[3], a[4:])
    elif len(a) >= 4 and a[0] not in ('units', 'unit', 'assemble'):   # CORNER BUILD OUT.lib CELL...: all units in turn
        corner, build, out = a[0], os.path.abspath(a[1]), a[2]
        us = units(a[3:])
        parts = []
        for k, (u, cs) in enumerate(us):
            p = os.path.join(build, 'liberty', corner, u + '.part')
            os.makedirs(os.path.dirname(p), exist_ok=True)
            dt = do_unit(corner, build, p, u, cs)
            print('[%d/%d] liberty %s %s %.0f s' % (k + 1, len(us), corner.split('_')[0], u, dt), flush=True)
            parts.append(p)
        do_assemble(corner, build, out, parts)
    else:
        sys.exit(__doc__)


if __name__ == '__main__':
    main()
