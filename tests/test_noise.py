import sys

import numpy as np
import pytest

from baltrack import noise

FREQUENCY = np.logspace(5, 11, 61)
BAND = np.sqrt(1e11 - 1e5)
CLOCK = 4.977e9
DATA = 2.5e9


def test_white_density_integrates_to_its_bandwidth():
    density = np.full(len(FREQUENCY), 10e-9)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(10e-9 * BAND, rel=1e-9)


def test_falling_spectra_integrate_exactly_or_closely():
    # 1/f^2 in power is exact between points; a single pole lands within half a per cent
    density = 1e-6 * 1e5 / FREQUENCY
    expected = 1e-6 * 1e5 * np.sqrt(1 / 1e5 - 1 / 1e11)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)
    pole = 1e9
    density = 20e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    expected = 20e-9 * np.sqrt(pole * (np.arctan(1e11 / pole) - np.arctan(1e5 / pole)))
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=5e-3)


def test_band_edges_cut_the_spectrum():
    density = np.where(FREQUENCY < 1e9, 20e-9, 5e-9)
    result = noise.integrated_rms(FREQUENCY, density, band=(1e6, 1e8))
    assert result == pytest.approx(20e-9 * np.sqrt(1e8 - 1e6), rel=1e-9)


def test_spectrum_must_cover_the_band():
    density = np.full(len(FREQUENCY), 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density, band=(1e4, 1e11))
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[:-10], density[:-10])


def test_negative_or_unordered_spectrum_fails():
    density = np.full(len(FREQUENCY), 1e-9)
    density[3] = -1e-9
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[::-1], np.abs(density))


def test_known_jitter_of_white_noise_into_a_slew():
    # 10 nV/rtHz from 100 kHz to 100 GHz is 3.162 mV rms, which at 10 mV/ps is 0.3162 ps
    density = np.full(len(FREQUENCY), 10e-9)
    volts = noise.integrated_rms(FREQUENCY, density)
    assert noise.rms_jitter(volts, 10e-3 / 1e-12) * 1e12 == pytest.approx(0.316228, rel=1e-5)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(volts, 0.0)


def test_slew_of_a_coarsely_sampled_sine():
    time = np.arange(0, 2e-9, 2e-12)
    wave = 0.3 * np.sin(2 * np.pi * CLOCK * time + 0.4)
    slews = noise.crossing_slews(time, wave, 0.2e-9)
    assert len(slews) == 18
    assert slews == pytest.approx(0.3 * 2 * np.pi * CLOCK, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(50e-12, 150e-12), (150e-12, 50e-12)])
def test_effective_slew_is_the_rms_of_both_edges(rise, fall):
    period = rise + fall
    corners = np.arange(0, 21) * period
    points_t = np.sort(np.concatenate([corners, corners + rise]))
    points_v = np.tile([-1.0, 1.0], len(corners))
    time = np.arange(0, 20 * period, 0.5e-12)
    wave = np.interp(time, points_t, points_v)
    up, down = 2 / rise, 2 / fall
    slews = noise.crossing_slews(time, wave, 0.0)
    assert sorted({round(s / 1e9) for s in slews}) == sorted({round(up / 1e9), round(down / 1e9)})
    expected = 1 / np.sqrt((1 / up ** 2 + 1 / down ** 2) / 2)
    assert noise.effective_slew(time, wave, 0.0) == pytest.approx(expected, rel=1e-3)


