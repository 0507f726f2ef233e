#!/usr/bin/env python3
"""Sarvessa logic through the stock OpenROAD flow for ihp-sg13g2, then its figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
WORK = ROOT / "build" / "flow"
DESIGN = "sarvessa_digital"
STAGE_DIRS = ("logs", "objects", "reports", "results")
THREADS = 8

# Liberty views: the two the flow repairs, and typical for power
VIEWS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class FlowError(RuntimeError):
    pass


def stage_dir(kind):
    return WORK / kind / "ihp-sg13g2" / DESIGN / "base"


def run_flow():
    for kind in STAGE_DIRS:
        shutil.rmtree(WORK / kind, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(FLOW_HOME),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "route"]
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow stopped with exit {done.returncode}, see {WORK / 'flow.log'}")


def route_violations():
    metrics = stage_dir("logs") / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics at {metrics}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"no drc_errors count in {metrics}")
    return value


def report_view(view):
    out = WORK / "report" / view
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    env = dict(os.environ,
               REPORT_DIR=str(out),
               ROUTED_ODB=str(stage_dir("results") / "5_route.odb"),
               LIBERTY=str(PLATFORM_DIR / "lib" / VIEWS[view]),
               SDC=str(ROOT / "flow" / "constraint.sdc"),
               RCX_RULES=str(PLATFORM_DIR / "rcx_patterns.rules"))
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS),
               str(ROOT / "flow" / "report.tcl")]
    with open(out / "openroad.log", "w") as log:
        done = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{view} report stopped with exit {done.returncode}, see {out / 'openroad.log'}")
    return out


def read_number(path, pattern):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    match = re.search(pattern, path.read_text(), re.MULTILINE)
    if not match:
        raise FlowError(f"no number for /{pattern}/ in {path}")
    return float(match.group(1))


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def slack(view):
    out = report_view(view)
    issues = (out / "check_setup.txt")
    if not issues.is_file():
        raise FlowError(f"missing report {issues}")
    if issues.read_text().strip():
        raise FlowError(f"constraints leave paths out at {view}: {issues}")
    setup = read_number(out / "worst_max.txt", rf"^worst slack max {NUMBER}")
    hold = read_number(out / "worst_min.txt", rf"^worst slack min {NUMBER}")
    print(f"  {view}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return min(setup, hold)


def power_and_size():
    out = report_view("typ")
    watts = read_number(out / "power.txt", rf"^Total\s+\S+\s+\S+\s+\S+\s+{NUMBER}")
    cells = read_number(out / "size.txt", rf"^cells {NUMBER}")
    area = read_number(out / "size.txt", rf"^cell_area_um2 {NUMBER}")
    width = read_number(out / "size.txt", rf"^die_width_um {NUMBER}")
    height = read_number(out / "size.txt", rf"^die_height_um {NUMBER}")
    return watts * 1e3, int(cells), area, width, height


def main():
    start = time.monotonic()
    try:
        run_flow()
        violations = route_violations()
        slack_slow = slack("slow")
        slack_fast = slack("fast")
        power_mw, cells, area, width, height = power_and_size()
    except FlowError as error:
        print(f"flow failed: {error}")
        return 1
    print(f"  macro {width:.1f} x {height:.1f} um, "
          f"{(time.monotonic() - start) / 60:.1f} minutes")
    print(f"slack_slow_ns = {slack_slow:.4f}")
    print(f"slack_fast_ns = {slack_fast:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_mw = {power_mw:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
