import numpy as np
import pytest

from model import loop, params
from model.plant import Plant
from test_model_params import HAND_MADE, ideal_tree

LSB = 1 << 20


def test_narrow_updates_by_hand():
    # Kp = 2^14 LSB and Ki = 4 LSB; the phase takes the frequency from before the update
    filter_ = loop.LoopFilter("narrow")
    expected = [(16384, 4), (32772, 8), (16396, 4), (16400, 4), (32788, 8)]
    for vote, (phase, freq) in zip([+1, +1, -1, 0, +1], expected):
        filter_.update(vote)
        assert (filter_.phase, filter_.freq) == (phase, freq)


def test_wide_step_and_wrap():
    filter_ = loop.LoopFilter("wide", phase=127 * LSB)
    assert filter_.update(+1) == 0
    assert filter_.freq == 2048
    filter_ = loop.LoopFilter("wide", phase=0)
    assert filter_.update(-1) == 127
    assert filter_.freq == -2048
    assert filter_.phase == 127 * LSB


def test_frequency_saturates_both_ways():
    filter_ = loop.LoopFilter("wide", freq=2 * LSB - 1000)
    filter_.update(+1)
    assert filter_.freq == 2 * LSB
    filter_.update(+1)
    assert filter_.freq == 2 * LSB
    filter_ = loop.LoopFilter("wide", freq=-2 * LSB + 1000)
    filter_.update(-1)
    filter_.update(-1)
    assert filter_.freq == -2 * LSB
    assert loop.LoopFilter("narrow", freq=5 * LSB).freq == 2 * LSB


def test_hold_and_freeze():
    filter_ = loop.LoopFilter("narrow", phase=12345, freq=77)
    filter_.update(+1, freeze=True)
    assert (filter_.phase, filter_.freq) == (12345, 77)
    filter_.mode = "hold"
    filter_.update(-1)
    assert (filter_.phase, filter_.freq) == (12345, 77)
    with pytest.raises(ValueError):
        filter_.mode = "fast"


def test_alexander_counts_in_both_orders():
    # pairs: (prev 0, 1) edge 0 early; (1, 1) none; (1, 0) edge 0 late; (0, 0) none; (0, 1) edge 0 early
    data = np.array([1, 1, 0, 0, 1])
    edge = np.array([1, 0, 1, 0, 1])
    assert loop.alexander(data, edge, 0, 0) == (2, 1)
    assert loop.vote(2, 1) == +1
    # the same transitions with every edge sample inverted count the other way
    assert loop.alexander(data, 1 - edge, 0, 1) == (1, 2)
    assert loop.vote(1, 2) == -1
    assert loop.vote(3, 3) == 0


def test_freq_for_ppm():
    # 100 ppm is 0.0128 UI, 0.8192 steps, an update
    assert loop.freq_for_ppm(100.0) == -858993
    assert loop.freq_for_ppm(-100.0) == 858993


@pytest.mark.parametrize("analog_ui, settle_ui, updates", [(120.0, 8.0, 2), (50.0, 8.0, 2), (20.0, 8.0, 1),
                                                         (150.0, 10.0, 2), (190.0, 10.0, 3)])
def test_latency_in_updates(analog_ui, settle_ui, updates):
    # the code reaches the pins 2.5 words (160 UI) after the capture of the update's last word,
    # which is analog_ui after that word's first sample; the phase-only loop counts from the end
    # of the update (64 UI after that first sample) and rounds up
    loaded = params.parse(ideal_tree(analog_ui=analog_ui, settle_ui=settle_ui))
    assert loop.latency_updates(loaded) == updates
    assert updates == int(np.ceil((analog_ui + 160 + settle_ui - 64) / 128))


def test_code_reaches_the_samples_two_and_a_half_words_after_capture():
    # hold mode at one code, then the register steps 16 codes in update 4; its last word (9) is
    # sampled from 576 UI and captured 100 UI later, so the code is at the pins 160 UI after that,
    # at 836 UI, which is data sample 4 of word 13
    plant = Plant(params.parse(ideal_tree(analog_ui=100.0, settle_ui=0.0)), rj_ps=0.0)
    start = int(round(loop.centre_code(plant)))
    filter_ = loop.LoopFilter("hold", phase=start << 20)
    closed = loop.ClosedLoop(plant, filter_)
    thetas = []
    word = plant.word

    def recorded(code):
        lines = word(code)
        thetas.append(plant.data_theta().copy())
        return lines

    plant.word = recorded
    closed.run(4)
    filter_.phase = (start + 16) << 20
    closed.run(6)
    moved = [(index, sample) for index, theta in enumerate(thetas)
             for sample in np.nonzero(np.abs(theta - thetas[0]) > 1e-9)[0]]
    assert 64 * moved[0][0] + moved[0][1] == 836
    assert thetas[-1][0] - thetas[0][0] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("shift, sign", [(-8, +1), (+8, -1)])
def test_vote_direction_against_the_plant(shift, sign):
    # an early clock (code below the centre) must vote to raise the code
    plant = Plant(params.load(HAND_MADE), rj_ps=0.0)
    code = (int(round(loop.centre_code(plant))) + shift) % 128
    filter_ = loop.LoopFilter("hold", phase=code << 20)
    trace, _ = loop.run_with_plant(plant, filter_, 8, measure_from=4)
    assert np.sign(trace.early - trace.late) == sign


def test_wide_acquisition_finds_the_offset():
    plant = Plant(params.load(HAND_MADE), ppm=100.0, seed=3)
    filter_ = loop.LoopFilter("wide")
    loop.run_with_plant(plant, filter_, 3072)
    assert filter_.freq == pytest.approx(loop.freq_for_ppm(100.0), rel=0.05)
    filter_.mode = "narrow"
    loaded = plant.params
    edges = (plant.eye.left - plant.centre, plant.eye.right - plant.centre)
    trace, _ = loop.run_with_plant(plant, filter_, 500, eye_edges=edges)
    assert trace.worst_margin_ui > 0.3
    assert plant.errors(500 * 128) == 0
    assert loaded.corner == "tt"


def test_crossing_offsets_of_a_clean_pulse_are_zero():
    from test_model_params import ideal_tree
    offsets = loop.crossing_offsets(params.parse(ideal_tree()))
    assert len(offsets) == 64
    assert np.allclose(offsets, 0.0, atol=1e-6)


def test_vote_tables_point_the_right_way():
    # a late clock (positive error) sees more late than early transitions
    tables = loop.VoteModel([-0.01, 0.0, 0.01], sigma_ui=0.003)
    late = int((0.05 + tables.span) / tables.resolution + 0.5)
    early = int((-0.05 + tables.span) / tables.resolution + 0.5)
    centre = int(tables.span / tables.resolution + 0.5)
    assert tables.mean[late] == pytest.approx(-64.0, rel=1e-3)
    assert tables.mean[early] == pytest.approx(64.0, rel=1e-3)
    assert tables.mean[centre] == pytest.approx(0.0, abs=1e-9)
    assert tables.spread[centre] > tables.spread[late]
