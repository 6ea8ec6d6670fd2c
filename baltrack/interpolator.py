"""Phase measurements of the interpolator decks: code sweep, settling, clock spacing and supply ripple."""

from pathlib import Path

import numpy as np

from baltrack import raw

BIT_RATE = 9.953e9
UI = 1 / BIT_RATE
PERIOD = 2 * UI
CODES = 128
CELLS = 32
STEP_UI = 2 / CODES
GROUP = 100e-12
GUARD = 10e-12
TONE_HZ = 100e6

# sampling edges at the sampler pins: (key, positive net, negative net, direction)
EDGES = (
    ("clk_d_rise_ui", "xclk.clkd_p", "xclk.clkd_n", +1),
    ("clk_d_fall_ui", "xclk.clkd_p", "xclk.clkd_n", -1),
    ("clk_e_rise_ui", "xclk.clke_p", "xclk.clke_n", +1),
    ("clk_e_fall_ui", "xclk.clke_p", "xclk.clke_n", -1),
)
# the output of one interpolator alone
ALONE_EDGES = (
    ("clk_rise_ui", "clk_p", "clk_n", +1),
    ("clk_fall_ui", "clk_p", "clk_n", -1),
)


class PhaseError(ValueError):
    pass


# crossings

def crossings(time, value, direction=0):
    """Zero crossings of value, by inverse cubic interpolation through four points.

    Where the four points around a crossing are not monotonic the crossing is
    interpolated linearly. direction +1 keeps rising crossings, -1 falling, 0 both.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise PhaseError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise PhaseError("waveform holds NaN or time does not increase")
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    result = t0 + (t1 - t0) * (-v0) / (v1 - v0)

    inner = (index >= 1) & (index + 2 < len(value))
    for n in np.nonzero(inner)[0]:
        i = index[n]
        vs = value[i - 1:i + 3]
        ts = time[i - 1:i + 3]
        slopes = np.diff(vs)
        if not (np.all(slopes > 0) or np.all(slopes < 0)):
            continue
        estimate = 0.0
        for j in range(4):
            others = np.delete(vs, j)
            estimate += ts[j] * np.prod(-others / (vs[j] - others))
        if t0[n] <= estimate <= t1[n]:
            result[n] = estimate
    return result


def reference_time(time, clock):
    """Time of the source clock's rising zero crossing, as a circular mean modulo one period."""
    rising = crossings(time, clock, +1)
    if len(rising) < 2:
        raise PhaseError("the source clock has fewer than two rising crossings")
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    if abs(period / PERIOD - 1) > 10e-6:
        raise PhaseError(f"the source clock runs at {1e-9 / period:.6f} GHz, not {1e-9 / PERIOD:.6f} GHz")
    angle = np.angle(np.mean(np.exp(2j * np.pi * rising / PERIOD)))
    return angle / (2 * np.pi) * PERIOD


def phase_ui(times, reference):
    return np.mod((np.asarray(times) - reference) / UI, 2.0)


# interpolator code at the control pins

def decode(sign_i, sign_q, cells):
    """Code of one state of the sign and cell lines, as the interpolator code table gives it."""
    cells = [bool(c) for c in cells]
    if len(cells) != CELLS:
        raise PhaseError(f"{len(cells)} cell lines, {CELLS} expected")
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(int(bool(sign_i)), int(bool(sign_q)))]
    count = sum(cells)
    if quadrant in (0, 2):
        position = count
        pattern = [j < position for j in range(CELLS)]
    else:
        position = CELLS - count
        pattern = [j >= position for j in range(CELLS)]
    if position >= CELLS or cells != pattern:
        raise PhaseError(f"cell lines {''.join('1' if c else '0' for c in cells)} are no code "
                         f"of quadrant {quadrant}")
    return CELLS * quadrant + position


def code_windows(time, sign_i, sign_q, cells):
    """Windows of constant code: a list of (start, end, code).

    A step is the earliest crossing of half the control swing by any line at the
    pins, and crossings within GROUP of it belong to the same step. The first
    window starts at the first time point, and takes the crossings within GROUP
    of it, and the last ends at the last.
    """
    time = np.asarray(time, dtype=float)
    lines = [np.asarray(sign_i, float), np.asarray(sign_q, float)] + [np.asarray(c, float) for c in cells]
    if len(lines) != CELLS + 2 or any(line.shape != time.shape for line in lines):
        raise PhaseError("the control lines do not match the time axis")
    high = max(float(np.max(line)) for line in lines)
    if high < 0.3:
        raise PhaseError(f"no control line rises above 0.3 V (highest {high:.3f} V)")
    threshold = high / 2
    events = np.sort(np.concatenate([crossings(time, line - threshold) for line in lines]))

    # Lines that rise from 0 V at the start of a power-up run belong to the first window.
    steps = []
    for event in events[events > time[0] + GROUP]:
        if not steps or event - steps[-1] > GROUP:
            steps.append(event)
    bounds = [time[0]] + steps + [time[-1]]

    windows = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        probe = min(start + GROUP, (start + end) / 2) if start > time[0] else (start + end) / 2
        state = [np.interp(probe, time, line) > threshold for line in lines]
        windows.append((start, end, decode(state[0], state[1], state[2:])))
    return windows


