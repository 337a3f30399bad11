"""Worst decision delay of the comparator_delay testbench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.delay import worst_from_file  # noqa: E402

# periods of the testbench clock that hold the 1 mV decisions
DECISIONS = [
    ((65e-9, 124e-9), "q", "rise"),
    ((190e-9, 249e-9), "q", "fall"),
]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        worst = worst_from_file(folder / "comparator_delay.txt", vdd, DECISIONS)
    except (KeyError, ValueError) as error:
        print(f"comparator_delay: {error}", file=sys.stderr)
        return 1
    print(f"delay_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
