import math

import numpy as np
import pytest

from model import eye as eye_model
from model import jitter, params
from test_model_params import HAND_MADE, ideal_tree

UPDATE_S = 128 / 9.953e9


@pytest.mark.parametrize("kp_shift, amplitude", [(2, 0.15), (3, 0.15), (2, 0.3)])
def test_transfer_corner_of_a_bang_bang_loop(kp_shift, amplitude):
    # above its slew corner the loop puts out a triangle, whose fundamental is 3 dB down at
    # 4 sqrt(2) / pi^2 Kp step / (A T), about 0.57 Kp step / (A T)
    slew = 2.0 ** -kp_shift / 64
    corner = 4 * math.sqrt(2) / math.pi ** 2 * slew / (amplitude * UPDATE_S)
    frequencies = [corner * x for x in (0.05, 0.7, 0.85, 1.0, 1.15, 1.3)]
    result = jitter.transfer(params.load(HAND_MADE), frequencies, start_codes=(0, 64), amplitude_uipp=amplitude,
                             kp_shift=kp_shift, ki_shift=None, latency=0, sigma_ui=1e-6,
                             crossings=[0.0], table=False, offsets=4, periods=10)
    assert result.bandwidths_hz == pytest.approx([corner, corner], rel=0.10)


def test_narrow_transfer_at_low_frequency_is_unity():
    gain = jitter.transfer_point(params.load(HAND_MADE), 30e3, periods=6, offsets=4)
    assert abs(gain) == pytest.approx(1.0, abs=0.02)


def test_bandwidth_interpolation():
    assert jitter.bandwidth_3db([10, 100, 1000], [0.0, -1.0, -5.0]) == pytest.approx(10 ** 2.5, rel=1e-9)
    assert jitter.bandwidth_3db([10, 100], [0.0, -1.0]) == math.inf


def test_budget_terms():
    loaded = params.parse(ideal_tree(sensitivity_mv=0.0))
    charges = jitter.budget(loaded)
    assert charges.half_eye == pytest.approx(0.5, abs=1e-6)
    assert charges.half_deficit == 0.0
    # 0.4 V transitions over 0.1 UI: 10 mV is 0.0025 UI
    assert charges.offset == pytest.approx(0.0025, rel=0.01)
    assert charges.random == pytest.approx(7.034 * 0.3 / 100.47, rel=1e-3)
    assert charges.spacing == 0.03
    larger = jitter.budget(loaded, rj_ps=0.6)
    assert larger.random == pytest.approx(2 * charges.random, rel=1e-9)


def test_ripple_phase_opposes_the_jitter_peak():
    phase = jitter.ripple_phase_against(10e6, 100e6)
    peak = 0.25 / 10e6
    assert math.sin(2 * math.pi * 100e6 * peak + phase) == pytest.approx(-1.0, abs=1e-9)


FAST = dict(warmup=60, measure=240, steps=8)


def test_static_offset_costs_twice_its_size():
    loaded = params.load(HAND_MADE)
    static = jitter.budget(loaded).static
    base, _, _ = jitter.tolerance(loaded, 10e6, static_ui=static, **FAST)
    worse, _, _ = jitter.tolerance(loaded, 10e6, static_ui=static + 0.05, **FAST)
    assert base - worse == pytest.approx(0.1, abs=0.01)


def test_data_sampler_shift_costs_twice_its_size():
    # the loop locks the edge samplers, so data samplers moved by 0.05 UI either way lose 0.1 UIpp;
    # a clean pulse, exact tables and no ripple keep the unshifted case centred
    loaded = params.parse(ideal_tree(sensitivity_mv=20.0))
    options = dict(FAST, ripple_mvpp=0.0, ppm=0.0)
    base, _, _ = jitter.tolerance(loaded, 10e6, **options)
    for shift in (0.05, -0.05):
        moved, _, _ = jitter.tolerance(loaded, 10e6, phase_shift_ui=(shift, shift, 0.0, 0.0), **options)
        assert base - moved == pytest.approx(0.1, abs=0.012)


