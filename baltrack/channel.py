"""Input channel: an RLGC line in scikit-rf and its ngspice ladder.

The line has skin-effect resistance with its internal inductance and a
Djordjevic-Sarkar dielectric, so the model is causal and a ladder of R, L, C
can follow its phase as well as its loss. The ladder keeps only a short part
of the line delay and a lossless T line carries the rest, which lets a dozen
sections reach well past 10 GHz.
"""

import hashlib
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import numpy as np

Z_REF = 50.0
NYQUIST = 4.977e9
UI = 100.47e-12

LINE_KEYS = (
    "length",
    "resistance_dc",
    "skin_coefficient",
    "inductance",
    "capacitance",
    "loss_tangent",
    "reference_frequency",
    "dielectric_low",
    "dielectric_high",
)
LADDER_KEYS = ("sections", "delay", "skin_branches", "dielectric_branches")
INTEGER_KEYS = ("sections", "skin_branches", "dielectric_branches")

# Fit band of the ladder. The S21 match runs up to 20 GHz, where a 100 ps
# pulse still has energy. The ladder's DC resistance is pinned to the line's.
FIT_LOW = 2e6
FIT_HIGH = 2e10
BRANCH_LOW = 3e7
BRANCH_HIGH = 6e10
FIT_LIMIT_DB = 0.05

SUBCKT = "channel"


class ChannelFileError(ValueError):
    pass


class LadderFitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Channel:
    length: float
    resistance_dc: float
    skin_coefficient: float
    inductance: float
    capacitance: float
    loss_tangent: float
    reference_frequency: float
    dielectric_low: float
    dielectric_high: float
    sections: int
    delay: float
    skin_branches: int
    dielectric_branches: int
    digest: str


# parameter file

