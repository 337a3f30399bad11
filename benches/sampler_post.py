"""Figures of the sampler bench from its wrdata file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.sampler import main  # noqa: E402

sys.exit(main())
