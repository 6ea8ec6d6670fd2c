"""The model's figures for one corner, as the model bench prints them."""

import json
import math
import time
from pathlib import Path

from model import eye as eye_model
from model import jitter, loop
from model.params import Params, load
from model.plant import Plant

TOLERANCE_CURVE_HZ = (100e3, 300e3, 1e6, 3e6)
CURVE_STEPS = 8
TRAINING_WIDE_UPDATES = 3072
TRAINING_NARROW_UPDATES = 2048


def training(params, ppm=jitter.PPM, seed=2):
    """Wide acquisition from code 0 with the frequency register cleared, then the gear shift to narrow."""
    plant = Plant(params, ppm=ppm, ripple_mvpp=jitter.RIPPLE_MVPP, rj_ps=jitter.RJ_ASSUMED_PS, seed=seed)
    filter_ = loop.LoopFilter("wide")

    def schedule(update, current):
        if current.mode == "wide" and update >= TRAINING_WIDE_UPDATES and abs(current.freq) < loop.FREQ_LIMIT:
            return "narrow"
        return current.mode

    trace, _ = loop.run_with_plant(plant, filter_, TRAINING_WIDE_UPDATES + TRAINING_NARROW_UPDATES,
                                   schedule=schedule)
    return trace, plant


def run(params_path, out_dir, plots=True):
    """Every figure of the model for one parameter file; writes figures.json (and plots) to out_dir."""
    started = time.process_time()
    params = params_path if isinstance(params_path, Params) else load(params_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)

    notes = []
    eye = eye_model.eye(params, "prbs7")
    try:
        worst_width = eye_model.eye(params, "worst").width
    except eye_model.EyeError:
        worst_width = 0.0
        notes.append("the peak-distortion eye over every pattern is closed")
    charges = jitter.budget(params)
    slope = eye_model.crossing_slope_v_per_ui(params, "prbs7")

    tolerance, margin_no_sj, at_top = jitter.tolerance(params, 10e6)
    if at_top:
        notes.append("jtol_10mhz_uipp passed at the top of its search, so it is a lower bound")
    gains, bandwidth, peaking = jitter.transfer(params)
    if not math.isfinite(bandwidth):
        raise RuntimeError(f"the transfer never falls 3 dB below its {jitter.TRANSFER_HZ[0] / 1e3:.0f} kHz gain "
                           f"up to {jitter.TRANSFER_HZ[-1] / 1e3:.0f} kHz")
    loop_loss = charges.half_eye - charges.static - margin_no_sj

    figures = {
        "eye_width_ui": eye.width,
        "eye_width_worst_ui": worst_width,
        "jtol_10mhz_uipp": tolerance,
        "jtran_bw_khz": bandwidth / 1e3,
        "jtran_peak_db": peaking,
        "budget_eye_ui": eye.width,
        "budget_window_ui": 2 * charges.half_window,
        "budget_rj_ui": 2 * charges.random,
        "budget_spacing_ui": 2 * charges.spacing,
        "budget_offset_ui": 2 * charges.offset,
        "budget_loop_ui": 2 * loop_loss,
        "crossing_slope_mv_per_ps": 1e3 * slope / params.ui_ps,
        "rj_charged_ps": charges.sigma_ui * params.ui_ps,
        "loop_latency_updates": loop.latency_updates(params),
        "limiter_fit_rms_mv": params.pulse_fit_rms_mv,
    }
    for frequency, gain in zip(jitter.TRANSFER_HZ, gains):
        figures[f"jtran_gain_{frequency / 1e3:g}khz_db"] = float(gain)

    if params.pulse_fit_rms_mv > params.sensitivity_mv:
        notes.append(f"the pulse fit leaves {params.pulse_fit_rms_mv:g} mV rms, more than the sampler's "
                     f"{params.sensitivity_mv:g} mV sensitivity, so the linear eye may not hold")

    curve = None
    if plots:
        from model import plots as plot_model

        # the curve's runs are shorter and coarser than the 10 MHz figure's, so its points read slightly high
        curve = [(frequency, jitter.tolerance(params, frequency, high=1.0 if frequency >= 1e6 else 4.0,
                                              steps=CURVE_STEPS, measure=jitter.CURVE_MEASURE_UPDATES)[0])
                 for frequency in TOLERANCE_CURVE_HZ] + [(10e6, tolerance)]
        trace, _ = training(params)
        plot_model.eye_and_bathtub(params, eye, charges, out / "eye.png")
        plot_model.tolerance_curve(curve, params, out / "tolerance.png")
        plot_model.transfer_curve(jitter.TRANSFER_HZ, gains, bandwidth, params, out / "transfer.png")
        plot_model.training_trace(trace, params, out / "training.png")

    figures["model_cpu_s"] = time.process_time() - started
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"figure {name} is not finite")
    record = {
        "source": "model",
        "params": {"path": str(params.path), "corner": params.corner, "source": params.source, "run": params.run},
        "assumes": {
            "rj_rms_ps": figures["rj_charged_ps"],
            "error_rate": "1e-12 estimated from Gaussian random jitter",
            "ppm": jitter.PPM,
            "ripple_mvpp_100mhz": jitter.RIPPLE_MVPP,
            "spacing_ui": jitter.SPACING_LIMIT_UI,
            "sampler_offset_mv": jitter.OFFSET_LIMIT_MV,
            "logic_pipeline_updates": loop.LOGIC_PIPELINE_UPDATES,
        },
        "figures": {name: float(value) for name, value in figures.items()},
        "notes": notes,
    }
    if curve is not None:
        record["tolerance_curve"] = [{"hz": f, "uipp": u} for f, u in curve]
    (out / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures
