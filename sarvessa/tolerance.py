"""Weights of two convert runs compared decision by decision: the tolerance study's W figures.

The calibrated weight of stage k is close to the mean, over its kept pairs, of the difference
between the two conversions of a pair; one decision of a later stage or of the flash that comes
out the other way in one captured conversion moves that difference by about one LSB and the
weight by about 1/16 LSB (stage 1, 16 pairs) or 1/8 LSB (stages 2 and 3, 8 pairs). This module
reads the kept pairs from two d_cosim records with the logic's cycle model, counts the captured
conversions whose decisions differ, and prints the weight step that one flash LSB makes in each
stage, so that a W difference between two runs can be read as a number of decisions.
"""

import argparse
import sys

from . import logic_model as M
from .replay import IN_BITS, RecordError, read_record

ENGINE = 4                       # logic_model's ENGINE state: the kept pairs are complete


def kept_pairs(path):
    """{stage: [(plus, times2), ...]} as the logic keeps them, from a d_cosim record."""
    digital = M.Digital()
    for edge, _, inputs, _ in read_record(path):
        if any(c not in "01" for c in inputs):
            continue
        bits = [int(c) for c in inputs]
        cal, speed = bits[2], bits[3]
        h = {k: bits[2 + 2 * k] for k in range(1, 7)}
        l = {k: bits[3 + 2 * k] for k in range(1, 7)}
        flash = tuple(bits[IN_BITS - 3:])
        if not bits[1]:
            digital.reset()
        elif edge == "P":
            digital.posedge(cal, speed, h, l, flash)
        else:
            digital.negedge(h, l)
        if digital.state == ENGINE:
            return {k: list(v) for k, v in digital.kept.items()}
    raise RecordError(f"{path}: the capture never completes (no engine start in the record)")


def weights(pairs):
    """(W1, W2, W3) in LSB from kept pairs, by the logic's own LMS arithmetic."""
    return tuple(w / 2 ** 18 for w in M.calibrate(pairs))


def flash_steps(pairs, stage):
    """|change of W_stage| for each one-LSB change of the flash code in one captured conversion
    of a kept pair of that stage: (smallest, largest) in LSB."""
    base = weights(pairs)[stage - 1]
    steps = []
    for i, pair in enumerate(pairs[stage]):
        for which in (0, 1):
            dec, flash = pair[which]
            for delta in (-1, 1):
                if not 0 <= flash + delta <= 3:
                    continue
                moved = {k: list(v) for k, v in pairs.items()}
                changed = list(pair)
                changed[which] = (dec, flash + delta)
                moved[stage][i] = tuple(changed)
                steps.append(abs(weights(moved)[stage - 1] - base))
    if not steps:
        raise ValueError(f"stage {stage}: no kept pair to move")
    return min(steps), max(steps)


def differing(pairs_a, pairs_b, stage):
    """Captured conversions of a stage's kept pairs whose decisions or flash code differ."""
    a, b = pairs_a[stage], pairs_b[stage]
    if len(a) != len(b):
        raise ValueError(f"stage {stage}: {len(a)} kept pairs against {len(b)}")
    return sum(x != y for pa, pb in zip(a, b) for x, y in zip(pa, pb))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first", help="record of the run as set")
    parser.add_argument("second", help="record of the run with every tolerance halved")
    args = parser.parse_args(argv)
    try:
        a, b = kept_pairs(args.first), kept_pairs(args.second)
        wa, wb = weights(a), weights(b)
        for stage in (1, 2, 3):
            low, high = flash_steps(a, stage)
            print(f"stage {stage}: W {wa[stage - 1]:.3f} / {wb[stage - 1]:.3f}, "
                  f"difference {wb[stage - 1] - wa[stage - 1]:+.3f} LSB; "
                  f"captured conversions that differ {differing(a, b, stage)} of {2 * len(a[stage])}; "
                  f"one flash LSB in one of them moves W{stage} by {low:.4f}-{high:.4f} LSB")
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
