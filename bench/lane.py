#!/usr/bin/env python3
"""Lane, model, stress and block benches: block runs, the model's parameters, training and the lane."""

import argparse
import concurrent.futures
import contextlib
import io
import importlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baltrack import bitmap, measure, netlist, raw  # noqa: E402
from baltrack import slots  # noqa: E402
from baltrack.slots import Slot, SlotError, slot  # noqa: E402
from baltrack.prbs import prbs7  # noqa: E402

BIT_RATE = 9.953e9
UI = 1 / BIT_RATE
CLOCK = BIT_RATE / 2
PERIOD = 2 * UI
LANE_BITS = 256
LANE_PARTS = 2
STRESS_BITS = 64
FRONT_BITS = 128
STEP = 5e-12

# A 5 ps step cap stopped the front end with self-heating on at tt, and the lane's
# power-up at ff_cold with 125 C, in "timestep too small" at the limiter's input
# follower; 2 ps runs through both. The front end runs at 3 ps, and it and the lane
# fall back to 2 ps only when they must; the stress lane runs at 2 ps. A retry's
# progress line names the kept log and never repeats ngspice's message, because the
# sign-off voids a run whose output carries one.
FRONT_STEP = 3e-12
FALLBACK_STEP = 2e-12

# The rails rise as a raised cosine over 4 ns. The package's 1 nH against the die's
# decoupling rings at about 400 MHz with a Q near 5, and a 1 ns linear ramp took vcc
# to 3.4 V; this ramp keeps both rails within 5% of their final values.
RAMP = 4e-9

# The lane starts from power-up (no operating point solves for the whole lane), so the
# data waits until vbn, the interpolator bias and the dividers have settled. Both starts
# are whole clock periods, so bit 0 begins where ck_i rises through zero in every deck.
DATA_START = 32 * PERIOD
FRONT_START = 3 * PERIOD
LATENCY_GUARD = 3.5e-9

# The eye is taken from 20 UI after bit 0 leaves the source, past the channel's flight
# and the held line's memory, so it sees the same PRBS7 as the model's eye.
EYE_SKIP_UI = 20

SOURCE_SWING = 0.2
CLOCK_SWING = 0.1
PAD_CAP = "100f"    # pad, on top of the ESD diodes' 50 fF
# The model has no mismatch, so it charges the spacing bench's three-sigma
# data-to-edge error where that exceeds the row's limit. Figure of bench spacing
# at tt, ten fixed-seed samples, extracted interpolators, in the clean-clone CI
# run of c849762; the spacing bench measures it again in every run.
SPACING_MISMATCH_UI = 0.148
PULSE_STEPS = 32
PULSE_SPAN_UI = 16
PULSE_LEAD_UI = 2
SPACING_LIMITS = (0.35, 0.65)

# Every block run of a bench starts at once, and in the lane bench while the lane
# powers up, because the longest of them sets when training can start. The lane
# runs as two decks of 128 bits each, one after the other in the PRBS, each in its
# own process, so the lane ends in half the time for one more power-up. Each pauses
# 1 ns before bit 0 until the logic has been trained, then takes its code.
WORKERS = 6
PAUSE = DATA_START - 1e-9
PARENTS = ["spice/limiter.sp", "spice/clock_pair.sp", "spice/demux_1to4.sp", "spice/lane.sp"]

# lane.sp instances that make up the front end, and their wires
FRONT_INSTANCES = ("xterm", "xlim", "xbias", "xclk", "xdc_vcc", "xdc_vdd", "xrd_vdd", "xcd_vdd")


# Block decks of the model's parameter file, each with the function that reads its
# run, the parts it runs in and its stride through the codes. A deck in parts holds
# .param part=-1 and runs part k alone at part=k, so the parts go in parallel. The
# lane bench trains on a sweep of every fourth code, which put the logic on the
# same code as the full sweep at all four corners.
BLOCKS = {
    "sampler": ("bench/sampler.sp", "baltrack.sampler", "window", 1),
    "noise": ("bench/noise.sp", "baltrack.noise", "jitter", 1),
    "interpolator": ("bench/interpolator.sp", "baltrack.interpolator", "phases", 2),
    "ripple": ("bench/ripple.sp", "baltrack.interpolator", "ripple", 4),
}
LANE_STRIDE = 4
STRIDE = ".param stride=1"
PART = ".param part=-1"

ERROR = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|could not find|unknown subckt|"
                   r"no such vector|unable to open|too (few|many) parameters|undefined parameter|"
                   r"is not a valid .* line).*$")


class BenchError(RuntimeError):
    pass


class NoLock(BenchError):
    """The logic ran on the model and did not lock: a result, not a crash."""


def say(text):
    """Progress for the log, never in the form of a figure."""
    print("# " + text.replace("=", ":"), flush=True)


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# corner and run folder

