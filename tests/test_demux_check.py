"""Tests for bench/demux_check.py on synthetic run folders."""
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
VCC = 2.5
RAMP = 40e-12
STEP = 5e-12
FIRST_RISE = 1e-9
STOP = 17.5e-9                  # the bench's run ends here
EDGES = 21                      # clk rising edges before it
FIRST_LOAD = 7                  # clk edge of the first complete word
STROBE_DELAY = 150e-12          # wclk rise after the load edge
EARLY_OUT = 100e-12             # word outputs of lines 0 to 7 after the load edge
LATE_OUT = 180e-12              # and of lines 8 to 15
MIDDLE_OUT = 140e-12            # every line but the earliest and latest, where a test sets them
LINE_BEFORE = 150e-12           # line edges into even bits, before the clk fall
LINE_AFTER = 120e-12            # line edges into odd bits, after the clk fall
EARLIER = 20e-12                # one line's edges moved earlier
LATER = 35e-12                  # and another's later
CURRENT = 2e-3                  # into the IP's rail
VDD_UP = 0.5e-9                 # die rails ramp from zero over these times
VCC_UP = 0.2e-9
IP_PEAK = 1.29                  # the largest IP device voltage, in xdemux3
IP_SECOND = 1.27                # in xdivider
BENCH_PEAK = 1.8                # a bench device that must not count
EARLY_PEAK = 1.6                # an IP device while the rails are still low

CELLS = """* cells of a synthetic demux bench
.subckt demux_1to8 d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd
xm1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends demux_1to8
.subckt word_divider clk ld wclk vdd gnd
xm1 a vdd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends word_divider
.subckt word_clock_driver ck_p ck_n out vcc vdd gnd vbn
xm1 a out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends word_clock_driver
"""


def run_deck():
    lines = ['synthetic demux bench', '.lib /kit/models.lib mos_tt', '.include cells.spice',
             'xmbias big big 0 0 sg13_lv_nmos w=10u l=1u ng=1',
             'xdriver ck_p ck_n clk vcc vdd 0 vbn word_clock_driver',
             'xdivider clk ld wclk vdd_ip 0 word_divider']
    for k in range(LINES):
        outputs = ' '.join('q%d_%d' % (k, j) for j in range(BITS))
        lines.append('xdemux%d d%d clk ld %s vdd_ip 0 demux_1to8' % (k, k, outputs))
    return '\n'.join(lines + ['.end']) + '\n'


def ramp_wave(time, changes, start, scale=RAIL):
    """Levels 0/1 switching at the given times with linear ramps, scaled to the rail."""
    wave = np.full(len(time), float(start))
    level = float(start)
    for at, value in changes:
        if value == level:
            continue
        part = np.clip((time - (at - RAMP / 2)) / RAMP, 0, 1)
        wave = wave + (value - level) * part
        level = value
    return wave * scale


def bump(time, at, peak):
    return peak * np.clip(1 - np.abs(time - at) / 20e-12, 0, None)


