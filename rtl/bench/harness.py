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
