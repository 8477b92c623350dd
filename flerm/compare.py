"""Gain and IIP3 of the model against the transistors at the band edges, at one corner, from the
run folder of a model bench: its header, netlist and fitted parameters."""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flerm import measure, model

ROOT = model.ROOT


def transistor_two_tone(folder, header, netlist, frf):
    flo = frf - 2.5e6
    parameters = model.fixture(prf1=-15, prf2=-15, frf1=frf, frf2=frf + 1e6, flo=flo, flo2=flo)
    body = model.bench_lines(ROOT / "benches" / "iip3.sp", parameters)[1:]
    run = folder / f"transistor_{frf / 1e6:g}"
    model.simulate(run, "run", "\n".join([f"transistor two-tone at {frf / 1e6:g} MHz", f".include {header}",
                                          f".include {netlist}", *body]))
    time, (out, pins, *_) = measure.read_waves(run / "waves.txt", 5)
    figures = measure.two_tone(time, out, pins, frf, frf + 1e6, flo, -15.0, start=0.5e-6, length=2e-6)
    return figures["gain_db"], figures["iip3_dbm"]


def parameters_of(run):
    path = run / "parameters.csv"
    if not path.is_file():
        raise model.BenchError(f"no {path}: run the model bench first")
    with open(path) as table:
        return {row["name"]: float(row["value"]) for row in csv.DictReader(table)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run folder of the model bench")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--mhz", type=float, nargs="+", default=[48, 860])
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    folder = run / "compare"
    try:
        parameters = parameters_of(run)
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = list(pool.map(
                lambda mhz: transistor_two_tone(folder, run / "header.spice", run / "cells.spice", mhz * 1e6),
                args.mhz))
        models = [model.model_tran(folder, f"model_{mhz:g}", parameters, args.vdd, mhz * 1e6, True)
                  for mhz in args.mhz]
    except (model.BenchError, measure.MeasureError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print("| RF (MHz) | gain, model (dB) | gain, transistors (dB) | IIP3, model (dBm) | IIP3, transistors (dBm) |")
    print("|---|---|---|---|---|")
    for mhz, (gain_m, iip3_m), (gain_t, iip3_t) in zip(args.mhz, models, transistors):
        print(f"| {mhz:g} | {gain_m:.2f} | {gain_t:.2f} | {iip3_m:+.2f} | {iip3_t:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
