"""SFDR of the bootstrapped switch from the samples the bootstrap deck wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
import numpy as np  # noqa: E402

import measure  # noqa: E402


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    table = np.loadtxt(run_dir / "samples.txt", ndmin=2)
    samples = table[:, -1]
    if samples.size != 64 or not np.all(np.isfinite(samples)):
        sys.exit(f"expected 64 finite samples in {run_dir / 'samples.txt'}, got {samples.size}")
    print(f"sfdr_db = {measure.sfdr_db(samples):.2f}")


if __name__ == "__main__":
    main()
