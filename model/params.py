"""Model parameter file (format baltrack-model/1)."""

import json
import math
import re
from dataclasses import dataclass
from typing import Optional

import numpy as np

FORMAT = "baltrack-model/1"
CODES = 128
SOURCES = ("schematic", "extracted")
# schematic blocks with some of them drawn, as "schematic with the extracted phase_interpolator"
MIXED = re.compile(r"schematic with the extracted [a-z0-9_]+(, [a-z0-9_]+)*")


class ParamsError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    path: str
    corner: str
    source: str
    run: str
    bit_rate_hz: float
    pulse_dt_ui: float
    pulse_start_ui: float
    pulse_volts: np.ndarray
    pulse_offset_v: float
    pulse_fit_rms_mv: float
    source_eye_ui: float
    source_bits: int
    bit_start_ui: float
    window_ps: float
    sensitivity_mv: float
    aperture_ps: float
    clk_d_rise_ui: np.ndarray
    clk_d_fall_ui: np.ndarray
    clk_e_rise_ui: np.ndarray
    clk_e_fall_ui: np.ndarray
    settle_ui: float
    spacing_mismatch_ui: Optional[float]
    rj_rms_ps: Optional[float]
    ripple_codes: Optional[np.ndarray]
    ripple_vcc_ui_per_mv: Optional[np.ndarray]
    ripple_vdd_ui_per_mv: Optional[np.ndarray]
    latency_analog_ui: float

    @property
    def has_noise(self):
        return self.rj_rms_ps is not None

    @property
    def has_ripple(self):
        return self.ripple_codes is not None

    @property
    def ui_s(self):
        return 1.0 / self.bit_rate_hz

    @property
    def ui_ps(self):
        return 1e12 / self.bit_rate_hz

    def ps_to_ui(self, picoseconds):
        return picoseconds / self.ui_ps


def _flatten(tree, prefix, out, where):
    for key, value in tree.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            if not value:
                # kept so that an empty optional section is told from an absent one
                out[name] = value
            _flatten(value, name + ".", out, where)
        else:
            if name in out:
                raise ParamsError(f"{where}: key {name} appears twice")
            out[name] = value


class _Reader:
    def __init__(self, flat, where):
        self.flat = flat
        self.where = where

    def raw(self, key):
        if key not in self.flat:
            raise ParamsError(f"{self.where}: missing key {key}")
        return self.flat[key]

    def text(self, key):
        value = self.raw(key)
        if not isinstance(value, str) or not value.strip():
            raise ParamsError(f"{self.where}: {key} must be a non-empty string")
        return value

    def number(self, key, low=None, high=None, above=None):
        value = self.raw(key)
        # bool is an int in Python, and a true/false in a figure is a garbled file
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamsError(f"{self.where}: {key} must be a number, not {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{self.where}: {key} is not finite")
        if low is not None and value < low:
            raise ParamsError(f"{self.where}: {key} = {value} is below {low}")
        if high is not None and value > high:
            raise ParamsError(f"{self.where}: {key} = {value} is above {high}")
        if above is not None and value <= above:
            raise ParamsError(f"{self.where}: {key} = {value} must exceed {above}")
        return value

    def whole(self, key, low=None):
        value = self.number(key, low=low)
        if value != math.floor(value):
            raise ParamsError(f"{self.where}: {key} = {value} must be a whole number")
        return int(value)

    def section(self, name, keys):
        """True when every key of an optional section is given, False when none is; a part is an error."""
        if name in self.flat:
            raise ParamsError(f"{self.where}: {name} must be an object holding {', '.join(keys)}, "
                              f"not {self.flat[name]!r}")
        given = [key for key in keys if f"{name}.{key}" in self.flat]
        if given and len(given) < len(keys):
            missing = ", ".join(f"{name}.{key}" for key in keys if key not in given)
            raise ParamsError(f"{self.where}: section {name} lacks {missing}")
        stray = [key for key in self.flat if key.startswith(name + ".") and key[len(name) + 1:] not in keys]
        if stray:
            raise ParamsError(f"{self.where}: unknown key {stray[0]}")
        return bool(given)

    def array(self, key, length=None, min_length=1):
        value = self.raw(key)
        if not isinstance(value, list):
            raise ParamsError(f"{self.where}: {key} must be a list")
        if length is not None and len(value) != length:
            raise ParamsError(f"{self.where}: {key} has {len(value)} values, {length} expected")
        if len(value) < min_length:
            raise ParamsError(f"{self.where}: {key} has {len(value)} values, at least {min_length} expected")
        for index, item in enumerate(value):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(float(item)):
                raise ParamsError(f"{self.where}: {key}[{index}] = {item!r} is not a finite number")
        return np.array(value, dtype=float)


