#!/usr/bin/env python3
"""Checks a run of bench/demux.sp: words against the bits sent, timing, device voltages and power."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from baltrack import measure, netlist, raw  # noqa: E402

LINES = 16
BITS = 8
SEARCH = 2 * BITS               # rotations tried when aligning words to bits
RAW_FILE = 'demux.raw'
RUN_DECK = 'run.sp'
DECK = ROOT / 'bench' / 'demux.sp'
IP_CELLS = ('demux_1to8', 'word_divider', 'word_clock_driver')
CELL_FILES = [ROOT / 'spice' / (name + '.sp') for name in IP_CELLS]
RAILS = (('vdd', 'vdd_pad'), ('vcc', 'vcc_pad'))        # die side, pad side
RAIL_UP = 0.9
WORDS = 2                       # complete words the run must hold, 256 bits
POWER_EDGES = (4, 20)           # clk rising edges that bound the power window, two words
SAVE_BEGIN = '* Saved nets, written by python3 bench/demux_check.py --update-deck'
SAVE_END = '* end of saved nets'


class CheckError(Exception):
    pass


def prbs7(count, offset):
    """PRBS7 (x^7 + x^6 + 1) from the all-ones state, skipping offset bits."""
    state = 0x7f
    bits = []
    for _ in range(offset + count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits.append(bit)
    return bits[offset:]


def line_offset(line):
    return BITS * line


def bench_nets():
    """Nets that the check reads besides the devices' own."""
    return (['clk', 'wclk', 'ckp_src', 'ckn_src', 'vdd_ip']
            + [net for pair in RAILS for net in pair]
            + ['d%d' % k for k in range(LINES)]
            + ['q%d_%d' % (k, j) for k in range(LINES) for j in range(BITS)])


def ip_devices(text):
    """sg13_lv devices of the IP's instances in a netlist, as (name, drain, gate, source)."""
    _, top = netlist.parse(text)
    ours = [line for line in top
            if line.lower().startswith('x') and line.split()[-1].lower() in IP_CELLS]
    if not ours:
        raise CheckError('the netlist holds no instance of %s' % ', '.join(IP_CELLS))
    return netlist.devices(text, top_lines=ours)[1]


def run_netlist(folder):
    """The simulated deck with its cells read in; the kit's libraries are left out."""
    folder = Path(folder)
    try:
        lines = []
        for line in (folder / RUN_DECK).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == '.include':
                name = words[1].strip('"\'')
                if not name.startswith('/'):
                    lines.append((folder / name).read_text())
                continue
            lines.append(line)
    except OSError as error:
        raise CheckError('cannot read the simulated netlist: %s' % error)
    return '\n'.join(lines)


def read_waves(path, nets):
    try:
        data = raw.read(path)
    except FileNotFoundError:
        raise CheckError('cannot read %s: no such file' % path)
    except (OSError, raw.RawError) as error:
        raise CheckError('cannot read %s: %s' % (path, error))
    time = data.time
    if len(time) < 100 or np.any(np.diff(time) <= 0):
        raise CheckError('%s is garbled: time is not increasing over 100 samples or more' % path)
    missing = [net for net in nets if net != '0' and net not in data and 'v(%s)' % net not in data]
    if missing:
        raise CheckError('%s lacks the net(s) %s' % (path, ' '.join(missing[:8])))
    if 'i(videmux)' not in data:
        raise CheckError('%s lacks i(videmux)' % path)
    waves = {net: data.v(net) for net in nets if net != '0'}
    waves['i(videmux)'] = data['i(videmux)']
    return time, waves


