import numpy as np
import pytest

from model import params
from model.plant import Plant, PlantError
from test_model_params import HAND_MADE, ideal_tree

# positions of doc/bit_map.md, typed in so that a change of order there or in the plant is seen
DATA_POSITION = {4: 0, 0: 1, 5: 2, 1: 3, 6: 4, 2: 5, 7: 6, 3: 7}
EDGE_POSITION = DATA_POSITION


def expected_word(data, edge):
    lines = [0] * 128
    for n in range(8):
        for b in range(8):
            lines[8 * n + b] = data[8 * b + DATA_POSITION[n]]
            lines[64 + 8 * n + b] = edge[8 * b + EDGE_POSITION[n]]
    return sum(bit << index for index, bit in enumerate(lines))


def ideal(**kw):
    return params.parse(ideal_tree(**kw))


def test_word_order_on_a_hand_made_case():
    # bit_start -1 puts D1 of clock period r on bit 2r and D0 on bit 2r + 1; edges 0.55 UI after
    # their data sampler take the following bit
    rng = np.random.default_rng(7)
    pattern = [int(bit) for bit in rng.integers(0, 2, 61)]
    plant = Plant(ideal(bit_start=-1.0, edge_lag=0.55), rj_ps=0.0, pattern=pattern)
    for word_index in range(3):
        first = 64 * word_index
        data = [pattern[(first + i) % 61] for i in range(64)]
        edge = [pattern[(first + i + 1) % 61] for i in range(64)]
        assert plant.word(0) == expected_word(data, edge)


def test_edge_sampler_before_the_crossing_takes_the_earlier_bit():
    pattern = [0, 1, 1, 0, 1, 0, 0]
    plant = Plant(ideal(bit_start=-1.0, edge_lag=0.45), rj_ps=0.0, pattern=pattern)
    plant.word(0)
    data, edge = plant.last_bits()
    assert list(edge) == list(data)


def test_dead_input_follows_the_sampler_offsets():
    plant = Plant(params.load(HAND_MADE), dead=True, sampler_offset_mv=(-4.0, 4.0, 0.0, 0.0))
    plant.word(17)
    data, _ = plant.last_bits()
    assert list(data[:8]) == [0, 1, 0, 1, 0, 1, 0, 1]
    plant = Plant(params.load(HAND_MADE), dead=True, sampler_offset_mv=(4.0, -4.0, -1.0, 1.0))
    plant.word(17)
    data, edge = plant.last_bits()
    assert list(data[:4]) == [1, 0, 1, 0] and list(edge[:4]) == [0, 1, 0, 1]


def test_code_reaches_the_samples_after_the_latency():
    # analog 100 UI and settling 8 UI: the code given for word w is at the pins half a word before
    # that word's capture, 100 - 32 = 68 UI after its first sample, and settles 8 UI later, so it
    # first moves data sample 76 - 64 = 12 of word w + 1
    plant = Plant(ideal(analog_ui=100.0, settle_ui=8.0), rj_ps=0.0)
    for _ in range(4):
        plant.word(0)
    before = plant.data_theta().copy()
    plant.word(16)
    assert np.allclose(plant.data_theta(), before, atol=1e-12)
    plant.word(16)
    after = plant.data_theta()
    moved = np.nonzero(np.abs(after - before) > 1e-9)[0]
    # data sample i lies at i UI into the word
    assert moved[0] == 12 and len(moved) == 52
    assert after[-1] - before[-1] == pytest.approx(0.25, abs=1e-9)
    plant.word(16)
    assert plant.data_theta()[0] - before[0] == pytest.approx(0.25, abs=1e-9)


def test_latency_shorter_than_half_a_word_fails():
    with pytest.raises(PlantError, match="too short"):
        Plant(ideal(analog_ui=20.0, settle_ui=0.0))


def test_plant_without_ripple_figures():
    tree = ideal_tree()
    del tree["ripple"], tree["noise"]
    loaded = params.parse(tree)
    plant = Plant(loaded, rj_ps=0.0)
    for _ in range(4):
        plant.word(0)
    assert plant.errors() == 0 and not plant.has_ripple
    with pytest.raises(PlantError, match="no ripple figures"):
        Plant(loaded, ripple_mvpp=50.0)


def test_larger_code_samples_later():
    plant = Plant(ideal(), rj_ps=0.0)
    for _ in range(4):
        plant.word(10)
    first = plant.phase_error_ui
    for _ in range(4):
        plant.word(11)
    assert plant.phase_error_ui - first == pytest.approx(1 / 64, abs=1e-9)


