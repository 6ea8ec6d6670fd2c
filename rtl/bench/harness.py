"""The RTL with the plant closed around it, one 155.52 MHz word at a time."""

import os

from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

WORD_PS = 6430          # 155.52 MHz word strobe, rounded to the 1 ps grid
STEPS_PER_UPDATE_PPM = 128 * 64 * 1e-6  # frequency register, in code steps, for 1 ppm
FRACTION = 1 << 20

CONTROL, COMMAND, STATUS, PHASE, FREQUENCY, PRBS_ERRORS, PRBS_CHECKED = range(7)
IDENTITY = 0xF
MODE_AUTO, MODE_WIDE, MODE_NARROW, MODE_HOLD = range(4)
STATE_NAMES = ["bias", "density", "wide", "narrow", "locked", "retrain", "los_wait",
               "cal_fail", "manual"]

# sign lines of each quadrant as (sign_i, sign_q)
QUADRANT_SIGNS = [(0, 0), (1, 0), (1, 1), (0, 1)]


def expected_lines(code):
    """Sign and cell lines for a code, straight from the interpolator code table."""
    quadrant, position = divmod(code, 32)
    if quadrant in (0, 2):
        cells = sum(1 << j for j in range(32) if j < position)
    else:
        cells = sum(1 << j for j in range(32) if j >= position)
    sign_i, sign_q = QUADRANT_SIGNS[quadrant]
    return sign_i, sign_q, cells


CODE_OF_LINES = {expected_lines(code): code for code in range(128)}


def decode_lines(sign_i, sign_q, cells):
    """The code that a set of interpolator lines stands for, or None if it is no code."""
    return CODE_OF_LINES.get((sign_i, sign_q, cells))


class OutputError(ValueError):
    pass


def bit_string(value, width=128):
    """An output word as '0' and '1' in time order, bit 0 first."""
    if not 0 <= value < 1 << width:
        raise OutputError(f"{value:#x} does not fit in {width} bits")
    return format(value, f"0{width}b")[::-1]


def recovered_stream(cycles, sent_data, sent_edges, width=128):
    """The recovered outputs judged against the bits sent.

    cycles holds (time_ps, clock, data, edges), read once a wclk cycle after its rising edge.
    sent_data and sent_edges are the bits on the lines in time order, as '0' and '1'. Each rising
    edge of the clock shows one update, which must be the next width bits of both streams.
    """
    if len(cycles) < 3:
        raise OutputError(f"{len(cycles)} cycles sampled, too few to see a clock")
    if len(sent_data) != len(sent_edges) or not set(sent_data + sent_edges) <= {"0", "1"}:
        raise OutputError("the bits sent are garbled or of unequal length")
    for time, clock, data, edges in cycles:
        if clock not in (0, 1):
            raise OutputError(f"clock reads {clock!r} at {time} ps")
        bit_string(data, width)
        bit_string(edges, width)

    # clock edges, and output changes anywhere but at a falling edge
    rises, falls, stray = [], [], 0
    for index in range(1, len(cycles)):
        before, now = cycles[index - 1], cycles[index]
        if (before[1], now[1]) == (0, 1):
            rises.append(index)
        elif (before[1], now[1]) == (1, 0):
            falls.append(index)
        if before[2:] != now[2:] and (before[1], now[1]) != (1, 0):
            stray += 1
    times = [cycle[0] for cycle in cycles]
    periods = sorted({times[b] - times[a] for a, b in zip(rises, rises[1:])})
    transitions = sorted([(index, 1) for index in rises] + [(index, 0) for index in falls])
    spans = list(zip(transitions, transitions[1:]))
    high = sorted({times[b] - times[a] for (a, level), (b, _) in spans if level == 1})
    low = sorted({times[b] - times[a] for (a, level), (b, _) in spans if level == 0})

    # updates shown at the rising edges, placed in the streams sent
    shown = [(bit_string(cycles[index][2], width), bit_string(cycles[index][3], width)) for index in rises]
    offset = None
    if shown:
        at = sent_data.find(shown[0][0])
        while at >= 0 and sent_edges[at:at + width] != shown[0][1]:
            at = sent_data.find(shown[0][0], at + 1)
        offset = at if at >= 0 else None
    matched = 0
    first_miss = None
    for number, (data, edges) in enumerate(shown):
        at = None if offset is None else offset + width * number
        if at is not None and sent_data[at:at + width] == data and sent_edges[at:at + width] == edges:
            matched += 1
        elif first_miss is None:
            first_miss = number
    return {"updates": len(shown), "matched": matched, "offset": offset, "first_miss": first_miss,
            "periods_ps": periods, "high_ps": high, "low_ps": low, "changes_off_falling_edge": stray}


