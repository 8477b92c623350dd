"""Datasheet table and plots from a sign-off run folder."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from flerm import compare  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILES = [ROOT / "signoff" / "flerm.limits.toml", ROOT / "signoff" / "flerm_core.limits.toml"]
PROJECT_FILE = ROOT / "signoff" / "flerm.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BAND_HEADER = ["frequency_mhz", "gain_db", "iip3_dbm"]
COMPARE_HEADER = compare.HEADER
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample ([1-9][0-9]*))?$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WIDTH_INCHES, DPI = 6.4, 100
MODEL_FIGURES = ["gain_model_db", "gain_transistor_db", "iip3_100_dbm", "xfer_err_db", "xfer_noaux_err_db"]
BAND_MHZ = (48, 860)


class DatasheetError(Exception):
    pass


class Row:
    def __init__(self, entry, corners, origin):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".")[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry["unit"]
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = entry.get("corners", corners)
        self.samples = entry.get("samples", 0)
        self.cell = entry.get("cell", "flerm")
        self.origin = origin
        self.values = []

    def expected(self):
        return len(self.corners) * max(self.samples, 1)

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def margin(self, value):
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def typical(self):
        typical = [value for corner, sample, value in self.values if corner == "tt"]
        if not typical:
            return None
        return min(typical, key=self.margin)

    def status(self):
        if not self.values:
            return "not run"
        if len(self.values) < self.expected():
            return f"not complete ({len(self.values)} of {self.expected()})"
        return "met" if all(self.within(value) for _, _, value in self.values) else "missed"

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == self.maximum:
                text = f"exactly {number(self.minimum)}"
            else:
                text = f"{number(self.minimum)} to {number(self.maximum)}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}"
        else:
            text = f"at most {number(self.maximum)}"
        return f"{text}, stretch" if self.stretch else text


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_rows(spec_files=SPEC_FILES, project_file=PROJECT_FILE):
    rows = []
    for path in spec_files:
        limits = read_toml(path)
        corners = [corner["name"] for corner in limits.get("corner", [])]
        rows += [Row(entry, corners, "specification") for entry in limits.get("spec", [])]
    corners = [corner["name"] for corner in read_toml(spec_files[0]).get("corner", [])]
    rows += [Row(entry, corners, "project") for entry in read_toml(project_file).get("spec", [])]
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError("a row name appears twice in the limits files")
    return rows


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = []
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        name, where, text, unit, _ = fields
        match = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: cannot parse {','.join(fields)!r}")
        sample = int(match[2]) if match[2] else None
        values.append((name, match[1], sample, value, unit))
    return values


def attach(rows, values, path):
    by_name = {row.name: row for row in rows}
    for name, corner, sample, value, unit in values:
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{path}: row {name} is in no limits file")
        if unit != row.unit:
            raise DatasheetError(f"{path}: row {name} is in {unit}, its limit in {row.unit}")
        row.values.append((corner, sample, value))


def core_netlist(run):
    """Which flerm_core netlist the run's benches simulated, from the run's own netlist copies."""
    folder = run / "netlists"
    extracted = folder / "flerm_core.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().split("\n", 1)[0]:
        return "extracted core"
    if (folder / "flerm_core.schematic.spice").is_file():
        return "schematic"
    raise DatasheetError(f"{folder} holds no flerm_core netlist")


def source(row, core):
    if row.bench == "model":
        return "model"
    if row.bench == "logic":
        return "logic simulation"
    if row.bench == "flow":
        return "routed flow"
    if row.cell == "flerm_core":
        return "extracted core"
    # the slow ramp holds flerm_bias and flerm_dac alone
    if row.bench == "slow_ramp":
        return "schematic"
    if row.name == "nf":
        return "schematic [#nf]_" if core == "extracted core" else "schematic"
    return core


def read_printed(path, names, partial=False):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not any(line.lstrip().startswith(name) for name in names):
            continue
        match = PRINTED.match(line)
        if not match or match[1] not in names:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}: cannot parse {line.strip()!r}") from None
        if not math.isfinite(found[match[1]]):
            raise DatasheetError(f"{path}: cannot parse {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing and not partial:
        raise DatasheetError(f"{path}: no {' or '.join(missing)} printed")
    return found


def read_bench(folder, names):
    """Figures a bench printed in one run folder, from its command, run and post logs."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no command.log, run.log or post.log")
    found, errors = {}, []
    for log in logs:
        try:
            found.update(read_printed(log, names, partial=True))
        except DatasheetError as error:
            errors.append(str(error))
    if errors:
        raise DatasheetError(errors[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{folder}: no {' or '.join(missing)} printed")
    return found


def csv_lines(path, header):
    """The numbered lines of a csv file after its header, which must be the one given."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}:1: header is not {','.join(header)}")
    return enumerate(lines[1:], start=2)


def read_band(path):
    gain, iip3 = [], []
    for line_number, fields in csv_lines(path, BAND_HEADER):
        try:
            if len(fields) != 3:
                raise ValueError
            frequency, gain_db = float(fields[0]), float(fields[1])
            iip3_dbm = float(fields[2]) if fields[2].strip() else None
            if not all(math.isfinite(value) for value in (frequency, gain_db, iip3_dbm or 0.0)) or frequency <= 0:
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: cannot parse {','.join(fields)!r}") from None
        gain.append((frequency, gain_db))
        if iip3_dbm is not None:
            iip3.append((frequency, iip3_dbm))
    if len(gain) < 2 or len(iip3) < 2:
        raise DatasheetError(f"{path}: fewer than two gain or IIP3 points")
    for name, points in (("gain", gain), ("IIP3", iip3)):
        if min(points)[0] > BAND_MHZ[0] or max(points)[0] < BAND_MHZ[1]:
            raise DatasheetError(f"{path}: the {name} points do not span {BAND_MHZ[0]} to {BAND_MHZ[1]} MHz")
    return sorted(gain), sorted(iip3)


def offsets(run, row):
    """Offset before and after trim of every sample that values.csv holds for the offset row."""
    folder = run / "spec" / "offset"
    samples = sorted((corner, sample) for corner, sample, _ in row.values)
    if not samples or None in {sample for _, sample in samples}:
        raise DatasheetError("values.csv holds no offset samples")
    found = {}
    for corner, sample in samples:
        log = folder / f"{corner}_sample_{sample}" / "run.log"
        printed = read_printed(log, ["offset_pre_mv", "offset_mv"])
        found.setdefault(corner, []).append((sample, printed["offset_pre_mv"], printed["offset_mv"]))
    order = [corner for corner in row.corners if corner in found]
    return {corner: found[corner] for corner in order + sorted(set(found) - set(order))}


def tt_value(row):
    for corner, sample, value in row.values:
        if corner == "tt" and sample is None:
            return value
    raise DatasheetError(f"values.csv has no tt value of {row.name}")


def footer(figure, label, data):
    figure.text(0.01, 0.01, f"{label}\n{data}", fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path, label):
    figure.savefig(path, dpi=DPI, metadata={"Software": "flerm/datasheet.py", "Source": label})
    plt.close(figure)


def read_compare(path):
    """The transistor points of the model comparison at tt, as (frequency, gain, IIP3)."""
    points = []
    for line_number, fields in csv_lines(path, COMPARE_HEADER):
        try:
            if len(fields) != len(COMPARE_HEADER):
                raise ValueError
            values = [float(field) for field in fields[1:]]
            if not all(math.isfinite(value) for value in values) or values[0] <= 0:
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: cannot parse {','.join(fields)!r}") from None
        if fields[0] == "tt":
            points.append((values[0], values[2], values[4]))
    if not points:
        raise DatasheetError(f"{path}: no tt point")
    return sorted(points)


def plot_band(path, band, by_name, label, core, compared=None):
    """The model's band curves with the transistors' points; returns the IIP3 points drawn from
    transistors."""
    gain, iip3 = band
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, 4.4))
    iip3_points = [(100.0, tt_value(by_name["iip3"]))]
    top.semilogx(*zip(*gain), color="C0", label="model, tt")
    top.plot([100], [tt_value(by_name["gain"])], "o", color="C3", label="transistors, tt, gain bench")
    bottom.semilogx(*zip(*iip3), "-", marker=".", color="C0", label="model, tt")
    bottom.plot(*zip(*iip3_points), "o", color="C3", label="transistors, tt, iip3 bench")
    if compared:
        frequencies = [point[0] for point in compared]
        top.plot(frequencies, [point[1] for point in compared], "s", color="C1", fillstyle="none",
                 label="transistors, tt, model comparison")
        bottom.plot(frequencies, [point[2] for point in compared], "s", color="C1", fillstyle="none",
                    label="transistors, tt, model comparison")
        iip3_points += [(point[0], point[2]) for point in compared]
    top.axhline(by_name["gain"].minimum, color="0.5", linestyle="--", linewidth=0.8, label="limit")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7, loc="lower left")
    bottom.axhline(by_name["iip3_48"].minimum, color="0.5", linestyle="--", linewidth=0.8, label="band limit")
    bottom.set_ylabel("IIP3 (dBm)")
    bottom.set_xlabel("RF frequency (MHz)")
    bottom.legend(fontsize=7, loc="lower left")
    ticks = [48, 100, 200, 500, 860]
    bottom.set_xticks(ticks, [str(tick) for tick in ticks])
    bottom.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    bottom.set_xlim(45, 900)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, label, f"Curves from the model, points from the transistors with the {core}.")
    save(figure, path, label)
    return sorted(iip3_points)


def nf_corners(row):
    corners = [corner for corner in row.corners if any(corner == where for where, _, _ in row.values)]
    if not corners:
        raise DatasheetError("values.csv has no nf value")
    return corners


def plot_nf(path, row, noshunt, label, core):
    corners = list(noshunt)
    nf = {corner: value for corner, sample, value in row.values if sample is None}
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 3.4))
    places = range(len(corners))
    axes.bar([place - 0.18 for place in places], [nf[corner] for corner in corners], 0.36,
             color="C0", label="source, shunt and mixer")
    axes.bar([place + 0.18 for place in places], [noshunt[corner] for corner in corners], 0.36,
             color="C1", label="without the shunt's noise")
    axes.axhline(row.maximum, color="0.5", linestyle="--", linewidth=0.8, label="limit")
    for place, corner in zip(places, corners):
        axes.annotate(f"{nf[corner]:.2f}", (place - 0.18, nf[corner]), ha="center", va="bottom", fontsize=7)
    axes.set_xticks(list(places), corners)
    axes.set_ylabel("DSB NF at 1 MHz (dB)")
    axes.set_ylim(0, row.maximum * 1.35)
    axes.legend(fontsize=7, loc="upper left", ncol=3)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    footer(figure, label, f"Transistors, {core} with the other blocks as schematics.")
    save(figure, path, label)


def plot_offset(path, row, found, label, core):
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 3.4))
    for place, (corner, samples) in enumerate(found.items()):
        pairs = [(pre, post) for _, pre, post in samples]
        spread = [place + 0.5 * (index / max(len(pairs) - 1, 1) - 0.5) for index in range(len(pairs))]
        for x, (pre, post) in zip(spread, pairs):
            axes.plot([x, x], [pre, post], color="0.8", linewidth=0.8)
        axes.plot(spread, [pre for pre, _ in pairs], "o", markerfacecolor="none", color="C1",
                  label="before trim" if place == 0 else None)
        axes.plot(spread, [post for _, post in pairs], "o", color="C0",
                  label="after trim" if place == 0 else None)
    axes.axhline(row.maximum, color="0.5", linestyle="--", linewidth=0.8, label="limit after trim")
    axes.set_xticks(range(len(found)), list(found))
    axes.set_ylabel("|output offset| (mV)")
    axes.set_ylim(0, row.maximum * 1.25)
    axes.legend(fontsize=7, loc="upper right", ncol=3)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    counts = sorted({len(samples) for samples in found.values()})
    footer(figure, label, f"Transistors, {core}, {' or '.join(map(str, counts))} mismatch samples a corner.")
    save(figure, path, label)


def cell(text):
    return str(text).replace("\n", " ") or " "


def table(rows, core):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 34 10 6 8 8 8 10 10", ""]
    heading = ["Row", "Description", "Limit", "Unit", "Min", "Typ", "Max", "Source", "Status"]
    for texts in [heading] + [entry(row, core) for row in rows]:
        for position, text in enumerate(texts):
            lines.append(f"   {'* -' if position == 0 else '  -'} {cell(text)}")
    return lines


def entry(row, core):
    if row.values:
        spread = [value for _, _, value in row.values]
        several = len(spread) > 1
        low, high = (number(min(spread)), number(max(spread))) if several else ("", "")
        typical = number(row.typical())
    else:
        low = typical = high = "not run"
    name = f"{row.name} (stretch)" if row.stretch else row.name
    return [name, row.about, row.limit(), row.unit, low, typical, high, source(row, core), row.status()]


def extra_table(extras):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 40 6 8 8 8 16", ""]
    heading = ["Figure", "Description", "Unit", "Min", "Typ", "Max", "Source"]
    entries = [heading]
    for name, about, unit, values, origin in extras:
        spread = [value for _, _, value in values]
        typical = [value for corner, _, value in values if corner == "tt"]
        if not typical:
            raise DatasheetError(f"no tt value of {name}")
        typical = max(typical)
        low, high = (number(min(spread)), number(max(spread))) if len(spread) > 1 else ("", "")
        entries.append([name, about, unit, low, number(typical), high, origin])
    for texts in entries:
        for position, text in enumerate(texts):
            lines.append(f"   {'* -' if position == 0 else '  -'} {cell(text)}")
    return lines


def write_rows(path, rows, extras, label, core, run, core_run):
    runs = f"{run}" + (f" and {core_run}" if core_run else "")
    text = [f".. Generated by flerm/datasheet.py from {label} ({runs}); not edited by hand.", ""]
    text += ["Rows of the specification", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    text += table([row for row in rows if row.origin == "specification"], core) + [""]
    if core == "extracted core" and any(row.name == "nf" for row in rows):
        text += [".. [#nf] The specification sets nf on the schematic. In this run its bench, like every "
                 "bench of the whole mixer, simulated the extracted core with the other blocks as schematics.", ""]
    text += ["Rows of the project's configuration", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    text += table([row for row in rows if row.origin == "project"], core) + [""]
    text += ["Figures printed beside the rows", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    text += extra_table(extras) + [""]
    path.write_text("\n".join(text))


def build(run, label, out, core_run=None, compare=None):
    if not label.strip():
        raise DatasheetError("the run label is empty")
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} is missing")
    rows = load_rows()
    by_name = {row.name: row for row in rows}
    attach(rows, read_values(run / "spec" / "values.csv"), run / "spec" / "values.csv")
    if core_run is not None:
        if not core_run.is_dir():
            raise DatasheetError(f"run folder {core_run} is missing")
        attach(rows, read_values(core_run / "spec" / "values.csv"), core_run / "spec" / "values.csv")
    core = core_netlist(run)

    band = read_band(run / "spec" / "model" / "tt" / "band.csv")
    compared = read_compare(compare) if compare is not None else None
    noshunt = {corner: read_printed(run / "spec" / "nf" / corner / "post.log", ["nf_noshunt_db"])["nf_noshunt_db"]
               for corner in nf_corners(by_name["nf"])}
    found = offsets(run, by_name["offset"])
    power = read_printed(run / "spec" / "power" / "tt" / "run.log", ["pd_ua"])["pd_ua"]
    model = {corner: read_bench(run / "spec" / "model" / corner, MODEL_FIGURES if corner == "tt" else MODEL_FIGURES[:3])
             for corner in by_name["model_gain"].corners}
    extras = [
        ("nf_noshunt_db", "NF as the nf row, without the shunt's noise", "dB",
         [(corner, None, value) for corner, value in noshunt.items()], core),
        ("offset_pre_mv", "Output offset at code 100000 before the search, worst tt sample as typical",
         "mV", [(corner, sample, pre) for corner, samples in found.items() for sample, pre, _ in samples], core),
        ("pd_ua", "Supply current with EN low, tt", "uA", [("tt", None, power)], core),
        ("gain_model_db", "Conversion gain at 100 MHz from the model", "dB",
         [(corner, None, figures["gain_model_db"]) for corner, figures in model.items()], "model"),
        ("gain_transistor_db", "Conversion gain at 100 MHz on transistors, as the model bench compares it", "dB",
         [(corner, None, figures["gain_transistor_db"]) for corner, figures in model.items()], core),
        ("iip3_100_dbm", "IIP3 at 100 MHz from the model", "dBm",
         [(corner, None, figures["iip3_100_dbm"]) for corner, figures in model.items()], "model"),
        ("xfer_err_db", "Held-phase transfer from XP to SUM at 197.5 MHz, model against transistors", "dB",
         [("tt", None, model["tt"]["xfer_err_db"])], "model and " + core),
        ("xfer_noaux_err_db", "The same transfer without the auxiliary quad, model against transistors", "dB",
         [("tt", None, model["tt"]["xfer_noaux_err_db"])], "model and " + core),
    ]

    out.mkdir(parents=True, exist_ok=True)
    plot_band(out / "datasheet_band.png", band, by_name, label, core, compared)
    plot_nf(out / "datasheet_nf.png", by_name["nf"], noshunt, label, core)
    plot_offset(out / "datasheet_offset.png", by_name["offset"], found, label, core)
    write_rows(out / "datasheet_rows.rst", rows, extras, label, core, run, core_run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flerm.datasheet")
    parser.add_argument("--run", type=Path, required=True, help="signoff output folder of flerm")
    parser.add_argument("--core-run", type=Path, help="signoff output folder of flerm_core")
    parser.add_argument("--compare", type=Path, help="CSV of make model-compare, for the band plot's points")
    parser.add_argument("--label", required=True, help="the run, as the plots and the table name it")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        build(args.run, args.label, args.out, args.core_run, args.compare)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
