"""Fits of the model's parameters to block simulations, and the listings they are read from."""
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from flerm import measure
from flerm.measure import MeasureError


# outputs below this are taken as the op-amp's small-signal gain
SMALL_SWING = 0.1
LIMIT_REACH = 1.6


class FitError(MeasureError):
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


def gm_surface(vg, vd, i, span):
    """g1, g3, go1, go3, g21 and g12 of i = g1 vg + g3 vg^3 + go1 vd + go3 vd^3 + g21 vg^2 vd
    + g12 vg vd^2 + ..., the third-order Taylor terms of a fifth-order fit in both voltages over
    |vg|, |vd| <= span. Near triode the drain voltage moves the transconductance, so the cross
    terms carry IM3 of their own."""
    vg, vd, i = (np.asarray(values, float) for values in (vg, vd, i))
    inside = (np.abs(vg) <= span * (1 + 1e-9)) & (np.abs(vd) <= span * (1 + 1e-9))
    levels = np.unique(np.round(vd[inside] / span, 6))
    if len(levels) < 5 or levels.min() > -0.9 or levels.max() < 0.9:
        raise FitError(f"the drain sweep does not cover +/-{span} with five levels or more")
    for level in levels:
        gate = vg[inside][np.isclose(vd[inside] / span, level, atol=1e-6)]
        if len(gate) < 9 or gate.min() > -0.9 * span or gate.max() < 0.9 * span:
            raise FitError(f"the gate sweep does not cover +/-{span} with nine points at each drain level")
    terms = [(a, b) for a in range(6) for b in range(6) if a + b <= 5]
    rows = np.column_stack([vg[inside] ** a * vd[inside] ** b for a, b in terms])
    coefficients = dict(zip(terms, np.linalg.lstsq(rows, i[inside], rcond=None)[0]))
    names = {"g1": (1, 0), "g3": (3, 0), "go1": (0, 1), "go3": (0, 3), "g21": (2, 1), "g12": (1, 2)}
    return {name: float(coefficients[term]) for name, term in names.items()}


def two_stage_response(frequency, stage, network):
    """The TIA op-amp's first-stage output and its output over the summing nodes' voltage, both
    differential, with the loop closed by Rf and Cf and the output loaded by the baseband load.
    stage holds gfirst, rfirst, cfirst, asecond and rsecond, network rz, cz, cmiller, rf, cf,
    cload (per side) and rload (across the outputs)."""
    s = 2j * np.pi * np.asarray(frequency, float)
    miller = 1 / (network["rz"] / (1 + s * network["rz"] * network["cz"]) + 1 / (s * network["cmiller"]))
    first = 1 / stage["rfirst"] + s * stage["cfirst"]
    feedback = 1 / network["rf"] + s * network["cf"]
    load = s * network["cload"] + 2 / network["rload"]
    # nodal equations of one side for the first-stage output and the output, per volt at the input
    a11, a12 = first + miller, -miller
    a21, a22 = stage["asecond"] / stage["rsecond"] - miller, 1 / stage["rsecond"] + miller + load + feedback
    determinant = a11 * a22 - a12 * a21
    vfirst = (stage["gfirst"] * a22 - a12 * feedback) / determinant
    vout = (a11 * feedback - a21 * stage["gfirst"]) / determinant
    return vfirst, vout


STAGE_NAMES = ("gfirst", "rfirst", "cfirst", "asecond", "rsecond")


def two_stage(frequency, gain, first, network, low, high):
    """gfirst, rfirst, cfirst, asecond and rsecond of the two-stage op-amp, fitted to the closed
    TIA's gain -V(out) / V(sum) and first-stage ratio V(first) / V(sum) between low and high, each
    point weighted as a relative error. The Miller network and the loads are the netlist's own."""
    frequency, gain, first = (np.asarray(values) for values in (frequency, gain, first))
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 8:
        raise FitError(f"fewer than eight points between {low:.3g} and {high:.3g} Hz")
    f, total, ratio = frequency[inside].astype(float), gain[inside], first[inside]
    if not (np.iscomplexobj(total) and np.iscomplexobj(ratio)) or np.any(total == 0) or np.any(ratio == 0):
        raise FitError("the op-amp listing is not a complex response")

    def residual(logs):
        vfirst, vout = two_stage_response(f, dict(zip(STAGE_NAMES, np.exp(logs))), network)
        error = np.concatenate([vfirst / ratio - 1, -vout / total - 1])
        return np.concatenate([error.real, error.imag])

    # the input pair's gm and the first stage's DC gain, a stage of gain ten behind 1 kohm
    dc = abs(total[0])
    start = np.log([1e-2, max(dc / 10, 1.0) / 1e-2, 1e-12, 10.0, 1e3])
    result = least_squares(residual, start, x_scale=1.0)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.1:
        raise FitError(f"the two-stage op-amp does not fit the listing ({rms:.3g} rms relative error)")
    return dict(zip(STAGE_NAMES, map(float, np.exp(result.x))), rms=rms)


