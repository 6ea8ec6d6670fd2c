"""Jitter tolerance on the bit-level loop, jitter transfer on the phase-only loop."""

import math
from dataclasses import dataclass

import numpy as np

from model import eye as eye_model
from model import loop
from model.plant import CODES, CYCLES_PER_WORD, E0, E1, Plant, sampler_phases

RJ_ASSUMED_PS = 0.3
SPACING_LIMIT_UI = 0.03
OFFSET_LIMIT_MV = 10.0
RIPPLE_MVPP = 50.0
RIPPLE_HZ = 100e6
PPM = 100.0
TRANSFER_UIPP = 0.15
TRANSFER_OFFSETS = 8
TRANSFER_HZ = (1e3, 3e3, 10e3, 30e3, 50e3, 60e3, 72e3, 85e3, 100e3, 120e3, 150e3, 300e3)
TRANSFER_PERIODS = 20
TOLERANCE_STEPS = 10
WARMUP_UPDATES = 300
MEASURE_UPDATES = 4000
CURVE_MEASURE_UPDATES = 1800


@dataclass(frozen=True)
class Budget:
    """Static charges against each side of the eye, UI."""
    half_eye: float        # half the PRBS7 eye at the sensitivity, from the pulse response
    half_window: float     # half the sampler's setup plus hold
    random: float          # Q(1e-12) x sigma
    spacing: float         # spacing row's limit, a static offset of the data samplers
    offset: float          # sampler offset row's limit through the crossing slope
    sigma_ui: float
    eye: eye_model.Eye

    @property
    def static(self):
        return self.half_window + self.random + self.spacing + self.offset


def budget(params, rj_ps=None):
    """rj_ps defaults to the larger of the assumed 0.3 ps and the noise bench's figure."""
    eye = eye_model.eye(params, "prbs7")
    sigma = params.ps_to_ui(max(RJ_ASSUMED_PS, params.rj_rms_ps) if rj_ps is None else rj_ps)
    slope = eye_model.crossing_slope_v_per_ui(params, "prbs7")
    return Budget(
        half_eye=0.5 * eye.width,
        half_window=0.5 * params.ps_to_ui(params.window_ps),
        random=eye_model.Q_1E12 * sigma,
        spacing=SPACING_LIMIT_UI,
        offset=OFFSET_LIMIT_MV * 1e-3 / slope,
        sigma_ui=sigma,
        eye=eye,
    )


def ripple_phase_against(sj_hz, ripple_hz, sj_phase=0.0):
    """Ripple phase that moves the samplers against the data at the positive peak of the jitter."""
    return 1.5 * math.pi - ripple_hz / sj_hz * (0.5 * math.pi - sj_phase)


