"""Sinc-squared average of a single-bit stream."""

import numpy as np

DECIMATION = 128
TAPS = 2 * DECIMATION - 1


def sinc2_weights():
    """Triangular weights of two cascaded 128-sample averages (255 taps, sum 1)."""
    k = np.arange(TAPS)
    return (DECIMATION - np.abs(k - (DECIMATION - 1))) / DECIMATION**2


def as_bipolar(values):
    """Return a float array of +-1 from bits given as +-1 or as 0/1."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"bits must be a 1-D sequence, got shape {array.shape}")
    if np.all((array == 1.0) | (array == -1.0)):
        return array
    if np.all((array == 0.0) | (array == 1.0)):
        return 2.0 * array - 1.0
    bad = np.flatnonzero(~np.isin(array, (-1.0, 0.0, 1.0)))
    index = int(bad[0]) if bad.size else 0
    raise ValueError(
        f"bits must be all +-1 or all 0/1, found {array[index]!r} at index {index}"
        if bad.size
        else "bits mix the +-1 and 0/1 conventions"
    )


def sinc2_average(values):
    """Sinc-squared average of the last 255 bits of a sequence."""
    bits = as_bipolar(values)
    if bits.size < TAPS:
        raise ValueError(f"sinc2 average needs {TAPS} bits, got {bits.size}")
    return float(np.dot(sinc2_weights(), bits[-TAPS:]))


def sinc2_filter(values):
    """Sinc-squared output for every complete window.

    Element i covers values[i:i + 255] and belongs to sample i + 127.
    """
    bits = as_bipolar(values)
    if bits.size < TAPS:
        raise ValueError(f"sinc2 filter needs at least {TAPS} bits, got {bits.size}")
    return np.convolve(bits, sinc2_weights(), mode="valid")
