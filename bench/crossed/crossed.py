#!/usr/bin/env python3
"""Block testbenches at crossed corners, outside the sign-off configuration."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = ROOT / "build" / "crossed"
LIMITS = ROOT / "signoff" / "baltrack.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    temp: float
    vdd: float
    vdd_cmos: float
    why: str = ""


# Crossings of the specification's ranges that the locked corners leave out.
# Both rails move on their own, and passives move apart from the transistors.
CROSSINGS = (
    Corner("ss_cold_high", "ss", "wcs", "wcs", "wcs", -40, 2.625, 1.26,
           "largest base-emitter drops under the highest rails: VCE of follower-driven stacks"),
    Corner("ff_hot_low", "ff", "bcs", "bcs", "bcs", 125, 2.375, 1.14,
           "smallest drops, lowest resistance and most leakage on the low rails: swing and keepers"),
    Corner("ss_cold_split", "ss", "wcs", "wcs", "wcs", -40, 2.375, 1.26,
           "low 2.5 V rail against high 1.2 V rail: least headroom, CML levels against CMOS thresholds"),
    Corner("ff_hot_split", "ff", "bcs", "bcs", "bcs", 125, 2.625, 1.14,
           "high 2.5 V rail against low 1.2 V rail: least drop, highest collectors, slowest CMOS"),
    Corner("ff_slow_passives", "ff", "bcs", "wcs", "wcs", 125, 2.5, 1.2,
           "fast transistors with slow passives: largest I x R swing and saturation, slowest RC"),
    Corner("ss_fast_passives", "ss", "wcs", "bcs", "bcs", 125, 2.375, 1.14,
           "slow transistors with fast passives: smallest swing into the weakest latches"),
    Corner("sf_hot_low", "sf", "bcs", "typ", "typ", 125, 2.5, 1.14,
           "slow NMOS, fast PMOS and fast HBT on the low 1.2 V rail: trip points, keepers, duty cycle"),
)


@dataclass(frozen=True)
class Deck:
    name: str
    block: str
    path: str
    posts: tuple = ()
    cells: tuple = ()
    shown: tuple = ()
    corners: tuple = ()


PY = "{python}"
BLOCKS = "{root}/bench/blocks"

# Each block's shortest testbenches. A post step is (suffix for its figures, command).
# A deck with cells is a sign-off style deck: the run puts the header and the cells in front.
# The window deck runs only where the latches are slowest, and the sixteen-block demux
# bench (about nine CPU minutes) where the 1.2 V rail is low and the CMOS slow or skewed.
DECKS = (
    Deck("limiter_headroom", "limiter_stage", "bench/blocks/limiter_headroom.sp",
         shown=("tail_vds_min_v", "hbt_vce_max_v", "hbt_vce_min_v", "lv_max_v")),
    Deck("limiter_ac", "limiter_stage", "bench/blocks/limiter_ac.sp",
         shown=("limiter_gain_db", "limiter_bw_ghz", "output_cm_below_vcc_v")),
    Deck("pi_stress", "phase_interpolator", "bench/blocks/pi_stress.sp",
         posts=(("", (PY, BLOCKS + "/pi_stress.py", "pi_stress.raw")),),
         shown=("tail_vds_min_v", "hbt_vce_max_v", "lv_max_v")),
    Deck("sampler_tran", "sampler", "bench/blocks/sampler_tran.sp",
         shown=("bit_errors", "small_input_bit_errors", "clk_to_q_ps", "q_swing_mv", "tail_min_v")),
    Deck("sampler_window", "sampler", "bench/blocks/sampler_window.sp",
         shown=("window_ps", "setup_ps", "hold_ps", "clk_to_q_ps"),
         corners=("ss_cold_high", "ss_cold_split", "ss_fast_passives")),
    Deck("sampler_stress", "sampler", "bench/blocks/sampler_stress.sp",
         shown=("bit_errors", "tail_vds_min_v", "hbt_vce_max_v", "lv_vgs_max_v", "lv_vgd_max_v", "lv_vds_max_v")),
    Deck("sampler_powerup", "sampler", "bench/blocks/sampler_powerup.sp",
         shown=("samplers_decide", "tail_running_min_v", "hbt_vce_max_v", "hbt_vce_running_min_v", "lv_max_v")),
    Deck("divider_stress", "divider", "bench/blocks/divider_stress.sp",
         shown=("division_ratio_error_max", "swing_min_mv", "tail_min_v", "hbt_vce_max_v",
                "lv_vgs_max_v", "lv_vgd_max_v", "lv_vds_max_v")),
    Deck("demux_1to4_stress", "demux_1to2", "bench/blocks/demux_1to4_stress_tb.sp",
         posts=(("", (PY, BLOCKS + "/demux_stress.py", "{deck}", "xdut", "demux_stress_1.raw", "demux_stress_2.raw")),
                ("_small", (PY, BLOCKS + "/demux_check.py", "1to4", "demux_stress_wave_1.txt")),
                ("_large", (PY, BLOCKS + "/demux_check.py", "1to4", "demux_stress_wave_2.txt"))),
         shown=("demux_1to4_bit_errors_small", "demux_1to4_bit_errors_large", "demux_tail_v_min",
                "demux_hbt_vce_max_v", "demux_lv_max_v")),
    Deck("cml_to_cmos_stress", "cml_to_cmos", "bench/blocks/cml_to_cmos_stress.sp",
         shown=("tail_min_v", "hbt_tail_min_v", "hbt_vce_max_v", "lv_max_v")),
    Deck("cml_to_cmos_tran", "cml_to_cmos", "bench/blocks/cml_to_cmos_tran.sp",
         shown=("edge_errors_*", "delay_rise_ps_*", "duty_cycle_pct_*")),
    Deck("cml_to_cmos_powerup", "cml_to_cmos", "bench/blocks/cml_to_cmos_powerup.sp",
         shown=("out_follows", "tail_running_min_v", "hbt_vce_max_v", "lv_max_v")),
    Deck("word_clock_driver_stress", "word_clock_driver", "bench/blocks/word_clock_driver_stress.sp",
         shown=("tail_min_v", "hbt_vce_max_v", "hbt_vce_min_v", "lv_max_v", "out_swing_min_pct")),
    Deck("word_clock_driver_tran", "word_clock_driver", "bench/blocks/word_clock_driver_tran.sp",
         shown=("delay_ps_*", "duty_pct_*", "rise_10_90_ps_trapezoid")),
    Deck("word_clock_driver_powerup", "word_clock_driver", "bench/blocks/word_clock_driver_powerup.sp",
         shown=("vdd_max_v", "lv_max_v", "lv_running_max_v", "hbt_vce_max_v", "word_clk_start_ns")),
    Deck("bias_tran", "bias", "bench/blocks/bias_tran.sp",
         shown=("vbn_v", "tail40_ma", "tail_vs_standin_pct", "tail_vcc_pct_per_v", "vbn_settle_2mv_ns",
                "hbt_vce_max_v")),
    Deck("demux_1to8_tran", "demux_1to8", "bench/blocks/demux_1to8_tran.sp",
         posts=(("", (PY, BLOCKS + "/demux_1to8_stress.py", "demux_1to8_tran.raw")),),
         shown=("ld_rise_slack_ps", "ld_fall_slack_ps", "en_close_margin_ps", "lv_max_v")),
    Deck("demux", "demux_1to8", "bench/demux.sp",
         posts=(("", (PY, "{root}/bench/demux_check.py", ".")),),
         cells=("word_clock_driver", "demux_1to8", "word_divider"),
         shown=("bit_errors", "bits_compared", "word_out_early_ps", "word_out_late_ps", "driver_fall_delay_ps",
                "lv_max_v"),
         corners=("ss_fast_passives", "sf_hot_low")),
)

# What a figure is held to. Every limit here is the specification's or the block
# interfaces' own, and a figure that matches no rule is only reported.
@dataclass(frozen=True)
class Rule:
    pattern: str
    kind: str
    most: float = math.inf
    least: float = -math.inf
    basis: str = ""


RULES = (
    Rule(r"(demux_)?hbt_vce_max_v", "rating", most=1.6, basis="npn13G2 VCE, row hbt_vce"),
    Rule(r"(demux_)?lv_(vgs_|vgd_|vds_|running_)?max(_\w+)?_v", "rating", most=1.32, basis="sg13_lv, row lv_voltage"),
    Rule(r"(\w+_)?bit_errors(_\w+)?|edge_errors_\w+|fall_window_errors", "function", most=0,
         basis="every bit right"),
    Rule(r"demux_1to4_order_ok(_\w+)?", "function", least=1, basis="bits in order"),
    Rule(r"samplers_decide|out_follows", "function", least=1, basis="outputs follow the input after power-up"),
    Rule(r"division_ratio_error_max", "function", most=0.1, basis="divides by two"),
    Rule(r"(hbt_)?tail_min_v|tail_vds_min_v|tail_running_min_v|demux_tail_v_min", "headroom", least=0.3,
         basis="tail unit needs 0.3 V (block interfaces)"),
    Rule(r"(ld_rise|ld_fall)_slack_ps|en_close_margin_ps", "timing", least=0, basis="positive slack"),
)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")
ERROR = re.compile(r"^\s*error\b|^\s*usage:|^Traceback", re.I)


def figures(text, suffix=""):
    """name = value lines of a deck or script, in order; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1] + suffix] = float(match[2])
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def rule_for(name):
    for rule in RULES:
        if re.fullmatch(rule.pattern, name):
            return rule
    return None


