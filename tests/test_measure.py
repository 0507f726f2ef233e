"""Known-answer tests of the measurements."""

import math

import numpy as np
import pytest

import measure

N = 128
BIN = 61


def tone(amplitude, k, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def test_sndr_one_harmonic():
    # third harmonic of bin 61 folds to bin 55; DC is ignored
    x = tone(1.0, BIN) + tone(0.01, 3 * BIN % N, phase=1.1) + 5.0
    assert measure.sndr_db(x) == pytest.approx(40.0, abs=1e-6)
    assert measure.sfdr_db(x) == pytest.approx(40.0, abs=1e-6)


def test_sndr_two_harmonics():
    x = tone(0.8, BIN) + tone(0.008, 17) + tone(0.004, 40)
    expected = 10 * math.log10(0.8 ** 2 / (0.008 ** 2 + 0.004 ** 2))
    assert measure.sndr_db(x) == pytest.approx(expected, abs=0.01)
    assert measure.sfdr_db(x) == pytest.approx(40.0, abs=1e-6)


def test_sndr_nyquist_noise():
    # alternating +-c has power c^2 in the Nyquist bin alone
    c = 0.01
    x = tone(1.0, BIN) + c * (-1.0) ** np.arange(N)
    assert measure.sndr_db(x) == pytest.approx(10 * math.log10(0.5 / c ** 2), abs=1e-6)


def test_sndr_given_bin():
    x = tone(1.0, BIN) + tone(0.1, 20)
    assert measure.sndr_db(x, signal_bin=BIN) == pytest.approx(20.0, abs=1e-6)
    assert measure.sndr_db(x, signal_bin=20) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("big, small", [(17, 40), (40, 17)])
def test_sfdr_picks_largest_spur_in_either_order(big, small):
    x = tone(1.0, BIN) + tone(0.02, big) + tone(0.005, small)
    assert measure.sfdr_db(x) == pytest.approx(20 * math.log10(1 / 0.02), abs=1e-6)


def test_sndr_white_quantisation():
    # 10-bit quantised coherent sine with a prime bin: close to 6.02 N + 1.76 dB
    n = 4096
    x = np.round(511.5 * np.sin(2 * np.pi * 1021 * np.arange(n) / n + 0.1) + 0.37)
    assert measure.sndr_db(x) == pytest.approx(6.02 * 10 + 1.76, abs=0.2)


@pytest.mark.parametrize("bad", [None, [], [1.0] * 5, [0.0, float("nan")] * 20,
                                 [0.0, float("inf")] * 20, "garbled", [[1.0, 2.0]] * 20])
def test_spectrum_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        measure.sndr_db(bad)
    with pytest.raises(ValueError):
        measure.sfdr_db(bad)


@pytest.mark.parametrize("bin_", [0, N // 2 + 1, -3, 61.5])
def test_bad_signal_bin(bin_):
    with pytest.raises(ValueError):
        measure.sndr_db(tone(1.0, BIN), signal_bin=bin_)


def residuals(y, x):
    """Least-squares residuals from the textbook formulas."""
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return [b - (my + slope * (a - mx)) for a, b in zip(x, y)]


@pytest.mark.parametrize("outlier", [1.3, -1.3])
def test_line_deviation_one_outlier(outlier):
    n, j = 64, 20
    x = list(range(n))
    y = [0.37 * a + 12.0 for a in x]
    y[j] += outlier
    # residual of the outlier is outlier * (1 - leverage)
    leverage = 1 / n + (j - (n - 1) / 2) ** 2 / sum((a - (n - 1) / 2) ** 2 for a in x)
    expected = abs(outlier) * (1 - leverage)
    assert measure.line_deviation(y) == pytest.approx(expected, abs=1e-9)
    assert 1.2 < expected < 1.3


@pytest.mark.parametrize("first, second", [(0.9, -1.2), (-1.2, 0.9)])
def test_line_deviation_worst_of_two(first, second):
    x = [0.5 * i for i in range(40)]
    y = [2.0 * a - 3.0 for a in x]
    y[5] += first
    y[30] += second
    expected = max(abs(r) for r in residuals(y, x))
    assert measure.line_deviation(y, x) == pytest.approx(expected, abs=1e-9)
    assert expected > 1.0


def test_line_deviation_exact_line():
    assert measure.line_deviation([3.0 + 0.25 * i for i in range(10)]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bow", [0.5, -0.7])
def test_inl_endpoint_bow(bow):
    n = 65
    y = [i + bow * math.sin(math.pi * i / (n - 1)) for i in range(n)]
    assert measure.inl_lsb(y) == pytest.approx(abs(bow), abs=1e-9)
    assert measure.inl_lsb(y, method="best-fit") < abs(bow)


def test_inl_endpoint_step_in_either_order():
    y = [float(i) for i in range(20)]
    y[4] += 0.8
    y[15] -= 0.3
    assert measure.inl_lsb(y) == pytest.approx(0.8, abs=1e-9)
    assert measure.inl_lsb(y[::-1]) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("bad", [None, [], [1.0, 2.0], [1.0, float("nan"), 3.0], "abc"])
def test_linearity_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        measure.line_deviation(bad)
    with pytest.raises(ValueError):
        measure.inl_lsb(bad)


def test_linearity_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        measure.line_deviation([1.0, 2.0, 3.0], x=[1.0, 2.0])
    with pytest.raises(ValueError):
        measure.line_deviation([1.0, 2.0, 3.0], x=[1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        measure.inl_lsb([1.0, 2.0, 3.0], method="sideways")


# offset, gain and clipping of a ramp
LSB = 0.8 / 256


@pytest.mark.parametrize("offset, gain", [(5e-3, 0.98), (-7e-3, 1.03)])
def test_ramp_offset_gain_known(offset, gain):
    x = [-0.38 + 0.76 * i / 63 for i in range(64)]
    codes = [128 + gain * (v + offset) / LSB for v in x]
    found_offset, found_gain = measure.ramp_offset_gain(codes, x, LSB)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    assert found_gain == pytest.approx(gain, abs=1e-9)


def test_ramp_offset_gain_sign_follows_a_falling_ramp():
    x = [-0.38 + 0.76 * i / 63 for i in range(64)]
    codes = [128 - (v + 2e-3) / LSB for v in x]
    found_offset, found_gain = measure.ramp_offset_gain(codes, x, LSB)
    assert found_offset == pytest.approx(2e-3, abs=1e-9)
    assert found_gain == pytest.approx(-1.0, abs=1e-9)


def test_ramp_offset_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.ramp_offset_gain([128.0, 128.0, 128.0], [0.0, 0.1, 0.2], LSB)
    with pytest.raises(ValueError):
        measure.ramp_offset_gain([1.0, 2.0, 3.0], [0.0, 0.1, 0.2], 0)
    with pytest.raises(ValueError):
        measure.ramp_offset_gain(None, [0.0, 0.1, 0.2], LSB)


def test_clipped_counts_both_ends():
    assert measure.clipped([0.0, 3.0, 255.75, 100.0, -1.0, 256.0], 0, 255.75) == 4
    assert measure.clipped([0.25, 255.5], 0, 255.75) == 0
    with pytest.raises(ValueError):
        measure.clipped([1.0], 5, 5)
    with pytest.raises(ValueError):
        measure.clipped([], 0, 255.75)


# common mode at chosen instants
def test_worst_deviation_picks_the_largest_in_either_order():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.60, 0.62, 0.55, 0.61, 0.60]
    assert measure.worst_deviation(time, signal, 0.6, [1.0, 2.0]) == pytest.approx(0.05, abs=1e-12)
    assert measure.worst_deviation(time, signal, 0.6, [2.0, 1.0]) == pytest.approx(0.05, abs=1e-12)
    assert measure.worst_deviation(time, signal, 0.6, [1.0, 3.0]) == pytest.approx(0.02, abs=1e-12)


def test_worst_deviation_interpolates_against_a_moving_reference():
    time = [0.0, 2.0]
    signal = [0.5, 0.7]
    reference = [0.6, 0.6]
    assert measure.worst_deviation(time, signal, reference, [1.5]) == pytest.approx(0.05, abs=1e-12)


def test_worst_deviation_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst_deviation([0.0, 1.0], [0.6, 0.6], 0.6, [2.0])
    with pytest.raises(ValueError):
        measure.worst_deviation([1.0, 0.0], [0.6, 0.6], 0.6, [0.5])
    with pytest.raises(ValueError):
        measure.worst_deviation([0.0, 1.0, 2.0], [0.6, 0.6], 0.6, [0.5])
    with pytest.raises(ValueError):
        measure.worst_deviation(None, [0.6, 0.6], 0.6, [0.5])
