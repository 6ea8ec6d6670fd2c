"""Random jitter at the samplers from the noise bench: integrated noise over the slew at the crossing."""

from pathlib import Path

import numpy as np

# Integration band. Below 100 kHz the loop tracks the phase, and above 100 GHz every
# spectrum has fallen far below its plateau.
BAND_HZ = (1e5, 1e11)
SETTLE_S = 1e-9
MIN_CROSSINGS = 8
TRANSIENT = "noise_tran.txt"
SPECTRA = {"data": "noise_data.txt", "clock_code0": "noise_clock0.txt", "clock_code16": "noise_clock16.txt"}
DONE = "noise_bench done"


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


def integrated_rms(frequency, density, band=BAND_HZ):
    """RMS of a noise density (per root hertz) over the band, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.union1d(frequency[(frequency > low) & (frequency < high)], [low, high])
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def crossing_slews(time, value, start):
    """Magnitude of the slope at each zero crossing after start, from the two points around it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise NoiseError("time and value must be equal one-dimensional arrays")
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[time[change] >= start]
    slopes = (value[change + 1] - value[change]) / (time[change + 1] - time[change])
    return np.abs(slopes)


def median_slew(time, value, start=SETTLE_S, least=MIN_CROSSINGS):
    slews = crossing_slews(time, value, start)
    if len(slews) < least:
        raise NoiseError(f"only {len(slews)} crossings after {start:.3g} s")
    return float(np.median(slews))


def rms_jitter(noise_v, slew_v_per_s):
    if slew_v_per_s <= 0:
        raise NoiseError("the slew must be positive")
    return noise_v / slew_v_per_s


def combine(data_s, clocks_s):
    """Data and clock jitter as root sum of squares for each clock, and the worse clock's total."""
    totals = {name: float(np.hypot(data_s, value)) for name, value in clocks_s.items()}
    worst = max(totals, key=totals.get)
    return totals[worst], worst, totals


def _folder(folder_or_log):
    path = Path(folder_or_log)
    if path.is_file():
        if DONE not in path.read_text(errors="replace"):
            raise NoiseError(f"{path} does not show the noise deck finishing")
        return path.parent
    if not path.is_dir():
        raise NoiseError(f"no such file or folder: {path}")
    return path


def jitter(folder_or_log):
    """Random jitter figures from the files that bench/noise.sp writes in its run folder."""
    folder = _folder(folder_or_log)
    waves = read_table(folder / TRANSIENT)
    for name in ("time", "din", "clk0", "clk16"):
        if name not in waves:
            raise NoiseError(f"{TRANSIENT} has no column {name}")
    slews = {
        "data": median_slew(waves["time"], waves["din"]),
        "clock_code0": median_slew(waves["time"], waves["clk0"]),
        "clock_code16": median_slew(waves["time"], waves["clk16"]),
    }
    noise = {}
    for path_name, file_name in SPECTRA.items():
        table = read_table(folder / file_name)
        if "frequency" not in table or "onoise_spectrum" not in table:
            raise NoiseError(f"{file_name} lacks frequency or onoise_spectrum")
        noise[path_name] = integrated_rms(table["frequency"], table["onoise_spectrum"])
    parts = {name: rms_jitter(noise[name], slews[name]) for name in SPECTRA}
    total, _, totals = combine(parts["data"], {"clock_code0": parts["clock_code0"],
                                               "clock_code16": parts["clock_code16"]})
    result = {
        "rj_rms_ps": total * 1e12,
        "rj_code0_ps": totals["clock_code0"] * 1e12,
        "rj_code16_ps": totals["clock_code16"] * 1e12,
        "rj_data_ps": parts["data"] * 1e12,
        "rj_clock_code0_ps": parts["clock_code0"] * 1e12,
        "rj_clock_code16_ps": parts["clock_code16"] * 1e12,
    }
    for name in SPECTRA:
        result[f"noise_{name}_uv"] = noise[name] * 1e6
        result[f"slew_{name}_mv_per_ps"] = slews[name] * 1e3 * 1e-12
    return result
