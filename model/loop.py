"""Loop arithmetic of the logic, and the loop closed around the plant."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.plant import BITS_PER_WORD, CODE_LEAD_UI, CODES, E0

# the logic's own pipeline: the code from update u's vote is put out from update u + 1 + this
# (doc/logic.md, "Pipeline and latency")
LOGIC_PIPELINE_UPDATES = 1

UPDATE_BITS = 128
WORDS_PER_UPDATE = UPDATE_BITS // BITS_PER_WORD
STEP_UI = 1.0 / 64
FRACTION_BITS = 20
PHASE_MASK = (1 << 27) - 1
FREQ_LIMIT = 2 << FRACTION_BITS

# kp_shift, ki_shift: Kp = 2^-kp_shift and Ki = 2^-ki_shift steps an update
GAINS = {"wide": (0, 9), "narrow": (6, 18)}


def alexander(data, edge, previous_data, previous_edge):
    """Early and late counts over the bit pairs of one update.

    data and edge are the update's bits in time order; edge[k] lies between data[k] and data[k + 1].
    The first pair straddles the update boundary, using the previous update's last data and edge bits.
    """
    bits = np.concatenate([[previous_data], data]).astype(np.int8)
    samples = np.concatenate([[previous_edge], edge[:-1]]).astype(np.int8)
    change = bits[:-1] != bits[1:]
    early = int(np.count_nonzero(change & (samples == bits[:-1])))
    late = int(np.count_nonzero(change & (samples == bits[1:])))
    return early, late


def vote(early, late):
    """+1 raises the code (delays a clock that samples early), -1 lowers it."""
    return (early > late) - (late > early)


def saturate(freq):
    return max(-FREQ_LIMIT, min(FREQ_LIMIT, freq))


class LoopFilter:
    """Phase (unsigned, 7.20) and frequency (signed, saturating at 2 steps) registers."""

    def __init__(self, mode="narrow", phase=0, freq=0):
        self.mode = mode
        self.phase = phase & PHASE_MASK
        self.freq = saturate(freq)

    @property
    def mode(self):
        return self._mode

    @mode.setter
    def mode(self, mode):
        if mode not in GAINS and mode != "hold":
            raise ValueError(f"unknown loop mode {mode!r}")
        self._mode = mode

    @property
    def code(self):
        return self.phase >> FRACTION_BITS

    def update(self, vote, freeze=False):
        if self.mode == "hold" or freeze:
            return self.code
        kp_shift, ki_shift = GAINS[self.mode]
        self.phase = (self.phase + (vote << (FRACTION_BITS - kp_shift)) + self.freq) & PHASE_MASK
        self.freq = saturate(self.freq + (vote << (FRACTION_BITS - ki_shift)))
        return self.code


def freq_for_ppm(ppm):
    """Frequency register that cancels an offset of ppm (data faster for ppm > 0)."""
    return int(round(-ppm * 1e-6 * UPDATE_BITS / STEP_UI * (1 << FRACTION_BITS)))


def centre_code(plant):
    """Code, with its fraction, that puts E0 half a UI from the eye centre, where the loop will lock it."""
    position = plant.phases.reshape(4, CODES)[E0] - 0.5 - plant.bit_start
    offset = np.mod(position - plant.centre + 0.5, 1.0) - 0.5
    code = int(np.argmin(np.abs(offset)))
    direction = 1 if offset[code] < 0 else -1
    slope = (offset[(code + direction) % CODES] - offset[code]) * direction
    return code - offset[code] / slope if slope > 0 else float(code)


def locked_filter(plant, ppm, mode="narrow"):
    """Loop registers as a long lock would leave them: frequency for the offset, E0 half a UI from the eye centre.

    The register leads the samplers by the pipeline and by the plant's own lag of calls, so it is
    placed that far along the frequency ramp.
    """
    filter_ = LoopFilter(mode, freq=freq_for_ppm(ppm))
    plant_lag = -float(np.sum(plant.lags * plant.lag_counts)) / np.sum(plant.lag_counts) / WORDS_PER_UPDATE
    lead = LOGIC_PIPELINE_UPDATES + plant_lag
    start = centre_code(plant) * (1 << FRACTION_BITS) + lead * filter_.freq
    filter_.phase = int(round(start)) & PHASE_MASK
    return filter_


def latency_updates(params):
    """Loop latency of the phase-only loop, rounded up to whole updates.

    The code from update u's vote is at the pins CODE_LEAD_UI before the capture of the first word
    of update u + 1 + LOGIC_PIPELINE_UPDATES, which is 2.5 words after the capture of update u's last
    word, and settles settle_ui later. The phase-only loop uses it from update u + 1 + latency.
    """
    delay = LOGIC_PIPELINE_UPDATES + (params.latency_analog_ui + params.settle_ui - CODE_LEAD_UI) / UPDATE_BITS
    return max(0, int(math.ceil(delay)))


@dataclass
class Trace:
    code: list = field(default_factory=list)
    freq: list = field(default_factory=list)
    mode: list = field(default_factory=list)
    worst_margin_ui: float = math.inf
    early: int = 0
    late: int = 0


class ClosedLoop:
    """The logic's loop around the bit-level plant, run an update at a time.

    The code from update u's vote is put out during the words of update u + 1 + LOGIC_PIPELINE_UPDATES,
    and the plant adds the analog latency and the settling.
    """

    def __init__(self, plant, filter_):
        self.plant = plant
        self.filter = filter_
        self.update_index = 0
        # codes already in the pipeline follow the frequency register, as they would after a long lock
        lead = LOGIC_PIPELINE_UPDATES + 1
        self.outputs = [((filter_.phase + (index - lead + 1) * filter_.freq) & PHASE_MASK) >> FRACTION_BITS
                        for index in range(lead)]
        self.previous_data = 0
        self.previous_edge = 0

    def run(self, updates, trace=None, schedule=None, eye_edges=None):
        """eye_edges (left, right), relative to the eye centre, asks for the worst margin of the data
        samples, without random jitter, in trace.worst_margin_ui."""
        trace = Trace() if trace is None else trace
        plant = self.plant
        for _ in range(updates):
            if schedule is not None:
                self.filter.mode = schedule(self.update_index, self.filter)
            code = self.outputs[-(LOGIC_PIPELINE_UPDATES + 1)]
            data = []
            edge = []
            for _ in range(WORDS_PER_UPDATE):
                plant.word(code)
                word_data, word_edge = plant.last_bits()
                data.append(word_data)
                edge.append(word_edge)
                if eye_edges is not None:
                    theta = plant.data_theta()
                    worst = float(np.min(np.minimum(theta - eye_edges[0], eye_edges[1] - theta)))
                    trace.worst_margin_ui = min(trace.worst_margin_ui, worst)
            data = np.concatenate(data)
            edge = np.concatenate(edge)
            early, late = alexander(data, edge, self.previous_data, self.previous_edge)
            self.previous_data, self.previous_edge = data[-1], edge[-1]
            self.outputs.append(self.filter.update(vote(early, late)))
            if len(self.outputs) > 64:
                del self.outputs[:-(LOGIC_PIPELINE_UPDATES + 2)]
            trace.early += early
            trace.late += late
            trace.code.append(self.filter.code)
            trace.freq.append(self.filter.freq / (1 << FRACTION_BITS))
            trace.mode.append(self.filter.mode)
            self.update_index += 1
        return trace


def run_with_plant(plant, filter_, updates, measure_from=0, schedule=None, eye_edges=None):
    """Runs the loop from the filter's registers; margins and counts from update measure_from on."""
    closed = ClosedLoop(plant, filter_)
    trace = Trace()
    if measure_from:
        closed.run(measure_from, trace=Trace(), schedule=schedule)
    return closed.run(updates - measure_from, trace=trace, schedule=schedule, eye_edges=eye_edges), closed


