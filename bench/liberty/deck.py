#!/usr/bin/env python3
"""Liberty characterization, the simulator side: the characterization grid, the deck of one session (every cell
of a unit instantiated once, each measurement one transient after `alter`) and the ngspice session itself, run
in pipe mode so that one session (models loaded once) can run several batches of analyses whose offsets depend
on earlier results (the constraint bisection). Used by bench/liberty/char.py.
"""
import os, re, subprocess, threading
from decimal import Decimal

# --- characterization grid (ns, pF) and criteria -------------------------------------------------
SLEWS = [0.02, 0.1, 0.4]          # input transition, 20-80 %, ns
LOADS = [0.0005, 0.005, 0.02]     # output load, pF
MID = 1                           # middle index: constraints, capacitance, clock power use it
LO_TH, HI_TH = 0.2, 0.8           # slew thresholds (fraction of VDD); delays at 50 %
STEP_TABLE, STEP_CONS = 0.01, 0.02   # transient step limit (ns): tables, constraint sweeps
# leakage operating points: a gmin far below the currents measured (ngspice's default 1e-12 S is not), and a
# Newton iteration limit (itl1, default 100) that lets the plain DC iteration converge at that gmin: at ff -40 C
# the nodes a static state leaves floating (the foot and stack nodes of a precharged XC cell) are held by fA
# currents, and the xcnand4_1 precharge state needs between 800 and 1000 iterations (docs/liberty.md). A state
# that still does not converge is refused (Session.fallback), never measured. gmin 1e-17 S: with the xc cells'
# inputs on the router's tracks (17 sites) their ff -40 C precharge op no longer converged at 1e-18 even with
# itl1 5000, and does at 1e-17 (4.796 pA, the value 1e-18 gave on the 16-site layout; 1e-16: 4.797, 1e-15:
# 4.810): gmin x VDD = 0.02 fA per node, far below the pA measured.
OP_GMIN, OP_ITL1 = 1e-17, 5000
FALLBACK = 'Transient op started'   # ngspice's note when op falls back to a 10 us transient (not a DC solution)


def sig(x, n=4):
    if x == 0:
        return '0'
    s = '%.*g' % (n, x)
    if 'e' in s:
        m, e = s.split('e')
        s = '%se%d' % (m, int(e))
    return s


def plain(x, n=6):
    """sig(x, n) without an exponent, for a number followed by a unit suffix: ngspice reads FROM=9e4n as
    9e4 s (measured: `meas ... FROM=9e4n` printed from= 9.000000e+04), so 9e4n must be written 90000n."""
    s = sig(x, n)
    if 'e' not in s:
        return s
    return format(Decimal(s), 'f')