def output_divider(stage, network):
    """The part of the output stage's own drive that reaches the outputs at DC."""
    _, vout = two_stage_response(1e-3, stage, network)
    return float(abs(vout) / (stage["gfirst"] * stage["rfirst"] * stage["asecond"]))


def slope(x, y):
    """Least-squares slope of y over x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise FitError("a slope needs three points or more over a range")
    return float(np.polyfit(x, y, 1)[0])


def at(frequency, grid, values):
    """A response at one frequency, interpolated in log frequency; complex if the listing is."""
    grid = np.asarray(grid, float)
    if not grid[0] <= frequency <= grid[-1]:
        raise FitError(f"{frequency:.4g} Hz lies outside the listing ({grid[0]:.4g} to {grid[-1]:.4g} Hz)")
    values = np.asarray(values)
    x, point = np.log(grid), np.log(frequency)
    if np.iscomplexobj(values):
        return complex(np.interp(point, x, values.real) + 1j * np.interp(point, x, values.imag))
    return float(np.interp(point, x, values))


def limited(drive, headroom, knee):
    """The op-amp output for a drive already scaled by its small-signal gain, as the model has it."""
    drive = np.asarray(drive, float)
    return drive / (1 + np.abs(drive / headroom) ** knee) ** (1 / knee)


def output_limit(vin, vout, reach=LIMIT_REACH):
    """Headroom and knee of the op-amp output from its DC transfer with the loop closed, vin across
    the summing nodes and vout across the outputs. The drive is vin scaled by the small-signal gain
    about the output's zero, and the law of `limited` is fitted where the gain is still at least
    1/reach of that, because beyond it the first stage leaves its linear range too."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) != len(vout) or len(vin) < 20:
        raise FitError("the transfer needs twenty points or more")
    small = np.abs(vout) <= SMALL_SWING
    if small.sum() < 5 or vout[small].min() > -0.5 * SMALL_SWING or vout[small].max() < 0.5 * SMALL_SWING:
        raise FitError(f"the transfer has too few points within +/-{SMALL_SWING} V of zero output")
    slope_fit, offset = np.polyfit(vout[small], vin[small], 1)
    if slope_fit >= 0:
        raise FitError("the op-amp does not invert about zero output")
    drive = (vin - offset) / slope_fit
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = drive / vout
    used = (np.abs(vout) > SMALL_SWING) & np.isfinite(ratio) & (ratio >= 1) & (ratio <= reach)
    if used.sum() < 8 or ratio[np.isfinite(ratio) & (np.abs(vout) > SMALL_SWING)].max() < reach:
        raise FitError(f"the transfer does not compress to 1/{reach:g} of its gain")
    magnitude, ratio = np.abs(drive[used]), ratio[used]
    best = None
    for knee in np.arange(1.5, 12.0, 0.01):
        # (drive / vout)^knee = 1 + (drive / headroom)^knee, linear in headroom^-knee
        excess = ratio ** knee - 1
        scale = np.sum(magnitude ** knee * excess) / np.sum(magnitude ** (2 * knee))
        if scale <= 0:
            continue
        headroom = scale ** (-1 / knee)
        error = np.sum((ratio * (1 + (magnitude / headroom) ** knee) ** (-1 / knee) - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, headroom, knee)
    if best is None:
        raise FitError("no headroom fits the transfer")
    return {"gain": float(-1 / slope_fit), "offset": float(offset), "headroom": float(best[1]),
            "knee": float(best[2]), "rms": float(np.sqrt(best[0] / len(ratio)))}


def crossings(time, values, level):
    """Times where values cross level, rising and falling, interpolated linearly."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def commutation_scale(time, lo, lob, drive, gate, conductance, start=0.0, level=0.8, resolution=0.1e-12):
    """vlo of s = tanh(V(LO,LOB) / vlo) such that the model's split s between a quad's two paths
    passes from -level to +level in the time the transistors' does, with the bench's LO drive
    V(LO,LOB) and its slope at the zero crossings. The transistors' split is
    (g(LO) - g(LOB)) / (g(LO) + g(LOB)) of one switch's conductance g against its gate voltage."""
    time, lo, lob, drive = (np.asarray(values, float) for values in (time, lo, lob, drive))
    gate, conductance = np.asarray(gate, float), np.asarray(conductance, float)
    if len(gate) < 10 or np.any(np.diff(gate) <= 0) or conductance.max() <= 0:
        raise FitError("the switch conductance is not a sweep of the gate voltage")
    kept = time >= start
    if kept.sum() < 16:
        raise FitError("the gate waveforms hold too few points after their start")
    # the split turns over a few picoseconds, shorter than the simulator's steps, while the gates
    # themselves are smooth on that scale, so they are resampled finely first
    fine = np.arange(time[kept][0], time[kept][-1], resolution)
    lo, lob, drive = (np.interp(fine, time, values) for values in (lo, lob, drive))
    time = fine
    on, off = (np.interp(np.clip(values, gate[0], gate[-1]), gate, np.maximum(conductance, 0))
               for values in (lo, lob))
    split = (on - off) / np.maximum(on + off, 1e-30)

    durations = []
    centre, rising = crossings(time, split, 0.0)
    upper, _ = crossings(time, split, level)
    lower, _ = crossings(time, split, -level)
    for moment, up in zip(centre, rising):
        before = (lower if up else upper)[(lower if up else upper) < moment]
        after = (upper if up else lower)[(upper if up else lower) > moment]
        if len(before) and len(after):
            durations.append(after[0] - before[-1])
    if len(durations) < 2:
        raise FitError(f"fewer than two edges of the split pass +/-{level:g}")

    zero, _ = crossings(time, drive, 0.0)
    slopes = [abs(np.interp(moment, time, np.gradient(drive, time))) for moment in zero]
    if len(slopes) < 2 or min(slopes) <= 0:
        raise FitError("the LO drive has fewer than two edges")
    return float(np.mean(durations) * np.mean(slopes) / (2 * np.arctanh(level)))


def im3_dbc(time, out, f1, f2, start, length, step=1e-9):
    """The larger IM3 product at 2 f1 - f2 and 2 f2 - f1 relative to the mean of the two tones,
    in dB, from a waveform that holds both tones at their own frequencies."""
    grid, samples = measure.window(np.asarray(time, float), np.asarray(out, float), start, length, step)
    tones = [measure.tone(grid, samples, frequency, length) for frequency in (f1, f2)]
    products = [measure.tone(grid, samples, frequency, length) for frequency in (2 * f1 - f2, 2 * f2 - f1)]
    if min(tones) <= 0:
        raise FitError("a tone is missing from the waveform")
    return measure.db(max(products)) - (measure.db(tones[0]) + measure.db(tones[1])) / 2


def matched_scale(evaluate, target, first, ratio=1.05, tolerance=0.05, limit=8):
    """The scale x > 0 at which evaluate(x) meets target within tolerance, by secant steps in
    log x from first and first * ratio; evaluate must be monotonic near the answer."""
    points = [(math.log(first), evaluate(first))]
    points.append((math.log(first * ratio), evaluate(first * ratio)))
    for _ in range(limit):
        (x0, y0), (x1, y1) = points[-2:]
        if abs(y1 - target) <= tolerance:
            return math.exp(x1)
        if y1 == y0:
            raise FitError("the figure does not move with the scale")
        # at most a factor of two a step, so that one poor secant cannot run away
        x2 = x1 + max(-math.log(2), min(math.log(2), (target - y1) * (x1 - x0) / (y1 - y0)))
        points.append((x2, evaluate(math.exp(x2))))
    raise FitError(f"the scale has not met {target:.3g} in {limit} steps (last {points[-1][1]:.3g})")


def matched_limit(evaluate, targets, headroom, knee, tolerance=0.05):
    """Headroom and knee of the output limit at which evaluate(headroom, knee, level) meets
    targets[level] at both levels: at each knee the headroom is matched at level 0 by secant
    steps, and the knee is stepped the same way until level 1 is met as well."""
    found = {"headroom": headroom}

    def second(trial):
        found["headroom"] = matched_scale(lambda value: evaluate(value, trial, 0), targets[0], found["headroom"],
                                          tolerance=tolerance)
        return evaluate(found["headroom"], trial, 1)

    knee = matched_scale(second, targets[1], knee, tolerance=tolerance)
    return found["headroom"], knee
