import pytest


@pytest.fixture(autouse=True)
def own_deck_cache(tmp_path, monkeypatch):
    """Unit tests keep finished decks in their own folder, not in the project's build."""
    monkeypatch.setenv("EBETAIL_DECK_CACHE", str(tmp_path / "deck-cache"))
