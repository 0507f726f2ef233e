import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from sarvessa import logic_model as L  # noqa: E402
from sarvessa import model as M  # noqa: E402

IDEAL_SQNR = 6.02 * 8 + 1.76 + M.SINE_DBFS


def lsb(weights):
    return [weights[k] / 2 ** 18 for k in (1, 2, 3)]


def with_stage(k, stage):
    stages = [M.Stage()] * 6
    stages[k - 1] = stage
    return M.Converter(stages=tuple(stages))


# ideal converter

def test_ideal_stages_give_ideal_sqnr():
    ideal = M.Converter()
    weights = M.calibrate(ideal)
    assert lsb(weights) == [64, 32, 16]
    assert abs(M.sndr(ideal, weights) - IDEAL_SQNR) < 0.2


def test_ideal_ramp_inl_is_small():
    _, inl = M.ramp_inl(M.Converter(), L.NOMINAL18)
    assert np.max(np.abs(inl)) < 0.05


# known gain errors

def test_stage1_gain_error_gives_known_weight():
    weights = M.calibrate(with_stage(1, M.Stage(ratio=1.9)))
    assert abs(lsb(weights)[0] - 32 * 1.9) < 0.15
    assert lsb(weights)[1:] == [32, 16]


def test_stage3_gain_error_gives_known_weight():
    weights = M.calibrate(with_stage(3, M.Stage(ratio=1.92)))
    assert abs(lsb(weights)[2] - 8 * 1.92) < 0.15


def test_loop_gain_sets_static_gain():
    stage = M.Stage(loop_gain=99.0)
    assert stage.static(0.01, 0) / 0.01 == pytest.approx(2 / (1 + 1 / 99.0), rel=1e-9)


def test_calibrated_weight_follows_gain():
    low = lsb(M.calibrate(with_stage(1, M.Stage(ratio=1.95))))[0]
    high = lsb(M.calibrate(with_stage(1, M.Stage(ratio=1.98))))[0]
    assert low < high
    assert 0.5 < high - low < 1.5
    low2 = lsb(M.calibrate(with_stage(2, M.Stage(loop_gain=40.0))))
    high2 = lsb(M.calibrate(with_stage(2, M.Stage(loop_gain=400.0))))
    assert low2[1] < high2[1] and low2[0] < high2[0]


def test_calibration_recovers_sndr():
    converter = with_stage(1, M.Stage(ratio=1.9))
    calibrated = M.sndr(converter, M.calibrate(converter))
    uncalibrated = M.sndr(converter, L.NOMINAL18)
    # a gain of 1.9 leaves the back end's steps 2/1.9 of an LSB at the input (about 0.45 dB)
    assert IDEAL_SQNR - 1.2 < calibrated < IDEAL_SQNR
    assert uncalibrated < calibrated - 8


# settling and decisions

def test_settling_slews_then_settles():
    stage = M.Stage(tau=2e-9, slew=100e6, time=20e-9 + M.DAC_DELAY)
    small, large = 0.01, 0.4
    assert stage.settle(small) == pytest.approx(small * (1 - math.exp(-10)))
    slewing = (large - 0.2) / 100e6
    assert stage.settle(-large) == pytest.approx(-(large - 0.2 * math.exp(-(20e-9 - slewing) / 2e-9)))


def test_comparator_trip_errors_move_thresholds():
    stage = M.Stage(high=0.01, low=-0.02)
    assert list(stage.decide([0.105, 0.115, -0.115, -0.125])) == [0, 1, 0, -1]


def test_noise_is_seeded_and_lowers_sndr():
    noisy = M.Converter(noise=0.5 * M.LSB)
    a = M.sndr(noisy, L.NOMINAL18, np.random.default_rng(1))
    b = M.sndr(noisy, L.NOMINAL18, np.random.default_rng(1))
    assert a == b
    assert a < IDEAL_SQNR - 1


# fit

LEVELS = ((0.39, 1), (0.29, 1), (0.18, 1), (0.18, 0), (0.13, 1), (0.13, 0), (0.05, 0),
          (-0.07, 0), (-0.13, -1), (-0.21, -1), (-0.29, -1), (-0.39, -1))
SLEW = 150e6


def synthetic_rows(stage, times=(16e-9, 18e-9, 20e-9, 22e-9, 24e-9)):
    """Readings as the bench takes them: several in the tail of each amplify phase."""
    return [(vin, d, float(stage.settle(stage.static(vin, d), t)), t)
            for vin, d in LEVELS for t in times]


