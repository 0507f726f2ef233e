"""The README's main job on a clean tree: make convert builds what the convert bench simulates."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, tmp_path):
    """Commands make would run for target in a copy of the tree with nothing built."""
    for name in ("Makefile", "rtl/rtl.mk", "rtl/sarvessa_cosim.sv", "rtl/sarvessa_digital.sv", "layout/mdac1.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_convert_builds_the_layout_first(tmp_path):
    lines = dry_run("convert", tmp_path)
    layout = [i for i, line in enumerate(lines) if "klayout" in line and "layout/mdac1.py" in line]
    sim = [i for i, line in enumerate(lines) if "signoff sim signoff/sarvessa.toml convert" in line]
    assert layout and sim, lines
    assert layout[0] < sim[0]


def test_convert_runs_one_typical_conversion(tmp_path):
    sim = [line for line in dry_run("convert", tmp_path) if "signoff sim" in line]
    assert len(sim) == 1
    assert "--corner tt" in sim[0] and "--samples 0" in sim[0]


def test_layout_named_by_the_configuration_is_the_one_built():
    config = (ROOT / "signoff/sarvessa.toml").read_text()
    assert 'layout = "build/layout/mdac1.gds"' in config
    assert "build/layout/mdac1.gds:" in (ROOT / "Makefile").read_text()