def load_params(path=None):
    from model.params import load
    return load(path or os.environ.get("LOGIC_PARAMS", "tests/cases/model_params_tt.json"))


def make_plant(**options):
    from model.plant import Plant
    return Plant(load_params(), **options)


def ppm_steps(ppm):
    """Frequency register that tracks an offset; data faster than the clocks lowers the code."""
    return -ppm * STEPS_PER_UPDATE_PPM


class Lane:
    def __init__(self, dut):
        self.dut = dut
        self.rise = RisingEdge(dut.wclk)
        self.code_next = dut.u_loop.code_next
        self.freq_signal = dut.u_loop.freq
        self.state_signal = dut.u_sequencer.state
        self.plant = None
        self.code = 0
        self.words = 0
        self.line_faults = []
        self.largest_move = 0
        self.flip = {}
        self.writes = []
        self.check_lines = True
        self.sent = None

    async def start(self):
        Clock(self.dut.wclk, WORD_PS, unit="ps").start()
        await self.reset()

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.lines.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        await Timer(3 * WORD_PS, unit="ps")
        await self.rise
        dut.rst_n.value = 1

        # the logic leaves reset two rising edges after rst_n
        for _ in range(3):
            await self.rise
        self.code = 0
        self.words = 0
        self.flip = {}
        self.writes = []

    # one word: check the lines of the last word, take the next code, drive the plant's word
    async def word(self):
        dut = self.dut
        await self.rise
        if self.check_lines:
            shown = decode_lines(int(dut.phase_sign_i.value), int(dut.phase_sign_q.value),
                                 dut.phase_cell.value.to_unsigned())
            if shown != self.code and len(self.line_faults) < 20:
                self.line_faults.append((self.words, self.code, shown))
        code = self.code_next.value.to_unsigned()
        move = min((code - self.code) % 128, (self.code - code) % 128)
        self.largest_move = max(self.largest_move, move)
        self.code = code

        if self.writes:
            address, value = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0

        value = self.plant.word(code) if self.plant is not None else 0
        if self.sent is not None and self.plant is not None:
            data, edges = self.plant.last_bits()
            self.sent.append(((data + 48).tobytes().decode(), (edges + 48).tobytes().decode()))
        value ^= self.flip.pop(self.words, 0)
        dut.lines.value = value
        self.words += 1

    async def run(self, updates, observe=None):
        """Run whole updates; stop early and return the update count when observe() is true."""
        for count in range(updates):
            await self.word()
            await self.word()
            if observe is not None and observe():
                return count + 1
        return None

    def write(self, address, value):
        self.writes.append((address, value))

    async def read(self, address):
        while self.writes:
            await self.word()
        self.dut.reg_addr.value = address
        await self.word()
        await self.word()
        await self.word()
        return self.dut.reg_rdata.value.to_unsigned()

    @property
    def freq(self):
        return self.freq_signal.value.to_signed()

    @property
    def state(self):
        return STATE_NAMES[self.state_signal.value.to_unsigned()]

    @property
    def lock(self):
        return int(self.dut.lock.value)

    @property
    def loss_of_signal(self):
        return int(self.dut.loss_of_signal.value)

    @property
    def cal_fail(self):
        return int(self.dut.cal_fail.value)

    @property
    def retrains(self):
        return self.dut.u_sequencer.retrains.value.to_unsigned()
