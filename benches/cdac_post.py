"""Figures of the cdac bench from its wrdata file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbolt.cdac import main  # noqa: E402

sys.exit(main())
