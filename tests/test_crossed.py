"""Tests of the crossed-corner runner's reading and judging of deck output."""

import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "crossed"))
import crossed  # noqa: E402


def test_figures_reads_echo_and_print_lines():
    text = "\n".join([
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
        "hbt_vce_max_v = 1.555",
        "setup_ps = 4.250000e+00",
        "  tail_min_v =   3.5e-01  ",
        "icc_a = -1.2e-03 from= 2.0e-09 to= 1.4e-08",
        "No. of Data Rows : 6493",
        "window_ps = nan",
    ])
    found = crossed.figures(text)
    assert found["hbt_vce_max_v"] == 1.555
    assert found["setup_ps"] == 4.25
    assert found["tail_min_v"] == 0.35
    assert "icc_a" not in found
    assert "TEMP" not in found
    assert math.isnan(found["window_ps"])
    assert len(found) == 4


def test_figures_suffix_and_later_line_wins():
    found = crossed.figures("bit_errors = 3\nbit_errors = 0\n", "_large")
    assert found == {"bit_errors_large": 0.0}


def test_errors_catches_deck_and_script_failures():
    text = "\n".join([
        "ok line",
        "error: measurement t_r1 did not run for the sine clock",
        "ERROR: an ld crossing was not found",
        "Error: RHS \"v(x)[1]\" invalid",
        "Traceback (most recent call last):",
        "usage: demux_1to8_stress.py NODE_FILE",
        "The temperature limiting function received NaN",
        "no error here",
    ])
    assert len(crossed.errors(text)) == 5


@pytest.mark.parametrize("value, misses", [(1.59, 0), (1.6, 0), (1.63, 1), (float("nan"), 1)])
def test_vce_rating(value, misses):
    assert len(crossed.judge({"hbt_vce_max_v": value})) == misses


@pytest.mark.parametrize("name", ["lv_max_v", "lv_vgs_max_v", "lv_vgd_max_v", "lv_vds_max_v", "demux_lv_max_v",
                                  "lv_max_pmos_v"])
def test_lv_rating_names(name):
    assert crossed.judge({name: 1.331})
    assert not crossed.judge({name: 1.309})


def test_headroom_is_a_floor_and_errors_a_ceiling():
    assert crossed.judge({"tail_min_v": 0.29})
    assert not crossed.judge({"tail_min_v": 0.35})
    assert crossed.judge({"demux_1to4_bit_errors_small": 1})
    assert not crossed.judge({"demux_1to4_bit_errors_small": 0})
    assert crossed.judge({"edge_errors_200mv": 2})


def test_unequal_values_in_both_orders():
    both = {"hbt_vce_max_v": 1.2, "demux_hbt_vce_max_v": 1.7}
    assert [miss[0] for miss in crossed.judge(both)] == ["demux_hbt_vce_max_v"]
    swapped = {"hbt_vce_max_v": 1.7, "demux_hbt_vce_max_v": 1.2}
    assert [miss[0] for miss in crossed.judge(swapped)] == ["hbt_vce_max_v"]


def test_unruled_figures_are_only_reported():
    assert not crossed.judge({"clk_to_q_ps": 1e6, "hbt_vce_min_v": 0.1, "duty_pct_sine": 80})


def test_header_of_a_locked_corner():
    corner = crossed.locked_corners()["ss_cold"]
    text = crossed.header(corner, "/opt/pdk")
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert text.splitlines() == [
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 ",
        ".temp -40",
        ".param vdd=2.375",
        ".param vdd_cmos=1.14",
    ]


def test_skewed_process_takes_typical_diodes():
    corner = next(corner for corner in crossed.CROSSINGS if corner.process == "sf")
    lines = crossed.header(corner, "/opt/pdk").splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_sf")
    assert lines[5].endswith("cornerDIO.lib dio_tt")
    assert f".param vdd_cmos={corner.vdd_cmos:g}" in lines


