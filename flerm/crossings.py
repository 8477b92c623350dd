"""Each block's shortest bench at the crossings of process, supply, temperature and passives."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CROSSINGS = {
    "ss_cold": None,
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "passives": "bcs"},
    "ss_hot_low": {"process": "ss", "vdd": 1.14, "temp": 125, "passives": "wcs"},
    "ss_bcs": {"process": "ss", "vdd": 1.2, "temp": 27, "passives": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.2, "temp": 27, "passives": "wcs"},
}

# flerm_bias, flerm_gm and flerm_core loops, flerm_dac, flerm_lo through the gain, flerm_comp through the search
BENCHES = ["slow_ramp", "startup", "stab", "dac", "gain", "whole"]


def config(folder):
    lines = [(ROOT / "signoff" / "flerm.toml").read_text()]
    for name, corner in CROSSINGS.items():
        if corner is None:
            continue
        passives = corner["passives"]
        lines.append(f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\nvdd = {corner["vdd"]}\n'
                     f'temp = {corner["temp"]}\nres = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    path = folder / "crossings.toml"
    path.write_text("".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", nargs="*", default=BENCHES)
    parser.add_argument("--corner", nargs="*", default=list(CROSSINGS))
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    path = config(folder).relative_to(ROOT)
    status = 0
    for corner in args.corner:
        command = ["signoff", "sim", str(path), *args.bench, "--corner", corner, "-j", str(args.jobs),
                   "--out", str(Path(args.out) / corner)]
        print("$", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{corner}.log").write_text(done.stdout + done.stderr)
        print(done.stdout, end="")
        if done.returncode != 0:
            print(done.stderr, end="", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
