"""Eye losses of the wire-load bench."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wireload  # noqa: E402


def results(nominal, summer, every):
    return {name: {"eye_width_ui": width, "eye_height_mv": height}
            for name, (width, height) in (("nominal", nominal), ("summer", summer), ("all", every))}


def test_loss_is_nominal_less_loaded():
    found = wireload.losses(results((0.953125, 83.70), (0.953125, 83.71), (0.9375, 83.20)))
    assert found["summer_width_loss_ui"] == pytest.approx(0.0)
    assert found["summer_height_loss_mv"] == pytest.approx(-0.01)
    assert found["all_width_loss_ui"] == pytest.approx(0.015625)
    assert found["all_height_loss_mv"] == pytest.approx(0.50)


def test_a_wider_loaded_eye_gives_a_negative_loss():
    narrow_first = wireload.losses(results((0.90, 80.0), (0.95, 85.0), (0.90, 80.0)))
    wide_first = wireload.losses(results((0.95, 85.0), (0.90, 80.0), (0.95, 85.0)))
    assert narrow_first["summer_width_loss_ui"] == pytest.approx(-0.05)
    assert wide_first["summer_width_loss_ui"] == pytest.approx(0.05)
    assert narrow_first["summer_height_loss_mv"] == pytest.approx(-5.0)
    assert wide_first["summer_height_loss_mv"] == pytest.approx(5.0)


def test_a_missing_loading_fails():
    found = results((0.95, 83.7), (0.95, 83.7), (0.95, 83.2))
    del found["all"]
    with pytest.raises(wireload.chain.StepFailed, match="all"):
        wireload.losses(found)


@pytest.mark.parametrize("bad", [math.nan, None, "0.9"])
def test_a_garbled_eye_fails(bad):
    found = results((0.95, 83.7), (0.95, 83.7), (0.95, 83.2))
    found["summer"]["eye_width_ui"] = bad
    with pytest.raises(wireload.chain.StepFailed, match="summer"):
        wireload.losses(found)
