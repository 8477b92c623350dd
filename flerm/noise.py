"""DSB noise figure of the running mixer, estimated from held-phase .noise and .ac listings."""
import math
import re

import numpy as np

from flerm.fit import at
from flerm.measure import MeasureError, read_waves

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
HARMONICS = (1, 3, 5, 7)
# the switches' channel noise sits in series with the quad path, so it is counted with the summing
# node's sources at the IF, where the held phase leaves it almost no current to carry
BASEBAND = re.compile(r"\.x(core|dac|comp)\.|^onoise_rload$", re.I)


def read_points(path):
    """[{vector name: value} for each point] of an ngspice ASCII raw file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"no noise listing {path}: {error}") from None
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Variables:\n" not in text or "Values:\n" not in text:
        raise MeasureError(f"{path} is not an ngspice ASCII raw file")
    count, points = int(match[1]), int(match[2])
    names = [line.split()[1] for line in text.split("Variables:\n")[1].split("Values:\n")[0].strip().split("\n")]
    values = text.split("Values:\n")[1].split()
    if len(names) != count or len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(names)} names and {len(values)} values for {points} points of {count} vectors")
    listings = []
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {row[0]}")
        try:
            listings.append(dict(zip(names, (float(value.split(",")[0]) for value in row[1:]))))
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number") from None
    return listings


def read_raw(path):
    """{vector name: value} of a one-point ngspice ASCII raw file."""
    listings = read_points(path)
    if len(listings) != 1:
        raise MeasureError(f"{path}: expected one point, found {len(listings)}")
    return listings[0]


def read_sidebands(folder, phase):
    """{n: (listing at n fLO - fIF, listing at n fLO + fIF)} from one two-point listing a harmonic."""
    listings = {}
    for n in HARMONICS:
        path = folder / f"rf_{phase}_{n}.raw"
        pair = read_points(path)
        if len(pair) != 2:
            raise MeasureError(f"{path}: expected the two sidebands, found {len(pair)} points")
        listings[n] = tuple(pair)
    return listings


def split_sources(listing):
    """Output noise power of the RF-side and the baseband sources, from each device's own total."""
    devices = sorted(name for name in listing if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for name in devices if not any(name.startswith(other + "_") for other in devices if other != name)]
    rf = sum(listing[name] ** 2 for name in totals if not BASEBAND.search(name))
    baseband = sum(listing[name] ** 2 for name in totals if BASEBAND.search(name))
    whole = listing["onoise_spectrum"] ** 2
    if not math.isclose(rf + baseband, whole, rel_tol=0.05):
        raise MeasureError(f"device contributions sum to {rf + baseband:.4g} V^2/Hz, not {whole:.4g}")
    return rf, baseband


def referred(listing):
    """RF-side noise referred to the source EMF, V^2/Hz."""
    rf, _ = split_sources(listing)
    transfer = listing["onoise_spectrum"] / listing["inoise_spectrum"]
    return rf / transfer ** 2


def noise_factor(rf_phases, baseband_phases, h_grid, h_mag, zt_grid, zt_mag, flo, fif=1e6):
    """rf_phases: per held phase, {n: (Srf at n fLO - fIF, Srf at n fLO + fIF)} referred to the
    source EMF in V^2/Hz; baseband_phases: per phase, baseband output noise power at fIF."""
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    f1 = flo + fif
    gain = (2 / math.pi) * at(f1, h_grid, h_mag) * at(fif, zt_grid, zt_mag) / at(f1, zt_grid, zt_mag)
    rf_terms = [sum((below + above) / n ** 2 for n, (below, above) in phase.items()) for phase in rf_phases]
    baseband_terms = [power / gain ** 2 for power in baseband_phases]
    total = float(np.mean(rf_terms) + np.mean(baseband_terms))
    factor = total / (2 * source)
    # the shunt equals the source at the pins: one source's worth at every folded sideband
    shunt = sum(1 / n ** 2 for n in HARMONICS)
    return {"nf_db": 10 * math.log10(factor), "nf_noshunt_db": 10 * math.log10(max(factor - shunt, 1e-12)),
            "conversion_gain_db": 20 * math.log10(gain), "baseband_share": float(np.mean(baseband_terms)) / total}


def sideband_lo(listings, fif=1e6):
    """The LO frequency that a held phase's sideband listings were taken around, checked on every one."""
    flo = listings[1][0]["frequency"] + fif
    for n, (below, above) in listings.items():
        for listing, offset in ((below, -fif), (above, fif)):
            if not math.isclose(listing["frequency"], n * flo + offset, rel_tol=1e-5):
                raise MeasureError(f"sideband at {listing['frequency']:.6g} Hz is not {n} x {flo:.6g} Hz "
                                   f"{'+' if offset > 0 else '-'} {fif:.3g} Hz")
    return flo


