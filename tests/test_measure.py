import numpy as np
import pytest

from baltrack import measure
from baltrack.prbs import prbs7

UI = 100.47e-12


def nrz(bits, ui, jitter, step=0.5e-12, rise=20e-12):
    """Differential NRZ of +-1 with each transition moved by the given jitter list."""
    time = np.arange(0, len(bits) * ui, step)
    value = np.full(len(time), 2.0 * bits[0] - 1)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * ui + jitter[index % len(jitter)]
        level = 2.0 * bits[index] - 1
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        after = time >= centre - rise / 2
        value[after] = -level + 2 * level * ramp[after]
    return time, value


# crossings

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    value = np.sin(2 * np.pi * 2e9 * time + 0.3)
    rising = measure.crossings(time, value, direction=+1)
    falling = measure.crossings(time, value, direction=-1)
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 2e9)
    assert rising[0] == pytest.approx(first_rise, abs=1e-14)
    assert falling[0] == pytest.approx(first_rise - 0.25e-9, abs=1e-14)
    assert len(measure.crossings(time, value)) == len(rising) + len(falling)


def test_crossings_level():
    time = np.linspace(0, 1, 1001)
    assert measure.crossings(time, time, level=0.25)[0] == pytest.approx(0.25)


def test_crossings_rejects_mismatched_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.arange(5), np.arange(4))


# eye folded against the bits sent

def eye_of(bits, value_bits=None, jitter=(0.0,), rise=20e-12, amplitude=1.0, delay=0.0, sensitivity=0.0):
    """Eye of an NRZ made from value_bits (the bits sent unless given), judged against bits."""
    time, value = nrz(bits if value_bits is None else value_bits, UI, list(jitter), rise=rise)
    start, stop = 3 * UI + delay, time[-1] - 2 * UI
    return measure.eye(time + delay, amplitude * value, UI, bits, 0.0, start, stop + delay, sensitivity)


def test_eye_of_a_clean_signal_is_one_ui_less_the_edge():
    result = eye_of(prbs7(127), sensitivity=0.1)
    # a full-swing ramp over 20 ps passes +-0.1 in 2 ps, once at each side of the eye
    assert result.width_ui == pytest.approx(1 - 2e-12 / UI, abs=0.002)
    assert result.bits > 100


@pytest.mark.parametrize("jitter", [5e-12, 10e-12, 20e-12])
def test_eye_width_of_known_jitter_and_edge(jitter):
    result = eye_of(prbs7(127), jitter=(jitter, -jitter, 0.0), rise=40e-12, sensitivity=0.25)
    expected = 1 - (2 * jitter + 0.25 * 40e-12) / UI
    assert result.width_ui == pytest.approx(expected, abs=0.003)


def test_small_eye_is_closed_below_the_sensitivity():
    assert eye_of(prbs7(127), amplitude=1e-3, sensitivity=2e-3).width_ui == 0.0
    assert eye_of(prbs7(127), amplitude=1e-3, sensitivity=0.5e-3).width_ui > 0.9


def low_pass(value, step, tau):
    out = np.empty_like(value)
    out[0] = value[0]
    share = 1 - np.exp(-step / tau)
    for index in range(1, len(value)):
        out[index] = out[index - 1] + share * (value[index] - out[index - 1])
    return out


@pytest.mark.parametrize("sensitivity, closed", [(0.3, False), (0.45, True)])
def test_eye_closed_by_intersymbol_interference(sensitivity, closed):
    # behind a pole at 0.8 UI a lone bit after a long run peaks at 1 - 2 exp(-1.25) = 0.427
    bits = prbs7(127)
    time, value = nrz(bits, UI, [0.0], step=0.5e-12, rise=1e-12)
    slow = low_pass(value, 0.5e-12, 0.8 * UI)
    result = measure.eye(time, slow, UI, bits, 0.0, 10 * UI, time[-1] - 2 * UI, sensitivity)
    assert (result.width_ui == 0.0) == closed
    if not closed:
        assert 0.1 < result.width_ui < 0.4


def test_lost_bit_fails():
    bits = prbs7(127)
    lost = list(bits)
    lonely = next(k for k in range(20, 100) if bits[k - 1] == bits[k + 1] != bits[k])
    lost[lonely] = bits[lonely - 1]
    with pytest.raises(measure.MeasureError, match="transitions"):
        eye_of(bits, value_bits=lost)


