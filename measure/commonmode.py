"""Common-mode levels read from a transient at chosen instants."""

import numpy as np

from ._checks import as_record


def worst_deviation(time, signal, reference, instants):
    """Largest |signal - reference| at the instants, each read by linear interpolation."""
    time = as_record(time, 2, "time")
    signal = as_record(signal, 2, "signal")
    reference = np.broadcast_to(np.asarray(reference, dtype=float), signal.shape)
    instants = as_record(instants, 1, "instants")
    if signal.size != time.size or reference.size != time.size:
        raise ValueError(f"{time.size} time points for {signal.size} values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time does not increase")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("instants outside the record")
    difference = np.interp(instants, time, signal - reference)
    return float(np.max(np.abs(difference)))