def build(flip=None, swap=None, outputs=(EARLY_OUT, LATE_OUT), lines=(LINE_BEFORE, LINE_AFTER),
          peaks=(IP_PEAK, IP_SECOND), first_load=FIRST_LOAD, line_shift=None, line_outputs=None):
    """Waveforms of an ideal demultiplexer; flip = (word, line, bit), swap = (word, word).

    line_shift moves every edge of the lines it names, and line_outputs sets the
    output delay of the lines it names, both as {line: seconds}.
    """
    time = np.arange(0, STOP, STEP)
    rises = FIRST_RISE + PERIOD * np.arange(EDGES)
    waves = {}

    clock = []
    for rise in rises:
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    waves['clk'] = ramp_wave(time, clock, 0)

    # a word whose strobe would fall after the run ends is left out of loads
    starts = range(first_load, EDGES, BITS)
    loads = [load for load in starts if rises[load] + STROBE_DELAY + 4 * PERIOD + RAMP < STOP]
    strobe = []
    for load in starts:
        strobe += [(rises[load] + STROBE_DELAY, 1), (rises[load] + STROBE_DELAY + 4 * PERIOD, 0)]
    waves['wclk'] = ramp_wave(time, strobe, 0)

    # bit n is taken on rise n; it starts near the fall before it
    sent = [demux_check.prbs7(EDGES, demux_check.line_offset(k)) for k in range(LINES)]
    for k in range(LINES):
        shift = (line_shift or {}).get(k, 0.0)
        changes = []
        for n in range(1, EDGES):
            fall = FIRST_RISE + (n - 0.5) * PERIOD
            changes.append((shift + (fall - lines[0] if n % 2 == 0 else fall + lines[1]), sent[k][n]))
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
        delay = outputs[0] if k < LINES // 2 else outputs[1]
        delay = (line_outputs or {}).get(k, delay)
        for j in range(BITS):
            changes = [(rises[load] + delay, words[index][k][j]) for index, load in enumerate(loads)]
            waves['q%d_%d' % (k, j)] = ramp_wave(time, changes, 0)

    # rails, the IP's supply and the devices' own nets
    waves['vdd_pad'] = np.full(len(time), RAIL)
    waves['vcc_pad'] = np.full(len(time), VCC)
    waves['vdd'] = RAIL * np.clip(time / VDD_UP, 0, 1)
    waves['vcc'] = VCC * np.clip(time / VCC_UP, 0, 1)
    waves['vdd_ip'] = waves['vdd'].copy()
    waves['i(videmux)'] = np.full(len(time), CURRENT)
    for name in ('ckp_src', 'ckn_src', 'ck_p', 'ck_n', 'ld', 'big'):
        waves[name] = np.zeros(len(time))
    waves['big'] = bump(time, 10e-9, BENCH_PEAK)
    for k in range(LINES):
        waves['xdemux%d.a' % k] = np.zeros(len(time))
        waves['xdemux%d.b' % k] = np.zeros(len(time))
    waves['xdemux3.b'] = bump(time, 12e-9, peaks[0])
    waves['xdemux5.a'] = bump(time, 0.2e-9, EARLY_PEAK)
    waves['xdivider.a'] = bump(time, 14e-9, peaks[1])
    waves['xdriver.a'] = np.full(len(time), RAIL)
    return time, waves, len(loads)


def write_raw(path, time, waves, drop=()):
    names = ['time'] + [name if name.startswith('i(') else 'v(%s)' % name
                        for name in waves if name not in drop]
    columns = [time] + [waves[name] for name in waves if name not in drop]
    header = ['Title: synthetic', 'Date: none', 'Plotname: Transient Analysis', 'Flags: real',
              'No. Variables: %d' % len(names), 'No. Points: %d' % len(time), 'Variables:']
    header += ['\t%d\t%s\tvoltage' % (index, name) for index, name in enumerate(names)]
    header.append('Binary:')
    payload = np.column_stack(columns).astype('<f8').tobytes()
    path.write_bytes(('\n'.join(header) + '\n').encode() + payload)


def folder_with(tmp_path, **options):
    drop = options.pop('drop', ())
    time, waves, words = build(**options)
    (tmp_path / 'cells.spice').write_text(CELLS)
    (tmp_path / 'run.sp').write_text(run_deck())
    write_raw(tmp_path / 'demux.raw', time, waves, drop)
    return words


def run(folder=None, env=None):
    command = [sys.executable, str(SCRIPT)] + ([str(folder)] if folder is not None else [])
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(' = ')
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


# helpers

def test_prbs7_period():
    bits = demux_check.prbs7(254, 0)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert demux_check.prbs7(10, 3) == bits[3:13]


def test_crossings_times_and_directions():
    time = np.arange(0, 1e-9, 1e-12)
    wave = ramp_wave(time, [(200e-12, 1), (700e-12, 0)], 0)
    assert demux_check.crossings(time, wave, RAIL) == pytest.approx([200e-12, 700e-12], abs=1e-13)
    assert demux_check.crossings(time, wave, RAIL, True) == pytest.approx([200e-12], abs=1e-13)
    assert demux_check.crossings(time, wave, RAIL, False) == pytest.approx([700e-12], abs=1e-13)


