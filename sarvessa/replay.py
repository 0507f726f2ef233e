"""Replay a d_cosim record into the RTL: capture, engine, measurement; prints weights and codes."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import schedule as S

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [Path(__file__).resolve().parent / "replay_tb.sv", ROOT / "rtl" / "sarvessa_digital.sv"]
RECORD = "sarvessa_cosim.rec"
IN_BITS, OUT_BITS = 19, 18
CLK, RST_N, CAL = 0, 1, 2          # positions in the input string, clk first
FORCE = slice(0, 6)               # force bits in the output string
ENGINE_LIMIT = 20000


class RecordError(Exception):
    pass


def read_record(path):
    """[(edge, time_ns, inputs, outputs)] with inputs/outputs as strings of 0/1/x, MSB first."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if (len(fields) != 4 or fields[0] not in ("P", "N")
                or not re.fullmatch(r"[01xz]{%d}" % IN_BITS, fields[2])
                or not re.fullmatch(r"[01xz]{%d}" % OUT_BITS, fields[3])):
            raise RecordError(f"unparsed record line {number}: {line!r}")
        edges.append((fields[0], float(fields[1]), fields[2], fields[3]))
    if not edges:
        raise RecordError("empty record")
    return edges


def segments(edges):
    """(capture, measurement) edge index ranges: capture up to the last edge of the first CAL-high
    stretch after reset, measurement from the first CAL-low edge after it.

    Edges before reset are skipped in the search: ngspice's initial state can show every input
    high at time zero, before the reset pin is seen low."""
    reset = next((i for i, e in enumerate(edges) if e[2][RST_N] == "0"), None)
    if reset is None:
        raise RecordError("reset never seen in the record")
    high = [i for i, e in enumerate(edges) if i > reset and e[2][CAL] == "1"]
    if not high:
        raise RecordError("CAL never high in the record")
    end = high[0]
    while end < len(edges) and edges[end][2][CAL] == "1":
        end += 1
    if end == len(edges):
        raise RecordError("CAL never falls after the capture")
    return range(0, end), range(end, len(edges))


def edge_lines(edges, capture, measurement):
    lines = []
    for i in capture:
        edge, _, inputs, outputs = edges[i]
        lines.append(f"1 {i} {edge} {inputs} {outputs}")
    lines.append(f"2 {ENGINE_LIMIT} E {'0' * IN_BITS} {'0' * OUT_BITS}")
    for i in measurement:
        edge, _, inputs, outputs = edges[i]
        if "x" in inputs or "z" in inputs:
            raise RecordError(f"unknown input at measurement edge {i}")
        lines.append(f"3 {i} {edge} {inputs} {outputs}")
    return lines


def run_replay(record, work, codes_path=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RecordError("iverilog/vvp not found")
    edges = read_record(record)
    capture, measurement = segments(edges)
    work = Path(work)
    vvp = work / "replay.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "replay_tb", "-o", str(vvp)]
                           + [str(s) for s in SOURCES], capture_output=True, text=True)
    if built.returncode != 0 or not vvp.exists():
        raise RecordError("iverilog failed:\n" + built.stderr)
    edge_file = work / "replay.edges"
    edge_file.write_text("\n".join(edge_lines(edges, capture, measurement)) + "\n")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+edges={edge_file}"], capture_output=True,
                            text=True, timeout=600)
    text = result.stdout
    if result.returncode != 0 or "output_mismatches =" not in text:
        raise RecordError("replay did not finish:\n" + text + result.stderr)

    def figure(name):
        found = re.search(rf"^{name} = (-?\d+)$", text, re.M)
        if found is None:
            raise RecordError(f"replay printed no {name}")
        return int(found.group(1))

    sets = {int(s): [int(v) / 2 ** S.WEIGHT_FRAC for v in rest.split()]
            for s, rest in re.findall(r"^set (\d) (.*)$", text, re.M)}
    kept = [int(v) for v in re.search(r"^kept (.*)$", text, re.M).group(1).split()]

    # codes: dout after posedge p is the sample of cycle p - LATENCY (posedges counted from 0)
    posedge_number = {}
    count = 0
    for i, e in enumerate(edges):
        if e[0] == "P":
            posedge_number[i] = count
            count += 1
    measured = [posedge_number[i] for i in measurement if i in posedge_number]
    if not measured:
        raise RecordError("no clock edge after CAL falls")
    first = measured[0]
    codes = []
    for i, code in re.findall(r"^code (\d+) (\d+)$", text, re.M):
        sample = posedge_number[int(i)] - S.LATENCY
        if sample >= first:
            codes.append((sample, int(code)))
    forced = sum(1 for i in measurement if "1" in edges[i][3][FORCE][0::2])

    figures = {
        "force_mismatches": figure("force_mismatches"),
        "output_mismatches": figure("output_mismatches"),
        "state_after_capture": figure("state_after_capture"),
        "engine_done": figure("engine_done"),
        "engine_cycles": figure("engine_cycles"),
        "calerr": figure("calerr"),
        "pairs1": kept[0], "pairs2": kept[1], "pairs3": kept[2],
        "measure_forced_edges": forced,
        "samples": len(codes),
    }
    for speed, rate in ((1, 20), (0, 5)):
        figures[f"beta1_{rate}"], figures[f"w2_{rate}"], figures[f"w3_{rate}"] = sets[speed]
    cal_speed = int(edges[capture[-1]][2][3])
    figures["beta1"] = sets[cal_speed][0]
    figures["w2"] = sets[cal_speed][1]
    figures["w3"] = sets[cal_speed][2]
    failures = []
    if figures["force_mismatches"] or figures["output_mismatches"]:
        failures.append("replayed outputs differ from the record")
    if figures["state_after_capture"] not in (3, 4):
        failures.append("record ends before the capture completed")
    if not figures["engine_done"]:
        failures.append("engine did not finish")
    if figures["calerr"]:
        failures.append("calerr")
    if forced:
        failures.append("forcing during the measurement")
    if not codes:
        failures.append("no measurement samples")
    if codes_path is not None:
        with open(codes_path, "w") as f:
            f.write("# sample_cycle dout (quarter LSB)\n")
            for sample, code in codes:
                f.write(f"{sample} {code}\n")
    return figures, codes, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=RECORD)
    parser.add_argument("--codes", default="replay_codes.txt")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="replay_") as work:
            figures, _, failures = run_replay(args.record, work, args.codes)
    except (RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    for text in failures:
        print(f"failure: {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
