"""Per-code gain, spread between codes and memory of the stages in a bench's sequence records.

Arguments: FILE:TAG:STAGE:FIRST [...], each a wrdata record in $SIGNOFF_DIR of one stage converting
the benches' level sequence (vectors vin, vout, h, l, vsum, vcmi and the phases p1e and hold),
whose conversion FIRST (counted from 0) is the sequence's first after its opening level."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from measure import stage  # noqa: E402

LSB = 0.8 / 256
NAMES = {1: "p", 0: "z", -1: "n"}

# the sequence proper, after its opening level
EXPECTED = np.array(stage.SEQUENCE[1:])
CONVERSIONS = len(EXPECTED)


def report(path, tag, number, first):
    record = stage.read_wrdata(path)
    vin, d, vout = stage.conversions(record, "p1e", "hold", first=first)
    if len(d) < CONVERSIONS:
        raise ValueError(f"{len(d)} conversions from {first} on, {CONVERSIONS} expected")
    vin, d, vout = vin[:CONVERSIONS], d[:CONVERSIONS], vout[:CONVERSIONS]
    if np.max(np.abs(vin - EXPECTED)) > 5e-3:
        raise ValueError(f"inputs from conversion {first} on do not follow the level sequence")
    fits = stage.code_fits(vin, d, vout)
    errors = stage.gain_errors_pct(fits)
    for code, error in errors.items():
        print(f"{tag}_gain_err_{NAMES[code]}_pct = {error:.4f}")
    print(f"{tag}_gain_err_pct = {max(abs(error) for error in errors.values()):.4f}")
    print(f"{tag}_gain_spread_pct = {stage.gain_spread_pct(fits):.4f}")

    # a residue error at stage k's output reaches the converter's input divided by 2^k
    by_previous = stage.memory(vin, d, vout, fits)
    for code, mean in by_previous.items():
        print(f"{tag}_after_{NAMES[code]}_mv = {1e3 * mean:.4f}")
    print(f"{tag}_memory_lsb = {stage.memory_spread(by_previous) / 2 ** number / LSB:.4f}")

    # summing-node common mode against VCMI where the next stage samples, worst of each code
    _, _, step = stage.conversions(record | {"vout": record["vsum"] - record["vcmi"]}, "p1e", "hold", first=first)
    step = step[:CONVERSIONS]
    for code in stage.CODES:
        worst = max(abs(step[d == code]))
        print(f"{tag}_sum_cm_{NAMES[code]}_mv = {1e3 * worst:.2f}")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: stage_codes.py FILE:TAG:STAGE:FIRST [...]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for argument in sys.argv[1:]:
        try:
            name, tag, number, first = argument.split(":")
            report(folder / name, tag, int(number), int(first))
        except ValueError as error:
            sys.exit(f"{argument}: {error}")


if __name__ == "__main__":
    main()
