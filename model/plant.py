"""Bit-level plant: from the interpolator code to the 128 lines the logic captures."""

import math
from pathlib import Path

import numpy as np

from baltrack import bitmap
from model import eye as eye_model
from model.params import Params, load

BITS_PER_WORD = 64
CYCLES_PER_WORD = BITS_PER_WORD // 2
CODES = 128
CLOCK_UI = 2.0
TABLE_STEPS = 512
WAVE_STEPS = 2048
BIT_MAP = Path(__file__).resolve().parents[1] / "doc" / "bit_map.md"

# The logic registers its interpolator lines on the rising edge of wclk and captures the lines on
# the falling edge, so the code given for a word is at the pins half a word before that word's capture.
CODE_LEAD_UI = BITS_PER_WORD / 2

# samplers in time order within one clock period: D1, E1, D0, E0
D1, E1, D0, E0 = range(4)
# order of sampler_offset_mv and phase_shift_ui, as in the parameter file
OFFSET_ORDER = (D0, D1, E0, E1)


class PlantError(ValueError):
    pass


def unwrap_table(values):
    """A crossing table modulo 2 UI, unwrapped so that it rises through one clock period."""
    values = np.mod(np.asarray(values, dtype=float), CLOCK_UI)
    out = np.empty_like(values)
    out[0] = values[0]
    for k in range(1, len(values)):
        step = np.mod(values[k] - out[k - 1] + 1.0, CLOCK_UI) - 1.0
        out[k] = out[k - 1] + step
    wrap = out[0] + CLOCK_UI - out[-1]
    if not 0.0 < wrap < 0.5:
        raise PlantError(f"an interpolator table does not cover one clock period in 128 codes "
                         f"(step from code 127 to 0 is {wrap:.3f} UI)")
    return out


def sampler_phases(params):
    """Sampling instant of D1, E1, D0, E0 for every code, UI into the clock period of the code's turn.

    D1 is the falling edge of clk_d that precedes the rising edge used by D0, because a frame starts
    with D1's bit, and each edge sampler follows its data sampler by about half a UI.
    """
    d0 = unwrap_table(params.clk_d_rise_ui)
    d1 = d0 - np.mod(d0 - params.clk_d_fall_ui, CLOCK_UI)
    e1 = d1 + np.mod(params.clk_e_fall_ui - d1, CLOCK_UI)
    e0 = d0 + np.mod(params.clk_e_rise_ui - d0, CLOCK_UI)
    aperture = params.ps_to_ui(params.aperture_ps)
    return np.stack([d1, e1, d0, e0]) - aperture


def ripple_per_code(codes, values):
    """Ripple sensitivity at every code, the listed codes repeated every 32 and interpolated."""
    listed = np.mod(np.asarray(codes, dtype=float), 32)
    order = np.argsort(listed)
    listed = listed[order]
    values = np.asarray(values, dtype=float)[order]
    x = np.concatenate([listed - 32, listed, listed + 32])
    y = np.concatenate([values, values, values])
    return np.interp(np.mod(np.arange(CODES), 32), x, y)


class BitSource:
    """Bits sent, as +1/-1 by bit index (negative indices allowed)."""

    def __init__(self, pattern):
        self.prbs31 = isinstance(pattern, str) and pattern == "prbs31"
        if self.prbs31:
            self.base = -4096
            self.bits = np.ones(4096, dtype=np.int8)
            self._extend(1 << 16)
        else:
            self.period_bits = eye_model.pattern_bits(pattern)

    def _extend(self, stop):
        # x^31 + x^28 + 1, 28 bits at a time
        have = len(self.bits)
        need = stop - self.base
        if need <= have:
            return
        grow = max(need - have, 1 << 16)
        bits = np.concatenate([self.bits, np.zeros(grow, dtype=np.int8)])
        n = have
        while n < len(bits):
            count = min(28, len(bits) - n)
            bits[n:n + count] = bits[n - 31:n - 31 + count] ^ bits[n - 28:n - 28 + count]
            n += count
        self.bits = bits

    def trim(self, lowest):
        # keep 32768 bits below the lowest one in use, enough for the words still to be checked
        if self.prbs31 and lowest - self.base > (1 << 20):
            drop = lowest - self.base - (1 << 15)
            self.bits = self.bits[drop:]
            self.base += drop

    def bit(self, index):
        index = np.asarray(index, dtype=np.int64)
        if not self.prbs31:
            return self.period_bits[np.mod(index, len(self.period_bits))]
        if index.size:
            if index.min() < self.base:
                raise PlantError("bit index fell behind the PRBS31 buffer")
            self._extend(int(index.max()) + 1)
        return self.bits[index - self.base]

    def window(self, index, span):
        """signs[i, m] of PRBS31 bit index[i] - m, m = 0..span-1."""
        lowest = int(index.min()) - span
        highest = int(index.max())
        if lowest < self.base:
            raise PlantError("bit index fell behind the PRBS31 buffer")
        self._extend(highest + 1)
        signs = 2.0 * self.bits[lowest - self.base:highest - self.base + 1] - 1.0
        return signs[(index - lowest)[:, None] - np.arange(span)[None, :]]


