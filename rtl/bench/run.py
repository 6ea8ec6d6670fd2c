#!/usr/bin/env python3
"""Logic bench: cdr_logic under Icarus Verilog with its loop closed around the model's plant."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from icarus import ROOT, SOURCES, simulate  # noqa: E402

DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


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
        cases = simulate("cdr_logic", "test_cdr_logic", SOURCES, folder, environment,
                         testcase=options.case)
        if not options.case:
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
