#!/usr/bin/env python3
"""Largest sg13_lv |VGS|, |VGD| and |VDS| in demux_1to8_tran.sp, from its node dump."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / 'demux_1to8_tran.sp'
CELLS = [HERE.parents[1] / 'spice' / 'demux_1to8.sp', HERE.parents[1] / 'spice' / 'word_divider.sp']
MOS = ('sg13_lv_nmos', 'sg13_lv_pmos')


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split('$')[0].rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    found = {}
    stack = []
    for path in paths:
        for line in statements(path):
            words = line.split()
            key = words[0].lower()
            if key == '.subckt':
                stack.append((words[1].lower(), [w.lower() for w in words[2:] if '=' not in w], []))
            elif key == '.ends':
                name, ports, body = stack.pop()
                found[name] = (ports, body)
            elif stack:
                stack[-1][2].append(line)
    return found


def expand(cells, line, prefix, nets, devices):
    words = [w.lower() for w in line.split() if '=' not in w]
    name, pins, kind = words[0], words[1:-1], words[-1]
    if kind in MOS:
        devices.append((prefix + name, kind, [nets(p) for p in pins[:3]]))
    elif kind in cells:
        ports, body = cells[kind]
        inner = dict(zip(ports, [nets(p) for p in pins]))
        path = prefix + name + '.'
        for statement in body:
            if statement.lower().startswith('x'):
                expand(cells, statement, path,
                       lambda net, inner=inner, path=path: inner.get(net, path + net), devices)


def main(argv):
    if len(argv) < 2:
        print('usage: demux_1to8_stress.py NODE_FILE', file=sys.stderr)
        return 2
    cells = subcircuits(CELLS)
    devices = []
    for line in statements(DECK):
        words = line.lower().split()
        if words[0].startswith('x') and words[-1] in ('demux_1to8', 'word_divider'):
            expand(cells, line, '', lambda net: net, devices)
    if not devices:
        print('demux_1to8_stress: no devices found in %s' % DECK, file=sys.stderr)
        return 2

    try:
        with open(argv[1]) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle)
    except (OSError, ValueError) as error:
        print('demux_1to8_stress: cannot read %s: %s' % (argv[1], error), file=sys.stderr)
        return 2
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name.lower(), index)

    def wave(net):
        if net in ('0', 'gnd'):
            return np.zeros(len(data))
        if net not in column:
            raise KeyError(net)
        return data[:, column[net]]

    worst = {'vgs': (0.0, ''), 'vgd': (0.0, ''), 'vds': (0.0, '')}
    try:
        for name, _, (drain, gate, source) in devices:
            d, g, s = wave(drain), wave(gate), wave(source)
            for label, value in (('vgs', g - s), ('vgd', g - d), ('vds', d - s)):
                peak = float(np.max(np.abs(value)))
                if peak > worst[label][0]:
                    worst[label] = (peak, name)
    except KeyError as error:
        print('demux_1to8_stress: node %s is not in %s' % (error, argv[1]), file=sys.stderr)
        return 2

    print('devices = %d' % len(devices))
    for label in ('vgs', 'vgd', 'vds'):
        print('lv_max_%s_v = %.3f' % (label, worst[label][0]))
    print('lv_max_v = %.3f' % max(value for value, _ in worst.values()))
    print('worst device: %s' % max(worst.values())[1])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
