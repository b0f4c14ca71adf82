# =============================================================================
# conftest.py   shared helpers for the measurement tests
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest                                                       # noqa: E402


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder for the posts, as signoff gives one in SIGNOFF_DIR."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
