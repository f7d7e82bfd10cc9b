"""PRBS7 generator."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, first bit first."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    if count < 0:
        raise ValueError("bit count must not be negative")

    bits = []
    for _ in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