# phase-only loop for jitter transfer

def crossing_offsets(params, pattern="prbs7"):
    """Where each transition of one pattern period crosses the threshold, UI from their median."""
    from model.eye import Pulse, pattern_bits, transitions

    times, _ = transitions(Pulse(params), pattern_bits(pattern))
    reference = np.angle(np.mean(np.exp(2j * np.pi * times))) / (2 * np.pi)
    offsets = np.mod(times - reference + 0.5, 1.0) - 0.5
    return offsets - np.median(offsets)


class VoteModel:
    """Vote tables of the phase-only loop against the edge samplers' phase error.

    Each transition crosses at its own offset (inter-symbol interference) and random jitter of
    sigma smears it. For an error e on a grid of resolution over -span to span (the edge samplers'
    phase less the crossing, positive when the clock is late), mean[i] and spread[i] give the mean
    and standard deviation of early minus late over the transitions of an update. The vote is the
    sign of mean + spread z with z a standard normal draw, a normal approximation of the counts.
    """

    def __init__(self, offsets, sigma_ui, transitions=64, span=0.5, resolution=1e-4):
        offsets = np.asarray(offsets, dtype=float)
        self.resolution = resolution
        self.span = span
        grid = np.arange(-span, span + resolution / 2, resolution)
        if sigma_ui > 0:
            from scipy.special import ndtr
            p_early = ndtr((offsets[None, :] - grid[:, None]) / sigma_ui)
        else:
            p_early = (offsets[None, :] > grid[:, None]).astype(float)
        scale = transitions / len(offsets)
        self.mean = (scale * np.sum(2 * p_early - 1, axis=1)).tolist()
        self.spread = np.sqrt(scale * np.sum(4 * p_early * (1 - p_early), axis=1)).tolist()
        self.last = len(self.mean) - 1
