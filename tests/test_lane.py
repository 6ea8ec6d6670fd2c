import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
from baltrack import bitmap  # noqa: E402
from baltrack.prbs import prbs7  # noqa: E402
from model import params as model_params  # noqa: E402

UI = lane.UI


# interpolator code lines

@pytest.mark.parametrize("code, sign_i, sign_q, on", [
    (0, 0, 0, []),
    (5, 0, 0, [0, 1, 2, 3, 4]),
    (31, 0, 0, list(range(31))),
    (32, 1, 0, list(range(32))),
    (33, 1, 0, list(range(1, 32))),
    (64, 1, 1, []),
    (70, 1, 1, list(range(6))),
    (96, 0, 1, list(range(32))),
    (127, 0, 1, [31]),
])
def test_phase_lines_follow_the_code_table(code, sign_i, sign_q, on):
    got_i, got_q, cells = lane.phase_lines(code)
    assert (got_i, got_q) == (sign_i, sign_q)
    assert [j for j, bit in enumerate(cells) if bit] == on


def test_phase_lines_move_one_cell_line_a_step():
    for code in range(128):
        _, _, before = lane.phase_lines(code)
        _, _, after = lane.phase_lines((code + 1) % 128)
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_code_sources_drive_the_lines_to_the_cmos_rail():
    text = lane.code_sources(SimpleNamespace(vdd=1.26), 33)
    assert "vctl_phase_sign_i phase_sign_i_src 0 1.26" in text
    assert "vctl_phase_cell0 phase_cell0_src 0 0" in text
    assert "vctl_phase_cell1 phase_cell1_src 0 1.26" in text
    assert "xcw_phase_cell31 phase_cell31 0 cparasitic c=40f" in text
    assert text.count("cparasitic") == 34


# stimulus

def test_pwl_puts_each_edge_at_its_bit_start():
    text = lane.pwl([0, 1, 1, 0], 0.0, 1.0, edge=20e-12, start=1e-9)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    middles = [(times[k] + times[k + 1]) / 2 for k in range(1, len(times), 2)]
    assert middles == pytest.approx([1e-9 + UI, 1e-9 + 3 * UI], abs=1e-15)
    assert levels[1:] == [0.0, 1.0, 1.0, 0.0]


def test_pwl_ramps_the_held_level_with_the_rails():
    text = lane.pwl([1, 1, 0], 2.3, 2.5, edge=20e-12, start=6e-9, ramp=4e-9)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert (times[0], levels[0]) == (0.0, 0.0)
    ramp_end = times.index(4e-9)
    assert levels[ramp_end] == pytest.approx(2.5)
    assert all(b >= a for a, b in zip(levels[:ramp_end], levels[1:ramp_end + 1]))
    assert levels[ramp_end + 1:] == [2.5, 2.3]
    assert (times[-2] + times[-1]) / 2 == pytest.approx(6e-9 + 2 * UI, abs=1e-15)


def test_clock_i_rises_through_zero_at_time_zero():
    text = lane.clock_sources(SimpleNamespace(vcc=2.5))
    phases = {line.split()[0]: float(line.split()[-1].rstrip(")")) for line in text.splitlines()
              if line.startswith("vclk")}
    assert phases == {"vclk_ck_i_p": 0, "vclk_ck_i_n": 180, "vclk_ck_q_p": -90, "vclk_ck_q_n": 90}


