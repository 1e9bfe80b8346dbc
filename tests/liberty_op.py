#!/usr/bin/env python3
"""Test of the leakage operating points of bench/liberty (Session.fallback, deck.OP_ITL1): the XC NAND4's precharge
state (CLK and every input 0) at ff -40 C 1.95 V, where the foot and stack nodes float, held only by fA leakage.
At gmin 1e-18 (the bench's value until the xc inputs moved onto the router's tracks) the op does not converge even
with OP_ITL1, and ngspice silently hands back the end of a 10 us transient (the views before 2026-12-16 read 643.8 nW
there): the session must flag that run. With the bench's OP_GMIN and OP_ITL1 it must converge (no flag) to a DC
leakage below the tt value of the same state in the views.
And the register's leakage transient (dfn_1, !CLK&!D&!Q, same corner): the 1 us run at gmin 1e-12 the bench
used before 2026-12-16 must fail char.settled (still charging), the bench's LEAK_T at OP_GMIN must pass it.
Usage: liberty_op.py BUILD TT.lib   prints PASS/FAIL liberty-op-* lines (two ngspice sessions)."""
import os, sys
TOP = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
sys.path.insert(0, os.path.join(TOP, 'bench', 'liberty'))
from deck import Deck, Session, LOADS, MID, SLEWS, OP_ITL1, OP_GMIN, plain  # noqa: E402
from char import read_netlist, verilog_pins, corner_of, settled, POWER, LEAK_T  # noqa: E402
from leak_check import leakages                                # noqa: E402

CELL, CORNER, STATE = 'voltdom__xcnand4_1', 'ff_n40C_1v95', '!CLK'


def setup(build, cell, work):
    """The cell's netlist copied to work, its Deck info and a one-cell Deck at CORNER; the session header."""
    model, temp, vdd = corner_of(CORNER)
    _, ports, txt = read_netlist(os.path.join(build, 'spice', cell + '.pex.spice'))
    sp = os.path.join(work, cell + '.sp')
    with open(sp, 'w') as f:
        f.write(txt)
    pins = verilog_pins(cell)
    info = {cell: dict(ports=ports, pins=pins, ins=[n for n, d in pins if d == 'input' and n not in POWER],
                       outs=[n for n, d in pins if d == 'output'])}
    pdk = '%s/%s' % (os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
    head = '* liberty op test\n.lib %s/libs.tech/combined/sky130.lib.spice %s\n.temp %d' % (pdk, model, temp)
    return vdd, ports, pins, info, Deck(vdd, [cell], info, [0]), head, sp


def register(build, work):
    """dfn_1 !CLK&!D&!Q (Q captured 0 at 0.5 ns, CLK low after): 1 us at gmin 1e-12 against LEAK_T at OP_GMIN."""
    cell = 'voltdom__dfn_1'
    vdd, ports, pins, info, d, head, sp = setup(build, cell, work)
    runs = {}
    for t, g in ((1000.0, None), (LEAK_T, OP_GMIN)):
        drv = {'CLK': (1, [(0.5, SLEWS[MID])]), 'D': (0, [])}
        p = d.inst(cell, ports, pins, drv, {o: LOADS[MID] for o in info[cell]['outs']}, tstop=t, step=t / 1000, gmin=g)
        d.m('ll_%s' % p, 'AVG i(%s) FROM=%sn TO=%sn' % (d.sup(p), plain(t * 0.9), plain(t)))
        d.m('le_%s' % p, 'AVG i(%s) FROM=%sn TO=%sn' % (d.sup(p), plain(t * 0.5), plain(t * 0.6)))
        runs[t] = (p, g)
    s = Session(d.text(head, ['.include %s' % sp]), os.path.join(work, 'regtest.sp'))
    try:
        vals = s.run(d.take())
    finally:
        s.close()
    for t, (p, g) in sorted(runs.items()):
        i, e = vals.get('ll_%s' % p), vals.get('le_%s' % p)
        if i is None or e is None:
            print('FAIL liberty-op-register-%g %s %s: no measurement' % (t, cell, CORNER))
            continue
        ok, want = settled(i, e, vdd), t == LEAK_T
        what = '%s !CLK&!D&!Q %g ns (gmin %s): %.4g nW over 0.5..0.6, %.4g nW over the last tenth' % (
            cell, t, g or '1e-12', -e * vdd * 1e9, -i * vdd * 1e9)
        print('%s liberty-op-register-%s %s: %s' % ('PASS' if ok == want else 'FAIL', 'settled' if want else 'unsettled-flagged',
                                                    what, 'settled' if ok else 'not settled'))


def main():
    build, tt = os.path.abspath(sys.argv[1]), sys.argv[2]
    work = os.path.join(build, 'liberty', 'optest')
    os.makedirs(work, exist_ok=True)
    register(build, work)
    vdd, ports, pins, info, d, head, sp = setup(build, CELL, work)
    runs = {}
    BAD_GMIN = 1e-18
    for g in (BAD_GMIN, OP_GMIN):
        drv = {pin: (0, []) for pin in info[CELL]['ins']}
        p = d.inst(CELL, ports, pins, drv, {o: LOADS[MID] for o in info[CELL]['outs']}, op=True, op_gmin=g)
        d.let('lk_%s' % p, 'i(%s)' % d.sup(p))
        runs[g] = p
    s = Session(d.text(head, ['.include %s' % sp]), os.path.join(work, 'optest.sp'))
    try:
        vals = s.run(d.take())
    finally:
        s.close()
    nw = {k: None if vals.get('lk_%s' % p) is None else -vals['lk_%s' % p] * vdd * 1e9 for k, p in runs.items()}
    p0, p1 = runs[BAD_GMIN], runs[OP_GMIN]
    if p0 in s.fallback:
        print('PASS liberty-op-fallback-flagged %s %s %s at gmin %g: ngspice fell back to a transient op, the '
              'session flags it (it read %.4g nW)' % (CELL, CORNER, STATE, BAD_GMIN, nw[BAD_GMIN]))
    else:
        print('FAIL liberty-op-fallback-flagged %s %s %s at gmin %g not flagged (%s nW): either the op converges '
              'now (pick another non-converging case) or the detection is broken' % (CELL, CORNER, STATE, BAD_GMIN, nw[BAD_GMIN]))
    ref = leakages(tt).get(CELL, {}).get(STATE)
    if p1 in s.fallback or nw[OP_GMIN] is None:
        print('FAIL liberty-op-converged %s %s %s at gmin %g itl1 %d: no DC solution' % (CELL, CORNER, STATE, OP_GMIN, OP_ITL1))
    elif ref is None or not 0 <= nw[OP_GMIN] <= ref:
        print('FAIL liberty-op-converged %s %s %s: %.4g nW, not between 0 and the tt value %s nW (%s)'
              % (CELL, CORNER, STATE, nw[OP_GMIN], ref, tt))
    else:
        print('PASS liberty-op-converged %s %s %s at gmin %g itl1 %d: DC solution, %.4g nW <= tt %g nW'
              % (CELL, CORNER, STATE, OP_GMIN, OP_ITL1, nw[OP_GMIN], ref))


if __name__ == '__main__':
    main()