def test_code_wrap_keeps_the_phase_continuous():
    plant = Plant(ideal(), rj_ps=0.0)
    phases = []
    for code in list(range(100, 128)) + list(range(0, 30)):
        for _ in range(3):
            plant.word(code)
        phases.append(plant.phase_error_ui)
    steps = np.diff(np.unwrap(np.array(phases) * 2 * np.pi) / (2 * np.pi))
    assert np.allclose(steps, 1 / 64, atol=1e-9)
    assert plant.errors() == 0


@pytest.mark.parametrize("ppm", [100.0, -100.0])
def test_frequency_offset_ramps_the_phase(ppm):
    # data faster than the clocks (ppm > 0) arrives earlier, so the samples fall later in each bit
    plant = Plant(ideal(), ppm=ppm, rj_ps=0.0)
    plant.word(0)
    start = plant.phase_error_ui
    for _ in range(10):
        plant.word(0)
    assert plant.phase_error_ui - start == pytest.approx(ppm * 1e-6 * 640, rel=1e-6)


def test_phase_book_keeping_holds_over_millions_of_bits():
    plant = Plant(ideal(), ppm=37.0, rj_ps=0.0)
    plant.word(0)
    start = plant.phase_error_ui
    plant.words += 1_000_000 - 1
    plant.word(0)
    drift = 37e-6 * 64 * 1_000_000
    expected = (start + drift + 0.5) % 1.0 - 0.5
    assert plant.phase_error_ui == pytest.approx(expected, abs=1e-9)


def test_sinusoidal_jitter_amplitude():
    # 0.2 UIpp at 155.52 MHz / 8: one period is eight words
    plant = Plant(ideal(), sj_uipp=0.2, sj_hz=155.52e6 / 8 * (9.953e9 / 64 / 155.52e6), rj_ps=0.0)
    theta = []
    for _ in range(16):
        plant.word(0)
        theta.extend(plant.data_theta())
    assert max(theta) - min(theta) == pytest.approx(0.2, rel=0.01)


def test_ripple_amplitude_follows_the_code():
    # 0.001 UIpp per mVpp at code 0, 0.002 at code 16: 50 mVpp gives 0.05 and 0.1 UIpp
    for code, expected in ((0, 0.05), (16, 0.1), (8, 0.075)):
        plant = Plant(ideal(ripple=(0.001, 0.002)), ripple_mvpp=50.0, rj_ps=0.0)
        theta = []
        for _ in range(8):
            plant.word(code)
            theta.extend(plant.data_theta())
        assert max(theta) - min(theta) == pytest.approx(expected, rel=0.02)


def test_errors_counted_where_the_eye_is_closed():
    plant = Plant(ideal(), rj_ps=0.0)
    for _ in range(20):
        plant.word(0)
    assert plant.errors() == 0
    # code 32 puts the data samplers on the crossings
    for _ in range(20):
        plant.word(32)
    assert plant.errors(64 * 10) > 100


def test_bad_code_and_settings_fail():
    plant = Plant(ideal())
    with pytest.raises(PlantError):
        plant.word(128)
    with pytest.raises(PlantError):
        plant.word(3.5)
    with pytest.raises(PlantError):
        Plant(ideal(), sampler_offset_mv=(0.0, 0.0))


def test_plant_takes_a_path(tmp_path):
    plant = Plant(HAND_MADE, pattern="prbs31")
    for code in range(40, 50):
        plant.word(code)
    assert isinstance(plant.word(50), int)


def test_periodic_waveform_matches_the_pulse_sum():
    loaded = params.load(HAND_MADE)
    plant = Plant(loaded, rj_ps=0.0)
    bits = plant.source.period_bits
    signs = 2.0 * bits - 1.0
    for y in (0.0, 3.25, 50.5, 126.75):
        direct = loaded.pulse_offset_v + sum(signs[j % 127] * plant.pulse(y - j) for j in range(-40, 170))
        assert plant.wave[int(round(y * 2048))] == pytest.approx(direct, abs=1e-9)


@pytest.mark.parametrize("pattern", ["prbs31", "prbs7"])
def test_decisions_match_the_pulse_sum(pattern):
    loaded = params.load(HAND_MADE)
    plant = Plant(loaded, rj_ps=0.0, ppm=50.0, pattern=pattern)
    for code in range(60, 70):
        plant.word(code)
    first, local, position, decision = plant._last
    y = first + local + position
    agree = 0
    for index, where in enumerate(y):
        bits = np.arange(int(where) - 20, int(where) + 20)
        volts = loaded.pulse_offset_v + np.sum((2.0 * plant.source.bit(bits) - 1.0) * plant.pulse(where - bits))
        if abs(volts) > 0.01:
            assert bool(decision[index]) == (volts > 0)
            agree += 1
    assert agree > 100
