"""Figures of the benches, printed as 'name = value' from the waves a deck wrote in its run folder."""
import argparse
import os
import sys
from pathlib import Path

from flerm import measure, noise


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def gain(folder):
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    value = measure.conversion_gain(time, out, pins, 100e6, 97.5e6, start=0.5e-6, length=0.8e-6)
    print(f"gain_db = {value:.4f}")


def iip3(folder, prefix=""):
    time, (out, pins, outp, outn, vdd) = measure.read_waves(folder / "waves.txt", 5)
    figures = measure.two_tone(time, out, pins, 100e6, 101e6, 97.5e6, -15.0, start=0.5e-6, length=2e-6)
    figures["out_vds_min_v"] = measure.headroom(time, [outp, outn], vdd, start=0.5e-6, length=2e-6)
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4f}")
    return figures


def nf(folder):
    for name, value in noise.from_folder(folder).items():
        print(f"{name} = {value:.4f}")


def whole(folder):
    trim_code(folder)
    if not (folder / "waves.txt").is_file():
        raise measure.MeasureError("no waves.txt: the deck writes it only once DONE stands before the tone")
    time, (out, pins) = measure.read_waves(folder / "waves.txt", 2)
    value = measure.conversion_gain(time, out, pins, 100e6, 97.5e6, start=1.35e-6, length=0.4e-6)
    print(f"gain_db = {value:.4f}")


def startup(folder):
    settle = []
    for name, event in (("ramp", 200e-9), ("enable", 101e-9)):
        time, (outp, outn, ready, *bias) = measure.read_waves(folder / f"{name}.txt", 6)
        settle.append(measure.settle_time(time, outp, outn, ready, event, bias=bias, period=1 / 97.5e6))
        print(f"{name}_ns = {settle[-1] * 1e9:.3f}")
    print(f"settle_ns = {max(settle) * 1e9:.3f}")


def trim_code(folder):
    time, (*bits, supply) = measure.read_waves(folder / "code.txt", 7)
    print(f"trim_code = {measure.code_word(bits, float(supply[-1]))}")


def offset(folder):
    trim_code(folder)
    time, (out, clock, busy, supply) = measure.read_waves(folder / "search.txt", 4)
    value = measure.decision_settling(time, out, clock, busy, float(supply[-1]), period=1 / 100e6)
    print(f"settle_mv = {value * 1e3:.4f}")


BENCHES = {"gain": gain, "iip3": iip3, "nf": nf, "offset": offset, "startup": startup, "whole": whole}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.dir) if args.dir else run_folder()
    try:
        BENCHES[args.bench](folder)
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