# code sweep

def _edge_windows(time, differential, direction, windows, reference):
    """Crossings in each window, less GUARD at its end: a list of (times, phases in UI)."""
    edges = crossings(time, differential, direction)
    out = []
    for start, end, _ in windows:
        inside = edges[(edges > start) & (edges < end - GUARD)]
        out.append((inside, phase_ui(inside, reference)))
    return out


def _circular_difference(a, b):
    """a - b in UI, folded into [-1, 1)."""
    return np.mod(np.asarray(a) - np.asarray(b) + 1.0, 2.0) - 1.0


def settle_time(step_time, times, phases):
    """Time from a code step until the phase stays within a quarter step of its final value.

    The final value is the last crossing in the window. The result is the time of
    the first crossing from which every later one lies within the tolerance, so it
    may exceed the true settling by up to one clock period. Returns (seconds, settled),
    where settled is False when only the last crossing meets the tolerance.
    """
    if len(times) == 0:
        raise PhaseError(f"no crossing after the code step at {step_time * 1e9:.3f} ns")
    error = np.abs(_circular_difference(phases, phases[-1]))
    outside = np.nonzero(error > STEP_UI / 4)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    settled = len(times) >= 2 and first <= len(times) - 2
    return times[first] - step_time, settled


def sweep(*parts, stride=1, edges=EDGES):
    """Phases of every code on the sampling edges, from a code-sweep run in one or more parts.

    The run must step the code 0, 1, ..., 127 and back to 0 (0, stride, ... with
    a stride, and then the table holds those codes alone), and save the two
    interpolator outputs, the source clock (ck_i_p_src, ck_i_n_src) and the
    control lines at the pins (sign_i, sign_q, c0 to c31). A run split into parts
    starts each later part from the operating point at the code the part before
    it ended on, and that first window is dropped. Each code's phase is the last
    crossing of its window, and code 0 is taken from the last window, after the
    wrap from 127, because the first one starts from the operating point. The
    settling is measured on every edge that crosses at least three times in a
    window, and "unsettled" lists those that had not settled by then.
    """
    if not parts:
        raise PhaseError("no sweep run given")
    runs = []
    for index, data in enumerate(parts):
        time = data.time
        reference = reference_time(time, data.v("ck_i_p_src") - data.v("ck_i_n_src"))
        windows = code_windows(time, data.v("sign_i"), data.v("sign_q"),
                               [data.v(f"c{j}") for j in range(CELLS)])
        if index > 0:
            if not runs[-1][2] or windows[0][2] != runs[-1][2][-1][2]:
                raise PhaseError(f"part {index} of the sweep does not start at the code the part before it ended on")
            windows = windows[1:]
        runs.append((data, reference, windows))
    windows = [window for _, _, part in runs for window in part]
    codes = [code for _, _, code in windows]
    expected = list(range(0, CODES, stride)) + [0]
    if codes != expected:
        raise PhaseError(f"the sweep ran codes {codes[:6]}... ({len(codes)} windows), "
                         f"not 0 to 127 in steps of {stride} and back to 0")

    result = {}
    settle = 0.0
    unsettled = []
    for key, positive, negative, direction in edges:
        per_window = []
        for data, reference, part in runs:
            differential = data.v(positive) - data.v(negative)
            per_window += _edge_windows(data.time, differential, direction, part, reference)
        table = []
        for number, (times, phases) in enumerate(per_window):
            if len(phases) < 2:
                raise PhaseError(f"{key}: fewer than two crossings in the window of code {codes[number]}")
            if number > 0 and len(phases) >= 3:
                seconds, settled = settle_time(windows[number][0], times, phases)
                settle = max(settle, seconds)
                if not settled:
                    unsettled.append((key, codes[number]))
            table.append(phases[-1])
        result[key] = [float(p) for p in [table[-1]] + table[1:len(expected) - 1]]
    result["codes"] = expected[:-1]
    result["settle_ui"] = float(settle / UI)
    result["unsettled"] = unsettled
    return result