TRUTH = M.Stage(loop_gain=45.0, compression=1.0, cubic=0.03, vref=0.403, offset=1e-3,
                tau=2.5e-9, slew=SLEW)


def test_fit_recovers_a_known_stage():
    fitted, worst = M.fit_stage(synthetic_rows(TRUTH), SLEW)
    assert worst < 20e-6
    assert fitted.time == pytest.approx(24e-9)
    for vin in (0.15, -0.18, 0.04):
        assert fitted.residue(vin, 0) == pytest.approx(TRUTH.residue(vin, 0), abs=5e-5)
    assert fitted.loop_gain == pytest.approx(45.0, rel=0.05)
    assert fitted.vref == pytest.approx(0.403, abs=2e-4)
    assert fitted.tau == pytest.approx(2.5e-9, rel=0.05)


def test_fit_follows_a_lower_loop_gain():
    low, _ = M.fit_stage(synthetic_rows(M.Stage(loop_gain=35.0, tau=3e-9, slew=SLEW)), SLEW)
    high, _ = M.fit_stage(synthetic_rows(M.Stage(loop_gain=70.0, tau=3e-9, slew=SLEW)), SLEW)
    assert low.static(0.1, 0) < high.static(0.1, 0)
    assert low.loop_gain == pytest.approx(35.0, rel=0.05)


def test_fit_fails_on_missing_rows():
    rows = synthetic_rows(TRUTH)
    with pytest.raises(M.BenchError):
        M.fit_stage(rows[:8], SLEW)
    with pytest.raises(M.BenchError):
        M.fit_stage([r for r in rows if r[3] > 23e-9], SLEW)
    with pytest.raises(M.BenchError):
        M.fit_stage([r for r in rows if r[1] != -1], SLEW)
    for slew in (None, float("nan"), 0.0):
        with pytest.raises(M.BenchError):
            M.fit_stage(rows, slew)


def test_fit_fails_on_garbled_rows():
    rows = synthetic_rows(TRUTH)
    for garbled in ((0.18, 1, float("nan"), 24e-9), (0.18, 1, 12.0, 24e-9), (0.18, 1, "x", 24e-9),
                    (0.18, 3, 0.1, 24e-9)):
        bad = list(rows)
        bad[2] = garbled
        with pytest.raises(M.BenchError):
            M.fit_stage(bad, SLEW)
    with pytest.raises(M.BenchError):
        M.fit_stage([r[:3] for r in rows], SLEW)


def test_bench_figures_missing_or_garbled_fail():
    names = ("onoise_v",)
    assert M.figures({"onoise_v": "1.5e-4"}, names, "log") == {"onoise_v": 1.5e-4}
    with pytest.raises(M.BenchError):
        M.figures({}, names, "log")
    with pytest.raises(M.BenchError):
        M.figures({"onoise_v": "1.5e-4x"}, names, "log")
    with pytest.raises(M.BenchError):
        M.figures({"onoise_v": "nan"}, names, "log")


def test_bench_log_parsing(tmp_path):
    import model as bench
    log = tmp_path / "noise.log"
    log.write_text("Circuit: x\nonoise_v = 2.5e-04\n")
    assert bench.printed(log, ("onoise_v",)) == {"onoise_v": 2.5e-4}
    log.write_text("Circuit: x\nonoise_v = \n")
    with pytest.raises(M.BenchError):
        bench.printed(log, ("onoise_v",))


def test_bench_record_garbled(tmp_path):
    import model as bench
    path = tmp_path / "stages.txt"
    path.write_text("time v(p2)\n0 1\n1e-9 x\n")
    with pytest.raises(M.BenchError):
        bench.read_table(path)
    with pytest.raises(M.BenchError):
        bench.read_table(tmp_path / "missing.txt")


def test_comparator_trips_average_both_steps():
    values = {name: 0.0 for name in M.COMPARATOR_FIGURES}
    values["s1_hi_n_mv"], values["s1_hi_p_mv"] = 2.0, 4.0
    values["fl_lo_n_mv"], values["fl_lo_p_mv"] = -3.0, -1.0
    stage1, _, flash = M.comparator_trips(values)
    assert stage1[0] == pytest.approx(3e-3)
    assert flash[2] == pytest.approx(-2e-3)


def test_noise_estimate_is_kt_over_c_without_amplifier():
    kt = M.BOLTZMANN * 300.15
    expected = kt / M.UNIT[1]
    total = sum(kt / M.UNIT[k] / 4 ** (k - 1) for k in range(1, 7))
    assert M.input_noise(27.0, 0.0) ** 2 == pytest.approx(total)
    assert M.input_noise(27.0, 0.0) ** 2 > expected


