#!/usr/bin/env python3
"""Command bench for the lane and the model: block runs, code choice, lane deck and measurements."""

import argparse
import os
import resource
import time
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baltrack import bitmap, measure, netlist, raw  # noqa: E402
from baltrack.prbs import prbs7  # noqa: E402

BIT_RATE = 9.953e9
UI = 1 / BIT_RATE
CLOCK = BIT_RATE / 2
LANE_BITS = 256
FRONT_BITS = 48
STRESS_BITS = 64
STEP = 2e-12
RAMP = 1e-9
DATA_START = 14e-9
LATENCY_GUARD = 3.5e-9
PAD_CAP = "100f"
SOURCE_SWING = 0.2
CLOCK_SWING = 0.1
CODE_RUNS = 3
PARENTS = ["spice/limiter.sp", "spice/demux_1to4.sp", "spice/lane.sp"]


class BenchError(RuntimeError):
    pass


def say(text):
    """Progress for the log, never in the form of a figure."""
    print("# " + text.replace("=", ":"), flush=True)


# corner and run folder

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vcc = float(os.environ["SIGNOFF_VDD"])
            self.vdd = float(os.environ["SIGNOFF_VDD_CMOS"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"sign-off environment incomplete: {error}") from error
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.is_file():
            raise BenchError(f"missing the kit's {kit}")
        (self.folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
        self.lane_cells = self.folder / "cells_lane.spice"
        self.lane_cells.write_text(without_self_heating(self.cells.read_text()))


def without_self_heating(text):
    """The cells with every npn13G2 call set to selft=0.

    With the kit's self-heating network the lane's power-up stops in NaN after
    about 1 ns (doc/design_notes.md), so the lane runs at the corner's fixed
    temperature. The block testbenches keep self-heating on.
    """
    out = []
    for line in text.splitlines():
        code = re.split(r"[$;]", line)[0]
        if line.lstrip().lower().startswith("x") and re.search(r"\bnpn13g2\b", code, re.I):
            if re.search(r"\bselft\s*=", code, re.I):
                raise BenchError(f"a cell sets selft itself: {line.strip()}")
            line = code.rstrip() + " selft=0"
        out.append(line)
    return "\n".join(out) + "\n"


def run_spice(corner, name, text, stop):
    """Runs one deck, first with KLU and, if that run fails, once more with the default solver."""
    trouble = None
    for solver in ("klu", "sparse"):
        try:
            return _run_spice(corner, name, text.replace("{solver}", solver), stop)
        except BenchError as error:
            trouble = error
            say(f"ngspice run {name} with {solver} failed: {error}")
    raise trouble


def _run_spice(corner, name, text, stop):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    rawfile = corner.folder / f"{name}.raw"
    if rawfile.exists():
        rawfile.unlink()
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(^\s*error|timestep too small|aborted|could not find|"
                        r"unknown subckt|no such vector).*$", output)
    if result.returncode != 0 or trouble:
        line = trouble.group(0) if trouble else f"exit code {result.returncode}"
        raise BenchError(f"{line.strip()} (see {log})")
    if not rawfile.is_file():
        raise BenchError(f"no raw file from {name}")
    data = raw.read(rawfile)
    if data.time[-1] < stop - 20e-12:
        raise BenchError(f"{name} stopped at {data.time[-1]:.4g} s of {stop:.4g} s")
    return data


# deck pieces

def head(corner, title):
    parts = [f"* {title}", f".include {corner.header}", f".include {corner.lane_cells}"]
    parts += [f".include {ROOT / p}" for p in PARENTS]
    parts += [f".include {ROOT / 'bench/channel_ladder.sp'}", f".include {ROOT / 'bench/loads.sp'}"]
    return "\n".join(parts) + "\n"


def supplies(corner):
    ramp = f"{RAMP:.3e}"
    return f"""
* rails through the package, ramped up from zero
vsup_vcc vcc_pkg 0 pwl(0 0 {ramp} {corner.vcc})
rpkg_vcc vcc_pkg vcc_l 0.5
lpkg_vcc vcc_l vcc 1n
vsup_vdd vdd_pkg 0 pwl(0 0 {ramp} {corner.vdd})
rpkg_vdd vdd_pkg vdd_l 0.5
lpkg_vdd vdd_l vdd 1n
"""


def pwl(bits, low, high, edge=35e-12, start=0.0):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = start + index * UI - edge / 2
            points.append((t, high if bits[index - 1] else low))
            points.append((t + edge, high if bits[index] else low))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def data_source(corner, bits):
    common = corner.vcc - 0.1
    return f"""
* data source, {SOURCE_SWING * 2 * 1000:.0f} mVppd EMF, 50 ohm per side, then channel and pads
* the first bit is held while the lane powers up, and bit 0 starts at {DATA_START * 1e9:.0f} ns
vdat_p src_p 0 pwl({pwl(bits, common - SOURCE_SWING / 2, common + SOURCE_SWING / 2, start=DATA_START)})
vdat_n src_n 0 pwl({pwl(bits, common + SOURCE_SWING / 2, common - SOURCE_SWING / 2, start=DATA_START)})
rsrc_p src_p ch_p 50
rsrc_n src_n ch_n 50
xchan ch_p ch_n rx_p rx_n 0 channel
cpad_p rx_p 0 {PAD_CAP}
cpad_n rx_n 0 {PAD_CAP}
"""


def clock_sources(corner):
    common = corner.vcc - 0.2
    lines = ["", "* quadrature clocks, 50 ohm per side"]
    for name, phase in (("ck_i_p", 0), ("ck_i_n", 180), ("ck_q_p", -90), ("ck_q_n", 90)):
        delay = -(phase / 360) / CLOCK
        lines.append(f"vclk_{name} {name}_src 0 sin({common} {CLOCK_SWING} {CLOCK} {delay:.6e} 0 90)")
        lines.append(f"rclk_{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def reference():
    return """
* reference current
iref 0 iref dc 100u
rref iref 0 1meg
"""


def phase_lines(code):
    """Sign and cell lines of a code, as phase_code drives them."""
    quadrant, position = divmod(code % 128, 32)
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    if quadrant in (0, 2):
        cells = [1 if j < position else 0 for j in range(32)]
    else:
        cells = [1 if j >= position else 0 for j in range(32)]
    return sign_i, sign_q, cells


def code_sources(corner, code):
    sign_i, sign_q, cells = phase_lines(code)
    lines = ["", f"* interpolator code {code}"]
    levels = [("phase_sign_i", sign_i), ("phase_sign_q", sign_q)]
    levels += [(f"phase_cell{j}", bit) for j, bit in enumerate(cells)]
    for net, bit in levels:
        lines.append(f"vctl_{net} {net}_src 0 {corner.vdd if bit else 0}")
        lines.append(f"rctl_{net} {net}_src {net} 1k")
    return "\n".join(lines) + "\n"


def lane_instance(corner):
    cells = " ".join(f"phase_cell{j}" for j in range(32))
    data = " ".join(f"data{i}" for i in range(8))
    edge = " ".join(f"edge{i}" for i in range(8))
    loads = "\n".join(f"xld_{n} {n} vdd_load 0 demux_input_load" for n in data.split() + edge.split())
    corner_vdd = corner.vdd
    return f"""
* the lane and its loads, the loads on a bench rail of their own
xlane rx_p rx_n ck_i_p ck_i_n ck_q_p ck_q_n iref phase_sign_i phase_sign_q
+ {cells}
+ {data}
+ {edge}
+ word_clk vcc vdd 0 lane
{loads}
xld_word word_clk vdd_load 0 word_clock_load
vsup_load vdd_load 0 {corner_vdd}
"""


def transient(stop, save=None, step=STEP, power_up=True):
    """Transient from power-up: the rails ramp from zero, so no operating point is solved."""
    saves = f".save {' '.join(save)}\n" if save else ""
    return f"""
.option interp
.option {{solver}}
{saves}.control
set filetype=binary
tran {step:.3e} {stop:.4e}{' uic' if power_up else ''}
write {{name}}.raw
.endc
.end
"""


# block runs

def front_block(corner):
    """The lane's front end, interpolators, samplers and first dividers, wired as in spice/lane.sp."""
    cells = " ".join(f"phase_cell{j}" for j in range(32))
    return f"""
* front end as in the lane, samplers loaded by their wire and a demux_1to2 input each
xterm rx_p rx_n vcc 0 termination
xlim rx_p rx_n din_p din_n vcc 0 vbn limiter
xbias iref vbn vcc vdd 0 bias
xpid ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ {cells}
+ clkd_p clkd_n vcc vdd 0 vbn phase_interpolator
xpie ck_q_p ck_q_n ck_i_n ck_i_p phase_sign_i phase_sign_q
+ {cells}
+ clke_p clke_n vcc vdd 0 vbn phase_interpolator
xsd0 din_p din_n clkd_p clkd_n sd0_p sd0_n vcc 0 vbn sampler
xsd1 din_p din_n clkd_n clkd_p sd1_p sd1_n vcc 0 vbn sampler
xse0 din_p din_n clke_p clke_n se0_p se0_n vcc 0 vbn sampler
xse1 din_p din_n clke_n clke_p se1_p se1_n vcc 0 vbn sampler
xdiv1 clkd_p clkd_n c2i_p c2i_n c2q_p c2q_n vcc 0 vbn divider
xdivx clke_p clke_n dxi_p dxi_n dxq_p dxq_n vcc 0 vbn divider
xdm_d0 sd0_p sd0_n c2q_p c2q_n d0a_p d0a_n d0b_p d0b_n vcc 0 vbn demux_1to2
xdm_d1 sd1_p sd1_n c2i_p c2i_n d1a_p d1a_n d1b_p d1b_n vcc 0 vbn demux_1to2
xdm_e0 se0_p se0_n c2q_p c2q_n e0a_p e0a_n e0b_p e0b_n vcc 0 vbn demux_1to2
xdm_e1 se1_p se1_n c2i_p c2i_n e1a_p e1a_n e1b_p e1b_n vcc 0 vbn demux_1to2
""" + "\n".join(f"xcw{k} {net} 0 cparasitic c={c}f" for k, (net, c) in enumerate(
        [(n, 30) for n in ("din_p", "din_n")] + [(n, 40) for n in ("clkd_p", "clkd_n", "clke_p", "clke_n")]
        + [(f"{s}_{p}", 20) for s in ("sd0", "sd1", "se0", "se1") for p in "pn"]
        + [(f"{s}_{p}", 60) for s in ("c2i", "c2q", "dxi", "dxq") for p in "pn"])) + "\n"


def front_end(corner, code):
    """Front end at one code for a short PRBS: data eye and clock phase at the samplers."""
    bits = prbs7(FRONT_BITS)
    stop = DATA_START + FRONT_BITS * UI
    text = head(corner, f"front end at code {code}") + supplies(corner) + data_source(corner, bits)
    text += clock_sources(corner) + reference() + code_sources(corner, code) + front_block(corner)
    save = ["v(din_p)", "v(din_n)", "v(clkd_p)", "v(clkd_n)", "v(vbn)"]
    name = f"front_{code}"
    data = run_spice(corner, name, text + transient(stop, save).replace("{name}", name), stop)
    time = data.time
    din = data.v("din_p") - data.v("din_n")
    start = DATA_START + 1e-9
    width, centre = measure.eye_width_ui(time, din, UI, start, stop)
    clock = data.v("clkd_p") - data.v("clkd_n")
    rising = measure.crossings(time, clock, direction=+1)
    rising = rising[rising > start]
    if len(rising) < 8:
        raise BenchError("the data clock does not toggle in the front-end run")
    clock_phase = np.angle(np.mean(np.exp(2j * np.pi * rising / UI))) / (2 * np.pi) % 1.0
    eye_centre = (centre + 0.5) % 1.0
    return width, eye_centre, clock_phase


def choose_code(corner):
    """Code that puts the data clock's rising edge on the eye centre, by measurement."""
    code = 0
    for attempt in range(CODE_RUNS):
        width, eye_centre, clock_phase = front_end(corner, code)
        error = (eye_centre - clock_phase + 0.5) % 1.0 - 0.5
        say(f"code {code}: clock {clock_phase:.3f} UI, eye centre {eye_centre:.3f} UI, "
            f"error {error:+.3f} UI, front-end eye {width:.3f} UI")
        if abs(error) <= 1.5 / 64:
            return code, error
        code = (code + int(round(error * 64))) % 128
    width, eye_centre, clock_phase = front_end(corner, code)
    error = (eye_centre - clock_phase + 0.5) % 1.0 - 0.5
    say(f"code {code}: error {error:+.3f} UI after {CODE_RUNS} corrections")
    return code, error


# the demultiplexers' power

def demux_power(corner):
    """Power of sixteen demux_1to8 and the word_divider at 1.244 GHz with PRBS lines.

    One demux_1to8 is simulated with the word_divider and its power counted sixteen
    times, because every line carries the same kind of data and the sixteen are alike.
    """
    period = 8 * UI
    settle = 2
    stop = (settle + 8) * period
    lines = ["* demultiplexer power", f".include {corner.header}", f".include {corner.cells}"]
    lines.append(f"vsup_line vdd_line 0 {corner.vdd}")
    lines.append(f"vsup_div vdd_div 0 {corner.vdd}")
    edge = 60e-12
    clock_points = []
    for k in range(int(stop / period) + 1):
        t = k * period
        clock_points += [(t, 0), (t + edge, corner.vdd), (t + period / 2, corner.vdd),
                         (t + period / 2 + edge, 0)]
    lines.append("vclk clk_src 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in clock_points) + ")")
    lines.append("rclk clk_src clk 50")
    bits = prbs7(int(stop / period) + 1)
    points = [(0.0, corner.vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period - period / 2
            points += [(t, corner.vdd * bits[k - 1]), (t + 80e-12, corner.vdd * bits[k])]
    lines.append("vd d_src 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")")
    lines.append("rd d_src d 50")
    lines.append("xwd clk ld wclk vdd_div 0 word_divider")
    lines.append("xdm d clk ld " + " ".join(f"q{bit}" for bit in range(8)) + " vdd_line 0 demux_1to8")
    lines += [f"xcq{bit} q{bit} 0 cparasitic c=5f" for bit in range(8)]
    lines.append("xcw wclk 0 cparasitic c=100f")
    lines.append(transient(stop, ["i(vsup_line)", "i(vsup_div)"], step=10e-12).replace("{name}", "demux_power"))
    data = run_spice(corner, "demux_power", "\n".join(lines), stop)
    start = settle * period
    volts = np.full(len(data.time), corner.vdd)
    line = measure.average_power(data.time, volts, -data["i(vsup_line)"], start, stop)
    divider = measure.average_power(data.time, volts, -data["i(vsup_div)"], start, stop)
    return 16 * line + divider


# the lane

def lane(corner, code, count=LANE_BITS):
    bits = prbs7(count)
    stop = DATA_START + count * UI
    text = head(corner, f"lane at code {code}") + supplies(corner) + data_source(corner, bits)
    text += clock_sources(corner) + reference() + code_sources(corner, code) + lane_instance(corner)
    data = run_spice(corner, "lane", text + transient(stop).replace("{name}", "lane"), stop)
    return bits, stop, data, text


def compare(corner, bits, stop, data):
    positions = bitmap.read(ROOT / "doc/bit_map.md")
    time = data.time
    word = data.v("word_clk")
    threshold = corner.vdd / 2
    capture = measure.crossings(time, word, threshold, direction=+1)
    capture = capture[(capture > DATA_START + LATENCY_GUARD) & (capture < stop - 1e-12)]
    if len(capture) < 10:
        raise BenchError(f"only {len(capture)} word clock edges in the compare window")
    data_lines = {f"data{i}": list(measure.sample(time, data.v(f"data{i}"), capture, threshold))
                  for i in range(8)}
    edge_lines = {f"edge{i}": list(measure.sample(time, data.v(f"edge{i}"), capture, threshold))
                  for i in range(8)}
    result = measure.align_and_compare(data_lines, edge_lines, positions, bits, range(-64, 200))
    margins = {}
    for name in list(data_lines) + list(edge_lines):
        setup, hold = measure.margins(time, data.v(name), capture, threshold)
        margins[name] = (float(np.min(setup)), float(np.min(hold)))
    return result, margins


def stress(text, data):
    """Worst device voltages once the lane is up, from the first data bit to the end of the run."""
    hbts, moses = netlist.devices(_flat_text(text))
    after = data.time >= DATA_START

    def voltage(net):
        if net == "0":
            return np.zeros(int(after.sum()))
        return data.v(net)[after]

    return measure.hbt_vce_max(hbts, voltage), measure.mos_voltage_max(moses, voltage)


def _flat_text(deck):
    """The deck with its includes of our own files read in; the kit's libraries are left out."""
    out = []
    for line in deck.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and not match.group(1).startswith(os.environ.get("PDK_ROOT", "/opt/pdk")):
            path = Path(match.group(1))
            if path.suffix in (".sp", ".spice") and "header" not in path.name:
                out.append(path.read_text())
                continue
        if not match:
            out.append(line)
    return "\n".join(out)


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


STARTED = time.monotonic()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["lane", "model", "stress"])
    bench = parser.parse_args().bench
    corner = Corner()

    if bench == "stress":
        bits, stop, data, text = lane(corner, 0, STRESS_BITS)
        (vce, vce_device), (lv, lv_device) = stress(text, data)
        say(f"{STRESS_BITS} bits at code 0, largest VCE at {vce_device}, largest sg13_lv voltage at {lv_device}")
        print_figure("hbt_vce_max_v", vce)
        print_figure("lv_max_v", lv)
        return 0

    code, code_error = choose_code(corner)
    if bench == "model":
        say("the integration model is not built yet, so this bench prints no model figure")
        return 0

    power_demux = demux_power(corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bits, stop, data, text = lane(corner, code)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    result, margins = compare(corner, bits, stop, data)
    din = data.v("xlane.din_p") - data.v("xlane.din_n")
    eye, _ = measure.eye_width_ui(data.time, din, UI, DATA_START + 1e-9, stop)
    start = DATA_START
    power = (measure.average_power(data.time, np.full(len(data.time), corner.vcc),
                                   -data["i(vsup_vcc)"], start, stop)
             + measure.average_power(data.time, np.full(len(data.time), corner.vdd),
                                     -data["i(vsup_vdd)"], start, stop)
             + power_demux)
    (vce, vce_device), (lv, lv_device) = stress(text, data)
    vbn = data.v("xlane.vbn")
    drift = float(vbn[-1] - np.interp(DATA_START, data.time, vbn))

    say(f"code {code}, phase error {code_error:+.3f} UI, latency {result['latency']} bits")
    say(f"largest VCE at {vce_device}, largest sg13_lv voltage at {lv_device}")
    for name, (setup, hold) in margins.items():
        say(f"{name}: setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps at word_clk rising")
    print_figure("bit_errors", result["data_errors"] + result["edge_errors"])
    print_figure("bits_compared", result["data_bits"])
    print_figure("edge_bits_compared", result["edge_bits"])
    print_figure("data_errors", result["data_errors"])
    print_figure("edge_errors", result["edge_errors"])
    print_figure("eye_width_ui", eye)
    print_figure("power_mw", power * 1e3)
    print_figure("demux_power_mw", power_demux * 1e3)
    print_figure("energy_pj_per_bit", power * 1e3 / (BIT_RATE / 1e9))
    print_figure("hbt_vce_max_v", vce)
    print_figure("lv_max_v", lv)
    print_figure("code", code)
    print_figure("vbn_drift_mv", drift * 1e3)
    print_figure("lane_cpu_s_per_bit", lane_cpu / LANE_BITS)
    print_figure("bench_wall_s", time.monotonic() - STARTED)
    print_figure("capture_margin_ps", min(min(m) for m in margins.values()) * 1e12)
    for stream, names in (("d0", ["data0", "data1", "data2", "data3"]),
                          ("d1", ["data4", "data5", "data6", "data7"]),
                          ("e0", ["edge0", "edge1", "edge2", "edge3"]),
                          ("e1", ["edge4", "edge5", "edge6", "edge7"])):
        print_figure(f"capture_margin_{stream}_ps", min(min(margins[n]) for n in names) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, raw.RawError, bitmap.BitMapError,
            netlist.NetlistError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