def test_supplies_ramp_as_a_raised_cosine_or_hold():
    text = lane.supplies(SimpleNamespace(vcc=2.5, vdd=1.2))
    points = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
    times, volts = points[0::2], points[1::2]
    assert times[-1] == pytest.approx(lane.RAMP) and volts[-1] == pytest.approx(2.5)
    assert volts[len(volts) // 2] == pytest.approx(1.25, abs=1e-4)
    assert all(b >= a for a, b in zip(volts, volts[1:]))
    held = lane.supplies(SimpleNamespace(vcc=2.5, vdd=1.2), ramp=0)
    assert "dc 2.5" in held and "dc 1.2" in held and "pwl" not in held


def test_data_starts_on_a_whole_clock_period():
    for start in (lane.DATA_START, lane.FRONT_START):
        assert start / lane.PERIOD == pytest.approx(round(start / lane.PERIOD), abs=1e-9)


def test_pads_follow_the_cap_corner():
    text = lane.data_source(SimpleNamespace(vcc=2.5), [0, 1], 1e-9)
    pads = [line for line in text.splitlines() if line.startswith("xpad")]
    assert len(pads) == 2 and all("cparasitic" in line for line in pads)
    assert not any(line.lower().startswith("c") for line in text.splitlines())


def test_without_self_heating_sets_selft_on_every_hbt_call():
    text = "xq1 c b e 0 npn13G2 Nx=2 $ pair\nxm1 d g s 0 sg13_lv_nmos w=1u l=1u\n* npn13G2 comment\n"
    out = lane.without_self_heating(text).splitlines()
    assert out[0] == "xq1 c b e 0 npn13G2 Nx=2 selft=0"
    assert out[1] == "xm1 d g s 0 sg13_lv_nmos w=1u l=1u"
    with pytest.raises(lane.BenchError):
        lane.without_self_heating("xq1 c b e 0 npn13G2 selft=1\n")


# front end cut from the lane

def test_front_subcircuit_keeps_the_lane_wiring():
    text = (ROOT / "spice/lane.sp").read_text()
    ports, front = lane.front_subcircuit(text)
    body = front.splitlines()
    assert body[0].startswith(".subckt lane_front") and body[-1] == ".ends lane_front"
    names = [line.split()[0].lower() for line in body[1:-1]]
    for name in lane.FRONT_INSTANCES:
        assert name in names
    assert not any(name.startswith(("xdm_", "xcv_", "xwcd", "xdiv2")) for name in names)
    original = {line.split()[0].lower(): line for line in lane.netlist.parse(text)[0]["lane"][1]}
    for line in body[1:-1]:
        assert original[line.split()[0].lower()] == line
    assert "din_p" not in ports and "rx_p" in ports and "data0" not in ports
    wired = [line.split()[1] for line in body if "cparasitic" in line]
    assert sorted(wired) == ["din_n", "din_p"]
    assert "xclk" in names
    assert "data0" not in wired and "c4q_p" not in wired


def test_front_subcircuit_fails_on_a_missing_block():
    text = (ROOT / "spice/lane.sp").read_text().replace("xclk ", "xclx ")
    with pytest.raises(lane.BenchError, match="xclk"):
        lane.front_subcircuit(text)


# the comparison on a synthetic lane

class FakeRun:
    def __init__(self, time, waves):
        self.time = time
        self.waves = waves

    def v(self, name):
        return self.waves[name]

    def __getitem__(self, name):
        return self.waves[name]


def fake_lane(edge_from=None, latency=40, cycles=30, flip=None):
    """Sixteen CMOS lines at 1.2 V that carry the bits sent through the bit map, word_clk at 1.244 GHz."""
    positions = bitmap.read(ROOT / "doc/bit_map.md")
    sent = prbs7(400)
    period = 8 * UI
    origin = lane.DATA_START + lane.LATENCY_GUARD + 0.3 * period
    time = np.arange(0, origin + (cycles + 1) * period, 2e-12)
    cycle = np.floor((time - origin) / period).astype(int)
    waves = {"word_clk": np.where(((time - origin) % period) < period / 2, 1.2, 0.0)}
    # lines change a quarter period before each word_clk rising edge
    line_cycle = np.clip(np.floor((time - origin + period / 4) / period).astype(int), 0, cycles)
    for name, position in positions.items():
        index = 8 * line_cycle + position + latency
        if name.startswith("data"):
            bits = np.asarray(sent)[index]
        else:
            before, after = np.asarray(sent)[index], np.asarray(sent)[index + 1]
            bits = before if edge_from is None else edge_from(before, after, index)
        if flip and name == flip[0]:
            bits = np.where(line_cycle == flip[1], 1 - bits, bits)
        waves[name] = 1.2 * bits.astype(float)
    stop = time[-1]
    return sent, stop, FakeRun(time, waves), positions, cycle


def test_compare_reads_a_clean_lane():
    late_at_odd = lambda before, after, index: np.where(index % 2 == 1, after, before)
    sent, stop, run, positions, _ = fake_lane(edge_from=late_at_odd)
    result, margins = lane.compare(SimpleNamespace(vdd=1.2), sent, stop, run, positions)
    assert result["data_errors"] == 0 and result["edge_errors"] == 0
    assert result["data_bits"] >= 150
    assert result["early"] > 10 and result["late"] > 10
    assert lane.vote_problem(result) is None
    setup = min(m[0] for m in margins.values())
    assert setup == pytest.approx(2 * UI, abs=3e-12)


def test_compare_counts_a_flipped_line_bit():
    sent, stop, run, positions, _ = fake_lane(flip=("data3", 12))
    result, _ = lane.compare(SimpleNamespace(vdd=1.2), sent, stop, run, positions)
    assert result["data_errors"] == 1


def test_edge_lines_copied_from_data_lines_fail():
    sent, stop, run, positions, _ = fake_lane()
    for i in range(8):
        run.waves[f"edge{i}"] = run.waves[f"data{i}"].copy()
    result, _ = lane.compare(SimpleNamespace(vdd=1.2), sent, stop, run, positions)
    assert result["edge_errors"] == 0
    assert "early" in lane.vote_problem(result)
    problems = lane.lane_problems((0.5, 0.5), 20.0, 0.9, lane.combine_compares([result, result]))
    assert len(problems) == 1 and "early" in problems[0]


def test_lane_problems_each_in_turn():
    clean = {"early": 50, "late": 45}
    assert lane.lane_problems((0.5, 0.5), 20.0, 0.9, clean) == []
    cases = [(((0.1, 0.5), 20.0, 0.9, clean), "spacing"),
             (((0.5, 0.5), 20.0, 0.9, {"early": 0, "late": 95}), "late"),
             (((0.5, 0.5), lane.frame_bound_ui() + 1, 0.9, clean), "frame latency"),
             (((0.5, 0.5), 20.0, 0.0, clean), "closed")]
    for arguments, words in cases:
        problems = lane.lane_problems(*arguments)
        assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_margins_over_the_decks_in_both_orders(worse):
    decks = [{"data0": (100e-12, 300e-12), "edge0": (200e-12, 250e-12)},
             {"data0": (150e-12, 280e-12), "edge0": (120e-12, 260e-12)}]
    decks[worse]["data0"] = (40e-12, 90e-12)
    margins = lane.worst_margins(decks)
    assert margins["data0"] == (40e-12, 90e-12)
    assert margins["edge0"] == (120e-12, 250e-12)
    with pytest.raises(lane.BenchError):
        lane.worst_margins([decks[0], {"data0": (1, 1)}])


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_stress_over_the_decks_in_both_orders(worse):
    decks = [(4.1e-9, (1.20, "xlane.a"), (1.10, "xlane.m")), (4.3e-9, (1.25, "xlane.b"), (1.05, "xlane.n"))]
    decks[worse] = (decks[worse][0], (1.50, "xlane.hot"), (1.30, "xlane.lv"))
    rails, vce, lv = lane.worst_stress(decks)
    assert rails == 4.3e-9 and vce == (1.50, "xlane.hot") and lv == (1.30, "xlane.lv")


def test_vote_problem_in_both_directions():
    assert "late" in lane.vote_problem({"early": 0, "late": 40})
    assert "early" in lane.vote_problem({"early": 40, "late": 0})
    assert lane.vote_problem({"early": 0, "late": 0})
    assert lane.vote_problem({"early": 3, "late": 40}) is None


def test_spacing_problem_limits():
    assert lane.spacing_problem((0.5, 0.48)) is None
    assert "rising" in lane.spacing_problem((0.02, 0.5))
    assert "falling" in lane.spacing_problem((0.5, 0.9))


def test_clock_spacing_reads_both_edges_of_the_lane_clocks():
    time = np.arange(0, 6e-9, 0.2e-12)
    clk_d = np.sin(2 * np.pi * time / (2 * UI))
    # edge clock 0.5 UI later on its rising edge and 0.56 UI on its falling edge
    clk_e = np.sin(2 * np.pi * (time - 0.53 * UI) / (2 * UI)) + 0.0942
    run = FakeRun(time, {"xlane.xclk.clkd_p": clk_d / 2, "xlane.xclk.clkd_n": -clk_d / 2,
                         "xlane.xclk.clke_p": clk_e / 2, "xlane.xclk.clke_n": -clk_e / 2})
    rise, fall = lane.clock_spacing(run, 0.5e-9, 5e-9)
    assert rise == pytest.approx(0.5, abs=0.005) and fall == pytest.approx(0.56, abs=0.005)
    swapped = FakeRun(time, {"xlane.xclk.clkd_p": clk_e / 2, "xlane.xclk.clkd_n": -clk_e / 2,
                             "xlane.xclk.clke_p": clk_d / 2, "xlane.xclk.clke_n": -clk_d / 2})
    rise, fall = lane.clock_spacing(swapped, 0.5e-9, 5e-9)
    assert rise == pytest.approx(1.5, abs=0.005) and fall == pytest.approx(1.44, abs=0.005)


# stress on the lane's own devices

DECK = """* deck
.subckt lane a b vcc vdd gnd
xq1 vcc a b gnd npn13G2 Nx=1
xm1 b a gnd gnd sg13_lv_nmos w=1u l=1u
.ends lane
.subckt demux_input_load d vdd gnd
xmn q d gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends demux_input_load
xlane a b vcc vdd 0 lane
xld a vdd 0 demux_input_load
"""


def test_stress_counts_only_the_lane_and_starts_when_the_rails_are_up():
    time = np.linspace(0, 10e-9, 10001)
    vcc = 2.5 * np.clip(time / 4e-9, 0, 1)
    vdd = 1.2 * np.clip(time / 2e-9, 0, 1)
    a = np.where(time < 3e-9, 0.2, 1.0)       # base high early
    b = np.where(time < 3e-9, 0.0, 0.9)
    a[(time > 3.3e-9) & (time < 3.31e-9)] = 1.4    # a gate spike before the rails are up
    run = FakeRun(time, {"vcc": vcc, "vdd": vdd, "a": a, "b": b})
    corner = SimpleNamespace(vcc=2.5, vdd=1.2)
    start, (vce, device), (lv, mos) = lane.stress(DECK, run, corner)
    assert start == pytest.approx(3.6e-9, abs=2e-11)
    # before 3.6 ns vcc - b would read up to 2.4 V at the rail's top; after it, 2.5 - 0.9
    assert vce == pytest.approx(1.6, abs=1e-3) and device == "xlane.xq1"
    assert mos == "xlane.xm1" and lv == pytest.approx(1.0, abs=1e-3)


# parameters and training

def test_analog_latency_is_the_sum_of_its_parts():
    assert lane.analog_latency_ui(3.0) == 122.0
    assert lane.analog_latency_ui(2.0) == 121.0


def test_pick_reads_mappings_and_attributes_and_fails_on_a_gap():
    assert lane._pick({"window_ps": 12.0, "sampler.sensitivity_mv": 2}, "sampler",
                      ("window_ps", "sensitivity_mv")) == {"window_ps": 12.0, "sensitivity_mv": 2.0}
    assert lane._pick(SimpleNamespace(rj_rms_ps=0.2), "noise", ("rj_rms_ps",)) == {"rj_rms_ps": 0.2}
    assert lane._pick({"codes": np.array([0, 16])}, "ripple", ("codes",)) == {"codes": [0.0, 16.0]}
    with pytest.raises(lane.BenchError, match="aperture_ps"):
        lane._pick({"window_ps": 1}, "sampler", ("window_ps", "aperture_ps"))


def test_pulse_fit_of_a_known_channel():
    bits = prbs7(lane.FRONT_BITS)
    start = lane.FRONT_START
    time = np.arange(0, start + (lane.FRONT_BITS + 1) * UI, UI / 64)
    levels = 2.0 * np.array(bits) - 1
    value = np.full(len(time), 0.004)
    for k in range(len(bits)):
        inside = (time >= start + (k + 3.25) * UI) & (time < start + (k + 4.25) * UI)
        value += 0.2 * levels[k] * inside
    pulse = lane.pulse_fit(time, value, bits, start, time[-1])
    assert pulse["delay_ui"] == pytest.approx(3.25, abs=0.02)
    assert pulse["start_ui"] == 3 - lane.PULSE_LEAD_UI
    taus = pulse["start_ui"] + np.arange(len(pulse["volts"])) * pulse["dt_ui"]
    high = taus[np.asarray(pulse["volts"]) > 0.1]
    assert high.min() == pytest.approx(3.25, abs=0.04) and high.max() == pytest.approx(4.25, abs=0.04)
    assert pulse["offset_v"] == pytest.approx(0.004, abs=5e-4)


def test_train_reads_one_code_and_fails_otherwise(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    script = tmp_path / "train.py"
    script.write_text("import sys\nprint('updates = 5000')\nprint('code = 77')\n")
    assert lane.train(corner, tmp_path / "p.json", script) == 77
    script.write_text("print('code = 77')\nprint('code = 78')\n")
    with pytest.raises(lane.BenchError):
        lane.train(corner, tmp_path / "p.json", script)
    script.write_text("import sys\nprint('code = 77')\nsys.exit(1)\n")
    with pytest.raises(lane.BenchError):
        lane.train(corner, tmp_path / "p.json", script)
    script.write_text("import sys\nprint('error: the logic did not lock on the model', file=sys.stderr)\n"
                      "sys.exit(1)\n")
    with pytest.raises(lane.NoLock):
        lane.train(corner, tmp_path / "p.json", script)
    script.write_text("import sys\nprint('error: the logic did not lock on the model', file=sys.stderr)\n"
                      "sys.exit(2)\n")
    with pytest.raises(lane.BenchError) as raised:
        lane.train(corner, tmp_path / "p.json", script)
    assert not isinstance(raised.value, lane.NoLock)
    script.write_text("print('code = 130')\n")
    with pytest.raises(lane.BenchError):
        lane.train(corner, tmp_path / "p.json", script)
    with pytest.raises(lane.BenchError, match="missing"):
        lane.train(corner, tmp_path / "p.json", tmp_path / "none.py")


# ngspice runs

class OwnCorner(SimpleNamespace):
    def run_folder(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder


def own_corner(tmp_path, cells="* cells\n.subckt a x\nr1 x 0 1k\n.ends a\n"):
    header, netlist = tmp_path / "header.in", tmp_path / "cells.in"
    header.write_text("* tt\n.temp 25\n")
    netlist.write_text(cells)
    return OwnCorner(name="tt", header=header, cells=netlist, spiceinit="set num_threads=1\n",
                     folder=tmp_path / "bench")


@pytest.fixture
def runs(monkeypatch):
    calls = []

    def fake(folder, deck_name, log_name):
        calls.append((folder, deck_name))
        (folder / log_name).write_text("ran\n")
        return ""

    monkeypatch.setattr(lane, "ngspice", fake)
    return calls


def test_run_deck_puts_the_header_and_cells_after_the_title(tmp_path, runs):
    deck = tmp_path / "block.sp"
    deck.write_text("block testbench\n.param x=1\n.end\n")
    corner = own_corner(tmp_path)
    folder = lane.run_deck(corner, deck)
    assert folder == corner.folder / "block"
    lines = (folder / "block.sp").read_text().splitlines()
    assert lines[:3] == ["block testbench", f".include {corner.header}", f".include {corner.cells}"]
    assert lines[3:] == [".param x=1", ".end"]
    with pytest.raises(lane.BenchError, match="missing"):
        lane.run_deck(corner, tmp_path / "none.sp")


def test_every_bench_runs_its_own_decks(tmp_path, runs):
    deck = tmp_path / "block.sp"
    deck.write_text("block testbench\n.param x=1\nxa n1 a\n.end\n")
    first = lane.run_deck(own_corner(tmp_path), deck)
    other = tmp_path / "other"
    other.mkdir()
    second = lane.run_deck(own_corner(other), deck)
    again = lane.run_deck(own_corner(tmp_path), deck)
    assert [folder for folder, _ in runs] == [first, second, again]
    assert first != second and first.is_relative_to(tmp_path / "bench") and second.is_relative_to(other)
    assert not (lane.ROOT / "build" / "block_runs").exists()


def test_finer_step_sets_the_fallback_cap_once():
    assert lane.finer_step("deck\n.tran 4p {stop}\n.end\n") == "deck\n.tran 2p {stop}\n.end\n"
    assert lane.finer_step("deck\n.tran 2p {stop}\n") is None
    assert lane.finer_step("deck\n.tran 4p 1n\n.tran 4p 2n\n") is None
    assert lane.finer_step("deck\n.control\ntran 1p 7n\n.endc\n") is None


def fail_first(monkeypatch, logs):
    """ngspice faked: run k writes logs[k] and fails while a later log follows; returns the decks run."""
    decks = []

    def fake(folder, deck_name, log_name):
        decks.append((folder / deck_name).read_text())
        log = logs[min(len(decks), len(logs)) - 1]
        (folder / log_name).write_text(log)
        if len(decks) < len(logs):
            raise lane.BenchError("ngspice: " + log.strip())
        return ""

    monkeypatch.setattr(lane, "ngspice", fake)
    return decks


@pytest.mark.parametrize("message, runs_made", [
    ("doAnalyses: TRAN:  Timestep too small; time = 3.1e-08", 2),
    ("Error: unknown subckt: xclk", 1),
])
def test_run_deck_runs_again_finer_only_on_a_step_failure(tmp_path, monkeypatch, capsys, message, runs_made):
    deck = tmp_path / "sweep.sp"
    deck.write_text("sweep\n.tran 3p {stop}\n.end\n")
    decks = fail_first(monkeypatch, [message, "log\n"])
    corner = own_corner(tmp_path)
    if runs_made == 1:
        with pytest.raises(lane.BenchError, match="unknown subckt"):
            lane.run_deck(corner, deck)
    else:
        folder = lane.run_deck(corner, deck)
        assert (folder / "sweep_coarse.log").is_file()
        assert "imestep" not in capsys.readouterr().out
    assert len(decks) == runs_made and ".tran 3p" in decks[0]
    assert all(".tran 2p" in text for text in decks[1:])


def test_default_solver_takes_out_the_one_klu_line():
    assert lane.default_solver("deck\n.option klu\n.tran 3p 1n\n") == "deck\n.tran 3p 1n\n"
    assert lane.default_solver("deck\n.option noinit klu\n.tran 3p 1n\n") is None
    assert lane.default_solver("deck\n.tran 3p 1n\n") is None
    assert lane.default_solver("deck\n.option klu\n.option klu\n") is None


@pytest.mark.parametrize("log, solvers", [
    ("Error: The operating point could not be simulated successfully.\n", ["klu", "default"]),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with q1\n", ["klu", "default"]),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.1e-08\n", ["klu", "klu"]),
    ("Error: unknown subckt: xclk\n", ["klu"]),
])
def test_run_deck_leaves_klu_only_where_it_found_no_operating_point(tmp_path, monkeypatch, capsys, log, solvers):
    deck = tmp_path / "ripple.sp"
    deck.write_text("ripple\n.option klu\n.tran 3p {stop}\n.end\n")
    decks = fail_first(monkeypatch, [log, "ran\n"])
    corner = own_corner(tmp_path)
    if len(solvers) == 1:
        with pytest.raises(lane.BenchError, match="unknown subckt"):
            lane.run_deck(corner, deck)
    else:
        folder = lane.run_deck(corner, deck)
        kept = "ripple_klu.log" if solvers[1] == "default" else "ripple_coarse.log"
        assert (folder / kept).read_text() == log
        out = capsys.readouterr().out
        assert kept in out and "imestep" not in out and "rror" not in out
    assert ["klu" if ".option klu" in text else "default" for text in decks] == solvers


def test_run_deck_on_the_default_solver_may_still_go_finer(tmp_path, monkeypatch):
    deck = tmp_path / "ripple.sp"
    deck.write_text("ripple\n.option klu\n.tran 3p {stop}\n.end\n")
    decks = fail_first(monkeypatch, ["Error: The operating point could not be simulated successfully.\n",
                                     "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08\n", "ran\n"])
    lane.run_deck(own_corner(tmp_path), deck)
    assert [(".option klu" in text, ".tran 2p" in text) for text in decks] == [
        (True, False), (False, False), (False, True)]


def test_run_deck_sets_the_part_and_the_stride(tmp_path, runs):
    deck = tmp_path / "sweep.sp"
    deck.write_text("sweep\n.param part=-1\n.param stride=1\n.end\n")
    corner = own_corner(tmp_path)
    folder = lane.run_deck(corner, deck, part=1)
    assert folder.name == "sweep_part1"
    assert ".param part=1" in (folder / "sweep.sp").read_text().splitlines()
    folder = lane.run_deck(corner, deck, stride=4)
    lines = (folder / "sweep.sp").read_text().splitlines()
    assert folder.name == "sweep_stride4" and ".param stride=4" in lines and ".param part=-1" in lines
    deck.write_text("sweep\n.param part=-1\n.end\n")
    with pytest.raises(lane.BenchError, match="stride"):
        lane.run_deck(corner, deck, stride=4)
    (tmp_path / "nopart.sp").write_text("nopart\n.end\n")
    with pytest.raises(lane.BenchError, match="part"):
        lane.run_deck(corner, tmp_path / "nopart.sp", part=0)


@pytest.mark.parametrize("log, fails", [
    ("Circuit: x\nNo. of Data Rows : 10\n", False),
    ("Error: unknown subckt: xq1 a b c foo\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    ("Warning: Interpolated raw file data!\n", False),
    ("Error on line 12 : tran 1p 1n\n", True),
])
def test_ngspice_fails_on_any_error_line(tmp_path, monkeypatch, log, fails):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\nprintf '{log}'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")
    if fails:
        with pytest.raises(lane.BenchError):
            lane.ngspice(tmp_path, "deck.sp", "deck.log")
    else:
        assert "Circuit" in lane.ngspice(tmp_path, "deck.sp", "deck.log") or "Warning" in log


def test_ngspice_fails_on_its_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 3\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")
    with pytest.raises(lane.BenchError, match="exit code 3"):
        lane.ngspice(tmp_path, "deck.sp", "deck.log")


def test_corner_needs_the_signoff_environment(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.Corner({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(lane.BenchError, match="missing"):
        lane.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_CMOS": "1.2",
                     "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "c"),
                     "SIGNOFF_DIR": str(tmp_path)})


def sign_off_environment(tmp_path, cells):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(cells)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_CMOS": "1.2",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}


def test_corner_names_the_extracted_cells_as_the_source(tmp_path):
    schematic = "* The cells of bench model\n* bias\n.subckt bias a\n.ends bias\n"
    assert lane.Corner(sign_off_environment(tmp_path, schematic)).source == "schematic"
    drawn = ("* The cells of bench model\n* phase_interpolator, extracted by Magic\n"
             ".subckt phase_interpolator a\n.ends phase_interpolator\n* bias\n.subckt bias a\n.ends bias\n")
    corner = lane.Corner(sign_off_environment(tmp_path, drawn))
    assert corner.source == "schematic with the extracted phase_interpolator"
    path, written = lane.write_parameters(corner, block_results())
    assert written["source"] == corner.source
    assert model_params.load(path).source == corner.source


def front_waveform(tau_ui=0.1, amplitude=0.3):
    """PRBS7 at the sampler input through one pole of time constant tau_ui, as the front-end run gives it."""
    bits = prbs7(lane.FRONT_BITS)
    start = lane.FRONT_START
    step = 0.5e-12
    time = np.arange(0, start + (lane.FRONT_BITS + 1) * UI, step)
    index = np.clip(np.floor((time - start) / UI).astype(int), 0, len(bits) - 1)
    drive = amplitude * (2 * np.asarray(bits)[index] - 1.0)
    alpha = step / (tau_ui * UI)
    levels = np.empty_like(drive)
    level = drive[0]
    for k, target in enumerate(drive):
        level += alpha * (target - level)
        levels[k] = level
    return time, levels, bits, start, start + lane.FRONT_BITS * UI


def block_results(**front):
    return {
        "front": {"dt_ui": 1 / 32, "start_ui": 1.0, "volts": [0.0] * 40, "offset_v": 0.0, "fit_rms_mv": 0.5,
                  "delay_ui": 3.1, "waveform": front_waveform(**front), "self_heating": True},
        "sampler": {"window_ps": 12.0, "sensitivity_mv": 3.0, "aperture_ps": 2.0},
        "interpolator": {**{k: [0.0] * 128 for k in ("clk_d_rise_ui", "clk_d_fall_ui", "clk_e_rise_ui",
                                                      "clk_e_fall_ui")}, "settle_ui": 5.0},
        "noise": {"rj_rms_ps": 0.2},
        "ripple": {"codes": [0, 16], "vcc_ui_per_mv": [1e-4, 2e-4], "vdd_ui_per_mv": [1e-5, 2e-5]},
    }


def test_parameter_file_has_every_key(tmp_path):
    corner = SimpleNamespace(name="tt", folder=tmp_path, source="schematic")
    path, params = lane.write_parameters(corner, block_results())
    written = json.loads(path.read_text())
    assert written == params
    assert written["bit_start_ui"] == 0.0
    assert set(written["pulse"]) == {"dt_ui", "start_ui", "volts", "offset_v", "fit_rms_mv", "source_eye_ui",
                                     "source_bits", "self_heating"}
    assert written["latency"]["analog_ui"] == lane.analog_latency_ui()
    assert written["noise"] == {"rj_rms_ps": 0.2} and written["ripple"]["codes"] == [0, 16]


def test_lane_parameter_file_leaves_out_noise_and_ripple(tmp_path):
    results = block_results()
    del results["noise"], results["ripple"]
    results["interpolator"]["measured_codes"] = list(range(0, 128, 4))
    params = lane.parameters(SimpleNamespace(name="tt", folder=tmp_path, source="schematic"), results,
                             results["front"])
    assert "noise" not in params and "ripple" not in params
    assert params["interpolator"]["measured_codes"][:3] == [0, 4, 8]


def test_source_eye_narrows_with_slower_edges():
    fast = lane.source_eye(block_results()["front"], 3e-3)
    slow = lane.source_eye(block_results(tau_ui=0.6)["front"], 3e-3)
    assert fast[1] == slow[1] > 80
    assert 0.85 < fast[0] <= 1.0 and slow[0] < fast[0] - 0.1
    assert lane.source_eye(block_results(amplitude=0.002)["front"], 3e-3)[0] == 0.0


@pytest.mark.parametrize("late_frame", [0, 5])
def test_frame_latency_takes_the_worst_frame(late_frame):
    centre, latency = 7.2, 33
    delays = np.full(12, 14.0)
    delays[late_frame] = 17.5
    capture = lane.DATA_START + (8 * np.arange(12) + latency + centre + delays) * UI
    result = {"capture": capture, "latency": latency}
    assert lane.frame_latency_ui(result, centre) == pytest.approx(17.5)
    assert lane.frame_latency_ui(result, centre + 1) == pytest.approx(16.5)


def test_latency_bound_holds_the_frame_bound():
    assert lane.frame_bound_ui() == 26.5
    assert lane.analog_latency_ui() == 56 + lane.frame_bound_ui() + 40


def test_paused_lane_takes_the_code_at_the_pause(tmp_path, monkeypatch):
    """A small RC deck in place of the lane: the cell lines read code 0 before the pause and 37 after."""
    monkeypatch.setattr(lane, "head", lambda corner, title, cells:
                        f"* {title}\n.subckt cparasitic a b c=1f\nc1 a b {{c}}\n.ends cparasitic\n")
    monkeypatch.setattr(lane, "data_source", lambda corner, bits, start, ramp=0.0: "")
    monkeypatch.setattr(lane, "clock_sources", lambda corner: "")
    monkeypatch.setattr(lane, "reference", lambda: "")
    monkeypatch.setattr(lane, "lane_instance", lambda corner: "".join(
        f"rload{j} phase_cell{j} 0 1meg\n" for j in range(32)) + "rsign phase_sign_i 0 1meg\n")
    monkeypatch.setattr(lane, "DATA_START", 2e-9)
    monkeypatch.setattr(lane, "PAUSE", 1e-9)
    monkeypatch.setattr(lane, "RAMP", 0.2e-9)
    (tmp_path / "lane").mkdir()
    corner = SimpleNamespace(vcc=2.5, vdd=1.2, lane_cells=tmp_path / "cells",
                             run_folder=lambda name: tmp_path / name)
    paused = lane.PausedLane(corner, prbs7(10))
    data, cpu = paused.finish(37)
    assert cpu >= 0
    _, _, cells = lane.phase_lines(37)
    before = data.time < 0.9e-9
    after = data.time > 1.4e-9
    for j in (0, 4, 5, 31):
        assert np.all(data.v(f"phase_cell{j}")[before] < 0.01)
        assert np.all(np.abs(data.v(f"phase_cell{j}")[after] - 1.2 * cells[j]) < 0.01)
    assert np.all(np.abs(data.v("phase_sign_i")[after] - 1.2) < 0.01)
    assert data.time[-1] == pytest.approx(2e-9 + 10 * UI, abs=1e-11)


def test_eye_plot_draws_a_folded_eye(tmp_path):
    import eye_plot
    bits = prbs7(80)
    start = 1e-9
    time = np.arange(0, start + 82 * UI, UI / 40)
    index = np.clip(np.floor((time - start) / UI - 3.3).astype(int), 0, 79)
    value = np.where(np.asarray(bits)[index] == 1, 0.3, -0.3)
    run = FakeRun(time, {"xlane.din_p": value / 2, "xlane.din_n": -value / 2})
    eye = lane.measure.eye(time, value, UI, bits, start, start + 20 * UI, time[-1] - 2 * UI, 0.01)
    assert eye.width_ui == pytest.approx(1.0, abs=0.03)
    picture = tmp_path / "eye.png"
    eye_plot.draw(run, bits, start, 0.01, eye, picture, "test")
    assert picture.stat().st_size > 1000


def test_paused_lane_is_started_again_once_at_the_fallback_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "head", lambda corner, title, cells: f"* {title}\n")
    monkeypatch.setattr(lane, "data_source", lambda corner, bits, start, ramp=0.0: "")
    monkeypatch.setattr(lane, "clock_sources", lambda corner: "")
    monkeypatch.setattr(lane, "reference", lambda: "")
    monkeypatch.setattr(lane, "lane_instance", lambda corner: "xbroken a b no_such_block\n")
    (tmp_path / "lane").mkdir()
    corner = SimpleNamespace(vcc=2.5, vdd=1.2, lane_cells=tmp_path / "cells",
                             run_folder=lambda name: tmp_path / name)
    paused = lane.PausedLane(corner, prbs7(10))
    try:
        for _ in range(50):
            if paused.state()[0] == "failed":
                break
            __import__("time").sleep(0.1)
        assert paused.state()[0] == "failed"
        paused.rescue()
        assert paused.step == lane.FALLBACK_STEP
        assert (tmp_path / "lane" / "lane_5ps.log").is_file()
        for _ in range(50):
            if paused.state()[0] == "failed":
                break
            __import__("time").sleep(0.1)
        with pytest.raises(lane.BenchError, match="power-up failed"):
            paused.rescue()
    finally:
        paused.abort()


@pytest.mark.parametrize("late", [0.05, -0.03])
def test_clock_phase_error_is_lane_less_model(late):
    time = np.arange(0, 6e-9, 0.2e-12)
    clk_d = np.sin(2 * np.pi * (time - (0.2 + late) * UI) / (2 * UI))
    clk_e = np.sin(2 * np.pi * (time - (0.7 + late) * UI) / (2 * UI))
    run = FakeRun(time, {"xlane.xclk.clkd_p": clk_d / 2, "xlane.xclk.clkd_n": -clk_d / 2,
                         "xlane.xclk.clke_p": clk_e / 2, "xlane.xclk.clke_n": -clk_e / 2})
    table = {"clk_d_rise_ui": 0.2, "clk_d_fall_ui": 1.2, "clk_e_rise_ui": 0.7, "clk_e_fall_ui": 1.7}
    params = {"interpolator": {key: [0.0] * 5 + [value] for key, value in table.items()}}
    assert lane.clock_phase_error_ui(run, 0.5e-9, 5.5e-9, params, 5) == pytest.approx(late, abs=0.002)


@pytest.mark.parametrize("edge", ["clk_d_rise_ui", "clk_d_fall_ui", "clk_e_rise_ui", "clk_e_fall_ui"])
def test_clock_phase_error_takes_each_edge_in_turn(edge):
    time = np.arange(0, 6e-9, 0.2e-12)
    clk_d = np.sin(2 * np.pi * (time - 0.2 * UI) / (2 * UI))
    clk_e = np.sin(2 * np.pi * (time - 0.7 * UI) / (2 * UI))
    run = FakeRun(time, {"xlane.xclk.clkd_p": clk_d / 2, "xlane.xclk.clkd_n": -clk_d / 2,
                         "xlane.xclk.clke_p": clk_e / 2, "xlane.xclk.clke_n": -clk_e / 2})
    table = {"clk_d_rise_ui": 0.2, "clk_d_fall_ui": 1.2, "clk_e_rise_ui": 0.7, "clk_e_fall_ui": 1.7}
    table = {key: value + (0.01 if key != edge else -0.06) for key, value in table.items()}
    params = {"interpolator": {key: [value] for key, value in table.items()}}
    assert lane.clock_phase_error_ui(run, 0.5e-9, 5.5e-9, params, 0) == pytest.approx(0.06, abs=0.002)


def test_lane_parts_send_one_prbs_in_slices(monkeypatch):
    made = []
    monkeypatch.setattr(lane, "PausedLane", lambda corner, bits, name: made.append((list(bits), name)) or name)
    assert lane.lane_parts(None) == [f"lane_part{k}" for k in range(lane.LANE_PARTS)]
    assert sum((bits for bits, _ in made), []) == list(prbs7(lane.LANE_BITS))
    assert len({len(bits) for bits, _ in made}) == 1


def test_combine_compares_sums_counts_and_needs_one_latency():
    first = {"data_errors": 0, "edge_errors": 1, "data_bits": 100, "edge_bits": 50, "early": 20, "late": 30,
             "latency": 40, "capture": [1.0]}
    second = dict(first, data_errors=2, data_bits=90, early=25, late=5)
    combined = lane.combine_compares([first, second])
    assert combined == {"data_errors": 2, "edge_errors": 2, "data_bits": 190, "edge_bits": 100,
                        "early": 45, "late": 35, "latency": 40}
    with pytest.raises(lane.BenchError, match="latencies"):
        lane.combine_compares([first, dict(second, latency=41)])


@pytest.mark.parametrize("values, worst", [([0.01, -0.03], -0.03), ([-0.03, 0.01], -0.03), ([0.02, -0.01], 0.02)])
def test_worst_by_size_in_both_orders(values, worst):
    assert lane.worst_by_size(values) == worst


def test_stress_runs_at_the_fallback_step(monkeypatch, capsys):
    made = []

    def fake_lane(corner, code, count, step):
        made.append(step)
        return [0] * count, 1e-8, "data", "text"

    monkeypatch.setattr(lane, "lane", fake_lane)
    monkeypatch.setattr(lane, "stress", lambda text, data, corner: (4e-9, (1.4, "xlane.q"), (1.2, "xlane.m")))
    assert lane.run_stress(None) == 0
    assert "lv_max_v = 1.2" in capsys.readouterr().out
    assert made == [lane.FALLBACK_STEP]


@pytest.mark.parametrize("first_error, steps", [
    ("ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-9", ["3.000e-12", "2.000e-12"]),
    ("ngspice: Error: unknown subckt: xlane", ["3.000e-12"]),
])
def test_front_end_runs_again_at_the_fallback_step_only_on_a_step_failure(tmp_path, monkeypatch, capsys,
                                                                         first_error, steps):
    for name in ("head", "data_source", "clock_sources", "reference", "code_sources", "front_instance"):
        monkeypatch.setattr(lane, name, lambda *args, **kwargs: "")
    monkeypatch.setattr(lane, "supplies", lambda corner, ramp=0: "")
    monkeypatch.setattr(lane, "pulse_fit", lambda *args: {"fitted": 1})
    decks = []

    def run(corner, folder, name, text, stop):
        decks.append(re.search(r"tran (\S+)", text).group(1))
        (folder / f"{name}.log").write_text(first_error if len(decks) == 1 else "ran\n")
        if len(decks) == 1:
            raise lane.BenchError(first_error)
        return SimpleNamespace(time=np.zeros(1), v=lambda net: np.zeros(1))

    monkeypatch.setattr(lane, "run_spice", run)
    corner = SimpleNamespace(run_folder=lambda name: tmp_path, vcc=2.5)
    if len(steps) == 1:
        with pytest.raises(lane.BenchError, match="unknown subckt"):
            lane.front_end(corner, "cells")
    else:
        assert lane.front_end(corner, "cells")["fitted"] == 1
        assert (tmp_path / "front_coarse.log").read_text() == first_error
        assert "imestep" not in capsys.readouterr().out
    assert decks == steps


# ngspice slots

def test_slots_hand_out_distinct_locks_and_queue_the_rest(tmp_path, monkeypatch):
    import fcntl
    import threading
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    with lane.slot(count=2, wait_s=0.01) as first, lane.slot(count=2, wait_s=0.01) as second:
        assert {first, second} == {0, 1}
        waiting = lane.slot(count=2, wait_s=0.01)
        taken = []
        waiter = threading.Thread(target=lambda: taken.append(waiting.acquire()))
        waiter.start()
        waiter.join(0.3)
        assert waiter.is_alive() and taken == []
    # both slots are free again, and the waiter may take either
    waiter.join(2)
    assert not waiter.is_alive() and len(taken) == 1 and taken[0] in (0, 1)
    waiting.release()

    # a slot held by another process counts as taken
    held = open(tmp_path / "slot0", "a")
    fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
    try:
        with lane.slot(count=3, wait_s=0.01) as index:
            assert index in (1, 2)
    finally:
        held.close()


def test_a_slot_is_released_and_taken_again(tmp_path, monkeypatch):
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    one = lane.Slot(count=1, wait_s=0.01)
    assert one.acquire() == 0 and one.held
    with pytest.raises(lane.SlotError, match="already held"):
        one.acquire()
    one.release()
    assert not one.held
    one.release()                       # releasing a free slot changes nothing
    with lane.Slot(count=1, wait_s=0.01) as index:
        assert index == 0
    assert one.acquire() == 0
    one.release()


def test_slots_default_to_the_module_count_and_count_their_wait(tmp_path, monkeypatch):
    import threading
    from baltrack import slots
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    monkeypatch.setattr(slots, "SLOTS", 1)
    assert lane.Slot().count == 1
    before = slots.waited_s()
    first = lane.Slot(wait_s=0.01)
    first.acquire()
    threading.Timer(0.3, first.release).start()
    with lane.Slot(wait_s=0.01):
        assert slots.waited_s() - before >= 0.25


def fake_pipe_ngspice(tmp_path, monkeypatch):
    """A stand-in for ngspice -p: it pauses 0.3 s after the tran line and ends when its input closes."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text('#!/bin/sh\nwhile read line; do case "$line" in tran*) sleep 0.3; '
                                  'echo "stop: condition met";; esac; done\n')
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")


def paused_part(tmp_path):
    """A PausedLane on the stand-in, without the lane's deck."""
    part = object.__new__(lane.PausedLane)
    part.folder = tmp_path / "lane_part0"
    part.folder.mkdir()
    part.log = part.folder / "lane.log"
    part.stop = 1e-9
    part.slot = lane.Slot(count=1, wait_s=0.01)
    part.watcher = None
    part.POLL_S = 0.02
    return part


def test_the_paused_lane_frees_its_slot_at_the_pause(tmp_path, monkeypatch):
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path / "slots"))
    fake_pipe_ngspice(tmp_path, monkeypatch)
    part = paused_part(tmp_path)
    part.start(lane.STEP)
    try:
        import threading
        assert part.slot.held and part.state()[0] == "running"
        other = lane.Slot(count=1, wait_s=0.01)
        taken = []
        waiter = threading.Thread(target=lambda: taken.append(other.acquire()), daemon=True)
        waiter.start()
        waiter.join(0.1)
        assert waiter.is_alive() and taken == []   # the deck simulates and holds the one slot
        waiter.join(5)
        assert taken == [0]                        # it paused and let the slot go
        assert part.state()[0] == "paused" and not part.slot.held
        other.release()
    finally:
        part.abort()
    assert not part.slot.held


def test_an_aborted_lane_frees_its_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path / "slots"))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nsleep 30\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")
    part = paused_part(tmp_path)
    part.start(lane.STEP)
    assert part.slot.held
    part.abort()
    assert not part.slot.held and part.process.poll() is not None
    with lane.Slot(count=1, wait_s=0.01) as index:
        assert index == 0


