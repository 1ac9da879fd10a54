import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ebetail import ngspice  # noqa: E402


@pytest.fixture(autouse=True)
def own_decks_and_slots(tmp_path, monkeypatch):
    """Unit tests keep finished decks and ngspice slots in their own folders, so they
    neither fill the project's build nor wait behind a sign-off running beside them."""
    monkeypatch.setenv("EBETAIL_DECK_CACHE", str(tmp_path / "deck-cache"))
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", tmp_path / "slots")
