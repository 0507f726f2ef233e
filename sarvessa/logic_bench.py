"""Logic bench: the RTL in Icarus against the cycle model, over the calibration cases."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import logic_model as M
from . import schedule as S
from .pipeline_model import Pipeline
from .stimulus import Run

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sarvessa_digital.sv"]
BENCH = ROOT / "tests" / "logic" / "tb_logic.sv"

GAINS_A = (1.94, 1.96, 1.92, 1.97, 1.95, 1.98)
GAINS_B = (1.91, 1.93, 1.95, 1.96, 1.97, 1.99)
RAMP = 64


def compile_bench(work, top=BENCH, sources=RTL, defines=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog/vvp not found")
    out = Path(work) / (Path(top).stem + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(out), str(top)]
                            + [str(s) for s in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + result.stderr)
    return out


def simulate(vvp, stim):
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], capture_output=True,
                            text=True, timeout=600)
    text = result.stdout
    found = re.search(r"^mismatches = (\d+)$", text, re.M)
    if result.returncode != 0 or found is None:
        raise RuntimeError("bench did not finish:\n" + text + result.stderr)
    weights = {int(s): tuple(int(v) for v in rest.split())
               for s, rest in re.findall(r"^weights (\d) (.*)$", text, re.M)}
    kept = tuple(int(v) for v in re.search(r"^kept (.*)$", text, re.M).group(1).split())
    cycles = int(re.search(r"^cycles = (\d+)$", text, re.M).group(1))
    for line in text.splitlines():
        if line.startswith("mismatch "):
            print("  " + line)
    return int(found.group(1)), weights, kept, cycles


def start(pipelines):
    run = Run(pipelines)
    run.idle(3, rst_n=0)
    run.idle(6, rst_n=1)
    return run


def ramp(run, low=-(S.VREF - 4 * S.LSB), high=S.VREF - 4 * S.LSB, count=RAMP):
    codes = []
    for i in range(count):
        run.step(low + (high - low) * i / (count - 1))
    run.idle(S.LATENCY + 2)
    return codes


def sample_codes(run, first, count):
    """dout of the samples taken in cycles first.. first+count-1, from the cycle model's lines."""
    return [run.lines[first + i + S.LATENCY][5] & 0x3FF for i in range(count)]


def lsb(w18):
    return w18 / 2 ** S.WEIGHT_FRAC


def exact_means(run, weights):
    """Fixed point of each stage's update: mean over its kept pairs, later stages as calibrated."""
    w = M.working(*weights)
    means = {}
    for stage in (3, 2, 1):
        total = 0
        for (dec_a, f_a), (dec_b, f_b) in run.dig.kept[stage]:
            without = list(dec_a)
            without[stage - 1] = 0
            total += M.xsum(dec_b, f_b, w) - M.xsum(tuple(without), f_a, w)
        means[stage] = total / len(run.dig.kept[stage]) / 2 ** S.CODE_FRAC
    return means


class Bench:
    def __init__(self, work):
        self.work = Path(work)
        self.vvp = compile_bench(self.work)
        self.total = 0

    def run(self, name, run, checks):
        stim = self.work / f"{name}.stim"
        run.write(stim)
        mismatches, weights, kept, cycles = simulate(self.vvp, stim)
        if cycles != len(run.lines):
            print(f"  bench applied {cycles} of {len(run.lines)} cycles")
            mismatches += 1
        for speed in (0, 1):
            if weights.get(speed) != run.dig.sets[speed]:
                print(f"  weights {speed}: rtl {weights.get(speed)} model {run.dig.sets[speed]}")
                mismatches += 1
        model_kept = tuple(len(run.dig.kept[k]) for k in (1, 2, 3))
        if kept != model_kept:
            print(f"  kept: rtl {kept} model {model_kept}")
            mismatches += 1
        failed = [text for ok, text in checks(run, weights) if not ok]
        for text in failed:
            print(f"  check failed: {text}")
        self.total += mismatches + len(failed)
        print(f"{name}: cycles {len(run.lines)} rtl_mismatches {mismatches} "
              f"failed_checks {len(failed)} kept {kept}")
        return weights


def case_known_gain(bench):
    run = start({0: Pipeline(), 1: Pipeline(gains=GAINS_A)})
    run.calibrate(1)
    run.idle(4)

    def checks(run, weights):
        means = exact_means(run, run.dig.sets[1])
        result = []
        for stage, w18 in zip((1, 2, 3), run.dig.sets[1]):
            err = lsb(w18) - means[stage]
            print(f"  stage {stage}: weight {lsb(w18):.5f} LSB, pair mean {means[stage]:.5f}, "
                  f"error {err:+.5f}")
            result.append((abs(err) <= 1 / 64, f"stage {stage} weight off its pair mean"))
        result.append((not run.dig.calerr, "calerr"))
        return result

    return bench.run("known_gain", run, checks)


def case_comparator_disagrees(bench, reference):
    run = start({0: Pipeline(), 1: Pipeline(gains=GAINS_A)})
    run.disagree = True
    run.calibrate(1)
    run.idle(4)
    return bench.run("comparator_disagrees", run, lambda run, w: [
        (w[1] == reference[1], "weights moved with the comparators of forced stages")])


