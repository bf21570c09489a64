"""PRBS-7 patterns and checking"""

from dataclasses import dataclass

import numpy as np

LENGTH = 7
PERIOD = 2**LENGTH - 1


class PrbsError(ValueError):
    pass


def generate(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1; the first seven are the seed, most significant bit first."""
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 2**LENGTH:
        raise PrbsError(f"seed must be a nonzero 7-bit state, got {seed!r}")
    if count < 0:
        raise PrbsError(f"bit count must not be negative, got {count}")
    bits = [(int(seed) >> (LENGTH - 1 - index)) & 1 for index in range(LENGTH)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count], dtype=np.int8)


def as_bits(received):
    """Received bits as an int array; anything but a nonempty run of 0 and 1 raises."""
    try:
        bits = np.asarray(received, dtype=float)
    except (TypeError, ValueError) as error:
        raise PrbsError(f"received bits are not numbers: {error}") from None
    if bits.ndim != 1 or bits.size == 0:
        raise PrbsError("received bits must be a nonempty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise PrbsError("received bits must be 0 or 1")
    return bits.astype(np.int8)


@dataclass
class Check:
    offset: int
    errors: int
    compared: int
    inverted: bool = False


def check(received, allow_inverted=False):
    """Align received bits with PRBS-7 by correlation over every phase and count the errors."""
    bits = as_bits(received)
    if bits.size < LENGTH:
        raise PrbsError(f"at least {LENGTH} bits are needed to align, got {bits.size}")

    # try every phase of one period
    reference = generate(PERIOD + bits.size)
    best = None
    for offset in range(PERIOD):
        errors = int(np.count_nonzero(bits != reference[offset:offset + bits.size]))
        candidates = [(errors, False)]
        if allow_inverted:
            candidates.append((bits.size - errors, True))
        for count, inverted in candidates:
            if best is None or count < best.errors:
                best = Check(offset, count, int(bits.size), inverted)
    return best


def self_sync_errors(received):
    """Bits that break the recurrence; one line error shows up as three."""
    bits = as_bits(received)
    if bits.size <= LENGTH:
        raise PrbsError(f"more than {LENGTH} bits are needed, got {bits.size}")
    predicted = bits[1:-6] ^ bits[:-7]
    return int(np.count_nonzero(bits[7:] != predicted))
