"""Tests for bench/demux_check.py on synthetic waveform files."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / 'bench' / 'demux_check.py'

spec = importlib.util.spec_from_file_location('demux_check', SCRIPT)
demux_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux_check)

LINES = demux_check.LINES
BITS = demux_check.BITS
PERIOD = 803.755e-12
RAIL = 1.2
RAMP = 40e-12
FIRST_RISE = 1e-9
EDGES = 28
FIRST_LOAD = 7                  # clk edge of the first complete word
STROBE_DELAY = 150e-12          # wclk rise after the load edge
OUTPUT_DELAY = 100e-12          # word outputs after the load edge


def ramp_wave(time, changes, start):
    """Levels 0/1 switching at the given times with linear ramps, scaled to the rail."""
    wave = np.full(len(time), float(start))
    level = float(start)
    for at, value in changes:
        if value == level:
            continue
        part = np.clip((time - (at - RAMP / 2)) / RAMP, 0, 1)
        wave = wave + (value - level) * part
        level = value
    return wave * RAIL


def build(flip=None, swap=None):
    """Waveforms of an ideal demultiplexer; flip = (word, line, bit), swap = (word, word)."""
    time = np.arange(0, FIRST_RISE + (EDGES - 0.25) * PERIOD, 5e-12)
    rises = FIRST_RISE + PERIOD * np.arange(EDGES)
    waves = {}

    clock = []
    for rise in rises:
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    waves['clk'] = ramp_wave(time, clock, 0)

    loads = list(range(FIRST_LOAD, EDGES, BITS))
    strobe = []
    for load in loads:
        strobe += [(rises[load] + STROBE_DELAY, 1), (rises[load] + STROBE_DELAY + 4 * PERIOD, 0)]
    waves['wclk'] = ramp_wave(time, strobe, 0)

    sent = [demux_check.prbs7(EDGES, demux_check.line_offset(k)) for k in range(LINES)]
    for k in range(LINES):
        changes = [(FIRST_RISE + (n - 0.5) * PERIOD, sent[k][n]) for n in range(1, EDGES)]
        waves['d%d' % k] = ramp_wave(time, changes, sent[k][0])

    words = [[[sent[k][load - (BITS - 1) + j] for j in range(BITS)] for k in range(LINES)]
             for load in loads]
    if swap is not None:
        first, second = swap
        words[first], words[second] = words[second], words[first]
    if flip is not None:
        word, line, bit = flip
        words[word][line][bit] ^= 1
    for k in range(LINES):
        for j in range(BITS):
            changes = [(rises[load] + OUTPUT_DELAY, words[index][k][j])
                       for index, load in enumerate(loads)]
            waves['q%d_%d' % (k, j)] = ramp_wave(time, changes, 0)
    return time, waves, len(loads)


def write(path, time, waves):
    names = list(waves)
    data = np.column_stack([time] + [waves[name] for name in names])
    with open(path, 'w') as handle:
        handle.write(' '.join(['time'] + names) + '\n')
        np.savetxt(handle, data, fmt='%.8e')


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(' = ')
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_prbs7_period():
    bits = demux_check.prbs7(254, 0)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_known_answer(tmp_path):
    time, waves, words = build()
    write(tmp_path / 'out.txt', time, waves)
    code, figures, _ = run(tmp_path / 'out.txt')
    assert code == 0
    assert figures['bit_errors'] == 0
    assert figures['bits_compared'] == words * LINES * BITS
    assert figures['bits_compared'] >= 128
    expected = (OUTPUT_DELAY - STROBE_DELAY) * 1e12
    assert figures['word_out_early_ps'] == pytest.approx(expected, abs=2)
    assert figures['word_out_late_ps'] == pytest.approx(expected, abs=2)


def test_flipped_bit(tmp_path):
    time, waves, _ = build(flip=(1, 5, 3))
    write(tmp_path / 'out.txt', time, waves)
    code, figures, _ = run(tmp_path / 'out.txt')
    assert code == 0
    assert figures['bit_errors'] == 1


def test_swapped_words(tmp_path):
    time, waves, _ = build(swap=(0, 1))
    write(tmp_path / 'out.txt', time, waves)
    code, figures, _ = run(tmp_path / 'out.txt')
    assert code == 0
    assert figures['bit_errors'] > 0


def test_missing_file(tmp_path):
    code, figures, message = run(tmp_path / 'absent.txt')
    assert code != 0
    assert 'bit_errors' not in figures
    assert 'cannot read' in message


def test_empty_file(tmp_path):
    (tmp_path / 'out.txt').write_text('')
    code, figures, message = run(tmp_path / 'out.txt')
    assert code != 0
    assert 'bit_errors' not in figures
    assert 'empty' in message


def test_garbled_file(tmp_path):
    time, waves, _ = build()
    write(tmp_path / 'out.txt', time, waves)
    lines = (tmp_path / 'out.txt').read_text().splitlines()
    lines[200] = lines[200].replace('e', 'x', 3)
    lines[300] = ' '.join(lines[300].split()[:-4])
    (tmp_path / 'out.txt').write_text('\n'.join(lines) + '\n')
    code, figures, message = run(tmp_path / 'out.txt')
    assert code != 0
    assert 'bit_errors' not in figures
    assert 'garbled' in message


def test_missing_column(tmp_path):
    time, waves, _ = build()
    del waves['q7_2']
    write(tmp_path / 'out.txt', time, waves)
    code, figures, message = run(tmp_path / 'out.txt')
    assert code != 0
    assert 'q7_2' in message
