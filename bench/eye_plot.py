#!/usr/bin/env python3
"""Eye of the lane's sampler input, folded against the bits sent, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baltrack import measure, raw  # noqa: E402
from baltrack.prbs import prbs7  # noqa: E402

UI = 1 / 9.953e9


def draw(data, bits, start, sensitivity, eye, png, title):
    """Two UI of every bit in the eye window, centred on the eye, with the sensitivity band."""
    time = data.time
    din = data.v("xlane.din_p") - data.v("xlane.din_n")
    centre = eye.centre_ui if eye.width_ui > 0 else eye.delay_ui + 0.5
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    phase = np.linspace(-1, 1, 401)
    for bit in range(16, len(bits) - 2):
        instants = start + (bit + centre + phase) * UI
        if instants[-1] > time[-1]:
            break
        axis.plot(phase, np.interp(instants, time, din) * 1e3, color="tab:blue", linewidth=0.5, alpha=0.3)
    for level in (sensitivity, -sensitivity):
        axis.axhline(level * 1e3, color="tab:red", linewidth=0.8)
    if eye.width_ui > 0:
        axis.axvspan(-eye.width_ui / 2, eye.width_ui / 2, color="tab:green", alpha=0.15)
    axis.set_xlim(-1, 1)
    axis.set_xlabel("time from the eye centre (UI)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title(f"{title}\neye {eye.width_ui:.3f} UI at +-{sensitivity * 1e3:.1f} mV", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("png")
    parser.add_argument("--start-ns", type=float, required=True, help="start of bit 0 at the source")
    parser.add_argument("--bits", type=int, default=256)
    parser.add_argument("--sensitivity-mv", type=float, required=True)
    parser.add_argument("--title", default="sampler input")
    args = parser.parse_args()

    data = raw.read(args.raw)
    bits = prbs7(args.bits)
    start = args.start_ns * 1e-9
    din = data.v("xlane.din_p") - data.v("xlane.din_n")
    sensitivity = args.sensitivity_mv * 1e-3
    eye = measure.eye(data.time, din, UI, bits, start, start + 20 * UI, data.time[-1] - 2 * UI, sensitivity)
    draw(data, bits, start, sensitivity, eye, args.png, args.title)
    print(f"eye {eye.width_ui:.3f} UI at +-{args.sensitivity_mv} mV from {args.raw}")


if __name__ == "__main__":
    main()
