#!/usr/bin/env python3
"""Offset figures of the sampler offset deck from its log in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baltrack import sampler  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sampler offset post: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 1
    try:
        result = sampler.offset(folder)
    except (sampler.SamplerError, OSError) as error:
        print(f"sampler offset post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