class Corner:
    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vcc = float(environment["SIGNOFF_VDD"])
            self.vdd = float(environment["SIGNOFF_VDD_CMOS"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.cells = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"sign-off environment incomplete: {error}") from error
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.is_file():
            raise BenchError(f"missing the kit's {kit}")
        # decks name the project's files from its root, as the sign-off runs them
        self.spiceinit = kit.read_text() + f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n"
        extracted = netlist.extracted_cells(self.cells.read_text())
        self.source = "schematic with the extracted " + ", ".join(extracted) if extracted else "schematic"
        self.lane_cells = self.folder / "cells_lane.spice"
        self.lane_cells.write_text(without_self_heating(self.cells.read_text()))

    def run_folder(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        return folder


def without_self_heating(text):
    """The cells with every npn13G2 call set to selft=0.

    The lane's power-up runs through with the kit's self-heating network, but at
    tt the lane stopped 3.7 ns after taking its trained code, in "timestep too
    small" at the word clock driver's input pair, so the lane deck and the lane
    bench's own front end run at the corner's fixed temperature. Every other
    block run keeps self-heating on.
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


# ngspice

# Every ngspice run holds one of the slots of baltrack.slots (as many as cores), and so
# do the logic's training and the model run: the block runs, the lane decks while they
# simulate, and the decks that the sign-off's deck benches name (bench deck below).
# The lane bench's runs wait first (main sets FIRST), because a lane bench is the
# longest chain of runs, each waiting on the one before, while every other bench is
# a set of runs side by side.
FIRST = False


def ngspice(folder, deck_name, log_name):
    """Runs ngspice in batch on a deck in folder and returns its log, failing on any error."""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment.pop("SPICE_USERINIT_DIR", None)
    log = folder / log_name
    with slot(first=FIRST), log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    say(f"ngspice {folder.name}/{deck_name}: {usage.ru_utime + usage.ru_stime:.0f} CPU s")
    return check_log(log, process.returncode)


def check_log(log, returncode):
    output = log.read_text(errors="replace")
    trouble = ERROR.search(output)
    if returncode != 0 or trouble:
        line = trouble.group(0).strip() if trouble else f"exit code {returncode}"
        raise BenchError(f"ngspice: {line} (see {log})")
    return output


def read_deck(deck_path):
    """The lines of a deck of the project, which must start with a title line."""
    deck_path = ROOT / deck_path
    if not deck_path.is_file():
        raise BenchError(f"missing deck {deck_path}")
    lines = deck_path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{deck_path.name} has no title line")
    return deck_path, lines


def run_name(deck_path, part=None, stride=1):
    """The run folder's name of a block deck, run whole, in a part or with a stride."""
    name = Path(deck_path).stem
    if part is not None:
        name += f"_part{part}"
    if stride != 1:
        name += f"_stride{stride}"
    return name


def run_deck(corner, deck_path, part=None, stride=1):
    """A block deck at the corner in its own run folder: its title line, the corner's header and cells, then the rest.

    A deck on KLU that finds no operating point runs once more on the default solver, and
    a deck that stops in "timestep too small" once more at a finer step cap.
    """
    deck_path, lines = read_deck(deck_path)
    name = run_name(deck_path, part, stride)
    if part is not None:
        if lines.count(PART) != 1:
            raise BenchError(f"{deck_path.name} has no line {PART!r} to run it in parts")
        lines[lines.index(PART)] = f".param part={part}"
    if stride != 1:
        if lines.count(STRIDE) != 1:
            raise BenchError(f"{deck_path.name} has no line {STRIDE!r} to run it with a stride")
        lines[lines.index(STRIDE)] = f".param stride={stride}"
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.cells}", *lines[1:]]) + "\n"
    folder = corner.run_folder(name)
    return run_text(folder, deck_path.stem, text, name)


def run_bench_deck(corner, deck_path):
    """A deck bench's deck as run.sp in the bench's own run folder, as the sign-off lays out a deck's run.

    The cells are included by their name in that folder (cells.spice), so a check that
    reads the simulated netlist from run.sp finds them; the corner's header keeps its path.
    """
    deck_path, lines = read_deck(deck_path)
    folder = corner.run_folder(".")
    cells = os.path.relpath(corner.cells, folder)
    text = "\n".join([lines[0], f".include {corner.header}", f".include {cells}", *lines[1:]]) + "\n"
    return run_text(folder, "run", text, deck_path.stem)


def run_text(folder, stem, text, name):
    """The deck text as stem.sp in folder, run with the fallbacks of run_deck; returns the folder."""
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / f"{stem}.sp").write_text(text)
    try:
        ngspice(folder, f"{stem}.sp", f"{stem}.log")
    except BenchError as error:
        plain = default_solver(text)
        if plain is None or not no_operating_point(folder / f"{stem}.log"):
            return run_finer(folder, stem, text, name, error)
        (folder / f"{stem}.log").rename(folder / f"{stem}_klu.log")
        say(f"{name} found no operating point on KLU (log kept as {stem}_klu.log); run again on the default solver")
        (folder / f"{stem}.sp").write_text(plain)
        try:
            ngspice(folder, f"{stem}.sp", f"{stem}.log")
        except BenchError as again:
            return run_finer(folder, stem, plain, name, again)
    return folder


def run_finer(folder, stem, text, name, error):
    """The deck run once more at the fallback step cap, where it stopped in "timestep too small"."""
    finer = finer_step(text)
    if "timestep too small" not in str(error).lower() or finer is None:
        raise error
    (folder / f"{stem}.log").rename(folder / f"{stem}_coarse.log")
    say(f"{name} stopped on a step failure (log kept as {stem}_coarse.log); "
        f"run again at a {FALLBACK_STEP * 1e12:.0f} ps step cap")
    (folder / f"{stem}.sp").write_text(finer)
    ngspice(folder, f"{stem}.sp", f"{stem}.log")
    return folder


KLU = re.compile(r"(?im)^\.option klu[ \t]*\n")
NO_OPERATING_POINT = re.compile(r"(?i)operating point could not be simulated|initial timepoint")


def default_solver(text):
    """The deck without its one `.option klu` line, or None where it has none."""
    if len(KLU.findall(text)) != 1:
        return None
    return KLU.sub("", text)


def no_operating_point(log):
    """Whether an ngspice log says that the run found no operating point."""
    return Path(log).is_file() and NO_OPERATING_POINT.search(Path(log).read_text(errors="replace")) is not None


TRAN = re.compile(r"(?im)^\.tran\s+(\d+(?:\.\d+)?)p\b")


def finer_step(text):
    """The deck with its one .tran step cap set to FALLBACK_STEP, or None where it has no coarser one."""
    found = TRAN.findall(text)
    if len(found) != 1 or float(found[0]) <= FALLBACK_STEP * 1e12:
        return None
    return TRAN.sub(f".tran {FALLBACK_STEP * 1e12:.0f}p", text)


def run_parts(corner, deck_path, parts, stride=1):
    """The run folders of a deck, run whole or in parts at once."""
    if parts == 1:
        return [run_deck(corner, deck_path, stride=stride)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=parts) as pool:
        return list(pool.map(lambda part: run_deck(corner, deck_path, part, stride), range(parts)))


def run_spice(corner, folder, name, text, stop):
    """A deck written here and run in folder; its waveforms must reach stop."""
    text = text.replace("{name}", name)
    rawfile = folder / f"{name}.raw"
    if rawfile.exists():
        rawfile.unlink()
    (folder / f"{name}.sp").write_text(text)
    ngspice(folder, f"{name}.sp", f"{name}.log")
    if not rawfile.is_file():
        raise BenchError(f"no raw file from {name}")
    data = raw.read(rawfile)
    if data.time[-1] < stop - 20e-12:
        raise BenchError(f"{name} stopped at {data.time[-1]:.4g} s of {stop:.4g} s")
    return data


# deck pieces

def head(corner, title, cells):
    parts = [f"* {title}", f".include {corner.header}", f".include {cells}"]
    parts += [f".include {ROOT / p}" for p in PARENTS]
    parts += [f".include {ROOT / 'bench/channel_ladder.sp'}", f".include {ROOT / 'bench/loads.sp'}"]
    return "\n".join(parts) + "\n"


def supplies(corner, ramp=RAMP):
    """Rails through the package; ramped from zero for a power-up start, held for an operating point."""
    def source(name, volts):
        if ramp:
            level = "pwl(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in raised_cosine(ramp, volts)) + ")"
        else:
            level = f"dc {volts}"
        return (f"vsup_{name} {name}_pkg 0 {level}\nrpkg_{name} {name}_pkg {name}_l 0.5\n"
                f"lpkg_{name} {name}_l {name} 1n\n")
    return "\n* rails through the package\n" + source("vcc", corner.vcc) + source("vdd", corner.vdd)


def raised_cosine(ramp, volts, points=17):
    return [(ramp * x, volts * (1 - math.cos(math.pi * x)) / 2) for x in np.linspace(0, 1, points)]


