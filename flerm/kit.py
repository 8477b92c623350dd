import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "res_typ", "cap": "cap_typ"},
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "res_wcs", "cap": "cap_wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.26, "temp": 125, "res": "res_bcs", "cap": "cap_bcs"},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise FileNotFoundError(f"ihp-sg13g2 ngspice models not found under {root}")
    return models


def header(corner):
    models = pdk_root() / "models"
    c = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib {c['res']}",
        f".lib {models}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


class SpiceError(RuntimeError):
    pass


def spiceinit(folder, osdi=()):
    """The start-up file of a run folder: the kit's compiled models, as signoff loads them, and any
    of the project's own."""
    # wrdata's default nine digits can print two time points just after an LO edge as one
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    # the project's root on the source path, so that includes inside the benches' include files resolve
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    lines += [f"osdi {path}" for path in sorted((pdk_root() / "osdi").glob("*.osdi"))]
    for path in osdi:
        if not Path(path).is_file():
            raise SpiceError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck_text, folder, name="run", timeout=1200, osdi=(), scan=False):
    """Run one deck in batch mode in its own folder and return its standard output. A non-zero exit
    raises SpiceError, and so, with scan, does an error line or a 'timestep too small' in the log,
    because ngspice can end a failed analysis with exit status 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, osdi)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder}: see {name}.log")
    if scan and re.search(r"(?mi)^\s*(error|fatal)|timestep too small", log):
        raise SpiceError(f"ngspice reported an error in {folder}: see {name}.log")
    return result.stdout
