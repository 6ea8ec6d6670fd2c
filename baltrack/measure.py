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


class Eye:
    """Horizontal eye of a waveform folded against the bits sent.

    width_ui is the longest span of sampling phase over which every bit in the window
    clears zero by the sensitivity on its own side, zero for a closed eye. delay_ui is
    the time from the start of a bit at the source to its zero crossings (their circular
    mean), and centre_ui the time from the start of a bit at the source to the middle of
    the open span.
    """

    def __init__(self, width_ui, centre_ui, delay_ui, bits, worst):
        self.width_ui = width_ui
        self.centre_ui = centre_ui
        self.delay_ui = delay_ui
        self.bits = bits
        self.phase = worst[0]
        self.worst = worst[1]


def eye(time, differential, ui, sent, bit_start, start, stop, sensitivity, delays=range(-1, 64),
        resolution=1000):
    """Folds a differential waveform against the bits sent and measures the eye.

    Bit k of sent starts at bit_start + k ui at the source. The delay to the waveform is
    found from its zero crossings: the fraction from their circular mean, the whole UI
    from the one choice in delays that puts a crossing at every transition sent and at
    no other bit boundary. A waveform whose crossings match no delay has lost or gained
    a bit, and fails.
    """
    return eye_of_runs([(time, differential, sent, bit_start, start, stop)], ui, sensitivity, delays, resolution)


def eye_of_runs(runs, ui, sensitivity, delays=range(-1, 64), resolution=1000):
    """The eye of several runs of one circuit, each (time, differential, sent, bit_start, start, stop).

    Every run is folded at one delay, whose fraction comes from the crossings of all
    of them, so the eye is the span over which every bit of every run clears the
    sensitivity. Runs whose whole-UI delays differ fail.
    """
    if sensitivity < 0:
        raise MeasureError("the sensitivity cannot be negative")
    if not runs:
        raise MeasureError("no run to fold")
    prepared, positions = [], []
    for time, differential, sent, bit_start, start, stop in runs:
        time = np.asarray(time, dtype=float)
        differential = np.asarray(differential, dtype=float)
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError("the eye window lies outside the record")
        times = crossings(time, differential)
        times = times[(times >= start) & (times <= stop)]
        if len(times) < 8:
            raise MeasureError(f"only {len(times)} crossings in the eye window")
        prepared.append((time, differential, np.asarray(sent, dtype=int), bit_start, start, stop, times))
        positions.append((times - bit_start) / ui)

    # fraction of the delay, from every run's crossings
    position = np.concatenate(positions)
    fraction = (np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)) % 1.0

    phase = np.arange(resolution + 1) / resolution
    worst, wholes, count = None, set(), 0
    for time, differential, sent, bit_start, start, stop, times in prepared:
        whole = _whole_delay(times, sent, bit_start, start, stop, ui, fraction, delays)
        wholes.add(whole)
        first = int(np.ceil((start - bit_start) / ui - fraction + 0.5))
        last = int(np.floor((stop - bit_start) / ui - fraction - 0.5))

        # fold every bit wholly inside the window
        bits = np.arange(first - whole, last - whole)
        instants = bit_start + (bits[:, None] + whole + fraction + phase[None, :]) * ui
        signs = 2.0 * sent[bits] - 1.0
        fold = np.min(signs[:, None] * np.interp(instants, time, differential), axis=0) - sensitivity
        worst = fold if worst is None else np.minimum(worst, fold)
        count += len(bits)
    if len(wholes) > 1:
        raise MeasureError(f"the runs' delays differ by whole UI: {sorted(wholes)}")
    delay = wholes.pop() + fraction

    open_ = worst > 0
    if not open_.any():
        return Eye(0.0, float("nan"), delay, count, (phase, worst))
    edges = np.diff(np.concatenate([[0], open_.astype(int), [0]]))
    begins = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0]
    longest = int(np.argmax(ends - begins))
    low, high = begins[longest], ends[longest] - 1
    left = _edge(phase, worst, low - 1, low) if low > 0 else phase[0]
    right = _edge(phase, worst, high, high + 1) if high < resolution else phase[-1]
    return Eye(float(right - left), float(delay + (left + right) / 2), delay, count, (phase, worst))


