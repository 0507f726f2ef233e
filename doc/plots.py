"""Datasheet plots and performance tables from a sign-off run folder."""

import argparse
import csv
import hashlib
import json
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

FIGURE_SIZE = (6.0, 3.5)
DPI = 100
PNG_LIMIT = 64 * 1024

SPEEDS = {"speed=0": "5 MS/s", "speed=1": "20 MS/s"}
FULL_SCALE_CODES = 256
SETTLE_CASES = (("A", "ta", "taf", "vafin", "err_a_pct"),
                ("C", "tc", "tcf", "vcfin", "err_c_pct"),
                ("D", "td", "tdf", "vdfin", "err_d_pct"))
SETTLE_AT = 20e-9
SETTLE_WAVEFORM = "residue.txt"
TRANSFER_CODES = "ramp_codes.txt"

# figures the benches compute on the 10-bit output word, not on D7..D0 alone
OUTPUT_WORD = "on the 10-bit word X (D7..D0 DF1 DF0)"
WORD_FIGURES = {("convert", "ramp_dev_lsb"), ("sine", "sndr_db"),
                ("model", "sndr_cal_20_db"), ("model", "sndr_cal_5_db"),
                ("model", "sndr_uncal_20_db"), ("model", "sndr_uncal_5_db")}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    corners: tuple = ()
    speeds: tuple = ()


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


# ---- configuration and run folder

def load_config(path):
    """Corner names in order and every [[spec]] row of a configuration, its includes' first."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    corners, rows = [], {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = load_config(ROOT / name)
        corners += more_corners
        rows |= more_rows
    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        speeds = tuple(f"speed={s}" for s in spec.get("at", {}).get("speed", []))
        # mismatch samples run at the typical corner unless the row names its corners
        judged = spec.get("corners", ["typical"] if "samples" in spec else [])
        rows[spec["name"]] = Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("about", ""),
                                 spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                                 tuple(judged), speeds)
    return corners, rows


def config_rows(path):
    """Corner names and rows, each row's corners resolved."""
    corners, rows = load_config(path)
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"][:1]
    for name, row in rows.items():
        if row.corners == ("typical",):
            rows[name] = replace(row, corners=tuple(typical))
    return [corner["name"] for corner in corners], rows


