"""PRBS7 and PRBS31 patterns and the comparison of received bits with sent ones."""

import operator
from typing import NamedTuple

import numpy as np

# order -> shorter tap, for x^order + x^tap + 1
TAPS = {7: 6, 31: 28}

MIN_OVERLAP = 8


class Comparison(NamedTuple):
    errors: int
    bits: int
    lag: int


def as_integer(value, name):
    """Return value as an int, raising ValueError for anything that is not a whole number."""
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None


def as_bits(values, name):
    """Return a 1-D array of 0 and 1 as uint8, raising ValueError on anything else."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of bits")
    if values.dtype.kind not in "biuf" or not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(np.uint8)


def sequence(order, count, seed=None):
    """Return the first count bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1).

    The Fibonacci register holds the last `order` output bits, the newest in
    bit 0 of the state, and each new bit is a[n] = a[n - tap] ^ a[n - order].
    The state starts at all ones unless a nonzero seed is given. From all ones,
    PRBS7 begins 0000001000001100001010001111.
    """
    order = as_integer(order, "order")
    if order not in TAPS:
        raise ValueError(f"order must be 7 or 31, got {order}")
    count = as_integer(count, "count")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    state = (1 << order) - 1 if seed is None else as_integer(seed, "seed")
    if not 0 < state < 1 << order:
        raise ValueError(f"seed must be a nonzero {order}-bit state, got {seed}")
    tap = TAPS[order]

    # register contents, oldest first
    bits = np.empty(order + count, dtype=np.uint8)
    bits[:order] = [(state >> (order - 1 - j)) & 1 for j in range(order)]

    # a block of `tap` new bits depends only on bits already made
    for n in range(order, order + count, tap):
        end = min(n + tap, order + count)
        bits[n:end] = bits[n - tap:end - tap] ^ bits[n - order:end - order]
    return bits[order:]


def compare(sent, received, max_lag):
    """Count the errors in received against sent at the best lag in 0..max_lag.

    received[i] is taken to be sent[i - lag]. At each lag the mismatches are
    counted over every index where both streams have a bit, and the lag with
    the fewest wins (the earliest on a tie). Every bit in the overlap counts,
    so settling bits must be dropped before the call.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    max_lag = as_integer(max_lag, "max_lag")
    if max_lag < 0:
        raise ValueError(f"max_lag must not be negative, got {max_lag}")
    if min(received.size - max_lag, sent.size) < MIN_OVERLAP:
        raise ValueError(f"fewer than {MIN_OVERLAP} bits overlap at lag {max_lag}")

    overlaps = [min(received.size - lag, sent.size) for lag in range(max_lag + 1)]
    mismatches = [np.count_nonzero(received[lag:lag + n] != sent[:n])
                  for lag, n in enumerate(overlaps)]
    lag = int(np.argmin(mismatches))
    return Comparison(int(mismatches[lag]), int(overlaps[lag]), lag)
