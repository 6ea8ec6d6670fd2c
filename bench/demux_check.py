#!/usr/bin/env python3
"""Compare the words of the sixteen demux_1to8 in bench/demux.sp with the bits sent."""
import os
import sys

import numpy as np

LINES = 16
BITS = 8
SEARCH = 2 * BITS               # rotations tried when aligning words to bits
DEFAULT_FILE = 'demux_out.txt'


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


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CheckError('cannot read %s: %s' % (path, error.strerror))
    if not header:
        raise CheckError('%s is empty' % path)
    if not rows:
        raise CheckError('%s holds no samples' % path)
    if any(len(row) != len(header) for row in rows):
        raise CheckError('%s is garbled: rows do not match the %d named columns'
                         % (path, len(header)))
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise CheckError('%s is garbled: a sample is not a number' % path)
    if not np.all(np.isfinite(data)):
        raise CheckError('%s is garbled: a sample is not finite' % path)

    columns = {}
    for index, name in enumerate(header):
        name = name.lower()
        if name.startswith('v(') and name.endswith(')'):
            name = name[2:-1]
        columns.setdefault(name, index)
    needed = (['time', 'clk', 'wclk'] + ['d%d' % k for k in range(LINES)]
              + ['q%d_%d' % (k, j) for k in range(LINES) for j in range(BITS)])
    missing = [name for name in needed if name not in columns]
    if missing:
        raise CheckError('%s lacks the column(s) %s' % (path, ' '.join(missing[:8])))
    time = data[:, columns['time']]
    if len(time) < 100 or np.any(np.diff(time) <= 0):
        raise CheckError('%s is garbled: time is not increasing over 100 samples or more' % path)
    return time, {name: data[:, columns[name]] for name in needed if name != 'time'}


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


def check(path):
    time, waves = read_waves(path)
    clk = waves['clk']
    rail = np.percentile(clk, 99)
    if rail < 0.5:
        raise CheckError('clk never reaches the rail (%.3f V)' % rail)
    level = rail / 2

    clk_rise = crossings(time, clk, rail, True)
    wclk_rise = crossings(time, waves['wclk'], rail, True)
    wclk_fall = crossings(time, waves['wclk'], rail, False)
    if len(clk_rise) < 3 * BITS:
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
    words = []
    for rise in wclk_rise:
        load = np.nonzero(clk_rise <= rise)[0]
        after = wclk_fall[wclk_fall > rise]
        if len(load) == 0 or len(after) == 0:
            continue
        before = wclk_fall[wclk_fall < rise]
        start = before[-1] if len(before) else rise - BITS / 2 * period
        bits = np.array([[sample(time, waves['q%d_%d' % (k, j)], after[0], level)
                          for j in range(BITS)] for k in range(LINES)])
        words.append((load[-1] + first_bit, rise, start, after[0], bits))

    def complete(word, rotation):
        return word[0] - rotation >= max(first_bit, 0)

    # rotation: output j of a word loaded on bit n holds bit n - rotation + j
    best = None
    for rotation in range(SEARCH):
        chosen = [word for word in words if complete(word, rotation)]
        if not chosen:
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
        raise CheckError('no complete word between wclk edges')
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
    return errors, compared, min(delays), max(delays)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), DEFAULT_FILE)
    try:
        errors, compared, early, late = check(path)
    except CheckError as error:
        print('demux_check: %s' % error, file=sys.stderr)
        return 2
    print('bit_errors = %d' % errors)
    print('bits_compared = %d' % compared)
    print('word_out_early_ps = %.1f' % (early * 1e12))
    print('word_out_late_ps = %.1f' % (late * 1e12))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
