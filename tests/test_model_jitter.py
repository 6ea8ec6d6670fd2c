import math

import pytest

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
    _, bandwidth, _ = jitter.transfer(params.load(HAND_MADE), frequencies, amplitude_uipp=amplitude,
                                      kp_shift=kp_shift, ki_shift=None, latency=0, sigma_ui=1e-6,
                                      crossings=[0.0], table=False, offsets=4, periods=10)
    assert bandwidth == pytest.approx(corner, rel=0.10)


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
    monkeypatch.setattr(jitter, "transfer_point", lambda params, f, **kw: 10 ** (table[f] / 20))
    _, bandwidth, peaking = jitter.transfer(None, (1e3, 10e3, 50e3, 200e3), crossings=[0.0])
    assert peaking == pytest.approx(peak, abs=1e-9)
    assert 50e3 < bandwidth < 200e3
