"""Self-checking cases of cdr_logic, with its loop closed around the model's plant."""

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (COMMAND, CONTROL, FRACTION, FREQUENCY, IDENTITY, MODE_AUTO, MODE_HOLD,
                     MODE_NARROW, MODE_WIDE, PHASE, PRBS_CHECKED, PRBS_ERRORS, STATUS, WORD_PS, Lane,
                     decode_lines, expected_lines, make_plant, ppm_steps, recovered_stream)

OUTPUTS = ["reg_rdata", "rx_clock", "rx_data", "rx_edges", "phase_sign_i", "phase_sign_q",
           "phase_cell", "lock", "loss_of_signal", "cal_fail"]
EXCURSION_UI = 0.25
TRACKED_UPDATES = 50_000
ACQUIRE_LIMIT = 20_000
LOCK_LIMIT = 30_000

# With the frequency register on its limit, wide gain ends only by its time-out, so cal_fail
# comes at the earliest after bias 1,024 + density 1 + 5 x (wide 12,288 + retrain 1) = 62,470.
CAL_FAIL_EARLIEST = 62_470

RECOVERED_PORTS = ["rx_clock", "rx_data", "rx_edges"]
RECOVERED_UPDATES = 200


def record(name, **figures):
    folder = os.environ.get("LOGIC_RESULTS")
    if folder:
        with open(os.path.join(folder, f"{name}.json"), "w") as handle:
            json.dump(figures, handle, indent=1)


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count += sum(text.count(symbol) for symbol in "xzuw-")
    return count


def check_clean(lane):
    assert not lane.line_faults, f"interpolator lines differ from the code: {lane.line_faults[:3]}"
    assert lane.largest_move <= 3, f"the code moved {lane.largest_move} steps in one update"


async def lock_from_reset(lane, limit=LOCK_LIMIT):
    updates = await lane.run(limit, lambda: lane.lock == 1)
    assert updates is not None, f"no lock within {limit} updates (state {lane.state})"
    return updates


async def acquire_and_track(dut, ppm, seed):
    """Auto mode from reset: gear shift, lock, then 50,000 updates within 0.25 UI."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=ppm, seed=seed)

    shift = await lane.run(ACQUIRE_LIMIT, lambda: lane.state == "narrow")
    assert shift is not None, f"no gear shift within {ACQUIRE_LIMIT} updates (state {lane.state})"

    worst = 0.0
    first_lock = None
    states = set()
    count = 0

    def track():
        nonlocal worst, first_lock, count
        count += 1
        worst = max(worst, abs(lane.plant.phase_error_ui))
        states.add(lane.state)
        if first_lock is None and lane.lock:
            first_lock = count
        return False

    await lane.run(TRACKED_UPDATES, track)
    freq_steps = lane.freq / FRACTION
    record(f"lock_{ppm:+.0f}ppm".replace("+0ppm", "0ppm"), gear_shift_update=shift,
           lock_after_shift=first_lock, worst_phase_error_ui=worst, freq_steps=freq_steps,
           expected_freq_steps=ppm_steps(ppm), largest_move=lane.largest_move)
    dut._log.info("shift at %d, lock %s after, worst phase error %.3f UI, freq %.4f steps",
                  shift, first_lock, worst, freq_steps)

    check_clean(lane)
    assert shift >= 3072 + 1024, f"gear shift after {shift} updates, before the 3,072 of wide gain"
    assert first_lock is not None, "no lock in narrow gain"
    assert lane.lock and not lane.cal_fail and not lane.loss_of_signal
    assert states <= {"narrow", "locked"}, f"left tracking: {sorted(states)}"
    assert worst <= EXCURSION_UI, f"phase excursion {worst:.3f} UI after the gear shift"
    assert abs(freq_steps - ppm_steps(ppm)) <= 0.05 * abs(ppm_steps(100)), \
        f"frequency register {freq_steps:.4f} steps against {ppm_steps(ppm):.4f}"


@cocotb.test()
async def reset_outputs(dut):
    """Every output is known during and after reset."""
    dut.rst_n.value = 0
    dut.lines.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    await Timer(1, unit="ns")
    during = unknown_bits(dut)

    lane = Lane(dut)
    await lane.start()
    await lane.run(4)
    after = unknown_bits(dut)

    record("reset", unknown_during_reset=during, unknown_after_reset=after)
    folder = os.environ.get("LOGIC_RESULTS")
    if folder:
        with open(os.path.join(folder, "reset_unknown_outputs"), "w") as handle:
            handle.write(f"{during + after}\n")
    assert during == 0, f"{during} output bits unknown during reset"
    assert after == 0, f"{after} output bits unknown after reset"
    assert decode_lines(int(dut.phase_sign_i.value), int(dut.phase_sign_q.value),
                        dut.phase_cell.value.to_unsigned()) == 0


@cocotb.test()
async def registers(dut):
    """Control fields read back, status and loop registers read through the port."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=100.0, seed=11)

    assert await lane.read(IDENTITY) == 0xB7C00001
    assert await lane.read(CONTROL) == 0
    status = await lane.read(STATUS)
    assert status & 0x7 == 0, f"status {status:#x} after reset"

    for value in (0x01, 0x02, 0x03, 0x10, 0x20, 0x31, 0x00):
        lane.write(CONTROL, value | 0xFFFFFFC0)
        assert await lane.read(CONTROL) == value, f"CONTROL {value:#x} did not read back"

    # read-only registers ignore writes
    lane.write(FREQUENCY, 0x12345)
    lane.write(PHASE, 0x12345)
    await lane.run(4000)
    phase = await lane.read(PHASE)
    inside = dut.u_loop.phase.value.to_unsigned()
    apart = (phase - inside) % (1 << 27)
    assert phase != 0x12345 and min(apart, (1 << 27) - apart) < (8 << 20), \
        f"PHASE reads {phase:#x}, register holds {inside:#x}"

    lane.write(CONTROL, MODE_HOLD)
    await lane.run(4)
    held = lane.freq
    assert await lane.read(FREQUENCY) == held & 0xFFFFFFFF
    assert await lane.read(PHASE) == dut.u_loop.phase.value.to_unsigned()
    status = await lane.read(STATUS)
    assert (status >> 8) & 0xF == 8, f"state field {status >> 8 & 0xF} in a manual mode"

    for mode in (MODE_WIDE, MODE_NARROW):
        lane.write(CONTROL, mode)
        await lane.run(2)
        assert int(dut.u_sequencer.narrow.value) == (mode == MODE_NARROW)
        assert int(dut.u_sequencer.freeze.value) == 0
    check_clean(lane)