def crossings(time, wave, rail, rising=None):
    """Mid-rail crossings of full swings, from below 20 % to above 80 % of the rail or back."""
    state = np.zeros(len(wave), dtype=int)
    state[wave < 0.2 * rail] = -1
    state[wave > 0.8 * rail] = 1
    known = np.nonzero(state)[0]
    if len(known) < 2:
        return np.array([])
    change = np.nonzero(state[known][1:] != state[known][:-1])[0]
    level = rail / 2
    edges = []
    for index in change:
        first, last = known[index], known[index + 1]
        up = state[last] > 0
        if rising is not None and up != rising:
            continue
        segment = wave[first:last + 1] > level
        cross = first + np.nonzero(segment[1:] != segment[:-1])[0][-1]
        t0, t1 = time[cross], time[cross + 1]
        v0, v1 = wave[cross], wave[cross + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def sample(time, wave, at, level):
    return (np.interp(at, time, wave) > level).astype(int)


def rails_up(time, waves):
    """First instant at which every die rail has reached 90 % of its pad voltage."""
    start = time[0]
    for die, pad in RAILS:
        target = RAIL_UP * np.median(waves[pad])
        if target <= 0:
            raise CheckError('the %s pad carries no voltage' % pad)
        up = np.nonzero(waves[die] >= target)[0]
        if len(up) == 0:
            raise CheckError('%s never reaches 90 %% of its pad voltage' % die)
        start = max(start, time[up[0]])
    return start


def lv_max(time, waves, devices, start):
    """Largest |VGS|, |VGD| or |VDS| of the devices from start to the end of the run."""
    after = time >= start

    def voltage(net):
        if net == '0':
            return np.zeros(int(after.sum()))
        return waves[net][after]

    try:
        return measure.mos_voltage_max(devices, voltage)
    except measure.MeasureError as error:
        raise CheckError(str(error))


def supply_power(time, waves, clk_rise):
    """Mean power into the IP's rail over two whole words."""
    first, last = POWER_EDGES
    if len(clk_rise) <= last:
        raise CheckError('only %d rising clk edges, %d needed for the power window'
                         % (len(clk_rise), last + 1))
    try:
        return measure.average_power(time, waves['vdd_ip'], waves['i(videmux)'],
                                     clk_rise[first], clk_rise[last])
    except measure.MeasureError as error:
        raise CheckError(str(error))


def line_timing(time, waves, rail):
    """Earliest and latest line edge at the pins against the nearest falling edge of clk."""
    falls = crossings(time, waves['clk'], rail, False)
    if len(falls) < 2:
        raise CheckError('clk has fewer than two falling edges')
    offsets = []
    for k in range(LINES):
        for edge in crossings(time, waves['d%d' % k], rail):
            offsets.append(edge - falls[np.argmin(np.abs(falls - edge))])
    if not offsets:
        raise CheckError('no line changes')
    return min(offsets), max(offsets)


def words(time, waves, rail):
    """Bit errors and bits compared over the complete words, and the output window."""
    level = rail / 2
    clk_rise = crossings(time, waves['clk'], rail, True)
    wclk_rise = crossings(time, waves['wclk'], rail, True)
    wclk_fall = crossings(time, waves['wclk'], rail, False)
    if len(clk_rise) < 2 * BITS:
        raise CheckError('only %d rising clk edges' % len(clk_rise))
    period = np.median(np.diff(clk_rise))

    # bit index of each clk edge, from the inputs sampled on it
    captured = np.array([sample(time, waves['d%d' % k], clk_rise, level) for k in range(LINES)])
    first_bit = None
    for shift in range(-BITS, BITS + 1):
        valid = np.arange(len(clk_rise)) + shift >= 0
        start = max(shift, 0)
        sent = np.array([prbs7(int(np.sum(valid)), line_offset(k) + start) for k in range(LINES)])
        if np.array_equal(captured[:, valid], sent):
            first_bit = shift
            break
    if first_bit is None:
        raise CheckError('the inputs do not carry the expected PRBS7 sequences')
    sent = [prbs7(len(clk_rise) + 2 * BITS, line_offset(k)) for k in range(LINES)]

    # each word is loaded on the last clk edge before its wclk rise and read on the next wclk fall
    found = []
    for rise in wclk_rise:
        load = np.nonzero(clk_rise <= rise)[0]
        after = wclk_fall[wclk_fall > rise]
        if len(load) == 0 or len(after) == 0:
            continue
        before = wclk_fall[wclk_fall < rise]
        start = before[-1] if len(before) else rise - BITS / 2 * period
        bits = np.array([[sample(time, waves['q%d_%d' % (k, j)], after[0], level)
                          for j in range(BITS)] for k in range(LINES)])
        found.append((load[-1] + first_bit, rise, start, after[0], bits))

    def complete(word, rotation):
        return word[0] - rotation >= max(first_bit, 0)

    # rotation: output j of a word loaded on bit n holds bit n - rotation + j. Only a
    # rotation that keeps WORDS words counts, so that one which drops a wrong word
    # cannot win with fewer bits.
    best = None
    for rotation in range(SEARCH):
        chosen = [word for word in found if complete(word, rotation)]
        if len(chosen) < WORDS:
            continue
        errors = 0
        for bit_index, _, _, _, bits in chosen:
            for k in range(LINES):
                expected = sent[k][bit_index - rotation:bit_index - rotation + BITS]
                errors += int(np.sum(bits[k] != np.array(expected)))
        compared = len(chosen) * LINES * BITS
        if best is None or errors / compared < best[1] / best[2]:
            best = (rotation, errors, compared, chosen)
    if best is None:
        raise CheckError('fewer than %d complete words between wclk edges' % WORDS)
    rotation, errors, compared, chosen = best

    # output changes of the compared words, from the previous wclk fall to the reading one
    delays = []
    for _, rise, start, read, _ in chosen:
        for k in range(LINES):
            for j in range(BITS):
                edges = crossings(time, waves['q%d_%d' % (k, j)], rail)
                edges = edges[(edges > start) & (edges < read)]
                delays.extend(edges - rise)
    if not delays:
        raise CheckError('no output changed within the compared words')
    return errors, compared, min(delays), max(delays), clk_rise


def check(folder):
    folder = Path(folder)
    devices = ip_devices(run_netlist(folder))
    nets = sorted({net for device in devices for net in device[1:]} | set(bench_nets()))
    time, waves = read_waves(folder / RAW_FILE, nets)
    rail = np.percentile(waves['clk'], 99)
    if rail < 0.5:
        raise CheckError('clk never reaches the rail (%.3f V)' % rail)

    errors, compared, early, late, clk_rise = words(time, waves, rail)
    line_early, line_late = line_timing(time, waves, rail)
    start = rails_up(time, waves)
    worst, device = lv_max(time, waves, devices, start)
    power = supply_power(time, waves, clk_rise)
    return {
        'bit_errors': errors,
        'bits_compared': compared,
        'word_out_early_ps': early * 1e12,
        'word_out_late_ps': late * 1e12,
        'line_early_ps': line_early * 1e12,
        'line_late_ps': line_late * 1e12,
        'lv_max_v': worst,
        'power_mw': power * 1e3,
    }, device


def save_block(deck_text, cell_texts):
    """.save lines for the committed deck: every net of the IP's sg13_lv devices and the bench's."""
    devices = ip_devices('\n'.join(cell_texts + [deck_text]))
    nets = []
    for net in [net for device in devices for net in device[1:]] + bench_nets():
        if net != '0' and net not in nets:
            nets.append(net)
    lines = [SAVE_BEGIN]
    for first in range(0, len(nets), 8):
        lines.append('.save ' + ' '.join('v(%s)' % net for net in nets[first:first + 8]))
    lines.append('.save i(videmux)')
    lines.append(SAVE_END)
    return lines


def deck_with_saves(deck_text, cell_texts):
    """The deck with its block of saved nets written afresh, placed before .control."""
    lines = deck_text.splitlines()
    if SAVE_BEGIN in lines:
        first = lines.index(SAVE_BEGIN)
        if SAVE_END not in lines[first:]:
            raise CheckError('the deck has no end to its saved nets')
        del lines[first:lines.index(SAVE_END, first) + 1]
    elif '.control' in lines:
        first = lines.index('.control')
        lines[first:first] = ['']
    else:
        raise CheckError('the deck has no .control section')
    lines[first:first] = save_block(deck_text, cell_texts)
    return '\n'.join(lines) + '\n'


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('folder', nargs='?', help='run folder (default: $SIGNOFF_DIR)')
    parser.add_argument('--update-deck', action='store_true',
                        help='rewrite the saved nets of bench/demux.sp from the cells')
    args = parser.parse_args(argv[1:])
    try:
        if args.update_deck:
            DECK.write_text(deck_with_saves(DECK.read_text(), [path.read_text() for path in CELL_FILES]))
            return 0
        folder = args.folder or os.environ.get('SIGNOFF_DIR')
        if not folder:
            raise CheckError('no run folder: give one or set SIGNOFF_DIR')
        figures, device = check(folder)
    except (CheckError, netlist.NetlistError) as error:
        print('demux_check: %s' % error, file=sys.stderr)
        return 2
    for name, value in figures.items():
        print('%s = %s' % (name, value if isinstance(value, int) else '%.4g' % value))
    print('largest sg13_lv voltage on %s' % device)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
