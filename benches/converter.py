"""Whole-converter bench: two-mode capture live on the transistors, replay, then a ramp or a sine."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from measure.stage import read_wrdata  # noqa: E402
import model as model_bench  # noqa: E402
from sarvessa import replay, schedule  # noqa: E402

PERIOD = 50e-9
SLOW_PERIOD = 200e-9
EDGE = 0.2e-9
VCM = 0.6
VREF = 0.4
LSB = 2 * VREF / 256
SOURCE_OHMS = 50
CLOCK_DELAY = 5e-9
RESET_CYCLES = 4
WARMUP_CYCLES = 12
RAMP_SAMPLES = 64
SINE_SAMPLES = 128
SINE_BIN = 61
POWER5_SAMPLES = 16
PROGRESS_SECONDS = 120

# Simulator settings. A tolerance study (the convert bench at tt with every tolerance and the step
# limit halved) moved the ramp by 0.025 LSB and W2, W3 not at all under gear, but W1 by 0.125 LSB,
# over the 0.05 LSB it allows (doc/design-notes.md). ngspice sets trtol to 1 when XSPICE devices
# are present, so xtrtol restores the usual 7.
TOLERANCES = {"reltol": 1e-3, "abstol": 1e-10, "vntol": 1e-5, "xtrtol": 7, "tmax": 2e-9}

# Gear integration: trapezoidal integration, damped or not, stopped with "timestep too small"
# about 1.5 ns after a clock edge at one corner or another (doc/design-notes.md).
METHOD = "gear"

# KLU takes exactly the steps and iterations that Sparse 1.3 takes here, in 9-16% less time
# on the 1213-transistor netlist (doc/design-notes.md)
SOLVER = "klu"

# nets whose common mode the convert run reports: references and each stage's residue
BIAS_NETS = ("vcmo", "vcmi", "vbn", "vbp")

PARENTS = ["stage1", "stage", "flash", "sarvessa"]
VVP = ROOT / "build/rtl/sarvessa_cosim.vvp"


def logic_netlist(folder):
    """The logic cell with its compiled RTL linked into the run folder (ngspice lowers sim_args' case)."""
    if not VVP.is_file():
        sys.stderr.write(f"missing {VVP}: run make rtl\n")
        sys.exit(1)
    link = folder / "sarvessa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    text = (ROOT / "cells/logic.spice").read_text().replace("$ROOT/build/rtl/sarvessa_cosim.vvp", "./sarvessa_cosim.vvp")
    path = folder / "logic.spice"
    path.write_text(text)
    return path


def cycle_start(n, period=PERIOD):
    """Rising CLK edge that opens cycle n."""
    return CLOCK_DELAY + n * period


def change_time(n, period=PERIOD):
    """Input for sample n is set in the middle of the hold phase before it."""
    return cycle_start(n, period) - 0.25 * period


def staircase(values, period=PERIOD):
    """PWL points of a differential staircase, one value a sample from sample 0; a step only where it changes."""
    points = [(0.0, values[0] if values else 0.0)]
    level = points[0][1]
    for offset, value in enumerate(values):
        if value == level:
            continue
        at = change_time(offset, period)
        if at <= points[-1][0]:
            raise ValueError(f"sample {offset} changes before the previous step")
        points += [(at, level), (at + EDGE, value)]
        level = value
    return points


def pwl(points):
    text, line = [], []
    for at, value in points:
        line.append(f"{at:.6e} {value:.6e}")
        if len(line) == 6:
            text.append("+ " + " ".join(line))
            line = []
    if line:
        text.append("+ " + " ".join(line))
    return "\n".join(text)


def logic_pwl(edges, vdd):
    """Bench logic level: list of (time, high) with real edges."""
    points = [(0.0, vdd if edges[0][1] and edges[0][0] == 0 else 0.0)]
    level = points[0][1]
    for at, high in edges:
        if at == 0:
            continue
        target = vdd if high else 0.0
        points += [(at, level), (at + EDGE, target)]
        level = target
    return pwl(points)


def initial_conditions(vdd):
    """Start state: bias and common-mode nets near their values, every held comparator output decided.

    The operating point of fifteen undecided latches and the switched-capacitor nodes does not
    converge, so the run starts from these and warms up."""
    nodes = {"xadc.vbn": 0.4, "xadc.vbp": vdd - 0.545, "xadc.vcmi": vdd / 4, "xadc.vcmo": VCM,
             "vrefp": VCM + VREF / 2, "vrefn": VCM - VREF / 2, "vinp": VCM, "vinn": VCM}
    # The kit's cap_cmim puts its capacitance behind an inner node (55 mohm in series), which uic
    # would start at 0 V: the decoupling caps start charged to their outer nodes' levels instead.
    nodes |= {"xadc.xcref1.1": VCM + VREF / 2, "xadc.xcref2.1": VCM + VREF / 2,
              "xadc.xbias.xcmo1.1": VCM + VREF / 2, "xadc.xbias.xcmo2.1": VCM,
              "xadc.xbias.xcmi.1": vdd / 4, "xadc.xbias.xcbn.1": 0.4, "xadc.xbias.xcbp.1": vdd - 0.545}
    for stage in range(1, 7):
        nodes |= {f"xadc.h{stage}": 0, f"xadc.xs{stage}.hn": vdd, f"xadc.l{stage}": 0, f"xadc.xs{stage}.ln": vdd}
    nodes |= {"xadc.fl2": 0, "xadc.xfl.fl2n": vdd, "xadc.fl1": 0, "xadc.xfl.fl1n": vdd, "xadc.fl0": vdd, "xadc.xfl.fl0n": 0}
    words = [f"v({node})={value:g}" for node, value in nodes.items()]
    return "\n".join(".ic " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6))


