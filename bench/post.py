#!/usr/bin/env python3
"""Figures of the deck benches and of the model bench's block runs, read from the folders where their decks ran."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baltrack import interpolator, noise, raw, sampler  # noqa: E402


def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    """Progress for the log, never in the form of a figure."""
    print("# " + text.replace("=", ":"))


def interpolator_bench(folders, edges=interpolator.EDGES):
    result = interpolator.sweep(*[raw.read(folder / "interpolator.raw") for folder in folders], edges=edges)
    if result["unsettled"]:
        note(f"{len(result['unsettled'])} edges not yet within a quarter step at their last crossing: "
             f"{result['unsettled'][:8]}")
    table = {key: result[key] for key, *_ in edges}
    (folders[-1] / "interpolator_phases.json").write_text(json.dumps(
        dict(table, settle_ui=result["settle_ui"]), indent=1))
    for key, *_ in edges:
        each = interpolator.linearity(table[key])
        note(f"{key[:-3]}: steps per UI {each['steps_per_ui']:.3f}, smallest step {each['min_step_ui']:.5f} UI, "
             f"largest {each['max_step_ui']:.5f} UI, INL {each['inl_ui']:.4f} UI")
    for name, value in interpolator.sweep_figures(table, edges).items():
        figure(name, value)
    figure("settle_ui", result["settle_ui"])
    figure("unsettled_edges", len(result["unsettled"]))
    figure("code0_delay_ps", table[edges[0][0]][0] * interpolator.UI * 1e12)


def interpolator_alone_bench(folders):
    interpolator_bench(folders, interpolator.ALONE_EDGES)


def spacing_bench(folders):
    result = interpolator.spacing(one(folders))
    for code, gaps in result["codes"].items():
        note(f"code {code}: " + ", ".join(f"{name} {value:+.4f} UI" for name, value in gaps.items()))
    for name, *_ in interpolator.SPACINGS:
        figure(f"{name}_ui", interpolator.worst_signed(gaps[name] for gaps in result["codes"].values()))
    figure("error_ui", result["error_ui"])


def ripple_bench(folders):
    """The ripple figures, each named ripple_..., since the model bench prints them beside others."""
    parts = [raw.read(folder / "ripple.raw") for folder in folders]
    table = interpolator.ripple_table(parts, *interpolator.RIPPLE_WINDOW)
    for (rail, code), case in table.items():
        note(f"{rail} tone {case['rail_mvpp']:.1f} mVpp at code {code}: clock pins {case['clock_pp_ui']:.4f} UIpp, "
             f"sampler output {case['output_pp_ui']:.4f} UIpp")
    worst = {rail: max(case["phase_pp_ui"] for (r, _), case in table.items() if r == rail)
             for rail in ("vcc", "vdd")}
    figure("ripple_phase_pp_ui", worst["vcc"])
    figure("ripple_phase_pp_vdd_ui", worst["vdd"])
    figure("ripple_tone_vcc_mvpp", min(case["rail_mvpp"] for (r, _), case in table.items() if r == "vcc"))
    figure("ripple_tone_vdd_mvpp", min(case["rail_mvpp"] for (r, _), case in table.items() if r == "vdd"))


def sampler_bench(folders):
    for name, value in sampler.window(one(folders)).items():
        figure(name, value)


def sampler_offset_bench(folders):
    for name, value in sampler.offset(one(folders)).items():
        figure(name, value)


def noise_bench(folders):
    for name, value in noise.jitter(one(folders)).items():
        figure(name, value)


def one(folders):
    if len(folders) != 1:
        raise OSError(f"this bench runs in one folder, not {len(folders)}")
    return folders[0]


# The deck benches' figures, read from the run folder that the command names
BENCHES = {"interpolator_alone": interpolator_alone_bench, "spacing": spacing_bench,
           "sampler_offset": sampler_offset_bench}
# The block rows' figures, which the model bench reads from its own block runs
BLOCK_FIGURES = {"sampler": sampler_bench, "interpolator": interpolator_bench, "ripple": ripple_bench,
                 "noise": noise_bench}
ERRORS = (interpolator.PhaseError, noise.NoiseError, sampler.SamplerError, raw.RawError, OSError)


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}} [run folder]")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"post.py: no run folder (set SIGNOFF_DIR or name it): {folder}")
    try:
        BENCHES[sys.argv[1]]([folder])
    except ERRORS as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