def test_crossings_skip_partial_swings():
    time = np.arange(0, 1e-9, 1e-12)
    wave = 0.7 * ramp_wave(time, [(200e-12, 1), (700e-12, 0)], 0)
    assert len(demux_check.crossings(time, wave, RAIL)) == 0


def test_sample():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.2, 0.0])
    assert list(demux_check.sample(time, wave, [0.25, 1.0, 1.75], 0.6)) == [0, 1, 0]


def test_ip_devices_leave_out_the_bench():
    devices = demux_check.ip_devices(CELLS + run_deck())
    names = [device[0] for device in devices]
    assert len(devices) == LINES + 2
    assert 'xmbias' not in names
    assert ('xdemux3.xm1', 'xdemux3.a', 'xdemux3.b', '0') in devices
    assert ('xdriver.xm1', 'xdriver.a', 'clk', 'vdd') in devices


def test_ip_devices_without_the_ip_fail():
    with pytest.raises(demux_check.CheckError):
        demux_check.ip_devices(CELLS + 'xmbias big big 0 0 sg13_lv_nmos w=10u l=1u\n')


def test_run_netlist_reads_the_cells(tmp_path):
    (tmp_path / 'cells.spice').write_text(CELLS)
    (tmp_path / 'run.sp').write_text(run_deck())
    text = demux_check.run_netlist(tmp_path)
    assert '.subckt demux_1to8' in text
    assert '/kit/models.lib' in text
    (tmp_path / 'cells.spice').unlink()
    with pytest.raises(demux_check.CheckError):
        demux_check.run_netlist(tmp_path)


def test_rails_up_takes_the_later_rail():
    time = np.arange(0, 2e-9, 1e-12)
    waves = {'vdd_pad': np.full(len(time), RAIL), 'vcc_pad': np.full(len(time), VCC),
             'vdd': RAIL * np.clip(time / 1e-9, 0, 1), 'vcc': VCC * np.clip(time / 0.4e-9, 0, 1)}
    assert demux_check.rails_up(time, waves) == pytest.approx(0.9e-9, abs=2e-12)
    waves['vdd'], waves['vcc'] = RAIL * np.clip(time / 0.4e-9, 0, 1), VCC * np.clip(time / 1e-9, 0, 1)
    assert demux_check.rails_up(time, waves) == pytest.approx(0.9e-9, abs=2e-12)
    waves['vdd'] = np.full(len(time), 0.5)
    with pytest.raises(demux_check.CheckError):
        demux_check.rails_up(time, waves)


def test_lv_max_picks_the_worst_in_both_orders():
    time = np.arange(0, 1e-9, 1e-12)
    devices = [('first', 'a', 'b', '0'), ('second', 'c', 'd', '0')]
    low, high = bump(time, 0.5e-9, 1.1), bump(time, 0.6e-9, 1.3)
    zero = np.zeros(len(time))
    waves = {'a': low, 'b': zero, 'c': high, 'd': zero}
    assert demux_check.lv_max(time, waves, devices, 0) == (pytest.approx(1.3), 'second')
    waves = {'a': high, 'b': zero, 'c': low, 'd': zero}
    assert demux_check.lv_max(time, waves, devices, 0) == (pytest.approx(1.3), 'first')


def test_lv_max_starts_at_the_given_time():
    time = np.arange(0, 1e-9, 1e-12)
    devices = [('only', 'a', 'b', '0')]
    waves = {'a': bump(time, 0.1e-9, 1.6) + bump(time, 0.7e-9, 1.2), 'b': np.zeros(len(time))}
    assert demux_check.lv_max(time, waves, devices, 0.3e-9)[0] == pytest.approx(1.2)
    assert demux_check.lv_max(time, waves, devices, 0)[0] == pytest.approx(1.6)


def test_supply_power_known_answer():
    time = np.arange(0, 30e-9, 1e-12)
    waves = {'vdd_ip': np.full(len(time), RAIL), 'i(videmux)': np.where(time < 10e-9, 5e-3, 2e-3)}
    rises = 10e-9 + PERIOD * np.arange(EDGES)
    assert demux_check.supply_power(time, waves, rises) == pytest.approx(RAIL * 2e-3, rel=1e-6)
    with pytest.raises(demux_check.CheckError):
        demux_check.supply_power(time, waves, rises[:20])


