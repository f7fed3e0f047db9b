"""Select patterns that a seed gives, computed bit by bit.

The logic steps a 16-bit Fibonacci LFSR (x^16 + x^14 + x^13 + x^11 + 1) sixteen
times per measurement in one leap-forward update. Here we take the same sixteen
steps one at a time, so the two can be compared.
"""

WIDTH = 16
TAPS = (15, 13, 12, 10)
MASK = (1 << WIDTH) - 1


def load(seed):
    """State loaded at the start of a frame; the all-zero state would lock."""
    seed &= MASK
    return seed if seed else 1


def step(state):
    feedback = 0
    for tap in TAPS:
        feedback ^= (state >> tap) & 1
    return ((state << 1) & MASK) | feedback


def rows(seed, count):
    """Select words of the first `count` measurements of a pass.

    Bit i of a word selects pixel i. Measurement k uses the state after
    16 (k + 1) single steps from the loaded seed.
    """
    state = load(seed)
    words = []
    for _ in range(count):
        for _ in range(WIDTH):
            state = step(state)
        words.append(state)
    return words


def selected(word):
    return [bit for bit in range(WIDTH) if (word >> bit) & 1]