def test_slots_need_at_least_one(tmp_path, monkeypatch):
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    with pytest.raises(lane.SlotError, match="slots"):
        with lane.slot(count=0):
            pass


# deck benches through the slots

def test_a_deck_bench_runs_as_run_sp_in_its_own_folder(tmp_path, runs):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench deck\n.param x=1\n.end\n")
    corner = own_corner(tmp_path)
    corner.folder.mkdir()
    corner.cells = corner.folder / "cells.spice"
    corner.cells.write_text("* cells\n")
    folder = lane.run_bench_deck(corner, deck)
    assert folder == corner.folder and runs == [(folder, "run.sp")]
    lines = (folder / "run.sp").read_text().splitlines()
    # the cells by their name in the folder, so a check that reads run.sp finds them
    assert lines == ["bench deck", f".include {corner.header}", ".include cells.spice", ".param x=1", ".end"]
    with pytest.raises(lane.BenchError, match="missing"):
        lane.run_bench_deck(corner, tmp_path / "none.sp")


def test_a_deck_bench_prints_its_post_figures_and_its_time(tmp_path, runs, capsys):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench deck\n.end\n")
    corner = own_corner(tmp_path)
    post = [sys.executable, "-c", "import os; print('offset_mv = 1.5'); print('read', os.environ['SIGNOFF_DIR'])"]
    assert lane.run_bench_deck_and_post(corner, deck, post) == 0
    out = capsys.readouterr().out.splitlines()
    assert "offset_mv = 1.5" in out
    assert f"# read {corner.folder}" in out        # other lines are notes
    assert any(line.startswith("bench_cpu_s = ") for line in out)


