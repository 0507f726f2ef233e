"""Converter measurements: spectrum (SNDR, SFDR) and linearity (line fit, INL, offset and gain), common mode."""

from .spectrum import sndr_db, sfdr_db
from .linearity import line_deviation, inl_lsb, ramp_offset_gain, clipped
from .commonmode import worst_deviation

__all__ = ["sndr_db", "sfdr_db", "line_deviation", "inl_lsb", "ramp_offset_gain", "clipped", "worst_deviation"]