def steps_of(phases):
    """Steps between adjacent codes in UI, the wrap from 127 to 0 last, each folded into [-1, 1)."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise PhaseError(f"expected {CODES} finite phases")
    return _circular_difference(np.roll(phases, -1), phases)


def linearity(phases):
    """Figures of one edge: rising steps per UI, smallest and largest step, INL.

    INL is taken against the best straight line (least squares, slope and offset
    free) through the unwrapped phase of codes 0 to 127.
    """
    steps = steps_of(phases)
    turn = float(np.sum(steps))
    rising = int(np.sum(steps > 0))
    unwrapped = phases[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    codes = np.arange(CODES)
    fit = np.polyfit(codes, unwrapped, 1)
    inl = unwrapped - np.polyval(fit, codes)
    return {
        "steps_per_ui": rising / turn if turn > 1e-9 else 0.0,
        "min_step_ui": float(np.min(steps)),
        "max_step_ui": float(np.max(steps)),
        "inl_ui": float(np.max(np.abs(inl))),
    }


def sweep_figures(table, edges=EDGES):
    """Worst of the edges: fewest steps per UI, smallest step, largest step and INL."""
    each = [linearity(table[key]) for key, *_ in edges]
    return {
        "steps_per_ui": min(f["steps_per_ui"] for f in each),
        "min_step_ui": min(f["min_step_ui"] for f in each),
        "max_step_ui": max(f["max_step_ui"] for f in each),
        "inl_ui": max(f["inl_ui"] for f in each),
    }


def phases(folders, stride=1):
    """Phase of every code on clk_d and clk_e, both edges, and the settling, from the parts' interpolator.raw.

    A sweep with a stride gives every stride-th code, and the codes between are
    filled in along the unwrapped phase.
    """
    result = sweep(*[raw.read(Path(folder) / "interpolator.raw") for folder in folders], stride=stride)
    keys = [e[0] for e in EDGES]
    if stride == 1:
        return dict({key: result[key] for key in keys}, settle_ui=result["settle_ui"])
    table = {key: fill_codes(result["codes"], result[key]) for key in keys}
    return dict(table, settle_ui=result["settle_ui"], measured_codes=result["codes"])


def fill_codes(codes, phases):
    """Phases of all 128 codes from those of the codes given, linear along the unwrapped turn.

    The codes must rise from 0 and the phase must turn once, forwards, over them
    and the wrap back to code 0.
    """
    codes = [int(code) for code in codes]
    phases = np.asarray(phases, dtype=float)
    if not codes or codes[0] != 0 or len(codes) != len(phases) or np.any(np.diff(codes) <= 0) \
            or codes[-1] >= CODES:
        raise PhaseError(f"codes {codes[:6]}... do not rise from 0 within one turn")
    if not np.all(np.isfinite(phases)):
        raise PhaseError("a phase to fill from is not finite")
    steps = _circular_difference(np.roll(phases, -1), phases)
    turn = float(np.sum(steps))
    if abs(turn - 2.0) > 0.5:
        raise PhaseError(f"the measured codes turn the phase by {turn:.3f} UI, not once round 2 UI")
    unwrapped = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])
    filled = np.interp(np.arange(CODES), codes + [CODES], unwrapped)
    return [float(p) for p in np.mod(filled, 2.0)]


# data-to-edge spacing

SPACINGS = (
    ("d0_e0", "clk_d_rise_ui", "clk_e_rise_ui"),
    ("e0_d1", "clk_e_rise_ui", "clk_d_fall_ui"),
    ("d1_e1", "clk_d_fall_ui", "clk_e_fall_ui"),
    ("e1_d0", "clk_e_fall_ui", "clk_d_rise_ui"),
)


def spacing_errors(edge_phases):
    """The four gaps between consecutive sampling instants (D0, E0, D1, E1) less 0.5 UI.

    edge_phases maps the four edge keys to one phase each, in UI modulo 2.
    """
    return {name: float(np.mod(edge_phases[later] - edge_phases[earlier], 2.0) - 0.5)
            for name, earlier, later in SPACINGS}


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PhaseError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def spacing(folder, codes=(0, 16, 32, 48), average=2):
    """Spacing errors at each code from spacing.raw: {code: {gap: UI}} and the worst signed error."""
    data = raw.read(Path(folder) / "spacing.raw")
    time = data.time
    reference = reference_time(time, data.v("ck_i_p_src") - data.v("ck_i_n_src"))
    windows = code_windows(time, data.v("sign_i"), data.v("sign_q"),
                           [data.v(f"c{j}") for j in range(CELLS)])
    found = [code for _, _, code in windows]
    if found != list(codes):
        raise PhaseError(f"the spacing run stepped codes {found}, not {list(codes)}")
    table = {}
    for start, end, code in windows:
        edge_phases = {}
        for key, positive, negative, direction in EDGES:
            edges = crossings(time, data.v(positive) - data.v(negative), direction)
            inside = edges[(edges > start) & (edges < end)][-average:]
            if len(inside) < average:
                raise PhaseError(f"{key}: fewer than {average} crossings at code {code}")
            edge_phases[key] = circular_mean_ui(phase_ui(inside, reference))
        table[code] = spacing_errors(edge_phases)
    error = worst_signed(value for gaps in table.values() for value in gaps.values())
    return {"codes": table, "error_ui": error}


def circular_mean_ui(phases):
    angle = np.angle(np.mean(np.exp(1j * np.pi * np.asarray(phases))))
    return float(np.mod(angle / np.pi, 2.0))


# supply ripple

def phase_deviation(times, period=PERIOD):
    """Crossing times less the nearest point of the ideal grid n x period, in seconds."""
    times = np.asarray(times, dtype=float)
    return times - np.round(times / period) * period


def tone_pp(times, values, start, stop, hertz=TONE_HZ):
    """Peak-to-peak of values over [start, stop] once a straight line is taken out.

    The line is fitted together with the tone's sine and cosine, so the tone
    itself does not tilt it. Returns (peak-to-peak, tone amplitude peak-to-peak).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = (times >= start) & (times <= stop)
    if np.sum(keep) < 8:
        raise PhaseError(f"only {int(np.sum(keep))} points between {start:.3g} s and {stop:.3g} s")
    if stop - start < 1 / hertz * 0.999:
        raise PhaseError("the window is shorter than one period of the tone")
    t, v = times[keep], values[keep]
    omega = 2 * np.pi * hertz
    basis = np.column_stack([np.ones_like(t), t - t[0], np.sin(omega * t), np.cos(omega * t)])
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    residual = v - basis[:, :2] @ coefficients[:2]
    return float(np.ptp(residual)), float(2 * np.hypot(coefficients[2], coefficients[3]))