def test_line_timing_in_both_orders():
    time, waves, _ = build()
    early, late = demux_check.line_timing(time, waves, RAIL)
    assert early == pytest.approx(-LINE_BEFORE, abs=2e-12)
    assert late == pytest.approx(LINE_AFTER, abs=2e-12)
    time, waves, _ = build(lines=(-LINE_AFTER, -LINE_BEFORE))
    early, late = demux_check.line_timing(time, waves, RAIL)
    assert early == pytest.approx(-LINE_BEFORE, abs=2e-12)
    assert late == pytest.approx(LINE_AFTER, abs=2e-12)


def test_words_output_window_in_both_orders():
    for outputs in ((EARLY_OUT, LATE_OUT), (LATE_OUT, EARLY_OUT)):
        time, waves, _ = build(outputs=outputs)
        errors, compared, early, late, _ = demux_check.words(time, waves, RAIL)
        assert errors == 0
        assert early == pytest.approx(EARLY_OUT - STROBE_DELAY, abs=2e-12)
        assert late == pytest.approx(LATE_OUT - STROBE_DELAY, abs=2e-12)


@pytest.mark.parametrize('early_line, late_line, earlier, later',
                         [(3, 11, EARLIER, LATER), (11, 3, LATER, EARLIER), (15, 6, EARLIER, LATER),
                          (6, 15, LATER, EARLIER)])
def test_line_timing_takes_the_worst_line(early_line, late_line, earlier, later):
    time, waves, _ = build(line_shift={early_line: -earlier, late_line: later})
    early, late = demux_check.line_timing(time, waves, RAIL)
    assert early == pytest.approx(-LINE_BEFORE - earlier, abs=2e-12)
    assert late == pytest.approx(LINE_AFTER + later, abs=2e-12)


@pytest.mark.parametrize('first_line, last_line', [(5, 12), (12, 5), (14, 2), (2, 14)])
def test_output_window_takes_the_worst_line(first_line, last_line):
    delays = {k: MIDDLE_OUT for k in range(LINES)}
    delays[first_line], delays[last_line] = EARLY_OUT, LATE_OUT
    time, waves, _ = build(line_outputs=delays)
    errors, _, early, late, _ = demux_check.words(time, waves, RAIL)
    assert errors == 0
    assert early == pytest.approx(EARLY_OUT - STROBE_DELAY, abs=2e-12)
    assert late == pytest.approx(LATE_OUT - STROBE_DELAY, abs=2e-12)


def test_words_too_few_fail():
    time, waves, count = build(first_load=12)
    assert count == demux_check.WORDS - 1
    with pytest.raises(demux_check.CheckError, match='complete words'):
        demux_check.words(time, waves, RAIL)


def test_save_block_and_deck_update():
    deck = 'bench\n' + run_deck().replace('.end\n', '.control\ntran 1p 1n\n.endc\n.end\n')
    block = demux_check.save_block(deck, [CELLS])
    saved = ' '.join(block)
    for net in ['xdemux3.a', 'xdemux3.b', 'xdivider.a', 'xdriver.a', 'clk', 'q15_7', 'd0', 'vcc_pad']:
        assert 'v(%s)' % net in saved
    assert 'v(big)' not in saved and 'v(0)' not in saved
    assert 'i(videmux)' in saved
    updated = demux_check.deck_with_saves(deck, [CELLS])
    assert updated.index(demux_check.SAVE_BEGIN) < updated.index('.control')
    assert demux_check.deck_with_saves(updated, [CELLS]) == updated


def test_committed_deck_saves_every_net():
    cells = [path.read_text() for path in demux_check.CELL_FILES]
    deck = demux_check.DECK.read_text()
    assert demux_check.deck_with_saves(deck, cells) == deck, \
        'run python3 bench/demux_check.py --update-deck'


# the whole check

