"""Model bench: short block runs at this corner, the model's parameters fitted to them, SNDR and weights."""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sarvessa import model  # noqa: E402

EDGE = 0.2e-9
VCM_INPUT = 0.6
SOURCE_OHMS = 50
JOBS = 3

# The stage runs' relative tolerance, by a tolerance study (doc/design-notes.md, "Simulation
# cost of the tail"): at 1e-3 and at 5e-4 the fitted figures agree within 0.01 dB, and the step
# limit (a hundredth of the period) is what the loop-gain fit needs.
STAGE_RELTOL = 1e-3

WARMUP_CYCLES = 3

# Conversions of every chain: differential input (V) and the decision, forced as the
# calibration forces it ("+1", "0") or left to the stage's comparators ("cmp").
LEVELS = (
    (0.39, "cmp"), (0.35, "cmp"), (0.29, "cmp"), (0.18, "+1"), (0.18, "0"), (0.13, "+1"),
    (0.13, "0"), (0.09, "cmp"), (0.02, "cmp"), (-0.07, "cmp"), (-0.13, "cmp"), (-0.21, "cmp"),
    (-0.29, "cmp"), (-0.35, "cmp"), (-0.39, "cmp"),
)

# residue read at these shares of the half period into amplify, then when the next stage samples
READ_AT = (0.64, 0.72, 0.8, 0.88)

# chain: cell, its (cu, k), the next stage's unit capacitor and switch scale, output wire load
CHAINS = {
    "s1": ("stage1", None, 0.2e-12, 1.0, 20e-15),
    "k2": ("stage", (0.2e-12, 0.5), 0.1e-12, 0.5, 15e-15),
    "k4": ("stage", (0.1e-12, 0.25), 0.1e-12, 0.5, 10e-15),
}


def schedule():
    """Input index of each cycle, warm-up first."""
    return [0] * WARMUP_CYCLES + list(range(len(LEVELS)))


def cycle_times(speed):
    """Start of each cycle (CLK rise) and of its amplify phase (CLK fall), and the stop time."""
    period = model.PERIOD[speed]
    starts = period * np.arange(len(schedule()))
    return starts, starts + period / 2, period * len(schedule())


def pwl(points):
    words = [f"{t * 1e9:.4f}n {v:.6g}" for t, v in points]
    lines = [" ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


def steps(changes, first):
    """PWL of a level that changes at given times, with 0.2 ns edges."""
    points = [(0.0, first)]
    level = first
    for at, value in changes:
        if value != level:
            points += [(at, level), (at + EDGE, value)]
            level = value
    return points


def clock(speed, vdd):
    starts, falls, stop = cycle_times(speed)
    points = [(0.0, vdd)]
    for start, fall in zip(starts, falls):
        if start > 0:
            points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd)]
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points += [(stop - EDGE / 2, 0.0), (stop + EDGE / 2, vdd)]
    return pwl(points)


def input_sources(name, speed, cm):
    """Differential input: each cycle's level set in the middle of the amplify phase before it."""
    starts, falls, _ = cycle_times(speed)
    values = [LEVELS[i][0] for i in schedule()]
    half = model.PERIOD[speed] / 4
    changes = [(start - half, v) for start, v in zip(starts[1:], values[1:])]
    p = steps([(t, cm + v / 2) for t, v in changes], cm + values[0] / 2)
    n = steps([(t, cm - v / 2) for t, v in changes], cm - values[0] / 2)
    return (f"V{name}P {name}_sp 0 {pwl(p)}\nR{name}P {name}_sp {name}_inp {SOURCE_OHMS}\n"
            f"V{name}N {name}_sn 0 {pwl(n)}\nR{name}N {name}_sn {name}_inn {SOURCE_OHMS}\n")


def force_sources(speed, vdd):
    """Force enable and value, changed in the middle of the sampling phase (the multiplexer is
    transparent while the latch phase is high, so they must not move during amplify)."""
    starts, _, _ = cycle_times(speed)
    modes = [LEVELS[i][1] for i in schedule()]
    quarter = model.PERIOD[speed] / 4
    enable = [(t + quarter, vdd if m != "cmp" else 0.0) for t, m in zip(starts, modes)]
    value = [(t + quarter, vdd if m == "+1" else 0.0) for t, m in zip(starts, modes)]
    first_en = vdd if modes[0] != "cmp" else 0.0
    first_val = vdd if modes[0] == "+1" else 0.0
    return (f"VFEN fen 0 {pwl(steps(enable[1:], first_en))}\n"
            f"VFVAL fval 0 {pwl(steps(value[1:], first_val))}\n")