RIPPLE_CASES = (("vcc", 0), ("vcc", 16), ("vdd", 0), ("vdd", 16))
# The clock phase settles from the operating point with about 1.2 ns, so the
# one tone period measured starts 5 ns in.
RIPPLE_WINDOW = (5e-9, 15e-9)


def ripple_case(data, rail, code, start, stop):
    """Sampling phase movement of one copy: at the clock pins and at the sampler output.

    Returns peak-to-peak in UI of each, and the tone at the rail pin in mVpp.
    """
    name = f"{rail}{code}"
    clock = data.v(f"x{name}.clkd_p") - data.v(f"x{name}.clkd_n")
    output = data.v(f"{name}_q_p") - data.v(f"{name}_q_n")
    time = data.time
    rising = crossings(time, clock, +1)
    clock_pp, _ = tone_pp(rising, phase_deviation(rising), start, stop)
    # the sampler output toggles every clock, so each of its crossings marks one decision
    decisions = crossings(time, output, 0)
    inside = decisions[(decisions > start) & (decisions < stop)]
    if len(inside) < 8 or np.ptp(np.diff(inside)) > UI:
        raise PhaseError(f"{name}: the sampler output does not toggle on every clock")
    output_pp, _ = tone_pp(decisions, phase_deviation(decisions), start, stop)
    pin = data.v(f"{name}_{rail}") - data.v(f"{name}_{rail}_die")
    _, rail_pp = tone_pp(time, pin, start, stop)
    if rail_pp < 1e-3:
        raise PhaseError(f"{name}: no tone on the {rail} pin ({rail_pp * 1e3:.2f} mVpp)")
    return {"clock_pp_ui": clock_pp / UI, "output_pp_ui": output_pp / UI,
            "phase_pp_ui": max(clock_pp, output_pp) / UI, "rail_mvpp": rail_pp * 1e3}


def ripple_table(parts, start, stop):
    """Every ripple case, each from the one part of the run that holds its copy."""
    table = {}
    for rail, code in RIPPLE_CASES:
        node = f"x{rail}{code}.clkd_p"
        holding = [data for data in parts if f"v({node})" in data or node in data]
        if len(holding) != 1:
            raise PhaseError(f"{len(holding)} parts of the ripple run hold the copy {rail}{code}, not one")
        table[(rail, code)] = ripple_case(holding[0], rail, code, start, stop)
    return table


def ripple(folders, start=RIPPLE_WINDOW[0], stop=RIPPLE_WINDOW[1]):
    """Sampling phase per mV of a 100 MHz tone on each rail, at codes 0 and 16, from the parts' ripple.raw."""
    table = ripple_table([raw.read(Path(folder) / "ripple.raw") for folder in folders], start, stop)
    codes = sorted({code for _, code in RIPPLE_CASES})
    result = {"codes": codes}
    for rail in ("vcc", "vdd"):
        result[f"{rail}_ui_per_mv"] = [float(table[(rail, code)]["phase_pp_ui"] / table[(rail, code)]["rail_mvpp"])
                                       for code in codes]
    return result