def from_folder(folder):
    rf, baseband, los = [], [], []
    for phase in ("a", "b"):
        listings = read_sidebands(folder, phase)
        los.append(sideband_lo(listings))
        rf.append({n: (referred(below), referred(above)) for n, (below, above) in listings.items()})
        baseband.append(split_sources(read_raw(folder / f"bb_{phase}.raw"))[1])
    if not math.isclose(los[0], los[1], rel_tol=1e-5):
        raise MeasureError(f"the held phases were taken around {los[0]:.6g} and {los[1]:.6g} Hz")
    h_grid, (h_mag,) = read_waves(folder / "h_a.txt", 1)
    zt_grid, (zt_mag,) = read_waves(folder / "zt_a.txt", 1)
    return noise_factor(rf, baseband, h_grid, h_mag, zt_grid, zt_mag, los[0])


# device groups of the noise table, first match wins; names are the listing's device totals
GROUPS = (
    ("source and shunt", r"^onoise_(rsrc[pn]|rshunt)$"),
    ("Gm pair", r"\.xgm\.xm[pn]\."),
    ("Rs", r"\.xgm\.xrs[pn]\."),
    ("Gm loads", r"\.xgm\.(xml[pn]|xrt[pn])\."),
    ("bias", r"\.xbias\.|\.xgm\."),
    ("switches", r"\.xcore\.(xmain|xaux)\d"),
    ("op-amp pair", r"\.xcore\.(xin[pn]|xtail|xpt[cnmd])\."),
    ("op-amp loads", r"\.xcore\.(xload[pn]|xmid[pn]|xcml[pn]|xlbias|xlfeed)\."),
    ("second stage", r"\.xcore\.(xsinkout|xcross|xdiode|xsource|xcmout|xrz|xcz|xcc[pn])\w*\."),
    ("Rf", r"\.xcore\.xrf[pn]\."),
    ("sinks", r"\.xcore\.xsink[pn]\."),
    ("DAC", r"\.xdac\."),
)


def device_totals(listing):
    """{device: output noise power} from each device's own total, the names split_sources sums."""
    devices = sorted(name for name in listing if name.startswith("onoise_") and name != "onoise_spectrum")
    return {name: listing[name] ** 2 for name in devices
            if not any(name.startswith(other + "_") for other in devices if other != name)}


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device, re.I):
            return group
    return "other"


def shares(folder, fif=1e6):
    """{device: its part of the noise factor F}, combined as noise_factor does, so the parts sum to F."""
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    listings = {phase: read_sidebands(folder, phase) for phase in ("a", "b")}
    flo = sideband_lo(listings["a"], fif)
    h_grid, (h_mag,) = read_waves(folder / "h_a.txt", 1)
    zt_grid, (zt_mag,) = read_waves(folder / "zt_a.txt", 1)
    f1 = flo + fif
    gain = (2 / math.pi) * at(f1, h_grid, h_mag) * at(fif, zt_grid, zt_mag) / at(f1, zt_grid, zt_mag)
    parts = {}
    phases = ("a", "b")
    for phase in phases:
        for n, pair in listings[phase].items():
            for listing in pair:
                transfer = listing["onoise_spectrum"] / listing["inoise_spectrum"]
                for name, power in device_totals(listing).items():
                    if not BASEBAND.search(name):
                        parts[name] = parts.get(name, 0.0) + power / n ** 2 / transfer ** 2 / len(phases)
        for name, power in device_totals(read_raw(folder / f"bb_{phase}.raw")).items():
            if BASEBAND.search(name):
                parts[name] = parts.get(name, 0.0) + power / gain ** 2 / len(phases)
    return {name: value / (2 * source) for name, value in parts.items()}


def grouped(parts):
    """{group: part of F} over GROUPS and 'other', in the table's order."""
    table = {group: 0.0 for group, _ in GROUPS}
    table["other"] = 0.0
    for name, value in parts.items():
        table[group_of(name)] += value
    return table


def main(argv=None):
    """Print each group's part of F, and the largest devices, for an nf run folder."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--devices", type=int, default=15, help="how many of the largest devices to list")
    args = parser.parse_args(argv)
    parts = shares(args.folder)
    total = sum(parts.values())
    print(f"F = {total:.3f} ({10 * math.log10(total):.2f} dB)")
    for group, value in grouped(parts).items():
        print(f"{group:18s} {value:8.3f} {100 * value / total:6.1f} %")
    for name, value in sorted(parts.items(), key=lambda item: -item[1])[:args.devices]:
        print(f"  {name:50s} {value:8.3f}")


if __name__ == "__main__":
    main()