def mos(width_um):
    """Width, length and junctions of a minimum-length switch (0.34 um strips each side)."""
    w = width_um
    return f"w={w:g}u l=0.13u as={0.34 * w:g}p ad={0.34 * w:g}p ps={2 * w + 0.68:g}u pd={2 * w + 0.68:g}u"


def load(name, unit, scale):
    """Next stage as it samples in P2: switches, Cs = 2 units per side to its summing node,
    its sub-DAC switches in P1 and two comparators (its own summing-node loop left out)."""
    side = (unit / 1.5e-15) ** 0.5
    wide = 2 * scale
    return f"""XT{name}P VDD 0 P2 P2B {name}_op {name}_bp tgswitch s={scale:g}
XT{name}N VDD 0 P2 P2B {name}_on {name}_bn tgswitch s={scale:g}
XC{name}AP {name}_lsp {name}_bp cap_cmim w={side:.3f}u l={side:.3f}u
XC{name}BP {name}_lsp {name}_bp cap_cmim w={side:.3f}u l={side:.3f}u
XC{name}AN {name}_lsn {name}_bn cap_cmim w={side:.3f}u l={side:.3f}u
XC{name}BN {name}_lsn {name}_bn cap_cmim w={side:.3f}u l={side:.3f}u
XM{name}SP {name}_lsp P2E VCMI 0 sg13_lv_nmos {mos(2 * scale)}
XM{name}SN {name}_lsn P2E VCMI 0 sg13_lv_nmos {mos(2 * scale)}
XM{name}DP {name}_bp P1B {name}_rp VDD sg13_lv_pmos {mos(2 * wide)}
XM{name}DN {name}_bn P1 {name}_rn 0 sg13_lv_nmos {mos(wide)}
XK{name}H VDD 0 {name}_op {name}_on {name}_rp {name}_rn P2 P2B P2E P1 {name}_lh {name}_lhn {name}_lhr {name}_lhrn comparator ratio=0.25
XK{name}L VDD 0 {name}_on {name}_op {name}_rp {name}_rn P2 P2B P2E P1 {name}_ll {name}_lln {name}_llr {name}_llrn comparator ratio=0.25
R{name}SP {name}_lsp VCMI 100Meg
R{name}SN {name}_lsn VCMI 100Meg
XW{name}B1 {name}_bp 0 cparasitic c=8f
XW{name}B2 {name}_bn 0 cparasitic c=8f
"""


def chain(name, vdd):
    """One stage under test and its load. Each chain has its own references, as the converter
    has one set for its stages: the chains convert the same levels at the same time, and a
    shared set would see three times one stage's correlated sub-DAC charge."""
    cell, sizes, unit, scale, wire = CHAINS[name]
    params = "" if sizes is None else f" cu={sizes[0]:g} k={sizes[1]:g}"
    refs = f"{name}_rp {name}_rn"
    return f"""V{name}RP {name}_rp0 0 0.8
R{name}RP {name}_rp0 {name}_rp {SOURCE_OHMS}
V{name}RN {name}_rn0 0 0.4
R{name}RN {name}_rn0 {name}_rn {SOURCE_OHMS}
XC{name}R1 {refs} cap_cmim w=92u l=92u
XC{name}R2 {refs} cap_cmim w=92u l=92u
X{name} VDD 0 {name}_inp {name}_inn {name}_op {name}_on {refs} VCMI VCMO VBP VBN P1 P1E P1B P2 P1R fen fval {name}_h {name}_l {cell}{params}
{load(name, unit, scale)}XW{name}OP {name}_op 0 cparasitic c={wire * 1e15:g}f
XW{name}ON {name}_on 0 cparasitic c={wire * 1e15:g}f
"""


