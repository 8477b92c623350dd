import re
import shutil
import subprocess

import numpy as np
import pytest


def write_code(path, code, supply=1.2, points=20):
    """A wrdata file of the DAC inputs D5 to D0 and the supply, ending on the code."""
    time = np.arange(points) * 1e-9
    columns = []
    for bit in range(5, -1, -1):
        # each bit starts at the other level, so only the last point may be read
        level = supply * ((code >> bit) & 1)
        columns += [time, np.where(time < time[-1], supply - level, level)]
    columns += [time, np.full(points, supply)]
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.fixture
def code_file():
    return write_code


def run_deck(deck, folder, names):
    """Run a small known deck in ngspice and return the printed figures that are named."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed:\n{done.stdout}\n{done.stderr}")
    figures = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in the output:\n{done.stdout}")
    return {name: float(figures[name]) for name in names}


@pytest.fixture
def spice():
    return run_deck
