"""Figures of the front_end testbench and its residual curve."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.frontend import analyse, write_curve  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        figures, curve = analyse(folder, float(vdd))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_curve(Path(folder) / "front_end_residual.txt", curve)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
