"""PRBS generators."""


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), the bits in the order they are sent."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a non-zero seven-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
