"""Behavioural model of the Sarvessa pipeline, its parameters fitted to block runs, and its figures."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares

from . import logic_model as L
from . import schedule as S
from measure import sndr_db, line_deviation

VREF = S.VREF
LSB = S.LSB
PERIOD = {1: 50e-9, 0: 200e-9}
RATE_MS = {1: 20, 0: 5}
BOLTZMANN = 1.380649e-23

# unit capacitor per side of each stage: Cs = 2 units, Cf = 1 unit
UNIT = {1: 0.4e-12, 2: 0.2e-12, 3: 0.1e-12, 4: 0.1e-12, 5: 0.1e-12, 6: 0.1e-12}

# The DAC step reaches the stage this long into amplify (timing budget: at most 1.5 ns)
DAC_DELAY = 1.0e-9

SINE_SAMPLES = 4096
SINE_BIN = 1951                 # 0.476 fs, as the transistor sine's bin 61 of 128
SINE_DBFS = -0.5
RAMP_SAMPLES = 8192
NOISE_SEED = 1

COMPARATOR_FIGURES = ("s1_hi_n_mv", "s1_lo_n_mv", "sb_hi_n_mv", "sb_lo_n_mv", "fl_hi_n_mv",
                      "fl_mid_n_mv", "fl_lo_n_mv", "s1_hi_p_mv", "s1_lo_p_mv", "sb_hi_p_mv",
                      "sb_lo_p_mv", "fl_hi_p_mv", "fl_mid_p_mv", "fl_lo_p_mv")


class BenchError(Exception):
    """A block run failed or printed a figure that cannot be read."""


def figures(found, names, where):
    """Every named figure as a finite float, or BenchError."""
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{where}: no figure {name}")
        try:
            value = float(found[name])
        except (TypeError, ValueError):
            raise BenchError(f"{where}: figure {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: figure {name} = {value}")
        values[name] = value
    return values


# ---- one 1.5-bit stage -----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    ratio: float = 2.0              # Cs/Cf
    loop_gain: float = math.inf     # A0 beta with the output at zero, d = +1
    code_loop: tuple = (1.0, 1.0, 1.0)  # loop gain of d = -1, 0, +1 against loop_gain
    compression: float = 0.0        # A0 beta falls as 1 / (1 + compression v^2), v in V
    cubic: float = 0.0              # sampling network: vin taken as vin (1 + cubic vin^2), vin in V
    vref: float = VREF              # reference step the sub-DAC applies, V
    offset: float = 0.0             # residue offset, V
    tau: float = 0.0                # linear time constant of the amplify phase, s
    slew: float = math.inf          # slew limit, V/s
    time: float = math.inf          # amplify time before the next stage samples, s
    high: float = 0.0               # trip error of the +Vref/4 comparator, V
    low: float = 0.0                # trip error of the -Vref/4 comparator, V

    def loop(self, v, d=1):
        factor = np.choose(np.asarray(d, int) + 1, self.code_loop)
        return self.loop_gain * factor / (1 + self.compression * v * v)

    def static(self, vin, d):
        """Settled residue v = G(v) (vs - d Vref/2) + Vos, G = (Cs/Cf) / (1 + 1/(A0 beta)),
        vs the sampled input."""
        vin = np.asarray(vin, float)
        target = vin * (1 + self.cubic * vin * vin) - np.asarray(d) * self.vref / 2
        v = self.ratio * target
        for _ in range(6):
            v = self.ratio * target / (1 + 1 / self.loop(v, d)) + self.offset
        return v

    def settle(self, final, time=None):
        """Residue when the next stage samples (or at a time into amplify): from zero, slewing
        at SR until the error is SR tau, then linear with tau."""
        final = np.asarray(final, float)
        time = self.time if time is None else np.asarray(time, float)
        if self.tau <= 0 or not np.all(np.isfinite(time)):
            return final
        t = time - DAC_DELAY
        size = np.abs(final)
        knee = self.slew * self.tau
        slewing = np.maximum(size - knee, 0) / self.slew
        linear = np.where(size > knee, knee, size) * np.exp(-np.maximum(t - slewing, 0) / self.tau)
        error = np.where(t >= slewing, linear, size - self.slew * t)
        return np.sign(final) * (size - error)

    def residue(self, vin, d):
        return self.settle(self.static(vin, d))

    def decide(self, vin):
        """Comparator decision -1, 0 or +1 at +-Vref/4 plus each trip error."""
        vin = np.asarray(vin, float)
        return np.where(vin > VREF / 4 + self.high, 1, np.where(vin < -VREF / 4 + self.low, -1, 0))


@dataclass(frozen=True)
class Converter:
    stages: tuple = (Stage(),) * 6
    flash: tuple = (0.0, 0.0, 0.0)  # trip errors at +Vref/2, 0, -Vref/2, V
    noise: float = 0.0              # input-referred rms noise, V (an estimate)
    notes: dict = field(default_factory=dict)

    def convert(self, vin, force=None, rng=None):
        """Decisions (n x 6) and flash codes of consecutive conversions; force = {stage: values}
        with 1 or 0 where the calibration forces the stage and nan where it does not."""
        v = np.atleast_1d(np.asarray(vin, float))
        if rng is not None and self.noise > 0:
            v = v + rng.normal(0.0, self.noise, v.shape)
        force = force or {}
        decisions = []
        for k, stage in enumerate(self.stages, start=1):
            d = stage.decide(v)
            if k in force:
                forced = np.broadcast_to(np.asarray(force[k], float), v.shape)
                d = np.where(np.isnan(forced), d, forced).astype(int)
            decisions.append(d)
            v = stage.residue(v, d)
        thresholds = np.array([VREF / 2, 0.0, -VREF / 2]) + np.array(self.flash)
        flash = (v[:, None] > thresholds[None, :]).sum(axis=1)
        return np.stack(decisions, axis=1).astype(int), flash.astype(int)


# ---- correction and calibration, as the logic does them ----------------------------------

def codes(decisions, flash, weights18):
    """X = sum d_k W_k + F + 126 with the weights rounded to 10 fractional bits, as the macro
    puts it out (D7..D0 with DF1, DF0: rounded to a quarter LSB, 0..255.75), in LSB."""
    w10 = np.array([L.round10(weights18[k]) for k in range(1, 7)], dtype=np.int64)
    x = decisions.astype(np.int64) @ w10 + ((flash.astype(np.int64) + L.OFFSET) << S.CODE_FRAC)
    return np.clip((x + 128) >> 8, 0, 1023) / 4


def capture(converter, rng=None, before=8):
    """The capture conversions in order (a few unforced ones at 0 V first), each forced as the
    logic forces it: (decisions, flash) of every conversion j of schedule.conversion(j)."""
    volts = [0.0] * before + [S.level_volts(S.CAL_TO_BUSY + j, 0) for j in range(S.CONVERSIONS)]
    force = {k: [np.nan] * before for k in (1, 2, 3)}
    for j in range(S.CONVERSIONS):
        level, stage, kind = S.conversion(j)
        for k in (1, 2, 3):
            force[k].append(np.nan if k > stage else float(k == stage and kind != S.TIMES2))
    decisions, flash = converter.convert(np.array(volts), force, rng)
    return decisions[before:], flash[before:]


def capture_pairs(converter, rng=None):
    """The two-mode pairs the logic keeps from the capture conversions."""
    decisions, flash = capture(converter, rng)
    kept = {1: [], 2: [], 3: []}
    for level, (stage, _, _) in enumerate(S.LEVELS):
        j = S.CONVERSIONS_PER_LEVEL * level
        plus, times2 = ((tuple(int(d) for d in decisions[j + kind]), int(flash[j + kind]))
                        for kind in (S.PLUS, S.TIMES2))
        if L.keep_pair(plus, times2, stage) and len(kept[stage]) < S.KEEP[stage]:
            kept[stage].append((plus, times2))
    short = [k for k in (1, 2, 3) if len(kept[k]) < S.KEEP[k]]
    if short:
        raise ValueError(f"calibration error: too few pairs for stages {short}")
    return kept


def calibrate(converter, rng=None):
    """{k: W_k} in 2^-18 LSB after the logic's LMS on the model's own pairs."""
    w1, w2, w3 = L.calibrate(capture_pairs(converter, rng))
    return L.working(w1, w2, w3)


def sine_codes(converter, weights18, rng=None, samples=SINE_SAMPLES, signal_bin=SINE_BIN, phase=0.3):
    amplitude = VREF * 10 ** (SINE_DBFS / 20)
    vin = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples + phase)
    return codes(*converter.convert(vin, rng=rng), weights18)


# The transistor sine bench's own record: 128 samples in bin 61, its first sample taken one and
# a half periods after the tone starts, noiseless like the transient
RECORD_SAMPLES, RECORD_BIN = 128, 61
RECORD_PHASE = 2 * np.pi * RECORD_BIN / RECORD_SAMPLES * 1.5


def record_sndr(converter, weights18):
    """SNDR of the model converting the transistor sine bench's record (no noise)."""
    out = sine_codes(converter, weights18, None, RECORD_SAMPLES, RECORD_BIN, RECORD_PHASE)
    return sndr_db(out, signal_bin=RECORD_BIN)