def judge(values):
    """Figures that miss their rule, as (name, value, rule). NaN misses."""
    misses = []
    for name, value in values.items():
        rule = rule_for(name)
        if rule and not (rule.least <= value <= rule.most):
            misses.append((name, value, rule))
    return misses


def shown_figures(deck, values):
    names = []
    for pattern in deck.shown:
        names += [name for name in values if re.fullmatch(pattern.replace("*", r"\w+"), name)] or [pattern]
    return names


# Header and start-up file, written as signoff writes them
def locked_corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry.get("hbt", "typ"), entry.get("res", "typ"),
                                  entry.get("cap", "typ"), entry["temp"], entry["vdd"], entry["params"]["vdd_cmos"])
            for entry in table["corner"]}


def number(value):
    return f"{value:g}"


def header(corner, pdk_root):
    folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}"))
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1 ", f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}", f".param vdd_cmos={number(corner.vdd_cmos)}"]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def describe(corner):
    passives = f"res {corner.res}, cap {corner.cap}, hbt {corner.hbt}"
    return f"{corner.process}, {number(corner.vdd)} V, {number(corner.vdd_cmos)} V, {number(corner.temp)} C, {passives}"


# One run
def prepare(deck, corner, folder, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "header.spice").write_text(header(corner, pdk_root))
    source = ROOT / deck.path
    if not deck.cells:
        return source
    texts = [f"* The cells of deck {deck.name}"] + [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in deck.cells]
    (folder / "cells.spice").write_text("\n".join(texts))
    body = source.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* {deck.name} at {corner.name}\n.include header.spice\n.include cells.spice\n{body}")
    return folder / "run.sp"