def tolerances(scale):
    """Simulator settings, every tolerance and the step limit multiplied by scale."""
    if not scale > 0:
        raise ValueError(f"tolerance scale {scale!r} must be positive")
    return {name: value * scale for name, value in TOLERANCES.items()}


def saved_nets():
    """Reference and residue nets of the whole converter, as ngspice names them."""
    nets = [f"xadc.{net}" for net in BIAS_NETS] + ["vrefp", "vrefn"]
    for stage in range(1, 7):
        nets += [f"xadc.r{stage}p", f"xadc.r{stage}n"]
    return nets


def build_deck(mode, vdd, header, netlist, folder, scale=1.0):
    period = SLOW_PERIOD if mode == "power5" else PERIOD
    speed = 0 if mode == "power5" else 1
    if mode == "power5":
        cal_cycle = release = None
        first = WARMUP_CYCLES
        count = POWER5_SAMPLES
    else:
        cal_cycle = WARMUP_CYCLES
        release = cal_cycle + schedule.CAL_HOLD
        first = release + 2
        count = RAMP_SAMPLES if mode == "convert" else SINE_SAMPLES
    # power5 reads only the supply and stops with its last sample; the ramp and the sine run on
    # until that sample's code is out
    cycles = first + count + (0 if mode == "power5" else schedule.LATENCY + 2)

    # one differential level a sample: capture levels, then the ramp (or zero under the sine)
    if release is None:
        values = [0.0] * first
    else:
        values = [schedule.level_volts(m, cal_cycle) if m < release else 0.0 for m in range(first)]
    if mode == "convert":
        span = VREF - 4 * LSB
        values += list(np.linspace(-span, span, count))
    points = staircase(values, period)

    amplitude = VREF * 10 ** (-0.5 / 20)
    frequency = SINE_BIN / SINE_SAMPLES / period
    sine_start = cycle_start(first, period) - period
    with_sine = mode in ("sine", "power5")
    sine_p = f"SIN(0 {amplitude / 2:.6e} {frequency:.6e} {sine_start:.6e})" if with_sine else "0"
    sine_n = f"SIN(0 {-amplitude / 2:.6e} {frequency:.6e} {sine_start:.6e})" if with_sine else "0"

    # control pins change just after a negedge, away from the logic's posedges
    late = 0.6 * period
    reset = [(0, False), (cycle_start(RESET_CYCLES, period) + late, True)]
    if release is None:
        cal = [(0, False)]
    else:
        cal = [(0, False), (cycle_start(cal_cycle) + late, True), (cycle_start(release) + late, False)]
    stop = cycle_start(cycles, period)
    settings = tolerances(scale)
    saves = " ".join(f"v({net})" for net in saved_nets()) if mode == "convert" else ""
    write_nets = f"wrdata nets.txt {saves}" if saves else ""

    includes = "\n".join([f".include {logic_netlist(folder)}"] + [f".include {ROOT}/cells/{name}.spice" for name in PARENTS])
    deck = f"""* Sarvessa whole converter, {mode}
.include {header}
.include {netlist}
{includes}

* supplies and references, 50 ohm sources
VDD vdd 0 {vdd}
VREFP refp_s 0 {VCM + VREF / 2}
VREFN refn_s 0 {VCM - VREF / 2}
RREFP refp_s vrefp {SOURCE_OHMS}
RREFN refn_s vrefn {SOURCE_OHMS}

* input: capture levels and the ramp as a staircase, the sine added on top
VCMIN cm_s 0 {VCM}
VLEVP lev_p cm_s PWL(
{pwl([(t, v / 2) for t, v in points])})
VLEVN lev_n cm_s PWL(
{pwl([(t, -v / 2) for t, v in points])})
VSINP sin_p lev_p {sine_p}
VSINN sin_n lev_n {sine_n}
RINP sin_p vinp {SOURCE_OHMS}
RINN sin_n vinn {SOURCE_OHMS}

* clock and control pins
VCLK clk_s 0 PULSE(0 {vdd} {CLOCK_DELAY - EDGE / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period})
RCLK clk_s clk {SOURCE_OHMS}
VSPEED speed_s 0 {vdd * speed}
RSPEED speed_s speed 1k
VRST rst_s 0 PWL(
{logic_pwl(reset, vdd)})
RRST rst_s rst_n 1k
VCAL cal_s 0 PWL(
{logic_pwl(cal, vdd)})
RCAL cal_s cal 1k

XADC vdd 0 vinp vinn vrefp vrefn clk speed cal rst_n busy calerr
+ d7 d6 d5 d4 d3 d2 d1 d0 df1 df0 sarvessa

.option reltol={settings["reltol"]:.3g} abstol={settings["abstol"]:.3g} vntol={settings["vntol"]:.3g} method={METHOD} {SOLVER}
{initial_conditions(vdd)}
.save i(vdd) {saves}
.tran 0.5n {stop:.6e} 0 {settings["tmax"]:.3g} uic
.control
set xtrtol={settings["xtrtol"]:g}
set wr_singlescale
set wr_vecnames
run
meas tran supply_a avg i(vdd) from={cycle_start(first, period):.6e} to={stop:.6e}
print supply_a
rusage traniter tranpoints
{write_nets}
.endc
.end
"""
    path = folder / f"{mode}.sp"
    path.write_text(deck)
    return path, list(range(first, first + count)), cycles


