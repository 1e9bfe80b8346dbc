#!/usr/bin/env python3
"""4x4 multiplier bench (issue 13): one ngspice session per corner runs every implementation given, each an
instance of its flat extraction with parasitics (top ports CLK A0..A3 B0..B3 P0..P7 VPWR VGND) on its own supply,
its clock through a kit clock buffer on a supply of its own. See docs/multiplier_kit.md.

  mult_bench.py session CORNER OUTDIR IMPLS RUNS [0]  writes OUTDIR/{deck.sp, ngspice.log, run_<run>.txt, results.json}
  mult_bench.py fmax CORNER OUTDIR MEASURED.json    the fmax session of that corner (OUTDIR/results.json)
  IMPLS: a table, one line per implementation: tag netlist probes area edge duty
         probes: file of "P<k> alias ..." (the capture register's D net of bit k under each name it may have in
         the flat netlist, bench/mult/netnames.py probes); edge: rise|fall, the launch/capture edge of its
         registers; duty: the fraction of the period the clock is high (a domino macro may want another).
  RUNS:  comma list of check (all 256 products, counting order: a = j mod 16, b = j / 16), random (NRAND
         LFSR operand pairs), worst (a = b = 0 and a = b = 15 alternately: every input and partial product toggles)
  fmax:  bisection on the clock period (FMAX_STEPS between FMAX_PMIN and the corner's period) in one session per
         corner, each implementation replaying the NSLOW slowest transitions its measurement session found, every
         product of that sequence checked.
Env: PERIOD (this corner's clock), TSTEP (100p), NRAND (32), CLKBUF (sky130_fd_sc_hd__clkbuf_8), FMAX_PMIN (0.3e-9),
     FMAX_STEPS (7), SPICE_RELTOL/SPICE_TRTOL (random, worst, fmax; the check at ngspice's defaults), SPICE_SOLVER (klu),
     NGSPICE_THREADS, PDK_ROOT, PDK.
Per run and implementation: every product checked (P read 0.1 T before the edge after its capture edge, right when
above 90 % / below 10 % VDD); energy per multiplication = (supply + clock driver) charge x VDD over the cycles after
two warm-up pairs / their number (clock part = the driver); delay = buffered launch edge to the last crossing of
90 % (rising) / 10 % (falling) VDD into its final value of every capture D net, worst pair.
"""
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

COND = {'tt': (1.80, 25), 'ss': (1.60, 100), 'ff': (1.95, -40)}
TR = 50e-12          # clock and data source edges
CLOAD = '5f'         # on every P output
QAT = 0.9            # P of pair j read at E(j+2) + QAT T
WARM = 2             # pairs before the energy window
NSLOW = 8            # slowest transitions kept per run; the fmax session replays them


def env(k, d):
    return os.environ.get(k) or d


def read_impls(path):
    out = []
    for line in open(path):
        w = line.split()
        if w and not w[0].startswith('#'):
            tag, netlist, probes, area, edge, duty = w[:6]
            out.append(dict(tag=tag, netlist=netlist, probes=probes, area=area, edge=edge, duty=float(duty)))
    return out


def read_subckt(path):
    """First .subckt of a flat extraction: name, ports, text ('#' in Magic's net names made printable)."""
    text = open(path).read().replace('#', '_h')
    text = re.sub(r'\n\+', ' ', text)
    # Magic marks a capacitor on a net without device terminals '**FLOATING': a comment ngspice does not take
    text = re.sub(r'\*\*FLOATING', '', text, flags=re.I)
    m = re.search(r'^\.subckt\s+(\S+)\s+(.*)$', text, re.M | re.I)
    if not m:
        sys.exit(f'{path}: no .subckt')
    nodes = set()
    for line in text.split('\n'):
        w = line.split()
        if w and w[0][0] in 'XxCcRr':
            nodes.update(x.lower() for x in w[1:5])
    return m.group(1), m.group(2).split(), text, nodes


