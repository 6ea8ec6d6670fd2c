"""Jitter tolerance on the bit-level loop, jitter transfer on the phase-only loop."""

import math
from dataclasses import dataclass

import numpy as np

from model import eye as eye_model
from model import loop
from model.plant import CLOCK_UI, CODES, CYCLES_PER_WORD, E0, E1, Plant, sampler_phases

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
TRANSFER_SETTLE_UPDATES = 50_000
TRANSFER_MEASURE_UPDATES = 300_000
TRANSFER_START_CODES = (0, 16, 32, 48, 64, 80, 96, 112)
TRANSFER_BLOCK = 4096
TOLERANCE_STEPS = 10
WARMUP_UPDATES = 300
MEASURE_UPDATES = 4000
CURVE_MEASURE_UPDATES = 1800


class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    """Static charges against each side of the eye, UI."""
    half_eye: float        # half the PRBS7 eye at the sensitivity, from the pulse response
    half_deficit: float    # half of what the pulse's eye exceeds the source waveform's own eye by
    half_window: float     # half the sampler's setup plus hold
    random: float          # Q(1e-12) x sigma
    spacing: float         # data-to-edge spacing error, a static offset of the data samplers
    offset: float          # sampler offset row's limit through the crossing slope
    sigma_ui: float
    eye: eye_model.Eye

    @property
    def static(self):
        return self.half_deficit + self.half_window + self.random + self.spacing + self.offset


def charged_rj_ps(params):
    """The larger of the assumed 0.3 ps and the noise deck's figure, or 0.3 ps without one."""
    return RJ_ASSUMED_PS if params.rj_rms_ps is None else max(RJ_ASSUMED_PS, params.rj_rms_ps)


def charged_spacing_ui(params):
    """The larger of the spacing row's limit and the spacing bench's figure with mismatch, if given."""
    if params.spacing_mismatch_ui is None:
        return SPACING_LIMIT_UI
    return max(SPACING_LIMIT_UI, params.spacing_mismatch_ui)


def budget(params, rj_ps=None):
    """rj_ps defaults to charged_rj_ps."""
    eye = eye_model.eye(params, "prbs7")
    sigma = params.ps_to_ui(charged_rj_ps(params) if rj_ps is None else rj_ps)
    slope = eye_model.crossing_slope_v_per_ui(params, "prbs7")
    return Budget(
        half_eye=0.5 * eye.width,
        half_deficit=0.5 * eye_model.source_deficit_ui(params, eye),
        half_window=0.5 * params.ps_to_ui(params.window_ps),
        random=eye_model.Q_1E12 * sigma,
        spacing=charged_spacing_ui(params),
        offset=OFFSET_LIMIT_MV * 1e-3 / slope,
        sigma_ui=sigma,
        eye=eye,
    )


def require_measured(params, what):
    """Tolerance and transfer rest on the noise and ripple decks' figures, so a file without them is refused."""
    missing = [name for name, given in (("noise", params.has_noise), ("ripple", params.has_ripple)) if not given]
    if missing:
        raise JitterError(f"{params.path}: {what} cannot run without the measured {' and '.join(missing)} "
                          f"figures, which the file does not give")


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
    require_measured(params, "the jitter tolerance")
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


def vote_model(params, sigma_ui=None, crossings=None):
    """Vote tables of the phase-only loop, for the charged random jitter and the pattern's crossings."""
    if sigma_ui is None:
        sigma_ui = params.ps_to_ui(charged_rj_ps(params))
    if crossings is None:
        crossings = loop.crossing_offsets(params)
    return loop.VoteModel(crossings, sigma_ui)