def sndr(converter, weights18, rng=None):
    return sndr_db(sine_codes(converter, weights18, rng), signal_bin=SINE_BIN)


def ramp_inl(converter, weights18, samples=RAMP_SAMPLES):
    """Code transitions of a fine full-scale ramp: (codes, INL in LSB against the best-fit line)."""
    vin = np.linspace(-VREF + 4 * LSB, VREF - 4 * LSB, samples)
    out = codes(*converter.convert(vin), weights18)
    steps = np.nonzero(np.diff(out))[0]
    if steps.size < 3:
        raise ValueError("ramp has too few code transitions")
    levels = (vin[steps] + vin[steps + 1]) / 2
    code = out[steps + 1].astype(float)
    slope, intercept = np.polyfit(code, levels, 1)
    return code, (levels - (slope * code + intercept)) / slope


def ramp_codes(converter, weights18, samples=RAMP_SAMPLES):
    """A fine ramp from 2 LSB below to 2 LSB above full scale: (input in V, D7..D0 whole codes)."""
    vin = np.linspace(-VREF - 2 * LSB, VREF + 2 * LSB, samples)
    return vin, np.floor(codes(*converter.convert(vin), weights18)).astype(int)


# ---- parameters from block runs -------------------------------------------------------------

def _stage_from(p, time, slew):
    log_t0, log_n, log_z, compression, cubic, vref, offset, log_tau = p
    # exponents held where a parameter has no effect left
    log_t0, log_tau = min(log_t0, 14.0), min(max(log_tau, -30.0), -10.0)
    code_loop = tuple(math.exp(min(max(x, -5.0), 5.0)) for x in (log_n, log_z, 0.0))
    return Stage(loop_gain=math.exp(log_t0), code_loop=code_loop, compression=compression,
                 cubic=cubic, vref=vref, offset=offset, tau=math.exp(log_tau), slew=slew, time=time)