def stage_deck(speed, vdd, header, netlist, folder):
    """Stage 1, a k = 1/2 and a k = 1/4 stage converting LEVELS side by side on one clock."""
    _, _, stop = cycle_times(speed)
    # stages 2-6 take their input at VCMO, the references' midpoint
    cms = {"s1": VCM_INPUT, "k2": VCM_INPUT, "k4": VCM_INPUT}
    nodes = ["P2", "P2E"]
    for name in CHAINS:
        nodes += [f"{name}_op", f"{name}_on", f"{name}_h", f"{name}_l"]
    ic = [f"v(VBN)=0.4 v(VBP)={vdd - 0.55:.4g} v(VCMI)={vdd / 4:.4g} v(VCMO)={VCM_INPUT:.4g}",
          " ".join(f"v({name}_rp)=0.8 v({name}_rn)=0.4" for name in CHAINS),
          f"v(xbias.na)=0.45 v(xbias.nb)={vdd - 0.5:.4g} v(CLK)={vdd:.4g}",
          "v(xs1.cmf)=0.36 v(xk2.cmf)=0.4 v(xk4.cmf)=0.4"]
    for name in CHAINS:
        ic.append(f"v({name}_h)=0 v(x{name}.hn)={vdd:.4g} v({name}_l)=0 v(x{name}.ln)={vdd:.4g} "
                  f"v({name}_lh)=0 v({name}_lhn)={vdd:.4g} v({name}_ll)=0 v({name}_lln)={vdd:.4g}")
    text = f"""* Sarvessa model parameters: stage 1, k = 1/2 and k = 1/4 stages converting, speed {speed}
.include {header}
.options reltol={STAGE_RELTOL:g} klu
.include {netlist}
.include {ROOT}/cells/stage1.spice
.include {ROOT}/cells/stage.spice

VDD VDD 0 {vdd}
VSPEED SPEED 0 {vdd * speed}
XBIAS VDD 0 SPEED s1_rp s1_rn VBP VBN VCMI VCMO bias

* clock through 50 ohm
VCLK clk_s 0 {clock(speed, vdd)}
RCLK clk_s CLK {SOURCE_OHMS}
XCLK VDD 0 CLK P1 P1E P2 P2E P1B P2B P1R P2R clkgen

XWVCMI VCMI 0 cparasitic c=50f
XWVCMO VCMO 0 cparasitic c=50f

{force_sources(speed, vdd)}
"""
    for name in CHAINS:
        text += f"* chain {name}\n{input_sources(name, speed, cms[name])}{chain(name, vdd)}\n"
    text += "\n".join(f".ic {line}" for line in ic)
    text += f"""
.save {" ".join(f"v({n})" for n in nodes)}
.control
set wr_singlescale
set wr_vecnames
tran 50p {(stop + 5e-9) * 1e9:.3f}n 0 {model.PERIOD[speed] / 100 * 1e9:g}n uic
wrdata stages_speed{speed}.txt {" ".join(f"v({n})" for n in nodes)}
rusage traniter
.endc
.end
"""
    path = folder / f"stages_speed{speed}.sp"
    path.write_text(text)
    return path


def noise_deck(speed, header, netlist, folder):
    """The stage-1 loop bench closed and held in amplify, for .noise of the residue as stage
    2's sampling capacitors take it (their plates behind its switches, the other side held at
    VCMI), so that the switches' bandwidth bounds the integral."""
    body = (ROOT / "benches/ota1_loop.sp").read_text().splitlines()[1:]
    body = "\n".join(body).replace("Vin0 vin0 0 0.6", "Vin0 vin0 0 dc 0.6 ac 1")
    start = body.index("* loop break")
    closed = ("* loop closed: outputs tied to the feedback pins\n"
              "VTP OUTP FBP 0\nVTN OUTN FBN 0\n")
    control = """.control
noise v(LP,LN) Vin0 dec 20 1e5 1e10
setplot noise2
let onoise_v = onoise_total
echo "onoise_v = $&onoise_v"
.endc
.end
"""
    text = (f"* Sarvessa model: stage-1 output noise in amplify, speed {speed}\n.include {header}\n"
            f".include {netlist}\n" + body[:start].replace(".param speed=1", f".param speed={speed}")
            + closed + control)
    path = folder / f"noise_speed{speed}.sp"
    path.write_text(text)
    return path


def comparator_deck(header, netlist, folder):
    body = "\n".join((ROOT / "benches/comp_step.sp").read_text().splitlines()[1:])
    text = f"* Sarvessa model: comparator trip points after a full-scale step\n.include {header}\n.include {netlist}\n{body}\n"
    path = folder / "comparators.sp"
    path.write_text(text)
    return path


def run(deck):
    log = deck.with_suffix(".log")
    started = time.time()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise model.BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}); see {log}")
    return log, time.time() - started


