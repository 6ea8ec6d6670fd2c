#!/usr/bin/env python3
"""Largest sg13_lv |VGS|, |VGD| and |VDS| in demux_1to8_tran.sp, from its raw file."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baltrack import measure, netlist, raw  # noqa: E402

DECK = ROOT / 'bench' / 'blocks' / 'demux_1to8_tran.sp'
CELLS = [ROOT / 'spice' / 'demux_1to8.sp', ROOT / 'spice' / 'word_divider.sp']
IP = ('demux_1to8', 'word_divider')


def ip_devices(deck, cells):
    text = '\n'.join(path.read_text() for path in cells + [deck])
    _, top = netlist.parse(text)
    ours = [line for line in top if line.lower().startswith('x') and line.split()[-1].lower() in IP]
    if not ours:
        raise netlist.NetlistError('no %s instance in %s' % (' or '.join(IP), deck))
    return netlist.devices(text, top_lines=ours)[1]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('raw', help='raw file written by demux_1to8_tran.sp')
    parser.add_argument('--from-ns', type=float, default=0.0, help='start of the window')
    args = parser.parse_args(argv[1:])
    try:
        moses = ip_devices(DECK, CELLS)
        data = raw.read(args.raw)
        after = data.time >= args.from_ns * 1e-9
        if not after.any():
            raise raw.RawError('the record ends before %g ns' % args.from_ns)

        def voltage(net):
            if net in ('0', 'gnd'):
                return np.zeros(int(after.sum()))
            return data.v(net)[after]

        worst, name = measure.mos_voltage_max(moses, voltage)
    except (OSError, raw.RawError, netlist.NetlistError, measure.MeasureError) as error:
        print('demux_1to8_stress: %s' % error, file=sys.stderr)
        return 2
    print('devices = %d' % len(moses))
    print('lv_max_v = %.3f' % worst)
    print('worst device: %s' % name)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
