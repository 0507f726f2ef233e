"""Reset test of the logic in Icarus: counts output bits that are unknown after reset."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .logic_bench import ROOT, RTL, compile_bench

BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"


def main():
    work = os.environ.get("SIGNOFF_DIR")
    work = Path(work) / "logic_reset" if work else Path(tempfile.mkdtemp(prefix="reset_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        vvp = compile_bench(work, BENCH, RTL)
        result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                                timeout=120)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 2
    found = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    checks = re.search(r"^checks = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or found is None or checks is None or int(checks.group(1)) == 0:
        print("error: reset test did not finish\n" + result.stdout + result.stderr)
        return 2
    print(f"checks = {checks.group(1)}")
    # the figure is judged where it is read; a non-zero exit means the test could not run
    print(f"unknown_outputs = {found.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
