"""Fits of the model's parameters to block simulations, and the listings they are read from."""
from pathlib import Path

import numpy as np


class FitError(ValueError):
    pass


def read_listing(path, columns):
    """Read an ngspice wrdata file holding `columns` real vectors, or complex ones as real and
    imaginary pairs, into (sweep, [values]). Anything short, ragged or not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no listing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise FitError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    widths = {len(row) for row in rows}
    if len(rows) < 4 or len(widths) != 1:
        raise FitError(f"{path}: {len(rows)} rows of widths {sorted(widths)}, not a listing")
    data = np.array(rows)
    width = data.shape[1]
    if width == 2 * columns:
        pairs = [data[:, 2 * k + 1] for k in range(columns)]
    elif width == 3 * columns:
        pairs = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    else:
        raise FitError(f"{path}: {width} columns do not hold {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: holds a value that is not a number")
    return data[:, 0], pairs


def cubic(v, i, span):
    """g1 and g3 of i(v) = i0 + g1 v + g2 v^2 + g3 v^3 + ..., as the Taylor terms of a fifth-order fit
    over |v| <= span, so that the small-signal IM3 is the one extrapolated."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    inside = np.abs(v) <= span * (1 + 1e-9)
    if inside.sum() < 9 or v[inside].min() > -0.9 * span or v[inside].max() < 0.9 * span:
        raise FitError(f"the sweep does not cover +/-{span} with nine points or more")
    coefficients = np.polynomial.polynomial.polyfit(v[inside], i[inside], 5)
    return float(coefficients[1]), float(coefficients[3])


def one_pole(frequency, gain, low, high):
    """A0 and fp of A0 / (1 + j f / fp) fitted to a complex gain: 1/A is linear in f, fitted
    over low <= f <= high with each point weighted by |A| so that the error is relative."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise FitError(f"fewer than four points between {low:.3g} and {high:.3g} Hz")
    f, a = frequency[inside], gain[inside]
    inverse = 1 / a
    weight = np.abs(a)
    # 1/A = x0 + j x1 f, both real
    rows = np.vstack([np.concatenate([weight, 0 * f]), np.concatenate([0 * f, weight * f])]).T
    target = np.concatenate([weight * inverse.real, weight * inverse.imag])
    (x0, x1), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if x0 <= 0 or x1 <= 0:
        raise FitError("the gain is not a one-pole low-pass over the fit range")
    return float(1 / x0), float(x0 / x1)


def slope(x, y):
    """Least-squares slope of y over x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise FitError("a slope needs three points or more over a range")
    return float(np.polyfit(x, y, 1)[0])


def at(frequency, grid, values):
    """A complex response at one frequency, interpolated in log frequency."""
    grid = np.asarray(grid, float)
    if not grid[0] <= frequency <= grid[-1]:
        raise FitError(f"{frequency:.4g} Hz lies outside the listing")
    values = np.asarray(values, complex)
    x = np.log(grid)
    return complex(np.interp(np.log(frequency), x, values.real) + 1j * np.interp(np.log(frequency), x, values.imag))
