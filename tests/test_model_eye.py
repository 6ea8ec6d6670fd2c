import numpy as np
import pytest

from model import eye, params
from test_model_params import HAND_MADE, ideal_tree


def ramp_pulse(main, post, delta, dt=0.05, start=-0.5, stop=3.0):
    """Main cursor main over one UI and a postcursor post over the next, linear edges 2 delta wide."""
    corners = [(-delta, 0.0), (delta, main), (1 - delta, main), (1 + delta, post), (2 - delta, post), (2 + delta, 0.0)]
    tau = start + dt * np.arange(int(round((stop - start) / dt)) + 1)
    return list(np.interp(tau, [c[0] for c in corners], [c[1] for c in corners], left=0.0, right=0.0))


def loaded(**kw):
    return params.parse(ideal_tree(**kw))


def test_rectangular_pulse_gives_one_ui():
    assert eye.pulse_eye_width_ui(loaded(), "prbs7") == pytest.approx(1.0, abs=1e-6)


def test_sensitivity_narrows_a_sharp_eye():
    # the edges are 0.1 UI ramps of 0.2 V, so a transition crosses 20 mV 0.0025 UI into the ramp... both sides
    width = eye.pulse_eye_width_ui(loaded(sensitivity_mv=20.0), "prbs7")
    assert width == pytest.approx(1 - 2 * 0.05 * 0.02 / 0.2, abs=1e-6)


@pytest.mark.parametrize("post", [0.05, 0.1])
def test_postcursor_eye(post):
    main, delta, sense = 0.2, 0.1, 0.02
    tree = ideal_tree(pulse=ramp_pulse(main, post, delta), sensitivity_mv=1e3 * sense)
    # left edge after a -1 -1 +1 history, right edge before +1 -1 with -1 two bits back
    left = delta * (sense + post) / main
    right = 1 - delta * sense / (main - post)
    result = eye.eye(params.parse(tree), "prbs7")
    assert result.left == pytest.approx(left, abs=1e-6)
    assert result.right == pytest.approx(right, abs=1e-6)
    assert result.width == pytest.approx(right - left, abs=1e-6)
    # every three-bit history is in PRBS7, so the peak-distortion bound is the same
    assert eye.eye(params.parse(tree), "worst").width == pytest.approx(right - left, abs=1e-6)


def test_clock_pattern_escapes_the_long_run():
    tree = ideal_tree(pulse=ramp_pulse(0.2, 0.1, 0.1), sensitivity_mv=20.0)
    # 1010 never has two equal bits before a transition, so its left edge is earlier than PRBS7's
    assert eye.eye(params.parse(tree), "clock").left < eye.eye(params.parse(tree), "prbs7").left


def test_closed_eye_fails():
    with pytest.raises(eye.EyeError, match="closed"):
        eye.eye(loaded(sensitivity_mv=250.0), "prbs7")


def test_unknown_pattern_fails():
    with pytest.raises(eye.EyeError):
        eye.eye(loaded(), "prbs9")


def test_crossing_slope():
    # 0.2 V steps with 0.1 UI ramps on both sides of a transition: 0.4 V over 0.1 UI
    assert eye.crossing_slope_v_per_ui(loaded(), "prbs7") == pytest.approx(4.0, rel=0.01)


def test_hand_made_eye_is_plausible():
    width = eye.pulse_eye_width_ui(params.load(HAND_MADE), "prbs7")
    assert 0.85 < width < 0.97


def test_bathtub_is_symmetric_and_falls_to_the_centre():
    edges = eye.Eye(0.1, 0.9, 0.1)
    theta = np.array([0.1, 0.5, 0.9])
    rate = eye.bathtub(edges, 0.01, theta)
    assert rate[0] == pytest.approx(0.25, rel=1e-3) and rate[2] == pytest.approx(0.25, rel=1e-3)
    assert rate[1] < 1e-80


@pytest.mark.parametrize("source, deficit", [(0.9, 0.1), (0.75, 0.25), (1.0, 0.0)])
def test_source_eye_deficit(source, deficit):
    # the rectangular pulse gives 1 UI, so a narrower source eye is charged the difference
    loaded = params.parse(ideal_tree(source_eye_ui=source))
    assert eye.source_deficit_ui(loaded) == pytest.approx(deficit, abs=1e-6)
    assert eye.eye_width_ui(loaded) == pytest.approx(1.0 - deficit, abs=1e-6)
    assert eye.pulse_eye_width_ui(loaded) == pytest.approx(1.0, abs=1e-6)


def test_wider_source_eye_is_not_credited():
    # 20 mV narrows the pulse's eye to 0.99 UI; a source eye of 1 UI must not widen it
    loaded = params.parse(ideal_tree(sensitivity_mv=20.0, source_eye_ui=1.0))
    assert eye.source_deficit_ui(loaded) == 0.0
    assert eye.eye_width_ui(loaded) == pytest.approx(0.99, abs=1e-6)