def test_closed_eye_has_no_tolerance():
    loaded = params.load(HAND_MADE)
    value, margin, _ = jitter.tolerance(loaded, 10e6, static_ui=0.5, **FAST)
    assert value == 0.0 and margin < 0


@pytest.mark.parametrize("measured_ps, charged_ps", [(0.25, 0.3), (0.5, 0.5)])
def test_random_jitter_charged_is_the_larger(measured_ps, charged_ps):
    tree = ideal_tree()
    tree["noise"]["rj_rms_ps"] = measured_ps
    charges = jitter.budget(params.parse(tree))
    assert charges.sigma_ui * 100.47 == pytest.approx(charged_ps, rel=1e-3)


@pytest.mark.parametrize("gains, peak", [((0.0, 0.08, -1.0, -6.0), 0.08), ((0.0, -0.5, 0.02, -6.0), 0.02),
                                         ((0.1, 0.0, -2.0, -6.0), 0.0)])
def test_peaking_against_the_lowest_frequency(monkeypatch, gains, peak):
    table = dict(zip((1e3, 10e3, 50e3, 200e3), gains))
    monkeypatch.setattr(jitter, "transfer_point",
                        lambda params, f, start_codes, **kw: np.full(len(start_codes), 10 ** (table[f] / 20)))
    result = jitter.transfer(params.load(HAND_MADE), (1e3, 10e3, 50e3, 200e3), start_codes=(64,), votes=None)
    assert result.peaking == pytest.approx(peak, abs=1e-9)
    assert 50e3 < result.bandwidth_hz < 200e3


# two start codes, one falling 3 dB between 50 and 100 kHz with little peaking, the other between
# 100 and 200 kHz with more, in both orders
FREQUENCIES = (1e3, 50e3, 100e3, 200e3)
NARROW_LOW_PEAK = (0.0, -1.0, -5.0, -10.0)
WIDE_HIGH_PEAK = (0.0, 0.09, -1.0, -5.0)


@pytest.mark.parametrize("first, second", [(NARROW_LOW_PEAK, WIDE_HIGH_PEAK), (WIDE_HIGH_PEAK, NARROW_LOW_PEAK)])
def test_transfer_reports_the_worst_start_code(monkeypatch, first, second):
    table = {16: dict(zip(FREQUENCIES, first)), 64: dict(zip(FREQUENCIES, second))}
    monkeypatch.setattr(jitter, "transfer_point", lambda params, f, start_codes, **kw: np.array(
        [10 ** (table[code][f] / 20) for code in start_codes]))
    result = jitter.transfer(params.load(HAND_MADE), FREQUENCIES, start_codes=(16, 64), votes=None)
    wide = 16 if first is WIDE_HIGH_PEAK else 64
    # -3 dB interpolated on a log axis: 50 kHz x 2^(2/4) and 100 kHz x 2^(2/4)
    expected = {WIDE_HIGH_PEAK: 100e3 * 2 ** 0.5, NARROW_LOW_PEAK: 50e3 * 2 ** 0.5}
    assert result.bandwidth_hz == pytest.approx(100e3 * 2 ** 0.5, rel=1e-9)
    assert result.start_codes[result.bandwidth_index] == wide
    assert result.peaking == pytest.approx(0.09, abs=1e-9)
    assert result.start_codes[result.peaking_index] == wide
    for index, gains in enumerate((first, second)):
        assert result.bandwidths_hz[index] == pytest.approx(expected[gains], rel=1e-9)


def test_transfer_picks_the_worst_of_each_row_apart(monkeypatch):
    # the highest bandwidth and the highest peaking come from different start codes
    table = {0: dict(zip(FREQUENCIES, (0.0, 0.02, -1.0, -5.0))), 48: dict(zip(FREQUENCIES, (0.0, 0.07, -4.0, -9.0)))}
    monkeypatch.setattr(jitter, "transfer_point", lambda params, f, start_codes, **kw: np.array(
        [10 ** (table[code][f] / 20) for code in start_codes]))
    result = jitter.transfer(params.load(HAND_MADE), FREQUENCIES, start_codes=(0, 48), votes=None)
    assert result.start_codes[result.bandwidth_index] == 0
    assert result.start_codes[result.peaking_index] == 48
    assert result.peaking == pytest.approx(0.07, abs=1e-9)