def test_inverted_data_is_a_closed_eye():
    bits = prbs7(127)
    assert eye_of(bits, value_bits=[1 - b for b in bits], sensitivity=0.01).width_ui == 0.0


@pytest.mark.parametrize("delay_ui", [0.3, 2.7, 5.25])
def test_eye_centre_and_delay_follow_the_waveform(delay_ui):
    result = eye_of(prbs7(127), jitter=(6e-12, -2e-12), delay=delay_ui * UI, sensitivity=0.1)
    # the crossings lie 6 ps late and 2 ps early, so their mean is between and the eye centre 2 ps late
    assert result.delay_ui == pytest.approx(delay_ui + 2e-12 / UI, abs=0.05)
    assert result.centre_ui == pytest.approx(delay_ui + 0.5 + 2e-12 / UI, abs=0.005)


def test_eye_is_the_longest_open_span():
    # a notch from 0.25 to 0.30 UI in one bit leaves a short open span before it and a long one after
    bits = prbs7(127)
    time, value = nrz(bits, UI, [0.0])
    notch = (time > 40.25 * UI) & (time < 40.30 * UI)
    value[notch] = 0.05 * (2 * bits[40] - 1)
    left = time[notch][-1] / UI - 40
    right = 1 - 1e-12 / UI
    result = measure.eye(time, value, UI, bits, 0.0, 3 * UI, time[-1] - 2 * UI, 0.1)
    assert result.width_ui == pytest.approx(right - left, abs=0.002)
    assert result.centre_ui == pytest.approx((left + right) / 2, abs=0.002)


def test_eye_does_not_depend_on_window_start():
    bits = prbs7(127)
    time, value = nrz(bits, UI, [8e-12, -8e-12])
    first = measure.eye(time, value, UI, bits, 0.0, 3 * UI, time[-1] - 2 * UI, 0.1)
    second = measure.eye(time, value, UI, bits, 0.0, 3.49 * UI, time[-1] - 2 * UI, 0.1)
    assert first.width_ui == pytest.approx(second.width_ui, abs=0.002)


def test_eye_needs_crossings_and_a_window_in_the_record():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, np.ones(100), UI, prbs7(20), 0.0, 0, 1e-9, 0.0)
    bits = prbs7(127)
    time, value = nrz(bits, UI, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, UI, bits, 0.0, 0.0, time[-1] + UI, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, UI, bits, 0.0, 3 * UI, time[-1], -1e-3)


# sampling and margins

def test_sample_and_margins():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    instants = [0.5e-9, 1.3e-9, 2.6e-9]
    assert list(measure.sample(time, value, instants, 0.6)) == [0, 1, 1]
    setup, hold = measure.margins(time, value, instants, 0.6)
    assert setup[1] == pytest.approx(0.3e-9, abs=2e-12)
    assert hold[1] == pytest.approx(1.7e-9, abs=2e-12)
    assert setup[2] == pytest.approx(1.6e-9, abs=2e-12)
    assert hold[2] == pytest.approx(0.4e-9, abs=2e-12)
    assert np.isinf(setup[0])


def test_sample_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, time, [2e-9], 0.5)


# alignment and comparison

MAP = {**{f"data{i}": p for i, p in enumerate([0, 4, 2, 6, 1, 5, 3, 7])},
       **{f"edge{i}": p for i, p in enumerate([0, 4, 2, 6, 1, 5, 3, 7])}}


def capture(sent, bit_map, latency, cycles, centred=False):
    data, edge = {}, {}
    for name, position in bit_map.items():
        index = 8 * np.arange(cycles) + position + latency
        if name.startswith("data"):
            data[name] = list(np.asarray(sent)[index])
        else:
            edge[name] = list(np.where(np.asarray(sent)[index] == np.asarray(sent)[index + 1],
                                       np.asarray(sent)[index], 1 - np.asarray(sent)[index]))
    return data, edge


def test_compare_finds_latency_and_no_error():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    assert result["data_errors"] == 0 and result["edge_errors"] == 0
    assert result["latency"] % 127 == 37
    assert result["data_bits"] == 200
    assert result["edge_bits"] > 50


