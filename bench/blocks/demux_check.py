#!/usr/bin/env python3
"""Bit-for-bit check of the demux_1to2 and demux_1to4 testbench waveforms.

The decks write the source bit line, the clock and every output as
differential voltages with wrdata. Each output is sampled half a clock period
after it settles and compared with the input bit it must hold. A sample whose
differential level is below the threshold counts as an error.
"""
import argparse
import sys

import numpy as np

BIT_PERIOD = 200.94e-12
FIRST_BIT = 200e-12
SETTLE = 2e-9
THRESHOLD = 0.1
RESOLUTION = 5e-12


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"{path}: {data.shape} does not match header {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, signal):
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, signal):
    index = np.where(np.sign(signal[:-1]) != np.sign(signal[1:]))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def source_bits(wave):
    time = wave["time"]
    count = int((time[-1] - FIRST_BIT) / BIT_PERIOD)
    centres = FIRST_BIT + (np.arange(count) + 0.5) * BIT_PERIOD
    return (np.interp(centres, time, wave["v(bits)"]) > 0.5).astype(int)


def bit_under(edge):
    """Index of the input bit whose interval holds the edge time."""
    return int(np.floor((edge - FIRST_BIT) / BIT_PERIOD))


def check(wave, clock, outputs, offsets):
    """Compare outputs with the bits at (bit under the clock edge) + offset.

    Returns errors, bits compared, the clock-to-output delays and the
    smallest sampled level.
    """
    time = wave["time"]
    bits = source_bits(wave)
    edges = rising_crossings(time, wave[clock])
    edges = edges[edges > SETTLE]
    period = np.median(np.diff(edges))

    delays = []
    for name in outputs:
        for crossing in all_crossings(time, wave[name]):
            if crossing < SETTLE:
                continue
            before = edges[edges <= crossing]
            if len(before):
                delays.append(crossing - before[-1])
    delay = float(np.median(delays)) if delays else period / 4

    errors = 0
    compared = 0
    smallest = np.inf
    for edge in edges:
        sample = edge + delay + period / 2
        if sample > time[-1]:
            break
        for name, offset in zip(outputs, offsets):
            index = bit_under(edge) + offset
            if index < 0 or index >= len(bits):
                continue
            level = float(np.interp(sample, time, wave[name]))
            smallest = min(smallest, abs(level))
            compared += 1
            if abs(level) < THRESHOLD or int(level > 0) != bits[index]:
                errors += 1
    return errors, compared, np.array(delays), smallest


def swing(wave, name):
    """Settled high level less settled low level of one output side."""
    keep = wave["time"] > SETTLE
    trace = wave[name][keep]
    middle = 0.5 * (trace.max() + trace.min())
    return float(np.median(trace[trace > middle])
                 - np.median(trace[trace < middle]))


def check_1to4(wave, outputs):
    """Find the input bit each output holds and check their order.

    Every output is matched alone against the bit under the ck4 rising edge
    plus an offset. The order is right when each output matches exactly one
    offset and q0 to q3 hold four consecutive bits, q0 the earliest.
    """
    matches = []
    for name in outputs:
        found = [offset for offset in range(-8, 4)
                 if check(wave, "ck4_diff", [name], [offset])[0] == 0]
        matches.append(found)
    order_ok = all(len(found) == 1 for found in matches) and all(
        matches[index + 1][0] == matches[index][0] + 1
        for index in range(3))

    best = None
    for shift in range(-8, 1):
        offsets = [shift + index for index in range(4)]
        outcome = check(wave, "ck4_diff", outputs, offsets)
        if best is None or outcome[0] < best[1][0]:
            best = (offsets, outcome)
    offsets, (errors, compared, delays, smallest) = best

    time = wave["time"]
    ck2 = rising_crossings(time, wave["ck2_diff"])
    ck4 = rising_crossings(time, wave["ck4_diff"])
    ck2 = ck2[ck2 > SETTLE]
    ck4 = ck4[ck4 > ck2[0]]
    phase = float(np.median([edge - ck2[ck2 <= edge][-1] for edge in ck4]))
    ck4 = ck4[ck4 > SETTLE]
    centres = [FIRST_BIT + (bit_under(edge) + offsets[0] + 0.5) * BIT_PERIOD
               for edge in ck4]
    lag = float(np.median((ck4 - np.array(centres)) / BIT_PERIOD))
    return {"errors": errors, "compared": compared, "delays": delays,
            "smallest": smallest, "order_ok": order_ok, "offsets": offsets,
            "phase": phase, "lag": lag}


