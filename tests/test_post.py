import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import post  # noqa: E402
from baltrack import interpolator  # noqa: E402


def case(phase_pp_ui, rail_mvpp):
    return {"clock_pp_ui": phase_pp_ui, "output_pp_ui": 0.5 * phase_pp_ui, "phase_pp_ui": phase_pp_ui,
            "rail_mvpp": rail_mvpp}


def run_ripple(monkeypatch, capsys, folder, cases):
    """ripple_bench on a stubbed table, in the order of the real one; returns the printed figures."""
    def read(path):
        assert path == folder / "ripple.raw"
        return "part"

    def table(parts, start, stop):
        assert parts == ["part"] and (start, stop) == interpolator.RIPPLE_WINDOW
        return {key: cases[key] for key in interpolator.RIPPLE_CASES if key in cases}

    monkeypatch.setattr(post.raw, "read", read)
    monkeypatch.setattr(interpolator, "ripple_table", table)
    post.ripple_bench([folder])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


# one rail worse at code 16 and the other at code 0, so a pick of either code alone is caught
@pytest.mark.parametrize("vcc_worse, vdd_worse", [(16, 0), (0, 16)])
def test_ripple_takes_the_worse_code_of_each_rail(monkeypatch, capsys, tmp_path, vcc_worse, vdd_worse):
    vcc_better, vdd_better = 16 - vcc_worse, 16 - vdd_worse
    cases = {("vcc", vcc_worse): case(0.031, 20.0), ("vcc", vcc_better): case(0.012, 20.0),
             ("vdd", vdd_worse): case(0.0074, 10.0), ("vdd", vdd_better): case(0.0029, 10.0)}
    figures = run_ripple(monkeypatch, capsys, tmp_path, cases)
    assert figures["ripple_phase_pp_ui"] == pytest.approx(0.031)
    assert figures["ripple_phase_pp_vdd_ui"] == pytest.approx(0.0074)


@pytest.mark.parametrize("vcc_smaller, vdd_smaller", [(16, 0), (0, 16)])
def test_tone_is_the_smaller_of_each_rail(monkeypatch, capsys, tmp_path, vcc_smaller, vdd_smaller):
    vcc_larger, vdd_larger = 16 - vcc_smaller, 16 - vdd_smaller
    cases = {("vcc", vcc_smaller): case(0.02, 18.5), ("vcc", vcc_larger): case(0.02, 41.0),
             ("vdd", vdd_smaller): case(0.005, 7.25), ("vdd", vdd_larger): case(0.005, 15.0)}
    figures = run_ripple(monkeypatch, capsys, tmp_path, cases)
    assert figures["ripple_tone_vcc_mvpp"] == pytest.approx(18.5)
    assert figures["ripple_tone_vdd_mvpp"] == pytest.approx(7.25)


def test_a_rail_without_cases_fails(monkeypatch, capsys, tmp_path):
    cases = {("vcc", 0): case(0.02, 20.0), ("vcc", 16): case(0.03, 20.0)}
    with pytest.raises(ValueError):
        run_ripple(monkeypatch, capsys, tmp_path, cases)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        post.ripple_bench([tmp_path])


def test_interpolator_alone_prints_the_figures_of_its_one_output(monkeypatch, capsys, tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_interpolator import alone_run, ideal, sweep_codes

    codes = np.arange(128)
    bow = (codes - 63.5) ** 2
    bow -= bow.mean()
    bow *= 0.03 / np.max(np.abs(bow))
    data = alone_run(sweep_codes(), np.mod(ideal() + bow, 2), dwell=0.7e-9, tau=5e-12)
    monkeypatch.setattr(post.raw, "read", lambda path: data)
    post.interpolator_alone_bench([tmp_path])
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups()
                   for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(figures["inl_ui"]) == pytest.approx(0.03, rel=0.03)
    assert float(figures["steps_per_ui"]) == pytest.approx(64)
    assert (tmp_path / "interpolator_phases.json").is_file()


def test_interpolator_alone_without_its_raw_file_fails(tmp_path):
    with pytest.raises((OSError, post.raw.RawError)):
        post.interpolator_alone_bench([tmp_path])