def test_a_failing_post_fails_the_deck_bench(tmp_path, runs):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench deck\n.end\n")
    post = [sys.executable, "-c", "import sys; print('no run'); sys.exit(2)"]
    with pytest.raises(lane.BenchError, match="exit code 2"):
        lane.run_bench_deck_and_post(own_corner(tmp_path), deck, post)


def test_the_deck_bench_needs_its_deck():
    with pytest.raises(SystemExit):
        lane.main(["deck"])
    with pytest.raises(SystemExit):
        lane.main(["model", "bench/demux.sp"])


# the block rows on the model bench

def block_corner(tmp_path, keys=lane.BLOCK_FIGURES):
    """A corner whose folder holds the run folders of the model bench's block runs."""
    corner = SimpleNamespace(folder=tmp_path)
    for key in keys:
        deck, _, _, parts = lane.BLOCKS[key]
        for part in (range(parts) if parts > 1 else [None]):
            (tmp_path / lane.run_name(deck, part)).mkdir()
    return corner


def fake_block_figures(monkeypatch, printed):
    """post.BLOCK_FIGURES stood in by printers of the given lines; returns the folders each was given."""
    import post
    given = {}

    def printer(key):
        def run(folders):
            given[key] = folders
            print(printed[key])
        return run

    monkeypatch.setattr(post, "BLOCK_FIGURES", {key: printer(key) for key in printed})
    return given


