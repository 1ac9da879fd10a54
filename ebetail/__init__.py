"""Python support for the ebetail benches."""

from . import eye, prbs

__all__ = ["eye", "prbs"]
