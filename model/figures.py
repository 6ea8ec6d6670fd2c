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


def eye_figures(params):
    """The eye at the sampler: the pulse's PRBS7 eye, what it misses of the source, and the eye charged."""
    pulse_eye = eye_model.eye(params, "prbs7")
    deficit = eye_model.source_deficit_ui(params, pulse_eye)
    return {"eye_width_ui": pulse_eye.width - deficit, "pulse_eye_width_ui": pulse_eye.width,
            "eye_deficit_ui": deficit}


def _input_notes(params, figures):
    notes = []
    deficit = figures["eye_deficit_ui"]
    source = f"the source waveform's own eye, {params.source_eye_ui:.3f} UI over {params.source_bits} bits,"
    if deficit > 0:
        notes.append(f"{source} is {deficit:.3f} UI narrower than the pulse's "
                     f"{figures['pulse_eye_width_ui']:.3f} UI, which the eye and the tolerance are charged")
    else:
        notes.append(f"{source} is no narrower than the pulse's, so no eye deficit is charged")
    spacing = jitter.charged_spacing_ui(params)
    if params.spacing_mismatch_ui is None:
        notes.append(f"spacing charged at the row's {jitter.SPACING_LIMIT_UI:g} UI limit, "
                     f"the file gives no spacing figure with mismatch")
    elif params.spacing_mismatch_ui > jitter.SPACING_LIMIT_UI:
        notes.append(f"spacing charged at the spacing bench's {spacing:g} UI with mismatch, "
                     f"above the row's {jitter.SPACING_LIMIT_UI:g} UI limit")
    else:
        notes.append(f"spacing charged at the row's {jitter.SPACING_LIMIT_UI:g} UI limit, "
                     f"above the spacing bench's {params.spacing_mismatch_ui:g} UI with mismatch")
    if not params.has_noise:
        notes.append(f"the file gives no noise figure, so {jitter.RJ_ASSUMED_PS:g} ps rms random jitter is assumed")
    if not params.has_ripple:
        notes.append("the file gives no ripple figures, so the plant has no ripple")
    if params.pulse_fit_rms_mv > params.sensitivity_mv:
        notes.append(f"the pulse fit leaves {params.pulse_fit_rms_mv:g} mV rms, more than the sampler's "
                     f"{params.sensitivity_mv:g} mV sensitivity, so the linear eye may not hold")
    return notes


