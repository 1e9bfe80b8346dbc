#!/usr/bin/env python3
"""Test of the leakage operating points of bench/liberty (Session.fallback, deck.OP_ITL1): the XC NAND4's precharge
state (CLK and every input 0) at ff -40 C 1.95 V, where the foot and stack nodes float, held only by fA leakage.
With ngspice's default Newton limit (itl1 100) the op does not converge and ngspice silently hands back the end of
a 10 us transient (the views before 2026-12-16 read 643.8 nW there): the session must flag that run. With the
bench's OP_ITL1 it must converge (no flag) to a DC leakage below the tt value of the same state in the views.
Usage: liberty_op.py BUILD TT.lib   prints PASS/FAIL liberty-op-* lines (one ngspice session)."""
import os, sys
TOP = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
sys.path.insert(0, os.path.join(TOP, 'bench', 'liberty'))
from deck import Deck, Session, LOADS, MID, OP_ITL1           # noqa: E402
from char import read_netlist, verilog_pins, corner_of, POWER  # noqa: E402
from leak_check import leakages                                # noqa: E402

CELL, CORNER, STATE = 'voltdom__xcnand4_1', 'ff_n40C_1v95', '!CLK'


def main():
    build, tt = os.path.abspath(sys.argv[1]), sys.argv[2]
    work = os.path.join(build, 'liberty', 'optest')
    os.makedirs(work, exist_ok=True)
    model, temp, vdd = corner_of(CORNER)
    _, ports, txt = read_netlist(os.path.join(build, 'spice', CELL + '.pex.spice'))
    sp = os.path.join(work, CELL + '.sp')
    with open(sp, 'w') as f:
        f.write(txt)
    pins = verilog_pins(CELL)
    info = {CELL: dict(ports=ports, pins=pins, ins=[n for n, d in pins if d == 'input' and n not in POWER],
                       outs=[n for n, d in pins if d == 'output'])}
    d = Deck(vdd, [CELL], info, [0])
    runs = {}
    for itl1 in (100, OP_ITL1):
        drv = {pin: (0, []) for pin in info[CELL]['ins']}
        p = d.inst(CELL, ports, pins, drv, {o: LOADS[MID] for o in info[CELL]['outs']}, op=True, itl1=itl1)
        d.let('lk_%s' % p, 'i(%s)' % d.sup(p))
        runs[itl1] = p
    pdk = '%s/%s' % (os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
    head = '* liberty op test\n.lib %s/libs.tech/combined/sky130.lib.spice %s\n.temp %d' % (pdk, model, temp)
    s = Session(d.text(head, ['.include %s' % sp]), os.path.join(work, 'optest.sp'))
    try:
        vals = s.run(d.take())
    finally:
        s.close()
    nw = {k: None if vals.get('lk_%s' % p) is None else -vals['lk_%s' % p] * vdd * 1e9 for k, p in runs.items()}
    p0, p1 = runs[100], runs[OP_ITL1]
    if p0 in s.fallback:
        print('PASS liberty-op-fallback-flagged %s %s %s with itl1 100: ngspice fell back to a transient op, the '
              'session flags it (it read %.4g nW)' % (CELL, CORNER, STATE, nw[100]))
    else:
        print('FAIL liberty-op-fallback-flagged %s %s %s with itl1 100 not flagged (%s nW): either the op converges '
              'now (pick another non-converging case) or the detection is broken' % (CELL, CORNER, STATE, nw[100]))
    ref = leakages(tt).get(CELL, {}).get(STATE)
    if p1 in s.fallback or nw[OP_ITL1] is None:
        print('FAIL liberty-op-converged %s %s %s with itl1 %d: no DC solution' % (CELL, CORNER, STATE, OP_ITL1))
    elif ref is None or not 0 <= nw[OP_ITL1] <= ref:
        print('FAIL liberty-op-converged %s %s %s: %.4g nW, not between 0 and the tt value %s nW (%s)'
              % (CELL, CORNER, STATE, nw[OP_ITL1], ref, tt))
    else:
        print('PASS liberty-op-converged %s %s %s with itl1 %d: DC solution, %.4g nW <= tt %g nW'
              % (CELL, CORNER, STATE, OP_ITL1, nw[OP_ITL1], ref))


if __name__ == '__main__':
    main()