@cocotb.test()
async def phase_code_walk(dut):
    """Every code, up and down, one cell line a step, signs as the code table."""
    lane = Lane(dut)
    await lane.start()

    # steps are refused outside hold mode, also while the sequencer holds the loop
    lane.write(COMMAND, 0x08)
    await lane.run(4)
    assert lane.code == 0, "a step command moved the code in auto mode"

    lane.write(CONTROL, MODE_HOLD)
    await lane.run(4)

    faults = []
    for direction, command in ((1, 0x08), (-1, 0x10)):
        for _ in range(128):
            before = expected_lines(lane.code)
            lane.write(COMMAND, command)
            await lane.run(3)
            code = lane.code
            after = (int(dut.phase_sign_i.value), int(dut.phase_sign_q.value),
                     dut.phase_cell.value.to_unsigned())
            moved_cells = bin(before[2] ^ after[2]).count("1")
            crossing = (code % 32 == 0) if direction > 0 else (code % 32 == 31)
            sign_moves = (before[0] != after[0]) + (before[1] != after[1])
            if after != expected_lines(code) or moved_cells != 1 or sign_moves != int(crossing):
                faults.append((direction, code, moved_cells, sign_moves))
    record("phase_code_walk", faults=len(faults), final_code=lane.code)
    assert not faults, f"{len(faults)} bad steps, first {faults[:4]}"
    assert lane.code == 0
    check_clean(lane)


@cocotb.test()
async def acquire_plus_100ppm(dut):
    """Auto mode at +100 ppm."""
    await acquire_and_track(dut, 100.0, seed=1)


@cocotb.test()
async def acquire_0ppm(dut):
    """Auto mode at 0 ppm."""
    await acquire_and_track(dut, 0.0, seed=2)


@cocotb.test()
async def acquire_minus_100ppm(dut):
    """Auto mode at -100 ppm."""
    await acquire_and_track(dut, -100.0, seed=3)