class Deck:
    """One ngspice session: every cell of a group instantiated once (own VPWR/VPB supply source, a PWL
    source on every input, a capacitor on every output); each run re-sets all sources and loads with
    `alter`, runs one transient and measures it, so the models are loaded once per session."""
    def __init__(self, vdd, cells, info, counter):
        self.vdd = vdd
        self.info = info
        self.prefix = {c: 'u%d' % k for k, c in enumerate(cells)}
        self.lines = []
        self.cmds = []
        self.node = {}
        self.counter = counter
        self.n = 0
        for c in cells:
            u = self.prefix[c]
            self.lines.append('Vp_%s %s_vp 0 %s' % (u, u, sig(vdd, 6)))
            nets = []
            for port in info[c]['ports']:
                up = port.upper()
                nets.append(u + '_vp' if up in ('VPWR', 'VPB') else '0' if up in ('VGND', 'VNB') else '%s_%s' % (u, port))
            self.lines.append('X%s %s %s' % (u, ' '.join(nets), c))
            for pin in info[c]['ins']:
                self.lines.append('V%s_%s %s_%s 0 PWL(0 0 1n 0)' % (u, pin, u, pin))
            for o in info[c]['outs']:
                self.lines.append('C%s_%s %s_%s 0 %sp' % (u, o, u, o, sig(LOADS[MID], 6)))

    def wave(self, level0, edges):
        """Points of a waveform starting at level0 (0/1); edges = list of (t50, slew) each toggling it."""
        v = level0 * self.vdd
        pts = [(0.0, v)]
        for t50, s in edges:
            tr = s / (HI_TH - LO_TH)
            pts.append((t50 - tr / 2, v))
            v = self.vdd - v
            pts.append((t50 + tr / 2, v))
        if len(pts) == 1:
            pts.append((1.0, v))
        out, last = [], None
        for t, v in pts:
            if last is not None and t <= last:
                t = last + 1e-3
            out.append('%sn %s' % (sig(t, 8), sig(v, 6)))
            last = t
        return ' '.join(out)

    def inst(self, cell, ports, dirs, drive, loads, tstop=6.0, step=STEP_TABLE, op=False, itl1=OP_ITL1, gmin=None, op_gmin=OP_GMIN):
        """One run of cell: drive: pin -> (level0, [(t50, slew)...]); loads: output -> pF. Returns its name.
        op: an operating point (itl1: its Newton iteration limit, op_gmin its gmin; tests/liberty_op.py sets a
        combination that does not converge).
        gmin: the transient's gmin (S) instead of ngspice's default 1e-12 (the register's leakage states)."""
        p = 'r%d' % self.counter[0]
        self.counter[0] += 1
        if self.n:   # free the vectors of the runs before (they were measured already)
            self.cmds.append('destroy all')
        self.n += 1
        for c, u in self.prefix.items():
            for pin in self.info[c]['ins']:
                l0, edges = drive.get(pin, (0, [])) if c == cell else (0, [])
                self.cmds.append('alter @v%s_%s[pwl] = [ %s ]' % (u, pin, self.wave(l0, edges)))
            for o in self.info[c]['outs']:
                cl = loads.get(o, LOADS[MID]) if c == cell else LOADS[MID]
                self.cmds.append('alter c%s_%s = %sp' % (u, o, sig(cl, 6)))
        if op:   # leakage: OP_GMIN, OP_ITL1; the markers let the Session tell which op fell back to a transient
            self.cmds += ['echo @@op %s' % p, 'option gmin=%s itl1=%d' % (sig(op_gmin), itl1), 'op',
                          'option gmin=1e-12 itl1=100', 'echo @@op-end']
        elif gmin:
            self.cmds += ['option gmin=%s' % sig(gmin), 'tran %sn %sn' % (plain(step), plain(tstop)), 'option gmin=1e-12']
        else:
            self.cmds.append('tran %sn %sn' % (plain(step), plain(tstop)))
        self.node[p] = self.prefix[cell]
        return p

    def nd(self, p, pin):
        return '%s_%s' % (self.node[p], pin)

    def sup(self, p):
        return 'vp_%s' % self.node[p]

    def src(self, p, pin):
        return 'v%s_%s' % (self.node[p], pin)

    def let(self, name, expr):
        self.cmds.append('let %s = %s' % (name, expr))
        self.cmds.append('print %s' % name)

    def m(self, name, text):
        self.cmds.append('meas tran %s %s' % (name, text))

    def delay(self, name, p, a, adir, b, bdir, td=0.0):
        h = sig(self.vdd / 2, 6)
        self.m(name, 'TRIG v(%s) VAL=%s TD=%sn %s=1 TARG v(%s) VAL=%s TD=%sn %s=1'
               % (self.nd(p, a), h, sig(td, 6), adir, self.nd(p, b), h, sig(td, 6), bdir))

    def slew(self, name, p, b, bdir, td=0.0):
        lo, hi = sig(self.vdd * LO_TH, 6), sig(self.vdd * HI_TH, 6)
        a, z = (lo, hi) if bdir == 'RISE' else (hi, lo)
        self.m(name, 'TRIG v(%s) VAL=%s TD=%sn %s=1 TARG v(%s) VAL=%s TD=%sn %s=1'
               % (self.nd(p, b), a, sig(td, 6), bdir, self.nd(p, b), z, sig(td, 6), bdir))

    def integ(self, name, src, t0, t1):
        self.m(name, 'INTEG i(%s) FROM=%sn TO=%sn' % (src, sig(t0, 6), sig(t1, 6)))

    def text(self, header, includes):
        """The circuit (no .control: the commands are sent to the Session in batches)."""
        return '\n'.join([header] + includes + self.lines + ['.option scale=1.0u', '.end', ''])

    def take(self):
        """The commands collected since the last take (the first batch of a session starts without `destroy`)."""
        cmds, self.cmds = self.cmds, []
        return cmds



class Session:
    """One ngspice process in pipe mode on a deck without .control: `run(cmds)` sends a batch of commands and
    returns the numbers it printed (name = value), so later batches can depend on earlier results while the
    models stay loaded. Everything ngspice prints goes to PATH.log. One thread (NGSPICE_THREADS): make's -j
    gives each session one core, and ngspice's default of two OpenMP threads only costs CPU on cells this small."""
    def __init__(self, deck_text, path):
        threads = os.environ.get('NGSPICE_THREADS', '1')
        with open(path, 'w') as f:
            f.write(deck_text.replace('\n.end\n', '\n.options num_threads=%s\n.end\n' % threads, 1))
        self.log = open(path + '.log', 'w')
        self.k = 0
        self.fallback = set()   # runs (Deck.inst names) whose op ngspice solved only by its transient fallback
        # cwd: ngspice drops bsim4v5.out into its working directory
        self.p = subprocess.Popen(['ngspice', '-p', path], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=os.path.dirname(path))

    def run(self, cmds):
        self.k += 1
        tag = '@@end-of-batch-%d' % self.k
        # written from a thread: a batch is larger than the pipe buffer, and ngspice answers while it reads
        def feed():
            try:
                self.p.stdin.write('\n'.join(cmds + ['echo ' + tag]) + '\n')
                self.p.stdin.flush()
            except BrokenPipeError:
                pass
        w = threading.Thread(target=feed)
        w.start()
        vals = {}
        cur = None   # the op run between its @@op / @@op-end markers
        for line in self.p.stdout:
            if line.strip() == tag:
                break
            self.log.write(line)
            if line.startswith('@@op '):
                cur = line.split()[1]
            elif line.startswith('@@op-end'):
                cur = None
            elif cur and FALLBACK in line:
                # the op did not converge (plain Newton, gmin and source stepping failed): ngspice hands back the
                # end of a 10 us transient from zero, where nodes with slow leakage paths are still charging
                self.fallback.add(cur)
            mm = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)', line)
            if mm:
                try:
                    vals[mm.group(1).lower()] = float(mm.group(2))
                except ValueError:
                    pass
        w.join()
        self.log.flush()
        return vals

    def close(self):
        try:
            self.p.stdin.write('quit\n')
            self.p.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.p.stdout.read()
        self.log.write(rest)
        self.log.close()
        return self.p.wait()