def _number(table, section, key):
    if key not in table:
        raise ChannelFileError(f"[{section}] has no key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelFileError(f"[{section}] {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ChannelFileError(f"[{section}] {key} = {value!r} must be positive")
    if key in INTEGER_KEYS and not isinstance(value, int):
        raise ChannelFileError(f"[{section}] {key} = {value!r} must be an integer")
    return value


def _table(document, section, keys):
    if section not in document or not isinstance(document[section], dict):
        raise ChannelFileError(f"no [{section}] table")
    table = document[section]
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise ChannelFileError(f"[{section}] has unknown keys: {', '.join(unknown)}")
    return {key: _number(table, section, key) for key in keys}


def load(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    try:
        document = tomllib.loads(blob.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ChannelFileError(f"{path}: {error}") from error

    unknown = sorted(set(document) - {"line", "ladder"})
    if unknown:
        raise ChannelFileError(f"{path}: unknown tables: {', '.join(unknown)}")
    values = _table(document, "line", LINE_KEYS)
    values.update(_table(document, "ladder", LADDER_KEYS))
    channel = Channel(**values, digest=hashlib.sha256(blob).hexdigest())

    if channel.dielectric_low >= channel.dielectric_high:
        raise ChannelFileError(f"{path}: dielectric_low must lie below dielectric_high")
    if channel.delay >= line_delay(channel):
        raise ChannelFileError(f"{path}: ladder delay must be shorter than the line delay")
    return channel


# line model

def _debye_shape(channel, omega):
    low = 2 * np.pi * channel.dielectric_low
    high = 2 * np.pi * channel.dielectric_high
    return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)


def dielectric(channel):
    """High-frequency capacitance and Djordjevic-Sarkar step, both per metre."""
    shape = _debye_shape(channel, 2 * np.pi * channel.reference_frequency)
    step = channel.loss_tangent * channel.capacitance / -shape.imag
    return channel.capacitance - step * shape.real, step


def per_metre(channel, frequency):
    """Series impedance and shunt admittance per metre."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    skin = channel.skin_coefficient * np.sqrt(frequency) * (1 + 1j)
    impedance = channel.resistance_dc + skin + 1j * omega * channel.inductance
    infinite, step = dielectric(channel)
    admittance = 1j * omega * (infinite + step * _debye_shape(channel, omega))
    return impedance, admittance


def reference_inductance(channel):
    internal = channel.skin_coefficient / (2 * np.pi * math.sqrt(channel.reference_frequency))
    return channel.inductance + internal


def line_delay(channel):
    return channel.length * math.sqrt(reference_inductance(channel) * channel.capacitance)


def network(channel, frequency):
    """The line as a scikit-rf two-port in the 50 ohm reference (frequency > 0)."""
    import skrf
    from skrf.media import DistributedCircuit

    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("the line network needs frequencies above zero")
    impedance, admittance = per_metre(channel, frequency)
    omega = 2 * np.pi * frequency
    media = DistributedCircuit(
        skrf.Frequency.from_f(frequency, unit="hz"),
        z0_port=Z_REF,
        R=impedance.real,
        L=impedance.imag / omega,
        G=admittance.real,
        C=admittance.imag / omega,
    )
    return media.line(channel.length, "m")


def model_s21(channel, frequency):
    """S21 of the line, with the DC point taken as the series DC resistance."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s21 = np.empty(len(frequency), dtype=complex)
    dc = frequency == 0
    s21[dc] = 2 * Z_REF / (2 * Z_REF + channel.resistance_dc * channel.length)
    if np.any(~dc):
        s21[~dc] = network(channel, frequency[~dc]).s[:, 1, 0]
    return s21


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ladder

@dataclass
class Ladder:
    """Element totals of the ladder, spread evenly over its sections."""

    sections: int
    resistance: float
    inductance: float
    capacitance: float
    skin_resistance: np.ndarray
    skin_time: np.ndarray
    dielectric_capacitance: np.ndarray
    dielectric_time: np.ndarray
    line_delay: float

    def vector(self):
        return np.log(np.concatenate([
            [self.inductance, self.capacitance],
            self.skin_resistance, self.skin_time,
            self.dielectric_capacitance, self.dielectric_time,
        ]))

    def with_vector(self, vector):
        value = np.exp(vector)
        skin = len(self.skin_resistance)
        cut = np.cumsum([2, skin, skin, len(self.dielectric_capacitance)])
        return Ladder(
            self.sections, self.resistance, value[0], value[1],
            value[cut[0]:cut[1]], value[cut[1]:cut[2]],
            value[cut[2]:cut[3]], value[cut[3]:], self.line_delay,
        )

    def series(self, s):
        branches = sum(r * s * t / (1 + s * t) for r, t in zip(self.skin_resistance, self.skin_time))
        return self.resistance + s * self.inductance + branches

    def shunt(self, s):
        branches = sum(c * s / (1 + s * t) for c, t in zip(self.dielectric_capacitance, self.dielectric_time))
        return s * self.capacitance + branches

    def s21(self, frequency):
        """S21 of ladder and T line from their ABCD matrices."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        series = self.series(s) / self.sections
        shunt = self.shunt(s) / self.sections
        one = np.ones_like(s)

        a, b, c, d = one, 0 * one, shunt / 2, one
        for index in range(self.sections):
            b = b + a * series
            d = d + c * series
            half = 0.5 if index == self.sections - 1 else 1.0
            a = a + b * shunt * half
            c = c + d * shunt * half

        angle = s.imag * self.line_delay
        cos, sin = np.cos(angle), 1j * np.sin(angle)
        a, b = a * cos + b * sin / Z_REF, a * sin * Z_REF + b * cos
        c, d = c * cos + d * sin / Z_REF, c * sin * Z_REF + d * cos
        return 2 / (a + b / Z_REF + c * Z_REF + d)


def _nonnegative_fit(columns, target):
    from scipy.optimize import nnls

    weight = 1 / np.abs(target)
    matrix = np.array(columns).T * weight[:, None]
    goal = target * weight
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return solution


def _first_guess(channel):
    """Branch values from linear fits of the skin and dielectric terms alone."""
    frequency = np.logspace(np.log10(FIT_LOW) - 0.5, np.log10(FIT_HIGH) + 0.3, 300)
    s = 2j * np.pi * frequency
    removed = 1 - channel.delay / line_delay(channel)
    resistance = channel.length * channel.resistance_dc

    skin_time = 1 / (2 * np.pi * np.geomspace(BRANCH_LOW, BRANCH_HIGH, channel.skin_branches))
    skin = channel.length * channel.skin_coefficient * np.sqrt(frequency) * (1 + 1j)
    fit = _nonnegative_fit([s] + [s * t / (1 + s * t) for t in skin_time], skin)
    inductance = channel.length * (channel.inductance - removed * reference_inductance(channel)) + fit[0]
    skin_resistance = fit[1:]

    # The Debye step above the top branch corner acts as plain capacitance.
    dielectric_time = 1 / (2 * np.pi * np.geomspace(BRANCH_LOW, BRANCH_HIGH, channel.dielectric_branches))
    infinite, step = dielectric(channel)
    far = _debye_shape(channel, 2 * np.pi * 1e3 * BRANCH_HIGH)
    excess = channel.length * s * step * (_debye_shape(channel, s.imag) - far)
    fit = _nonnegative_fit([s] + [s / (1 + s * t) for t in dielectric_time], excess)
    capacitance = channel.length * (infinite + step * far.real - removed * channel.capacitance) + fit[0]
    dielectric_capacitance = fit[1:]

    if skin_resistance.max() <= 0 or dielectric_capacitance.max() <= 0:
        raise LadderFitError("no branch found for the skin or dielectric term")
    if inductance <= 0 or capacitance <= 0:
        raise LadderFitError("ladder delay too short for the line's dispersion")

    # Keep every branch alive so the refinement can move it.
    floor = 1e-6
    skin_resistance = np.maximum(skin_resistance, floor * skin_resistance.max())
    dielectric_capacitance = np.maximum(dielectric_capacitance, floor * dielectric_capacitance.max())
    return Ladder(
        channel.sections, resistance,
        inductance, capacitance, skin_resistance, skin_time,
        dielectric_capacitance, dielectric_time, line_delay(channel) - channel.delay,
    )


def fit_grid():
    return np.concatenate([np.geomspace(FIT_LOW, 1e9, 40, endpoint=False), np.linspace(1e9, FIT_HIGH, 160)])


def fit_ladder(channel):
    """Ladder element values fitted to the model's complex S21, delay included."""
    from scipy.optimize import least_squares

    guess = _first_guess(channel)
    frequency = fit_grid()
    target = model_s21(channel, frequency)
    weight = np.where(frequency <= 1e10, 1.0, 0.5)

    # Trial steps of the fit can overflow; such a step just gets a large residual.
    def residual(vector):
        with np.errstate(all="ignore"):
            error = (guess.with_vector(vector).s21(frequency) - target) * weight
        error = np.where(np.isfinite(error), error, 10.0)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, guess.vector(), method="lm", max_nfev=4000)
    ladder = guess.with_vector(result.x)
    if not np.all(np.isfinite(result.x)):
        raise LadderFitError("ladder fit diverged")

    # A branch that the fit has pushed to nothing or far out of band only adds
    # tiny elements to the netlist, so it is refused rather than written.
    shares = np.concatenate([
        ladder.skin_resistance / ladder.skin_resistance.sum(),
        ladder.dielectric_capacitance / ladder.dielectric_capacitance.sum(),
    ])
    corners = 1 / (2 * np.pi * np.concatenate([ladder.skin_time, ladder.dielectric_time]))
    if shares.min() < 1e-3 or corners.min() < 1e5 or corners.max() > 1e12:
        raise LadderFitError("a ladder branch is degenerate, use fewer branches")

    band = frequency <= 1e10
    error = np.abs(loss_db(ladder.s21(frequency[band])) - loss_db(target[band]))
    if error.max() > FIT_LIMIT_DB:
        raise LadderFitError(f"ladder misses the model by {error.max():.3f} dB below 10 GHz")
    return ladder


# netlist

def _value(number):
    return f"{number:.6g}"


def _side(ladder, port_in, port_out, tag):
    lines = []
    count = ladder.sections
    series = {
        "r": ladder.resistance / count,
        "l": ladder.inductance / count,
    }
    skin = [(r / count, r * t / count) for r, t in zip(ladder.skin_resistance, ladder.skin_time)]
    debye = [(c / count, t / (c / count)) for c, t in zip(ladder.dielectric_capacitance, ladder.dielectric_time)]

    def node(index):
        return port_in if index == 0 else f"{tag}{index}"

    def shunt(index, share):
        here = node(index)
        lines.append(f"c{tag}{index} {here} gnd {_value(ladder.capacitance / count * share)}")
        for branch, (capacitance, resistance) in enumerate(debye, 1):
            inner = f"{tag}{index}d{branch}"
            lines.append(f"r{tag}{index}d{branch} {here} {inner} {_value(resistance / share)}")
            lines.append(f"c{tag}{index}d{branch} {inner} gnd {_value(capacitance * share)}")

    shunt(0, 0.5)
    for index in range(1, count + 1):
        start = node(index - 1)
        lines.append(f"l{tag}{index} {start} {tag}{index}a {_value(series['l'])}")
        lines.append(f"r{tag}{index} {tag}{index}a {tag}{index}s0 {_value(series['r'])}")
        for branch, (resistance, inductance) in enumerate(skin, 1):
            left = f"{tag}{index}s{branch - 1}"
            right = node(index) if branch == len(skin) else f"{tag}{index}s{branch}"
            lines.append(f"r{tag}{index}s{branch} {left} {right} {_value(resistance)}")
            lines.append(f"l{tag}{index}s{branch} {left} {right} {_value(inductance)}")
        shunt(index, 0.5 if index == count else 1.0)

    lines.append(
        f"t{tag} {node(count)} gnd {port_out} gnd z0={_value(Z_REF)} td={_value(ladder.line_delay)} rel=10"
    )
    return lines


def netlist(channel, ladder, source="bench/channel.toml"):
    nyquist = np.array([NYQUIST])
    model = loss_db(model_s21(channel, nyquist))[0]
    fitted = loss_db(ladder.s21(nyquist))[0]
    lines = [
        "* input channel ladder, generated: do not edit by hand",
        f"* made by python3 -m baltrack.channel write from {source}",
        f"* source sha256 {channel.digest}",
        f"* loss at {NYQUIST / 1e9:.3f} GHz: model {model:.3f} dB, ladder (fit) {fitted:.3f} dB",
        "* two identical uncoupled 50 ohm lines, one per side",
        f"* {ladder.sections} R-L-C sections with {len(ladder.skin_resistance)} skin (R||L)"
        f" and {len(ladder.dielectric_capacitance)} dielectric (R+C) branches, then a lossless T line",
        "",
        f".subckt {SUBCKT} in_p in_n out_p out_n gnd",
        "",
        "* p side",
    ]
    lines += _side(ladder, "in_p", "out_p", "p")
    lines += ["", "* n side"]
    lines += _side(ladder, "in_n", "out_n", "n")
    lines += ["", f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def header_digest(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("* source sha256 "):
                return line.split()[-1]
    raise ChannelFileError(f"{path}: no source digest line")


# pulse response

def pulse_spectrum(frequency, width=UI, edge=10e-12, start=50e-12, amplitude=1.0):
    """Spectrum of a trapezoid pulse, 50% width `width`, linear edges, first edge at `start`."""
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def model_pulse(channel, step=0.5e-12, points=16384, **pulse):
    """Load voltage for the pulse EMF through 50 ohm source and 50 ohm load, by FFT of S21."""
    frequency = np.fft.rfftfreq(points, step)
    spectrum = pulse_spectrum(frequency, **pulse) * model_s21(channel, frequency) / 2
    time = np.arange(points) * step
    return time, np.fft.irfft(spectrum / step, points)


def pulse_error(time, value, reference_time, reference):
    """Largest difference over the reference window, as a share of the reference peak."""
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    resampled = np.interp(reference_time[inside], time, value)
    return np.max(np.abs(resampled - reference[inside])) / np.max(np.abs(reference))


# ngspice runs

def _ngspice(deck, folder):
    binary = shutil.which("ngspice")
    if binary is None:
        raise RuntimeError("ngspice not found on PATH")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    run = subprocess.run(
        [binary, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return run


def _read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise RuntimeError(f"{path}: expected {columns} columns of data")
    return data


def simulate_ac(ladder_path, frequency):
    """S21 of each side of the ladder file, both sides driven in antiphase."""
    frequency = np.atleast_1d(frequency)
    sweep = "\n".join(f"ac lin 1 {f:.9g} {f:.9g}\nwrdata ac{i}.txt v(out_p) v(out_n)"
                      for i, f in enumerate(frequency))
    deck = f"""channel ladder, ac
.include {os.path.abspath(ladder_path)}
vp sp 0 dc 0 ac 1
vn sn 0 dc 0 ac 1 180
rsp sp in_p 50
rsn sn in_n 50
xch in_p in_n out_p out_n 0 {SUBCKT}
rlp out_p 0 50
rln out_n 0 50
.options num_threads=1
.control
set num_threads=1
{sweep}
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="channel_ac_") as folder:
        _ngspice(deck, folder)
        rows = [_read_columns(os.path.join(folder, f"ac{i}.txt"), 6)[0] for i in range(len(frequency))]
    rows = np.array(rows)
    if not np.allclose(rows[:, 0], frequency, rtol=1e-6):
        raise RuntimeError("ngspice returned other frequencies than asked for")
    positive = 2 * (rows[:, 1] + 1j * rows[:, 2])
    negative = -2 * (rows[:, 4] + 1j * rows[:, 5])
    return positive, negative


def simulate_pulse(ladder_path, stop=3e-9, step=0.5e-12, width=UI, edge=10e-12, start=50e-12):
    """Load voltage on the p side for the pulse EMF through 50 ohm, from ngspice."""
    flat = width - edge
    deck = f"""channel ladder, pulse response
.include {os.path.abspath(ladder_path)}
vp sp 0 pulse(0 1 {start:.6g} {edge:.6g} {edge:.6g} {flat:.6g} 1)
rsp sp in_p 50
rsn in_n 0 50
xch in_p in_n out_p out_n 0 {SUBCKT}
rlp out_p 0 50
rln out_n 0 50
.options num_threads=1
.control
set num_threads=1
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata pulse.txt v(out_p)
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="channel_tran_") as folder:
        _ngspice(deck, folder)
        data = _read_columns(os.path.join(folder, "pulse.txt"), 2)
    return data[:, 0], data[:, 1]


# plot

def plot(channel, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, 20e9, 401)
    loss = loss_db(model_s21(channel, frequency))
    at_nyquist = loss_db(model_s21(channel, [NYQUIST]))[0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue", label="line model")
    axes.axvline(NYQUIST / 1e9, color="tab:gray", linestyle="--", linewidth=1)
    axes.plot([NYQUIST / 1e9], [at_nyquist], "o", color="tab:red",
              label=f"{at_nyquist:.2f} dB at {NYQUIST / 1e9:.3f} GHz")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss, -S21 (dB)")
    axes.set_title("Input channel loss, 50 ohm reference")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# command line

DEFAULT_SOURCE = "bench/channel.toml"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m baltrack.channel")
    parser.add_argument("command", choices=["write", "plot", "check"])
    parser.add_argument("output", nargs="?", help="ladder file (write, check) or PNG (plot)")
    parser.add_argument("--source", default=DEFAULT_SOURCE)
    args = parser.parse_args(argv)

    channel = load(args.source)
    if args.command == "write":
        if not args.output:
            parser.error("write needs the ladder file name")
        text = netlist(channel, fit_ladder(channel), args.source)
        with open(args.output, "w") as handle:
            handle.write(text)
    elif args.command == "plot":
        if not args.output:
            parser.error("plot needs the PNG file name")
        plot(channel, args.output)
    else:
        ladder_path = args.output or "bench/channel_ladder.sp"
        if header_digest(ladder_path) != channel.digest:
            raise SystemExit(f"{ladder_path} is stale: rerun write")
        model = loss_db(model_s21(channel, [NYQUIST]))[0]
        positive, negative = simulate_ac(ladder_path, [NYQUIST])
        print(f"model_loss_db = {model:.4f}")
        print(f"ladder_loss_p_db = {loss_db(positive)[0]:.4f}")
        print(f"ladder_loss_n_db = {loss_db(negative)[0]:.4f}")
        reference_time, reference = model_pulse(channel)
        time, value = simulate_pulse(ladder_path)
        print(f"pulse_peak_model_v = {reference.max():.4f}")
        print(f"pulse_error_of_peak = {pulse_error(time, value, reference_time, reference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