@cocotb.test()
async def cal_fail_270ppm(dut):
    """270 ppm is beyond the frequency register, so training must end in cal_fail until restarted."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=270.0, seed=4)
    locked = False
    narrow_updates = 0
    first_narrow = None

    # narrow gain at the limit would slip, so the gear must stay in wide for the whole case
    def gear():
        nonlocal narrow_updates, first_narrow
        if int(dut.u_sequencer.narrow.value):
            narrow_updates += 1
            if first_narrow is None:
                first_narrow = lane.words // 2
        return False

    def watch():
        nonlocal locked
        gear()
        locked |= bool(lane.lock)
        return lane.cal_fail == 1

    updates = await lane.run(90_000, watch)
    record("cal_fail_270ppm", cal_fail_update=updates, earliest_cal_fail=CAL_FAIL_EARLIEST,
           retrains=lane.retrains, locked=locked, narrow_updates=narrow_updates,
           first_narrow_update=first_narrow)
    assert updates is not None, f"no cal_fail in 90,000 updates (state {lane.state})"
    assert narrow_updates == 0, \
        f"narrow gain for {narrow_updates} updates from update {first_narrow}, with the frequency register on its limit"
    assert updates >= CAL_FAIL_EARLIEST, \
        f"cal_fail at update {updates}, before the {CAL_FAIL_EARLIEST} that five wide time-outs take"
    assert lane.retrains == 4 and not locked and not lane.lock
    await lane.run(2000, gear)
    assert lane.cal_fail == 1 and lane.state == "cal_fail", "cal_fail did not hold"
    status = await lane.read(STATUS)
    assert status & 0x4 and (status >> 5) & 0x7 == 4 and (status >> 8) & 0xF == 7, \
        f"STATUS {status:#x} in cal_fail"

    lane.write(COMMAND, 0x01)
    await lane.run(4, gear)
    assert lane.cal_fail == 0 and lane.state in ("density", "wide"), "restart did not leave cal_fail"
    assert narrow_updates == 0, f"narrow gain for {narrow_updates} updates in or after cal_fail"
    check_clean(lane)


@cocotb.test()
async def dead_input(dut):
    """Loss of signal freezes the frequency register, and lock returns with the data."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=-100.0, seed=5, sampler_offset_mv=(-4.0, 4.0, -4.0, 4.0))
    await lock_from_reset(lane)
    await lane.run(1000)
    before = lane.freq

    lane.plant.dead = True
    asserted = await lane.run(200, lambda: lane.loss_of_signal == 1)
    assert asserted is not None, "no loss of signal in 200 updates of a dead input"
    at_loss = lane.freq
    changes = 0

    def frozen():
        nonlocal changes
        changes += lane.freq != at_loss
        return False

    await lane.run(5000, frozen)
    assert not lane.lock, "lock held through a dead input"

    lane.plant.dead = False
    retrain = None
    retrain_freq = None
    count = 0

    # The clear lands one clock after the step changes, and the register is read once an
    # update, so it is taken one update into the retrain, where one wide-gain vote may sit on it.
    def relock():
        nonlocal retrain, retrain_freq, count
        count += 1
        if retrain is None and lane.state == "wide":
            retrain = count
        elif retrain is not None and retrain_freq is None:
            retrain_freq = lane.freq
        return lane.lock == 1

    back = await lane.run(LOCK_LIMIT, relock)
    record("dead_input", loss_after=asserted, freq_before=before, freq_at_loss=at_loss,
           freq_changes_while_dead=changes, retrain_after=retrain, freq_at_retrain=retrain_freq,
           relock_after=back, freq_steps=lane.freq / FRACTION)
    assert changes == 0, f"frequency register moved in {changes} updates of a dead input"
    assert abs(at_loss - before) <= 8 * (1 << 11), "frequency register ran before loss of signal"
    assert retrain is not None, "no retrain after the data returned"
    assert abs(retrain_freq) <= 1 << 11, \
        f"frequency register at {retrain_freq} when the retrain began, not cleared"
    assert back is not None, "no lock after the data returned"
    assert abs(lane.freq / FRACTION - ppm_steps(-100)) <= 0.05 * abs(ppm_steps(100))
    assert not lane.cal_fail
    check_clean(lane)


@cocotb.test()
async def retrain_after_loss_of_lock(dut):
    """A step from +100 to 0 ppm drops lock, retrains and locks again."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=100.0, seed=6)
    await lock_from_reset(lane)
    await lane.run(1000)

    lane.plant = make_plant(ppm=0.0, seed=7)
    lost = await lane.run(5000, lambda: lane.lock == 0)
    assert lost is not None, "lock held through a 100 ppm step"
    retrains = 0

    def relock():
        nonlocal retrains
        retrains = max(retrains, lane.retrains)
        return lane.lock == 1

    back = await lane.run(LOCK_LIMIT, relock)
    record("retrain_after_loss_of_lock", lost_after=lost, relock_after=back, retrains=retrains,
           freq_steps=lane.freq / FRACTION)
    assert back is not None, "no lock after the retrain"
    assert retrains >= 1, "lock returned without a retrain"
    assert not lane.cal_fail and lane.retrains == 0
    assert abs(lane.freq / FRACTION - ppm_steps(0)) <= 0.05 * abs(ppm_steps(100))
    check_clean(lane)


@cocotb.test()
async def hold_mode(dut):
    """Hold freezes code and frequency; auto mode then trains and locks again."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=100.0, seed=8)
    await lock_from_reset(lane)

    lane.write(CONTROL, MODE_HOLD)
    await lane.run(4)
    code, freq = lane.code, lane.freq
    moved = 0

    def still():
        nonlocal moved
        moved += (lane.code != code) + (lane.freq != freq)
        return False

    await lane.run(3000, still)
    lane.write(CONTROL, MODE_AUTO)
    back = await lane.run(LOCK_LIMIT, lambda: lane.lock == 1)
    record("hold_mode", moves_in_hold=moved, relock_after=back)
    assert moved == 0, f"code or frequency moved {moved} times in hold"
    assert back is not None, "no lock after returning to auto"
    check_clean(lane)


