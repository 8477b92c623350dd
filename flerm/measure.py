"""Gain, IIP3 and offset from simulated waveforms, by exact-bin DFTs over a whole number of periods."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_waves(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform file {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 16:
        raise MeasureError(f"{path}: expected {columns} vectors of at least 16 points, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], time):
            raise MeasureError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def window(time, values, start, length, step):
    """Resample onto a uniform grid covering exactly [start, start + length)."""
    if time[0] > start + step or time[-1] < start + length - step:
        raise MeasureError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the window {start:.4g} to {start + length:.4g} s")
    count = int(round(length / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def tone(grid, samples, frequency, length):
    """Peak amplitude of one tone; the window must hold a whole number of its periods."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"{frequency:.6g} Hz has {cycles:.4f} periods in the window, not a whole number")
    phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return 2 * abs(np.mean(samples * phasor))


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def conversion_gain(time, out, pins, frf, flo, start, length, step=10e-12):
    """Differential output at the IF over differential pin voltage at the RF, in dB."""
    grid, vout = window(time, out, start, length, step)
    _, vin = window(time, pins, start, length, step)
    fif = abs(frf - flo)
    a_out, a_in = tone(grid, vout, fif, length), tone(grid, vin, frf, length)
    if a_in <= 0:
        raise MeasureError("no RF tone at the pins")
    return db(a_out / a_in)


def two_tone(time, out, pins, f1, f2, flo, prf, start, length, step=10e-12):
    """IIP3 in dBm of available source power per tone, from the larger IM3 product at the IF."""
    grid, vout = window(time, out, start, length, step)
    _, vin = window(time, pins, start, length, step)
    if2, if1 = abs(f2 - flo), abs(f1 - flo)
    fund = [tone(grid, vout, f, length) for f in (if1, if2)]
    im3_freqs = [abs(2 * f1 - f2 - flo), abs(2 * f2 - f1 - flo)]
    im3 = [tone(grid, vout, f, length) for f in im3_freqs]
    if min(fund) <= 0:
        raise MeasureError("a fundamental is missing at the output")
    fund_db = (db(fund[0]) + db(fund[1])) / 2
    worst = max(im3)
    if worst <= 0:
        raise MeasureError("no IM3 product found: the window or the tones are wrong")
    pin_amp = tone(grid, vin, f1, length)
    return {
        "iip3_dbm": prf + (fund_db - db(worst)) / 2,
        "gain_db": db(fund[0] / pin_amp),
        "out_peak_v": float(np.max(np.abs(vout))),
        "im3_low_db": db(im3[0]) - fund_db,
        "im3_high_db": db(im3[1]) - fund_db,
    }


def mean_level(time, values, start, length, step=1e-10):
    grid, samples = window(time, values, start, length, step)
    return float(np.mean(samples))


def headroom(time, outputs, supply, start, length, step=10e-12):
    """Least voltage across the output devices: the output to either rail, over the window."""
    grid, rail = window(time, supply, start, length, step)
    least = np.inf
    for values in outputs:
        _, level = window(time, values, start, length, step)
        least = min(least, float(np.min(level)), float(np.min(rail - level)))
    return least


def settle_time(time, outp, outn, ready, event, bias=(), period=0.0, tolerance=0.01, dm_tolerance=2e-3, tail=50e-9):
    """Time from the event until RDY is high and the output common mode, the differential output and
    each bias trace have settled. The common mode and the bias traces must come within `tolerance` of
    their final values, the differential output within dm_tolerance volts, because it ends near zero.
    Every trace is averaged over one LO period first, so the LO ripple does not count."""
    if time[-1] - tail <= event:
        raise MeasureError("the run ends before the settling window")
    step = 10e-12
    grid = np.arange(time[0], time[-1], step)
    traces = [np.interp(grid, time, (outp + outn) / 2), np.interp(grid, time, outp - outn)]
    traces += [np.interp(grid, time, values) for values in bias]
    ready = np.interp(grid, time, ready)
    if period > 0:
        taps = max(1, int(round(period / step)))
        kernel = np.ones(taps) / taps
        traces = [np.convolve(values, kernel, mode="same") for values in traces]
        keep = slice(taps, len(grid) - taps)
        grid, ready = grid[keep], ready[keep]
        traces = [values[keep] for values in traces]
    late = grid >= grid[-1] - tail
    if np.count_nonzero(late) < 4:
        raise MeasureError("too few points in the final window")

    last = event
    names = ["output common mode", "differential output"] + [f"bias trace {k}" for k in range(len(bias))]
    for index, (name, values) in enumerate(zip(names, traces)):
        final = float(np.mean(values[late]))
        limit = dm_tolerance if index == 1 else tolerance * abs(final)
        outside = np.abs(values - final) > limit
        if np.any(outside[late]):
            raise MeasureError(f"the {name} has not settled by the end of the run")
        if np.any(outside):
            last = max(last, float(grid[np.nonzero(outside)[0][-1] + 1]))

    high = ready > np.max(ready) / 2
    if not np.all(high[late]) or np.max(ready) < 0.5:
        raise MeasureError("RDY is not high at the end of the run")
    low = np.nonzero(~high)[0]
    if len(low):
        last = max(last, float(grid[min(low[-1] + 1, len(grid) - 1)]))
    return last - event


def edges(time, values, threshold, rising):
    """Times at which a trace crosses the threshold, rising or falling, by linear interpolation."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_settling(time, out, clock, busy, supply, period, decisions=6):
    """Largest change of the differential output between a decision of the search and the end of its
    clock period. A decision is a falling clock edge while the search is busy, and its period ends at
    the next rising edge. Each level is the output averaged over the LO period that ends at that edge,
    so the LO ripple does not count and the level at the decision is the one the comparator saw."""
    half = supply / 2
    falling = edges(time, clock, half, rising=False)
    rising = edges(time, clock, half, rising=True)
    starts = edges(time, busy, half, rising=True)
    stops = edges(time, busy, half, rising=False)
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise MeasureError("the search is not busy exactly once in the run")
    chosen = falling[(falling > starts[0]) & (falling < stops[0])]
    if len(chosen) != decisions:
        raise MeasureError(f"{len(chosen)} decisions while the search is busy, not {decisions}")
    step = period / 200
    largest = 0.0
    for decision in chosen:
        after = rising[rising > decision]
        if not len(after):
            raise MeasureError("the run ends before the last clock period does")
        levels = [mean_level(time, out, edge - period, period, step) for edge in (decision, after[0])]
        largest = max(largest, abs(levels[1] - levels[0]))
    return largest


def code_word(bits, supply):
    """The trim code from the DAC's inputs, most significant bit first, each taken at its last point.
    A bit between 20 % and 80 % of the supply is neither level, so it fails."""
    code = 0
    for bit in bits:
        level = float(bit[-1]) / supply
        if 0.2 < level < 0.8:
            raise MeasureError(f"a code bit sits at {level:.2f} of the supply, neither low nor high")
        code = 2 * code + (level >= 0.8)
    return code
