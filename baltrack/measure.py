"""Lane measurements: crossings, eye width, bit capture and comparison, power and device stress."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level=0.0, direction=0):
    """Times where value crosses level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0 = value[change]
    v1 = value[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def eye_width_ui(time, differential, ui, start, stop):
    """Horizontal eye at the zero threshold: one UI less the spread of crossing phases.

    Crossings between start and stop are folded onto one UI around their circular mean,
    so the answer does not depend on where the bit grid starts.
    """
    times = crossings(time, differential)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 8:
        raise MeasureError(f"only {len(times)} crossings in the eye window")
    phase = 2 * np.pi * times / ui
    centre = np.angle(np.mean(np.exp(1j * phase)))
    folded = np.angle(np.exp(1j * (phase - centre))) / (2 * np.pi)
    spread = folded.max() - folded.min()
    return 1.0 - spread, (centre / (2 * np.pi)) % 1.0


def sample(time, value, instants, threshold):
    """Logic value of a waveform at each instant."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, value) > threshold).astype(int)


def margins(time, value, instants, threshold):
    """Time from the last crossing before each instant and to the next one after it.

    Returns (setup, hold) arrays; a side with no crossing in the record is infinite.
    """
    edges = crossings(time, value, threshold)
    instants = np.asarray(instants, dtype=float)
    place = np.searchsorted(edges, instants)
    setup = np.full(len(instants), np.inf)
    hold = np.full(len(instants), np.inf)
    has_before = place > 0
    has_after = place < len(edges)
    setup[has_before] = instants[has_before] - edges[place[has_before] - 1]
    hold[has_after] = edges[place[has_after]] - instants[has_after]
    return setup, hold


def align_and_compare(data_lines, edge_lines, bit_map, sent, search):
    """Compare captured words with the bits sent.

    data_lines and edge_lines map a line name to its captured bits, one per word clock
    cycle of a fixed window. bit_map gives each data line the position of its bit within
    the eight-bit frame, and each edge line the position of the data bit that its
    crossing follows. The one free choice is the latency: the index of the sent bit that
    frame 0, position 0 holds. Only latencies that put every captured bit on a sent bit
    are tried, so the count of bits compared never depends on the choice. An edge bit is
    compared only where the data bits on both sides of its crossing are equal.
    """
    sent = np.asarray(sent, dtype=int)
    if len(data_lines) != 8 or len(edge_lines) != 8:
        raise MeasureError("eight data and eight edge lines are needed")
    lines = {**data_lines, **edge_lines}
    cycles = {len(bits) for bits in lines.values()}
    if len(cycles) != 1:
        raise MeasureError("lines hold different numbers of cycles")
    count = cycles.pop()
    if count == 0:
        raise MeasureError("no cycle was captured")
    for name in lines:
        if name not in bit_map or not 0 <= bit_map[name] < 8:
            raise MeasureError(f"line {name} has no place in the bit map")
    if sorted(bit_map[name] for name in data_lines) != list(range(8)):
        raise MeasureError("the data lines do not cover the eight frame positions once each")

    best = None
    for latency in search:
        first = min(bit_map[name] for name in lines) + latency
        last = 8 * (count - 1) + max(bit_map[name] for name in lines) + 1 + latency
        if first < 0 or last >= len(sent):
            continue
        result = _score(data_lines, edge_lines, bit_map, sent, latency, count)
        if best is None or result[0] + result[2] < best[1][0] + best[1][2]:
            best = (latency, result)
    if best is None:
        raise MeasureError("no latency in the search range puts every captured bit on a sent bit")
    latency, (data_errors, data_bits, edge_errors, edge_bits) = best
    return {
        "latency": latency,
        "data_errors": data_errors,
        "data_bits": data_bits,
        "edge_errors": edge_errors,
        "edge_bits": edge_bits,
    }


def _score(data_lines, edge_lines, bit_map, sent, latency, count):
    cycle = np.arange(count)
    data_errors = data_bits = edge_errors = edge_bits = 0
    for name, bits in data_lines.items():
        index = 8 * cycle + bit_map[name] + latency
        data_bits += count
        data_errors += int((np.asarray(bits) != sent[index]).sum())
    for name, bits in edge_lines.items():
        index = 8 * cycle + bit_map[name] + latency
        before = sent[index]
        steady = before == sent[index + 1]
        edge_bits += int(steady.sum())
        edge_errors += int((np.asarray(bits)[steady] != before[steady]).sum())
    return data_errors, data_bits, edge_errors, edge_bits


def average_power(time, volts, amps, start, stop):
    """Mean of volts x amps between start and stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, np.asarray(volts) * np.asarray(amps))
    return float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2) / (stop - start))


def hbt_vce_max(devices, voltage):
    """Largest collector-emitter voltage over every npn13G2 and every time point.

    devices holds (name, collector, emitter); voltage(net) returns the net's waveform.
    """
    worst = (-np.inf, None)
    for name, collector, emitter in devices:
        value = float(np.max(voltage(collector) - voltage(emitter)))
        if value > worst[0]:
            worst = (value, name)
    if worst[1] is None:
        raise MeasureError("no HBT to measure")
    return worst


def mos_voltage_max(devices, voltage):
    """Largest |VGS|, |VGD| or |VDS| over every sg13_lv device and every time point.

    devices holds (name, drain, gate, source).
    """
    worst = (-np.inf, None)
    for name, drain, gate, source in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        value = float(max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s))))
        if value > worst[0]:
            worst = (value, name)
    if worst[1] is None:
        raise MeasureError("no MOS device to measure")
    return worst
