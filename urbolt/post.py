"""Common end of the testbench post scripts."""

import os
import sys
from pathlib import Path


def report(wave_file, analyse):
    """Print the figures that `analyse` makes of a wrdata file in the run folder.

    Returns the exit status: 1, with the reason on stderr, when the run folder
    is unknown or the file cannot be analysed.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(Path(folder) / wave_file)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
