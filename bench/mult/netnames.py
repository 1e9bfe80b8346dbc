#!/usr/bin/env python3
"""Net names of a multiplier's flat extraction, found through its gate netlist (the flat netlist names a net by one
of its pins, <instance>.<pin>, whichever Magic kept, so the bench is given every alias).
  netnames.py probes GATE.v OUT       OUT: one line per product bit "P<k> <inst>.<pin> ...": the pins on the D net of
                                      the register whose Q is port P<k> (where the bench reads 'D settled')
  netnames.py pins GATE.v INST.PIN    the pins on the net of INST.PIN, one line
  netnames.py swap PEX OUT A B        OUT: PEX with the driving (drain/source) terminals of net A and net B exchanged,
                                      gates and capacitances left: A and B are comma lists of aliases (damage copies);
                                      its subcircuit renamed <name>_bad
"""
import re
import sys


def nets(verilog):
    """net -> [inst.pin] of a structural Verilog netlist of kit or voltdom cells (OpenROAD's write_verilog)."""
    text = open(verilog).read()
    out = {}
    for m in re.finditer(r'^\s*((?:sky130_|voltdom__)\w+)\s+(\S+)\s*\((.*?)\);', text, re.S | re.M):
        inst = m.group(2).lstrip('\\')
        for p in re.finditer(r'\.(\w+)\(\s*([^)]*?)\s*\)', m.group(3)):
            if p.group(2):
                out.setdefault(p.group(2).lstrip('\\'), []).append(f'{inst}.{p.group(1)}')
    return out


def net_of(n, pin):
    for k, v in n.items():
        if pin in v:
            return k
    sys.exit(f'netnames.py: no net with pin {pin}')


def probes(verilog, out):
    n = nets(verilog)
    lines = []
    for k in range(8):
        regs = [p.split('.')[0] for p in n.get(f'P{k}', []) if p.endswith('.Q')]
        if len(regs) != 1:
            sys.exit(f'netnames.py: port P{k} is not driven by one register Q in {verilog}')
        d = net_of(n, f'{regs[0]}.D')
        lines.append(f'P{k} ' + ' '.join(n[d]))
    open(out, 'w').write('\n'.join(lines) + '\n')


def swap(pex, out, a, b):
    A = {x.lower() for x in a.split(',')}
    B = {x.lower() for x in b.split(',')}
    text = open(pex).read().replace('\n+', ' ')
    names = {w.lower(): w for line in text.split('\n') if line.startswith('X') for w in line.split()[1:5]}
    na = [names[x] for x in A if x in names]
    nb = [names[x] for x in B if x in names]
    if len(na) != 1 or len(nb) != 1:
        sys.exit(f'netnames.py swap: nets {a} / {b} found as {na} / {nb} in {pex}')
    swapped = 0
    lines = []
    for line in text.split('\n'):
        w = line.split()
        if w and w[0].startswith('X'):
            for i in (1, 3):        # drain and source; gate (2) and body (4) stay
                if w[i] == na[0]:
                    w[i] = nb[0]; swapped += 1
                elif w[i] == nb[0]:
                    w[i] = na[0]; swapped += 1
            line = ' '.join(w)
        lines.append(line)
    if swapped == 0:
        sys.exit('netnames.py swap: no drain or source on either net')
    # a subcircuit of its own name, so a session can hold the damaged copy beside the original
    text = re.sub(r'^(\.subckt\s+)(\S+)', r'\1\2_bad', '\n'.join(lines), count=1, flags=re.M | re.I)
    open(out, 'w').write(text)
    print(f'swapped {swapped} drain/source terminals between {na[0]} and {nb[0]}')


if __name__ == '__main__':
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    cmd = sys.argv[1]
    if cmd == 'probes':
        probes(sys.argv[2], sys.argv[3])
    elif cmd == 'pins':
        n = nets(sys.argv[2])
        print(' '.join(n[net_of(n, sys.argv[3])]))
    elif cmd == 'swap':
        swap(*sys.argv[2:6])
    else:
        sys.exit(__doc__)
