"""Harmonics of a coherently sampled sine"""

import cmath
import math


def bin_of(harmonic, cycles, count):
    """Return the DFT bin that a harmonic folds into."""
    folded = (harmonic * cycles) % count
    return min(folded, count - folded)


def harmonics(samples, cycles, full_scale=1.0):
    """Return the fundamental's peak amplitude, HD2 and HD3 in dBFS, and the largest distance from the fundamental.

    The record must hold exactly `cycles` periods, so every tone falls on a bin.
    """
    count = len(samples)
    if count < 8 or not 0 < cycles < count / 2:
        raise ValueError("a harmonic analysis needs eight or more samples and fewer than count/2 cycles")
    if math.gcd(cycles, count) != 1:
        raise ValueError("cycles and samples must share no factor, so every phase is sampled once")

    def tone(index):
        return sum(value * cmath.exp(-2j * math.pi * index * n / count) for n, value in enumerate(samples)) * 2 / count

    fundamental = tone(cycles)
    mean = sum(samples) / count
    line = [mean + (fundamental * cmath.exp(2j * math.pi * cycles * n / count)).real for n in range(count)]

    def dbfs(amplitude):
        return 20 * math.log10(max(amplitude, 1e-12) / full_scale)

    return {
        "fundamental_v": abs(fundamental),
        "hd2_dbfs": dbfs(abs(tone(bin_of(2, cycles, count)))),
        "hd3_dbfs": dbfs(abs(tone(bin_of(3, cycles, count)))),
        "residual_mv": 1e3 * max(abs(value - fit) for value, fit in zip(samples, line)),
    }