class Plant:
    """Everything between the interpolator code and the 128 lines, one 155.52 MHz word a call.

    ppm > 0 means the data runs faster than the bench clocks. sampler_offset_mv is each sampler's
    threshold in the order D0, D1, E0, E1: a sampler reads 1 when the input exceeds it.
    """

    def __init__(self, params, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, ripple_mvpp=0.0, rj_ps=0.3,
                 sampler_offset_mv=(0.0, 0.0, 0.0, 0.0), dead=False, pattern="prbs7", seed=1,
                 ripple_vdd_mvpp=0.0, ripple_hz=100e6, ripple_phase=0.0, sj_phase=0.0,
                 phase_shift_ui=(0.0, 0.0, 0.0, 0.0), bit_map=None, eye=None):
        if not isinstance(params, Params):
            params = load(params)
        self.params = params
        if len(sampler_offset_mv) != 4 or len(phase_shift_ui) != 4:
            raise PlantError("sampler_offset_mv and phase_shift_ui take four values (D0, D1, E0, E1)")
        for name, value in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz), ("ripple_mvpp", ripple_mvpp),
                            ("rj_ps", rj_ps), ("ripple_vdd_mvpp", ripple_vdd_mvpp), ("ripple_hz", ripple_hz)):
            if not math.isfinite(value):
                raise PlantError(f"{name} is not finite")
        if rj_ps < 0 or sj_uipp < 0 or sj_hz < 0:
            raise PlantError("rj_ps, sj_uipp and sj_hz must not be negative")

        self.dead = dead
        self.source = BitSource(pattern)
        self.rng = np.random.default_rng(seed)
        self.rj_ui = params.ps_to_ui(rj_ps)
        self.epsilon = ppm * 1e-6
        self.sj_amplitude = 0.5 * sj_uipp
        self.sj_per_ui = sj_hz * params.ui_s
        self.sj_phase = sj_phase
        self.ripple_per_ui = ripple_hz * params.ui_s
        self.ripple_phase = ripple_phase
        self.bit_start = params.bit_start_ui

        # samples of one word in time order: 32 clock periods of D1, E1, D0, E0
        self.sampler = np.tile(np.arange(4), CYCLES_PER_WORD)
        self.cycle = np.repeat(np.arange(CYCLES_PER_WORD), 4)
        self.is_data = (self.sampler == D1) | (self.sampler == D0)
        self.is_edge = ~self.is_data
        self.sample_base = 2 * self.cycle
        self.table_base = CODES * self.sampler

        # sampling phase of every sampler at every code, and the ripple's phase amplitude
        phases = sampler_phases(params)
        shift = np.zeros(4)
        thresholds = np.zeros(4)
        for index, sampler in enumerate(OFFSET_ORDER):
            shift[sampler] = phase_shift_ui[index]
            thresholds[sampler] = sampler_offset_mv[index] * 1e-3
        self.phases = (phases + shift[:, None]).ravel()
        self.threshold = thresholds[self.sampler]
        if params.has_ripple:
            vcc = ripple_per_code(params.ripple_codes, params.ripple_vcc_ui_per_mv)
            vdd = ripple_per_code(params.ripple_codes, params.ripple_vdd_ui_per_mv)
            self.ripple_ui = 0.5 * (ripple_mvpp * vcc + ripple_vdd_mvpp * vdd)
        elif ripple_mvpp or ripple_vdd_mvpp:
            raise PlantError("ripple was asked for, but the parameter file gives no ripple figures")
        else:
            self.ripple_ui = np.zeros(CODES)
        self.has_ripple = bool(np.any(self.ripple_ui))

        # which code call each sample sees: the code of call w is at the pins CODE_LEAD_UI before the
        # capture of word w and settles settle_ui later; samples of word w are captured
        # latency.analog_ui after its first
        within = np.tile(np.array([0.0, 0.5, 1.0, 1.5]), CYCLES_PER_WORD) + self.sample_base
        delay = params.latency_analog_ui + params.settle_ui - CODE_LEAD_UI
        lag = np.floor((within - delay) / BITS_PER_WORD).astype(np.int64)
        if np.any(lag > 0):
            raise PlantError("latency.analog_ui and settle_ui are too short: a sample would see the code "
                             "of a word not yet asked for")
        self.lags, self.lag_counts = np.unique(lag, return_counts=True)
        self.max_lag = int(-self.lags.min())

        # input at the sampler
        self.pulse = eye_model.Pulse(params)
        self.eye = eye_model.eye(params, "prbs7") if eye is None else eye
        self.centre = self.eye.centre
        if not self.source.prbs31:
            self._periodic_waveform()
        else:
            self.table = self.pulse.table(TABLE_STEPS)

        # sample index of each line, in the order of the logic's port
        positions = bitmap.read(bit_map or BIT_MAP)
        data_index = np.nonzero(self.is_data)[0]
        edge_index = np.nonzero(self.is_edge)[0]
        order = np.empty(128, dtype=np.int64)
        for n in range(8):
            for b in range(8):
                order[8 * n + b] = data_index[8 * b + positions[f"data{n}"]]
                order[64 + 8 * n + b] = edge_index[8 * b + positions[f"edge{n}"]]
        self.line_order = order

        self.phase_by_code = self.phases.reshape(4, CODES)[self.sampler].T.copy()
        self.sample_grid = self.sample_base * float(WAVE_STEPS)
        self._noise_block = np.zeros((0, 4 * CYCLES_PER_WORD))
        self._noise_row = 0

        self.words = 0
        self.history = []
        self._pending = []
        self.error_words = []
        self.data_errors = 0
        self._last = None

    def _periodic_waveform(self):
        self.wave = eye_model.periodic_waveform(self.pulse, self.source.period_bits, WAVE_STEPS)
        self.wave_period = len(self.source.period_bits)

    # code history

    def _push_code(self, code):
        if isinstance(code, bool) or int(code) != code or not 0 <= int(code) < CODES:
            raise PlantError(f"code {code!r} is not a whole number from 0 to 127")
        code = int(code)
        if not self.history:
            self.history.append(code)
            return
        previous = self.history[-1]
        step = (code - previous % CODES + CODES // 2) % CODES - CODES // 2
        self.history.append(previous + step)
        if len(self.history) > 64 + self.max_lag:
            del self.history[:-(self.max_lag + 1)]

    # one word

    def word(self, code):
        """The 128 lines of the next word, as the logic captures them, for the code it puts out now."""
        self._push_code(code)
        last = len(self.history) - 1
        applied = [self.history[max(last + lag, 0)] for lag in self.lags]

        # instants as a whole number of UI for the word and a local part for each sample
        turns, code = divmod(applied[0], CODES)
        first = 2 * CYCLES_PER_WORD * self.words + 2 * turns
        if applied.count(applied[0]) == len(applied):
            local = self.sample_base
            grid = self.sample_grid
            fraction = self.phase_by_code[code]
            codes = None
        else:
            unwrapped = np.repeat(applied, self.lag_counts)
            codes = unwrapped & (CODES - 1)
            local = self.sample_base + 2 * ((unwrapped >> 7) - turns)
            grid = local * float(WAVE_STEPS)
            fraction = self.phases[self.table_base + codes]
        if self.has_ripple:
            ripple = self.ripple_ui[code] if codes is None else self.ripple_ui[codes]
            cycles = (self.ripple_per_ui * first) % 1.0 + self.ripple_per_ui * (local + fraction)
            fraction = fraction + ripple * np.sin(2 * np.pi * cycles + self.ripple_phase)

        # position in the data, UI from the start of bit 0 at the source
        if self.sj_amplitude:
            cycles = (self.sj_per_ui * first) % 1.0 + self.sj_per_ui * (local + fraction)
            fraction = fraction - self.sj_amplitude * np.sin(2 * np.pi * cycles + self.sj_phase)
        position = fraction - self.bit_start
        if self.epsilon:
            drift = first * self.epsilon
            whole_drift = math.floor(drift)
            position = position * (1.0 + self.epsilon) + ((drift - whole_drift) + self.epsilon * local)
            first += whole_drift

        noisy = position + self._noise() if self.rj_ui else position
        decision = self._decide(first, local, grid, noisy)
        self._last = (first, local, position, decision)
        self._pending.append(self._last)
        if len(self._pending) >= 256:
            self._flush()
        self.words += 1

        lines = decision[self.line_order]
        return int.from_bytes(np.packbits(lines, bitorder="little").tobytes(), "little")

    def _noise(self):
        if self._noise_row >= len(self._noise_block):
            self._noise_block = self.rj_ui * self.rng.standard_normal((256, 4 * CYCLES_PER_WORD))
            self._noise_row = 0
        row = self._noise_block[self._noise_row]
        self._noise_row += 1
        return row

    def _decide(self, first, local, grid, position):
        """Decisions for samples at first + local + position UI into the data."""
        if self.dead:
            return 0.0 > self.threshold
        if not self.source.prbs31:
            # the waveform repeats every pattern period, so index it modulo that, rounding to the grid
            size = len(self.wave)
            lead = (first % self.wave_period) * WAVE_STEPS + 0.5 + 4 * size
            index = (position * WAVE_STEPS + (grid + lead)).astype(np.int64) % size
            return self.wave[index] > self.threshold
        phase = position - self.pulse.start
        shift = np.floor(phase)
        n = first + local + shift.astype(np.int64)
        q = np.minimum(np.rint((phase - shift) * TABLE_STEPS).astype(np.int64), TABLE_STEPS)
        signs = self.source.window(n, self.pulse.span)
        volts = self.pulse.offset + np.einsum("ij,ij->i", self.table[q], signs)
        self.source.trim(int(n.min()) - self.pulse.span - 64)
        return volts > self.threshold

    # what the data samplers did

    def _theta(self, first, local, position):
        """Data samplers' phase from the nearest eye centre, and the bit whose centre that is."""
        whole = np.asarray(first)[..., None] + local[..., self.is_data]
        offset = position[..., self.is_data] - self.centre
        nearest = np.floor(offset + 0.5)
        return offset - nearest, whole + nearest.astype(np.int64)

    def _flush(self):
        if not self._pending:
            return
        first = np.array([entry[0] for entry in self._pending], dtype=np.int64)
        local = np.stack([entry[1] for entry in self._pending])
        position = np.stack([entry[2] for entry in self._pending])
        decision = np.stack([entry[3] for entry in self._pending])
        _, intended = self._theta(first, local, position)
        wrong = np.count_nonzero(decision[:, self.is_data] != self.source.bit(intended), axis=1)
        self.error_words.extend(int(count) for count in wrong)
        self.data_errors += int(wrong.sum())
        self._pending = []

    @property
    def phase_error_ui(self):
        """Sampling phase of D0 less the eye centre, last bit of the last word, without random jitter."""
        if self._last is None:
            return 0.0
        theta, _ = self._theta(*self._last[:3])
        return float(theta[-1])

    def data_theta(self):
        """Phase of each data sample of the last word from its eye centre, without random jitter."""
        theta, _ = self._theta(*self._last[:3])
        return theta

    def last_bits(self):
        """Data and edge decisions of the last word, in time order."""
        decision = self._last[3]
        return decision[self.is_data].astype(np.uint8), decision[self.is_edge].astype(np.uint8)

    def errors(self, data_bits=None):
        """Data decisions that differ from the bit sent, over the last data_bits bits (all by default)."""
        self._flush()
        if data_bits is None:
            return self.data_errors
        words = int(math.ceil(data_bits / BITS_PER_WORD))
        return int(sum(self.error_words[-words:])) if words else 0
