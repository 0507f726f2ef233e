"""Known answers of the tolerance study's weight comparison, on pairs written out by hand."""

import pytest

from sarvessa import tolerance as T
from sarvessa.replay import RecordError

R = 255 / 256                     # one LMS update keeps 255/256 of the error


def conv(d, flash):
    return (tuple(d), flash)


def pairs():
    """Stage 3 pairs with a back-end difference of 15 LSB, stage 2 of W3 + 16, stage 1 of W2 + 16."""
    p3 = [(conv((0, 0, 1, 0, 0, 0), 0), conv((0, 0, 0, 1, 1, 1), 1))] * 8
    p2 = [(conv((0, 1, 0, 0, 0, 0), 0), conv((0, 0, 1, 1, 1, 1), 2))] * 8
    p1 = [(conv((1, 0, 0, 0, 0, 0), 0), conv((0, 1, 0, 1, 1, 1), 2))] * 16
    return {1: list(p1), 2: list(p2), 3: list(p3)}


def test_weights_known_answer():
    w1, w2, w3 = T.weights(pairs())
    # each LMS starts from twice the next weight and keeps R**2048 of its first error
    e3 = 15 + (16 - 15) * R ** 2048
    e2 = (e3 + 16) + (2 * e3 - (e3 + 16)) * R ** 2048
    e1 = (e2 + 16) + (2 * e2 - (e2 + 16)) * R ** 2048
    assert w3 == pytest.approx(e3, abs=2e-3)
    assert w2 == pytest.approx(e2, abs=2e-3)
    assert w1 == pytest.approx(e1, abs=2e-3)


def test_flash_step_is_one_pair_share():
    # the last pair of the cycle of 16 is updated last: its share is the sum of the update
    # weights (1/256) R**(16 m); the first pair's is R**15 of that
    last = (1 / 256) * (1 - R ** 2048) / (1 - R ** 16)
    low, high = T.flash_steps(pairs(), 1)
    assert high == pytest.approx(last, abs=1e-3)
    assert low == pytest.approx(R ** 15 * last, abs=1e-3)
    low3, high3 = T.flash_steps(pairs(), 3)
    assert high3 == pytest.approx((1 / 256) * (1 - R ** 2048) / (1 - R ** 8), abs=1e-3)


def test_flash_change_moves_the_weight_the_right_way():
    base = T.weights(pairs())[0]
    up = pairs()
    up[1][15] = (up[1][15][0], conv((0, 1, 0, 1, 1, 1), 3))      # times2 one LSB higher
    down = pairs()
    down[1][15] = (conv((1, 0, 0, 0, 0, 0), 1), down[1][15][1])  # forced one LSB higher
    assert T.weights(up)[0] > base + 0.06
    assert T.weights(down)[0] < base - 0.06


def test_differing_counts_conversions():
    a, b = pairs(), pairs()
    assert T.differing(a, b, 1) == 0
    b[1][3] = (conv((1, 0, 0, 0, 0, 0), 1), b[1][3][1])
    b[1][9] = (conv((1, 0, 0, 0, 0, 0), 1), conv((0, 1, 0, 1, 1, 0), 2))
    assert T.differing(a, b, 1) == 3
    assert T.differing(b, a, 1) == 3
    b[2].pop()
    with pytest.raises(ValueError):
        T.differing(a, b, 2)


def test_missing_and_unfinished_records_fail(tmp_path):
    with pytest.raises(RecordError):
        T.kept_pairs(tmp_path / "missing.rec")
    short = tmp_path / "short.rec"
    short.write_text("# header\nP 0.000 0000000000000000000 xxxxxxxxxxxxxxxxxx\n"
                     "N 25.000 0100000000000000000 xxxxxxxxxxxxxxxxxx\n")
    with pytest.raises(RecordError):
        T.kept_pairs(short)
    garbled = tmp_path / "garbled.rec"
    garbled.write_text("P 0.000 00000 xx\n")
    with pytest.raises(RecordError):
        T.kept_pairs(garbled)
    assert T.main([str(short), str(short)]) == 2