def printed(log, names):
    """name = number lines of an ngspice log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            found[words[0]] = words[2]
    return model.figures(found, names, str(log))


def read_table(path):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) < 3:
        raise model.BenchError(f"no record in {path}")
    names = [n.lower().removeprefix("v(").removesuffix(")") for n in lines[0].split()]
    try:
        table = np.array([[float(w) for w in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise model.BenchError(f"garbled record {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise model.BenchError(f"record {path}: rows of another width than its {len(names)} names")
    return {name: table[:, i] for i, name in enumerate(names)}


def crossings(time_s, wave, level, rising):
    above = wave > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in edges:
        if bool(above[i + 1]) != rising:
            continue
        t0, t1, v0, v1 = time_s[i], time_s[i + 1], wave[i], wave[i + 1]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


def conversions(record, speed, vdd):
    """Per chain: readings (input V, applied decision, residue V, time into amplify s) at
    READ_AT and at the instant the next stage samples, for every cycle after the warm-up; and
    the steepest residue slope (V/s) in any amplify phase, taken as the slew limit."""
    t = record["time"]
    starts, falls, stop = cycle_times(speed)
    half = model.PERIOD[speed] / 2
    rises = crossings(t, record["p2"], vdd / 2, True)
    opens = crossings(t, record["p2e"], vdd / 2, False)
    rows = {name: [] for name in CHAINS}
    slews = {name: 0.0 for name in CHAINS}
    for n, level in enumerate(schedule()):
        end = starts[n + 1] if n + 1 < len(starts) else stop
        rise = rises[(rises > falls[n] - 1e-9) & (rises < end)]
        sample = opens[(opens > falls[n]) & (opens < end + 4e-9)]
        if rise.size != 1 or sample.size != 1:
            raise model.BenchError(f"cycle {n}: no single amplify phase in the record")
        instants = [rise[0] + share * half for share in READ_AT] + [sample[0] - 20e-12]
        vin, mode = LEVELS[level]
        for name in CHAINS:
            middle = (rise[0] + sample[0]) / 2
            h = np.interp(middle, t, record[f"{name}_h"]) > vdd / 2
            low = np.interp(middle, t, record[f"{name}_l"]) > vdd / 2
            decision = {"+1": 1, "0": 0}.get(mode, 1 if h else (-1 if low else 0))
            residue = record[f"{name}_op"] - record[f"{name}_on"]
            if n < WARMUP_CYCLES:
                continue
            rows[name] += [(vin, decision, float(np.interp(at, t, residue)), at - rise[0])
                           for at in instants]
            grid = np.arange(rise[0], sample[0], 0.1e-9)
            slope = np.max(np.abs(np.diff(np.interp(grid, t, residue)))) / 0.1e-9
            slews[name] = max(slews[name], float(slope))
    return rows, slews


def block_runs(speeds, vdd, header, netlist, folder, noise=True):
    """Every block run of the model, at most JOBS ngspice processes at a time."""
    decks = {("stages", s): stage_deck(s, vdd, header, netlist, folder) for s in speeds}
    if noise:
        decks |= {("noise", s): noise_deck(s, header, netlist, folder) for s in speeds}
    decks[("comparators", None)] = comparator_deck(header, netlist, folder)
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {key: pool.submit(run, deck) for key, deck in decks.items()}
        logs = {key: f.result() for key, f in futures.items()}
    return decks, logs


def parameters(speeds, vdd, temp, folder, noise=True):
    """Fitted model parameters per speed from the block runs' records and logs."""
    comparators = printed(folder / "comparators.log", model.COMPARATOR_FIGURES)
    sets = {}
    for speed in speeds:
        rows, slews = conversions(read_table(folder / f"stages_speed{speed}.txt"), speed, vdd)
        onoise = printed(folder / f"noise_speed{speed}.log", ("onoise_v",))["onoise_v"] if noise else None
        sets[speed] = model.fit_converter(rows, slews, comparators, onoise, temp, speed)
    return sets


def beta1(vdd, temp, header, netlist, folder):
    """The model's W1 in LSB at 20 MS/s from its own block runs in folder (noiseless, as the
    transistor capture is)."""
    folder.mkdir(parents=True, exist_ok=True)
    block_runs([1], vdd, header, netlist, folder, noise=False)
    converter = parameters([1], vdd, temp, folder, noise=False)[1]
    return model.weights_lsb(model.calibrate(converter))[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--speeds", default="1,0", help="speeds to fit, e.g. 1 for the convert bench")
    args = parser.parse_args()
    speeds = [int(s) for s in args.speeds.split(",")]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.stderr.write(f"missing environment {error}\n")
        return 1
    try:
        _, logs = block_runs(speeds, vdd, header, netlist, folder)
        for (kind, speed), (_, seconds) in logs.items():
            suffix = "" if speed is None else f"_{speed}"
            print(f"run_s_{kind}{suffix} = {seconds:.1f}")
        sets = parameters(speeds, vdd, temp, folder)
        for speed in speeds:
            for name, value in model.report(sets[speed], speed):
                print(f"{name} = {value}")
        if 1 in speeds:
            weights = model.calibrated_weights(sets[1])[0]
            print(f"sndr_cal_20_sine_record_db = {model.record_sndr(sets[1], weights):.3f}")
        # full-code calibrated ramp at the fastest speed fitted, for the datasheet's transfer plot
        speed = max(speeds)
        vin, out = model.ramp_codes(sets[speed], model.calibrated_weights(sets[speed])[0])
        with open(folder / "ramp_codes.txt", "w") as f:
            f.write(f"# model bench, speed {speed}: input (V, differential) and D7..D0, calibrated\n")
            for v, code in zip(vin, out):
                f.write(f"{v:.6e} {code}\n")
    except model.BenchError as error:
        sys.stderr.write(f"model bench: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
