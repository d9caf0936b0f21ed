"""PRBS7 pattern of the link bench's data source."""


def prbs7(seed=0x7F):
    """One period of x^7 + x^6 + 1, emitting each feedback bit."""
    state = seed
    bits = []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
