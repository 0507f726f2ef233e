"""SNDR and SFDR of a coherently sampled sine, rectangular window."""

import numpy as np

from ._checks import as_record

MINIMUM = 16


def _power(samples):
    """One-sided power per bin, DC to Nyquist, in units of the sample variance."""
    x = as_record(samples, MINIMUM)
    n = x.size
    power = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def _signal(power, signal_bin):
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not isinstance(signal_bin, (int, np.integer)) or not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin!r} outside 1..{power.size - 1}")
    if power[signal_bin] <= 0:
        raise ValueError("no signal in the signal bin")
    return int(signal_bin)


def sndr_db(samples, signal_bin=None):
    """Signal power over everything else except DC; the signal is one bin (coherent record)."""
    power = _power(samples)
    k = _signal(power, signal_bin)
    rest = power[1:].sum() - power[k]
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10 * np.log10(power[k] / rest))


def sfdr_db(samples, signal_bin=None):
    """Signal power over the largest other bin except DC."""
    power = _power(samples)
    k = _signal(power, signal_bin)
    spurs = np.delete(power[1:], k - 1)
    if spurs.max() <= 0:
        raise ValueError("no spur in the record")
    return float(10 * np.log10(power[k] / spurs.max()))
