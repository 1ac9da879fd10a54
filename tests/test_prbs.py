import numpy as np
import pytest

from ebetail import prbs


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.uint8)


# Pattern

def test_prbs7_first_bits_from_all_ones():
    # a[n] = a[n-6] ^ a[n-7] with a[-7..-1] = 1, worked by hand
    assert np.array_equal(prbs.sequence(7, 20), bits_of("00000010000011000010"))


def test_prbs7_first_bits_from_seed_one():
    # only a[-1] set, so a[5] and a[6] are the first ones
    assert np.array_equal(prbs.sequence(7, 14, seed=1), bits_of("00000110000101"))


def test_prbs7_period_and_weight():
    bits = prbs.sequence(7, 3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64

    # every nonzero 7-bit state appears once a period
    weights = 1 << np.arange(7)
    states = {int(bits[n:n + 7] @ weights) for n in range(127)}
    assert len(states) == 127 and 0 not in states


def test_prbs31_first_bits_from_all_ones():
    # a[n] = a[n-28] ^ a[n-31]: 28 zeros, 3 ones, 25 zeros, 6 ones, then a zero
    expected = bits_of("0" * 28 + "111" + "0" * 25 + "111111" + "0")
    assert np.array_equal(prbs.sequence(31, 63), expected)


def test_prbs31_recurrence_and_balance():
    bits = prbs.sequence(31, 1 << 16)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    assert abs(bits.mean() - 0.5) < 0.01


@pytest.mark.parametrize("order", [7, 31])
def test_seed_continues_the_sequence(order):
    bits = prbs.sequence(order, 200)
    state = sum(int(bits[99 - i]) << i for i in range(order))
    assert np.array_equal(prbs.sequence(order, 100, seed=state), bits[100:])


def test_zero_count_is_empty():
    assert prbs.sequence(31, 0).size == 0


@pytest.mark.parametrize("order, count, seed", [
    (8, 10, None),
    (0, 10, None),
    (7.0, 10, None),
    (7, -1, None),
    (7, 2.5, None),
    (7, 10, 0),
    (7, 10, 1 << 7),
    (31, 10, -5),
])
def test_bad_sequence_arguments_raise(order, count, seed):
    with pytest.raises(ValueError):
        prbs.sequence(order, count, seed)


# Comparison

@pytest.mark.parametrize("lag", [0, 5, 20])
def test_known_lag_with_two_planted_errors(lag):
    sent = prbs.sequence(7, 300)
    received = np.concatenate([np.ones(lag, np.uint8), sent[:300 - lag]])
    received[lag + 40] ^= 1
    received[250] ^= 1
    assert prbs.compare(sent, received, 20) == (2, 300 - lag, lag)


def test_received_shorter_than_sent():
    sent = prbs.sequence(31, 400)
    received = sent[:250].copy()
    received = np.concatenate([np.zeros(3, np.uint8), received])
    received[100] ^= 1
    result = prbs.compare(sent, received, 10)
    assert (result.errors, result.bits, result.lag) == (1, 250, 3)


def test_error_free_stream():
    sent = prbs.sequence(7, 254)
    assert prbs.compare(sent, sent[:200], 8) == (0, 200, 0)


def test_tie_goes_to_the_earliest_lag():
    sent = np.tile([0, 1], 50)
    assert prbs.compare(sent, sent, 6).lag == 0
    assert prbs.compare(sent, sent[1:], 6).lag == 1


def test_inverted_stream_counts_every_bit():
    sent = np.tile([0, 0, 1, 1], 25)
    result = prbs.compare(sent, 1 - sent, 0)
    assert (result.errors, result.bits) == (100, 100)


def test_overlap_of_eight_is_enough():
    sent = prbs.sequence(7, 10)
    assert prbs.compare(sent, sent, 2) == (0, 10, 0)


@pytest.mark.parametrize("sent, received, max_lag", [
    ([], [0, 1] * 10, 0),
    ([0, 1] * 10, [], 0),
    ([0, 1] * 10, [0, 2] * 10, 0),
    ([0, 1] * 10, [0.0, np.nan] * 10, 0),
    ([0, 1] * 10, ["0", "1"] * 10, 0),
    ([0, 1] * 10, [[0, 1]] * 10, 0),
    ([0, 3] * 10, [0, 1] * 10, 0),
    ([0, 1] * 10, [0, 1] * 10, -1),
    ([0, 1] * 5, [0, 1] * 5, 3),
    ([0, 1] * 3, [0, 1] * 10, 0),
])
def test_bad_comparison_input_raises(sent, received, max_lag):
    with pytest.raises(ValueError):
        prbs.compare(sent, received, max_lag)