def run(params_path, out_dir, plots=True, eye_only=False):
    """Every figure of the model for one parameter file; writes figures.json (and plots) to out_dir.

    eye_only gives the eye and the static charges alone, which need no noise or ripple figures.
    """
    started = time.process_time()
    params = params_path if isinstance(params_path, Params) else load(params_path)
    if not eye_only:
        jitter.require_measured(params, "the jitter tolerance and transfer")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)

    notes = []
    figures = eye_figures(params)
    try:
        figures["eye_width_worst_ui"] = eye_model.eye(params, "worst").width
    except eye_model.EyeError:
        figures["eye_width_worst_ui"] = 0.0
        notes.append("the peak-distortion eye over every pattern is closed")
    charges = jitter.budget(params)
    slope = eye_model.crossing_slope_v_per_ui(params, "prbs7")
    notes += _input_notes(params, figures)

    if not eye_only:
        tolerance, margin_no_sj, at_top = jitter.tolerance(params, 10e6)
        if at_top:
            notes.append("jtol_10mhz_uipp passed at the top of its search, so it is a lower bound")
        transfer = jitter.transfer(params)
        # A loop that never falls 3 dB within the measured range is reported at
        # the top frequency, a lower bound, so that a broken loop fails its row
        # rather than stopping the bench.
        top_khz = transfer.frequencies[-1] / 1e3
        for code, bandwidth in zip(transfer.start_codes, transfer.bandwidths_hz):
            if not math.isfinite(bandwidth):
                notes.append(f"the transfer from start code {code} never falls 3 dB below its "
                             f"{transfer.frequencies[0] / 1e3:.0f} kHz gain up to {top_khz:.0f} kHz, "
                             f"so its bandwidth is given as {top_khz:.0f} kHz, a lower bound")
        figures.update({
            "jtol_10mhz_uipp": tolerance,
            "jtran_bw_khz": min(transfer.bandwidth_hz / 1e3, top_khz),
            "jtran_peak_db": transfer.peaking,
            "jtran_bw_start_code": transfer.start_codes[transfer.bandwidth_index],
            "jtran_peak_start_code": transfer.start_codes[transfer.peaking_index],
        })
        for code, bandwidth, peaking in zip(transfer.start_codes, transfer.bandwidths_hz, transfer.peaking_db):
            figures[f"jtran_bw_code{code}_khz"] = min(bandwidth / 1e3, top_khz)
            figures[f"jtran_peak_code{code}_db"] = peaking

    figures.update({
        "budget_eye_ui": 2 * charges.half_eye,
        "budget_deficit_ui": 2 * charges.half_deficit,
        "budget_window_ui": 2 * charges.half_window,
        "budget_rj_ui": 2 * charges.random,
        "budget_spacing_ui": 2 * charges.spacing,
        "budget_offset_ui": 2 * charges.offset,
    })
    if not eye_only:
        figures["budget_loop_ui"] = 2 * (charges.half_eye - charges.static - margin_no_sj)
    figures.update({
        "crossing_slope_mv_per_ps": 1e3 * slope / params.ui_ps,
        "rj_charged_ps": charges.sigma_ui * params.ui_ps,
        "spacing_charged_ui": charges.spacing,
        "loop_latency_updates": loop.latency_updates(params),
        "limiter_fit_rms_mv": params.pulse_fit_rms_mv,
    })
    if not eye_only:
        # the gains of the start code with the highest bandwidth
        for frequency, gain in zip(transfer.frequencies, transfer.gains_db[transfer.bandwidth_index]):
            figures[f"jtran_gain_{frequency / 1e3:g}khz_db"] = float(gain)

    curve = None
    if plots:
        from model import plots as plot_model

        plot_model.eye_and_bathtub(params, charges.eye, charges, out / "eye.png")
        if not eye_only:
            # the curve's runs are shorter and coarser than the 10 MHz figure's, so its points read slightly high
            curve = [(frequency, jitter.tolerance(params, frequency, high=1.0 if frequency >= 1e6 else 4.0,
                                                  steps=CURVE_STEPS, measure=jitter.CURVE_MEASURE_UPDATES)[0])
                     for frequency in TOLERANCE_CURVE_HZ] + [(10e6, tolerance)]
            trace, _ = training(params)
            plot_model.tolerance_curve(curve, params, out / "tolerance.png")
            plot_model.transfer_curve(transfer, params, out / "transfer.png")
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
            "rj_from": "noise deck" if params.has_noise else "assumed, no noise figure in the file",
            "error_rate": "1e-12 estimated from Gaussian random jitter",
            "ppm": jitter.PPM,
            "ripple_mvpp_100mhz": jitter.RIPPLE_MVPP if params.has_ripple else 0.0,
            "ripple_from": "ripple decks" if params.has_ripple else "none, no ripple figures in the file",
            "spacing_ui": charges.spacing,
            "spacing_from": ("spacing bench with mismatch"
                             if params.spacing_mismatch_ui is not None
                             and params.spacing_mismatch_ui > jitter.SPACING_LIMIT_UI else "spacing row's limit"),
            "sampler_offset_mv": jitter.OFFSET_LIMIT_MV,
            "source_eye_ui": params.source_eye_ui,
            "source_bits": params.source_bits,
            "logic_pipeline_updates": loop.LOGIC_PIPELINE_UPDATES,
            "transfer_start_codes": list(jitter.TRANSFER_START_CODES) if not eye_only else [],
        },
        "eye_only": eye_only,
        "figures": {name: float(value) for name, value in figures.items()},
        "notes": notes,
    }
    if curve is not None:
        record["tolerance_curve"] = [{"hz": f, "uipp": u} for f, u in curve]
    (out / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures
