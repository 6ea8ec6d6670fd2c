"""Random jitter at the samplers from the noise deck: each stage's noise at its output over the slew there."""

from pathlib import Path

import numpy as np

# Integration band. Below 100 kHz the loop tracks the phase, and above 100 GHz every
# spectrum has fallen far below its plateau.
BAND_HZ = (1e5, 1e11)

# The clocks start from their operating point with the coupling settled and cross
# as in steady state from the first period on. The data needs the channel's flight.
SETTLE_CLOCK_S = 0.3e-9
SETTLE_DATA_S = 0.5e-9
MIN_CROSSINGS = 8

CODES = (0, 16)
DATA_CODE = 0
DONE = "noise_bench done"

# Each clock stage: its noise spectra (several are averaged in power), and the
# transient column whose crossings give its slew.
CLOCK_STAGES = (
    ("core", ("core_cancel", "core_cross"), "stage1_in"),
    ("stage1", ("stage1",), "stage1"),
    ("stage2", ("stage2",), "stage2"),
    ("output", ("output",), "clk"),
)
DATA_STAGES = (
    ("limiter1", ("limiter1",), "mid"),
    ("limiter2", ("limiter2",), "din"),
)
TRANSIENT_COLUMNS = ("time", "rx", "mid", "din", "clk", "stage1_in", "stage1", "stage2")
DATA_KEYS = ("data_ac_rx", "data_ac_mid", "data_ac_din")
POINT_KEYS = ("cancel_base_i", "cancel_base_q", "cross_base_i", "cross_base_q", "hold_in", "hold_1",
              "cancel_dc_core", "cross_dc_core",
              "dc_base_i", "dc_base_q", "dc_stage1_in", "dc_stage1", "dc_clk", "dc_din",
              "drive_i", "drive_q", "ac_base_i", "ac_base_q", "ac_stage1_in", "ac_stage1", "ac_stage2")

# The holds must set the held point, and the clock and data must sit at their
# crossings, the core too where its pair currents cancel.
HOLD_TOLERANCE_V = 1e-4
CROSSING_TOLERANCE_V = 1e-3
CORE_TOLERANCE_V = 5e-3

# The buffer stages are held where they are when their outputs cross, so their gain
# at the clock frequency must give the ratio of slews the transient shows. The
# limiter stays at its balanced crossing. Its first stage must agree as well, and
# its second stage may only show more gain than the transient, which counts its own
# noise high.
GAIN_TOLERANCE = 0.10


class NoiseError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed number") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: data holds NaN or infinity")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_point(path):
    """The name and value lines the deck echoes for one code, ending in a line done."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[-1] != ["done"]:
        raise NoiseError(f"{path} does not show its code finishing")
    values = {}
    for words in lines[:-1]:
        if len(words) != 2:
            raise NoiseError(f"{path}: unparsed line {' '.join(words)!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise NoiseError(f"{path}: unparsed number in {' '.join(words)!r}") from error
    missing = [key for key in ("code",) + POINT_KEYS if key not in values]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    if not all(np.isfinite(value) for value in values.values()):
        raise NoiseError(f"{path} holds NaN or infinity")
    return values


def integrated_rms(frequency, density, band=BAND_HZ):
    """RMS of a noise density (per root hertz) over the band.

    The power density is taken as a power of frequency between points, which is
    exact for white and 1/f^n spectra and close for the poles between.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.union1d(frequency[(frequency > low) & (frequency < high)], [low, high])
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        if p1 > 0 and p2 > 0:
            slope = np.log(p2 / p1) / np.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                total += p1 * f1 * np.log(f2 / f1)
            else:
                total += p1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
        else:
            total += (f2 - f1) * (p1 + p2) / 2
    return float(np.sqrt(total))


def crossing_slews(time, value, start):
    """Magnitude of the slope at each zero crossing after start.

    A cubic through the two points on each side of the crossing gives the slope at
    the crossing itself, so the step of the transient does not bias it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 4:
        raise NoiseError("time and value must be equal one-dimensional arrays of four points or more")
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    slews = []
    for index in change:
        crossing = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        if crossing < start:
            continue
        window = slice(max(index - 1, 0), min(index + 3, len(time)))
        origin = time[index]
        fit = np.polyfit(time[window] - origin, value[window], min(3, len(time[window]) - 1))
        slope = np.polyval(np.polyder(fit), crossing - origin)
        slews.append(abs(slope))
    return np.array(slews)


def effective_slew(time, value, start, least=MIN_CROSSINGS):
    """The slew that gives the rms jitter over all crossings: 1 / rms(1 / slew)."""
    slews = crossing_slews(time, value, start)
    if len(slews) < least:
        raise NoiseError(f"only {len(slews)} crossings after {start:.3g} s")
    if np.any(slews <= 0):
        raise NoiseError("a crossing has no slope")
    return float(1 / np.sqrt(np.mean(1 / slews ** 2)))


def rms_jitter(noise_v, slew_v_per_s):
    if slew_v_per_s <= 0:
        raise NoiseError("the slew must be positive")
    return noise_v / slew_v_per_s


def combine(data_s, clocks_s):
    """Data and clock jitter as root sum of squares for each clock, and the worse clock's total."""
    totals = {name: float(np.hypot(data_s, value)) for name, value in clocks_s.items()}
    worst = max(totals, key=totals.get)
    return totals[worst], worst, totals


def _folders(source):
    """Run folders from a folder, the deck's log, or a list of either."""
    if isinstance(source, (list, tuple)):
        if not source:
            raise NoiseError("no run folder")
        return [folder for item in source for folder in _folders(item)]
    path = Path(source)
    if path.is_file():
        if DONE not in path.read_text(errors="replace"):
            raise NoiseError(f"{path} does not show the noise deck finishing")
        return [path.parent]
    if not path.is_dir():
        raise NoiseError(f"no such file or folder: {path}")
    return [path]


def _code_folders(folders):
    found = {}
    for folder in folders:
        for point in sorted(folder.glob("noise_point_*.txt")):
            try:
                code = int(point.stem.rsplit("_", 1)[1])
            except ValueError as error:
                raise NoiseError(f"unexpected file {point}") from error
            if code in found:
                raise NoiseError(f"code {code} appears in {found[code]} and in {folder}")
            found[code] = folder
    missing = [code for code in CODES if code not in found]
    if missing:
        raise NoiseError(f"no run of code {', '.join(map(str, missing))} in {', '.join(map(str, folders))}")
    return found


def _spectrum_rms(folder, name, code):
    table = read_table(folder / f"noise_{name}_{code}.txt")
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError(f"noise_{name}_{code}.txt lacks frequency or onoise_spectrum")
    return integrated_rms(table["frequency"], table["onoise_spectrum"])


def _stage_jitter(folder, code, stages, waves, settle):
    result = {}
    for stage, spectra, column in stages:
        noise = float(np.sqrt(np.mean([_spectrum_rms(folder, name, code) ** 2 for name in spectra])))
        slew = effective_slew(waves["time"], waves[column], settle)
        result[stage] = {"noise_v": noise, "slew_v_per_s": slew, "jitter_s": rms_jitter(noise, slew)}
    return result


def check_point(point, slews):
    """The held point against the transient: holds applied, outputs at their crossings, gains.

    Returns the relative gain errors of the two buffer stages, and the slew at the
    stage 1 input that the core's gain predicts with its pairs where the stage 1
    input crosses. The core integrates its pair current, so that slew need not
    match the transient's, and it is only reported.
    """
    code = int(point["code"])
    for held, target in (("dc_base_i", "cross_base_i"), ("dc_base_q", "cross_base_q"),
                         ("dc_stage1_in", "hold_in"), ("dc_stage1", "hold_1")):
        if abs(point[held] - point[target]) > HOLD_TOLERANCE_V:
            raise NoiseError(f"code {code}: {held} is {point[held]:.6g} V, not the {point[target]:.6g} V held")
    for name, tolerance in (("dc_clk", CROSSING_TOLERANCE_V), ("dc_din", CROSSING_TOLERANCE_V),
                            ("cancel_dc_core", CORE_TOLERANCE_V)):
        if abs(point[name]) > tolerance:
            raise NoiseError(f"code {code}: {name} is {point[name] * 1e3:.3g} mV at the held point, "
                             f"not at its crossing")
    errors = {}
    for stage, before, after in (("stage1", "stage1_in", "stage1"), ("stage2", "stage1", "stage2")):
        small_signal = point[f"ac_{after}"] / point[f"ac_{before}"]
        transient = slews[after] / slews[before]
        errors[stage] = small_signal / transient - 1
        if abs(errors[stage]) > GAIN_TOLERANCE:
            raise NoiseError(f"code {code}: {stage} gain {small_signal:.3g} at the held point against "
                             f"{transient:.3g} in the transient")
    # the clock input network, common to I and Q, read on the pair driven harder
    side = "i" if abs(point["drive_i"]) >= abs(point["drive_q"]) else "q"
    core = point["ac_stage1_in"] * abs(point[f"drive_{side}"]) / point[f"ac_base_{side}"]
    return errors, core


def check_data(point, slews):
    """Gain errors of the two limiter stages at their balanced crossing against the transient."""
    missing = [key for key in DATA_KEYS if key not in point]
    if missing:
        raise NoiseError(f"the data path's point lacks {', '.join(missing)}")
    errors = {}
    for stage, before, after in (("limiter1", "rx", "mid"), ("limiter2", "mid", "din")):
        small_signal = point[f"data_ac_{after}"] / point[f"data_ac_{before}"]
        transient = slews[after] / slews[before]
        errors[stage] = small_signal / transient - 1
    if abs(errors["limiter1"]) > GAIN_TOLERANCE:
        raise NoiseError(f"the first limiter stage's gain is {errors['limiter1']:+.1%} off the transient's")
    if errors["limiter2"] < -GAIN_TOLERANCE:
        raise NoiseError(f"the second limiter stage's gain is {errors['limiter2']:+.1%} off the transient's, "
                         f"which would count its noise low")
    return errors


def jitter(source):
    """Random jitter figures from the files that bench/noise.sp writes, in one folder or one a code."""
    folders = _folders(source)
    by_code = _code_folders(folders)
    clocks, figures = {}, {}
    data = None
    for code in CODES:
        folder = by_code[code]
        point = read_point(folder / f"noise_point_{code}.txt")
        if int(point["code"]) != code:
            raise NoiseError(f"noise_point_{code}.txt is for code {int(point['code'])}")
        waves = read_table(folder / f"noise_tran_{code}.txt")
        missing = [name for name in TRANSIENT_COLUMNS if name not in waves]
        if missing:
            raise NoiseError(f"noise_tran_{code}.txt has no column {', '.join(missing)}")
        stages = _stage_jitter(folder, code, CLOCK_STAGES, waves, SETTLE_CLOCK_S)
        slews = {column: stages[stage]["slew_v_per_s"] for stage, _, column in CLOCK_STAGES}
        errors, core = check_point(point, slews)
        clocks[code] = float(np.sqrt(sum(stage["jitter_s"] ** 2 for stage in stages.values())))
        figures[f"rj_clock_code{code}_ps"] = clocks[code] * 1e12
        for stage, values in stages.items():
            figures[f"rj_{stage}_code{code}_ps"] = values["jitter_s"] * 1e12
            figures[f"noise_{stage}_code{code}_uv"] = values["noise_v"] * 1e6
            figures[f"slew_{stage}_code{code}_mv_per_ps"] = values["slew_v_per_s"] * 1e-9
        for stage, error in errors.items():
            figures[f"gain_error_{stage}_code{code}_pct"] = error * 100
        figures[f"slew_core_held_code{code}_mv_per_ps"] = core * 1e-9
        for end in ("cancel", "cross"):
            figures[f"noise_core_{end}_code{code}_uv"] = _spectrum_rms(folder, f"core_{end}", code) * 1e6
        if code == DATA_CODE:
            data_stages = _stage_jitter(folder, code, DATA_STAGES, waves, SETTLE_DATA_S)
            data_slews = {"rx": effective_slew(waves["time"], waves["rx"], SETTLE_DATA_S),
                          "mid": data_stages["limiter1"]["slew_v_per_s"],
                          "din": data_stages["limiter2"]["slew_v_per_s"]}
            for stage, error in check_data(point, data_slews).items():
                figures[f"gain_error_{stage}_pct"] = error * 100
            data = float(np.sqrt(sum(stage["jitter_s"] ** 2 for stage in data_stages.values())))
            for stage, values in data_stages.items():
                figures[f"rj_{stage}_ps"] = values["jitter_s"] * 1e12
                figures[f"noise_{stage}_uv"] = values["noise_v"] * 1e6
                figures[f"slew_{stage}_mv_per_ps"] = values["slew_v_per_s"] * 1e-9
    total, _, totals = combine(data, {code: value for code, value in clocks.items()})
    result = {"rj_rms_ps": total * 1e12, "rj_data_ps": data * 1e12}
    result.update({f"rj_code{code}_ps": value * 1e12 for code, value in totals.items()})
    result.update(figures)
    return result