def tolerance_run(params, sj_uipp, sj_hz, ppm=PPM, ripple_mvpp=RIPPLE_MVPP, static_ui=None,
                  seed=1, warmup=None, measure=None, phase_shift_ui=(0.0, 0.0, 0.0, 0.0), charges=None):
    """Worst margin of the data samplers over a narrow-mode run, after every static charge.

    The loop starts as a long lock leaves it and runs warmup updates without the sinusoidal jitter.
    The jitter then starts at a zero crossing, with the ripple set against its positive peak, and
    the margin is taken over measure updates (at least two jitter periods) after one more period.
    """
    charges = budget(params) if charges is None else charges
    static_ui = charges.static if static_ui is None else static_ui
    warmup = WARMUP_UPDATES if warmup is None else warmup
    measure = MEASURE_UPDATES if measure is None else measure
    plant = Plant(params, ppm=ppm, sj_hz=sj_hz, ripple_mvpp=ripple_mvpp, rj_ps=charges.sigma_ui * params.ui_ps,
                  seed=seed, phase_shift_ui=phase_shift_ui, eye=charges.eye)
    closed = loop.ClosedLoop(plant, loop.locked_filter(plant, ppm))
    closed.run(warmup)

    settle = 0
    if sj_hz:
        period_updates = 1.0 / (sj_hz * loop.UPDATE_BITS * params.ui_s)
        settle = int(math.ceil(period_updates))
        measure = max(measure, int(math.ceil(2 * period_updates)))
        start_ui = 2 * CYCLES_PER_WORD * plant.words + 2 * (plant.history[-1] // CODES)
        plant.sj_phase = -2 * math.pi * ((plant.sj_per_ui * start_ui) % 1.0)
        plant.sj_amplitude = 0.5 * sj_uipp
        plant.ripple_phase = ripple_phase_against(sj_hz, RIPPLE_HZ, plant.sj_phase)
    closed.run(settle)
    edges = (plant.eye.left - plant.centre, plant.eye.right - plant.centre)
    trace = closed.run(measure, eye_edges=edges)
    return trace.worst_margin_ui - static_ui, plant


def tolerance(params, sj_hz=10e6, high=1.0, steps=None, **options):
    """Largest sinusoidal jitter (UIpp) whose run keeps a positive margin, by bisection in a fixed count.

    Returns the tolerance, the margin with no sinusoidal jitter, and whether high itself passed.
    """
    steps = TOLERANCE_STEPS if steps is None else steps
    if "charges" not in options:
        options["charges"] = budget(params)
    margin, _ = tolerance_run(params, 0.0, sj_hz, **options)
    if margin <= 0:
        return 0.0, margin, False
    top, _ = tolerance_run(params, high, sj_hz, **options)
    if top > 0:
        return high, margin, True
    low = 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        trial, _ = tolerance_run(params, middle, sj_hz, **options)
        if trial > 0:
            low = middle
        else:
            high = middle
    return low, margin, False


# jitter transfer

def edge_phase_table(params):
    """Mean phase of the two edge samplers against unwrapped code, UI."""
    phases = sampler_phases(params)
    return 0.5 * (phases[E1] + phases[E0])


def transfer_point(params, sj_hz, amplitude_uipp=TRANSFER_UIPP, offsets=None,
                   periods=None, settle_periods=2, kp_shift=6, ki_shift=18,
                   latency=None, sigma_ui=None, crossings=None, seed=1, table=True):
    """Complex transfer from input jitter to the code's phase at one frequency, averaged over input offsets.

    The loop runs once an update on the phase alone: the vote comes from the edge samplers' error
    against the crossings of the pattern, and the code moves the edge samplers by the interpolator
    tables. Each run starts locked, with the input placed offset/offsets of a step past a code.
    """
    if latency is None:
        latency = loop.latency_updates(params)
    if sigma_ui is None:
        sigma_ui = params.ps_to_ui(max(RJ_ASSUMED_PS, params.rj_rms_ps))
    if crossings is None:
        crossings = loop.crossing_offsets(params)
    votes = loop.VoteModel(crossings, sigma_ui)
    update_s = loop.UPDATE_BITS * params.ui_s
    period_updates = 1.0 / (sj_hz * update_s)
    periods = TRANSFER_PERIODS if periods is None else periods
    offsets = TRANSFER_OFFSETS if offsets is None else offsets
    settle = int(math.ceil(settle_periods * period_updates))
    count = int(round(periods * period_updates))
    if table:
        phase_of_code = (edge_phase_table(params) - edge_phase_table(params)[0]).tolist()
    else:
        phase_of_code = [k * loop.STEP_UI for k in range(CODES)]
    omega = 2 * math.pi * sj_hz * update_s
    amplitude = 0.5 * amplitude_uipp
    total = settle + count
    jitter_in = (amplitude * np.sin(omega * np.arange(total))).tolist()
    rng = np.random.default_rng(seed)

    # vote table, inlined below for speed
    mean, spread, span, resolution, last = votes.mean, votes.spread, votes.span, votes.resolution, votes.last
    kp = 1 << (loop.FRACTION_BITS - kp_shift)
    ki = 1 << (loop.FRACTION_BITS - ki_shift) if ki_shift is not None else 0
    limit = loop.FREQ_LIMIT
    mask = loop.PHASE_MASK
    shift = loop.FRACTION_BITS
    start_code = 64

    result = 0j
    for offset in range(offsets):
        base = phase_of_code[start_code] + (offset + 0.5) / offsets * loop.STEP_UI
        normals = rng.standard_normal(total).tolist()
        phase = start_code << shift
        freq = 0
        pending = [phase] * (latency + 1)
        turns = 0
        last_code = start_code
        output = [0.0] * total
        for update in range(total):
            # phase of the code at the samplers, unwrapped over turns of the code
            code = pending[update] >> shift
            step = code - last_code
            if step > 64:
                turns -= 1
            elif step < -64:
                turns += 1
            last_code = code
            sampled = phase_of_code[code] + 2.0 * turns
            output[update] = sampled

            # vote against the crossings, then the registers as the logic does them
            index = int((sampled - base - jitter_in[update] + span) / resolution + 0.5)
            if index <= 0:
                decision = 1
            elif index >= last:
                decision = -1
            else:
                value = mean[index] + spread[index] * normals[update]
                decision = (value > 0) - (value < 0)
            phase = (phase + decision * kp + freq) & mask
            freq += decision * ki
            if freq > limit:
                freq = limit
            elif freq < -limit:
                freq = -limit
            pending.append(phase)
        measured = np.array(output[settle:])
        n = np.arange(settle, total)
        basis = np.exp(-1j * omega * n)
        reference = np.sum(amplitude * np.sin(omega * n) * basis)
        result += np.sum((measured - np.mean(measured)) * basis) / reference
    return result / offsets


def transfer(params, frequencies=None, **options):
    """Gain in dB at each frequency, the -3 dB bandwidth and the peaking against the lowest frequency."""
    frequencies = TRANSFER_HZ if frequencies is None else frequencies
    if "crossings" not in options:
        options["crossings"] = loop.crossing_offsets(params)
    gains = np.array([20 * math.log10(abs(transfer_point(params, f, **options))) for f in frequencies])
    relative = gains - gains[0]
    bandwidth = bandwidth_3db(frequencies, relative)
    peaking = float(max(0.0, np.max(relative)))
    return gains, bandwidth, peaking


def bandwidth_3db(frequencies, relative_db):
    """First fall through -3 dB, interpolated on a log frequency axis; inf if it never falls."""
    for index in range(1, len(frequencies)):
        if relative_db[index] <= -3.0:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            g0, g1 = relative_db[index - 1], relative_db[index]
            return math.exp(f0 + (f1 - f0) * (-3.0 - g0) / (g1 - g0))
    return math.inf
