# ==============================================================================================
# prbs.py: PRBS7, PRBS15 and the stress pattern
# ==============================================================================================
"""PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) and the 64-ones / 64-zeros stress pattern.

usage: from prbs import prbs7, prbs15, stress64
"""


def lfsr(order, nbits, seed, name):
    """nbits of the Fibonacci LFSR x^order + x^(order-1) + 1, the seed first, MSB first."""
    top = (1 << order) - 1
    if not 0 < seed <= top:
        raise ValueError(f"{name} seed must be 1..{top:#x}, got {seed:#x}")
    if nbits < 0:
        raise ValueError(f"number of bits must be >= 0, got {nbits}")
    state = seed                                  # the top bit is the next bit out
    bits = []
    for _ in range(nbits):
        bits.append((state >> (order - 1)) & 1)
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & top
    return bits


def prbs7(nbits, seed=0x7F):
    """List of nbits PRBS7 bits (0/1).

    Fibonacci form: the first seven bits are the seed, most significant bit first; after them
    b[k] = b[k-7] xor b[k-6]. The period is 127 for any nonzero seed (0x7F by default: seven
    ones, then 0000001...).
    """
    return lfsr(7, nbits, seed, "PRBS7")


def prbs15(nbits, seed=0x7FFF):
    """List of nbits PRBS15 bits (0/1): b[k] = b[k-15] xor b[k-14], period 32767."""
    return lfsr(15, nbits, seed, "PRBS15")


def stress64(leadin_bits, after_bits, seed=0x7F):
    """PRBS7 lead-in, 64 ones, 64 zeros, then the PRBS7 resumed where the lead-in stopped."""
    if leadin_bits < 0 or after_bits < 0:
        raise ValueError("lead-in and after bits must be >= 0")
    p = prbs7(leadin_bits + after_bits, seed)
    return p[:leadin_bits] + [1] * 64 + [0] * 64 + p[leadin_bits:]
