"""phase_code alone: every code and every move of one to three codes either way."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from harness import WORD_PS, expected_lines


async def show(dut, code):
    dut.code.value = code
    await RisingEdge(dut.wclk)
    await RisingEdge(dut.wclk)
    return int(dut.sign_i.value), int(dut.sign_q.value), dut.cells.value.to_unsigned()


@cocotb.test()
async def phase_code_moves(dut):
    """Cell lines moved equal codes moved, and signs flip only at quadrant crossings."""
    Clock(dut.wclk, WORD_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.code.value = 0
    await Timer(2 * WORD_PS, unit="ps")
    dut.rst_n.value = 1

    faults = []
    for start in range(128):
        before = await show(dut, start)
        if before != expected_lines(start):
            faults.append(("table", start))
        for move in (1, 2, 3, -1, -2, -3):
            await show(dut, start)
            end = (start + move) % 128
            after = await show(dut, end)
            cells = bin(before[2] ^ after[2]).count("1")
            crossings = sum(1 for step in range(abs(move))
                            if ((start + (step + 1 if move > 0 else -step)) % 32) == 0)
            signs = (before[0] != after[0]) + (before[1] != after[1])
            if cells != abs(move) or signs != crossings:
                faults.append((start, move, cells, signs))
    assert not faults, f"{len(faults)} bad moves, first {faults[:4]}"
