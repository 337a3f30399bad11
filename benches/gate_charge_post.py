"""Figures of the gate_charge testbench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.gatecharge import main  # noqa: E402

sys.exit(main())