def transfer_point(params, sj_hz, start_codes=None, amplitude_uipp=TRANSFER_UIPP, offsets=None,
                   periods=None, settle_periods=2, kp_shift=6, ki_shift=18,
                   latency=None, sigma_ui=None, crossings=None, votes=None, seed=1, table=True):
    """Complex transfer from input jitter to the code's phase at one frequency, one value a start code.

    The loop runs once an update on the phase alone: the vote comes from the edge samplers' error
    against the crossings of the pattern, and the code moves the edge samplers by the interpolator
    tables. Each start code runs offsets times, locked with the input placed offset/offsets of a
    step past the code, and its complex transfer is the mean over those runs. Every run is one lane
    of the arrays below, and the lanes step together.
    """
    start_codes = TRANSFER_START_CODES if start_codes is None else tuple(start_codes)
    if not start_codes or any(isinstance(c, bool) or int(c) != c or not 0 <= c < CODES for c in start_codes):
        raise JitterError(f"start codes {start_codes!r} must be whole codes from 0 to 127")
    if latency is None:
        latency = loop.latency_updates(params)
    if votes is None:
        votes = vote_model(params, sigma_ui, crossings)
    update_s = loop.UPDATE_BITS * params.ui_s
    period_updates = 1.0 / (sj_hz * update_s)
    periods = TRANSFER_PERIODS if periods is None else periods
    offsets = TRANSFER_OFFSETS if offsets is None else offsets
    settle = min(int(math.ceil(settle_periods * period_updates)), TRANSFER_SETTLE_UPDATES)
    # whole periods, because the output's mean is taken out and the input's is not
    periods = min(periods, max(1, int(TRANSFER_MEASURE_UPDATES // period_updates)))
    count = int(round(periods * period_updates))
    total = settle + count
    omega = 2 * math.pi * sj_hz * update_s
    amplitude = 0.5 * amplitude_uipp
    resolution = votes.resolution

    # edge samplers' phase against the code unwrapped over two turns either side, in vote table steps
    if table:
        phase_of_code = edge_phase_table(params) - edge_phase_table(params)[0]
    else:
        phase_of_code = np.arange(CODES) * loop.STEP_UI
    turns = np.arange(-2, 3)
    unwrapped = (phase_of_code[None, :] + CLOCK_UI * turns[:, None]).ravel() / resolution
    centre_code = 2 * CODES

    # The vote is +1 when mean + spread z > 0 for a standard normal z, that is when z exceeds
    # -mean / spread. Beyond the table's ends, padded by two UI, the vote is certain.
    mean = np.array(votes.mean)
    spread = np.array(votes.spread)
    if np.any((mean == 0) & (spread == 0)):
        raise JitterError("the vote table holds an exact tie, which the transfer run does not model")
    with np.errstate(divide="ignore", invalid="ignore"):
        threshold = np.where(spread > 0, -mean / spread, np.where(mean > 0, -np.inf, np.inf))
    pad = int(round(2.0 / resolution))
    threshold[0], threshold[-1] = -np.inf, np.inf
    threshold = np.concatenate([np.full(pad, -np.inf), threshold, np.full(pad, np.inf)])

    # one lane a start code and input offset
    codes = np.repeat(np.array(start_codes, dtype=np.int64), offsets)
    lanes = len(codes)
    base = phase_of_code[codes] + np.tile((np.arange(offsets) + 0.5) / offsets, len(start_codes)) * loop.STEP_UI
    lane_offset = (votes.span - base) / resolution + 0.5 + pad
    jitter_in = amplitude * np.sin(omega * np.arange(total)) / resolution

    # registers as the logic keeps them, but with the phase unwrapped, which gives the same code
    # modulo 128 and counts the turns
    shift = loop.FRACTION_BITS
    kp = 1 << (shift - kp_shift)
    ki = 1 << (shift - ki_shift) if ki_shift is not None else 0
    proportional = np.array([-kp, kp], dtype=np.int64)
    integral = np.array([-ki, ki], dtype=np.int64)
    limit = loop.FREQ_LIMIT
    phase = (codes + centre_code) << shift
    freq = np.zeros(lanes, dtype=np.int64)
    depth = latency + 1
    pending = np.tile(phase >> shift, (depth, 1))
    rng = np.random.default_rng(seed)

    sums = np.zeros(lanes, dtype=complex)
    level = np.zeros(lanes)
    for first in range(0, total, TRANSFER_BLOCK):
        stop = min(total, first + TRANSFER_BLOCK)
        rows = stop - first
        normals = rng.standard_normal((rows, lanes))
        ahead = lane_offset[None, :] - jitter_in[first:stop, None]
        where = np.empty((rows, lanes))
        # the frequency register saturates only if it can reach its limit within this block
        saturate = ki and np.max(np.abs(freq)) + rows * ki >= limit
        for row in range(rows):
            slot = (first + row) % depth

            # vote against the crossings, then the registers as the logic does them
            np.add(unwrapped[pending[slot]], ahead[row], out=where[row])
            up = (normals[row] > threshold[where[row].astype(np.intp)]).view(np.uint8)
            phase += freq
            phase += proportional[up]
            if ki:
                freq += integral[up]
                if saturate:
                    np.clip(freq, -limit, limit, out=freq)
            np.right_shift(phase, shift, out=pending[slot])

        # A lane that left the vote table with its padding fails the run. A code that left the
        # unwrapped table would have put it far outside, so that is caught here too.
        if np.min(where) < 0 or np.max(where) >= len(threshold):
            raise JitterError(f"the transfer run at {sj_hz:g} Hz left the vote table")
        sampled = where - ahead

        # Fourier coefficient at the tone, after the settling
        skip = max(0, settle - first)
        n = np.arange(first + skip, stop)
        sums += np.exp(-1j * omega * n) @ sampled[skip:]
        level += np.sum(sampled[skip:], axis=0)

    n = np.arange(settle, total)
    basis = np.exp(-1j * omega * n)
    reference = np.sum(amplitude * np.sin(omega * n) * basis)
    lane_gain = (sums - level / count * np.sum(basis)) * resolution / reference
    return lane_gain.reshape(len(start_codes), offsets).mean(axis=1)


@dataclass(frozen=True)
class Transfer:
    """Jitter transfer at each start code, gains_db[code index, frequency index]."""
    frequencies: tuple
    start_codes: tuple
    gains_db: np.ndarray
    bandwidths_hz: np.ndarray
    peaking_db: np.ndarray

    @property
    def bandwidth_index(self):
        return int(np.argmax(self.bandwidths_hz))

    @property
    def peaking_index(self):
        return int(np.argmax(self.peaking_db))

    @property
    def bandwidth_hz(self):
        """Highest -3 dB frequency of any start code."""
        return float(self.bandwidths_hz[self.bandwidth_index])

    @property
    def peaking(self):
        """Highest peaking of any start code, dB."""
        return float(self.peaking_db[self.peaking_index])


def transfer(params, frequencies=None, start_codes=None, **options):
    """Gains in dB, -3 dB bandwidth and peaking against the lowest frequency, at each start code."""
    require_measured(params, "the jitter transfer")
    frequencies = tuple(TRANSFER_HZ if frequencies is None else frequencies)
    start_codes = tuple(TRANSFER_START_CODES if start_codes is None else start_codes)
    if "votes" not in options:
        options["votes"] = vote_model(params, options.pop("sigma_ui", None), options.pop("crossings", None))
    points = np.array([transfer_point(params, f, start_codes=start_codes, **options) for f in frequencies])
    gains = 20 * np.log10(np.abs(points.T))
    relative = gains - gains[:, :1]
    return Transfer(
        frequencies=frequencies,
        start_codes=start_codes,
        gains_db=gains,
        bandwidths_hz=np.array([bandwidth_3db(frequencies, row) for row in relative]),
        peaking_db=np.maximum(0.0, np.max(relative, axis=1)),
    )


def bandwidth_3db(frequencies, relative_db):
    """First fall through -3 dB, interpolated on a log frequency axis; inf if it never falls."""
    for index in range(1, len(frequencies)):
        if relative_db[index] <= -3.0:
            f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            g0, g1 = relative_db[index - 1], relative_db[index]
            return math.exp(f0 + (f1 - f0) * (-3.0 - g0) / (g1 - g0))
    return math.inf
