"""Distance of a transfer from a straight line: best-fit line deviation and INL."""

import numpy as np

from ._checks import as_record

MINIMUM = 3


def _inputs(codes, x):
    y = as_record(codes, MINIMUM, "codes")
    if x is None:
        return np.arange(y.size, dtype=float), y
    x = as_record(x, MINIMUM, "x")
    if x.size != y.size:
        raise ValueError(f"{x.size} inputs for {y.size} codes")
    if np.ptp(x) == 0:
        raise ValueError("inputs do not vary")
    return x, y


def line_deviation(codes, x=None):
    """Largest |code - least-squares line| (LSB when the codes are in LSB)."""
    x, y = _inputs(codes, x)
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept))))


def inl_lsb(codes, x=None, method="endpoint"):
    """Peak |INL| of a transfer sampled at inputs x (a ramp by default), in LSB of the codes.

    method "endpoint": distance from the line through the first and last points;
    "best-fit": distance from the least-squares line (the same as line_deviation)."""
    x, y = _inputs(codes, x)
    if method == "best-fit":
        return line_deviation(y, x)
    if method != "endpoint":
        raise ValueError(f"unknown INL method {method!r}")
    if x[-1] == x[0]:
        raise ValueError("end points at the same input")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def ramp_offset_gain(codes, x, lsb, mid_code=128):
    """Input-referred offset (the units of x) and gain (output LSB per input LSB) of a ramp's line fit.

    A code that reads mid_code + gain*(x + offset)/lsb gives back offset and gain."""
    if not lsb > 0:
        raise ValueError(f"lsb {lsb!r} must be positive")
    x, y = _inputs(codes, x)
    if np.ptp(y) == 0:
        raise ValueError("codes do not follow the input")
    slope, intercept = np.polyfit(x, y, 1)
    return float((intercept - mid_code) / slope), float(slope * lsb)


def clipped(codes, low, high):
    """Count of codes at or beyond either end of the output range."""
    y = as_record(codes, 1, "codes")
    if not low < high:
        raise ValueError(f"range {low}..{high} is empty")
    return int(np.sum((y <= low) | (y >= high)))
