#!/usr/bin/env python3
"""OpenSTA's evaluation delay of a domino chain macro against ngspice's on the extraction (issue 11 item 5).

Usage: sta_chain.py CHAIN BUILD CORNER:LIB:RESULTS...
  CHAIN    xc_chain, sr_chain (macros/<CHAIN>/voltdom__<CHAIN>.spice, its hand netlist; BUILD/macros/ its extraction)
  CORNER   tt_025C_1v80 (the kit's Liberty of the same corner times the clock buffer)
  LIB      the voltdom Liberty view of that corner
  RESULTS  the energy bench's session results ($(B)/energy/quick/<corner>/results_quick.txt): the column `eval`
           of the chain's random-data row is ngspice's evaluation delay on the extracted macro
Prints PASS/FAIL `sta-<CHAIN>-<corner>` per corner, then `damage-sta-<CHAIN>`: a copy of the first corner's view with
the data arc that its evaluation path uses most halved (tests/liberty_halve.py) must fail.

Like with like, as bench/energy measures it (docs/energy.md): the bench drives the macro's CLK from a kit clkbuf_4
whose input ramps 0-100 % in 50 ps, and `eval` is the buffered clock's rising edge (50 %, the macro's CLK pin) to
the capture register's D at 90 % VDD, worst word. Here the macro's Verilog (scripts/spice2v.py of the same hand
netlist) sits behind the same clkbuf_4 (kit Liberty, input transition 30 ps = the 20-80 % part of the ramp,
propagated clock), every net of the macro gets the wire capacitance of the extraction (set_load: the net's
capacitance in the flat extracted macro minus what the cells' own extracted netlists already hold on their pins,
which the Liberty tables and pin capacitances include), and OpenSTA reports the path launched by the clock's rising
edge (evaluation) to capture/D rising. Its delay is the arrival at D minus the arrival of the clock at the first
stage's CLK pin, plus the 50 % -> 90 % part of D's rise (Liberty gives 50 % times and 20-80 % transitions: on a
ramp 90 % comes (0.9 - 0.5) / (0.8 - 0.2) transitions after 50 %). PASS when within TOL of ngspice.
"""
import os, re, subprocess, sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, HERE)
from verify import parse_groups  # noqa: E402  (the package's one Liberty reader)

TOL = 0.15
CLK_TRAN = 0.03         # ns: the bench's 50 ps 0-100 % clock ramp, 20-80 %
POWER = {'VGND', 'VNB', 'VPB', 'VPWR'}


def node_caps(path):
    """{node: total capacitance in fF} of an extracted netlist (every C element counted on both its nodes)."""
    caps = {}
    for line in open(path):
        t = line.split()
        if len(t) >= 4 and t[0][0] in 'Cc' and not t[0].lower().startswith('c_'):
            m = re.fullmatch(r'([0-9.eE+-]+)([fp]?)', t[3])
            if not m:
                continue
            v = float(m.group(1)) * {'f': 1.0, 'p': 1e3, '': 1e15}[m.group(2)]
            for n in t[1:3]:
                caps[n] = caps.get(n, 0.0) + v
    return caps


def macro_nets(spice):
    """{net: [(instance, cell, pin)]} of the hand netlist (instance without its X), ports from the cells' schematics."""
    ports = {}
    for f in os.listdir(os.path.join(TOP, 'cells')):
        for g in os.listdir(os.path.join(TOP, 'cells', f)):
            if g.endswith('.spice'):
                txt = re.sub(r'\n\+', ' ', open(os.path.join(TOP, 'cells', f, g)).read())
                for m in re.finditer(r'^\.subckt\s+(\S+)\s*(.*)$', txt, re.M | re.I):
                    ports[m.group(1)] = m.group(2).split()
    text = re.sub(r'\n\+', ' ', open(spice).read())
    nets = {}
    for line in text.splitlines():
        t = line.split('*')[0].split()
        if not t or not t[0].upper().startswith('X'):
            continue
        cell = t[-1]
        for pin, net in zip(ports[cell], t[1:-1]):
            if pin not in POWER and net not in POWER:
                nets.setdefault(net, []).append((t[0][1:], cell, pin))
    return nets