def test_crossings_stay_inside_the_ranges():
    for corner in crossed.CROSSINGS:
        assert 2.375 <= corner.vdd <= 2.625
        assert 1.14 <= corner.vdd_cmos <= 1.26
        assert -40 <= corner.temp <= 125
        assert corner.process in ("ss", "ff", "sf", "fs")
        assert {corner.hbt, corner.res, corner.cap} <= {"typ", "wcs", "bcs"}


def test_unknown_names_fail():
    with pytest.raises(SystemExit):
        crossed.pick(["nokit_corner"], crossed.CROSSINGS, "corner")
    with pytest.raises(SystemExit):
        crossed.main(["--header", "nokit_corner"])


@pytest.mark.parametrize("name", ["tail_running_min_v", "hbt_tail_min_v", "tail_vds_min_v"])
def test_every_tail_figure_has_the_floor(name):
    assert crossed.judge({name: 0.29})
    assert not crossed.judge({name: 0.31})


def test_power_up_checks_need_a_one():
    assert crossed.judge({"samplers_decide": 0})
    assert crossed.judge({"out_follows": 0})
    assert not crossed.judge({"samplers_decide": 1, "out_follows": 1})
    assert crossed.judge({"out_follows": float("nan")})


def test_running_lv_figure_is_rated():
    assert crossed.judge({"lv_running_max_v": 1.35})
    assert not crossed.judge({"lv_running_max_v": 1.2})


def test_power_up_output_read_in_full():
    text = "\n".join([
        "largest sg13_lv voltage on xm10, largest VCE on xq2",
        "rails_up_ns = 3.52",
        "lv_max_v = 1.2251",
        "hbt_vce_max_v = 1.19",
        "tail_running_min_v = 0.2880",
        "out_follows = 1",
    ])
    values = crossed.figures(text)
    assert [miss[0] for miss in crossed.judge(values)] == ["tail_running_min_v"]
    assert crossed.errors("error: cml_to_cmos_powerup incomplete")


@pytest.mark.parametrize("name", ["sampler_powerup", "cml_to_cmos_powerup", "word_clock_driver_powerup"])
def test_power_up_decks_print_what_is_shown(name):
    deck = next(deck for deck in crossed.DECKS if deck.name == name)
    text = (crossed.ROOT / deck.path).read_text()
    assert deck.shown
    for figure in deck.shown:
        assert f'echo "{figure} = $&' in text


def test_a_post_step_that_stops_says_why():
    command = ["python3", "/somewhere/demux_check.py", "."]
    text = "reading\ndemux_check: demux.raw lacks the net(s) xdriver.sink\n"
    assert crossed.stopped(command, 2, text) == (
        "demux_check.py exit 2 without figures: demux_check: demux.raw lacks the net(s) xdriver.sink")
    assert crossed.stopped(command, 1, "") == "demux_check.py exit 1 without figures"


def test_a_deck_changed_during_its_run_is_stale(tmp_path, monkeypatch):
    deck_file = tmp_path / "bench" / "probe.sp"
    deck_file.parent.mkdir()
    deck_file.write_text("* probe\n.end\n")
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    monkeypatch.setattr(crossed, "RUNS", tmp_path / "build" / "crossed")

    def edit_while_running(command, folder, environment, log):
        deck_file.write_text("* probe, edited\n.end\n")
        stamp = deck_file.stat().st_mtime + 5
        os.utime(deck_file, (stamp, stamp))
        return 0, "tail_min_v = 0.5\n", 1.0, 1.0

    monkeypatch.setattr(crossed, "execute", edit_while_running)
    deck = crossed.Deck("probe", "probe", "bench/probe.sp")
    result = crossed.run(deck, crossed.CROSSINGS[0], pdk_root=str(tmp_path))
    assert result["figures"] == {"tail_min_v": 0.5}
    assert crossed.stale([result]) == ["probe at ss_cold_high: bench/probe.sp changed since the run"]