def test_block_figures_read_every_part_of_each_block_run(tmp_path, monkeypatch, capsys):
    printed = {"sampler": "window_ps = 0.7", "interpolator": "# a note\nmin_step_ui = 0.01",
               "ripple": "ripple_phase_pp_ui = 0.0019", "noise": "rj_rms_ps = 0.246"}
    given = fake_block_figures(monkeypatch, printed)
    figures = lane.block_figures(block_corner(tmp_path))
    assert figures == {"window_ps": 0.7, "min_step_ui": 0.01, "ripple_phase_pp_ui": 0.0019, "rj_rms_ps": 0.246}
    assert [f.name for f in given["interpolator"]] == ["interpolator_part0", "interpolator_part1"]
    assert [f.name for f in given["ripple"]] == [f"ripple_part{k}" for k in range(4)]
    assert [f.name for f in given["sampler"]] == ["sampler"] and [f.name for f in given["noise"]] == ["noise"]
    assert "# a note" in capsys.readouterr().out


def test_block_figures_fail_on_a_name_given_twice_or_a_garbled_line(tmp_path, monkeypatch):
    corner = block_corner(tmp_path, ["sampler", "noise"])
    fake_block_figures(monkeypatch, {"sampler": "window_ps = 0.7", "noise": "window_ps = 0.8"})
    with pytest.raises(lane.BenchError, match="window_ps twice"):
        lane.block_figures(corner, ["sampler", "noise"])
    fake_block_figures(monkeypatch, {"sampler": "window_ps = 0.7", "noise": "rj_rms_ps is 0.2"})
    with pytest.raises(lane.BenchError, match="unparsed"):
        lane.block_figures(corner, ["sampler", "noise"])
    fake_block_figures(monkeypatch, {"sampler": "window_ps = fast", "noise": "rj_rms_ps = 0.2"})
    with pytest.raises(lane.BenchError, match="unparsed"):
        lane.block_figures(corner, ["sampler", "noise"])