def phase_name(cycle, mode):
    """Part of the run a cycle belongs to: warm-up, capture (CAL high) or the measurement."""
    if mode == "power5":
        return "warm-up" if cycle < WARMUP_CYCLES else "power"
    if cycle < WARMUP_CYCLES:
        return "warm-up"
    if cycle < WARMUP_CYCLES + schedule.CAL_HOLD + 2:
        return "capture"
    return "ramp" if mode == "convert" else "sine"


def cycles_done(record):
    """Clock posedges the logic has recorded so far (the record is flushed every edge)."""
    try:
        return sum(1 for line in record.read_text(errors="replace").splitlines() if line.startswith("P "))
    except FileNotFoundError:
        return 0


def run_ngspice(deck, folder, mode, cycles):
    """Run the deck, printing a progress line every PROGRESS_SECONDS (cycle, phase, time so far)."""
    log = folder / f"{deck.stem}.log"
    record = folder / replay.RECORD
    record.unlink(missing_ok=True)
    started = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                cycle = max(cycles_done(record) - 1, 0)
                minutes = (time.time() - started) / 60
                print(f"progress: cycle {cycle} of {cycles} ({phase_name(cycle, mode)}), {minutes:.1f} min", flush=True)
    seconds = time.time() - started
    if process.returncode != 0:
        sys.stderr.write(f"ngspice failed (exit {process.returncode}); see {log}\n")
        sys.exit(1)
    return (seconds, *read_log(log))


def read_log(log):
    """Average supply current, d_cosim time reversals, Newton iterations and timepoints from an ngspice log."""
    text = log.read_text(errors="replace")
    supply = None
    counts = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] == "supply_a":
            supply = float(words[1])
        if line.startswith("Transient iterations") or line.startswith("Transient timepoints"):
            counts[words[1]] = int(words[-1])
    if supply is None or len(counts) != 2:
        sys.stderr.write(f"no supply current or iteration count in {log}\n")
        sys.exit(1)
    # The Icarus shim reports a step that ngspice rejected after the logic had moved on; the
    # logic is then a few ps ahead, far from the mid-phase sampling, so it is counted, not fatal.
    return supply, text.count("time reversal"), counts["iterations"], counts["timepoints"]


def edges_before(record, seconds):
    """Recorded clock posedges earlier than the bench's first clock edge."""
    count = 0
    for line in record.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "P" and float(words[1]) * 1e-9 < seconds:
            count += 1
    return count


def beta1_error_pct(model_w1, transistor_w1):
    """Model's stage-1 weight against the transistor run's, percent of the transistor value."""
    if not (model_w1 > 0 and transistor_w1 > 0):
        raise ValueError(f"weights {model_w1!r}, {transistor_w1!r} must be positive")
    return 100 * abs(model_w1 - transistor_w1) / transistor_w1