async def prbs_case(dut, pattern, long_pattern, seed):
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=0.0, seed=seed, pattern=pattern)
    lane.write(CONTROL, MODE_AUTO | (0x10 if long_pattern else 0))
    await lock_from_reset(lane)
    await lane.run(200)
    assert int(dut.u_prbs.sync.value) == 1, "checker not in sync on clean data"

    lane.write(COMMAND, 0x02)
    await lane.run(4)
    natural = lane.plant.errors()
    injected = 0
    for update in range(1500):
        if update % 7 == 3:
            flips = 1 + update % 3
            mask = 0
            for index in range(flips):
                mask |= 1 << ((update * 37 + index * 11) % 64)
            lane.flip[lane.words + 1] = mask
            injected += flips
        await lane.run(1)
    await lane.run(10)
    errors = await lane.read(PRBS_ERRORS)
    checked = await lane.read(PRBS_CHECKED)
    natural = lane.plant.errors() - natural
    record(f"prbs_{pattern}", injected=injected, counted=errors, updates_checked=checked,
           plant_errors=natural)
    assert natural == 0, f"the plant made {natural} errors of its own"
    assert errors == injected, f"{errors} errors counted, {injected} injected"
    assert checked >= 1500, f"only {checked} updates checked"
    return lane


@cocotb.test()
async def prbs7_errors(dut):
    """PRBS7 on the recovered data with bit errors injected in the lines."""
    lane = await prbs_case(dut, "prbs7", False, seed=9)
    check_clean(lane)


@cocotb.test()
async def prbs31_errors(dut):
    """PRBS31 on the recovered data, then the generator in loopback with injected errors."""
    lane = await prbs_case(dut, "prbs31", True, seed=10)

    lane.write(CONTROL, MODE_AUTO | 0x30)
    await lane.run(8)
    lane.write(COMMAND, 0x02)
    await lane.run(4)
    for _ in range(5):
        lane.write(COMMAND, 0x04)
        await lane.run(3)
    await lane.run(6)
    errors = await lane.read(PRBS_ERRORS)
    record("prbs_loopback", injected=5, counted=errors)
    assert errors == 5, f"loopback counted {errors} of 5 injected errors"
    check_clean(lane)


@cocotb.test()
async def recovered_data(dut):
    """After lock every data bit and edge sample leaves in time order, timed by a 77.76 MHz clock."""
    missing = [name for name in RECOVERED_PORTS if not hasattr(dut, name)]
    assert not missing, f"cdr_logic has no output {', '.join(missing)}"
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=100.0, seed=12, pattern="prbs31")
    await lock_from_reset(lane)

    # record from a few updates ahead, so the first update shown was sent while recording
    lane.sent = []
    await lane.run(4)
    cycles = []

    async def watch(count):
        for _ in range(count):
            await RisingEdge(dut.wclk)
            await ReadOnly()
            cycles.append((round(get_sim_time(unit="ps")), int(dut.rx_clock.value),
                           dut.rx_data.value.to_unsigned(), dut.rx_edges.value.to_unsigned()))

    watcher = cocotb.start_soon(watch(2 * RECOVERED_UPDATES))
    dropped = await lane.run(RECOVERED_UPDATES, lambda: lane.lock == 0)
    await watcher

    sent_data = "".join(data for data, _ in lane.sent)
    sent_edges = "".join(edges for _, edges in lane.sent)
    result = recovered_stream(cycles, sent_data, sent_edges)
    record("recovered_data", **result)
    dut._log.info("%d of %d updates shown in order from bit %s, clock periods %s ps, high %s, low %s",
                  result["matched"], result["updates"], result["offset"], result["periods_ps"],
                  result["high_ps"], result["low_ps"])

    assert dropped is None, f"lock dropped {dropped} updates into the window"
    assert result["updates"] >= RECOVERED_UPDATES - 2, f"only {result['updates']} clock rises"
    assert result["offset"] is not None, "the first update shown is not among the bits sent"
    assert result["offset"] % 64 == 0, f"updates start at bit {result['offset']}, inside a word"
    assert result["matched"] == result["updates"], \
        f"update {result['first_miss']} is not the next 128 bits sent"
    assert result["periods_ps"] == [2 * WORD_PS] and result["high_ps"] == result["low_ps"] == [WORD_PS], \
        f"clock periods {result['periods_ps']} ps, high {result['high_ps']}, low {result['low_ps']}"
    assert result["changes_off_falling_edge"] == 0, \
        f"outputs changed {result['changes_off_falling_edge']} times away from the clock's falling edge"
    check_clean(lane)
