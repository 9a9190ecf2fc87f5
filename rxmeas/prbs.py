"""Pseudo-random bit sequences from Fibonacci LFSRs, seeded with all ones."""


def prbs(order, count, taps=None):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1)."""
    taps = taps or {7: (7, 6), 31: (31, 28)}[order]
    state = (1 << order) - 1
    bits = []
    for _ in range(count):
        new = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        bits.append(new)
        state = ((state << 1) | new) & ((1 << order) - 1)
    return bits


def prbs7_with_preamble(preamble=16):
    """One PRBS7 period preceded by its own last bits, so the first measured bit has a true history."""
    period = prbs(7, 127)
    return period[-preamble:] + period