# beta1 agreement, as the convert bench prints it

def test_beta1_error_known_answers():
    import converter
    assert converter.beta1_error_pct(60.71, 60.11) == pytest.approx(100 * 0.6 / 60.11)
    assert converter.beta1_error_pct(59.51, 60.11) == pytest.approx(100 * 0.6 / 60.11)
    assert converter.beta1_error_pct(60.11, 60.11) == 0
    for bad in ((0.0, 60.11), (60.11, -1.0), (float("nan"), 60.11)):
        with pytest.raises(ValueError):
            converter.beta1_error_pct(*bad)


def test_model_weight_from_saved_block_runs():
    """The model's W1 from a stage-1 record of the model's own block runs at tt, speed 1
    (tests/cases), as convert computes it before its long run."""
    import json
    case = json.loads((ROOT / "tests/cases/model_tt_speed1.json").read_text())
    converter = M.fit_converter(case["rows"], case["slews"], case["comparators"], None,
                                case["temp"], 1)
    w1, w2, w3 = M.weights_lsb(M.calibrate(converter))
    assert w1 == pytest.approx(case["beta1_model"], abs=1e-3)
    assert 1.9 < w1 / w2 < 2.0 and 1.9 < w2 / w3 < 2.0


def test_saved_block_runs_garbled_fail():
    import json
    case = json.loads((ROOT / "tests/cases/model_tt_speed1.json").read_text())
    rows = dict(case["rows"])
    rows.pop("k2")
    with pytest.raises(M.BenchError):
        M.fit_converter(rows, case["slews"], case["comparators"], None, case["temp"], 1)
    values = dict(case["comparators"])
    values.pop("fl_mid_p_mv")
    with pytest.raises(M.BenchError):
        M.comparator_trips(values)


def test_too_few_pairs_report_calerr_with_nominal_weights():
    broken = with_stage(2, M.Stage(ratio=1.0))
    with pytest.raises(ValueError):
        M.calibrate(broken)
    figures = dict(M.report(broken, 1))
    assert figures["calerr_20"] == "1"
    assert float(figures["beta1_20"]) == 64
    assert dict(M.report(M.Converter(), 1))["calerr_20"] == "0"


def test_ramp_codes_cover_every_code_in_order():
    vin, out = M.ramp_codes(M.Converter(), L.NOMINAL18)
    assert out[0] == 0 and out[-1] == 255
    assert np.all(np.diff(out) >= 0)
    assert sorted(set(out.tolist())) == list(range(256))
    # an ideal converter puts its mid code at zero input
    assert abs(vin[np.searchsorted(out, 128)]) < 1.5 * M.LSB


def test_fit_gives_each_code_its_own_loop_gain():
    # d = 0 at half the loop gain of d = +1 and d = -1 at 0.8 of it, then the other way round
    for factors in ((0.8, 0.5, 1.0), (1.0, 1.6, 1.0)):
        truth = M.Stage(loop_gain=60.0, code_loop=factors, tau=2.5e-9, slew=SLEW)
        fitted, worst = M.fit_stage(synthetic_rows(truth), SLEW)
        assert worst < 20e-6
        assert fitted.loop_gain == pytest.approx(60.0, rel=0.05)
        assert fitted.code_loop[0] == pytest.approx(factors[0], rel=0.05)
        assert fitted.code_loop[1] == pytest.approx(factors[1], rel=0.05)
        assert fitted.static(0.05, 0) - fitted.static(0.05, 1) == pytest.approx(
            truth.static(0.05, 0) - truth.static(0.05, 1), abs=2e-5)


def test_record_sndr_is_the_transistor_records_ideal_quantization():
    # an ideal converter puts out floor(vin / LSB) + 128 of the transistor sine's 128 samples
    import measure
    n = np.arange(M.RECORD_SAMPLES)
    vin = M.VREF * 10 ** (M.SINE_DBFS / 20) * np.sin(2 * np.pi * M.RECORD_BIN * n / M.RECORD_SAMPLES
                                                     + M.RECORD_PHASE)
    expected = measure.sndr_db(np.floor(vin / M.LSB) + 128, signal_bin=M.RECORD_BIN)
    assert M.record_sndr(M.Converter(), dict(L.NOMINAL18)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(49.70, abs=0.01)
    # a stage-1 gain error shows up in the same record
    low = with_stage(1, M.Stage(loop_gain=20.0))
    assert M.record_sndr(low, dict(L.NOMINAL18)) < expected - 3
