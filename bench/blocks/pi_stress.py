#!/usr/bin/env python3
"""Device ratings and tail headroom of phase_interpolator over a transient.

Reads the ASCII raw file written by pi_stress.sp and the subcircuit file,
flattens the subcircuit to its devices, and prints the largest npn13G2 VCE,
the largest sg13_lv |VGS|, |VGD| or |VDS|, and the smallest VDS of the current
sinks (the sg13_lv_nmos devices gated by vbn). Ratings count over the whole
run after the first nanosecond. Tail headroom counts only where the code has
been steady for 0.4 ns, because a cell tail dips for a few tens of
picoseconds while its switches hand over.
"""
import os
import sys
import numpy as np

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'spice',
                       'phase_interpolator.sp')
SKIP = 1e-9        # operating point to first clock cycles
START = 2e-9       # code steps at START + n * STEP, as in pi_stress.sp
STEP = 0.8e-9
SETTLE = 0.4e-9


def fail(message):
    print('pi_stress: ' + message, file=sys.stderr)
    sys.exit(1)


def read_subckts(path):
    lines = []
    for line in open(path):
        line = line.split('$')[0].rstrip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt':
            current = words[1]
            subckts[current] = ([w.lower() for w in words[2:] if '=' not in w], [])
        elif words[0].lower().startswith('.ends'):
            current = None
        elif current:
            subckts[current][1].append(words)
    return subckts


def flatten(subckts, name, netmap, prefix, devices):
    for words in subckts[name][1]:
        instance = words[0].lower()
        nodes = [w.lower() for w in words[1:] if '=' not in w]
        model, nodes = nodes[-1], nodes[:-1]
        nets = [netmap.get(n, prefix + n) for n in nodes]
        if model in (s.lower() for s in subckts):
            inner = [s for s in subckts if s.lower() == model][0]
            flatten(subckts, inner, dict(zip(subckts[inner][0], nets)),
                    prefix + instance + '.', devices)
        elif model in ('npn13g2', 'sg13_lv_nmos', 'sg13_lv_pmos'):
            devices.append((prefix + instance, model, nets))
        elif not (model.startswith('rppd') or model.startswith('cap_cmim')
                  or model.startswith('cparasitic')):
            fail('unknown element %s (%s)' % (instance, model))


def read_raw(path):
    text = open(path).read().split('\n')
    variables = points = 0
    names = []
    row = 0
    while row < len(text):
        line = text[row]
        if line.startswith('No. Variables:'):
            variables = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            points = int(line.split(':')[1])
        elif line.startswith('Variables:'):
            names = [text[row + 1 + k].split()[1].lower() for k in range(variables)]
            row += variables
        elif line.startswith('Values:'):
            row += 1
            break
        row += 1
    values = ' '.join(text[row:]).split()
    if not names or len(values) < points * (variables + 1):
        fail('incomplete raw file ' + path)
    table = np.array([float(v) for v in values[:points * (variables + 1)]])
    table = table.reshape(points, variables + 1)[:, 1:]
    return {n: table[:, k] for k, n in enumerate(names)}


def main():
    if len(sys.argv) < 2:
        fail('usage: pi_stress.py pi_stress.raw [phase_interpolator.sp]')
    netlist = sys.argv[2] if len(sys.argv) > 2 else NETLIST
    subckts = read_subckts(netlist)
    if 'phase_interpolator' not in subckts:
        fail('no phase_interpolator in ' + netlist)
    ports = subckts['phase_interpolator'][0]
    netmap = {p: p for p in ports}
    netmap['gnd'] = '0'
    devices = []
    flatten(subckts, 'phase_interpolator', netmap, 'xpi.', devices)

    wave = read_raw(sys.argv[1])
    time = wave['time']
    if time[-1] < START + 26 * STEP:
        fail('the run ends before the last code step')
    keep = time >= SKIP
    since = np.where(time >= START, (time - START) % STEP, STEP)[keep]
    steady = since >= SETTLE

    def volts(net):
        if net == '0':
            return np.zeros(keep.sum())
        key = 'v(%s)' % net
        if key not in wave:
            fail('node %s missing from the raw file' % net)
        return wave[key][keep]

    vce = (-1.0, '')
    lv = (-1.0, '')
    sink = (9.0, '')
    for instance, model, nets in devices:
        if model == 'npn13g2':
            collector, base, emitter = (volts(n) for n in nets[:3])
            vce = max(vce, ((collector - emitter).max(), instance))
        else:
            drain, gate, source = (volts(n) for n in nets[:3])
            worst = max(abs(gate - source).max(), abs(gate - drain).max(), abs(drain - source).max())
            lv = max(lv, (worst, instance))
            if model == 'sg13_lv_nmos' and nets[1] == 'vbn':
                sink = min(sink, ((drain - source)[steady].min(), instance))

    print('hbt_vce_max_v = %.3f' % vce[0])
    print('lv_max_v = %.3f' % lv[0])
    print('tail_vds_min_v = %.3f' % sink[0])
    print('# %d devices; worst VCE %s, worst sg13_lv %s, lowest sink %s'
          % (len(devices), vce[1], lv[1], sink[1]))


main()
