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
    for name in ("eye_width_ui", "jtol_10mhz_uipp", "jtran_bw_khz", "jtran_peak_db", "budget_loop_ui"):
        assert float(values[name]) == float(values[name])
    assert any("model figures" in line for line in lines if line.startswith("#"))
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["source"] == "model" and record["assumes"]["rj_rms_ps"] == 0.3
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


def test_transfer_that_never_falls_fails(tmp_path, capsys, short_runs, monkeypatch):
    monkeypatch.setattr(jitter, "TRANSFER_HZ", (20e3, 25e3))
    assert main([HAND_MADE, "--out", str(tmp_path), "--no-plots"]) == 1
    assert "never falls 3 dB" in capsys.readouterr().err
