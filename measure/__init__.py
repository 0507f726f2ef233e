"""Converter measurements: spectrum (SNDR, SFDR) and linearity (line fit, INL)."""

from .spectrum import sndr_db, sfdr_db
from .linearity import line_deviation, inl_lsb

__all__ = ["sndr_db", "sfdr_db", "line_deviation", "inl_lsb"]
