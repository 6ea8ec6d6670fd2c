import dataclasses
import struct
from pathlib import Path

import numpy as np
import pytest

from baltrack import channel

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "bench" / "channel.toml"
LADDER = ROOT / "bench" / "channel_ladder.sp"

# ngspice against the model
NYQUIST_LIMIT_DB = 0.02
BAND_LIMIT_DB = 0.1
PULSE_LIMIT = 0.03


@pytest.fixture(scope="module")
def line():
    return channel.load(SOURCE)


@pytest.fixture(scope="module")
def pulses(line):
    reference = channel.model_pulse(line)
    simulated = channel.simulate_pulse(LADDER)
    return reference, simulated


# model

def test_model_loss_at_nyquist(line):
    loss = channel.loss_db(channel.model_s21(line, [channel.NYQUIST]))[0]
    assert abs(loss - 4.0) <= 0.1


def test_model_loss_rises_with_frequency(line):
    loss = channel.loss_db(channel.model_s21(line, np.linspace(0.5e9, 20e9, 40)))
    assert np.all(np.diff(loss) > 0)


def test_dc_point_joins_the_sweep(line):
    s21 = channel.model_s21(line, [0.0, 1.0])
    assert abs(s21[0] - s21[1]) < 1e-4


# ladder file

def test_ladder_is_generated_from_current_parameters(line):
    assert channel.header_digest(LADDER) == line.digest


def test_ladder_loss_matches_model(line):
    frequency = np.array([1e6, 0.1e9, 1e9, 2.5e9, channel.NYQUIST, 7.5e9, 10e9])
    model = channel.loss_db(channel.model_s21(line, frequency))
    positive, negative = channel.simulate_ac(LADDER, frequency)
    nyquist = frequency == channel.NYQUIST
    for s21 in (positive, negative):
        error = np.abs(channel.loss_db(s21) - model)
        assert np.all(error[nyquist] <= NYQUIST_LIMIT_DB)
        assert np.all(error <= BAND_LIMIT_DB)


def test_ladder_pulse_matches_model(pulses):
    (reference_time, reference), (time, value) = pulses
    assert reference.max() > 0.3
    assert channel.pulse_error(time, value, reference_time, reference) <= PULSE_LIMIT


def test_pulse_measure_catches_wrong_loss_shift_and_sign(line, pulses):
    (reference_time, reference), (time, value) = pulses
    doubled = dataclasses.replace(
        line,
        resistance_dc=2 * line.resistance_dc,
        skin_coefficient=2 * line.skin_coefficient,
        loss_tangent=2 * line.loss_tangent,
    )
    doubled_time, doubled_reference = channel.model_pulse(doubled)
    wrong = [
        channel.pulse_error(time, value, doubled_time, doubled_reference),
        channel.pulse_error(time + 5e-12, value, reference_time, reference),
        channel.pulse_error(time - 5e-12, value, reference_time, reference),
        channel.pulse_error(time, -value, reference_time, reference),
    ]
    assert min(wrong) > 2 * PULSE_LIMIT


# parameter file

GARBLED = {
    "text value": ("length = 0.100", 'length = "0.100"'),
    "missing key": ("resistance_dc = 8.0", ""),
    "negative length": ("length = 0.100", "length = -0.100"),
    "zero sections": ("sections = 12", "sections = 0"),
    "fractional sections": ("sections = 12", "sections = 12.5"),
    "boolean value": ("loss_tangent = 0.0202", "loss_tangent = true"),
    "unknown key": ("sections = 12", "sections = 12\nsegments = 12"),
    "unknown table": ("[ladder]", "[extra]\nvalue = 1\n\n[ladder]"),
    "missing table": ("[ladder]", "[lader]"),
    "not toml": ("length = 0.100", "length = 0.100 m"),
    "inverted band": ("dielectric_low = 1e6", "dielectric_low = 1e12"),
    "ladder delay too long": ("delay = 52e-12", "delay = 1e-9"),
}


def test_copy_of_parameter_file_loads(tmp_path):
    copy = tmp_path / "channel.toml"
    copy.write_text(SOURCE.read_text())
    assert channel.load(copy).sections > 0


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameter_file_raises(tmp_path, case):
    old, new = GARBLED[case]
    text = SOURCE.read_text()
    assert old in text
    copy = tmp_path / "channel.toml"
    copy.write_text(text.replace(old, new, 1))
    with pytest.raises(channel.ChannelFileError):
        channel.load(copy)


# plot

def test_plot_is_a_small_png(tmp_path, line):
    path = tmp_path / "loss.png"
    channel.plot(line, path)
    blob = path.read_bytes()
    assert blob[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", blob[16:24])
    assert (width, height) == (600, 400)
    assert len(blob) < 60_000