def test_too_few_crossings_fail():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.effective_slew(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


@pytest.mark.parametrize("clock0, clock16, worst", [(0.2, 0.3, 16), (0.3, 0.2, 0)])
def test_combination_picks_the_worse_clock(clock0, clock16, worst):
    total, name, totals = noise.combine(0.1, {0: clock0, 16: clock16})
    assert name == worst
    assert total == pytest.approx(np.hypot(0.1, 0.3))
    assert totals[0] == pytest.approx(np.hypot(0.1, clock0))


# A run of the deck with sines of known amplitude for the waves and white spectra of
# known density, so every stage's jitter has a closed form.
AMPLITUDES = {"stage1_in": 0.12, "stage1": 0.3, "stage2": 0.35, "clk": 0.32,
              "rx": 0.08, "mid": 0.24, "din": 0.34, "base_i": 0.1, "base_q": 0.1}
DENSITIES = {"core_cancel": 9e-9, "core_cross": 7e-9, "stage1": 3e-9, "stage2": 4e-9, "output": 1e-9,
             "limiter1": 6e-9, "limiter2": 3e-9}
CODE16_SCALE = 0.6


def slew(column, code):
    frequency = DATA if column in ("rx", "mid", "din") else CLOCK
    scale = CODE16_SCALE if code == 16 and column == "stage1_in" else 1.0
    return 2 * np.pi * frequency * AMPLITUDES[column] * scale


def point_values(code):
    drive = 3e9
    values = {"code": code, "cancel_base_i": 0.0, "cancel_base_q": -0.1, "cross_base_i": 0.06,
              "cross_base_q": -0.07, "hold_in": 0.033, "hold_1": 0.049, "drive_i": -drive,
              "drive_q": 0.1 * drive, "ac_base_i": 0.5 * drive, "ac_base_q": 0.1 * 0.4 * drive, "ac_stage1_in": 0.7 * slew("stage1_in", code) / 2,
              "dc_clk": 1e-12, "dc_din": 4e-6, "cancel_dc_core": 3e-5, "cross_dc_core": 0.17}
    values["dc_base_i"], values["dc_base_q"] = values["cross_base_i"], values["cross_base_q"]
    values["dc_stage1_in"], values["dc_stage1"] = values["hold_in"], values["hold_1"]
    values["ac_stage1"] = values["ac_stage1_in"] * slew("stage1", code) / slew("stage1_in", code)
    values["ac_stage2"] = values["ac_stage1"] * slew("stage2", code) / slew("stage1", code)
    if code == 0:
        values["data_ac_rx"] = 0.06
        values["data_ac_mid"] = 0.06 * AMPLITUDES["mid"] / AMPLITUDES["rx"]
        values["data_ac_din"] = values["data_ac_mid"] * 1.5 * AMPLITUDES["din"] / AMPLITUDES["mid"]
    return values


def write_code(folder, code, changes=None, done=True):
    stop = 2.4e-9 if code == 0 else 1.2e-9
    time = np.arange(0, stop, 1e-12)
    columns = {name: AMPLITUDES[name] * (CODE16_SCALE if code == 16 and name == "stage1_in" else 1.0)
               * np.sin(2 * np.pi * (DATA if name in ("rx", "mid", "din") else CLOCK) * time + 0.3)
               for name in ("rx", "mid", "din", "clk", "stage1_in", "stage1", "stage2", "base_i", "base_q")}
    header = " time " + " ".join(columns) + "\n"
    rows = np.column_stack([time] + list(columns.values()))
    (folder / f"noise_tran_{code}.txt").write_text(header + "\n".join(" ".join(f"{x:.9e}" for x in row)
                                                                      for row in rows) + "\n")
    names = ["core_cancel", "core_cross", "stage1", "stage2", "output"]
    if code == 0:
        names += ["limiter1", "limiter2"]
    for name in names:
        rows = "\n".join(f"{f:.9e} {DENSITIES[name]:.9e}" for f in FREQUENCY)
        (folder / f"noise_{name}_{code}.txt").write_text(" frequency onoise_spectrum\n" + rows + "\n")
    values = point_values(code)
    values.update(changes or {})
    lines = [f"{key} {value:.9g}" for key, value in values.items()] + (["done"] if done else [])
    (folder / f"noise_point_{code}.txt").write_text("\n".join(lines) + "\n")


def expected_clock(code):
    core = np.sqrt((DENSITIES["core_cancel"] ** 2 + DENSITIES["core_cross"] ** 2) / 2) * BAND
    parts = [core / slew("stage1_in", code), DENSITIES["stage1"] * BAND / slew("stage1", code),
             DENSITIES["stage2"] * BAND / slew("stage2", code), DENSITIES["output"] * BAND / slew("clk", code)]
    return np.sqrt(np.sum(np.square(parts)))


def expected_data():
    return np.hypot(DENSITIES["limiter1"] * BAND / slew("mid", 0), DENSITIES["limiter2"] * BAND / slew("din", 0))


@pytest.fixture
def parts(tmp_path):
    folders = [tmp_path / "noise_part0", tmp_path / "noise_part1"]
    for folder, code in zip(folders, (0, 16)):
        folder.mkdir()
        write_code(folder, code)
        (folder / "noise.log").write_text("noise_bench done\n")
    return folders


def test_known_jitter_from_files(parts):
    result = noise.jitter(parts)
    data = expected_data()
    assert result["rj_data_ps"] == pytest.approx(data * 1e12, rel=2e-3)
    for code in (0, 16):
        assert result[f"rj_clock_code{code}_ps"] == pytest.approx(expected_clock(code) * 1e12, rel=2e-3)
    worst = max(np.hypot(data, expected_clock(code)) for code in (0, 16))
    assert result["rj_rms_ps"] == pytest.approx(worst * 1e12, rel=2e-3)
    assert result["rj_code16_ps"] > result["rj_code0_ps"]
    assert result["gain_error_limiter2_pct"] == pytest.approx(50, abs=0.5)
    held = result["slew_core_held_code16_mv_per_ps"]
    assert held == pytest.approx(0.7 * slew("stage1_in", 16) * 1e-9, rel=1e-6)
    assert noise.jitter([parts[0] / "noise.log", parts[1] / "noise.log"])["rj_rms_ps"] == result["rj_rms_ps"]


@pytest.mark.parametrize("scale, worst", [(0.6, 16), (1.8, 0)])
def test_worse_code_sets_the_figure(tmp_path, monkeypatch, scale, worst):
    monkeypatch.setattr(sys.modules[__name__], "CODE16_SCALE", scale)
    write_code(tmp_path, 0)
    write_code(tmp_path, 16)
    result = noise.jitter(tmp_path)
    totals = {code: np.hypot(expected_data(), expected_clock(code)) for code in (0, 16)}
    assert max(totals, key=totals.get) == worst
    assert result["rj_rms_ps"] == pytest.approx(totals[worst] * 1e12, rel=2e-3)
    assert result[f"rj_code{worst}_ps"] == result["rj_rms_ps"]


def test_both_codes_in_one_folder(tmp_path):
    write_code(tmp_path, 0)
    write_code(tmp_path, 16)
    worst = max(np.hypot(expected_data(), expected_clock(code)) for code in (0, 16))
    assert noise.jitter(tmp_path)["rj_rms_ps"] == pytest.approx(worst * 1e12, rel=2e-3)


def test_missing_code_or_unfinished_run_fails(parts, tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts[0])
    with pytest.raises(noise.NoiseError):
        noise.jitter([parts[0], parts[0]])
    write_code(parts[1], 16, done=False)
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)
    log = tmp_path / "stopped.log"
    log.write_text("noise simulation(s) aborted\n")
    with pytest.raises(noise.NoiseError):
        noise.jitter(log)