def execute(command, folder, environment, log):
    start = time.time()
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(map(str, command)) + "\n")
        handle.flush()
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        process.stdout.close()
        handle.write(output)
    return process.returncode, output, usage.ru_utime + usage.ru_stime, time.time() - start


def run(deck, corner, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = RUNS / corner.name / deck.name
    # read before the run, so that a change made while it runs shows as stale
    stamps = {path: (ROOT / path).stat().st_mtime for path in sources(deck)}
    entry = prepare(deck, corner, folder, pdk_root)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, SPICE_USERINIT_DIR=str(folder))
    log = folder / "run.log"
    code, output, cpu, wall = execute(["ngspice", "-b", str(entry)], folder, environment, log)
    values = figures(output)
    problems = errors(output) + ([f"ngspice exit {code}"] if code else [])
    for suffix, template in deck.posts:
        command = [part.format(python=sys.executable, root=ROOT, deck=ROOT / deck.path) for part in template]
        code, text, seconds, _ = execute(command, folder, environment, log)
        cpu += seconds
        values.update(figures(text, suffix))
        problems += errors(text)
        if code and not figures(text):
            problems.append(stopped(command, code, text))
    if not values:
        problems.append("no figures")
    result = {
        "deck": deck.name, "block": deck.block, "path": deck.path, "corner": corner.name,
        "conditions": describe(corner), "folder": str(folder.relative_to(ROOT)),
        "figures": values, "problems": problems, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
        "misses": [[name, value, rule.kind, rule.basis] for name, value, rule in judge(values)],
        "sources": stamps,
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


def stopped(command, code, text):
    """A post step that exits without figures, with the last line it printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return f"{Path(command[1]).name} exit {code} without figures" + (f": {lines[-1]}" if lines else "")


def sources(deck):
    """The files that a run depends on, so a later change can be seen."""
    text = (ROOT / deck.path).read_text()
    names = [deck.path] + [f"spice/{cell}.sp" for cell in deck.cells]
    for include in re.findall(r"(?im)^\.include\s+(\S+)", text):
        path = (ROOT / deck.path).parent / include
        if include != "header.spice" and path.exists():
            names.append(str(path.resolve().relative_to(ROOT)))
    for _, template in deck.posts:
        names += [part.replace("{root}/", "") for part in template if part.endswith(".py") and "{root}" in part]
    return sorted(set(names))


# Table of results
def collect():
    known = [deck.name for deck in DECKS]
    results = [json.loads(path.read_text()) for path in sorted(RUNS.glob("*/*/result.json"))]
    return [result for result in results if result["deck"] in known]


def cell(result, name):
    if result is None:
        return "not run"
    value = result["figures"].get(name)
    if value is None:
        return "incomplete" if result["problems"] else "absent"
    text = f"{value:.4g}"
    rule = rule_for(name)
    if rule and not (rule.least <= value <= rule.most):
        text = f"**{text}**"
    return text


def table(results, corners):
    by_key = {(result["corner"], result["deck"]): result for result in results}
    lines = ["| deck | figure | " + " | ".join(corner.name for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for deck in DECKS:
        present = [by_key.get((corner.name, deck.name)) for corner in corners]
        if not any(present):
            continue
        values = {}
        for result in present:
            if result:
                values.update(result["figures"])
        for name in shown_figures(deck, values):
            lines.append(f"| {deck.name} | {name} | " + " | ".join(cell(result, name) for result in present) + " |")
    return "\n".join(lines)


def failures(results):
    lines = []
    for result in results:
        for problem in result["problems"]:
            lines.append(f"{result['deck']} at {result['corner']}: did not complete ({problem}), {result['folder']}")
        for name, value, kind, basis in result["misses"]:
            lines.append(f"{result['deck']} at {result['corner']}: {name} = {value:.4g} ({kind}, {basis}), {result['folder']}")
    return lines


def stale(results):
    """Runs whose deck, cells or scripts changed after they ran."""
    old = []
    for result in results:
        for path, then in result["sources"].items():
            if not (ROOT / path).exists() or (ROOT / path).stat().st_mtime > then:
                old.append(f"{result['deck']} at {result['corner']}: {path} changed since the run")
                break
    return old


def pick(names, choices, what):
    known = {choice.name: choice for choice in choices}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"crossed: no {what} {', '.join(unknown)}; known: {', '.join(known)}")
    return [known[name] for name in names] if names else list(choices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], help="a crossing, or a locked corner by name")
    parser.add_argument("--deck", action="append", default=[])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--header", metavar="CORNER", help="print the header of a corner and stop")
    parser.add_argument("--report", action="store_true", help="print the table of earlier runs and stop")
    arguments = parser.parse_args(argv)

    everything = CROSSINGS + tuple(locked_corners().values())
    if arguments.header:
        corner, = pick([arguments.header], everything, "corner")
        sys.stdout.write(header(corner, os.environ.get("PDK_ROOT", "/opt/pdk")))
        return 0

    corners = pick(arguments.corner, everything, "corner") if arguments.corner else list(CROSSINGS)
    if not arguments.report:
        decks = pick(arguments.deck, DECKS, "deck")
        for folder in {(ROOT / deck.path).parent for deck in decks}:
            if (folder / "header.spice").exists():
                raise SystemExit(f"crossed: {folder / 'header.spice'} would shadow the run's own header")
        jobs = [(deck, corner) for corner in corners for deck in decks
                if arguments.deck or not deck.corners or corner.name in deck.corners]
        lock = threading.Lock()

        def one(job):
            result = run(*job)
            with lock:
                status = "incomplete" if result["problems"] else f"{len(result['misses'])} misses"
                print(f"{result['corner']:18} {result['deck']:26} {status:12} {result['cpu_s']:7.1f} CPU s", flush=True)
            return result

        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            list(pool.map(one, jobs))

    results = [result for result in collect() if result["corner"] in [corner.name for corner in corners]]
    print()
    print(table(results, corners))
    print()
    for line in failures(results) + stale(results):
        print(line)
    print(f"\n{len(results)} runs, {sum(result['cpu_s'] for result in results):.0f} CPU s")
    return 1 if failures(results) else 0


if __name__ == "__main__":
    sys.exit(main())