def test_block_figures_fail_without_a_block_run(tmp_path, monkeypatch):
    corner = block_corner(tmp_path, ["sampler"])
    fake_block_figures(monkeypatch, {"sampler": "window_ps = 0.7", "noise": "rj_rms_ps = 0.2"})
    with pytest.raises(lane.BenchError, match="no block run of noise"):
        lane.block_figures(corner, ["sampler", "noise"])


def test_a_failing_measurement_fails_the_block_figures(tmp_path):
    # the real measurements, on run folders that hold no run
    for key in ("sampler", "interpolator", "ripple", "noise"):
        (tmp_path / key).mkdir()
        with pytest.raises(lane.BenchError, match=key):
            lane.block_figures(block_corner(tmp_path / key, [key]), [key])


def test_the_model_may_not_give_a_block_figure_again(tmp_path, monkeypatch, capsys):
    corner = SimpleNamespace(folder=tmp_path)
    monkeypatch.setattr(lane, "run_model", lambda path, folder: {"jtol_10mhz_uipp": 0.42, "rj_rms_ps": 0.3})
    with pytest.raises(lane.BenchError, match="rj_rms_ps"):
        lane.run_model_bench(corner, tmp_path / "params.json", 105, {"rj_rms_ps": 0.246})
    assert lane.run_model_bench(corner, tmp_path / "params.json", 105, {"window_ps": 0.7}) == 0
    assert "jtol_10mhz_uipp = 0.42" in capsys.readouterr().out


