"""Gain and IIP3 of the model against the transistors' two-tone deck, from the run folders of the
model bench: each holds its corner's header, netlist and fitted parameters."""
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flerm import kit, measure, model

ROOT = model.ROOT
POINTS = {"tt": (48, 100, 860), "ss_cold": (100,), "ff_hot": (100,)}
WITHIN_DB = 1.0
HEADER = ["corner", "frequency_mhz", "gain_model_db", "gain_transistor_db", "iip3_model_dbm",
          "iip3_transistor_dbm", "miss_db"]


def transistor_two_tone(folder, header, netlist, frf):
    flo = frf - 2.5e6
    parameters = model.fixture(prf1=-15, prf2=-15, frf1=frf, frf2=frf + 1e6, flo=flo, flo2=flo)
    body = model.bench_lines(ROOT / "benches" / "iip3.sp", parameters)[1:]
    folder = folder / f"transistor_{frf / 1e6:g}"
    # the 860 MHz run takes about 46 CPU minutes, past the runner's usual time-out
    model.run(folder, "run", "\n".join([f"transistor two-tone at {frf / 1e6:g} MHz", f".include {header}",
                                        f".include {netlist}", *body]), timeout=None)
    return two_tone_figures(folder, frf)


def two_tone_figures(folder, frf):
    time, (out, pins, *_) = measure.read_waves(folder / "waves.txt", 5)
    figures = measure.two_tone(time, out, pins, frf, frf + 1e6, frf - 2.5e6, -15.0, start=model.BAND_START,
                               length=model.BAND_LENGTH)
    return figures["gain_db"], figures["iip3_dbm"]


def parameters_of(run):
    path = run / "parameters.csv"
    if not path.is_file():
        raise model.BenchError(f"no {path}: run the model bench first")
    with open(path) as table:
        return {row["name"]: float(row["value"]) for row in csv.DictReader(table)}


def supply_of(run):
    match = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", (run / "header.spice").read_text())
    if not match:
        raise model.BenchError(f"{run / 'header.spice'} sets no vdd")
    return float(match[1])


def compare(runs):
    """Rows of HEADER for every point of POINTS whose corner has a run folder."""
    points = []
    for run in runs:
        corner = run.name
        if corner not in POINTS:
            raise model.BenchError(f"{run} is not a model run folder of {', '.join(POINTS)}")
        for mhz in POINTS[corner]:
            points.append((run, corner, mhz))
    # the 860 MHz run takes about as long as all the others together, so it starts first
    order = sorted(points, key=lambda point: -point[2])
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(order, pool.map(
            lambda point: transistor_two_tone(point[0] / "compare", point[0] / "header.spice",
                                              point[0] / "cells.spice", point[2] * 1e6), order)))
    rows = []
    for run, corner, mhz in points:
        gain_t, iip3_t = found[run, corner, mhz]
        gain_m, iip3_m = model.model_tran(run / "compare", f"model_{mhz:g}", parameters_of(run), supply_of(run),
                                          mhz * 1e6, True)
        rows.append([corner, mhz, gain_m, gain_t, iip3_m, iip3_t, iip3_m - iip3_t])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flerm.compare")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the model bench, spec/model/CORNER")
    parser.add_argument("--out", type=Path, required=True, help="CSV of the comparison")
    args = parser.parse_args(argv)
    try:
        rows = compare([run.resolve() for run in args.runs])
    except (model.BenchError, kit.SpiceError, measure.MeasureError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    return report(rows, args.out)


def report(rows, path):
    """Write the rows to path, print them as a table and name every miss; 1 if there is one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(HEADER)
        writer.writerows([corner, f"{mhz:g}", *(f"{value:.4f}" for value in values)]
                         for corner, mhz, *values in rows)
    print("| Corner | RF (MHz) | gain, model (dB) | gain, transistors (dB) | IIP3, model (dBm) "
          "| IIP3, transistors (dBm) | miss (dB) |")
    print("|---|---|---|---|---|---|---|")
    for corner, mhz, gain_m, gain_t, iip3_m, iip3_t, miss in rows:
        print(f"| {corner} | {mhz:g} | {gain_m:.2f} | {gain_t:.2f} | {iip3_m:+.2f} | {iip3_t:+.2f} | {miss:+.2f} |")
    missed = [row for row in rows if abs(row[-1]) > WITHIN_DB]
    for corner, mhz, *_, miss in missed:
        print(f"compare: the model's IIP3 at {mhz:g} MHz, {corner}, is {miss:+.2f} dB from the transistors'",
              file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
