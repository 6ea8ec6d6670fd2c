#!/usr/bin/env python3
"""Eye of the lane's sampler input from a lane raw file, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from baltrack import measure, raw  # noqa: E402
from lane import DATA_START, UI  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="sampler input, tt, schematic")
    args = parser.parse_args()

    data = raw.read(args.raw)
    time = data.time
    din = data.v("xlane.din_p") - data.v("xlane.din_n")
    start = DATA_START + 1e-9
    width, centre = measure.eye_width_ui(time, din, UI, start, time[-1])

    # fold on two UI, centred on a crossing
    offset = (centre - 0.5) * UI
    keep = time >= start
    phase = ((time[keep] - offset) % (2 * UI)) / UI
    value = din[keep]
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1

    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for segment_phase, segment_value in zip(np.split(phase, breaks), np.split(value, breaks)):
        axis.plot(segment_phase, segment_value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title(f"{args.title}: eye width {width:.2f} UI")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"eye width {width:.3f} UI from {args.raw}")


if __name__ == "__main__":
    main()