def analyse(mode, folder, samples, vdd, supply, model_w1=None):
    """Replay the run folder's record, then print the calibration and the measurement."""
    try:
        figures, codes, failures = replay.run_replay(folder / replay.RECORD, folder, folder / "codes.txt")
    except replay.RecordError as error:
        sys.stderr.write(f"replay failed: {error}\n")
        sys.exit(1)
    for name in ("beta1", "w2", "w3", "pairs1", "pairs2", "pairs3", "calerr", "force_mismatches", "engine_cycles"):
        print(f"{name} = {figures[name]}")
    if model_w1 is not None:
        print(f"beta1_model = {model_w1:.4f}")
        try:
            print(f"beta1_err_pct = {beta1_error_pct(model_w1, float(figures['beta1'])):.3f}")
        except ValueError as error:
            sys.stderr.write(f"beta1 agreement: {error}\n")
            sys.exit(1)
    if failures:
        sys.stderr.write("replay failed: " + "; ".join(failures) + "\n")
        sys.exit(1)

    # the replay counts every recorded posedge, including the one the uic start shows at t=0
    early = edges_before(folder / replay.RECORD, CLOCK_DELAY / 2)
    by_sample = {sample - early: code for sample, code in codes}
    missing = [m for m in samples if m not in by_sample]
    if missing:
        sys.stderr.write(f"no code for samples {missing[:4]}\n")
        sys.exit(1)
    values = np.array([by_sample[m] for m in samples], float) / 4
    if mode == "convert":
        span = VREF - 4 * LSB
        inputs = np.linspace(-span, span, RAMP_SAMPLES)
        print(f"ramp_dev_lsb = {measure.line_deviation(values, x=inputs):.4f}")
        offset, gain = measure.ramp_offset_gain(values, inputs, LSB)
        print(f"offset_mv = {offset * 1e3:.3f}")
        print(f"gain_lsb_per_lsb = {gain:.5f}")
        print(f"clipped = {measure.clipped(values, 0, 255.75)}")
    else:
        print(f"sndr_db = {measure.sndr_db(values, signal_bin=SINE_BIN):.3f}")
        print(f"power_mw = {abs(supply) * vdd * 1e3:.4f}")


def common_mode_figures(nets, vdd, first_cycle, last_cycle):
    """Reference errors and each stage's residue common mode against VCMO at the end of its amplify phase."""
    time = nets["time"]
    vcmo = nets["xadc.vcmo"]
    cycles = np.arange(first_cycle, last_cycle)
    ends = {1: cycle_start(cycles + 1) - 1e-9, 0: cycle_start(cycles) + PERIOD / 2 - 1e-9}
    figures = {
        "vcmo_err_mv": measure.worst_deviation(time, vcmo, (nets["vrefp"] + nets["vrefn"]) / 2, ends[1]) * 1e3,
        "vcmi_err_mv": measure.worst_deviation(time, nets["xadc.vcmi"], vdd / 4, ends[1]) * 1e3,
    }
    for stage in range(1, 7):
        cm = (nets[f"xadc.r{stage}p"] + nets[f"xadc.r{stage}n"]) / 2
        figures[f"cm_err{stage}_mv"] = measure.worst_deviation(time, cm, vcmo, ends[stage % 2]) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["convert", "sine", "power5"])
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/converter")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # the tolerance study runs the same bench with every tolerance halved
    scale = float(os.environ.get("SARVESSA_TOLERANCE_SCALE", "1"))

    # the model's W1 from its own short block runs at this corner, before the long run; only
    # where beta1_agreement is judged, so not on a mismatch sample
    model_w1 = None
    if args.mode == "convert" and not os.environ.get("SIGNOFF_SEED"):
        print("progress: the model's block runs", flush=True)
        try:
            model_w1 = model_bench.beta1(vdd, float(os.environ.get("SIGNOFF_TEMP", "27")), header,
                                         netlist, folder / "model")
        except (model_bench.model.BenchError, ValueError) as error:
            sys.stderr.write(f"model: {error}\n")
            sys.exit(1)

    deck, samples, cycles = build_deck(args.mode, vdd, header, netlist, folder, scale)
    seconds, supply, reversals, iterations, timepoints = run_ngspice(deck, folder, args.mode, cycles)
    print(f"cycles = {cycles}")
    print(f"cosim_time_reversals = {reversals}")
    print(f"newton_iterations = {iterations}")
    print(f"timepoints = {timepoints}")
    print(f"s_per_cycle = {seconds / cycles:.3f}")
    if args.mode == "power5":
        print(f"power_mw = {abs(supply) * vdd * 1e3:.4f}")
        return

    if args.mode == "convert":
        try:
            nets = read_wrdata(folder / "nets.txt")
            figures = common_mode_figures(nets, vdd, WARMUP_CYCLES, cycles - 1)
        except (ValueError, KeyError) as error:
            sys.stderr.write(f"common-mode record: {error}\n")
            sys.exit(1)
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
    analyse(args.mode, folder, samples, vdd, supply, model_w1)


if __name__ == "__main__":
    main()
