import json

import pytest

from model import figures, jitter
from model.__main__ import main
from test_model_params import HAND_MADE


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(jitter, "TRANSFER_HZ", (20e3, 80e3, 150e3, 300e3))
    monkeypatch.setattr(jitter, "TRANSFER_PERIODS", 3)
    monkeypatch.setattr(jitter, "TRANSFER_OFFSETS", 2)
    monkeypatch.setattr(jitter, "TRANSFER_START_CODES", (16, 64))
    monkeypatch.setattr(jitter, "TOLERANCE_STEPS", 3)
    monkeypatch.setattr(jitter, "WARMUP_UPDATES", 40)
    monkeypatch.setattr(jitter, "MEASURE_UPDATES", 60)
    monkeypatch.setattr(jitter, "CURVE_MEASURE_UPDATES", 60)
    monkeypatch.setattr(figures, "TOLERANCE_CURVE_HZ", (3e6,))
    monkeypatch.setattr(figures, "TRAINING_WIDE_UPDATES", 100)
    monkeypatch.setattr(figures, "TRAINING_NARROW_UPDATES", 50)


def test_command_prints_every_figure_and_writes_small_plots(tmp_path, capsys, short_runs):
    assert main([HAND_MADE, "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    for name in ("eye_width_ui", "jtol_10mhz_uipp", "jtran_bw_khz", "jtran_peak_db", "budget_loop_ui",
                 "jtran_bw_code16_khz", "jtran_bw_code64_khz", "budget_deficit_ui", "spacing_charged_ui"):
        assert float(values[name]) == float(values[name])
    # the hand-made file's source eye (0.85 UI) is narrower than its pulse's, and its spacing
    # figure (0.064 UI) is above the row's limit
    assert float(values["eye_width_ui"]) == pytest.approx(0.85, abs=1e-6)
    assert float(values["pulse_eye_width_ui"]) - float(values["eye_deficit_ui"]) == pytest.approx(0.85, abs=1e-5)
    assert float(values["spacing_charged_ui"]) == pytest.approx(0.064)
    assert float(values["jtran_bw_khz"]) == max(float(values["jtran_bw_code16_khz"]),
                                                float(values["jtran_bw_code64_khz"]))
    assert any("model figures" in line for line in lines if line.startswith("#"))
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["source"] == "model" and record["assumes"]["rj_rms_ps"] == 0.3
    assert record["assumes"]["spacing_from"] == "spacing bench with mismatch"
    assert any("spacing charged at the spacing bench's 0.064 UI" in note for note in record["notes"])
    for name in ("eye.png", "tolerance.png", "transfer.png", "training.png"):
        size = (tmp_path / name).stat().st_size
        assert 1000 < size < 100_000


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.json"), "--out", str(tmp_path), "--no-plots"]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_parameter_file_fails(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text(open(HAND_MADE).read()[:-200])
    assert main([str(path), "--out", str(tmp_path), "--no-plots"]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_transfer_that_never_falls_gives_its_top_frequency(tmp_path, capsys, short_runs, monkeypatch):
    monkeypatch.setattr(jitter, "TRANSFER_HZ", (20e3, 25e3))
    assert main([HAND_MADE, "--out", str(tmp_path), "--no-plots"]) == 0
    output = capsys.readouterr().out
    assert "jtran_bw_khz = 25\n" in output
    assert "never falls 3 dB" in output and "a lower bound" in output


def without_noise_and_ripple(tmp_path):
    tree = json.loads(open(HAND_MADE).read())
    del tree["noise"], tree["ripple"]
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(tree))
    return str(path)


def test_file_without_noise_and_ripple_is_refused(tmp_path, capsys):
    assert main([without_noise_and_ripple(tmp_path), "--out", str(tmp_path / "out"), "--no-plots"]) == 1
    error = capsys.readouterr().err
    assert "error:" in error and "without the measured noise and ripple figures" in error
    assert not (tmp_path / "out" / "figures.json").exists()


def test_eye_alone_on_a_file_without_noise_and_ripple(tmp_path, capsys):
    out = tmp_path / "out"
    assert main([without_noise_and_ripple(tmp_path), "--out", str(out), "--eye-only"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(values["eye_width_ui"]) == pytest.approx(0.85, abs=1e-6)
    assert float(values["rj_charged_ps"]) == pytest.approx(0.3)
    assert "jtol_10mhz_uipp" not in values and "jtran_bw_khz" not in values
    record = json.loads((out / "figures.json").read_text())
    assert record["eye_only"] and record["assumes"]["ripple_mvpp_100mhz"] == 0.0
    assert any("no noise figure, so 0.3 ps" in note for note in record["notes"])
    assert any("no ripple figures, so the plant has no ripple" in note for note in record["notes"])
    assert (out / "eye.png").stat().st_size < 100_000
