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


# eye width

def test_eye_width_of_a_clean_signal_is_one_ui():
    bits = prbs7(127)
    time, value = nrz(bits, UI, [0.0])
    width, _ = measure.eye_width_ui(time, value, UI, 0, time[-1])
    assert width == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("jitter", [5e-12, 10e-12, 20e-12])
def test_eye_width_falls_by_the_peak_to_peak_jitter(jitter):
    bits = prbs7(127)
    time, value = nrz(bits, UI, [jitter, -jitter, 0.0])
    width, _ = measure.eye_width_ui(time, value, UI, 0, time[-1])
    assert width == pytest.approx(1 - 2 * jitter / UI, abs=0.01)


def test_eye_width_does_not_depend_on_grid_offset():
    bits = prbs7(127)
    time, value = nrz(bits, UI, [8e-12, -8e-12])
    shifted = measure.eye_width_ui(time + 0.49 * UI, value, UI, 0, time[-1] + UI)[0]
    plain = measure.eye_width_ui(time, value, UI, 0, time[-1])[0]
    assert shifted == pytest.approx(plain, abs=1e-6)


def test_eye_width_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.eye_width_ui(time, np.ones(100), UI, 0, 1e-9)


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


def test_stress_needs_devices():
    with pytest.raises(measure.MeasureError):
        measure.hbt_vce_max([], waves())
    with pytest.raises(measure.MeasureError):
        measure.mos_voltage_max([], waves())
