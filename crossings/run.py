"""Corner crossings: each block's shortest bench at the four crossings, one table.

Runs `signoff sim crossings/crossings.toml` (schematics, no mismatch samples, two ngspice
jobs at a time), collects the figures the benches print, and prints one table with the
locked limit of each figure that has one (signoff/sarvessa.limits.toml). Exits non-zero
when a listed figure has no value at some crossing.
"""

import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
LIMITS = ROOT / "signoff/sarvessa.limits.toml"
OUT = pathlib.Path("build/crossings")
CORNERS = ["ss_cold_typ", "ff_hot_low", "ss_bcs", "ff_wcs"]

# block, bench, figures shown; benches that take {speed} run at speed 1 and 0
PLAIN = [
    ("bias", "bias_start", ["t90_us", "iref_ua", "vcmo_v", "vcmi_v", "power_mw"]),
    ("clkgen", "clkgen", ["gap12_ns", "gap21_ns", "early1_ns", "early2_ns", "power_mw"]),
    ("bootstrap", "bootstrap", ["vgs_on_min", "sfdr_db"]),
    ("tgswitch", "stage_sample", ["err_pos_mv", "err_neg_mv", "erra_pos_mv", "erra_neg_mv"]),
    ("ota/mdac1", "mdac1_settle", ["err_pct", "gain"]),
    ("cmfb", "cmfb", ["cm_err_mv", "cm_err_k4_mv"]),
    ("comparator", "comp_step", ["s1_hi_n_mv", "s1_lo_p_mv", "worst_mv"]),
    ("submux", "submux", ["errors", "delay_sap_ns", "power_mw"]),
]
SPEED = [
    ("ota/mdac1", "ota1_loop", ["pm_deg", "ugf_mhz", "loop_dc_db"]),
    ("mdac/back stages", "ota_back_loop", ["pm2_deg", "pm3_deg", "ugf2_mhz", "ugf3_mhz"]),
]
SPEEDS = ["1", "0"]

LINE = re.compile(r"^(\S+) (\S+?)(?: speed=(\S+))?: (.*)$")
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")


def run(group, benches, extra):
    """One signoff sim call; returns its printed lines."""
    out = OUT / group
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
           "-j", "2", "--samples", "0", "--out", str(out), *extra]
    print("==", " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{group}.log").write_text(text)
    return text.splitlines()


def collect(lines):
    """(bench, corner, speed) -> {figure: printed value} or an error string."""
    got = {}
    for line in lines:
        m = LINE.match(line)
        if not m or m.group(2) not in CORNERS:
            continue
        bench, corner, speed, rest = m.groups()
        speed = None if speed is None else str(int(float(speed)))
        pairs = dict(PAIR.findall(rest))
        got[(bench, corner, speed)] = pairs if pairs else rest.strip()
    return got


def numbers(value):
    """A printed value, or both ends of a range a..b."""
    return [float(v) for v in value.split("..")]


def limits():
    """figure -> (text, min, max, judged at every crossing)"""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    table = {}
    for row in rows:
        if "samples" in row or ("min" not in row and "max" not in row):
            continue
        lo, hi = row.get("min"), row.get("max")
        text = (f">= {lo}" if lo is not None else "") + (f"<= {hi}" if hi is not None else "")
        scope = []
        if row.get("corners"):
            scope.append("row at " + ",".join(row["corners"]))
        if row.get("stretch"):
            scope.append("stretch")
        if scope:
            text += " (" + "; ".join(scope) + ")"
        table[row["figure"]] = (text, lo, hi, not row.get("corners") and not row.get("stretch"))
    return table


def main():
    lim = limits()
    got = collect(run("plain", [b for _, b, _ in PLAIN], []))
    got.update(collect(run("speed", [b for _, b, _ in SPEED], ["--at", "speed=" + ",".join(SPEEDS)])))

    rows, missing, misses = [], [], []
    jobs = [(blk, b, f, None) for blk, b, f in PLAIN]
    jobs += [(blk, b, f, s) for blk, b, f in SPEED for s in SPEEDS]
    for block, bench, figures, speed in jobs:
        for fig in figures:
            cells = []
            text, lo, hi, everywhere = lim.get(f"{bench}.{fig}", ("", None, None, False))
            for corner in CORNERS:
                res = got.get((bench, corner, speed))
                if isinstance(res, dict) and fig in res:
                    value = res[fig]
                    vals = numbers(value)
                    bad = (lo is not None and min(vals) < lo) or (hi is not None and max(vals) > hi)
                    if bad:
                        misses.append(f"{bench}.{fig}{'' if speed is None else ' speed=' + speed} "
                                      f"at {corner}: {value} against {text}")
                        value += " *" if everywhere else " (*)"
                    cells.append(value)
                else:
                    run_name = f"{bench}{'' if speed is None else ' speed=' + speed} at {corner}"
                    if isinstance(res, str):
                        missing.append(f"{run_name}: {res}")
                    else:
                        missing.append(f"{run_name}: {fig} not printed")
                    cells.append("NO VALUE")
            name = fig if speed is None else f"{fig} (speed {speed})"
            rows.append([block, bench, name, *cells, text])

    head = ["block", "bench", "figure", *CORNERS, "limit"]
    table = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    table += ["| " + " | ".join(r) + " |" for r in rows]
    text = "\n".join(table)
    text += "\n\n* misses a locked limit; (*) below a limit that binds only elsewhere\n"
    if misses:
        text += "\nBeyond a limit:\n" + "\n".join("- " + m for m in misses) + "\n"
    if missing:
        text += "\nNo value:\n" + "\n".join("- " + m for m in dict.fromkeys(missing)) + "\n"
    (ROOT / OUT / "table.md").write_text(text)
    print(text)
    if missing:
        print(f"crossings: {len(dict.fromkeys(missing))} runs or figures gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