def clean(result):
    return (result["errors"] == 0 and result["order_ok"]
            and result["compared"] > 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["1to2", "1to4", "1to4-sweep"])
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()

    if args.mode == "1to2":
        wave = load(args.files[0])
        errors, compared, delays, smallest = check(
            wave, "ck_diff", ["qa_diff", "qb_diff"], [-1, 0])
        if len(delays) == 0:
            sys.exit("no output transitions found")
        sides = [swing(wave, f"v({name})")
                 for name in ("qa_p", "qa_n", "qb_p", "qb_n")]
        print(f"demux_1to2_bit_errors = {errors}")
        print(f"demux_1to2_bits_compared = {compared}")
        print(f"demux_1to2_ck_to_q_ps = {np.median(delays) * 1e12:.1f}")
        print(f"demux_1to2_ck_to_q_max_ps = {delays.max() * 1e12:.1f}")
        print(f"demux_1to2_swing_min_mv = {min(sides) * 1e3:.0f}")
        print(f"demux_1to2_sample_min_mv = {smallest * 1e3:.0f}")
        return 1 if errors or compared == 0 else 0

    outputs = ["q0_diff", "q1_diff", "q2_diff", "q3_diff"]
    results = [check_1to4(load(path), outputs) for path in args.files]

    if args.mode == "1to4":
        result = results[0]
        if len(result["delays"]) == 0:
            sys.exit("no output transitions found")
        wave = load(args.files[0])
        sides = [swing(wave, f"v(q{index}_{side})")
                 for index in range(4) for side in "pn"]
        print(f"demux_1to4_bit_errors = {result['errors']}")
        print(f"demux_1to4_bits_compared = {result['compared']}")
        print(f"demux_1to4_order_ok = {int(result['order_ok'])}")
        print(f"demux_1to4_ck4_phase_ps = {result['phase'] * 1e12:.1f}")
        print(f"demux_1to4_ck4_to_q_ps = "
              f"{np.median(result['delays']) * 1e12:.1f}")
        print(f"demux_1to4_swing_min_mv = {min(sides) * 1e3:.0f}")
        print(f"demux_1to4_sample_min_mv = {result['smallest'] * 1e3:.0f}")
        failed = result["errors"] or not result["order_ok"]
        return 1 if failed or result["compared"] == 0 else 0

    # A ck4 edge that crosses the capture instant picks up a group two bits
    # earlier or later. Each clean run is placed at the phase where it would
    # give the nominal group (the first file), so the runs on both sides of
    # the capture instant map out one continuous window.
    nominal = results[0]
    if not clean(nominal):
        print("# nominal phase fails")
        return 1
    placed = []
    for path, result in zip(args.files, results):
        if clean(result):
            where = nominal["phase"] + (result["lag"] - nominal["lag"]) \
                * BIT_PERIOD
            placed.append(where)
            state = f"group at {where * 1e12:6.1f} ps"
        else:
            state = f"{result['errors']} errors of {result['compared']}"
        print(f"# {path}: ck4 {result['phase'] * 1e12:6.1f} ps after ck2, "
              f"{state}")
    earliest = min(placed)
    latest = max(placed)
    period = 2 * BIT_PERIOD
    start = latest - period
    phases = np.sort([start + (result["phase"] - start) % period
                      for result in results])
    inside = phases[(phases > start) & (phases < earliest)]
    steps = np.diff(np.concatenate(([start], inside, [earliest])))
    if latest - earliest > period or steps.max() > RESOLUTION:
        print(f"# the runs leave a {steps.max() * 1e12:.1f} ps step at the "
              "window edge, so the edge is not resolved")
        return 1
    print(f"demux_1to4_ck4_margin_early_ps = "
          f"{(nominal['phase'] - earliest) * 1e12:.0f}")
    print(f"demux_1to4_ck4_margin_late_ps = "
          f"{(latest - nominal['phase']) * 1e12:.0f}")
    print(f"demux_1to4_ck4_centre_ps = {(earliest + latest) * 0.5e12:.0f}")
    print(f"demux_1to4_ck4_edge_step_ps = {steps.max() * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
