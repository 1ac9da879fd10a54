import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ebetail import ngspice  # noqa: E402


@pytest.fixture(autouse=True)
def own_slots(tmp_path, monkeypatch):
    """Unit tests keep ngspice slots in their own folder, so they do not wait behind a
    sign-off running beside them."""
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", tmp_path / "slots")
