"""python3 -m model PARAMS_JSON --out DIR [--no-plots] [--eye-only]"""

import argparse
import json
import sys
from pathlib import Path

from model.figures import run
from model.params import load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="integration model of one corner")
    parser.add_argument("params", help="model_params.json written by the lane or model bench")
    parser.add_argument("--out", required=True, help="folder for figures.json and the plots")
    parser.add_argument("--no-plots", action="store_true", help="skip the tolerance curve, training trace and plots")
    parser.add_argument("--eye-only", action="store_true",
                        help="the eye and the static charges alone, for a file without noise or ripple figures")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        figures = run(params, args.out, plots=not args.no_plots, eye_only=args.eye_only)
    except Exception as error:  # any failure must end the bench with an error, never a figure
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# model figures, corner {params.corner}, from {params.source} block figures of {params.run}")
    print(f"# error rates are estimates at 1e-12 with {figures['rj_charged_ps']:.3f} ps rms Gaussian random jitter")
    for note in json.loads((Path(args.out) / "figures.json").read_text())["notes"]:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