def test_missing_or_garbled_file_fails(parts):
    (parts[1] / "noise_stage2_16.txt").unlink()
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)
    write_code(parts[1], 16)
    path = parts[0] / "noise_limiter1_0.txt"
    path.write_text(path.read_text().replace("e-09", "e-09x", 1))
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)
    write_code(parts[0], 0)
    (parts[0] / "noise_tran_0.txt").write_text(" time din clk\n0 1 2\n1 2 3\n2 3 4\n")
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)
    write_code(parts[0], 0)
    path = parts[0] / "noise_point_0.txt"
    path.write_text(path.read_text().replace("hold_in ", "hold_in x"))
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)


@pytest.mark.parametrize("code, changes", [
    (16, {"dc_clk": 2e-3}),
    (0, {"dc_din": -2e-3}),
    (0, {"dc_stage1_in": 0.05}),
    (16, {"dc_base_q": 0.01}),
    (0, {"ac_stage2": 2 * point_values(0)["ac_stage2"]}),
    (16, {"ac_stage1": 0.8 * point_values(16)["ac_stage1"]}),
    (16, {"cancel_dc_core": 0.02}),
    (0, {"data_ac_mid": 0.06 * 1.5 * AMPLITUDES["mid"] / AMPLITUDES["rx"]}),
    (0, {"data_ac_din": 0.5 * point_values(0)["data_ac_din"]}),
])
def test_held_point_off_the_transient_fails(parts, code, changes):
    write_code(parts[0 if code == 0 else 1], code, changes)
    with pytest.raises(noise.NoiseError):
        noise.jitter(parts)