def test_known_answer(tmp_path):
    words = folder_with(tmp_path)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures['bit_errors'] == 0
    assert figures['bits_compared'] == words * LINES * BITS
    assert figures['bits_compared'] >= 128
    assert figures['word_out_early_ps'] == pytest.approx((EARLY_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['word_out_late_ps'] == pytest.approx((LATE_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['line_early_ps'] == pytest.approx(-LINE_BEFORE * 1e12, abs=2)
    assert figures['line_late_ps'] == pytest.approx(LINE_AFTER * 1e12, abs=2)
    assert figures['lv_max_v'] == pytest.approx(IP_PEAK, abs=1e-3)
    assert figures['power_mw'] == pytest.approx(RAIL * CURRENT * 1e3, rel=1e-3)
    assert 'xdemux3.xm1' in output


def test_known_answer_other_order(tmp_path):
    folder_with(tmp_path, outputs=(LATE_OUT, EARLY_OUT), lines=(-LINE_AFTER, -LINE_BEFORE),
                peaks=(IP_SECOND, IP_PEAK))
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures['word_out_early_ps'] == pytest.approx((EARLY_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['word_out_late_ps'] == pytest.approx((LATE_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['line_early_ps'] == pytest.approx(-LINE_BEFORE * 1e12, abs=2)
    assert figures['line_late_ps'] == pytest.approx(LINE_AFTER * 1e12, abs=2)
    assert figures['lv_max_v'] == pytest.approx(IP_PEAK, abs=1e-3)
    assert 'xdivider.xm1' in output


def test_known_answer_worst_lines(tmp_path):
    delays = {k: MIDDLE_OUT for k in range(LINES)}
    delays[9], delays[4] = EARLY_OUT, LATE_OUT
    folder_with(tmp_path, line_shift={13: -LATER, 7: EARLIER}, line_outputs=delays)
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures['bit_errors'] == 0
    assert figures['word_out_early_ps'] == pytest.approx((EARLY_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['word_out_late_ps'] == pytest.approx((LATE_OUT - STROBE_DELAY) * 1e12, abs=2)
    assert figures['line_early_ps'] == pytest.approx(-(LINE_BEFORE + LATER) * 1e12, abs=2)
    assert figures['line_late_ps'] == pytest.approx((LINE_AFTER + EARLIER) * 1e12, abs=2)


def test_too_few_words_fail(tmp_path):
    folder_with(tmp_path, first_load=12)
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures
    assert 'complete words' in message


def test_flipped_bit(tmp_path):
    folder_with(tmp_path, flip=(1, 5, 3))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures['bit_errors'] == 1


def test_swapped_words(tmp_path):
    folder_with(tmp_path, swap=(0, 1))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures['bit_errors'] > 0


def test_signoff_dir(tmp_path):
    folder_with(tmp_path)
    code, figures, output = run(env={'SIGNOFF_DIR': str(tmp_path), 'PATH': ''})
    assert code == 0, output
    assert figures['bit_errors'] == 0


def test_no_folder_fails(tmp_path):
    code, figures, message = run(env={'PATH': ''})
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures
    assert 'SIGNOFF_DIR' in message


def test_missing_raw_fails(tmp_path):
    folder_with(tmp_path)
    (tmp_path / 'demux.raw').unlink()
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures
    assert 'cannot read' in message


def test_garbled_raw_fails(tmp_path):
    folder_with(tmp_path)
    blob = (tmp_path / 'demux.raw').read_bytes()
    (tmp_path / 'demux.raw').write_bytes(blob[:len(blob) // 2])
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures
    assert 'cannot read' in message
    (tmp_path / 'demux.raw').write_text('this is not a raw file\n')
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures


def test_missing_net_fails(tmp_path):
    folder_with(tmp_path, drop=('xdemux7.b',))
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert not figures
    assert 'xdemux7.b' in message


def test_missing_supply_current_fails(tmp_path):
    folder_with(tmp_path, drop=('i(videmux)',))
    code, figures, message = run(tmp_path)
    assert code == 2
    assert message.startswith('demux_check:')
    assert 'videmux' in message