def wire_caps(chain, build):
    """{net: wire capacitance in fF}: the extracted flat macro's node capacitance minus the cells' own pin-node
    capacitance (from their extracted netlists), per net of the hand netlist."""
    flat = node_caps(os.path.join(build, 'macros', 'voltdom__%s.pex.spice' % chain))
    cellcap = {}
    out = {}
    for net, pins in macro_nets(os.path.join(TOP, 'macros', chain, 'voltdom__%s.spice' % chain)).items():
        names = [net] + ['%s.%s' % (i, p) for i, _, p in pins]
        node = next((n for n in names if n in flat), None)
        if node is None:
            sys.exit('sta_chain.py: net %s of %s not found in the extraction (as any of %s)' % (net, chain, names))
        own = 0.0
        for _, cell, pin in pins:
            if cell not in cellcap:
                cellcap[cell] = node_caps(os.path.join(build, 'spice', cell + '.pex.spice'))
            own += cellcap[cell].get(pin, 0.0)
        out[net] = flat[node] - own
    return out


def bench_eval(results, style):
    """ngspice's evaluation delay (ps) of the style's random-data row in an energy bench results file."""
    if not os.path.isfile(results):
        sys.exit('no energy bench results %s' % results)
    for line in open(results):
        t = line.split()
        if len(t) > 7 and t[1] == style and t[2] == 'random':   # tag style pattern status E_chain E_clock delay eval ...
            if t[3] != 'PASS' or t[7] == '-':
                sys.exit('sta_chain.py: %s row of %s has no evaluation delay: %s' % (style, results, line.strip()))
            return float(t[7])
    sys.exit('sta_chain.py: no %s random row in %s' % (style, results))


def thresholds(lib):
    la = parse_groups(open(lib).read())[3][0][2]
    return float(la['slew_lower_threshold_pct_rise']) / 100, float(la['slew_upper_threshold_pct_rise']) / 100, \
        float(la['output_threshold_pct_rise']) / 100


