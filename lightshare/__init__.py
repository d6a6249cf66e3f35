"""Decimation, spectrum and record tools for the lightshare modulator."""

from lightshare.bitstream import (
    bits_from_levels,
    find_column,
    read_wrdata,
    sample_at_falling_edges,
)
from lightshare.decimate import sinc2_average, sinc2_filter, sinc2_weights
from lightshare.spectrum import sndr_db

__all__ = [
    "bits_from_levels",
    "find_column",
    "read_wrdata",
    "sample_at_falling_edges",
    "sinc2_average",
    "sinc2_filter",
    "sinc2_weights",
    "sndr_db",
]