def test_compare_counts_one_flipped_data_bit():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    data["data3"][10] ^= 1
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    assert result["data_errors"] == 1


def test_compare_catches_edge_lines_one_slot_late():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    late = {**MAP, "edge0": (MAP["edge0"] + 2) % 8, "edge1": (MAP["edge1"] + 2) % 8}
    _, wrong_edge = capture(sent, late, 37, 25)
    edge["edge0"], edge["edge1"] = wrong_edge["edge0"], wrong_edge["edge1"]
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    assert result["data_errors"] == 0
    assert result["edge_errors"] > 5


def test_compare_catches_swapped_data_lines():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    data["data0"], data["data1"] = data["data1"], data["data0"]
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    assert result["data_errors"] > 20


def test_compare_never_drops_bits_to_hide_errors():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    data["data5"][-1] ^= 1
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 200))
    assert result["data_bits"] == 200 and result["data_errors"] == 1


def test_compare_rejects_a_bad_map():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    with pytest.raises(measure.MeasureError):
        measure.align_and_compare(data, edge, {**MAP, "data0": 4}, sent, range(60))
    with pytest.raises(measure.MeasureError):
        measure.align_and_compare(data, edge, MAP, sent, range(250, 260))


def test_compare_counts_early_and_late_at_transitions():
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    transitions = result["early"] + result["late"]
    assert result["early"] == 0 and transitions > 50

    # edge lines copied from the data lines read the bit before every crossing
    copied = {f"edge{i}": list(data[f"data{i}"]) for i in range(8)}
    result = measure.align_and_compare(data, copied, MAP, sent, range(0, 60))
    assert result["edge_errors"] == 0
    assert result["late"] == 0 and result["early"] == transitions


@pytest.mark.parametrize("early_lines", [["edge0"], ["edge0", "edge3", "edge5"]])
def test_compare_early_and_late_counts_are_not_swapped(early_lines):
    sent = prbs7(256)
    data, edge = capture(sent, MAP, 37, 25)
    for name in early_lines:
        edge[name] = list(data[name.replace("edge", "data")])
    result = measure.align_and_compare(data, edge, MAP, sent, range(0, 60))
    index = lambda name: 8 * np.arange(25) + MAP[name] + 37
    expected = sum(int((np.asarray(sent)[index(n)] != np.asarray(sent)[index(n) + 1]).sum()) for n in early_lines)
    assert result["early"] == expected
    assert result["late"] > 0 and result["late"] != result["early"]


# power

def test_average_power_of_known_waveforms():
    time = np.linspace(0, 10e-9, 10001)
    current = 0.1 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.average_power(time, np.full_like(time, 2.5), current, 1e-9, 9e-9) == pytest.approx(0.25, rel=1e-4)
    assert measure.average_power(time, np.full_like(time, 1.2), 2 * current, 1e-9, 9e-9) == pytest.approx(0.24, rel=1e-4)


def test_average_power_window_must_lie_in_the_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, time, time, 0.5e-9, 2e-9)


# device stress

def waves(**nets):
    return lambda net: np.zeros(3) if net == "0" else np.asarray(nets[net], dtype=float)


@pytest.mark.parametrize("order", [1, -1])
def test_hbt_vce_picks_the_worst_in_either_order(order):
    nets = waves(c1=[2.0, 2.5, 2.2], e1=[0.9, 0.9, 0.9], c2=[2.0, 2.1, 2.0], e2=[1.0, 1.0, 1.0])
    devices = [("q1", "c1", "e1"), ("q2", "c2", "e2")][::order]
    value, name = measure.hbt_vce_max(devices, nets)
    assert value == pytest.approx(1.6) and name == "q1"


