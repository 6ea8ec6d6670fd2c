#!/usr/bin/env python3
"""Trains cdr_logic on the model's plant at 0 ppm and prints the code it settles on."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from icarus import SOURCES, simulate  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model_params.json of the corner")
    parser.add_argument("--out", required=True, help="folder for the build and the training trace")
    options = parser.parse_args()

    params = Path(options.params).resolve()
    out = Path(options.out).resolve()
    if not params.is_file():
        print(f"error: no model parameter file {params}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    result_file = out / "training.json"
    if result_file.exists():
        result_file.unlink()

    try:
        simulate("cdr_logic", "training", SOURCES, out / "logic",
                 {"LOGIC_PARAMS": str(params), "TRAIN_OUT": str(out)})
        result = json.loads(result_file.read_text())
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if result["lock_updates"] is None or result["code"] is None:
        print("error: the logic did not lock on the model", file=sys.stderr)
        return 1
    if result["line_faults"]:
        print("error: the interpolator lines differed from the code", file=sys.stderr)
        return 1
    print(f"code = {result['code']}")
    print(f"lock_updates = {result['lock_updates']}")
    print(f"trace: {out / 'training_trace.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