# weight of a reading inside the amplify phase against one at the sampling instant: the
# loop rings, so the linear time constant is only that of the tail
TAIL_WEIGHT = 0.3


READING = ("vin", "d", "residue", "time")


def fit_stage(rows, slew):
    """Stage parameters from readings (vin, d, residue, time into amplify), several in the
    tail of each amplify phase, the last when the next stage samples: the static transfer and
    the linear time constant together, with the slew limit measured apart (V/s)."""
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 1e6):
        raise BenchError(f"slew limit {slew!r} is not a working amplifier's")
    table = [tuple(r) for r in rows]
    if len(table) < 12 or any(len(r) != len(READING) for r in table):
        raise BenchError(f"fit needs at least 12 readings of {len(READING)} figures, got {len(table)}")
    try:
        vin, d, residue, amplify = (np.array(c, float) for c in zip(*table))
    except (TypeError, ValueError):
        raise BenchError("a reading is not a number") from None
    if not np.all(np.isfinite([vin, d, residue, amplify])):
        raise BenchError("a reading is not a number")
    if np.any(np.abs(residue) > 0.6) or np.any(amplify <= DAC_DELAY) or np.any(np.abs(vin) > 0.5):
        raise BenchError("readings outside the stage's range")
    if not set(np.unique(d)) <= {-1.0, 0.0, 1.0} or len(set(np.unique(d))) < 3:
        raise BenchError("fit needs conversions with each decision -1, 0 and +1")
    sampled = amplify > 0.95 * amplify.max()
    if sampled.sum() < 6 or (~sampled).sum() < 6:
        raise BenchError("fit needs readings inside the amplify phase and at its end")
    time = float(np.median(amplify[sampled]))

    weight = np.where(sampled, 1.0, TAIL_WEIGHT)

    def misfit(p):
        stage = _stage_from(p, time, slew)
        model = stage.settle(stage.static(vin, d), amplify)
        return weight * (model - residue) / 1e-4

    start = [math.log(50.0), 0.0, 0.0, 0.0, 0.0, VREF, 0.0, math.log(time / 12)]
    result = least_squares(misfit, start, x_scale="jac", max_nfev=2000)
    if not result.success:
        raise BenchError(f"stage fit did not converge: {result.message}")
    stage = _stage_from(result.x, time, slew)
    if not (2 < stage.loop_gain < 1e5 and all(0.1 < f < 10 for f in stage.code_loop)
            and -4 < stage.compression < 50 and abs(stage.cubic) < 5
            and abs(stage.vref / VREF - 1) < 0.1 and abs(stage.offset) < 0.05):
        raise BenchError(f"stage fit outside a working stage: {stage}")
    worst = float(np.max(np.abs(result.fun[sampled]))) * 1e-4
    return stage, worst


