#!/usr/bin/env python3
"""Logic bench: cdr_logic under Icarus Verilog with its loop closed around the model's plant."""

import argparse
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from icarus import ROOT, SOURCES, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))

from baltrack.slots import slot  # noqa: E402

DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"

# The cases run in parallel groups, each in its own Icarus process, which holds one of
# the simulation slots that every bench shares. Seconds a case took at tt set the
# groups; a case not listed counts as 10 s.
GROUPS = 4
SECONDS = {"acquire_plus_100ppm": 86, "cal_fail_270ppm": 83, "acquire_minus_100ppm": 75,
           "acquire_0ppm": 73, "hold_mode": 15, "dead_input": 14, "retrain_after_loss_of_lock": 13}


def case_names(module=Path(__file__).resolve().parent / "test_cdr_logic.py"):
    """The cocotb cases of a test module, in their order."""
    names = re.findall(r"@cocotb\.test\(\)\s*\n\s*async def (\w+)", module.read_text())
    if not names:
        raise RuntimeError(f"no cocotb cases in {module}")
    return names


def groups(names, count=GROUPS):
    """Cases dealt to count groups, longest first, each to the group with least work so far."""
    dealt = [[] for _ in range(count)]
    work = [0] * count
    for name in sorted(names, key=lambda name: -SECONDS.get(name, 10)):
        least = work.index(min(work))
        dealt[least].append(name)
        work[least] += SECONDS.get(name, 10)
    return [group for group in dealt if group]


def run_group(folder, environment, group):
    with slot():
        return simulate("cdr_logic", "test_cdr_logic", SOURCES, folder, environment, testcase=group)


def run_all(folder, environment, wanted):
    """Every wanted case once, in parallel groups, then the phase_code cases."""
    work = [(folder / f"group{number}", group) for number, group in enumerate(groups(wanted))]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(work)) as pool:
        futures = [pool.submit(run_group, path, environment, group) for path, group in work]
        cases = [case for future in futures for case in future.result()]
    ran = sorted(name for name, _ in cases)
    if ran != sorted(wanted):
        raise RuntimeError(f"the groups ran {ran}, not {sorted(wanted)}")
    order = {name: index for index, name in enumerate(wanted)}
    return sorted(cases, key=lambda case: order[case[0]])


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "logic" if folder else ROOT / "build" / "logic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(DEFAULT_PARAMS))
    parser.add_argument("--case", action="append", help="run only these cases of cdr_logic")
    options = parser.parse_args()

    params = Path(options.params).resolve()
    if not params.is_file():
        print(f"error: no model parameter file {params}", file=sys.stderr)
        return 2
    folder = work_folder().resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.iterdir():
        stale.unlink()
    environment = {"LOGIC_PARAMS": str(params), "LOGIC_RESULTS": str(results)}

    start = time.time()
    try:
        cases = run_all(folder, environment, options.case or case_names())
        if not options.case:
            with slot():
                cases += simulate("phase_code", "test_phase_code", ["phase_code.sv"], folder,
                                  environment)
    except Exception as error:  # a build or simulator failure gives no figures
        print(f"error: {error}", file=sys.stderr)
        return 2

    reset_file = results / "reset_unknown_outputs"
    if not options.case and not reset_file.is_file():
        print("error: the reset case wrote no count of unknown outputs", file=sys.stderr)
        return 2

    for name, passed in cases:
        print(f"case {name}: {'pass' if passed else 'MISS'}")
    misses = [name for name, passed in cases if not passed]
    if misses:
        print("misses: " + ", ".join(misses))
    print(f"source: RTL under Icarus Verilog, plant of the model with {params.name}")
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(misses)}")
    if reset_file.is_file():
        print(f"reset_unknown_outputs = {int(reset_file.read_text().strip())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
