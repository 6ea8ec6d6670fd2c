#!/usr/bin/env python3
"""Swing, common mode and eye of a differential NRZ pair in an ngspice raw file.

The eye width is one UI less the spread of the zero crossings folded onto one
UI, so it ignores amplitude. Bit centres sit half a UI after the mean crossing
phase.

    limiter_eye.py limiter_tran_full.raw --positive out_p --negative out_n --prefix out
"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from baltrack import measure as lane_measure  # noqa: E402
from baltrack import raw  # noqa: E402


def load(path, positive, negative):
    data = raw.read(path)
    time = data.time
    if len(time) < 100 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: expected 100 rising time points or more")
    return time, data.v(positive), data.v(negative)


def measure(time, positive, negative, ui, start):
    keep = time >= start
    time, positive, negative = time[keep], positive[keep], negative[keep]
    difference = positive - negative
    edges = lane_measure.crossings(time, difference)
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--positive", default="out_p")
    parser.add_argument("--negative", default="out_n")
    parser.add_argument("--ui", type=float, default=1 / 9.953e9)
    parser.add_argument("--start", type=float, default=2e-9)
    parser.add_argument("--prefix", default="out")
    arguments = parser.parse_args()
    try:
        time, positive, negative = load(arguments.raw, arguments.positive, arguments.negative)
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
