import os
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


def spiceinit(folder):
    osdi = pdk_root() / "osdi"
    # the project's root on the source path, so that includes inside the benches' include files resolve
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck_text, folder, name="run", timeout=1200):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}: see {name}.log")
    return result.stdout