def probe_nodes(path, nodes):
    """bit -> the alias of its capture D net present in the netlist."""
    out = {}
    for line in open(path):
        w = line.split()
        if not w:
            continue
        k = int(w[0][1:])
        hit = [a for a in w[1:] if a.lower() in nodes]
        if not hit:
            sys.exit(f'{path}: none of {w[1:]} is a net of the netlist')
        out[k] = hit[0].lower()
    return out


def sequences(nrand):
    s, rnd = 0xACE1, []
    for _ in range(nrand):
        bits = 0
        for _ in range(8):
            bits = (bits << 1) | (s & 1)
            fb = ((s >> 0) ^ (s >> 2) ^ (s >> 3) ^ (s >> 5)) & 1
            s = ((s >> 1) | (fb << 15)) & 0xffff
        rnd.append(bits)
    return {'check': list(range(256)),
            'random': rnd,
            'worst': [0 if j % 2 == 0 else 255 for j in range(max(12, nrand // 2))]}


def pair(j):            # operand word j: a = low nibble, b = high nibble
    return j & 15, j >> 4


def clock_pulse(vdd, T, edge, duty):
    """PULSE source of a clock whose active edges cross mid-swing at k T (k >= 1)."""
    if edge == 'rise':
        return f'0 {vdd} {T - TR / 2:.6g} {TR} {TR} {duty * T - TR:.6g} {T:.6g}'
    # falling edges: low (a domino macro precharges) until duty T before the first edge, so the initial operating
    # point has every dynamic node precharged (starting high, in evaluation with the inputs low, left the nodes of the
    # domino multiplier to their keepers and ngspice's gmin stepping did not converge)
    return f'0 {vdd} {T - duty * T - TR / 2:.6g} {TR} {TR} {duty * T - TR:.6g} {T:.6g}'


def count_pulse(vdd, T, n):
    """bit n of the counting word j, applied at E(j) + T/2 (pair j launched at E(j+1))."""
    w = 2 ** n
    return f'0 {vdd} {w * T + T / 2 - TR / 2:.6g} {TR} {TR} {w * T - TR:.6g} {2 * w * T:.6g}'


def data_pwl(words, n, vdd, T, at=0.5):
    """bit n of word j from E(j) + at T (pair j launched at E(j+1))."""
    pts = [f'0 {((words[0] >> n) & 1) * vdd}']
    for j in range(1, len(words)):
        t = j * T + at * T
        pts.append(f'{t - TR / 2:.6g} {((words[j - 1] >> n) & 1) * vdd} {t + TR / 2:.6g} {((words[j] >> n) & 1) * vdd}')
    return ' '.join(pts)


INPUTS = ['A0', 'A1', 'A2', 'A3', 'B0', 'B1', 'B2', 'B3']   # bit n of the word j


def deck(corner, outdir, impls, runs, T):
    vdd, temp = COND[corner]
    pdk = f"{os.environ['PDK_ROOT']}/{os.environ['PDK']}"
    kit = f'{pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
    clkbuf = env('CLKBUF', 'sky130_fd_sc_hd__clkbuf_8')
    tstep = env('TSTEP', '100p')
    seqs = sequences(int(env('NRAND', '32')))
    d = [f'* voltdom multiplier bench {corner} {vdd} V {temp} C, T={T} (generated by bench/mult/mult_bench.py)',
         f'.lib {pdk}/libs.tech/combined/sky130.lib.spice {corner}', f'.temp {temp}', '.option scale=1.0u',
         f'.include {outdir}/kitcells.sp']
    # only the kit cells the bench instantiates (the whole library took ngspice about 10 s more to expand)
    body, on = [], False
    for line in open(kit):
        w = line.split()
        if w and w[0].lower() == '.subckt' and w[1] == clkbuf:
            on = True
        if on:
            body.append(line)
            if w and w[0].lower() == '.ends':
                break
    if not body:
        sys.exit(f'{kit}: no subcircuit {clkbuf}')
    open(f'{outdir}/kitcells.sp', 'w').write(''.join(body))
    save, subs = [], {}
    for im in impls:
        name, ports, text, nodes = read_subckt(im['netlist'])
        want = ['CLK'] + INPUTS + [f'P{k}' for k in range(8)] + ['VPWR', 'VGND']
        if sorted(ports) != sorted(want):
            sys.exit(f"{im['netlist']}: ports {ports}, expected {want}")
        if name not in subs:
            f = f'{outdir}/{name}.sp'
            open(f, 'w').write(text)
            d.append(f'.include {f}')
            subs[name] = 1
        im['probe'] = probe_nodes(im['probes'], nodes)
        t = im['tag']
        conn = {'CLK': f'{t}_ck', 'VPWR': f'vdd_{t}', 'VGND': '0'}
        conn.update({p: f'{t}_{p.lower()}' for p in INPUTS + [f'P{k}' for k in range(8)]})
        d += [f'* ---- {t}: {im["netlist"]}', f'Vdd_{t} vdd_{t} 0 {vdd}', f'Vck_{t} vck_{t} 0 {vdd}',
              f'Vcp_{t} {t}_cin 0 PULSE({clock_pulse(vdd, T, im["edge"], im["duty"])})',
              f'Xcb_{t} {t}_cin 0 0 vck_{t} vck_{t} {t}_ck {clkbuf}',
              f'Xm_{t} ' + ' '.join(conn[p] for p in ports) + f' {name}']
        d += [f'Cp_{t}_{k} {t}_p{k} 0 {CLOAD}' for k in range(8)]
        for n, p in enumerate(INPUTS):
            q = f'{t}_{p.lower()}'
            d += [f'Vw_{t}_{p} {q}w 0 PWL(0 0 1 0)', f'Vp_{t}_{p} {q} {q}w PULSE({count_pulse(vdd, T, n)})']
        save += [f'i(vdd_{t})', f'i(vck_{t})', f'v({t}_ck)'] + [f'v({t}_p{k})' for k in range(8)] + \
                [f'v(xm_{t}.{im["probe"][k]})' for k in range(8)]
    opts = f"num_threads={env('NGSPICE_THREADS', '1')}"
    # KLU: on these flat netlists (about 1000 devices, 6000 capacitors) a third less time than Sparse 1.3
    if env('SPICE_SOLVER', 'klu') == 'klu':
        opts += ' klu'
    d += [f'.options {opts}', '.save ' + ' '.join(save), '.control', 'set noaskquit', 'set wr_singlescale',
          'set wr_vecnames', 'option numdgt=7']
    counting = True
    for r in runs:
        words = seqs[r]
        if r == 'check':
            if not counting:
                for im in impls:
                    for n, p in enumerate(INPUTS):
                        d.append(f"alter @vp_{im['tag']}_{p}[pulse] = [ {count_pulse(vdd, T, n)} ]")
                        d.append(f"alter @vw_{im['tag']}_{p}[pwl] = [ 0 0 1 0 ]")
                counting = True
        else:
            for im in impls:
                for n, p in enumerate(INPUTS):
                    if counting:
                        d.append(f"alter @vp_{im['tag']}_{p}[pulse] = [ 0 0 1 {TR} {TR} 1 2 ]")
                    # a falling-edge (domino) design's clock rises at E(j) + T/2 (duty 0.5): its data change a
                    # quarter period after the edge, in precharge (at T/2 the two PWL corners met within rounding and
                    # ngspice stopped, timestep too small, as the fmax trials did before, docs/multiplier_kit.md)
                    at = 0.25 if im['edge'] == 'fall' else 0.5
                    d.append(f"alter @vw_{im['tag']}_{p}[pwl] = [ {data_pwl(words, n, vdd, T, at)} ]")
            counting = False
        stop = (len(words) + 2) * T
        # the energy runs at SPICE_RELTOL/SPICE_TRTOL (mk/mult_kit.mk: the energy bench's checked settings); the
        # 256-product check at ngspice's defaults (function and delay; half the time of the careful settings)
        tol = (1e-3, 7) if r == 'check' else (env('SPICE_RELTOL', 1e-3), env('SPICE_TRTOL', 7))
        d += [f'option reltol={tol[0]} trtol={tol[1]}', f'echo BEGIN-RUN {r}', f'tran {tstep} {stop:.6g}', f'wrdata {outdir}/run_{r}.txt ' + ' '.join(save),
              'destroy all']
    d += ['quit', '.endc', '.end']
    return '\n'.join(d) + '\n', seqs


def fmax_control(impls, vdd, T):
    """Bisection on the period per implementation, in one session: each implementation replays its own word
    sequence (im['fseq']: the slowest transitions of the measurement session, each as its word pair) with clock
    and data re-timed to period p (PWL times as vectors of the const plot, which survives the trials); every
    product of the sequence read at E(j+2) + QAT p. lo: assumed failing (FMAX_PMIN), hi: known working (T)."""
    steps = int(env('FMAX_STEPS', '7'))
    pmin = float(env('FMAX_PMIN', '0.3e-9'))
    tstep = env('TSTEP', '100p')
    c = ['setplot const']
    for im in impls:
        c += [f"let lo_{im['tag']} = {pmin}", f"let hi_{im['tag']} = {T}"]
    nmax = max(len(im['fseq']) for im in impls)
    for i in range(steps):
        c += ['setplot const', 'let tstop = 0']
        for im in impls:
            t, duty, words = im['tag'], im['duty'], im['fseq']
            c += [f'let p_{t} = sqrt(lo_{t} * hi_{t})', f'let td_{t} = p_{t} - {TR / 2}',
                  f"let pw_{t} = {duty if im['edge'] == 'rise' else 1 - duty} * p_{t} - {TR}",
                  f'if p_{t} gt tstop', f'let tstop = p_{t}', 'end']
            v = (f'0 {vdd}' if im['edge'] == 'rise' else f'{vdd} 0')
            c.append(f'alter @vcp_{t}[pulse] = [ {v} $&td_{t} {TR} {TR} $&pw_{t} $&p_{t} ]')
            for j in range(1, len(words)):
                # data at 0.4 p after the edge: at 0.5 p its PWL corner fell within rounding of the clock's falling
                # edge (duty 0.5), and two breakpoints a fraction of a ps apart aborted ngspice (timestep too small)
                c += [f'let ta{j}_{t} = {j + 0.4} * p_{t} - {TR / 2}', f'let tb{j}_{t} = {j + 0.4} * p_{t} + {TR / 2}']
            for n, p in enumerate(INPUTS):
                pts = [f'0 {((words[0] >> n) & 1) * vdd}']
                for j in range(1, len(words)):
                    pts.append(f'$&ta{j}_{t} {((words[j - 1] >> n) & 1) * vdd} $&tb{j}_{t} {((words[j] >> n) & 1) * vdd}')
                c.append(f"alter @vw_{t}_{p}[pwl] = [ {' '.join(pts)} ]")
        c += [f'let tstop = {nmax + 2} * tstop', f'echo BEGIN-FMAX {i}', f'tran {tstep} $&tstop']
        for im in impls:
            t, conds = im['tag'], []
            for j, w in enumerate(im['fseq']):
                a, b = pair(w)
                c.append(f'let ts = {j + 2 + QAT} * p_{t}')
                for k in range(8):
                    c.append(f'meas tran f_{t}_{j}_{k} FIND v({t}_p{k}) AT=$&ts')
                    conds.append(f'(f_{t}_{j}_{k} gt vh)' if (a * b >> k) & 1 else f'(f_{t}_{j}_{k} lt vl)')
            c += [f'let vh = {0.9 * vdd}', f'let vl = {0.1 * vdd}', f"let ok_{t} = {' and '.join(conds)}",
                  f'if ok_{t}', f'let hi_{t} = p_{t}', 'else', f'let lo_{t} = p_{t}', 'end']
        c.append('destroy all')
    for im in impls:
        c.append(f"print hi_{im['tag']} lo_{im['tag']}")
    return c


def load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def cross_last(t, v, th, rising, a, b):
    """time of the last crossing of th in (a, b] in the given direction, or None."""
    m = (t >= a) & (t <= b)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    i0 = max(idx[0] - 1, 0)
    tt, vv = t[i0:idx[-1] + 1], v[i0:idx[-1] + 1]
    s = vv > th
    edges = np.nonzero(s[1:] != s[:-1])[0]
    edges = [e for e in edges if bool(s[e + 1]) == rising]
    if not edges:
        return None
    e = edges[-1]
    return float(tt[e] + (th - vv[e]) * (tt[e + 1] - tt[e]) / (vv[e + 1] - vv[e]))


def evaluate(corner, outdir, impls, runs, seqs, T, log):
    vdd = COND[corner][0]
    res = {}
    for r in runs:
        w = load(f'{outdir}/run_{r}.txt')
        t = w['time']
        words = seqs[r]
        n = len(words)
        for im in impls:
            g = im['tag']
            ck = w[f'v({g}_ck)']
            first = cross_last(t, ck, vdd / 2, im['edge'] == 'rise', T / 2, 1.5 * T)
            bufd = (first - T) if first is not None else 0.0
            wrong = []
            for j in range(n):
                a, b = pair(words[j])
                prod = a * b
                ts = (j + 2 + QAT) * T
                for k in range(8):
                    v = float(np.interp(ts, t, w[f'v({g}_p{k})']))
                    bit = (prod >> k) & 1
                    if (bit and v < 0.9 * vdd) or (not bit and v > 0.1 * vdd):
                        wrong.append(f'{a}x{b}:P{k}={v:.2f}V')
            dl = []
            for j in range(1, n):
                a, b = pair(words[j])
                prod, lo, hi = a * b, (j + 1) * T, (j + 2) * T
                ts = []
                for k in range(8):
                    bit = (prod >> k) & 1
                    x = cross_last(t, w[f'v(xm_{g}.{im["probe"][k]})'], (0.9 if bit else 0.1) * vdd, bool(bit), lo, hi)
                    if x is not None:
                        ts.append(x)
                if ts:
                    dl.append((max(ts) - lo - bufd, words[j - 1], words[j]))
            m = (t >= (WARM + 1) * T) & (t <= (n + 1) * T)
            ops = n - WARM
            qdd = np.trapezoid(w[f'i(vdd_{g})'][m], t[m])
            qck = np.trapezoid(w[f'i(vck_{g})'][m], t[m])
            dl.sort(reverse=True)
            worst = dl[0] if dl else None
            res.setdefault(g, {})[r] = {
                'status': 'FAIL' if wrong else 'PASS', 'wrong': wrong[:12], 'nwrong': len(wrong), 'products': n,
                'energy_fJ': -(qdd + qck) * vdd / ops * 1e15, 'clock_fJ': -qck * vdd / ops * 1e15,
                'delay_ps': worst[0] * 1e12 if worst else None,
                'worst_pair': f'{pair(worst[1])[0]}x{pair(worst[1])[1]} -> {pair(worst[2])[0]}x{pair(worst[2])[1]}' if worst else None,
                'clkbuf_ps': bufd * 1e12, 'slowest': [[round(x[0] * 1e12, 1), x[1], x[2]] for x in dl[:NSLOW]]}
    return res


def session(corner, outdir, impls_file, runs, _unused='0'):
    os.makedirs(outdir, exist_ok=True)
    impls = read_impls(impls_file)
    T = float(env('PERIOD', '5e-9'))
    runs = runs.split(',')
    text, seqs = deck(corner, outdir, impls, runs, T)
    open(f'{outdir}/deck.sp', 'w').write(text)
    t0 = time.time()
    subprocess.run(['ngspice', '-b', f'{outdir}/deck.sp', '-o', f'{outdir}/ngspice.log'],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    secs = time.time() - t0
    log = open(f'{outdir}/ngspice.log').read()
    for r in runs:
        if not os.path.exists(f'{outdir}/run_{r}.txt'):
            sys.exit(f'ngspice wrote no run_{r}.txt: see {outdir}/ngspice.log')
    res = evaluate(corner, outdir, impls, runs, seqs, T, log)
    out = {'corner': corner, 'vdd': COND[corner][0], 'temp': COND[corner][1], 'period_s': T, 'ngspice_s': round(secs, 1),
           'impls': {im['tag']: {k: im[k] for k in ('netlist', 'area', 'edge', 'duty')} for im in impls}, 'results': res}
    json.dump(out, open(f'{outdir}/results.json', 'w'), indent=1)
    print(f'session {corner}: ngspice {secs:.1f} s')


def fmax(corner, outdir, measured):
    """The fmax session of a corner: every implementation of the measurement session (its impls.txt) replays the
    NSLOW slowest transitions of all its runs (word before, word after, each pair once) under the bisection."""
    os.makedirs(outdir, exist_ok=True)
    m = json.load(open(measured))
    impls = read_impls(os.path.join(os.path.dirname(measured), 'impls.txt'))
    T = float(env('PERIOD', '5e-9'))
    vdd = COND[corner][0]
    for im in impls:
        r = m['results'][im['tag']]
        if any(x['status'] != 'PASS' for x in r.values()):
            sys.exit(f"fmax {corner}: {im['tag']} failed its measurement session: no fmax")
        slow = sorted((tuple(x) for run in r.values() for x in run['slowest']), reverse=True)
        seq = []
        for d, a, b in slow:
            if len(seq) >= 2 * NSLOW:
                break
            seq += [a, b]
        im['fseq'] = seq
    text, _ = deck(corner, outdir, impls, [], T)
    # the deck without runs, then the bisection (its data PWL sources take the sequences; counting pulses zeroed)
    ctl = []
    for im in impls:
        for p in INPUTS:
            ctl.append(f"alter @vp_{im['tag']}_{p}[pulse] = [ 0 0 1 {TR} {TR} 1 2 ]")
    # SPICE_METHOD=gear: for the fmax trials at ss, where trapezoidal integration aborted ('timestep too small')
    # near the shortest periods (a capture register resolving a late D)
    meth = f" method={os.environ['SPICE_METHOD']}" if os.environ.get('SPICE_METHOD') else ''
    ctl.append(f"option reltol={env('SPICE_RELTOL', 1e-3)} trtol={env('SPICE_TRTOL', 7)}{meth}")
    text = text.replace('quit\n.endc', '\n'.join(ctl + fmax_control(impls, vdd, T)) + '\nquit\n.endc')
    open(f'{outdir}/deck.sp', 'w').write(text)
    t0 = time.time()
    subprocess.run(['ngspice', '-b', f'{outdir}/deck.sp', '-o', f'{outdir}/ngspice.log'],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    secs = time.time() - t0
    log = open(f'{outdir}/ngspice.log').read()
    out = {'corner': corner, 'period_s': T, 'ngspice_s': round(secs, 1), 'fmax': {}}
    for im in impls:
        g = im['tag']
        mh = re.search(rf'^hi_{g}\s*=\s*(\S+)', log, re.I | re.M)
        ml = re.search(rf'^lo_{g}\s*=\s*(\S+)', log, re.I | re.M)
        if not (mh and ml):
            sys.exit(f'fmax {corner}: no result for {g} in {outdir}/ngspice.log')
        hi, lo = float(mh.group(1)), float(ml.group(1))
        # a trial whose transient aborted (ngspice: timestep too small) counts as failing in the bisection, which
        # is not a measured failure: such an fmax is not reported
        aborted = log.count('simulation(s) aborted')
        out['fmax'][g] = {'hi_s': hi, 'lo_s': lo, 'fmax_MHz': None if aborted else 1e-6 / hi, 'aborted_trials': aborted,
                          'below_pmin': lo == float(env('FMAX_PMIN', '0.3e-9')),
                          'sequence': [f'{pair(w)[0]}x{pair(w)[1]}' for w in im['fseq']]}
    json.dump(out, open(f'{outdir}/results.json', 'w'), indent=1)
    print(f'fmax {corner}: ngspice {secs:.1f} s: ' + ', '.join(
        f"{g} {v['fmax_MHz']:.0f} MHz" if v['fmax_MHz'] else f"{g} no fmax ({v['aborted_trials']} trials aborted)" for g, v in out['fmax'].items()))


if __name__ == '__main__':
    if len(sys.argv) >= 6 and sys.argv[1] == 'session':
        session(*sys.argv[2:7])
    elif len(sys.argv) >= 5 and sys.argv[1] == 'fmax':
        fmax(*sys.argv[2:5])
    else:
        sys.exit(__doc__)