def parse(tree, where="model parameters"):
    """Checks a parameter tree (nested objects, or dotted keys) and returns Params."""
    if not isinstance(tree, dict):
        raise ParamsError(f"{where}: the file must hold one JSON object")
    flat = {}
    _flatten(tree, "", flat, where)
    read = _Reader(flat, where)

    if read.raw("format") != FORMAT:
        raise ParamsError(f"{where}: format is {read.raw('format')!r}, {FORMAT!r} expected")
    source = read.text("source")
    if source not in SOURCES and not MIXED.fullmatch(source):
        raise ParamsError(f"{where}: source is {source!r}, one of {', '.join(SOURCES)} "
                          f"or 'schematic with the extracted CELL, ...' expected")

    # noise, ripple and spacing are optional sections, but a section is given whole or not at all
    noise = read.section("noise", ("rj_rms_ps",))
    ripple = read.section("ripple", ("codes", "vcc_ui_per_mv", "vdd_ui_per_mv"))
    spacing = read.section("spacing", ("mismatch_ui",))
    ripple_codes = ripple_vcc = ripple_vdd = None
    if ripple:
        ripple_codes = read.array("ripple.codes")
        if np.any(ripple_codes != np.round(ripple_codes)) or np.any(ripple_codes < 0) or \
                np.any(ripple_codes >= CODES):
            raise ParamsError(f"{where}: ripple.codes must be whole codes from 0 to 127")
        if len(np.unique(np.mod(ripple_codes, 32))) != len(ripple_codes):
            raise ParamsError(f"{where}: ripple.codes repeat a code modulo 32")
        ripple_vcc = read.array("ripple.vcc_ui_per_mv", len(ripple_codes))
        ripple_vdd = read.array("ripple.vdd_ui_per_mv", len(ripple_codes))

    params = Params(
        path=where,
        corner=read.text("corner"),
        source=source,
        run=read.text("run"),
        bit_rate_hz=read.number("bit_rate_hz", above=0.0),
        pulse_dt_ui=read.number("pulse.dt_ui", above=0.0, high=0.5),
        pulse_start_ui=read.number("pulse.start_ui"),
        pulse_volts=read.array("pulse.volts", min_length=4),
        pulse_offset_v=read.number("pulse.offset_v"),
        pulse_fit_rms_mv=read.number("pulse.fit_rms_mv", low=0.0),
        source_eye_ui=read.number("pulse.source_eye_ui", low=0.0, high=1.0),
        source_bits=read.whole("pulse.source_bits", low=1),
        bit_start_ui=read.number("bit_start_ui"),
        window_ps=read.number("sampler.window_ps", low=0.0),
        sensitivity_mv=read.number("sampler.sensitivity_mv", low=0.0),
        aperture_ps=read.number("sampler.aperture_ps"),
        clk_d_rise_ui=read.array("interpolator.clk_d_rise_ui", CODES),
        clk_d_fall_ui=read.array("interpolator.clk_d_fall_ui", CODES),
        clk_e_rise_ui=read.array("interpolator.clk_e_rise_ui", CODES),
        clk_e_fall_ui=read.array("interpolator.clk_e_fall_ui", CODES),
        settle_ui=read.number("interpolator.settle_ui", low=0.0),
        spacing_mismatch_ui=read.number("spacing.mismatch_ui", low=0.0) if spacing else None,
        rj_rms_ps=read.number("noise.rj_rms_ps", low=0.0) if noise else None,
        ripple_codes=ripple_codes,
        ripple_vcc_ui_per_mv=ripple_vcc,
        ripple_vdd_ui_per_mv=ripple_vdd,
        latency_analog_ui=read.number("latency.analog_ui", low=0.0),
    )
    if params.pulse_dt_ui * (len(params.pulse_volts) - 1) < 1.0:
        raise ParamsError(f"{where}: pulse.volts spans less than one UI")
    return params


def load(path):
    """Reads and checks a model_params.json."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamsError(f"{path}: cannot read the parameter file ({error.strerror})") from error
    try:
        tree = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not valid JSON ({error})") from error
    except ValueError as error:
        raise ParamsError(f"{path}: {error}") from error
    return parse(tree, str(path))


def _refuse_constant(name):
    # json accepts NaN and Infinity unless told otherwise
    raise ValueError(f"{name} is not a finite number")