def case_level_change(bench, reference):
    for change in ("early", "late"):
        run = start({0: Pipeline(), 1: Pipeline(gains=GAINS_A)})
        run.calibrate(1, change=change)
        run.idle(4)
        bench.run(f"level_change_{change}", run, lambda run, w: [
            (w[1] == reference[1], "weights depend on where the level changes in the guard")])

    # one conversion outside the guard: each multiply-by-two conversion sees the next level
    run = start({0: Pipeline(), 1: Pipeline(gains=GAINS_A)})
    run.calibrate(1, shift=1, change="early")
    run.idle(4)

    def checks(run, weights):
        moved = [lsb(a) - lsb(b) for a, b in zip(weights[1], reference[1])]
        print("  weight shift outside the guard, LSB: "
              + ", ".join(f"W{k} {d:+.3f}" for k, d in zip((1, 2, 3), moved)))
        return [(abs(moved[0]) > 0.1, "a level change outside the guard went unseen")]

    bench.run("level_change_outside_guard", run, checks)


def case_overrange(bench):
    run = start({0: Pipeline(), 1: Pipeline(gains=(2.06,) * 6)})
    run.calibrate(1)
    first = run.cycle
    count = 80
    for i in range(count):
        run.step(-1.3 * S.VREF + 2.6 * S.VREF * i / (count - 1))
    run.idle(S.LATENCY + 2)

    def checks(run, weights):
        codes = sample_codes(run, first, count)
        print(f"  codes {codes[:3]} .. {codes[-3:]}")
        return [(codes[0] == 0 and codes[-1] == 1023, "over-range does not clip to 0/1023"),
                (all(b >= a for a, b in zip(codes, codes[1:])), "codes wrap on over-range")]

    return bench.run("overrange", run, checks)


def case_cal_drop(bench):
    run = start({0: Pipeline(), 1: Pipeline(gains=GAINS_A)})
    run.calibrate(1)
    run.idle(4)
    kept_sets = dict(run.dig.sets)
    run.pipelines[1] = Pipeline(gains=GAINS_B)
    run.calibrate(1, drop_after=100)
    run.idle(6)
    run.calibrate(1, drop_after=S.CAL_TO_BUSY + S.CONVERSIONS + 3000)
    run.idle(6)
    first = run.cycle
    ramp(run)
    return bench.run("cal_drop", run, lambda run, w: [
        (run.dig.sets == kept_sets, "a dropped calibration changed the stored weights"),
        (not run.dig.busy, "busy still high after the drop"),
        (len(sample_codes(run, first, RAMP)) == RAMP, "ramp")])


def case_speed_sets(bench):
    run = start({0: Pipeline(gains=GAINS_B), 1: Pipeline(gains=GAINS_A)})
    run.calibrate(1)
    run.idle(4)
    run.calibrate(0)
    run.idle(4)
    first1 = run.cycle + 3
    run.idle(3, speed=1)
    ramp(run)
    run.idle(3, speed=0)
    first0 = run.cycle
    ramp(run)

    def checks(run, weights):
        codes1 = sample_codes(run, first1, RAMP)
        codes0 = sample_codes(run, first0, RAMP)
        nominal = (M.NOMINAL18[1], M.NOMINAL18[2], M.NOMINAL18[3])
        print(f"  set 1 beta1 {lsb(weights[1][0]):.4f}, set 0 beta1 {lsb(weights[0][0]):.4f}")
        return [(weights[0] != weights[1], "one set for both speeds"),
                (nominal not in (weights[0], weights[1]), "a speed kept its nominal set"),
                (codes0 != codes1, "SPEED does not change the correction")]

    return bench.run("speed_sets", run, checks)


def case_extremes(bench):
    for gain in (1.9, 2.0):
        for offset in (9e-3, -9e-3):
            gains = (gain, gain, gain, 1.97, 1.97, 1.97)
            run = start({0: Pipeline(), 1: Pipeline(gains=gains, offset=offset)})
            run.calibrate(1)
            run.idle(4)
            name = f"extreme_g{gain:.1f}_o{offset * 1e3:+.0f}mV"

            def checks(run, weights):
                kept3, kept2 = len(run.dig.kept[3]), len(run.dig.kept[2])
                print(f"  usable pairs: stage 3 {run.dig.usable[3]} of 28, "
                      f"stage 2 {run.dig.usable[2]} of 16")
                return [(kept3 >= 8, f"stage 3 kept {kept3}"),
                        (kept2 >= 8, f"stage 2 kept {kept2}"),
                        (not run.dig.calerr, "calerr")]

            bench.run(name, run, checks)


def case_too_few_pairs(bench):
    # stage-2 and stage-3 windows missed: calerr and the set kept
    run = start({0: Pipeline(), 1: Pipeline(gains=(2.0,) * 6, offset=40e-3)})
    run.calibrate(1)
    run.idle(4)
    nominal = (M.NOMINAL18[1], M.NOMINAL18[2], M.NOMINAL18[3])
    return bench.run("too_few_pairs", run, lambda run, w: [
        (run.dig.calerr, "calerr not raised"), (w[1] == nominal, "set written despite calerr")])


def main(argv=None):
    work = os.environ.get("SIGNOFF_DIR")
    work = Path(work) / "logic" if work else Path(tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = Bench(work)
        reference = case_known_gain(bench)
        case_comparator_disagrees(bench, reference)
        case_level_change(bench, reference)
        case_overrange(bench)
        case_cal_drop(bench)
        case_speed_sets(bench)
        case_extremes(bench)
        case_too_few_pairs(bench)
    except Exception as error:  # a bench that cannot run fails
        print(f"error: {error}")
        return 2
    # the figure is judged where it is read; a non-zero exit means the bench could not run
    print(f"mismatches = {bench.total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
