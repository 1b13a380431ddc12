"""Input-referred noise of a clocked integrating comparator"""

import math

BOLTZMANN = 1.380649e-23


def integrated_sigma(density_v2_hz, t_int_s, latch_v=0.0):
    """Return the rms input noise in volts: sigma^2 = S / (2 T_int) + latch^2.

    An integrator of length T_int has the noise bandwidth 1/(2 T_int) for a
    one-sided white density S.
    """
    if density_v2_hz < 0 or t_int_s <= 0 or latch_v < 0:
        raise ValueError("density and latch noise must not be negative and T_int must be positive")
    return math.sqrt(density_v2_hz / (2.0 * t_int_s) + latch_v ** 2)


def resistor_density(ohms, celsius):
    """One-sided thermal noise density 4kTR of a resistor, in V^2/Hz."""
    return 4.0 * BOLTZMANN * (celsius + 273.15) * ohms


def worst(figures):
    """Return (name, value) of the largest figure."""
    if not figures:
        raise ValueError("no figure to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
