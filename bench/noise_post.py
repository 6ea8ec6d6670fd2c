#!/usr/bin/env python3
"""Random jitter figures of the noise deck from the files it wrote in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baltrack import noise  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise post: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        result = noise.jitter(log if log.is_file() else folder)
    except (noise.NoiseError, OSError) as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