def read_pending(path, config):
    """Reasons of the pending list's rows for this configuration's spec rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    prefix = f"{Path(config).stem}:spec:"
    reasons = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix):
            reasons[key[len(prefix):]] = reason.strip()
    return reasons


def check_conditions(row, values, corners):
    """Every corner and speed the row is judged at must have a value."""
    seen = {split_where(v.where)[:2] for v in values}
    for corner in row.corners or corners:
        for speed in row.speeds or ("",):
            if (corner, speed) not in seen:
                raise DatasheetError(f"{row.name} has no value at {corner} {speed}".rstrip()
                                     + ": the run is incomplete")


def read_values(path):
    """Rows of a sign-off values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}: point --run at a sign-off run folder")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path} lacks column(s) {', '.join(sorted(missing))}")
        values = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            if not line["row"] or not line["where"]:
                raise DatasheetError(f"{path} line {number}: empty row or where")
            values.append(Value(line["row"], line["where"], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_figures(path):
    """Figures a bench printed as 'name = number' in its log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{source} has no {', '.join(missing)}")
    return [figures[name] for name in names]


def split_where(where):
    """(corner, speed or '', sample or '', statistic or '') of a values.csv 'where'."""
    match = re.fullmatch(r"(\w+)(?: (speed=\d+))?(?: sample (\d+))?(?:, (.+))?", where)
    if not match:
        raise DatasheetError(f"cannot read the condition {where!r}")
    return match[1], match[2] or "", match[3] or "", match[4] or ""


def run_folders(spec, bench, where):
    """Run folders behind one value: one folder, or every sample's for a statistic."""
    corner, speed, sample, statistic = split_where(where)
    name = corner + (f"_{speed.replace('=', '_')}" if speed else "") + (f"_sample_{sample}" if sample else "")
    if statistic:
        folders = sorted(Path(spec, bench).glob(f"{name}_sample_*"))
    else:
        folders = [Path(spec, bench, name)]
    folders = [folder for folder in folders if folder.is_dir()]
    if not folders:
        raise DatasheetError(f"no run folder for {bench} at {where!r} under {spec}")
    return folders


def netlist_label(folder):
    """What a run simulated, read from the cells file that sign-off wrote into its folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"no {cells}: cannot tell which netlist the run simulated")
    names = re.findall(r"^\.subckt\s+(\S+)", cells.read_text(), flags=re.M)
    extracted = re.findall(r"^\*\s+(\w+), extracted", cells.read_text(), flags=re.M)
    if not names:
        return "RTL in Icarus"
    if extracted:
        return f"{', '.join(extracted)} extracted, other cells schematic"
    return "schematic"


def folder_label(folders):
    labels = sorted({netlist_label(folder) for folder in folders})
    return "; ".join(labels)


# ---- performance tables

def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"≥ {row.low:g}")
    if row.high is not None:
        parts.append(f"≤ {row.high:g}")
    return " and ".join(parts) + (f" {row.unit}" if parts and row.unit else "")


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 or abs(value) < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.1f}"


def worst(row, values):
    """The value that sits nearest its limit (or beyond it), and whether every value holds."""
    if row.high is not None:
        pick = max(values, key=lambda v: v.value)
    elif row.low is not None:
        pick = min(values, key=lambda v: v.value)
    else:
        return None, True
    held = all((row.low is None or v.value >= row.low) and (row.high is None or v.value <= row.high)
               for v in values)
    return pick, held


def cell_text(values):
    """One table cell: the values of one condition, samples named where there are several."""
    parts = []
    for value in values:
        _, _, sample, statistic = split_where(value.where)
        text = number(value.value)
        if statistic:
            text += f" ({statistic})"
        parts.append(text)
    if len(values) > 1 and all(split_where(v.where)[2] for v in values):
        return " / ".join(parts) + f" (samples {', '.join(split_where(v.where)[2] for v in values)})"
    return " / ".join(parts)


def inputs_line(run):
    """How the run's hashed inputs compare with this tree."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    try:
        data = json.loads(report.read_text())
        inputs = data["inputs"]
        verdict = data["verdict"]
        version = data["version"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"cannot read {report}: {error}") from None
    differ = []
    for name, digest in sorted(inputs.items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
    text = f"The run's verdict was SIGNOFF {verdict} (signoff {version})."
    if not inputs:
        text += " It hashed no input file."
    elif differ:
        text += (f" Of the {len(inputs)} input files it hashed, these differ from the tree the tables"
                 f" were generated in: {', '.join(differ)}.")
    else:
        text += f" All {len(inputs)} input files it hashed equal the tree the tables were generated in."
    return text


def described(row):
    """A row's own words, and the output word where its figure is computed on X."""
    if (row.bench, row.figure) in WORD_FIGURES:
        return f"{row.about}; {OUTPUT_WORD}"
    return row.about


def performance_tables(run, config, pending):
    """Markdown of the rows by corner and speed, and of the calibration the convert runs made."""
    run = Path(run)
    spec = run / "spec"
    corners, rows = config_rows(config)
    reasons = read_pending(pending, config)
    values = read_values(spec / "values.csv")
    unknown = sorted({v.row for v in values} - set(rows))
    if unknown:
        raise DatasheetError(f"values.csv has rows that {config} does not define: {', '.join(unknown)}")

    lines = [f"<!-- Generated by doc/plots.py (make datasheet) from {display(run)}. Do not edit. -->",
             "",
             "# Sarvessa performance",
             "",
             f"These tables are generated from the sign-off run in `{display(run)}`. "
             + inputs_line(run)
             + " Each netlist entry is read from the cells file of the runs behind the figure.",
             "",
             "## Rows by corner and speed",
             "",
             "| Row | Limit | Speed | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    unmeasured = []
    for row in rows.values():
        mine = [v for v in values if v.row == row.name]
        if not mine:
            if row.name not in reasons and not row.stretch:
                raise DatasheetError(f"{row.name} has no value in {spec / 'values.csv'} and is not on the pending list")
            unmeasured.append(row)
            continue
        check_conditions(row, mine, corners)
        bad_unit = {v.unit for v in mine} - {row.unit}
        if bad_unit:
            raise DatasheetError(f"{row.name}: unit {bad_unit.pop()!r} in values.csv, {row.unit!r} in {config}")
        speeds = sorted({split_where(v.where)[1] for v in mine})
        for speed in speeds:
            group = [v for v in mine if split_where(v.where)[1] == speed]
            pick, held = worst(row, group)
            status = "printed" if pick is None else "met" if held else "missed"
            if row.stretch:
                status += " (stretch)"
            cells = []
            for corner in corners:
                here = [v for v in group if split_where(v.where)[0] == corner]
                cells.append(cell_text(here) if here else "")
            folders = [f for v in group for f in run_folders(spec, row.bench, v.where)]
            lines.append(f"| {row.name} | {limit_text(row)} | {SPEEDS.get(speed, '')} | "
                         + " | ".join(cells) + f" | {folder_label(folders)} | {status} |")
    lines += ["", "Values are in the row's unit. A row with several speeds has a line for each, "
              "and values separated by a slash were printed under one condition "
              "(several cases of one bench, or mismatch samples)."]
    if unmeasured:
        lines += ["", "## Rows with no value in this run", "",
                  "| Row | Limit | Reason |", "|---|---|---|"]
        lines += [f"| {row.name} | {limit_text(row) or 'none (printed only)'} | "
                  f"{reasons.get(row.name, 'stretch row, gates nothing')} |" for row in unmeasured]
    lines += ["", "## Rows and their benches", "", "| Row | Bench | What it measures |", "|---|---|---|"]
    for row in rows.values():
        lines.append(f"| {row.name} | {row.bench} | {described(row)} |")
    lines += ["", *calibration_table(spec, corners)]
    return "\n".join(lines) + "\n"


CALIBRATION = (("beta1", "W1 (LSB)", "{:.2f}"), ("w2", "W2 (LSB)", "{:.2f}"), ("w3", "W3 (LSB)", "{:.2f}"),
               ("pairs1", "pairs 1/2/3", None), ("calerr", "CALERR", "{:.0f}"),
               ("offset_mv", "offset (mV)", "{:.2f}"), ("gain_lsb_per_lsb", "gain", "{:.4f}"),
               ("ramp_dev_lsb", "ramp (LSB)", "{:.3f}"), ("clipped", "clipped", "{:.0f}"),
               ("vcmo_err_mv", "VCMO error (mV)", "{:.1f}"))


def calibration_table(spec, corners):
    """Weights and line fit of every convert run (speed 1), from the bench's own log."""
    folders = sorted(Path(spec, "convert").glob("*/"))
    if not folders:
        raise DatasheetError(f"no convert run under {spec}")
    order = {corner: index for index, corner in enumerate(corners)}
    folders.sort(key=lambda f: (order.get(f.name.split("_sample_")[0], len(order)), f.name))
    lines = ["## Calibration by corner", "",
             "Each line is one convert run at 20 MS/s: calibration, then a 64-sample ramp; "
             "the figures are the bench's own prints.", "",
             "| Run | " + " | ".join(title for _, title, _ in CALIBRATION) + " | Netlist |",
             "|---|" + "---|" * len(CALIBRATION) + "---|"]
    for folder in folders:
        log = folder / "command.log"
        figures = read_figures(log)
        names = [name for name, _, _ in CALIBRATION] + ["pairs2", "pairs3"]
        need(figures, names, log)
        cells = []
        for name, _, form in CALIBRATION:
            if name == "pairs1":
                cells.append("/".join(f"{figures[p]:.0f}" for p in ("pairs1", "pairs2", "pairs3")))
            else:
                cells.append(form.format(figures[name]))
        where = folder.name.replace("_sample_", " sample ")
        lines.append(f"| convert, {where} | " + " | ".join(cells) + f" | {netlist_label(folder)} |")
    return lines


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ---- plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{Path(path).name} is {size // 1024} kB, over the {PNG_LIMIT // 1024} kB "
                             "a datasheet plot may take")


def converter_bench():
    import converter
    return converter


def sine_codes(folder):
    """Codes (LSB) of the sine bench's measured samples, chosen as the bench chooses them."""
    converter = converter_bench()
    from sarvessa import replay, schedule
    codes_file, record = folder / "codes.txt", folder / replay.RECORD
    for path in (codes_file, record):
        if not path.is_file():
            raise DatasheetError(f"no {path}")
    table = {}
    for line in codes_file.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            table[int(words[0])] = int(words[1])
        except (IndexError, ValueError):
            raise DatasheetError(f"garbled line in {codes_file}: {line!r}") from None
    # the same sample numbers as benches/converter.py: capture, release, two idle cycles
    early = converter.edges_before(record, converter.CLOCK_DELAY / 2)
    first = converter.WARMUP_CYCLES + schedule.CAL_HOLD + 2
    samples = range(first, first + converter.SINE_SAMPLES)
    missing = [m for m in samples if m + early not in table]
    if missing:
        raise DatasheetError(f"{codes_file} has no code for samples {missing[:4]}")
    import numpy as np
    return np.array([table[m + early] for m in samples], float) / 4, converter.SINE_BIN


def measure_sndr(codes, signal_bin):
    import measure
    return measure.sndr_db(codes, signal_bin=signal_bin)


def spectrum_plot(spec, path):
    import numpy as np
    import measure
    folder = spec / "sine" / "tt"
    codes, signal_bin = sine_codes(folder)
    sndr = measure_sndr(codes, signal_bin)
    sfdr = measure.sfdr_db(codes, signal_bin=signal_bin)
    printed, power_mw = need(read_figures(folder / "command.log"), ["sndr_db", "power_mw"], folder / "command.log")
    if abs(sndr - printed) > 0.01:
        raise DatasheetError(f"SNDR from {folder / 'codes.txt'} is {sndr:.3f} dB, the bench printed {printed:.3f}: "
                             "the codes are not the ones the bench measured")

    n = codes.size
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / n ** 2
    spectrum[1:] *= 2
    spectrum[-1] /= 2
    full_scale = (FULL_SCALE_CODES / 2) ** 2 / 2
    dbfs = 10 * np.log10(np.maximum(spectrum[1:], 1e-20) / full_scale)
    rate = 20.0
    frequency = np.arange(1, n // 2 + 1) * rate / n

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.vlines(frequency, -120, dbfs, linewidth=1.2, color="tab:blue")
    axes.plot(frequency[signal_bin - 1], dbfs[signal_bin - 1], "o", color="tab:red", markersize=3)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, rate / 2)
    axes.set_xlabel("frequency (MHz) at 20 MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Calibrated sine, bin {signal_bin} of {n}, -0.5 dBFS: sine bench, tt, "
                   f"{netlist_label(folder)}")
    axes.text(0.02, 0.95, f"SNDR {sndr:.2f} dB\nSFDR {sfdr:.2f} dB\nsupply {power_mw:.3f} mW "
              "(logic not included)\nnoiseless transient", transform=axes.transAxes, va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(figure, path)


def phase_margin_plot(spec, config, path):
    corners, rows = config_rows(config)
    values = read_values(spec / "values.csv")
    series = (("ota1_phase_margin", "stage 1", "tab:blue"), ("ota2_phase_margin", "stage 2", "tab:orange"),
              ("ota3_phase_margin", "stages 3-6", "tab:green"))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    limits = set()
    for offset, (name, label, colour) in zip((-0.12, 0, 0.12), series):
        if name not in rows:
            raise DatasheetError(f"{config} has no row {name}")
        row = rows[name]
        limits.add(row.low)
        for speed, marker, fill in (("speed=0", "o", "none"), ("speed=1", "s", colour)):
            points = []
            for index, corner in enumerate(corners):
                here = [v for v in values if v.row == name and v.where == f"{corner} {speed}"]
                if len(here) != 1:
                    raise DatasheetError(f"values.csv has {len(here)} values of {name} at {corner} {speed}")
                points.append((index + offset, here[0].value))
            folders = [f for corner in corners for f in run_folders(spec, row.bench, f"{corner} {speed}")]
            xs, ys = zip(*points)
            axes.plot(xs, ys, marker=marker, linestyle="", color=colour, markerfacecolor=fill,
                      label=f"{label}, {SPEEDS[speed]} ({folder_label(folders)})")
    for limit in limits - {None}:
        axes.axhline(limit, color="tab:red", linewidth=1)
        axes.text(len(corners) - 0.55, limit + 0.3, f"limit {limit:g}°", color="tab:red", ha="right")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylabel("loop phase margin (deg)")
    axes.set_title("Amplify-phase loop phase margin: ota1_loop and ota_back_loop benches")
    axes.legend(loc="upper left", ncol=2, fontsize=6)
    low = min(axes.get_ylim()[0], min(limits - {None}, default=55) - 2)
    axes.set_ylim(low, axes.get_ylim()[1] + 4)
    save(figure, path)


def read_wrdata(path):
    """Columns of an ngspice wrdata file: one (time, value) pair of columns a vector."""
    import numpy as np
    if not path.is_file():
        raise DatasheetError(f"no waveform {path}: benches/mdac1_settle.sp writes it, "
                             "so the run predates that line or failed")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"garbled waveform {path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] % 2:
        raise DatasheetError(f"waveform {path} has {table.shape[0]} rows of {table.shape[1]} columns")
    return table


def settling_plot(spec, path):
    import numpy as np
    folder = spec / "mdac1_settle" / "tt"
    table = read_wrdata(folder / SETTLE_WAVEFORM)
    time, residue = table[:, 0], table[:, 1]
    log = folder / "run.log"
    figures = read_figures(log)
    limit = 0.25

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    window = np.linspace(0, 24e-9, 481)
    for (case, start, stretched, final, printed), colour in zip(SETTLE_CASES, ("tab:blue", "tab:orange", "tab:green")):
        begin, _, end_value, error_pct = need(figures, [start, stretched, final, printed], log)
        wave = np.interp(begin + window, time, residue)
        error = 100 * np.abs(wave - end_value) / abs(end_value)
        at = 100 * abs(np.interp(begin + SETTLE_AT, time, residue) - end_value) / abs(end_value)
        if abs(at - error_pct) > max(0.002, 0.01 * error_pct):
            raise DatasheetError(f"case {case}: {at:.4f}% at 20 ns from {folder / SETTLE_WAVEFORM}, "
                                 f"{error_pct:.4f}% in {log}: the waveform is not that run's")
        label = f"{case}: {1e3 * end_value:+.0f} mV, {error_pct:.3f}% at 20 ns"
        left.plot(window * 1e9, wave, color=colour, label=label)
        right.semilogy(window * 1e9, np.maximum(error, 1e-4), color=colour)
    left.set_xlabel("time into amplify (ns)")
    left.set_ylabel("stage-1 residue, differential (V)")
    left.legend(fontsize=6, loc="center right", bbox_to_anchor=(1.0, 0.68))
    right.axhline(limit, color="tab:red", linewidth=1)
    right.axvline(SETTLE_AT * 1e9, color="0.4", linewidth=0.8, linestyle="--")
    right.text(1, limit * 1.3, f"limit {limit:g}%", color="tab:red")
    right.set_ylim(1e-3, 300)
    right.set_xlabel("time into amplify (ns)")
    right.set_ylabel("distance from final value (%)")
    figure.suptitle(f"Stage-1 residue settling at 20 MS/s: mdac1_settle bench, tt, {netlist_label(folder)}",
                    fontsize=8)
    save(figure, path)


# ---- calibrated transfer (model)

def transfer_inl(codes, bits=8):
    """Code transitions and best-fit INL (LSB) of a uniformly sampled ramp that overdrives both ends.

    The samples falling on each code measure its width, so transition k (from code k-1 to k)
    sits at the count of samples below code k; INL is its distance from the least-squares line
    through all transitions, in average code widths."""
    import numpy as np
    codes = np.asarray(codes, dtype=float)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size < 4 * 2 ** bits:
        raise DatasheetError(f"a full-scale ramp needs at least {4 * 2 ** bits} codes, got {codes.size}")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise DatasheetError("ramp codes must be whole output codes")
    if codes.min() < 0 or codes.max() > top:
        raise DatasheetError(f"ramp codes outside 0..{top}")
    if codes.min() != 0 or codes.max() != top:
        raise DatasheetError(f"the ramp reaches codes {codes.min():.0f}..{codes.max():.0f}, not both ends")
    counts = np.bincount(codes.astype(int), minlength=top + 1)
    transitions = np.cumsum(counts)[:-1].astype(float)
    index = np.arange(1, top + 1)
    slope, intercept = np.polyfit(index, transitions, 1)
    if not slope > 0:
        raise DatasheetError("ramp codes do not rise")
    return index, (transitions - (slope * index + intercept)) / slope


def transfer_plot(codes, path, source):
    import numpy as np
    codes = np.asarray(codes, dtype=float)
    index, inl = transfer_inl(codes)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    ramp = np.linspace(-1, 1, codes.size)
    left.plot(ramp, codes, linewidth=0.8)
    left.set_xlabel("input, fraction of the ramp span")
    left.set_ylabel("output code")
    right.plot(index, inl, linewidth=0.8)
    right.set_xlim(0, FULL_SCALE_CODES)
    right.set_xlabel("code")
    right.set_ylabel("INL, best-fit (LSB)")
    right.set_title(f"peak |INL| {np.max(np.abs(inl)):.2f} LSB")
    figure.suptitle(f"Calibrated transfer over the full code range: {source}", fontsize=8)
    save(figure, path)
    return float(np.max(np.abs(inl)))


def read_codes(path):
    import numpy as np
    if not path.is_file():
        raise DatasheetError(f"no ramp codes {path}")
    try:
        table = np.loadtxt(path, ndmin=2, comments="#")
    except ValueError as error:
        raise DatasheetError(f"garbled ramp codes {path}: {error}") from None
    return table[:, -1]


def transfer(spec, path, required):
    """The model's ramp plot, or a plain statement that it was not made."""
    if not (ROOT / "sarvessa" / "model.py").is_file():
        message = "transfer plot not made: sarvessa/model.py is not in this tree"
        if required:
            raise DatasheetError(message)
        print(message)
        return False
    folder = spec / "model" / "tt"
    transfer_plot(read_codes(folder / TRANSFER_CODES), path, f"model bench, tt, {netlist_label(folder)} block runs")
    return True


# ---- layout picture (klayout's Python, not the plotting one)

def layout_picture(gds, png, properties, width=600):
    import klayout.lay as lay
    if not Path(gds).is_file():
        raise DatasheetError(f"no layout {gds}: run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # the PCells' device names would cover the rows
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    frame = box.enlarged(2.0, 2.0)
    view.save_image_with_options(str(png), width, int(width * frame.height() / frame.width()), 0, 0, 0, frame, False)
    size = Path(png).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{png} is {size // 1024} kB, over the {PNG_LIMIT // 1024} kB a datasheet plot may take")
    print(f"wrote {png}: cell {box.width():.1f} x {box.height():.1f} um")


# ---- command line

PLOTS = ("spectrum", "phase_margin", "settling", "layout", "transfer")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and performance tables")
    parser.add_argument("--run", default="build/signoff/sarvessa", help="sign-off run folder")
    parser.add_argument("--config", default="signoff/sarvessa.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-run", help="sign-off run folder of the model bench for the transfer "
                        "plot, where it is another run than --run")
    parser.add_argument("--require", action="append", default=[], choices=["transfer"],
                        help="fail when this optional plot cannot be made")
    parser.add_argument("--layout", nargs=3, metavar=("GDS", "PNG", "LYP"),
                        help="only draw the layout picture (run with klayout's Python)")
    args = parser.parse_args(argv)

    try:
        if args.layout:
            layout_picture(*args.layout)
            return 0
        run, out = Path(args.run), Path(args.out)
        spec = run / "spec"
        if not spec.is_dir():
            raise DatasheetError(f"no sign-off run folder {spec}")
        layout = out / "mdac1_layout.png"
        if not layout.is_file():
            raise DatasheetError(f"no {layout}: make datasheet draws it from build/layout/mdac1.gds")
        out.mkdir(parents=True, exist_ok=True)

        # everything is made in a staging folder first, so a failure leaves no mix of two runs
        with tempfile.TemporaryDirectory(prefix=".datasheet-", dir=out) as staging:
            staging = Path(staging)
            (staging / "performance.md").write_text(performance_tables(run, args.config, args.pending))
            spectrum_plot(spec, staging / "sine_spectrum.png")
            phase_margin_plot(spec, args.config, staging / "phase_margin.png")
            settling_plot(spec, staging / "mdac1_settling.png")
            model_spec = Path(args.model_run) / "spec" if args.model_run else spec
            transfer(model_spec, staging / "transfer_inl.png", "transfer" in args.require)
            for made in sorted(staging.iterdir()):
                os.replace(made, out / made.name)
                print(f"wrote {display(out / made.name)}")
    except DatasheetError as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
