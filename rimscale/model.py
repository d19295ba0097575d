"""Behavioural model of the rimscale stage"""

THERMOMETER_BITS = 6


def coarse_code(word):
    """Coarse code of a thermometer word T[6:1] (bit 0 is T1): its count of ones, the k + 3 that the DAC subtracts."""
    if not 0 <= word < 1 << THERMOMETER_BITS:
        raise ValueError(f"thermometer word {word} is outside 0..{(1 << THERMOMETER_BITS) - 1}")
    return bin(word).count("1")
