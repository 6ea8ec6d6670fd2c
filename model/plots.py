"""Small PNGs of the model: eye and bathtub, tolerance, transfer, training."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import eye as eye_model  # noqa: E402
from model.loop import FREQ_LIMIT, FRACTION_BITS  # noqa: E402

DPI = 80


def _label(params):
    return f"model, {params.corner}, {params.source} block figures"


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def eye_and_bathtub(params, eye, charges, path):
    """The pulse's eye, and the bathtub of that eye less the source deficit on each side."""
    pulse = eye_model.Pulse(params)
    bits = eye_model.pattern_bits("prbs7")
    theta = eye.centre + np.linspace(-1.0, 1.0, 161)
    volts = eye_model.fold(pulse, bits, theta)
    charged = eye_model.Eye(eye.left + charges.half_deficit, eye.right - charges.half_deficit, eye.height_v)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    top.plot(theta - eye.centre, 1e3 * volts.T, color="tab:blue", linewidth=0.4, alpha=0.35)
    sensitivity = params.sensitivity_mv
    for level in (sensitivity, -sensitivity):
        top.axhline(level, color="tab:red", linewidth=0.8)
    for edge in (eye.left, eye.right):
        top.axvline(edge - eye.centre, color="tab:red", linewidth=0.8, linestyle="--")
    for edge in (charged.left, charged.right):
        top.axvline(edge - eye.centre, color="black", linewidth=0.8)
    top.set_ylabel("sampler input (mV)")
    top.set_title(f"PRBS7 eye from the pulse response, {eye.width:.3f} UI at +-{sensitivity:g} mV (dashed),\n"
                  f"{charged.width:.3f} UI less the source deficit (solid); {_label(params)}", fontsize=9)
    phase = np.linspace(eye.left, eye.right, 201)
    bottom.semilogy(phase - eye.centre, np.maximum(eye_model.bathtub(eye, charges.sigma_ui, phase), 1e-30),
                    color="tab:blue", linestyle="--", linewidth=0.8, label="pulse eye")
    bottom.semilogy(phase - eye.centre, np.maximum(eye_model.bathtub(charged, charges.sigma_ui, phase), 1e-30),
                    color="black", label=f"less the source deficit, {2 * charges.half_deficit:.3f} UI")
    bottom.axhline(1e-12, color="gray", linewidth=0.8, linestyle=":")
    bottom.set_ylim(1e-20, 1)
    bottom.set_xlim(-1, 1)
    bottom.set_xlabel("sampling phase from the eye centre (UI)")
    bottom.set_ylabel(f"error rate, {charges.sigma_ui * params.ui_ps:.2f} ps rms")
    bottom.legend(fontsize=7, loc="lower center")
    _save(figure, path)


def tolerance_curve(curve, params, path):
    frequency = np.array([point[0] for point in curve])
    tolerance = np.array([point[1] for point in curve])
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.semilogx(frequency, tolerance, "o-", color="tab:blue", label="narrow mode, 100 ppm, 50 mVpp ripple")
    axis.plot([10e6], [0.2], "v", color="tab:red", label="specification at 10 MHz")
    axis.set_xlabel("sinusoidal jitter frequency (Hz)")
    axis.set_ylabel("tolerance (UIpp)")
    axis.set_ylim(0, 1.2 * max(max(tolerance), 0.2))
    axis.set_title(f"Jitter tolerance at an estimated 1e-12\n{_label(params)}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    _save(figure, path)


def transfer_curve(transfer, params, path):
    """Transfer from every start code, the one with the highest bandwidth drawn heavy."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    relative = transfer.gains_db - transfer.gains_db[:, :1]
    worst = transfer.bandwidth_index
    for index, code in enumerate(transfer.start_codes):
        if index != worst:
            axis.semilogx(transfer.frequencies, relative[index], "-", color="tab:gray", linewidth=0.6, alpha=0.6)
    axis.semilogx(transfer.frequencies, relative[worst], "o-", color="tab:blue",
                  label=f"start code {transfer.start_codes[worst]}, 0.15 UIpp, narrow mode")
    axis.axhline(-3.0, color="gray", linewidth=0.8, linestyle=":")
    axis.axvline(transfer.bandwidth_hz, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"-3 dB at {transfer.bandwidth_hz / 1e3:.1f} kHz, highest of "
                       f"{len(transfer.start_codes)} start codes (gray)")
    axis.set_xlabel("jitter frequency (Hz)")
    axis.set_ylabel("transfer (dB from the lowest frequency)")
    axis.set_title(f"Jitter transfer\n{_label(params)}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    _save(figure, path)


def training_trace(trace, params, path):
    updates = np.arange(len(trace.code))
    shift = next((index for index, mode in enumerate(trace.mode) if mode == "narrow"), None)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(updates, trace.code, ".", markersize=1, color="tab:blue")
    top.set_ylabel("code")
    top.set_ylim(-2, 130)
    bottom.plot(updates, trace.freq, color="tab:blue")
    bottom.axhline(FREQ_LIMIT / (1 << FRACTION_BITS), color="gray", linewidth=0.8, linestyle=":")
    bottom.axhline(-FREQ_LIMIT / (1 << FRACTION_BITS), color="gray", linewidth=0.8, linestyle=":")
    bottom.set_ylabel("frequency register (steps)")
    bottom.set_xlabel("update (12.86 ns)")
    for axis in (top, bottom):
        if shift is not None:
            axis.axvline(shift, color="tab:red", linewidth=0.8, linestyle="--")
    top.set_title(f"Training at 100 ppm: wide acquisition, gear shift at update {shift}\n{_label(params)}", fontsize=9)
    _save(figure, path)
