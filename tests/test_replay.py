"""Record and replay: a record written by the cosim wrapper in Icarus, replayed into the RTL."""

import subprocess
import sys
from pathlib import Path

import pytest

from sarvessa import logic_bench as B
from sarvessa import logic_model as M
from sarvessa import replay as R
from sarvessa import schedule as S
from sarvessa.pipeline_model import Pipeline
from sarvessa.stimulus import Run

ROOT = Path(__file__).resolve().parent.parent
GAINS = (1.93, 1.95, 1.96, 1.97, 1.95, 1.98)
CAL_CYCLES = 200


def live_run(cal_cycles=CAL_CYCLES):
    """CAL held for cal_cycles, then dropped as the transistor bench does, then a ramp."""
    run = B.start({0: Pipeline(), 1: Pipeline(gains=GAINS)})
    run.calibrate(1, drop_after=cal_cycles)
    run.idle(3)
    first = run.cycle
    B.ramp(run)
    return run, first


def cosim_bench(work):
    """The logic bench around the d_cosim wrapper, which writes the record."""
    return B.compile_bench(work, B.BENCH, [ROOT / "rtl" / "sarvessa_cosim.sv", ROOT / "rtl" / "sarvessa_digital.sv"],
                           defines=["COSIM"])


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    work = tmp_path_factory.mktemp("cosim")
    run, _ = live_run()
    stim = work / "live.stim"
    run.write(stim)
    vvp = cosim_bench(work)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], cwd=work,
                            capture_output=True, text=True, timeout=300)
    assert "mismatches = 0" in result.stdout, result.stdout
    path = work / R.RECORD
    assert path.is_file()
    return path


def reference():
    """Same pipeline calibrated to the end, then the same ramp: weights and codes."""
    run = B.start({0: Pipeline(), 1: Pipeline(gains=GAINS)})
    run.calibrate(1)
    run.idle(3)
    first = run.cycle
    B.ramp(run)
    return run.dig.sets[1], B.sample_codes(run, first, B.RAMP)


def test_replay_matches_model(record, tmp_path):
    _, first = live_run()
    figures, codes, failures = R.run_replay(record, tmp_path, tmp_path / "codes.txt")
    assert failures == []
    assert figures["force_mismatches"] == 0
    weights, ramp_codes = reference()
    assert figures["beta1"] == weights[0] / 2 ** 18
    assert figures["w2"] == weights[1] / 2 ** 18
    assert figures["w3"] == weights[2] / 2 ** 18
    assert (figures["pairs1"], figures["pairs2"], figures["pairs3"]) == (16, 8, 8)
    by_sample = dict(codes)
    assert [by_sample[first + i] for i in range(B.RAMP)] == ramp_codes
    assert figures["beta1_5"] == 64.0


def test_replay_command(record, tmp_path):
    result = subprocess.run([sys.executable, "-m", "sarvessa.replay", str(record), "--codes",
                             str(tmp_path / "codes.txt")], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    assert "force_mismatches = 0" in result.stdout
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    assert len(lines) > B.RAMP


def shifted(record, out, cycles=1):
    """Copy of the record with every input vector moved one clock cycle later."""
    lines = record.read_text().splitlines()
    header = [l for l in lines if l.startswith("#")]
    body = [l.split() for l in lines if l and not l.startswith("#")]
    moved = []
    for i, fields in enumerate(body):
        source = body[max(i - 2 * cycles, 0)] if i >= 2 * cycles else fields
        inputs = fields[2][0] + source[2][1:]
        moved.append(" ".join([fields[0], fields[1], inputs, fields[3]]))
    out.write_text("\n".join(header + moved) + "\n")
    return out


def test_replay_offset_is_caught(record, tmp_path):
    bad = shifted(record, tmp_path / "shifted.rec")
    result = subprocess.run([sys.executable, "-m", "sarvessa.replay", str(bad), "--codes",
                             str(tmp_path / "codes.txt")], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode != 0
    mismatches = int(result.stdout.split("force_mismatches = ")[1].split()[0])
    assert mismatches > 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(R.RecordError):
        R.run_replay(tmp_path / "missing.rec", tmp_path)


def test_garbled_record_fails(record, tmp_path):
    text = record.read_text().splitlines()
    text[10] = text[10][:-3]
    bad = tmp_path / "garbled.rec"
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(R.RecordError):
        R.run_replay(bad, tmp_path)


@pytest.mark.parametrize("hold, complete", [(S.CAL_HOLD - 1, False), (S.CAL_HOLD, True)])
def test_cal_hold(tmp_path, hold, complete):
    run, _ = live_run(cal_cycles=hold)
    stim = tmp_path / "short.stim"
    run.write(stim)
    vvp = cosim_bench(tmp_path)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    _, _, failures = R.run_replay(tmp_path / R.RECORD, tmp_path)
    assert ("record ends before the capture completed" not in failures) == complete


def test_edge_before_reset_is_skipped(record):
    """ngspice's initial state can show every input high, CAL included, before reset."""
    lines = record.read_text().splitlines()
    header = [l for l in lines if l.startswith("#")]
    body = [l for l in lines if l and not l.startswith("#")]
    early = " ".join(["P", "0.000", "1" * R.IN_BITS, "x" * R.OUT_BITS])
    path = record.parent / "early_edge.rec"
    path.write_text("\n".join(header + [early] + body) + "\n")
    edges = R.read_record(path)
    capture, measurement = R.segments(edges)
    plain_capture, plain_measurement = R.segments(R.read_record(record))
    assert len(capture) == len(plain_capture) + 1
    assert len(measurement) == len(plain_measurement)


def test_record_without_reset_fails(record, tmp_path):
    lines = record.read_text().splitlines()
    body = []
    for line in lines:
        if line and not line.startswith("#"):
            fields = line.split()
            fields[2] = fields[2][0] + "1" + fields[2][2:]
            line = " ".join(fields)
        body.append(line)
    path = tmp_path / "no_reset.rec"
    path.write_text("\n".join(body) + "\n")
    with pytest.raises(R.RecordError):
        R.segments(R.read_record(path))


def test_tolerance_reads_the_kept_pairs(record):
    from sarvessa import tolerance as T
    pairs = T.kept_pairs(record)
    assert [len(pairs[k]) for k in (1, 2, 3)] == [16, 8, 8]
    weights, _ = reference()
    assert T.weights(pairs) == tuple(w / 2 ** 18 for w in weights)


def test_tolerance_command_same_record(record):
    result = subprocess.run([sys.executable, "-m", "sarvessa.tolerance", str(record), str(record)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    assert result.stdout.count("difference +0.000 LSB; captured conversions that differ 0 of") == 3
