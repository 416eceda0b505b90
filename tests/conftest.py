import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))


# the deck tests read the kit's models, so a missing kit stops the run before any test
def pytest_sessionstart(session):
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise pytest.UsageError("PDK_ROOT is not set: set it to the folder that holds the ihp-sg13g2 kit")
    if not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").is_dir():
        raise pytest.UsageError(f"PDK_ROOT is {root}, which holds no ihp-sg13g2 kit")
