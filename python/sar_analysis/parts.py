"""Parts of one side of the capacitor array"""

HALVES = [weight // 2 for weight in (2, 4, 8, 16, 32, 64) for _ in "ab"]
C128_HALF = [1, 1, 2, 4, 8, 16, 32]
C256_HALF = [1, 1, 2, 4, 8, 16, 32, 64]

# units of each part, by dac index
UNITS = [1] + HALVES + C128_HALF + C128_HALF + C256_HALF + C256_HALF

# dac indices of each half of the two split capacitors
C128A = range(13, 20)
C128B = range(20, 27)
C256A = range(27, 35)
C256B = range(35, 43)

# parts at vref while sampling: the a-halves of C2 to C64 and every part of the C128 and C256 a-halves
SAMPLED_HIGH = frozenset([1, 3, 5, 7, 9, 11, *C128A, *C256A])

COUNT = len(UNITS)
TOTAL_UNITS = sum(UNITS) + 1


def name(index):
    """The designer's name of a part, such as C64b or C256a.3."""
    if index == 0:
        return "C1"
    if index < 13:
        weight = 2 ** ((index + 1) // 2)
        return f"C{weight}{'a' if index % 2 else 'b'}"
    for label, indices in (("C128a", C128A), ("C128b", C128B), ("C256a", C256A), ("C256b", C256B)):
        if index in indices:
            return f"{label}.{index - indices.start}"
    raise ValueError(f"no part has dac index {index}")


def is_reversal(index, rising):
    """A move back to the sampling state, which during a conversion is a CRS reversal."""
    return rising == (index in SAMPLED_HIGH)
