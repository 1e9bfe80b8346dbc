#!/usr/bin/env python3
"""Flatten the hand-written structural Verilog of the multiplier (macros/wallace4/wallace4.v + <style>.v) with yosys
(hierarchy and flatten only, no synthesis) into the cell-level netlist the checks compare against: a flat Verilog for
OpenROAD (power by global connection) and a SPICE netlist for netgen LVS and the benches (cell port order from
cells/<cell>/<cell>.spice, VPB on VPWR and VNB on VGND as the taps join them).
Usage: flat.py STYLE OUT.v OUT.spice [SWAP]   SWAP 'net1,net2' exchanges two nets in the SPICE netlist (damage)."""
import json, os, re, subprocess, sys, tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.normpath(os.path.join(HERE, '..', '..'))
PORTS = ['CLK'] + ['A%d' % i for i in range(4)] + ['B%d' % i for i in range(4)] + ['P%d' % i for i in range(8)]

def main():
    style, outv, outsp = sys.argv[1:4]
    CELL = 'voltdom__wallace4'           # the hand-written module; the flat netlist is named per style
    NAME = CELL + '_' + style
    swap = sys.argv[4].split(',') if len(sys.argv) > 4 else None
    cellv = sorted(os.path.join(TOP, 'cells', c, c + '.v') for c in os.listdir(os.path.join(TOP, 'cells'))
                   if os.path.exists(os.path.join(TOP, 'cells', c, c + '.v')))
    with tempfile.TemporaryDirectory() as td:
        js = os.path.join(td, 'w.json')
        script = ''.join('read_verilog -lib %s; ' % v for v in cellv)
        script += 'read_verilog %s %s; hierarchy -check -top %s; flatten; write_json %s' % (
            os.path.join(HERE, style + '.v'), os.path.join(HERE, 'wallace4.v'), CELL, js)
        subprocess.run(['yosys', '-q', '-p', script], check=True)
        mod = json.load(open(js))['modules'][CELL]
    # net bit -> name: ports first, then the shortest hierarchical name, made a plain identifier
    names = {}
    for n, d in sorted(mod['netnames'].items(), key=lambda kv: (kv[0] not in PORTS, kv[0].count('.'), len(kv[0]), kv[0])):
        for k, b in enumerate(d['bits']):
            if isinstance(b, int) and b not in names:
                base = n if len(d['bits']) == 1 else '%s_%d' % (n, k)
                names[b] = re.sub(r'[^A-Za-z0-9_]', '_', base.lstrip('\\'))
    used = {}
    insts = []
    for iname, c in sorted(mod['cells'].items()):
        if c['type'].startswith('$'): continue   # yosys' scope records of the flattened hierarchy
        nm = re.sub(r'[^A-Za-z0-9_]', '_', iname.lstrip('\\'))
        conn = {}
        for pin, bits in c['connections'].items():
            if not bits: continue
            b = bits[0]
            if not isinstance(b, int): sys.exit('flat.py: constant on %s.%s' % (iname, pin))
            conn[pin] = names[b]
        insts.append((nm, c['type'], conn))
    # unconnected outputs get a net of their own (netgen and OpenROAD both keep the pin)
    for nm, typ, conn in insts:
        for pin, n in list(conn.items()):
            used[n] = used.get(n, 0) + 1
    with open(outv, 'w') as f:
        f.write('// %s (%s): flattened by macros/wallace4/flat.py from the hand-written wallace4.v and %s.v\n' % (NAME, style, style))
        f.write('module %s (%s);\n' % (NAME, ', '.join(PORTS)))
        f.write('    input %s;\n    output %s;\n' % (', '.join(PORTS[:9]), ', '.join(PORTS[9:])))
        nets = sorted(set(n for _, _, c in insts for n in c.values()) - set(PORTS))
        for n in nets: f.write('    wire %s;\n' % n)
        for nm, typ, conn in insts:
            f.write('    %s %s (%s);\n' % (typ, nm, ', '.join('.%s(%s)' % (p, n) for p, n in sorted(conn.items()))))
        f.write('endmodule\n')
    order = {}
    with open(outsp, 'w') as f:
        f.write('* %s (%s): flattened by macros/wallace4/flat.py from the hand-written structural Verilog\n' % (NAME, style))
        f.write('.subckt %s %s VPWR VGND\n' % (NAME, ' '.join(PORTS)))
        for nm, typ, conn in insts:
            if typ not in order:
                sp = open(os.path.join(TOP, 'cells', typ, typ + '.spice')).read()
                order[typ] = re.search(r'^\.subckt\s+%s\s+(.*)$' % typ, sp, re.M | re.I).group(1).split()
            pins = []
            for p in order[typ]:
                n = conn.get(p)
                if p in ('VPWR', 'VPB'): n = 'VPWR'
                elif p in ('VGND', 'VNB'): n = 'VGND'
                elif n is None: n = '%s_%s' % (nm, p)
                if swap and n in swap: n = swap[1 - swap.index(n)]
                pins.append(n)
            f.write('X%s %s %s\n' % (nm, ' '.join(pins), typ))
        f.write('.ends\n')

main()