def test_start_codes_differ_on_the_hand_made_tables():
    # the S-shaped table error repeats every quadrant: codes 16 and 48 sit where it is steepest
    loaded = params.load(HAND_MADE)
    gains = jitter.transfer_point(loaded, 60e3, start_codes=(0, 16, 32, 48), periods=6, offsets=4)
    db = 20 * np.log10(np.abs(gains))
    assert db[0] == pytest.approx(db[2], abs=0.15) and db[1] == pytest.approx(db[3], abs=0.15)
    assert db[0] - db[1] > 1.0


def test_bad_start_code_fails():
    with pytest.raises(jitter.JitterError, match="start codes"):
        jitter.transfer_point(params.load(HAND_MADE), 100e3, start_codes=(128,), periods=2, offsets=1)


@pytest.mark.parametrize("section", ["noise", "ripple"])
def test_tolerance_and_transfer_refuse_assumed_noise_and_ripple(section):
    tree = ideal_tree()
    del tree[section]
    loaded = params.parse(tree)
    with pytest.raises(jitter.JitterError, match=f"measured {section}"):
        jitter.tolerance(loaded, 10e6, **FAST)
    with pytest.raises(jitter.JitterError, match=f"measured {section}"):
        jitter.transfer(loaded, (1e3, 100e3))
    # the static charges need neither: 0.3 ps is charged without a noise figure
    assert jitter.budget(loaded).sigma_ui * 100.47 == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("measured, charged", [(None, 0.03), (0.064, 0.064), (0.02, 0.03), (0.03, 0.03)])
def test_spacing_charged_is_the_larger(measured, charged):
    tree = ideal_tree()
    if measured is not None:
        tree["spacing"] = {"mismatch_ui": measured}
    charges = jitter.budget(params.parse(tree))
    assert charges.spacing == pytest.approx(charged, abs=1e-12)
    base = jitter.budget(params.parse(ideal_tree()))
    assert charges.static - base.static == pytest.approx(charged - 0.03, abs=1e-12)


def test_narrow_source_eye_costs_its_deficit():
    # a clean pulse gives 0.99 UI at 20 mV; a source eye of 0.89 UI is charged 0.1 UI, which the
    # eye and the tolerance lose in full, and a source eye wider than the pulse's changes nothing
    options = dict(FAST, ripple_mvpp=0.0, ppm=0.0)
    base = params.parse(ideal_tree(sensitivity_mv=20.0, source_eye_ui=1.0))
    narrow = params.parse(ideal_tree(sensitivity_mv=20.0, source_eye_ui=0.89))
    charges = jitter.budget(narrow)
    assert 2 * charges.half_deficit == pytest.approx(0.1, abs=1e-6)
    assert charges.static - jitter.budget(base).static == pytest.approx(0.05, abs=1e-6)
    assert eye_model.eye_width_ui(narrow) == pytest.approx(eye_model.eye_width_ui(base) - 0.1, abs=1e-6)
    wide, _, _ = jitter.tolerance(base, 10e6, **options)
    lowered, _, _ = jitter.tolerance(narrow, 10e6, **options)
    assert wide - lowered == pytest.approx(0.1, abs=0.012)


def test_wider_source_eye_changes_nothing():
    options = dict(FAST, ripple_mvpp=0.0, ppm=0.0, steps=6)
    base = params.parse(ideal_tree(sensitivity_mv=20.0, source_eye_ui=0.99))
    wider = params.parse(ideal_tree(sensitivity_mv=20.0, source_eye_ui=1.0))
    assert jitter.budget(wider) == jitter.budget(base)
    assert jitter.tolerance(wider, 10e6, **options) == jitter.tolerance(base, 10e6, **options)
