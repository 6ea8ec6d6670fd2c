#!/usr/bin/env python3
"""Writes model_params_tt.json, a hand-made parameter file for the model tests.

Every value is an estimate typed in from the block notes and the plan; nothing here is simulated.
Run from the repository root: python3 tests/cases/model_params_tt.py
"""

import json
import math
from pathlib import Path

UI_PS = 1e12 / 9.953e9

# limiter output, 330 mV a side, 22 ps edges (10 to 90 %), flight through channel and limiter 690 ps
LEVEL_V = 0.33
EDGE_UI = 22.0 / UI_PS
DELAY_UI = 690.0 / UI_PS

# what the limiter leaves of the channel's slow tail: 35 % with a 1.2 UI time constant, which
# gives about the 0.90 UI eye that the lane shows at tt
TAIL = 0.35
TAIL_UI = 1.2

# the front end's own eye with self-heating at tt, which the linear pulse above overstates, and
# the data-to-edge spacing at three sigma with mismatch
SOURCE_EYE_UI = 0.85
SOURCE_BITS = 128
SPACING_MISMATCH_UI = 0.064


def step(tau):
    """Step response from 0 to LEVEL_V, Gaussian edge with a slow settling tail."""
    sigma = EDGE_UI / 2.563
    edge = 0.5 * (1 + math.erf(tau / (sigma * math.sqrt(2))))
    settle = 1 - TAIL * math.exp(-max(tau, 0.0) / TAIL_UI)
    return LEVEL_V * edge * settle


def pulse(dt, start, count):
    """One +1 bit in a stream of -1 bits, as the difference of two steps one UI apart."""
    return [round(step(start + i * dt - DELAY_UI) - step(start + i * dt - DELAY_UI - 1), 6)
            for i in range(count)]


def phase_table(offset_ui, inl_ui):
    """Crossing against code: 1/64 UI a step plus an S-shaped error repeating every quadrant."""
    return [round((offset_ui + k / 64 + inl_ui * math.sin(2 * math.pi * k / 32)) % 2.0, 6) for k in range(128)]


def parameters():
    dt = 1 / 32
    start = math.floor(DELAY_UI) - 2.0
    clk_d_rise = phase_table(37.3 / UI_PS, 0.010)
    params = {
        "format": "baltrack-model/1",
        "corner": "tt",
        "source": "schematic",
        "run": "hand-made estimate for tests, not a simulation (tests/cases/model_params_tt.py)",
        "bit_rate_hz": 9.953e9,
        "pulse": {
            "dt_ui": dt,
            "start_ui": start,
            "volts": pulse(dt, start, 8 * 32),
            "offset_v": 0.002,
            "fit_rms_mv": 8.0,
            "source_eye_ui": SOURCE_EYE_UI,
            "source_bits": SOURCE_BITS,
        },
        "bit_start_ui": 0.25,
        "sampler": {"window_ps": 4.0, "sensitivity_mv": 20.0, "aperture_ps": 8.0},
        "interpolator": {
            "clk_d_rise_ui": clk_d_rise,
            "clk_d_fall_ui": phase_table(37.3 / UI_PS + 1.004, 0.010),
            "clk_e_rise_ui": phase_table(37.3 / UI_PS + 0.503, 0.011),
            "clk_e_fall_ui": phase_table(37.3 / UI_PS + 1.506, 0.011),
            "settle_ui": 8.0,
        },
        "spacing": {"mismatch_ui": SPACING_MISMATCH_UI},
        "noise": {"rj_rms_ps": 0.25},
        "ripple": {
            "codes": [0, 8, 16, 24],
            "vcc_ui_per_mv": [0.0006, 0.0007, 0.00085, 0.0007],
            "vdd_ui_per_mv": [0.0002, 0.0002, 0.00025, 0.0002],
        },
        "latency": {"analog_ui": 120.0},
    }
    return params


def main():
    path = Path(__file__).with_suffix(".json")
    path.write_text(json.dumps(parameters(), indent=1) + "\n")


if __name__ == "__main__":
    main()
