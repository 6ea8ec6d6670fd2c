#!/usr/bin/env python3
"""Largest sg13_lv |VGS|, |VGD| and |VDS| of each device in word_divider_stress.sp, from its raw file."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baltrack import netlist, raw  # noqa: E402

DECK = ROOT / 'bench' / 'blocks' / 'word_divider_stress.sp'
IP = ('word_divider', 'demux_1to8', 'word_clock_driver')
CELLS = [ROOT / 'spice' / (name + '.sp') for name in IP]


def ip_devices():
    text = '\n'.join(path.read_text() for path in CELLS + [DECK])
    _, top = netlist.parse(text)
    ours = [line for line in top if line.lower().startswith('x') and line.split()[-1].lower() in IP]
    if not ours:
        raise netlist.NetlistError('no %s instance in %s' % (' or '.join(IP), DECK))
    return netlist.devices(text, top_lines=ours)[1]


def device_peaks(moses, data, after):
    """Each device's largest voltage, the pair of terminals that carry it, and when."""
    time = data.time[after]

    def voltage(net):
        if net in ('0', 'gnd'):
            return np.zeros(len(time))
        return data.v(net)[after]

    peaks = []
    for name, drain, gate, source in moses:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        best = None
        for label, a, b, high, low in (('gs', g, s, gate, source), ('gd', g, d, gate, drain),
                                       ('ds', d, s, drain, source)):
            difference = np.abs(a - b)
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), label, high, float(a[index]), low, float(b[index]),
                        float(time[index]))
        peaks.append((name,) + best)
    peaks.sort(key=lambda row: -row[1])
    return peaks


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('raw', help='raw file written by word_divider_stress.sp')
    parser.add_argument('--from-ns', type=float, default=0.0, help='start of the window')
    parser.add_argument('--top', type=int, default=12, help='devices listed for each cell')
    args = parser.parse_args(argv[1:])
    try:
        moses = ip_devices()
        data = raw.read(args.raw)
        after = data.time >= args.from_ns * 1e-9
        if not after.any():
            raise raw.RawError('the record ends before %g ns' % args.from_ns)
        peaks = device_peaks(moses, data, after)
        rail = data.v('vdd')[after]
    except (OSError, raw.RawError, netlist.NetlistError) as error:
        print('word_divider_stress: %s' % error, file=sys.stderr)
        return 2

    print('die rail, V: %.3f to %.3f' % (rail.min(), rail.max()))
    for prefix, label in (('xdivider.', 'word_divider'), ('xdemux0.', 'demux_1to8'),
                          ('xdriver.', 'word_clock_driver')):
        rows = [row for row in peaks if row[0].startswith(prefix)]
        print('%s_lv_max_v = %.3f' % (label, rows[0][1]))
        for name, value, kind, high, high_v, low, low_v, at in rows[:args.top]:
            print('  %-28s %.3f V%s  %s %.3f  %s %.3f  at %.3f ns'
                  % (name, value, kind, high, high_v, low, low_v, at * 1e9))
    print('lv_max_v = %.3f' % peaks[0][1])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
