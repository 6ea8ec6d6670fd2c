"""Pulse response, folded eye, horizontal eye edges and bathtub."""

import math
from dataclasses import dataclass

import numpy as np

from baltrack.prbs import prbs7

Q_1E12 = 7.034  # Gaussian tail at 1e-12 (one side)


class EyeError(ValueError):
    pass


class Pulse:
    """Pulse response h(tau), tau in UI after the start of the bit at the source.

    The waveform at the sampler input is offset_v + sum_j a_j h(y - j), y in UI from the start of bit 0.
    """

    def __init__(self, params):
        self.dt = params.pulse_dt_ui
        self.start = params.pulse_start_ui
        self.volts = np.asarray(params.pulse_volts, dtype=float)
        self.offset = params.pulse_offset_v
        self.stop = self.start + self.dt * (len(self.volts) - 1)
        self.span = int(math.ceil(self.stop - self.start)) + 1

    def __call__(self, tau):
        tau = np.asarray(tau, dtype=float)
        return np.interp(tau, self.start + self.dt * np.arange(len(self.volts)), self.volts, left=0.0, right=0.0)

    def table(self, steps=512):
        """h(start + phase + m) on a grid of phase = q/steps, q = 0..steps, m = 0..span-1."""
        phase = np.arange(steps + 1) / steps
        cursor = np.arange(self.span)
        return self(self.start + phase[:, None] + cursor[None, :])

    def peak_ui(self):
        """Middle of the main lobe, where the pulse is above half its peak."""
        high = np.nonzero(self.volts >= 0.5 * np.max(self.volts))[0]
        peak = int(np.argmax(self.volts))
        low = peak
        while low - 1 in high:
            low -= 1
        top = peak
        while top + 1 in high:
            top += 1
        return self.start + self.dt * 0.5 * (low + top)


def pattern_bits(pattern):
    """One period of a periodic pattern as 0/1 bits."""
    if isinstance(pattern, str):
        if pattern == "prbs7":
            return np.array(prbs7(127), dtype=np.int8)
        if pattern == "clock":
            return np.array([1, 0], dtype=np.int8)
        raise EyeError(f"unknown pattern {pattern!r}")
    bits = np.asarray(pattern, dtype=np.int64)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("a pattern is a list of at least two 0/1 bits")
    return bits.astype(np.int8)


def periodic_waveform(pulse, bits, steps):
    """Waveform over one period of a pattern repeated forever, at y = m / steps, m = 0..len(bits) steps - 1."""
    period = len(bits)
    size = period * steps
    first = int(math.ceil(pulse.start * steps))
    kernel = pulse(np.arange(first, int(math.floor(pulse.stop * steps)) + 1) / steps)
    extended = np.zeros(size + len(kernel))
    for index, bit in enumerate(bits):
        extended[index * steps:index * steps + len(kernel)] += (2.0 * bit - 1.0) * kernel
    volts = np.zeros(size)
    for start in range(0, len(extended), size):
        chunk = extended[start:start + size]
        volts[:len(chunk)] += chunk
    return pulse.offset + np.roll(volts, first)


def transitions(pulse, bits, steps=1024):
    """Threshold crossings of the periodic waveform: times in UI from the start of bit 0, and slopes in V/UI."""
    volts = periodic_waveform(pulse, bits, steps)
    above = volts > 0
    change = np.nonzero(above != np.roll(above, -1))[0]
    if len(change) == 0:
        raise EyeError("the pattern never crosses the threshold")
    v0 = volts[change]
    v1 = volts[(change + 1) % len(volts)]
    times = (change + v0 / (v0 - v1)) / steps
    return times, np.abs(v1 - v0) * steps


def fold(pulse, bits, theta):
    """Waveform at y = j + theta for every bit j of one pattern period, repeated forever.

    Returns volts[j, i] for theta[i].
    """
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    period = len(signs)
    cursors = np.arange(-pulse.span - 1, pulse.span + 2)
    volts = np.full((period, len(theta)), pulse.offset)
    for k in cursors:
        # bit j - k contributes h(theta + k)
        contribution = pulse(np.asarray(theta) + k)
        if not np.any(contribution):
            continue
        volts += np.roll(signs, k)[:, None] * contribution[None, :]
    return volts


