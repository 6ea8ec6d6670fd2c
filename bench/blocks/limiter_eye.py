#!/usr/bin/env python3
"""Swing, common mode and a rough eye of a differential NRZ waveform.

Reads a wrdata dump (one time column, then v(out_p) and v(out_n)) written
with wr_singlescale, drops everything before --start, and prints figures as
`name = value`. The eye width is one UI less the spread of the zero
crossings folded onto one UI, so it ignores amplitude. Bit centres sit half
a UI after the mean crossing phase.

    limiter_eye.py dump.txt --ui 100.47e-12 --start 2e-9 --prefix out
    limiter_eye.py --test
"""

import argparse
import sys

import numpy as np


def load(path):
    data = np.loadtxt(path, comments=None, ndmin=2, skiprows=1)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected three columns and 100 rows or more")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time must rise and every value must be finite")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(time, signal):
    below = signal < 0
    index = np.nonzero(below[1:] != below[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def measure(time, positive, negative, ui, start):
    keep = time >= start
    time, positive, negative = time[keep], positive[keep], negative[keep]
    difference = positive - negative
    edges = crossings(time, difference)
    if len(edges) < 8:
        raise ValueError("fewer than eight crossings after the start time")

    # fold crossings onto one UI around their circular mean
    angle = 2 * np.pi * edges / ui
    centre = np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi)
    phase = (edges - centre + ui / 2) % ui - ui / 2
    spread = phase.max() - phase.min()

    first = centre + ui / 2 + np.ceil((time[0] - centre) / ui) * ui
    samples = np.arange(first, time[-1], ui)
    sample_p = np.interp(samples, time, positive)
    sample_n = np.interp(samples, time, negative)
    sample_d = sample_p - sample_n
    one = sample_d > 0
    if one.all() or not one.any():
        raise ValueError("the data never changes sign at the bit centres")
    swing_p = np.median(sample_p[one]) - np.median(sample_p[~one])
    swing_n = np.median(sample_n[~one]) - np.median(sample_n[one])

    return {
        "swing_mv": 1e3 * min(swing_p, swing_n),
        "cm_v": float(np.mean((positive + negative) / 2)),
        "eye_width_ps": 1e12 * (ui - spread),
        "eye_width_ui": (ui - spread) / ui,
        "eye_height_mv": 1e3 * 2 * np.min(np.abs(sample_d)),
        "crossings": len(edges),
    }


def synthetic(ui, bits, high_p, low_p, high_n, low_n, jitter, step=0.5e-12):
    """Piecewise-linear NRZ pair with 20 ps edges and alternating edge shifts."""
    time = np.arange(0, len(bits) * ui, step)
    levels = np.asarray(bits, float)
    points = [0.0]
    values = [levels[0]]
    shift = jitter / 2
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            shift = -shift
            points += [i * ui + shift - 10e-12, i * ui + shift + 10e-12]
            values += [levels[i - 1], levels[i]]
    points.append(time[-1])
    values.append(levels[-1])
    wave = np.interp(time, points, values)
    positive = low_p + (high_p - low_p) * wave
    negative = high_n - (high_n - low_n) * wave
    return time, positive, negative


def self_test():
    import os
    import tempfile

    ui = 100e-12
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 200)

    # 10 ps of crossing spread
    time, p, n = synthetic(ui, bits, 2.5, 2.2, 2.5, 2.2, 10e-12)
    result = measure(time, p, n, ui, 1e-9)
    assert abs(result["eye_width_ps"] - 90) < 0.5, result
    assert abs(result["cm_v"] - 2.35) < 0.01, result

    # 300 mV on p and 250 mV on n, then swapped
    time, p, n = synthetic(ui, bits, 2.5, 2.2, 2.5, 2.25, 0)
    assert abs(measure(time, p, n, ui, 1e-9)["swing_mv"] - 250) < 1
    time, p, n = synthetic(ui, bits, 2.5, 2.25, 2.5, 2.2, 0)
    assert abs(measure(time, p, n, ui, 1e-9)["swing_mv"] - 250) < 1

    # no spread gives a full UI, and the eye height is the full difference
    time, p, n = synthetic(ui, bits, 2.5, 2.2, 2.5, 2.2, 0)
    result = measure(time, p, n, ui, 1e-9)
    assert abs(result["eye_width_ps"] - 100) < 0.5, result
    assert abs(result["eye_height_mv"] - 600) < 1, result

    # missing, garbled and constant inputs must fail
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("time v(out_p) v(out_n)\n1 2\n3 four\n")
        for path in (os.path.join(folder, "missing.txt"), garbled):
            try:
                load(path)
            except (OSError, ValueError):
                failures += 1
    try:
        measure(time, np.full_like(time, 2.4), np.full_like(time, 2.3), ui, 1e-9)
    except ValueError:
        failures += 1
    assert failures == 3, failures
    print("limiter_eye self-test passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("dump", nargs="?")
    parser.add_argument("--ui", type=float, default=1 / 9.953e9)
    parser.add_argument("--start", type=float, default=2e-9)
    parser.add_argument("--prefix", default="out")
    parser.add_argument("--test", action="store_true")
    arguments = parser.parse_args()
    if arguments.test:
        self_test()
        return 0
    if not arguments.dump:
        parser.error("a dump file is required")
    try:
        time, positive, negative = load(arguments.dump)
        result = measure(time, positive, negative, arguments.ui, arguments.start)
    except (OSError, ValueError) as error:
        print(f"limiter_eye: {error}", file=sys.stderr)
        return 1
    # ngspice leaves its progress line open when it calls us
    print()
    for name, value in result.items():
        print(f"{arguments.prefix}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
