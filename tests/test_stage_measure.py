"""Known-answer tests of the stage sequence measurements."""

import itertools

import numpy as np
import pytest

from measure import stage

LEVELS = {1: (0.145, 0.24, 0.34), 0: (-0.06, 0.01, 0.06), -1: (-0.15, -0.25, -0.335)}
GAINS = {1: 1.97, 0: 1.99, -1: 1.98}
VREF = 0.4


def sequence():
    vin = np.array(stage.SEQUENCE)
    return vin, np.where(vin > 0.1, 1, np.where(vin < -0.1, -1, 0))


def residues(vin, d, per_previous):
    vout = np.array([GAINS[c] * v - c * VREF for v, c in zip(vin, d)])
    vout[1:] += per_previous * d[:-1]
    return vout


def test_sequence_is_balanced():
    vin, d = sequence()
    assert len(d) == 28
    triples = {(p, c, v) for p, c, v in zip(d[:-1], d[1:], vin[1:])}
    assert len(triples) == 27
    assert {v for v in vin[1:]} == {v for levels in LEVELS.values() for v in levels}


@pytest.mark.parametrize("per_previous", [2.6e-3, -1.3e-3])
def test_gains_and_memory(per_previous):
    vin, d = sequence()
    vout = residues(vin, d, per_previous)
    fits = stage.code_fits(vin, d, vout)
    for code in (1, 0, -1):
        assert fits[code][0] == pytest.approx(GAINS[code], abs=1e-3)
    errors = stage.gain_errors_pct(fits)
    assert errors[1] == pytest.approx(-1.5, abs=0.05)
    assert errors[0] == pytest.approx(-0.5, abs=0.05)
    assert stage.gain_spread_pct(fits) == pytest.approx(1.0, abs=0.05)
    found = stage.memory(vin, d, vout, fits)
    assert found[1] == pytest.approx(per_previous, rel=0.05)
    assert found[-1] == pytest.approx(-per_previous, rel=0.05)
    assert found[0] == pytest.approx(0, abs=0.05 * abs(per_previous))
    assert stage.memory_spread(found) == pytest.approx(2 * abs(per_previous), rel=0.05)


def test_one_level_per_code_fails():
    vin, d = sequence()
    vin = np.where(d == 0, 0.01, vin)
    with pytest.raises(ValueError, match="code"):
        stage.code_fits(vin, d, residues(vin, d, 0))


def test_bad_decision_fails():
    vin, d = sequence()
    d = d.copy()
    d[3] = 2
    with pytest.raises(ValueError, match="decisions"):
        stage.code_fits(vin, d, vin)


def test_falling_edges_not_rising():
    time = np.linspace(0, 100e-9, 1001)
    clock = np.where((time % 50e-9) < 25e-9, 1.2, 0.0)
    edges = stage.falling_edges(time, clock, 0.6)
    assert edges == pytest.approx([25e-9, 75e-9], abs=0.2e-9)


def synthetic_record(codes, levels):
    """Stage samples at each P1E fall (cycle start + 24 ns), the next stage 48 ns in."""
    time = np.arange(0, 50e-9 * len(codes), 0.1e-9)
    cycle = np.minimum((time // 50e-9).astype(int), len(codes) - 1)
    phase = time % 50e-9
    vin = np.array(levels)[cycle]
    vout = np.array([GAINS[c] * v - c * VREF for v, c in zip(levels, codes)])
    # the residue of cycle n is held from 30 ns into cycle n until 30 ns into cycle n+1
    owner = np.where(phase >= 30e-9, cycle, cycle - 1)
    out = np.where(owner >= 0, vout[np.maximum(owner, 0)], 0.0)
    h = np.where(owner >= 0, 1.2 * (np.array(codes)[np.maximum(owner, 0)] == 1), 0.0)
    low = np.where(owner >= 0, 1.2 * (np.array(codes)[np.maximum(owner, 0)] == -1), 0.0)
    return {"time": time, "vin": vin, "vout": out, "h": h, "l": low,
            "p1e": np.where(phase < 24e-9, 1.2, 0.0), "p2e": np.where((phase > 26e-9) & (phase < 48e-9), 1.2, 0.0)}


def test_conversions_read_at_the_next_sampling_instant():
    codes, levels = [1, 0, -1, 1], [0.2, 0.05, -0.3, 0.3]
    vin, d, vout = stage.conversions(synthetic_record(codes, levels), "p1e", "p2e")
    assert list(d) == codes
    assert vin == pytest.approx(levels)
    assert vout == pytest.approx([GAINS[c] * v - c * VREF for v, c in zip(levels, codes)])
    vin, d, vout = stage.conversions(synthetic_record(codes, levels), "p1e", "p2e", first=1)
    assert list(d) == codes[1:]


def test_missing_vector_fails():
    record = synthetic_record([1, 0], [0.2, 0.0])
    del record["h"]
    with pytest.raises(ValueError, match="no vector h"):
        stage.conversions(record, "p1e", "p2e")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "seq.txt"
    path.write_text("time v(vout)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(ValueError, match="garbled"):
        stage.read_wrdata(path)
    with pytest.raises(ValueError, match="no record"):
        stage.read_wrdata(tmp_path / "absent.txt")