def _whole_delay(times, sent, bit_start, start, stop, ui, fraction, delays):
    """The one whole-UI delay that puts a crossing at every transition sent and nowhere else."""
    boundary = np.round((times - bit_start) / ui - fraction).astype(int)
    first = int(np.ceil((start - bit_start) / ui - fraction + 0.5))
    last = int(np.floor((stop - bit_start) / ui - fraction - 0.5))
    if last - first < 8:
        raise MeasureError("the eye window holds fewer than eight bit boundaries")
    boundaries = np.arange(first, last + 1)
    inside = (boundary >= first) & (boundary <= last)
    counts = np.bincount(boundary[inside] - first, minlength=len(boundaries))
    crossed = counts % 2 == 1
    transition = np.zeros(len(sent) + 1, dtype=bool)
    transition[1:len(sent)] = sent[1:] != sent[:-1]

    best = None
    for whole in delays:
        index = boundaries - whole
        if index[0] < 1 or index[-1] > len(sent) - 1:
            continue
        wrong = int(np.sum(crossed != transition[index]))
        if best is None or wrong < best[1]:
            best = (whole, wrong)
    if best is None:
        raise MeasureError("no delay in the search range puts the eye window on the bits sent")
    whole, wrong = best
    if wrong:
        raise MeasureError(f"the crossings differ from the transitions sent at {wrong} of "
                           f"{len(boundaries)} bit boundaries (best delay {whole + fraction:.3f} UI)")
    return whole


def _edge(x, y, before, after):
    return x[before] + (x[after] - x[before]) * (-y[before]) / (y[after] - y[before])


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
    compared only where the data bits on both sides of its crossing are equal. Where they
    differ, the edge sample is counted early when it equals the bit before the crossing
    and late when it equals the bit after, as the phase detector votes.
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
    latency, (data_errors, data_bits, edge_errors, edge_bits, early, late) = best
    return {
        "latency": latency,
        "data_errors": data_errors,
        "data_bits": data_bits,
        "edge_errors": edge_errors,
        "edge_bits": edge_bits,
        "early": early,
        "late": late,
    }


def _score(data_lines, edge_lines, bit_map, sent, latency, count):
    cycle = np.arange(count)
    data_errors = data_bits = edge_errors = edge_bits = early = late = 0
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
        samples = np.asarray(bits)[~steady]
        early += int((samples == before[~steady]).sum())
        late += int((samples != before[~steady]).sum())
    return data_errors, data_bits, edge_errors, edge_bits, early, late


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


def spacing(time, lead, follow, start, stop, direction=+1):
    """Delay from each crossing of lead to the next crossing of follow in the same direction.

    Both are differential clocks. Returns the delays in seconds for the leading crossings
    between start and stop that have a follower inside the record.
    """
    first = crossings(time, lead, direction=direction)
    second = crossings(time, follow, direction=direction)
    first = first[(first >= start) & (first <= stop)]
    place = np.searchsorted(second, first, side="right")
    keep = place < len(second)
    if keep.sum() < 4:
        raise MeasureError(f"only {int(keep.sum())} clock edges to measure a spacing on")
    return second[place[keep]] - first[keep]


def rails_up(time, rails, fraction=0.9):
    """First instant by which every rail has reached the fraction of its final value.

    rails holds (waveform, final value) pairs.
    """
    latest = -np.inf
    for value, final in rails:
        if final <= 0:
            raise MeasureError("a rail's final value must be positive")
        times = crossings(time, value, fraction * final, direction=+1)
        if len(times) == 0:
            raise MeasureError(f"a rail never reaches {fraction:.0%} of {final} V")
        latest = max(latest, times[0])
    return float(latest)


def fit_pulse(time, differential, ui, sent, bit_start, start, stop, pulse_start_ui, span_ui,
              steps_per_ui=32):
    """Least-squares pulse response of a linear channel driven by the bits sent.

    The waveform is modelled as offset + sum_k a_k h(t - k), t in UI from the start of
    bit 0 at the source and a_k = +1 or -1 (bits before 0 held at bit 0, as the source
    does). h is sampled every 1/steps_per_ui UI from pulse_start_ui over span_ui. Returns
    (volts, offset, rms residual), fitted on the record between start and stop.
    """
    sent = np.asarray(sent, dtype=int)
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the fit window lies outside the record")
    step = 1.0 / steps_per_ui
    taps = int(round(span_ui * steps_per_ui)) + 1
    first = int(np.ceil(((start - bit_start) / ui) * steps_per_ui))
    last = int(np.floor(((stop - bit_start) / ui) * steps_per_ui))
    grid = np.arange(first, last + 1)
    if len(grid) < 2 * taps:
        raise MeasureError("the fit window is too short for the pulse span")
    lag = int(round(pulse_start_ui * steps_per_ui))
    levels = 2.0 * sent - 1.0

    # sample j sees bit k through tap j - k steps_per_ui - lag
    matrix = np.zeros((len(grid), taps + 1))
    matrix[:, taps] = 1.0
    for tap in range(taps):
        bit = np.floor_divide(grid - lag - tap, steps_per_ui)
        exact = (grid - lag - tap) % steps_per_ui == 0
        if bit.max() >= len(sent):
            raise MeasureError("the fit window runs past the last bit sent")
        level = np.where(bit < 0, levels[0], levels[np.clip(bit, 0, None)])
        matrix[exact, tap] = level[exact]
    target = np.interp(bit_start + grid * step * ui, time, differential)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution[:taps], float(solution[taps]), float(np.sqrt(np.mean(residual ** 2)))