# a broken interpolator on the model bench

def crossed_params(tmp_path):
    """The hand-made tt parameter file with clk_d's quadrants taken out of order, as crossed sign lines give."""
    params = json.loads((ROOT / "tests/cases/model_params_tt.json").read_text())
    rise = params["interpolator"]["clk_d_rise_ui"]
    params["interpolator"]["clk_d_rise_ui"] = rise[32:64] + rise[:32] + rise[96:] + rise[64:96]
    path = tmp_path / "crossed.json"
    path.write_text(json.dumps(params))
    return path


def test_the_model_problem_names_an_interpolator_that_does_not_turn_once(tmp_path):
    assert lane.model_problem(ROOT / "tests/cases/model_params_tt.json") is None
    assert "sampling instants" in lane.model_problem(crossed_params(tmp_path))


def fake_model_bench(tmp_path, monkeypatch, problem):
    corner = SimpleNamespace(folder=tmp_path, name="tt")
    monkeypatch.setattr(lane, "Corner", lambda: corner)
    monkeypatch.setattr(lane, "lane_parts", lambda corner: [SimpleNamespace(abort=lambda: None)])
    monkeypatch.setattr(lane, "measure_blocks", lambda corner, bench, paused: {})
    monkeypatch.setattr(lane, "block_figures", lambda corner: {"min_step_ui": -0.997})
    monkeypatch.setattr(lane, "write_parameters", lambda corner, results: (tmp_path / "p.json", {}))
    monkeypatch.setattr(lane, "model_problem", lambda path: problem)

    def no_training(corner, path):
        raise AssertionError("trained on a model with no sampling instants")

    monkeypatch.setattr(lane, "train", no_training)