def run(chain, corner, lib, build, results, tag):
    """OpenSTA on the chain with LIB at CORNER against RESULTS: (PASS/FAIL line, [(cell, input, output)] of the
    data arcs on the evaluation path)."""
    name = 'sta-%s-%s' % (tag, corner.split('_')[0])
    work = os.path.join(build, 'sta', '%s-%s' % (tag, corner))
    os.makedirs(work, exist_ok=True)
    ver = os.path.join(work, chain + '.v')
    subprocess.run([sys.executable, os.path.join(TOP, 'scripts', 'spice2v.py'),
                    os.path.join(TOP, 'macros', chain, 'voltdom__%s.spice' % chain), ver], check=True)
    with open(os.path.join(work, 'top.v'), 'w') as f:
        f.write('// the bench\'s clock buffer in front of the macro\nmodule sta_top (CKIN, D, Q);\n'
                '  input CKIN; input D; output Q; wire CK;\n'
                '  sky130_fd_sc_hd__clkbuf_4 cb (.A(CKIN), .X(CK));\n'
                '  voltdom__%s u (.CLK(CK), .D(D), .Q(Q));\nendmodule\n' % chain)
    pdk = '%s/%s' % (os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
    kit = '%s/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib' % (pdk, corner)
    wires = wire_caps(chain, build)
    lines = ['read_liberty {%s}' % kit, 'read_liberty {%s}' % os.path.abspath(lib),
             'read_verilog {%s}' % ver, 'read_verilog {%s}' % os.path.join(work, 'top.v'), 'link_design sta_top',
             'create_clock -name ck -period 10 -waveform {5 10} [get_ports CKIN]',
             'set_input_transition %g [get_ports CKIN]' % CLK_TRAN, 'set_propagated_clock [all_clocks]']
    lines += ['set_load %.6f [get_nets {u/%s}]' % (max(c, 0.0) / 1000.0, n) for n, c in sorted(wires.items())]
    lines += ['report_checks -rise_from [get_clocks ck] -rise_to [get_pins u/capture/D] -path_delay max '
              '-fields {slew input_pin} -digits 5 -format full']
    tcl = os.path.join(work, 'sta.tcl')
    with open(tcl, 'w') as f:
        f.write('\n'.join(lines) + '\n')
    r = subprocess.run(['sta', '-no_init', '-no_splash', '-exit', tcl], capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(work, 'sta.log'), 'w') as f:
        f.write(log)
    # path points: "<slew> <delay> <time> <^|v> <pin> (<cell>)"
    pts = re.findall(r'^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\w+)\)', log, re.M)
    start = [p for p in pts if re.fullmatch(r'u/\w+/CLK', p[4])]
    end = [p for p in pts if p[4] == 'u/capture/D' and p[3] == '^']
    if r.returncode or not start or not end or re.search(r'(?i)^(error|warning)', log, re.M):
        return 'FAIL %s OpenSTA found no evaluation path to u/capture/D (%s/sta.log)' % (name, work), []
    arcs = []
    for a, b in zip(pts, pts[1:]):
        ia, pa = a[4].rsplit('/', 1)
        ib, pb = b[4].rsplit('/', 1)
        if ia == ib and ia != 'u/capture' and pa != 'CLK':
            arcs.append((a[5], pa, pb))
    lo, hi, mid = thresholds(lib)
    slew = float(end[0][0])
    sta = (float(end[0][2]) - float(start[0][2]) + (0.9 - mid) / (hi - lo) * slew) * 1000
    sim = bench_eval(results, chain.split('_')[0])
    dev = (sta - sim) / sim
    return ('%s %s OpenSTA %.0f ps (%s rising, %d stages, %d by data arcs; capture/D at 50 %% + %.3f x its %.1f ps '
            'transition), ngspice %.0f ps (eval, %s): %+.1f %% (limit %g %%); wire caps from the extraction, CLK %.1f fF'
            % ('PASS' if abs(dev) <= TOL else 'FAIL', name, sta, start[0][4], len(arcs) + 1, len(arcs),
               (0.9 - mid) / (hi - lo), slew * 1000, sim, results, dev * 100, TOL * 100, wires.get('CLK', 0.0))), arcs


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    chain, build = sys.argv[1:3]
    runs = [a.split(':') for a in sys.argv[3:]]
    path = None
    for corner, lib, results in runs:
        try:
            line, arcs = run(chain, corner, lib, build, results, chain)
        except SystemExit as e:
            line, arcs = 'FAIL sta-%s-%s %s' % (chain, corner.split('_')[0], e), []
        print(line, flush=True)
        path = path if path is not None else arcs
    # damage: the data arc the first corner's evaluation path uses most, halved in a copy of that corner's view
    corner, lib, results = runs[0]
    if not path:
        print('FAIL damage-sta-%s no data arc on the evaluation path to halve' % chain)
        return
    cell, pin, out = max(sorted(set(path)), key=path.count)
    copy = os.path.join(build, 'sta', 'dmg-%s.lib' % chain)
    subprocess.run([sys.executable, os.path.join(TOP, 'tests', 'liberty_halve.py'), cell, lib, copy, pin, out],
                   check=True, capture_output=True)
    try:
        line, _ = run(chain, corner, copy, build, results, 'dmg-' + chain)
    except SystemExit as e:
        line = 'ERROR %s' % e
    what = 'a copy of %s with %s %s -> %s halved (%d of the path\'s %d data arcs)' % (lib, cell, pin, out, path.count((cell, pin, out)), len(path))
    print('%s damage-sta-%s %s: %s' % ('PASS' if line.startswith('FAIL') else 'FAIL', chain, what,
                                       'caught: ' + line[5:] if line.startswith('FAIL') else 'passed: ' + line))


if __name__ == '__main__':
    main()