@dataclass(frozen=True)
class Eye:
    left: float     # theta where the eye opens, UI after the bit start at the source
    right: float    # theta where it closes
    height_v: float  # smallest margin at the centre, beyond the sensitivity

    @property
    def width(self):
        return self.right - self.left

    @property
    def centre(self):
        return 0.5 * (self.left + self.right)


def margin(params, pattern="prbs7", theta=None, resolution=256):
    """Worst margin over the pattern, volts beyond the sampler sensitivity, against theta.

    pattern "worst" gives the peak-distortion bound over every possible pattern.
    """
    pulse = Pulse(params)
    if theta is None:
        peak = pulse.peak_ui()
        theta = peak + np.arange(-1.5 * resolution, 1.5 * resolution + 1) / resolution
    theta = np.asarray(theta, dtype=float)
    sensitivity = params.sensitivity_mv * 1e-3
    if isinstance(pattern, str) and pattern == "worst":
        main = pulse(theta)
        isi = np.zeros_like(theta)
        for k in range(-pulse.span - 1, pulse.span + 2):
            if k:
                isi += np.abs(pulse(theta + k))
        return theta, main - isi - abs(pulse.offset) - sensitivity
    bits = pattern_bits(pattern)
    volts = fold(pulse, bits, theta)
    signs = 2.0 * bits.astype(float) - 1.0
    return theta, np.min(signs[:, None] * volts, axis=0) - sensitivity


def eye(params, pattern="prbs7", resolution=256):
    """Horizontal eye at the threshold plus or minus the sampler sensitivity, from the pulse response."""
    theta, worst = margin(params, pattern, resolution=resolution)
    peak = Pulse(params).peak_ui()
    near = np.abs(theta - peak) <= 0.5
    best = int(np.argmax(np.where(near, worst, -np.inf)))
    if worst[best] <= 0:
        raise EyeError(f"the eye is closed for pattern {pattern if isinstance(pattern, str) else 'given'}")
    low = best
    while low > 0 and worst[low - 1] > 0:
        low -= 1
    high = best
    while high < len(theta) - 1 and worst[high + 1] > 0:
        high += 1
    if low == 0 or high == len(theta) - 1:
        raise EyeError("the eye does not close within 1.5 UI of the pulse peak")
    left = _zero(theta[low - 1], theta[low], worst[low - 1], worst[low])
    right = _zero(theta[high], theta[high + 1], worst[high], worst[high + 1])
    return Eye(left, right, float(worst[best]))


def _zero(x0, x1, y0, y1):
    return x0 + (x1 - x0) * (-y0) / (y1 - y0)


def pulse_eye_width_ui(params, pattern="prbs7"):
    """Width over which every bit of the pattern clears the threshold by the sensitivity, no jitter."""
    return eye(params, pattern).width


def source_deficit_ui(params, pulse_eye=None):
    """How much wider the pulse's PRBS7 eye is than the source waveform's own eye, or 0."""
    width = eye(params, "prbs7").width if pulse_eye is None else pulse_eye.width
    return max(0.0, width - params.source_eye_ui)


def eye_width_ui(params):
    """The model's eye: the pulse's PRBS7 eye less what the linear pulse misses of the source."""
    pulse_eye = eye(params, "prbs7")
    return pulse_eye.width - source_deficit_ui(params, pulse_eye)


def crossing_slope_v_per_ui(params, pattern="prbs7"):
    """Mean slope of the data transitions where they cross the threshold."""
    _, slopes = transitions(Pulse(params), pattern_bits(pattern))
    return float(np.mean(slopes))


def bathtub(eye_edges, sigma_ui, theta, transition_density=0.5):
    """Error rate against sampling phase for Gaussian jitter of sigma_ui on both eye edges."""
    theta = np.asarray(theta, dtype=float)
    left = (theta - eye_edges.left) / max(sigma_ui, 1e-12)
    right = (eye_edges.right - theta) / max(sigma_ui, 1e-12)
    tail = 0.5 * np.array([math.erfc(x / math.sqrt(2)) for x in left]) + \
        0.5 * np.array([math.erfc(x / math.sqrt(2)) for x in right])
    return transition_density * np.minimum(tail, 1.0)
