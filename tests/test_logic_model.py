"""Reference arithmetic of the logic: correction, pair selection, LMS, sequencing."""

import pytest

from sarvessa import logic_model as M
from sarvessa import schedule as S
from sarvessa.pipeline_model import Pipeline
from sarvessa.stimulus import Run

NOM = M.working(M.NOMINAL18[1], M.NOMINAL18[2], M.NOMINAL18[3])


def test_round10_to_nearest():
    assert M.round10(64 << 18) == 64 << 10
    assert M.round10((5 << 8) + 127) == 5
    assert M.round10((5 << 8) + 128) == 6
    assert M.round10(-(5 << 8) - 129) == -6


def test_code_of_nominal_decisions():
    # all +1 and F = 3 is the top code 255; all -1 and F = 0 the bottom code 0
    assert M.x_code((1,) * 6, 3, NOM) == 255 << 10
    assert M.x_code((-1,) * 6, 0, NOM) == 0
    assert M.dout(M.x_code((1,) * 6, 3, NOM)) == 1020
    assert M.x_code((0,) * 6, 1, NOM) == 127 << 10


def test_dout_rounds_and_clips():
    assert M.dout(100 << 10) == 400
    assert M.dout((100 << 10) + 127) == 400
    assert M.dout((100 << 10) + 128) == 401
    assert M.dout(-1) == 0
    assert M.dout(-(50 << 10)) == 0
    assert M.dout(256 << 10) == 1023
    assert M.dout(255 << 10) == 1020


def test_window_and_clipping():
    # stage 3 x2 code 140 = 128 + 12: inside; 8 + 4 + F + 126 with F = 2 -> 140
    assert M.in_window((0, 0, 0, 1, 1, 0), 2, 3)
    assert not M.in_window((0, 0, 0, 1, 1, 1), 3, 3)
    assert M.clipped((0, 0, 0, 1, 1, 1), 3, 3)
    assert M.clipped((0, 0, 0, -1, -1, -1), 0, 3)
    assert not M.clipped((0, 0, 0, -1, -1, -1), 1, 3)
    assert not M.clipped((0, 0, 0, 1, 1, 1), 3, 2)


def test_lms_reaches_the_pair_difference():
    # plus sums W3 + 4 + 1, times2 sums 8 + 4 + 2 + 2, so W3 settles at 11
    plus = ((0, 0, 1, 0, 1, 0), 1)
    times2 = ((0, 0, 0, 1, 1, 1), 2)
    w = M.working(*(M.NOMINAL18[k] for k in (1, 2, 3)))
    M.lms_stage(w, 3, [(plus, times2)] * 8)
    target = (8 + 4 + 2 + 2) - (4 + 1)
    assert abs(w[3] / 2 ** 18 - target) < 16 * (1 - 1 / 256) ** 2048 + 2 ** -10


def test_calibration_of_ideal_pipeline_is_nominal():
    run = Run({0: Pipeline(), 1: Pipeline(gains=(2.0,) * 6, offset=1e-3)})
    run.idle(2, rst_n=0)
    run.idle(4, rst_n=1)
    run.calibrate(1)
    for k, w in zip((1, 2, 3), run.dig.sets[1]):
        assert abs(w / 2 ** 18 - S.NOMINAL[k]) < 0.3


def test_busy_rises_cal_to_busy_cycles_after_cal():
    run = Run()
    run.idle(2, rst_n=0)
    run.idle(4, rst_n=1)
    c0 = run.cycle
    run.step(0.0, cal=1)
    busy = []
    for _ in range(8):
        busy.append(run.step(0.1)["busy"])
    first = c0 + 1 + busy.index(True)
    assert first == c0 + S.CAL_TO_BUSY


def test_busy_length():
    run = Run({0: Pipeline(), 1: Pipeline(gains=(1.95,) * 6)})
    run.idle(2, rst_n=0)
    run.idle(4, rst_n=1)
    run.calibrate(1)
    busy = [line for line in run.lines if (line[5] >> 11) & 1]
    assert len(busy) == S.BUSY_CYCLES


def test_forcing_of_stage3_capture():
    run = Run()
    run.idle(2, rst_n=0)
    run.idle(4, rst_n=1)
    c0 = run.cycle
    run.step(0.0, cal=1)
    outs = [run.step(0.03) for _ in range(6)]
    b = S.CAL_TO_BUSY - 1
    # guard of level 0 at cycle B: stages 1, 2 forced to 0, stage 3 to +1
    assert outs[b]["force_en"][1] and not outs[b]["force_val"][1]
    # stage 3 follows one cycle later, stage 1 of the +1 conversion keeps 0
    assert outs[b + 1]["force_en"][3] and outs[b + 1]["force_val"][3]
    assert outs[b + 3]["force_en"][3] and not outs[b + 3]["force_val"][3]