def sampling_noise(temp_c):
    """Differential kT/C of each stage's sampling capacitors (2 units a side), V^2."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return {k: 2 * kt / (2 * UNIT[k]) for k in range(1, 7)}


def input_noise(temp_c, onoise_stage1):
    """Input-referred rms noise (an ESTIMATE): each stage's kT/C and its amplify-phase output
    noise, the latter from stage 1's .noise scaled by the unit capacitor (kT/C-like), each
    divided by the gain in front of it."""
    total = 0.0
    sampled = sampling_noise(temp_c)
    for k in range(1, 7):
        output = onoise_stage1 ** 2 * UNIT[1] / UNIT[k]
        total += (sampled[k] + output / 4) / 4 ** (k - 1)
    return math.sqrt(total)


def comparator_trips(values):
    """Trip errors in V, mean of the step from either end: stage 1, stages 2-6, flash."""
    values = figures(values, COMPARATOR_FIGURES, "comparator trip figures")
    mean = {name: (values[f"{name}_n_mv"] + values[f"{name}_p_mv"]) / 2e3
            for name in ("s1_hi", "s1_lo", "sb_hi", "sb_lo", "fl_hi", "fl_mid", "fl_lo")}
    return ((mean["s1_hi"], mean["s1_lo"]), (mean["sb_hi"], mean["sb_lo"]),
            (mean["fl_hi"], mean["fl_mid"], mean["fl_lo"]))


def fit_converter(rows, slews, comparator_values, onoise, temp_c, speed):
    """Converter at one speed: stage 1 from the stage-1 chain, stage 2 from the k = 1/2 chain,
    stages 3-6 from the k = 1/4 chain; comparators from the step bench; noise from .noise."""
    for chain in ("s1", "k2", "k4"):
        if chain not in rows:
            raise BenchError(f"no conversions of chain {chain}")
    fitted = {chain: fit_stage(rows[chain], slews.get(chain)) for chain in ("s1", "k2", "k4")}
    stage1, stages, flash = comparator_trips(comparator_values)
    built = [replace(fitted["s1"][0], high=stage1[0], low=stage1[1]),
             replace(fitted["k2"][0], high=stages[0], low=stages[1])]
    built += [replace(fitted["k4"][0], high=stages[0], low=stages[1])] * 4
    noise = 0.0 if onoise is None else input_noise(temp_c, onoise)
    notes = {f"fit_{chain}_mv": worst * 1e3 for chain, (_, worst) in fitted.items()}
    return Converter(stages=tuple(built), flash=flash, noise=noise, notes=notes)


# ---- figures --------------------------------------------------------------------------------

def weights_lsb(weights18):
    return tuple(weights18[k] / 2 ** S.WEIGHT_FRAC for k in (1, 2, 3))


def calibrated_weights(converter):
    """(weights, calerr): too few pairs and the logic raises CALERR and keeps its nominal weights."""
    try:
        return calibrate(converter), 0
    except ValueError:
        return dict(L.NOMINAL18), 1


def report(converter, speed):
    """(name, value) figures of one speed: weights, calibrated and uncalibrated SNDR, INL."""
    rate = RATE_MS[speed]
    calibrated, calerr = calibrated_weights(converter)
    w1, w2, w3 = weights_lsb(calibrated)
    cal = sndr(converter, calibrated, np.random.default_rng(NOISE_SEED))
    uncal = sndr(converter, L.NOMINAL18, np.random.default_rng(NOISE_SEED))
    _, inl = ramp_inl(converter, calibrated)
    # rms terms beside the calibrated SNDR: quantization of an ideal 8-bit converter, the
    # noise estimate, and the rest (what the stages' errors add)
    signal = VREF * 10 ** (SINE_DBFS / 20) / math.sqrt(2) / LSB
    total = signal / 10 ** (cal / 20)
    quantization = 1 / math.sqrt(12)
    noise_lsb = converter.noise / LSB
    rest = math.sqrt(max(total ** 2 - quantization ** 2 - noise_lsb ** 2, 0.0))
    lines = [(f"calerr_{rate}", str(calerr)),
             (f"beta1_{rate}", f"{w1:.4f}"), (f"w2_{rate}", f"{w2:.4f}"), (f"w3_{rate}", f"{w3:.4f}"),
             (f"sndr_cal_{rate}_db", f"{cal:.3f}"), (f"sndr_uncal_{rate}_db", f"{uncal:.3f}"),
             (f"error_{rate}_lsb_rms", f"{total:.4f}"),
             (f"quantization_{rate}_lsb_rms", f"{quantization:.4f}"),
             (f"noise_estimate_{rate}_lsb_rms", f"{noise_lsb:.4f}"),
             (f"rest_{rate}_lsb_rms", f"{rest:.4f}"),
             (f"inl_peak_{rate}_lsb", f"{np.max(np.abs(inl)):.4f}")]
    for k, name in ((1, "s1"), (2, "k2"), (3, "k4")):
        stage = converter.stages[k - 1]
        gain = float((stage.residue(0.05, 0) - stage.residue(-0.05, 0)) / 0.1)
        lines += [(f"gain_{name}_{rate}", f"{gain:.5f}"),
                  (f"loop_gain_{name}_{rate}_db", f"{20 * math.log10(stage.loop_gain):.2f}"),
                  *((f"loop_gain_{name}_{code}_{rate}_db", f"{20 * math.log10(stage.loop_gain * f):.2f}")
                    for code, f in zip("nzp", stage.code_loop)),
                  (f"vref_{name}_{rate}_v", f"{stage.vref:.5f}"),
                  (f"tau_{name}_{rate}_ns", f"{stage.tau * 1e9:.3f}"),
                  (f"slew_{name}_{rate}_v_per_us", f"{stage.slew * 1e-6:.1f}")]
    lines += [(f"{name}_{rate}", f"{value:.4f}") for name, value in converter.notes.items()]
    return lines
