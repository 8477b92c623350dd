"""Writes benches/gm_standin.inc, the Gm output network that the core's stability bench drives the
core through, from an .ac of flerm_gm on its own bias at tt (schematic)."""
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from flerm import kit

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 10e6, 2e9

DECK = """FLERM Gm output impedance at XP, one side of a differential drive
{header}
.include {root}/cells/flerm_bias.spice
.include {root}/cells/flerm_gm.spice
vsup vdd 0 {{vdd}}
ibias 0 ibias 50u
xbias vdd 0 vdd ibias rdy nb pb pre pq flerm_bias
xgm vdd 0 rfp rfn xp xn cms cms nb pb pre pq flerm_gm

* source and shunt as on the bench
rsp rfp 0 50
rsn rfn 0 50
rshunt rfp rfn 100

* xp and xn carry no dc, the quads take theirs from the summing nodes
rxp xp 0 1g
rxn xn 0 1g
ixp 0 xp dc 0 ac 1
ixn 0 xn dc 0 ac -1
.control
ac dec 20 {low} {high}
wrdata {out} real(v(xp)) imag(v(xp))
.endc
.end
"""


def read_impedance(path):
    """Frequency and complex impedance from the deck's wrdata listing."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"unreadable impedance listing {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 8:
        raise ValueError(f"{path}: expected four columns and at least 8 points, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not increase or a value is not a number")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def fit_network(frequency, impedance):
    """Series capacitance Cs into a drain of R parallel to C, Z = 1/(jw Cs) + R/(1 + jw R C),
    fitted on the relative complex error, with the largest relative miss."""
    w = 2 * np.pi * frequency

    def residue(logs):
        series, resistance, capacitance = np.exp(logs)
        error = (1 / (1j * w * series) + resistance / (1 + 1j * w * resistance * capacitance) - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    # start from the high-frequency capacitance and the mid-band magnitude
    start = np.log([-1 / (w[0] * impedance[0].imag), np.median(np.abs(impedance)), -1 / (w[-1] * impedance[-1].imag)])
    solution = least_squares(residue, start)
    if not solution.success:
        raise ValueError(f"the fit did not converge: {solution.message}")
    series, resistance, capacitance = np.exp(solution.x)
    return series, resistance, capacitance, float(np.max(np.hypot(*residue(solution.x).reshape(2, -1))))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/gm_standin")
    parser.add_argument("--out", default=str(ROOT / "benches" / "gm_standin.inc"))
    args = parser.parse_args(argv)
    folder = Path(args.work)
    listing = folder / "zxp.txt"
    kit.run_ngspice(DECK.format(header=kit.header("tt"), root=ROOT, low=LOW, high=HIGH, out=listing.name), folder)
    try:
        series, resistance, capacitance, error = fit_network(*read_impedance(listing))
    except ValueError as problem:
        print(f"gm_standin: {problem}", file=sys.stderr)
        return 2
    if error > 0.05:
        print(f"gm_standin: R parallel to C misses the impedance by {error:.1%}", file=sys.stderr)
        return 2
    Path(args.out).write_text(
        "* written by flerm/gm_standin.py from an .ac of flerm_gm at tt (schematic), do not edit by hand\n"
        f"* series {series * 1e12:.1f} pF, fit within {error:.1%} from {LOW / 1e6:g} MHz to {HIGH / 1e9:g} GHz\n"
        f"rdp dp 0 {resistance:.0f}\n"
        f"rdn dn 0 {resistance:.0f}\n"
        f"cdp dp 0 {capacitance * 1e12:.3f}p\n"
        f"cdn dn 0 {capacitance * 1e12:.3f}p\n")
    print(f"rdrain = {resistance:.1f} ohm, cdrain = {capacitance * 1e12:.3f} pF, cseries = {series * 1e12:.2f} pF, error = {error:.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
