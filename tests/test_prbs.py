"""PRBS-7 tests"""

import numpy as np
import pytest

from wasatch import prbs


def test_sequence_recurrence_and_period():
    print("PRBS-7 from seed 0x7f: recurrence, period, balance")
    bits = prbs.generate(300)
    assert list(bits[:7]) == [1] * 7
    assert list(bits[7:14]) == [0, 0, 0, 0, 0, 0, 1]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_seed_sets_first_bits():
    print("seed 0x45 gives its bits first, most significant first")
    assert list(prbs.generate(7, seed=0x45)) == [1, 0, 0, 0, 1, 0, 1]
    for bad in (0, 128, -1, 1.5):
        with pytest.raises(prbs.PrbsError):
            prbs.generate(10, seed=bad)


def test_check_finds_offset_and_counts_planted_errors():
    print("alignment by correlation with three planted errors")
    bits = prbs.generate(400, seed=0x2B)
    reference = prbs.generate(400)
    start = int(np.flatnonzero([np.array_equal(reference[k:k + 20], bits[:20]) for k in range(127)])[0])
    received = bits[40:240].copy()
    received[[0, 3, 150]] ^= 1
    result = prbs.check(received)
    assert (result.offset, result.errors, result.compared) == ((start + 40) % 127, 3, 200)
    assert not result.inverted


def test_check_inverted_only_when_allowed():
    print("inverted stream: all wrong unless inversion is allowed")
    received = 1 - prbs.generate(100)[9:90]
    assert prbs.check(received).errors > 20
    result = prbs.check(received, allow_inverted=True)
    assert (result.offset, result.errors, result.inverted) == (9, 0, True)


def test_self_sync_triples_an_error():
    print("self-synchronising check counts one line error three times")
    received = prbs.generate(60)
    assert prbs.self_sync_errors(received) == 0
    received[20] ^= 1
    assert prbs.self_sync_errors(received) == 3


@pytest.mark.parametrize("bad", [[], [0, 1, 0], [0, 1, 2, 1, 0, 1, 1, 0], ["a"] * 8, [[0, 1]] * 8])
def test_garbled_input_raises(bad):
    print(f"garbled input {bad!r:.30} raises")
    with pytest.raises(prbs.PrbsError):
        prbs.check(bad)
