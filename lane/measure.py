import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("empty or non-finite input")
        out.append(array)
    shapes = {array.shape for array in out}
    if len(shapes) != 1:
        raise MeasurementError(f"inputs of unequal shapes {sorted(shapes)}")
    return out


def rising_edges(time, wave, level):
    """Times at which wave crosses level going up, by linear interpolation."""
    time, wave = _checked(time, wave)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def words(time, bit_waves, word_clock, level):
    """Word register contents, read halfway between rising edges of the word clock.

    Returns one row per word with word bit i in column i, so that the rows
    joined end to end are the serial stream.
    """
    edges = rising_edges(time, word_clock, level)
    if len(edges) < 2:
        raise MeasurementError("fewer than two word clock edges")
    middles = 0.5 * (edges[:-1] + edges[1:])
    rows = []
    for wave in bit_waves:
        (wave,) = _checked(wave)
        if wave.shape != np.shape(time):
            raise MeasurementError("a bit waveform does not match the time axis")
        rows.append(np.interp(middles, time, wave) > level)
    return middles, np.array(rows, dtype=int).T


def align(received, sent, first=0, count=None):
    """Bit errors of received against sent at the best lag.

    received[j] is compared with sent[j + lag] for the j whose sent index lies
    in [first, first + count). Returns (errors, checked, lag), taking the
    lowest error count and, among equals, the smallest lag.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
            raise MeasurementError(f"{name} bits are empty or not 0/1")
    count = len(sent) - first if count is None else count
    if first < 0 or count <= 0 or first + count > len(sent):
        raise MeasurementError("compare window lies outside the sent bits")
    best = None
    for lag in range(first - len(received) + 1, first + count):
        lo = max(first, lag)
        hi = min(first + count, lag + len(received))
        if hi - lo < count:
            continue
        errors = int(np.count_nonzero(received[lo - lag:hi - lag] != sent[lo:hi]))
        if best is None or errors < best[0]:
            best = (errors, hi - lo, lag)
    if best is None:
        raise MeasurementError("too few received bits to cover the compare window")
    return best


def eye_height(values, bits):
    """Lowest one minus highest zero."""
    values, bits = _checked(values, bits)
    if not np.isin(bits, (0, 1)).all():
        raise MeasurementError("bits are not 0/1")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worst_eye(per_slicer):
    """Worst eye height of (values, bits) pairs, and the index of that slicer."""
    if len(per_slicer) == 0:
        raise MeasurementError("no slicer samples")
    heights = [eye_height(values, bits) for values, bits in per_slicer]
    index = int(np.argmin(heights))
    return heights[index], index


def energy_pj_per_bit(time, current, vdd, start, stop, bits):
    """Supply energy over [start, stop] per bit, from the current drawn (positive)."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("energy window lies outside the simulation")
    if bits <= 0 or vdd <= 0:
        raise MeasurementError("bits and vdd must be positive")
    grid = np.unique(np.concatenate(([start, stop], time[(time > start) & (time < stop)])))
    drawn = np.interp(grid, time, current)
    charge = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)))
    if charge <= 0:
        raise MeasurementError("supply delivers no charge; check the current's sign")
    return charge * vdd / bits * 1e12


def equalised(samples, weights):
    """FIR on held samples: y[n] = pre x[n+1] + main x[n] + post x[n-1]."""
    pre, main, post = weights
    samples = np.asarray(samples, dtype=float)
    out = main * samples
    out[:-1] += pre * samples[1:]
    out[1:] += post * samples[:-1]
    return out[1:-1]


def eye_centre(time, wave, ui, bits, weights, delays):
    """Sampling delay at the middle of the open equalised eye.

    Bit n is sampled at n * ui + delay. Returns (centre delay, eye height there).
    """
    time, wave = _checked(time, wave)
    bits = np.asarray(bits)
    delays = np.asarray(delays, dtype=float)
    n = np.arange(len(bits))
    heights = []
    for delay in delays:
        instants = n * ui + delay
        keep = (instants >= time[0]) & (instants <= time[-1])
        if keep.sum() < 8 or not keep[1:-1].any():
            heights.append(-np.inf)
            continue
        first, last = np.nonzero(keep)[0][[0, -1]]
        x = np.interp(instants[first:last + 1], time, wave)
        y = equalised(x, weights)
        heights.append(eye_height(y, bits[first + 1:last]))
    heights = np.array(heights)
    best = int(np.argmax(heights))
    if not heights[best] > 0:
        raise MeasurementError("the equalised eye never opens")
    lo = best
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < len(heights) - 1 and heights[hi + 1] > 0:
        hi += 1
    centre = 0.5 * (delays[lo] + delays[hi])
    return float(centre), float(heights[best])