def test_hbt_vce_keeps_its_sign():
    nets = waves(c=[1.0, 1.0, 1.0], e=[2.0, 2.0, 2.0])
    assert measure.hbt_vce_max([("q", "c", "e")], nets)[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_mos_voltage_picks_the_worst_terminal_pair(order):
    nets = waves(d1=[0.2, 0.2, 0.2], g1=[1.2, 1.2, 1.2], s1=[0, 0, 0],
                 d2=[1.5, 1.5, 1.5], g2=[0.0, 0.0, 0.0], s2=[0.4, 0.4, 0.4])
    devices = [("m1", "d1", "g1", "s1"), ("m2", "d2", "g2", "s2")][::order]
    value, name = measure.mos_voltage_max(devices, nets)
    assert value == pytest.approx(1.5) and name == "m2"


@pytest.mark.parametrize("drain, gate, source, expected", [
    ([0.3, 0.3, 0.3], [1.35, 1.1, 1.1], [0.0, 0.0, 0.0], 1.35),     # VGS wins
    ([0.0, 0.0, 0.0], [1.1, 1.1, 1.28], [0.4, 0.4, 0.4], 1.28),     # VGD wins
    ([1.31, 1.0, 1.0], [0.6, 0.6, 0.6], [0.0, 0.0, 0.0], 1.31),     # VDS wins
    ([0.0, 0.0, 0.0], [0.1, 0.1, 0.1], [1.29, 0.5, 0.5], 1.29),     # VDS with the source high
    ([0.0, 0.0, 0.0], [-0.2, 0.0, 0.0], [1.1, 1.1, 1.1], 1.3),      # VGS negative
])
def test_mos_voltage_each_term_wins_in_turn(drain, gate, source, expected):
    nets = waves(d=drain, g=gate, s=source)
    assert measure.mos_voltage_max([("m", "d", "g", "s")], nets)[0] == pytest.approx(expected)


def test_hbt_vce_is_collector_less_emitter_at_its_worst_instant():
    nets = waves(c=[2.0, 2.4, 2.0], e=[0.5, 1.0, 0.9], b=[3.0, 3.0, 3.0])
    assert measure.hbt_vce_max([("q", "c", "e")], nets)[0] == pytest.approx(1.5)


def test_stress_needs_devices():
    with pytest.raises(measure.MeasureError):
        measure.hbt_vce_max([], waves())
    with pytest.raises(measure.MeasureError):
        measure.mos_voltage_max([], waves())


# clock spacing, rails and pulse fit

def clock(time, delay, period=2 * UI):
    return np.sin(2 * np.pi * (time - delay) / period)


@pytest.mark.parametrize("lead, follow", [(0.0, 0.5 * UI), (3e-12, 0.5 * UI - 4e-12), (0.5 * UI, 0.0)])
def test_spacing_of_two_clocks_in_both_orders(lead, follow):
    time = np.arange(0, 4e-9, 0.2e-12)
    expected = (follow - lead) % (2 * UI)
    for direction in (+1, -1):
        delays = measure.spacing(time, clock(time, lead), clock(time, follow), 0.2e-9, 3e-9, direction)
        assert np.mean(delays) == pytest.approx(expected, abs=0.05e-12)
    backwards = measure.spacing(time, clock(time, follow), clock(time, lead), 0.2e-9, 3e-9)
    assert np.mean(backwards) == pytest.approx(2 * UI - expected, abs=0.05e-12)


def test_spacing_tells_rising_from_falling():
    time = np.arange(0, 4e-9, 0.2e-12)
    lead = clock(time, 0.0)
    # a follower whose rising edge lags by 0.5 UI but whose falling edge lags by 0.6 UI
    follow = np.sin(2 * np.pi * (time - 0.55 * UI) / (2 * UI)) + 0.156
    rise = np.mean(measure.spacing(time, lead, follow, 0.2e-9, 3e-9, +1))
    fall = np.mean(measure.spacing(time, lead, follow, 0.2e-9, 3e-9, -1))
    assert rise < 0.52 * UI < 0.58 * UI < fall


def test_spacing_needs_edges():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.spacing(time, clock(time, 0.0), np.zeros(1000) - 1, 0, 1e-9)


@pytest.mark.parametrize("fast, slow", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_rails_up_waits_for_the_slower_rail(fast, slow):
    time = np.linspace(0, 10e-9, 10001)
    first = 2.5 * np.clip(time / fast, 0, 1)
    second = 1.2 * np.clip(time / slow, 0, 1)
    assert measure.rails_up(time, [(first, 2.5), (second, 1.2)]) == pytest.approx(0.9 * max(fast, slow), abs=2e-11)


def test_rails_up_fails_on_a_dead_rail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.rails_up(time, [(np.full(101, 2.5), 2.5), (np.full(101, 0.5), 1.2)])


def test_fit_pulse_recovers_a_known_pulse():
    bits = prbs7(160)
    step = 1 / 32
    tau = np.arange(-1, 6 + step / 2, step)
    pulse = 0.3 * np.exp(-((tau - 0.8) / 0.35) ** 2) - 0.05 * np.exp(-((tau - 2) / 0.8) ** 2)
    pulse -= np.linspace(pulse[0], pulse[-1], len(pulse))
    time = np.arange(0, 170 * UI, UI * step / 3)
    levels = 2.0 * np.array(bits) - 1
    value = np.full(len(time), 0.012)
    start = 0.375 * UI
    y = (time - start) / UI
    for k in range(-10, len(bits)):
        value += (levels[0] if k < 0 else levels[k]) * np.interp(y - k, tau, pulse, left=0.0, right=0.0)
    volts, offset, rms = measure.fit_pulse(time, value, UI, bits, start, 20 * UI, 150 * UI, -1.0, 7.0)
    assert offset == pytest.approx(0.012, abs=1e-6)
    assert rms < 1e-6
    assert np.max(np.abs(volts - pulse)) < 1e-6
    # half the amplitude or a wrong sign would miss by far more
    assert np.max(volts) == pytest.approx(np.max(pulse), abs=1e-6)


def test_fit_pulse_sees_a_delay():
    bits = prbs7(160)
    time = np.arange(0, 170 * UI, UI / 64)
    levels = 2.0 * np.array(bits) - 1
    value = np.zeros(len(time))
    for k in range(len(bits)):
        value += levels[k] * ((time >= (k + 2.5) * UI) & (time < (k + 3.5) * UI))
    volts, _, _ = measure.fit_pulse(time, value, UI, bits, 0.0, 20 * UI, 150 * UI, 0.0, 6.0)
    taus = np.arange(len(volts)) / 32
    high = taus[volts > 0.5]
    assert high.min() == pytest.approx(2.5, abs=0.04) and high.max() == pytest.approx(3.5, abs=0.04)


def test_fit_pulse_window_must_fit():
    bits = prbs7(40)
    time = np.linspace(0, 40 * UI, 4000)
    with pytest.raises(measure.MeasureError):
        measure.fit_pulse(time, np.zeros(4000), UI, bits, 0.0, 5 * UI, 10 * UI, 0.0, 8.0)
    with pytest.raises(measure.MeasureError):
        measure.fit_pulse(time, np.zeros(4000), UI, bits, 0.0, 5 * UI, 50 * UI, 0.0, 2.0)


# several runs folded at one delay

def run_of(bits, jitter=(0.0,), delay=0.0):
    time, value = nrz(bits, UI, list(jitter))
    return (time + delay, value, bits, 0.0, 3 * UI + delay, time[-1] - 2 * UI + delay)


def test_eye_of_runs_is_the_eye_of_the_worse_run_when_they_align():
    bits = prbs7(254)
    clean = run_of(bits[:127])
    late = run_of(bits[127:], jitter=(0.0, 8e-12))
    both = measure.eye_of_runs([clean, late], UI, 0.1)
    alone = measure.eye_of_runs([late], UI, 0.1)
    assert both.width_ui <= measure.eye_of_runs([clean], UI, 0.1).width_ui
    assert both.width_ui == pytest.approx(alone.width_ui, abs=0.04)
    assert both.bits == measure.eye_of_runs([clean], UI, 0.1).bits + alone.bits
    assert measure.eye_of_runs([late, clean], UI, 0.1).width_ui == pytest.approx(both.width_ui)


def test_eye_of_runs_charges_a_delay_between_runs():
    bits = prbs7(254)
    first = run_of(bits[:127])
    shifted = run_of(bits[127:], delay=20e-12)
    single = measure.eye_of_runs([first], UI, 0.1).width_ui
    both = measure.eye_of_runs([first, shifted], UI, 0.1).width_ui
    assert both == pytest.approx(single - 20e-12 / UI, abs=0.02)


def test_eye_of_runs_fails_on_a_whole_ui_between_runs_or_no_run():
    bits = prbs7(254)
    with pytest.raises(measure.MeasureError, match="whole UI"):
        measure.eye_of_runs([run_of(bits[:127]), run_of(bits[127:], delay=UI)], UI, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.eye_of_runs([], UI, 0.1)
