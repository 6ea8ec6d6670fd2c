import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "bench" / "blocks" / "limiter_eye.py"
spec = importlib.util.spec_from_file_location("limiter_eye", SCRIPT)
limiter_eye = importlib.util.module_from_spec(spec)
spec.loader.exec_module(limiter_eye)

UI = 100e-12


def nrz(bits, high_p, low_p, high_n, low_n, jitter, step=0.5e-12):
    """Piecewise-linear NRZ pair with 20 ps edges, each edge shifted by +-jitter/2 in turn."""
    time = np.arange(0, len(bits) * UI, step)
    levels = np.asarray(bits, float)
    points = [0.0]
    values = [levels[0]]
    shift = jitter / 2
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            shift = -shift
            points += [i * UI + shift - 10e-12, i * UI + shift + 10e-12]
            values += [levels[i - 1], levels[i]]
    points.append(time[-1])
    values.append(levels[-1])
    wave = np.interp(time, points, values)
    return time, low_p + (high_p - low_p) * wave, high_n - (high_n - low_n) * wave


def write_raw(path, columns):
    names = ["time", "v(out_p)", "v(out_n)"]
    rows = np.column_stack(columns)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: 3", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + rows.astype("<f8").tobytes())


BITS = np.random.default_rng(7).integers(0, 2, 200)


def test_crossing_spread_sets_the_width():
    time, p, n = nrz(BITS, 2.5, 2.2, 2.5, 2.2, 10e-12)
    result = limiter_eye.measure(time, p, n, UI, 1e-9)
    assert result["eye_width_ps"] == pytest.approx(90, abs=0.5)
    assert result["cm_v"] == pytest.approx(2.35, abs=0.01)


def test_clean_eye_is_one_ui_and_full_height():
    time, p, n = nrz(BITS, 2.5, 2.2, 2.5, 2.2, 0)
    result = limiter_eye.measure(time, p, n, UI, 1e-9)
    assert result["eye_width_ps"] == pytest.approx(100, abs=0.5)
    assert result["eye_height_mv"] == pytest.approx(600, abs=1)


@pytest.mark.parametrize("low_p, low_n", [(2.2, 2.25), (2.25, 2.2)])
def test_swing_is_the_smaller_side_in_both_orders(low_p, low_n):
    time, p, n = nrz(BITS, 2.5, low_p, 2.5, low_n, 0)
    assert limiter_eye.measure(time, p, n, UI, 1e-9)["swing_mv"] == pytest.approx(250, abs=1)


def test_raw_round_trip(tmp_path):
    time, p, n = nrz(BITS, 2.5, 2.2, 2.5, 2.2, 10e-12)
    path = tmp_path / "eye.raw"
    write_raw(path, (time, p, n))
    loaded = limiter_eye.load(path, "out_p", "out_n")
    result = limiter_eye.measure(*loaded, UI, 1e-9)
    assert result["eye_width_ps"] == pytest.approx(90, abs=0.5)


def test_missing_garbled_and_flat_inputs_fail(tmp_path):
    with pytest.raises(OSError):
        limiter_eye.load(tmp_path / "missing.raw", "out_p", "out_n")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\n")
    with pytest.raises(ValueError):
        limiter_eye.load(garbled, "out_p", "out_n")
    time, p, n = nrz(BITS, 2.5, 2.2, 2.5, 2.2, 0)
    write_raw(tmp_path / "eye.raw", (time, p, n))
    with pytest.raises(ValueError):
        limiter_eye.load(tmp_path / "eye.raw", "out_p", "missing_node")
    with pytest.raises(ValueError):
        limiter_eye.measure(time, np.full_like(time, 2.4), np.full_like(time, 2.3), UI, 1e-9)
