"""Capture schedule and level table."""

import math

import pytest

from sarvessa import schedule as S


def test_level_counts_and_order():
    stages = [stage for stage, _, _ in S.LEVELS]
    assert stages == [3] * 28 + [2] * 16 + [1] * 16
    assert S.CONVERSIONS == 180


@pytest.mark.parametrize("stage, low, high", [(1, 0.120, 0.180), (2, 0.0510, 0.1037),
                                              (3, 0.0210, 0.0589)])
def test_levels_inside_their_spans(stage, low, high):
    volts = [v for s, _, v in S.LEVELS if s == stage]
    assert all(low < v < high for v in volts)
    assert volts == sorted(volts)
    assert volts[0] - low == pytest.approx(high - volts[-1])


def test_stage1_span_is_the_two_mode_interval():
    assert S.stage_window_volts(1) == pytest.approx((0.3 * S.VREF, 0.45 * S.VREF))


@pytest.mark.parametrize("stage", [2, 3])
def test_window_in_code_units(stage):
    scale = 128 / 2 ** (stage - 1)
    assert S.WINDOW[stage] == (math.ceil(0.3 * scale), math.floor(0.45 * scale))


@pytest.mark.parametrize("gain", [1.9, 2.0])
@pytest.mark.parametrize("offset", [-9e-3, 9e-3])
def test_stage3_levels_in_window_at_extremes(gain, offset):
    inside = [v for s, _, v in S.LEVELS
              if s == 3 and 0.120 <= (v + offset) * gain ** 2 <= 0.180]
    assert len(inside) >= 8


@pytest.mark.parametrize("gain", [1.9, 2.0])
@pytest.mark.parametrize("offset", [-9e-3, 9e-3])
def test_stage2_levels_in_window_at_extremes(gain, offset):
    inside = [v for s, _, v in S.LEVELS if s == 2 and 0.120 <= (v + offset) * gain <= 0.180]
    assert len(inside) >= 8


def test_conversion_cycles():
    assert S.conversion_cycle(0, S.GUARD, 100) == 103
    assert S.conversion_cycle(59, S.TIMES2, 100) == 100 + 3 + 179
    assert S.conversion(0) == (0, 3, S.GUARD)
    assert S.conversion(85) == (28, 2, S.PLUS)
    assert S.conversion(179) == (59, 1, S.TIMES2)
    with pytest.raises(ValueError):
        S.conversion(180)
    with pytest.raises(ValueError):
        S.conversion(-1)


def test_level_change_inside_the_guard():
    c0 = 10
    old, new = S.LEVELS[4][2], S.LEVELS[5][2]
    guard = S.conversion_cycle(5, S.GUARD, c0)
    assert S.level_volts(guard, c0, change="early") == new
    assert S.level_volts(guard, c0, change="late") == old
    assert S.level_volts(guard, c0) == pytest.approx(0.5 * (old + new))
    assert S.level_volts(guard + 1, c0, change="late") == new
    assert S.level_volts(guard - 1, c0, change="early") == old
    assert S.level_volts(c0 + 2, c0, before=-0.1) == -0.1
