# ==============================================================================================
# prbs.py: PRBS7, PRBS15 and the stress pattern
# ==============================================================================================
"""PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) and the 64-ones / 64-zeros stress pattern.

usage: from prbs import prbs7, prbs15, stress64
"""


def prbs7(nbits, seed=0x7F):
    """List of nbits PRBS7 bits (0/1).

    Fibonacci form: the first seven bits are the seed, most significant bit first; after them
    b[k] = b[k-7] xor b[k-6]. The period is 127 for any nonzero seed (0x7F by default: seven
    ones, then 0000001...).
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1..0x7F, got {seed:#x}")
    if nbits < 0:
        raise ValueError(f"number of bits must be >= 0, got {nbits}")
    state = seed                                # bit 6 is the next bit out
    bits = []
    for _ in range(nbits):
        bits.append((state >> 6) & 1)
        new = ((state >> 6) ^ (state >> 5)) & 1  # taps x^7 and x^6
        state = ((state << 1) | new) & 0x7F
    return bits


def prbs15(nbits, seed=0x7FFF):
    """List of nbits PRBS15 bits (0/1): b[k] = b[k-15] xor b[k-14], period 32767."""
    if not 0 < seed < 0x8000:
        raise ValueError(f"PRBS15 seed must be 1..0x7FFF, got {seed:#x}")
    if nbits < 0:
        raise ValueError(f"number of bits must be >= 0, got {nbits}")
    state = seed                                  # bit 14 is the next bit out
    bits = []
    for _ in range(nbits):
        bits.append((state >> 14) & 1)
        new = ((state >> 14) ^ (state >> 13)) & 1  # taps x^15 and x^14
        state = ((state << 1) | new) & 0x7FFF
    return bits


def stress64(leadin_bits, after_bits, seed=0x7F):
    """PRBS7 lead-in, 64 ones, 64 zeros, then the PRBS7 resumed where the lead-in stopped."""
    if leadin_bits < 0 or after_bits < 0:
        raise ValueError("lead-in and after bits must be >= 0")
    p = prbs7(leadin_bits + after_bits, seed)
    return p[:leadin_bits] + [1] * 64 + [0] * 64 + p[leadin_bits:]