def test_the_model_bench_gives_its_block_figures_where_the_model_cannot_run(tmp_path, monkeypatch, capsys):
    fake_model_bench(tmp_path, monkeypatch, "the measured blocks give the model no sampling instants: x")
    assert lane.main(["model"]) == 0
    out = capsys.readouterr().out
    assert "min_step_ui = -0.997" in out and "jtol_10mhz_uipp" not in out
    assert "the model's figures are not given" in out


def test_the_lane_bench_fails_where_the_model_cannot_run(tmp_path, monkeypatch):
    fake_model_bench(tmp_path, monkeypatch, "the measured blocks give the model no sampling instants: x")
    with pytest.raises(lane.BenchError, match="cannot be trained"):
        lane.main(["lane"])


def test_a_first_waiter_goes_before_the_others(tmp_path, monkeypatch):
    import threading
    import time
    from baltrack import slots
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    held = lane.Slot(count=1, wait_s=0.01)
    held.acquire()
    order = []
    first = lane.Slot(count=1, wait_s=0.01, first=True)
    other = lane.Slot(count=1, wait_s=0.01)

    def wait(one, name):
        one.acquire()
        order.append(name)

    quick = threading.Thread(target=wait, args=(first, "first"), daemon=True)
    quick.start()
    for _ in range(200):
        if slots.first_waiting(tmp_path):
            break
        time.sleep(0.01)
    assert slots.first_waiting(tmp_path)
    later = threading.Thread(target=wait, args=(other, "other"), daemon=True)
    later.start()
    time.sleep(0.1)
    held.release()
    quick.join(5)
    time.sleep(0.1)
    assert order == ["first"] and later.is_alive()   # the other waits while the first holds the slot
    assert not slots.first_waiting(tmp_path)
    first.release()
    later.join(5)
    assert order == ["first", "other"]
    other.release()


def test_a_queue_file_left_by_an_ended_waiter_holds_no_one_back(tmp_path, monkeypatch):
    from baltrack import slots
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    (tmp_path / "queue").mkdir()
    stale_first = tmp_path / "queue" / "0-00000000000000000001-1-2"
    stale_other = tmp_path / "queue" / "1-00000000000000000001-1-2"
    stale_first.write_text("")
    stale_other.write_text("")
    assert not slots.first_waiting(tmp_path) and not stale_first.exists()
    with lane.Slot(count=1, wait_s=0.01) as index:
        assert index == 0
    assert not stale_other.exists() and list((tmp_path / "queue").iterdir()) == []


def test_waiters_of_one_kind_take_slots_in_the_order_they_came(tmp_path, monkeypatch):
    import threading
    import time
    monkeypatch.setenv("BALTRACK_SLOTS", str(tmp_path))
    held = lane.Slot(count=1, wait_s=0.01)
    held.acquire()
    order = []
    # the earlier a waiter came, the slower it looks, so polling alone would serve the last first
    waiters = [lane.Slot(count=1, wait_s=wait_s) for wait_s in (0.2, 0.1, 0.01)]

    def wait(one, name):
        one.acquire()
        order.append(name)
        time.sleep(0.05)
        one.release()

    threads = []
    for number, one in enumerate(waiters):
        threads.append(threading.Thread(target=wait, args=(one, number), daemon=True))
        threads[-1].start()
        for _ in range(200):        # each joins the queue before the next starts
            if len(list((tmp_path / "queue").glob("1-*"))) == number + 1:
                break
            time.sleep(0.01)
    held.release()
    for thread in threads:
        thread.join(5)
    assert order == [0, 1, 2]


def test_only_the_lane_bench_waits_first(tmp_path, monkeypatch):
    seen = []

    def refuse():
        seen.append(lane.FIRST)
        raise lane.BenchError("no sign-off environment")

    monkeypatch.setattr(lane, "FIRST", False)
    monkeypatch.setattr(lane, "Corner", refuse)
    for bench, first in (("model", False), ("lane", True), ("stress", False)):
        with pytest.raises(lane.BenchError):
            lane.main([bench])
        assert seen[-1] is first
