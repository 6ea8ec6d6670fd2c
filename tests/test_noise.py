import numpy as np
import pytest

from baltrack import noise

FREQUENCY = np.logspace(5, 11, 121)


def test_white_density_integrates_to_its_bandwidth():
    density = np.full(len(FREQUENCY), 10e-9)
    expected = 10e-9 * np.sqrt(1e11 - 1e5)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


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


def test_slew_of_a_sine():
    time = np.arange(0, 4e-9, 0.5e-12)
    wave = 0.3 * np.sin(2 * np.pi * 4.977e9 * time + 0.4)
    slew = noise.median_slew(time, wave, start=1e-9)
    assert slew == pytest.approx(0.3 * 2 * np.pi * 4.977e9, rel=1e-4)


def test_slew_takes_both_edges_and_the_median():
    period = 200e-12
    corners = np.arange(0, 21) * period
    points_t = np.sort(np.concatenate([corners, corners + 50e-12]))
    points_v = np.tile([-1.0, 1.0], len(corners))
    time = np.arange(0, 20 * period, 0.5e-12)
    wave = np.interp(time, points_t, points_v)
    slews = noise.crossing_slews(time, wave, 0.0)
    assert sorted({round(s / 1e10) for s in slews}) == [1, 4]
    rise, fall = 2 / 50e-12, 2 / 150e-12
    assert noise.median_slew(time, wave, start=0.0) == pytest.approx((rise + fall) / 2, rel=1e-3)


def test_too_few_crossings_fail():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.median_slew(time, np.sin(2 * np.pi * 1e9 * time), start=0.0)


def test_jitter_is_noise_over_slew():
    assert noise.rms_jitter(1e-3, 10e-3 / 1e-12) == pytest.approx(0.1e-12)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(1e-3, 0.0)


@pytest.mark.parametrize("clock0, clock16, worst", [(0.2, 0.3, "clock_code16"), (0.3, 0.2, "clock_code0")])
def test_combination_picks_the_worse_clock(clock0, clock16, worst):
    total, name, totals = noise.combine(0.1, {"clock_code0": clock0, "clock_code16": clock16})
    assert name == worst
    assert total == pytest.approx(np.hypot(0.1, 0.3))
    assert totals["clock_code0"] == pytest.approx(np.hypot(0.1, clock0))


def write_case(folder, data_density=20e-9, clock0_density=30e-9, clock16_density=25e-9, done=True):
    time = np.arange(0, 4e-9, 1e-12)
    din = 0.35 * np.sin(2 * np.pi * 2.5e9 * time)
    clk0 = 0.30 * np.sin(2 * np.pi * 4.977e9 * time)
    clk16 = 0.20 * np.sin(2 * np.pi * 4.977e9 * time + 1.0)
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, din, clk0, clk16))
    (folder / "noise_tran.txt").write_text(" time din clk0 clk16\n" + rows + "\n")
    for name, density in (("data", data_density), ("clock0", clock0_density), ("clock16", clock16_density)):
        rows = "\n".join(f"{f:.9e} {density:.9e}" for f in FREQUENCY)
        (folder / f"noise_{name}.txt").write_text(" frequency onoise_spectrum\n" + rows + "\n")
    (folder / "run.log").write_text("noise_bench done\n" if done else "noise simulation(s) aborted\n")


def test_known_jitter_from_files(tmp_path):
    write_case(tmp_path)
    band = np.sqrt(1e11 - 1e5)
    data = 20e-9 * band / (0.35 * 2 * np.pi * 2.5e9)
    clock0 = 30e-9 * band / (0.30 * 2 * np.pi * 4.977e9)
    clock16 = 25e-9 * band / (0.20 * 2 * np.pi * 4.977e9)
    result = noise.jitter(tmp_path / "run.log")
    assert result["rj_data_ps"] == pytest.approx(data * 1e12, rel=1e-3)
    assert result["rj_clock_code0_ps"] == pytest.approx(clock0 * 1e12, rel=1e-3)
    assert result["rj_clock_code16_ps"] == pytest.approx(clock16 * 1e12, rel=1e-3)
    assert result["rj_rms_ps"] == pytest.approx(np.hypot(data, max(clock0, clock16)) * 1e12, rel=1e-3)
    assert noise.jitter(tmp_path)["rj_rms_ps"] == pytest.approx(result["rj_rms_ps"])


def test_unfinished_log_fails(tmp_path):
    write_case(tmp_path, done=False)
    with pytest.raises(noise.NoiseError):
        noise.jitter(tmp_path / "run.log")


def test_missing_or_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "noise_clock16.txt").unlink()
    with pytest.raises(noise.NoiseError):
        noise.jitter(tmp_path)
    write_case(tmp_path)
    text = (tmp_path / "noise_data.txt").read_text().replace("e-08", "e-08x", 1)
    (tmp_path / "noise_data.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.jitter(tmp_path)
    write_case(tmp_path)
    (tmp_path / "noise_tran.txt").write_text(" time din clk0\n0 1 2\n1 2 3\n2 3 4\n")
    with pytest.raises(noise.NoiseError):
        noise.jitter(tmp_path)
