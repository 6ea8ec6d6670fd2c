"""Training of cdr_logic on the model's plant at 0 ppm, from reset in auto mode."""

import collections
import csv
import json
import os

import cocotb

from harness import FRACTION, Lane, make_plant

LOCK_LIMIT = 30_000
SETTLED_UPDATES = 1_000


@cocotb.test()
async def train(dut):
    """Lock, then take the most common code over 1,000 updates."""
    lane = Lane(dut)
    await lane.start()
    lane.plant = make_plant(ppm=0.0, seed=1)
    trace = []

    def step():
        trace.append((len(trace) + 1, lane.code, lane.freq / FRACTION, lane.state, lane.lock))
        return lane.lock == 1

    lock_updates = await lane.run(LOCK_LIMIT, step)
    codes = []
    if lock_updates is not None:
        def settled():
            step()
            codes.append(lane.code)
            return False

        await lane.run(SETTLED_UPDATES, settled)

    out = os.environ["TRAIN_OUT"]
    with open(os.path.join(out, "training_trace.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["update", "code", "freq_steps", "state", "lock"])
        writer.writerows(trace)
    result = {"lock_updates": lock_updates, "line_faults": len(lane.line_faults),
              "code": collections.Counter(codes).most_common(1)[0][0] if codes else None}
    with open(os.path.join(out, "training.json"), "w") as handle:
        json.dump(result, handle)
    assert lock_updates is not None, f"no lock within {LOCK_LIMIT} updates"
    assert not lane.line_faults, "interpolator lines differ from the code"