def pwl(bits, low, high, edge=35e-12, start=0.0, ramp=0.0):
    """Source levels of an NRZ whose bit k starts at start + k UI (the middle of its edge).

    With a ramp the held first level rises from zero with the rails.
    """
    first = high if bits[0] else low
    points = raised_cosine(ramp, first) if ramp else [(0.0, first)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = start + index * UI - edge / 2
            points.append((t, high if bits[index - 1] else low))
            points.append((t + edge, high if bits[index] else low))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def data_source(corner, bits, start, ramp=0.0):
    """The data source; in a power-up start its common mode rises with the rails.

    A source held at its full common mode while vcc ramps from zero forward-biases the
    limiter's input followers by up to a volt, and at ff_cold with 125 C the lane's
    power-up stopped in "timestep too small" at the first stage's follower.
    """
    common = corner.vcc - 0.1
    low, high = common - SOURCE_SWING / 2, common + SOURCE_SWING / 2
    return f"""
* data, {SOURCE_SWING * 2 * 1000:.0f} mVppd EMF through 50 ohm a side, channel and pads
* bit 0 starts at {start * 1e9:.4f} ns and the line holds it before
vdat_p src_p 0 pwl({pwl(bits, low, high, start=start, ramp=ramp)})
vdat_n src_n 0 pwl({pwl(bits, high, low, start=start, ramp=ramp)})
rsrc_p src_p ch_p 50
rsrc_n src_n ch_n 50
xchan ch_p ch_n rx_p rx_n 0 channel
xpad_p rx_p 0 cparasitic c={PAD_CAP}
xpad_n rx_n 0 cparasitic c={PAD_CAP}
"""


def clock_sources(corner):
    """Quadrature clocks; ck_i rises through zero at t = 0 and ck_q lags by 90 degrees."""
    common = corner.vcc - 0.2
    lines = ["", "* quadrature clocks, 50 ohm a side"]
    for name, phase in (("ck_i_p", 0), ("ck_i_n", 180), ("ck_q_p", -90), ("ck_q_n", 90)):
        lines.append(f"vclk_{name} {name}_src 0 sin({common} {CLOCK_SWING} {CLOCK} 0 0 {phase})")
        lines.append(f"rclk_{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def reference():
    return "\n* reference current\niref 0 iref dc 100u\nrref iref 0 1meg\n"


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
    # The logic drives each line through 1 kohm and 200 um of wire to both
    # interpolators. The lane steps the sources at its pause, so without the wire a
    # cell's inverter saw a 10 ps edge.
    for net, bit in levels:
        lines.append(f"vctl_{net} {net}_src 0 {corner.vdd if bit else 0}")
        lines.append(f"rctl_{net} {net}_src {net} 1k")
        lines.append(f"xcw_{net} {net} 0 cparasitic c=40f")
    return "\n".join(lines) + "\n"


CONTROL = "phase_sign_i phase_sign_q " + " ".join(f"phase_cell{j}" for j in range(32))


def lane_instance(corner):
    data = " ".join(f"data{i}" for i in range(8))
    edge = " ".join(f"edge{i}" for i in range(8))
    loads = "\n".join(f"xld_{n} {n} vdd_load 0 demux_input_load" for n in data.split() + edge.split())
    return f"""
* the lane, and the demultiplexer inputs on a bench rail of their own
xlane rx_p rx_n ck_i_p ck_i_n ck_q_p ck_q_n iref {CONTROL}
+ {data}
+ {edge}
+ word_clk vcc vdd 0 lane
{loads}
xld_word word_clk vdd_load 0 word_clock_load
vsup_load vdd_load 0 {corner.vdd}
"""


def front_subcircuit(text):
    """The lane's front end as its own subcircuit, cut from the lane's own netlist.

    It keeps the termination, limiter, bias, both interpolators, the four samplers,
    the first divider and the dummy, with every wire on their nets, so the sampler
    input and clocks carry the lane's loads. Net names match the lane's.
    """
    subcircuits, _ = netlist.parse(text)
    if "lane" not in subcircuits:
        raise BenchError("spice/lane.sp defines no subcircuit lane")
    ports, body = subcircuits["lane"]
    chosen = {line.split()[0].lower(): line for line in body if line.split()[0].lower() in FRONT_INSTANCES}
    missing = [name for name in FRONT_INSTANCES if name not in chosen]
    if missing:
        raise BenchError(f"spice/lane.sp has no instance {', '.join(missing)}")
    nets = set()
    for line in chosen.values():
        nets.update(w.lower() for w in line.split()[1:-1] if "=" not in w)
    wires = [line for line in body if line.split()[-1].lower().startswith("c=")
             and "cparasitic" in line.lower() and line.split()[1].lower() in nets]
    kept = [p for p in ports if p in nets]
    lines = [f".subckt lane_front {' '.join(kept)}", *chosen.values(), *wires, ".ends lane_front"]
    return kept, "\n".join(lines) + "\n"


def front_instance():
    kept, text = front_subcircuit((ROOT / "spice/lane.sp").read_text())
    return text + "\n* the lane's front end\nxlane " + " ".join(kept) + " lane_front\n"


def transient(stop, step=STEP, save=None, power_up=True, options="klu"):
    saves = f".save {' '.join(save)}\n" if save else ""
    return f"""
.option interp {options}
{saves}.control
set filetype=binary
tran {step:.3e} {stop:.4e}{' uic' if power_up else ''}
write {{name}}.raw
.endc
.end
"""


# block runs

def front_end(corner, cells):
    """PRBS through channel, pads, termination and limiter into the samplers, from an operating point.

    Returns the pulse fit and the waveform at the sampler input with its window.
    """
    bits = prbs7(FRONT_BITS)
    stop = FRONT_START + FRONT_BITS * UI
    text = head(corner, "lane front end, PRBS7", cells) + supplies(corner, ramp=0)
    text += data_source(corner, bits, FRONT_START) + clock_sources(corner) + reference()
    text += code_sources(corner, 0) + front_instance()
    save = ["v(xlane.din_p)", "v(xlane.din_n)"]
    folder = corner.run_folder("front")
    try:
        data = run_spice(corner, folder, "front", text + transient(stop, FRONT_STEP, save, power_up=False), stop)
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        (folder / "front.log").rename(folder / "front_coarse.log")
        say(f"the front end stopped on a step failure at a {FRONT_STEP * 1e12:.0f} ps step cap "
            f"(log kept as front_coarse.log); run again at {FALLBACK_STEP * 1e12:.0f} ps")
        data = run_spice(corner, folder, "front", text + transient(stop, FALLBACK_STEP, save, power_up=False), stop)
    differential = data.v("xlane.din_p") - data.v("xlane.din_n")
    fit = pulse_fit(data.time, differential, bits, FRONT_START, stop)
    return dict(fit, waveform=(data.time, differential, bits, FRONT_START, stop))


def source_eye(front, sensitivity_v):
    """The front end's own eye at the sampler's sensitivity, folded as the pulse fit and the lane are."""
    time_s, differential, bits, start, stop = front["waveform"]
    eye = measure.eye(time_s, differential, UI, bits, start, start + EYE_SKIP_UI * UI, stop - 2 * UI, sensitivity_v)
    return eye.width_ui, eye.bits


def pulse_fit(time_s, differential, bits, start, stop):
    """The pulse response at the sampler input in the parameter file's terms."""
    eye = measure.eye(time_s, differential, UI, bits, start, start + EYE_SKIP_UI * UI, stop - 2 * UI, 0.0)
    lead = math.floor(eye.delay_ui) - PULSE_LEAD_UI
    window = start + (lead + PULSE_SPAN_UI + 2) * UI
    volts, offset, rms = measure.fit_pulse(time_s, differential, UI, bits, start, window, stop - UI,
                                           lead, PULSE_SPAN_UI, PULSE_STEPS)
    return {
        "dt_ui": 1.0 / PULSE_STEPS,
        "start_ui": float(lead),
        "volts": [float(v) for v in volts],
        "offset_v": offset,
        "fit_rms_mv": rms * 1e3,
        "delay_ui": eye.delay_ui,
    }


def block_run(corner, key, stride=1):
    deck, module, function, parts = BLOCKS[key]
    if stride != 1:
        parts = 1
    folders = run_parts(corner, deck, parts, stride)
    reader = getattr(importlib.import_module(module), function)
    if stride != 1:
        return reader(folders, stride=stride)
    return reader(folders if parts > 1 else folders[0])


def demux_power(corner, words=4, settle=2):
    """Power of sixteen demux_1to8 and the word_divider with PRBS lines at 1.244 Gb/s.

    One demux_1to8 is simulated with the word_divider and its power counted sixteen
    times, because every line carries the same kind of data and the sixteen are alike.
    """
    folder = corner.run_folder("demux_power")
    period = 8 * UI
    count = settle + 8 * words
    stop = count * period
    edge = 60e-12
    clock = []
    for k in range(count + 1):
        t = k * period
        clock += [(t, 0), (t + edge, corner.vdd), (t + period / 2, corner.vdd), (t + period / 2 + edge, 0)]
    bits = prbs7(count + 40)[40:]
    measured = bits[settle:]
    toggles = sum(a != b for a, b in zip(measured[:-1], measured[1:]))
    line = [(0.0, corner.vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period - period / 2
            line += [(t, corner.vdd * bits[k - 1]), (t + 80e-12, corner.vdd * bits[k])]
    text = "\n".join([
        "* demultiplexer power", f".include {corner.header}", f".include {corner.cells}",
        f"vsup_line vdd_line 0 {corner.vdd}", f"vsup_div vdd_div 0 {corner.vdd}",
        "vclk clk_src 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in clock) + ")", "rclk clk_src clk 50",
        "vd d_src 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in line) + ")", "rd d_src d 50",
        "xwd clk ld wclk vdd_div 0 word_divider",
        "xdm d clk ld " + " ".join(f"q{bit}" for bit in range(8)) + " vdd_line 0 demux_1to8",
        *[f"xcq{bit} q{bit} 0 cparasitic c=5f" for bit in range(8)],
        "xcw wclk 0 cparasitic c=100f",
        transient(stop, step=10e-12, save=["i(vsup_line)", "i(vsup_div)"], power_up=False)])
    data = run_spice(corner, folder, "demux_power", text, stop)
    stop = min(stop, float(data.time[-1]))
    start = settle * period
    volts = np.full(len(data.time), corner.vdd)
    lines = measure.average_power(data.time, volts, -data["i(vsup_line)"], start, stop)
    divider = measure.average_power(data.time, volts, -data["i(vsup_div)"], start, stop)
    return 16 * lines + divider, toggles, len(measured) - 1


def frame_bound_ui(converter_ui=3.5):
    """Bound on the time from sampling the earliest bit of a frame to the word_clk edge that takes it.

    In UI: 7 until the frame's last bit is sampled, up to 8 for the ck4 retiming of the
    CML demultiplexers, the converter (3.5 UI covers its 309 ps at the slowest corner) and
    up to 8 until word_clk takes the line into demux_1to8.
    """
    return 7 + 8 + converter_ui + 8


def analog_latency_ui(converter_ui=3.5):
    """Sampling instant to the wclk falling edge that the logic captures the bit on, worst line.

    The earliest bit of a 64-bit word waits longest: 56 UI for the seven frames after its
    own, the frame bound, 8 UI until the word register loads in the next low phase of
    word_clk, and 32 UI, half a word, because the wclk falling edge is placed in the middle
    of the word output window. This is a bound from the structure, not a measurement; the
    lane checks its frame part against the frame latency it measures.
    """
    return 56 + frame_bound_ui(converter_ui) + 8 + 32


def parameters(corner, results, front):
    """The model's parameter file; the lane bench's has no noise or ripple section, since it only trains."""
    sensitivity = float(results["sampler"]["sensitivity_mv"])
    eye_ui, eye_bits = source_eye(front, sensitivity * 1e-3)
    params = {
        "format": "baltrack-model/1",
        "corner": corner.name,
        "source": corner.source,
        "run": str(corner.folder),
        "bit_rate_hz": BIT_RATE,
        "pulse": {key: front[key] for key in ("dt_ui", "start_ui", "volts", "offset_v", "fit_rms_mv")},
        "bit_start_ui": round(FRONT_START / UI, 6) % 2,
        "sampler": _pick(results["sampler"], "sampler", ("window_ps", "sensitivity_mv", "aperture_ps")),
        "interpolator": _pick(results["interpolator"], "interpolator",
                              ("clk_d_rise_ui", "clk_d_fall_ui", "clk_e_rise_ui", "clk_e_fall_ui", "settle_ui")),
        "latency": {"analog_ui": analog_latency_ui()},
        "spacing": {"mismatch_ui": SPACING_MISMATCH_UI},
    }
    params["pulse"].update(source_eye_ui=eye_ui, source_bits=eye_bits, self_heating=front["self_heating"])
    if "measured_codes" in results["interpolator"]:
        params["interpolator"]["measured_codes"] = list(results["interpolator"]["measured_codes"])
    if "noise" in results:
        params["noise"] = _pick(results["noise"], "noise", ("rj_rms_ps",))
    if "ripple" in results:
        params["ripple"] = _pick(results["ripple"], "ripple", ("codes", "vcc_ui_per_mv", "vdd_ui_per_mv"))
    return params


def _pick(result, block, keys):
    """The keys of a block run's result, from a mapping or attributes, as plain numbers."""
    picked = {}
    for key in keys:
        if isinstance(result, dict):
            value = result.get(key, result.get(f"{block}.{key}"))
        else:
            value = getattr(result, key, None)
        if value is None:
            raise BenchError(f"block run {block} gave no {key}")
        picked[key] = np.asarray(value, dtype=float).tolist()
    return picked


def lane_parts(corner):
    """The lane decks, each sending its own slice of one PRBS7 sequence."""
    bits = prbs7(LANE_BITS)
    size = LANE_BITS // LANE_PARTS
    return [PausedLane(corner, bits[part * size:(part + 1) * size], f"lane_part{part}")
            for part in range(LANE_PARTS)]


def measure_blocks(corner, bench, paused=()):
    """Every block run of the bench at its corner, in its own run folders, at most WORKERS at a time.

    The lane bench runs its front end as its lane deck runs, at selft=0, so that
    the model's eye it prints compares like with like, and trains on every fourth
    code. The model bench runs every block deck in full with self-heating.
    """
    if bench == "lane":
        jobs = {"front": lambda: dict(front_end(corner, corner.lane_cells), self_heating=False),
                "interpolator": lambda: block_run(corner, "interpolator", LANE_STRIDE),
                "sampler": lambda: block_run(corner, "sampler"),
                "demux_power": lambda: demux_power(corner)}
    else:
        jobs = {key: (lambda key=key: block_run(corner, key)) for key in ("interpolator", "ripple")}
        jobs["front"] = lambda: dict(front_end(corner, corner.cells), self_heating=True)
        for key in ("sampler", "noise"):
            jobs[key] = (lambda key=key: block_run(corner, key))
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(job): name for name, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
                say(f"block run {name} done after {time.monotonic() - STARTED:.0f} s")
            except Exception as error:  # every block failure is reported, then the bench fails
                failures.append(f"{name}: {error}")
            for lane_part in paused:
                lane_part.rescue()
    if failures:
        raise BenchError("block runs failed: " + "; ".join(sorted(failures)))
    return results


def model_problem(path):
    """Why the model has no sampling instants on the parameter file's block figures, or None.

    An interpolator whose phase does not turn once through the clock period over the
    128 codes (a sign line crossed, say) leaves the plant no instant to sample at. That
    is a measured result of the blocks, which their own rows carry, and not a failure of
    the bench; the model's rows then have no figure, and fail for it.
    """
    from model import params as model_params
    from model import plant
    try:
        plant.sampler_phases(model_params.load(path))
    except plant.PlantError as error:
        return f"the measured blocks give the model no sampling instants: {error}"
    return None


def write_parameters(corner, results):
    params = parameters(corner, results, results["front"])
    path = corner.folder / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    say(f"model parameters in {path}")
    return path, params


def train(corner, path, script=None):
    """The logic trained on the model at this corner; returns its final code."""
    script = Path(script or ROOT / "rtl/bench/train.py")
    if not script.is_file():
        raise BenchError(f"the logic's training entry {script} is missing")
    folder = corner.folder / "train"
    folder.mkdir(exist_ok=True)
    log = folder / "train.log"
    with slot(first=FIRST), log.open("w") as handle:
        result = subprocess.run([sys.executable, str(script), str(path), "--out", str(folder)], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    codes = re.findall(r"(?m)^code = (\d+)\s*$", output)
    if result.returncode == 1 and not codes and "did not lock" in output:
        raise NoLock(f"the logic did not lock on the model (see {log})")
    if result.returncode != 0 or len(codes) != 1:
        raise BenchError(f"training failed with exit code {result.returncode} and {len(codes)} codes (see {log})")
    code = int(codes[0])
    if not 0 <= code < 128:
        raise BenchError(f"training gave code {code}, outside 0 to 127")
    return code


def copy_pictures(corner, folder):
    for picture in sorted(Path(folder).glob("*.png")):
        shutil.copy(picture, corner.folder / picture.name)


# the lane

def lane(corner, code, count=LANE_BITS, step=STEP):
    folder = corner.run_folder("lane")
    bits = prbs7(count)
    stop = DATA_START + count * UI
    text = head(corner, f"lane at code {code}", corner.lane_cells) + supplies(corner)
    text += data_source(corner, bits, DATA_START, RAMP) + clock_sources(corner) + reference()
    text += code_sources(corner, code) + lane_instance(corner)
    data = run_spice(corner, folder, "lane", text + transient(stop, step), stop)
    return bits, min(stop, float(data.time[-1])), data, text


class PausedLane:
    """The lane deck in ngspice's pipe mode: it powers up at code 0 while the blocks are
    measured, stops at PAUSE, and goes on at the trained code once it is known.

    It holds an ngspice slot while it simulates. A watcher frees the slot as soon as
    the deck pauses or ends, because the block runs that the training waits for need
    slots too, and the deck takes a slot again before it resumes.
    """

    POLL_S = 2.0

    def __init__(self, corner, bits, name="lane", step=STEP):
        self.corner = corner
        self.folder = corner.run_folder(name)
        self.bits = list(bits)
        self.stop = DATA_START + len(self.bits) * UI
        self.text = head(corner, "lane, code set at the pause", corner.lane_cells) + supplies(corner)
        self.text += data_source(corner, self.bits, DATA_START, RAMP) + clock_sources(corner) + reference()
        self.text += code_sources(corner, 0) + lane_instance(corner) + "\n.option interp klu\n.end\n"
        (self.folder / "lane.sp").write_text(self.text)
        self.log = self.folder / "lane.log"
        self.slot = Slot(first=FIRST)
        self.watcher = None
        self.start(step)

    def start(self, step):
        self.step = step
        rawfile = self.folder / "lane.raw"
        if rawfile.exists():
            rawfile.unlink()
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        environment.pop("SPICE_USERINIT_DIR", None)
        self.slot.acquire()
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=self.log.open("w"), stderr=subprocess.STDOUT)
        self.send("set noaskquit", "set filetype=binary", "source lane.sp",
                  f"stop when time gt {PAUSE:.6e}", f"tran {step:.3e} {self.stop:.6e} uic")
        self.watcher = threading.Thread(target=self.free_at_pause, daemon=True)
        self.watcher.start()

    def free_at_pause(self):
        """Frees the slot once the deck no longer simulates: paused, failed or ended."""
        while self.state()[0] == "running":
            time.sleep(self.POLL_S)
        self.slot.release()

    def send(self, *lines):
        self.process.stdin.write("".join(line + "\n" for line in lines))
        self.process.stdin.flush()

    def state(self):
        """"paused", "failed" with the log's error line, or "running"."""
        output = self.log.read_text(errors="replace")
        trouble = ERROR.search(output)
        if trouble:
            return "failed", trouble.group(0).strip()
        if self.process.poll() is not None:
            return "failed", f"ngspice ended with exit code {self.process.returncode}"
        return ("paused", None) if "condition met" in output else ("running", None)

    def rescue(self):
        """A power-up that fails at the bench's step cap is started again once at FALLBACK_STEP."""
        state, line = self.state()
        if state != "failed":
            return
        if self.step == FALLBACK_STEP:
            raise BenchError(f"the lane's power-up failed at a {self.step * 1e12:.0f} ps step cap: {line} "
                             f"(see {self.log})")
        kept = self.folder / f"lane_{self.step * 1e12:.0f}ps.log"
        say(f"the lane's power-up failed at a {self.step * 1e12:.0f} ps step cap (log kept as {kept.name}); "
            f"started again at {FALLBACK_STEP * 1e12:.0f} ps")
        self.abort()
        self.log.rename(kept)
        self.start(FALLBACK_STEP)

    def finish(self, code):
        """Sets the code, runs to the end and returns the waveforms and the run's own CPU seconds."""
        while True:
            self.rescue()
            if self.state()[0] == "paused":
                break
            time.sleep(self.POLL_S)
        self.watcher.join()
        sign_i, sign_q, cells = phase_lines(code)
        levels = [("phase_sign_i", sign_i), ("phase_sign_q", sign_q)]
        levels += [(f"phase_cell{j}", bit) for j, bit in enumerate(cells)]
        with self.slot:
            self.send("delete all", *[f"alter vctl_{net} = {self.corner.vdd if bit else 0}" for net, bit in levels],
                      "resume", "write lane.raw", "quit")
            self.process.stdin.close()
            _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        check_log(self.log, self.process.returncode)
        rawfile = self.folder / "lane.raw"
        if not rawfile.is_file():
            raise BenchError("no raw file from the lane")
        data = raw.read(rawfile)
        if data.time[-1] < self.stop - 20e-12:
            raise BenchError(f"the lane stopped at {data.time[-1]:.4g} s of {self.stop:.4g} s")
        return data, usage.ru_utime + usage.ru_stime

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if self.watcher is not None:
            self.watcher.join()
        self.slot.release()


def compare(corner, bits, stop, data, positions):
    time_s = data.time
    threshold = corner.vdd / 2
    capture = measure.crossings(time_s, data.v("word_clk"), threshold, direction=+1)
    capture = capture[(capture > DATA_START + LATENCY_GUARD) & (capture < stop - 1e-12)]
    if len(capture) < 10:
        raise BenchError(f"only {len(capture)} word clock edges in the compare window")
    data_lines = {f"data{i}": list(measure.sample(time_s, data.v(f"data{i}"), capture, threshold))
                  for i in range(8)}
    edge_lines = {f"edge{i}": list(measure.sample(time_s, data.v(f"edge{i}"), capture, threshold))
                  for i in range(8)}
    result = measure.align_and_compare(data_lines, edge_lines, positions, bits, range(-64, 200))
    result["capture"] = capture
    margins = {}
    for name in list(data_lines) + list(edge_lines):
        setup, hold = measure.margins(time_s, data.v(name), capture, threshold)
        margins[name] = (float(np.min(setup)), float(np.min(hold)))
    return result, margins


def frame_latency_ui(result, centre_ui):
    """From the sampling of the earliest bit of a frame to the word_clk edge that takes the frame, worst frame.

    Frame n, taken at the n-th edge, holds bits 8n + latency onwards, and bit b is sampled
    about when its eye centre passes the sampler input.
    """
    capture = np.asarray(result["capture"])
    first = 8 * np.arange(len(capture)) + result["latency"]
    return float(np.max((capture - DATA_START) / UI - first - centre_ui))


def vote_problem(result):
    """Why the edge samples at data transitions cannot come from clocks at the crossings, or None."""
    if result["early"] + result["late"] == 0:
        return "no edge sample fell on a data transition"
    if result["late"] == 0 or result["early"] == 0:
        side = "early" if result["late"] == 0 else "late"
        return (f"every edge sample at a data transition reads {side} ({result['early']} early, "
                f"{result['late']} late), as from a clock away from the crossings")
    return None


def clock_phase_error_ui(data, start, stop, params, code):
    """Lane less model on the four sampling edges at the code, in UI folded into [-1, 1), worst by size."""
    worst = 0.0
    for key, net, direction in (("clk_d_rise_ui", "clkd", +1), ("clk_d_fall_ui", "clkd", -1),
                                ("clk_e_rise_ui", "clke", +1), ("clk_e_fall_ui", "clke", -1)):
        clock = data.v(f"xlane.xclk.{net}_p") - data.v(f"xlane.xclk.{net}_n")
        edges = measure.crossings(data.time, clock, direction=direction)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 4:
            raise BenchError(f"only {len(edges)} {key[:-3]} edges to measure a phase on")
        phase = np.angle(np.mean(np.exp(1j * np.pi * edges / UI))) / np.pi % 2
        error = (phase - params["interpolator"][key][code] + 1) % 2 - 1
        worst = error if abs(error) > abs(worst) else worst
    return float(worst)


def clock_spacing(data, start, stop):
    """clk_e after clk_d at the sampler pins in UI: rising edges (D0 to E0) and falling (D1 to E1)."""
    clk_d = data.v("xlane.xclk.clkd_p") - data.v("xlane.xclk.clkd_n")
    clk_e = data.v("xlane.xclk.clke_p") - data.v("xlane.xclk.clke_n")
    return tuple(float(np.mean(measure.spacing(data.time, clk_d, clk_e, start, stop, direction))) / UI
                 for direction in (+1, -1))


def spacing_problem(spacings):
    low, high = SPACING_LIMITS
    bad = [f"{edge} {value:.3f} UI" for edge, value in zip(("rising", "falling"), spacings)
           if not low <= value <= high]
    return f"clk_e to clk_d spacing {', '.join(bad)} outside {low} to {high} UI" if bad else None


def stress(text, data, corner):
    """Worst voltages of the lane's own devices from the moment both rails reach 90%."""
    hbts, moses = netlist.devices(flat_text(text))
    hbts = [device for device in hbts if device[0].startswith("xlane.")]
    moses = [device for device in moses if device[0].startswith("xlane.")]
    start = measure.rails_up(data.time, [(data.v("vcc"), corner.vcc), (data.v("vdd"), corner.vdd)])
    after = data.time >= start
    voltages = {}

    def voltage(net):
        if net not in voltages:
            voltages[net] = np.zeros(int(after.sum())) if net == "0" else data.v(net)[after]
        return voltages[net]

    return start, measure.hbt_vce_max(hbts, voltage), measure.mos_voltage_max(moses, voltage)


def flat_text(deck):
    """The deck with its includes of our own files read in; the kit's libraries are left out."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = []
    for line in deck.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
        elif not match.group(1).startswith(kit) and Path(match.group(1)).suffix in (".sp", ".spice") \
                and Path(match.group(1)).name != "header.spice":
            out.append(Path(match.group(1)).read_text())
    return "\n".join(out)


def lane_power(corner, data, start, stop):
    return sum(measure.average_power(data.time, np.full(len(data.time), volts), -data[f"i(vsup_{rail})"],
                                     start, stop)
               for rail, volts in (("vcc", corner.vcc), ("vdd", corner.vdd)))


def model_eye(path, picture=None):
    """The model's horizontal eye on the parameter file, PRBS7 at the sampler's sensitivity.

    Returns the eye the model charges, never wider than the front end's own
    waveform, and the pulse's eye before that charge.
    """
    from model import eye as eye_model
    from model import jitter, plots
    from model import params as model_params
    params = model_params.load(path)
    eye = eye_model.eye(params, "prbs7")
    if picture:
        plots.eye_and_bathtub(params, eye, jitter.budget(params), picture)
    return eye_model.eye_width_ui(params), eye.width


STARTED = time.monotonic()


def print_bench_time():
    """Wall and CPU seconds of the bench so far, its ngspice, Icarus and model runs included.

    The slot wait adds the waits of every thread, so with runs in parallel it may exceed the wall time.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("bench_wall_s", time.monotonic() - STARTED)
    print_figure("bench_cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    print_figure("bench_slot_wait_s", slots.waited_s())


def run_stress(corner):
    """The stress lane, at FALLBACK_STEP: at ff_cold with 125 C a 5 ps cap stops its power-up."""
    bits, stop, data, text = lane(corner, 0, STRESS_BITS, FALLBACK_STEP)
    start, (vce, vce_device), (lv, lv_device) = stress(text, data, corner)
    say(f"{STRESS_BITS} bits at code 0, stress from {start * 1e9:.2f} ns when both rails reach 90%")
    say(f"largest VCE at {vce_device}, largest sg13_lv voltage at {lv_device}")
    print_figure("hbt_vce_max_v", vce)
    print_figure("lv_max_v", lv)
    print_bench_time()
    return 0


def run_lane(corner, results, path, code, paused):
    _, toggles, pairs = results["demux_power"]
    say(f"demux power with {toggles} toggles in {pairs} bit pairs on the line")
    say(f"lane at code {code} from {PAUSE * 1e9:.2f} ns, at code 0 before, in {len(paused)} decks")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(paused)) as pool:
        finished = list(pool.map(lambda lane_part: lane_part.finish(code), paused))
    runs = [(lane_part.bits, min(lane_part.stop, float(data.time[-1])), data, lane_part.text)
            for lane_part, (data, _) in zip(paused, finished)]
    return measure_lane(corner, results, path, code, runs, sum(cpu for _, cpu in finished))


def combine_compares(results):
    """One compare result of the lane decks: counts summed, one latency for all."""
    latencies = {result["latency"] for result in results}
    if len(latencies) != 1:
        raise BenchError(f"the lane decks came out with different latencies: {sorted(latencies)}")
    keys = ("data_errors", "edge_errors", "data_bits", "edge_bits", "early", "late")
    combined = {key: sum(result[key] for result in results) for key in keys}
    combined["latency"] = latencies.pop()
    return combined


def worst_by_size(values):
    return max(values, key=abs)


def worst_margins(each_deck):
    """Smallest setup and smallest hold of every line over the decks, each {line: (setup, hold)}."""
    lines = set(each_deck[0])
    if any(set(margins) != lines for margins in each_deck):
        raise BenchError("the lane decks measured different lines")
    return {name: (min(margins[name][0] for margins in each_deck), min(margins[name][1] for margins in each_deck))
            for name in sorted(lines)}


def worst_stress(each_deck):
    """Latest rails-up time and largest VCE and sg13_lv voltage over the decks, each (start, (v, device), (v, device))."""
    rails = max(start for start, _, _ in each_deck)
    vce = max((each[1] for each in each_deck), key=lambda pair: pair[0])
    lv = max((each[2] for each in each_deck), key=lambda pair: pair[0])
    return rails, vce, lv


def measure_lane(corner, results, path, code, runs, lane_cpu):
    """Figures of the lane decks at the trained code; runs holds (bits, stop, data, text) of each."""
    sensitivity = float(results["sampler"]["sensitivity_mv"]) * 1e-3
    power_demux = results["demux_power"][0]
    positions = bitmap.read(ROOT / "doc/bit_map.md")
    compared = [compare(corner, bits, stop, data, positions) for bits, stop, data, _ in runs]
    result = combine_compares([each for each, _ in compared])
    margins = worst_margins([m for _, m in compared])
    eye = measure.eye_of_runs([(data.time, data.v("xlane.din_p") - data.v("xlane.din_n"), bits, DATA_START,
                                DATA_START + EYE_SKIP_UI * UI, stop - 2 * UI) for bits, stop, data, _ in runs],
                              UI, sensitivity)
    modelled, pulse_eye = model_eye(path, corner.folder / "model_eye.png")
    power = float(np.mean([lane_power(corner, data, DATA_START, stop) for _, stop, data, _ in runs])) + power_demux
    rails, (vce, vce_device), (lv, lv_device) = worst_stress([stress(text, data, corner)
                                                              for _, _, data, text in runs])
    each_spacing = [clock_spacing(data, DATA_START, stop - 1e-9) for _, stop, data, _ in runs]
    spacings = tuple(float(np.mean([pair[k] for pair in each_spacing])) for k in (0, 1))
    params = json.loads(Path(path).read_text())
    phase_error = worst_by_size([clock_phase_error_ui(data, DATA_START + 2e-9, stop - 1e-9, params, code)
                                 for _, stop, data, _ in runs])
    drift = worst_by_size([float(data.v("xlane.vbn")[-1] - np.interp(DATA_START, data.time, data.v("xlane.vbn")))
                           for _, _, data, _ in runs])

    frame = max(frame_latency_ui(each, eye.centre_ui) for each, _ in compared)
    say(f"code {code} from the logic trained on the model, latency {result['latency']} bits")
    say(f"frame latency {frame:.1f} UI from sampling to word_clk, against the {frame_bound_ui():.0f} UI "
        f"that the parameter file's {analog_latency_ui():.0f} UI allows")
    say(f"eye at +-{sensitivity * 1e3:.2f} mV, the sampler run's sensitivity at {corner.name}, "
        f"over {eye.bits} bits of {len(runs)} decks, delay {eye.delay_ui:.3f} UI, "
        f"centre {eye.centre_ui:.3f} UI after the bit's start")
    say(f"model eye {modelled:.4f} UI on {path}")
    say(f"stress from {rails * 1e9:.2f} ns when both rails reach 90%, lane devices only")
    say(f"largest VCE at {vce_device}, largest sg13_lv voltage at {lv_device}")
    for name, (setup, hold) in margins.items():
        say(f"{name}: setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps at word_clk rising")
    print_figure("bit_errors", result["data_errors"] + result["edge_errors"])
    print_figure("bits_compared", result["data_bits"])
    print_figure("edge_bits_compared", result["edge_bits"])
    print_figure("data_errors", result["data_errors"])
    print_figure("edge_errors", result["edge_errors"])
    print_figure("edge_early", result["early"])
    print_figure("edge_late", result["late"])
    print_figure("clk_spacing_rise_ui", spacings[0])
    print_figure("clk_spacing_fall_ui", spacings[1])
    print_figure("clock_phase_error_ui", phase_error)
    print_figure("eye_width_ui", eye.width_ui)
    print_figure("model_eye_width_ui", modelled)
    print_figure("model_pulse_eye_width_ui", pulse_eye)
    if eye.width_ui > 0:
        print_figure("eye_model_error_pct", 100 * abs(eye.width_ui - modelled) / eye.width_ui)
    print_figure("power_mw", power * 1e3)
    print_figure("demux_power_mw", power_demux * 1e3)
    print_figure("energy_pj_per_bit", power * 1e3 / (BIT_RATE / 1e9))
    print_figure("hbt_vce_max_v", vce)
    print_figure("lv_max_v", lv)
    print_figure("code", code)
    print_figure("vbn_drift_mv", drift * 1e3)
    print_figure("frame_latency_ui", frame)
    print_figure("lane_cpu_s_per_bit", lane_cpu / LANE_BITS)
    print_figure("capture_margin_ps", min(min(m) for m in margins.values()) * 1e12)
    for stream, names in (("d0", ["data0", "data1", "data2", "data3"]),
                          ("d1", ["data4", "data5", "data6", "data7"]),
                          ("e0", ["edge0", "edge1", "edge2", "edge3"]),
                          ("e1", ["edge4", "edge5", "edge6", "edge7"])):
        print_figure(f"capture_margin_{stream}_ps", min(min(margins[n]) for n in names) * 1e12)
    print_bench_time()
    eye_picture(corner, runs[0][2], runs[0][0], sensitivity, eye)

    problems = lane_problems(spacings, frame, eye.width_ui, result)
    if problems:
        vote = vote_problem(result)
        if vote:
            say(f"the lane's clocks lie {phase_error:+.3f} UI from the model's at code {code}")
        raise BenchError("; ".join(problems))
    return 0


def lane_problems(spacings, frame, eye_width_ui, result):
    """Why the lane's figures cannot stand, each a sentence; an empty list when they can.

    A vote that reads one way at every data transition fails the lane: edge lines
    that copy the data lines read early at every one, and at the trained code the
    lane's votes split about evenly (60/44 to 49/46 over the four corners).
    """
    problems = [p for p in (spacing_problem(spacings), vote_problem(result)) if p]
    if frame > frame_bound_ui():
        problems.append(f"the frame latency of {frame:.1f} UI exceeds the {frame_bound_ui():.0f} UI "
                        f"that the model's latency allows")
    if eye_width_ui == 0:
        problems.append("the lane's eye is closed, so no model error can be given")
    return problems


def eye_picture(corner, data, bits, sensitivity, eye):
    sys.path.insert(0, str(ROOT / "bench"))
    import eye_plot
    eye_plot.draw(data, bits, DATA_START, sensitivity, eye, corner.folder / "eye.png",
                  f"sampler input, {corner.name}, {corner.source}")


def run_model(path, folder):
    """Every figure of the model on the parameter file, from python3 -m model."""
    log = folder / "model.log"
    with slot(), log.open("w") as handle:
        result = subprocess.run([sys.executable, "-m", "model", str(path), "--out", str(folder)], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    figures = read_figures(output, f"the model's output (see {log})", echo=False)
    wanted = ("jtol_10mhz_uipp", "jtran_bw_khz", "jtran_peak_db", "eye_width_ui")
    missing = [name for name in wanted if name not in figures]
    if result.returncode != 0 or missing:
        raise BenchError(f"the model run failed with exit code {result.returncode}"
                         f"{', missing ' + ', '.join(missing) if missing else ''} (see {log})")
    return figures


# The block rows' figures come from the model bench's own block runs, read by the
# measurements of bench/post.py; the ripple figures carry the prefix ripple_.
BLOCK_FIGURES = ("sampler", "interpolator", "ripple", "noise")


def block_folders(corner, key):
    """The run folders of the bench's block run of a BLOCKS deck, whole, in every part."""
    deck, _, _, parts = BLOCKS[key]
    folders = [corner.folder / run_name(deck, part) for part in (range(parts) if parts > 1 else [None])]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise BenchError(f"no block run of {key} in {', '.join(missing)}")
    return folders


def block_figures(corner, keys=BLOCK_FIGURES):
    """Every figure of the block runs named, from their run folders; notes go to the log at once."""
    sys.path.insert(0, str(ROOT / "bench"))
    import post
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        for key in keys:
            try:
                post.BLOCK_FIGURES[key](block_folders(corner, key))
            except post.ERRORS as error:
                raise BenchError(f"{key}: {error}") from error
    return read_figures(printed.getvalue(), "the block figures")


def read_figures(text, what, echo=True):
    """The "name = number" lines of text in order; a line that is neither that nor a "#" note fails.

    With echo the notes go to the log as they come.
    """
    figures = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            if echo and line.strip():
                print(line, flush=True)
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"unparsed line in {what}: {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"{what} give {match.group(1)} twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed line in {what}: {line!r}") from None
    return figures


def run_bench_deck_and_post(corner, deck, post):
    """A deck bench: its deck in a slot in the bench's run folder, then its post command there."""
    folder = run_bench_deck(corner, deck)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run(post, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise BenchError(f"{' '.join(post)} failed with exit code {result.returncode}: "
                             f"{result.stdout.strip()[-400:]}")
        for line in result.stdout.splitlines():
            if re.fullmatch(r"\w+ = \S+", line.strip()):
                print(line.strip(), flush=True)
            elif line.strip():
                say(line.lstrip("# "))
    print_bench_time()
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["lane", "model", "stress", "deck"])
    parser.add_argument("deck", nargs="?", help="with bench deck: the deck, from the project's root")
    parser.add_argument("post", nargs=argparse.REMAINDER,
                        help="with bench deck: the command that reads the run folder ($SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    bench = arguments.bench
    if (bench == "deck") != (arguments.deck is not None):
        parser.error("a deck is named with bench deck, and only then")
    global FIRST
    FIRST = bench == "lane"
    corner = Corner()
    if bench == "stress":
        return run_stress(corner)
    if bench == "deck":
        return run_bench_deck_and_post(corner, arguments.deck, arguments.post)

    paused = lane_parts(corner) if bench == "lane" else []
    try:
        results = measure_blocks(corner, bench, paused)
        blocks = {}
        if bench == "model":
            blocks = block_figures(corner)
            say("block figures from the model bench's own block runs")
            for name, value in blocks.items():
                print_figure(name, value)
        path, _ = write_parameters(corner, results)
        problem = model_problem(path)
        if problem:
            # The blocks' own rows carry what they measured; the lane needs a code.
            if paused:
                raise BenchError(f"the logic cannot be trained: {problem}")
            say(f"{problem}; neither the logic nor the model runs, so the model's figures are not given")
            print_bench_time()
            return 0
        try:
            code = train(corner, path)
        except NoLock as error:
            # The lane needs a code; the model's own figures do not.
            if paused:
                raise
            say(f"{error}; the model's figures follow without a trained code")
            return run_model_bench(corner, path, None, blocks)
        say(f"the logic trained on the model ends at code {code}, after {time.monotonic() - STARTED:.0f} s")
        copy_pictures(corner, corner.folder / "train")
        if paused:
            return run_lane(corner, results, path, code, paused)
        return run_model_bench(corner, path, code, blocks)
    finally:
        for lane_part in paused:
            lane_part.abort()


def run_model_bench(corner, path, code, blocks=()):
    """The model's figures on the parameter file; none may share a name with a block figure printed before."""
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    figures = run_model(path, folder)
    twice = sorted(set(figures) & set(blocks))
    if twice:
        raise BenchError(f"the model and the block runs both give {', '.join(twice)}")
    copy_pictures(corner, folder)
    say(f"figures from the model on {path}")
    for name, value in figures.items():
        print_figure(name, value)
    print_figure("trained_lock", 0 if code is None else 1)
    if code is not None:
        print_figure("code", code)
    print_bench_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SlotError, measure.MeasureError, raw.RawError, bitmap.BitMapError,
            netlist.NetlistError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
