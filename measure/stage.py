"""One pipeline stage converting a sequence of levels: per-code gain, spread between codes, memory."""

import numpy as np

from ._checks import as_record

CODES = (-1, 0, 1)

# The benches' level sequence (V at the stage input): an opening level, then every level of each
# code once after each of the three decisions, levels unequal (d = +1: 0.145, 0.24, 0.34;
# d = 0: -0.06, 0.01, 0.06; d = -1: -0.15, -0.25, -0.335)
SEQUENCE = (0.03, 0.01, -0.25, -0.06, 0.06, 0.24, -0.15, 0.34, 0.34, 0.01, -0.335, 0.24, -0.25,
            -0.335, 0.06, -0.15, -0.15, 0.01, 0.34, 0.06, -0.06, 0.145, 0.145, -0.335, -0.25, 0.145,
            0.24, -0.06)


def read_wrdata(path):
    """{vector name: column} of an ngspice wrdata file written with one scale and vector names."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) < 3:
        raise ValueError(f"no record in {path}")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"garbled record {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"record {path}: {len(names)} names, rows of another width")
    return {name.removeprefix("v(").removesuffix(")"): table[:, i] for i, name in enumerate(names)}


def falling_edges(time, signal, level):
    """Times where signal crosses level going down, by linear interpolation."""
    time = as_record(time, 2, "time")
    signal = as_record(signal, 2, "signal")
    if signal.size != time.size:
        raise ValueError(f"{time.size} time points for {signal.size} values")
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(record, sample, hold, first=0):
    """(input, decision, residue) of each conversion in a stage's record.

    The stage samples its input at each fall of the vector `sample` and the next stage samples
    the residue at the first fall of `hold` after it; the decision is read from the held
    comparator outputs h (d = +1) and l (d = -1) at that instant. The first `first`
    conversions (warm-up) are dropped."""
    for name in ("time", "vin", "vout", "h", "l", sample, hold):
        if name not in record:
            raise ValueError(f"record has no vector {name}")
    time = record["time"]
    level = (np.max(record[sample]) + np.min(record[sample])) / 2
    sampled = falling_edges(time, record[sample], level)
    held = falling_edges(time, record[hold], level)
    rows = []
    for at in sampled:
        later = held[held > at]
        if later.size == 0:
            break
        read = later[0]
        high = np.interp(read, time, record["h"]) > level
        low = np.interp(read, time, record["l"]) > level
        if high and low:
            raise ValueError(f"both comparators high at {read:.4g} s")
        rows.append((np.interp(at, time, record["vin"]), int(high) - int(low), np.interp(read, time, record["vout"])))
    rows = rows[first:]
    if len(rows) < 2:
        raise ValueError(f"{len(rows)} conversions in the record")
    vin, d, vout = (np.array(column) for column in zip(*rows))
    return vin, d.astype(int), vout


def _checked(vin, d, vout):
    vin = as_record(vin, 2, "inputs")
    vout = as_record(vout, 2, "residues")
    d = np.asarray(d)
    if d.shape != vin.shape or vout.shape != vin.shape:
        raise ValueError(f"{vin.size} inputs, {d.size} decisions, {vout.size} residues")
    if not np.all(np.isin(d, CODES)):
        raise ValueError("decisions outside -1, 0, +1")
    return vin, d.astype(int), vout


def code_fits(vin, d, vout):
    """{code: (gain, intercept)} of a least-squares line through each code's conversions."""
    vin, d, vout = _checked(vin, d, vout)
    fits = {}
    for code in CODES:
        chosen = d == code
        if np.unique(vin[chosen]).size < 2:
            raise ValueError(f"code {code:+d} converted at fewer than two levels")
        gain, intercept = np.polyfit(vin[chosen], vout[chosen], 1)
        fits[code] = (float(gain), float(intercept))
    return fits


def gain_errors_pct(fits, ideal=2.0):
    """{code: gain error in percent of the ideal gain}."""
    return {code: 100 * (gain / ideal - 1) for code, (gain, _) in fits.items()}


def gain_spread_pct(fits, ideal=2.0):
    """Largest gain less smallest, in percent of the ideal gain."""
    gains = [gain for gain, _ in fits.values()]
    return 100 * (max(gains) - min(gains)) / ideal


def memory(vin, d, vout, fits):
    """{previous decision: mean distance of a residue from its code's line} over the conversions
    that follow that decision (each conversion after the first has one)."""
    vin, d, vout = _checked(vin, d, vout)
    line = np.array([fits[code][0] * v + fits[code][1] for v, code in zip(vin, d)])
    rest = (vout - line)[1:]
    previous = d[:-1]
    found = {}
    for code in CODES:
        if not np.any(previous == code):
            raise ValueError(f"no conversion follows a decision {code:+d}")
        found[code] = float(np.mean(rest[previous == code]))
    return found


def memory_spread(by_previous):
    """Largest mean less smallest over the previous decisions."""
    return max(by_previous.values()) - min(by_previous.values())
