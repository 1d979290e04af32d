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


def falling_edges(time, wave, level):
    """Times at which wave crosses level going down."""
    time, wave = _checked(time, wave)
    return rising_edges(time, -wave, -level)


def words(time, bit_waves, word_clock, level):
    """Word register contents and the word-clock edge that captured each.

    Each word is read halfway to the next rising edge of the word clock, and the last one half the
    median word period after its edge, if the record reaches that far.
    Returns (capture edges, rows) with word bit i in column i of each row.
    """
    edges = rising_edges(time, word_clock, level)
    if len(edges) < 2:
        raise MeasurementError("fewer than two word clock edges")
    middles = 0.5 * (edges[:-1] + edges[1:])
    last = edges[-1] + 0.5 * float(np.median(np.diff(edges)))
    if last <= time[-1]:
        middles = np.append(middles, last)
    rows = []
    for wave in bit_waves:
        (wave,) = _checked(wave)
        if wave.shape != np.shape(time):
            raise MeasurementError("a bit waveform does not match the time axis")
        rows.append(np.interp(middles, time, wave) > level)
    return edges[:len(middles)], np.array(rows, dtype=int).T


# TIMING LABELS


def bit_labels(instants, origin, delay, ui):
    """Bit taken at each sampling instant: bit n is due at origin + delay + n ui."""
    (instants,) = _checked(instants)
    if not (ui > 0 and np.isfinite(origin) and np.isfinite(delay)):
        raise MeasurementError("origin, delay and ui must be finite, ui positive")
    return np.rint((instants - origin - delay) / ui).astype(int)


def label_edges(edges, instants, labels, earliest, latest):
    """Label of each clock edge, taken from the one sampling instant in [edge - latest, edge - earliest).

    Edges with no such instant (before the first sample) are left out, and
    an edge with two is an error. Returns (indices of the labelled edges, labels).
    """
    edges = np.asarray(edges, dtype=float)
    instants, labels = np.asarray(instants, dtype=float), np.asarray(labels)
    if instants.shape != labels.shape or instants.ndim != 1:
        raise MeasurementError("instants and labels differ in shape")
    if not (0 <= earliest < latest):
        raise MeasurementError("the label window is empty")
    kept, found = [], []
    for index, edge in enumerate(edges):
        inside = np.nonzero((instants >= edge - latest) & (instants < edge - earliest))[0]
        if len(inside) > 1:
            raise MeasurementError(f"two sampling instants before the edge at {edge:.4g} s")
        if len(inside) == 1:
            kept.append(index)
            found.append(int(labels[inside[0]]))
    return np.array(kept, dtype=int), np.array(found, dtype=int)


def window_samples(values, labels, sent, first, count):
    """Values and sent bits of the samples whose label lies in [first, first + count)."""
    values, labels = np.asarray(values, dtype=float), np.asarray(labels)
    sent = np.asarray(sent)
    if values.shape != labels.shape:
        raise MeasurementError("values and labels differ in shape")
    if first < 0 or count <= 0 or first + count > len(sent):
        raise MeasurementError("the window lies outside the sent bits")
    keep = (labels >= first) & (labels < first + count)
    return values[keep], sent[labels[keep]]


def check_coverage(labels, first, count):
    """Every bit of the window must be taken exactly once."""
    labels = np.asarray(labels)
    inside = labels[(labels >= first) & (labels < first + count)]
    seen = np.bincount(inside - first, minlength=count)
    if np.any(seen == 0):
        missing = int(np.count_nonzero(seen == 0))
        raise MeasurementError(f"{missing} bits of the window are not in the record")
    if np.any(seen > 1):
        raise MeasurementError("a bit of the window is taken twice")


def check_residues(per_slicer_labels):
    """Slicer k must take the bits n with n - k in one residue class mod 4, the same for every slicer."""
    residues = set()
    for k, labels in enumerate(per_slicer_labels):
        labels = np.asarray(labels)
        if labels.size == 0:
            raise MeasurementError(f"slicer {k} has no labelled decisions")
        residues |= set(((labels - k) % 4).tolist())
    if len(residues) != 1:
        raise MeasurementError(f"slicers take bits against the word map (residues {sorted(residues)})")
    return residues.pop()


def sampling_instants(time, trk, level, origin, delay, ui):
    """Falls of a slice's track pulse and the bit due at each. Returns (instants, labels)."""
    instants = falling_edges(time, trk, level)
    return instants, bit_labels(instants, origin, delay, ui)


def labelled_edges(time, clock, trk, level, origin, delay, ui):
    """Rising clock edges of slicer n, each labelled with the bit its slice sampled.

    Slice n samples on the fall of its track pulse and slicer n fires about
    2 UI later, so each edge takes the one sampling instant 1.5 to 2.5 UI
    before it. Returns (edges, labels).
    """
    edges = rising_edges(time, clock, level)
    kept, labels = label_edges(edges, *sampling_instants(time, trk, level, origin, delay, ui), 1.5 * ui, 2.5 * ui)
    return edges[kept], labels


def slicer_samples(time, summer, sck, trk, level, origin, delay, ui):
    """Summer output at its slicer's labelled clock edges. Returns (values, labels)."""
    time, summer, sck, trk = _checked(time, summer, sck, trk)
    edges, labels = labelled_edges(time, sck, trk, level, origin, delay, ui)
    return np.interp(edges, time, summer), labels


def lane_eye(per_slicer, sent, first, count):
    """Worst eye height over the window, from (values, labels) of each slicer.

    Every bit of the window must be read once by the slicer that the word map
    gives it. Returns (height, worst slicer, heights of all slicers).
    """
    check_residues([labels[(labels >= first) & (labels < first + count)] for _, labels in per_slicer])
    check_coverage(np.concatenate([labels for _, labels in per_slicer]), first, count)
    samples = [window_samples(values, labels, sent, first, count) for values, labels in per_slicer]
    heights = [eye_height(values, bits) for values, bits in samples]
    worst = int(np.argmin(heights))
    return heights[worst], worst, heights


# BIT COMPARE

# From the rise of sck3 that decides word bit 19 to the wclk rise that captures the
# word: 11.2 ns of deserialiser timing plus the divider's own delay (0.36 to 0.61 ns).
WORD_LATENCY = 11.7e-9
WORD_TOLERANCE = 1.6e-9  # half a period, so at most one deciding edge


def word_labels(captures, last_edges, last_labels, latency=WORD_LATENCY, tolerance=WORD_TOLERANCE):
    """Serial index of bit 0 of each captured word, or -1 where no decision matches.

    The decision of word bit 19 is the labelled sck3 edge that lies latency
    before the capture, within +-tolerance (half a period, so at most one).
    """
    captures = np.asarray(captures, dtype=float)
    last_edges = np.asarray(last_edges, dtype=float)
    last_labels = np.asarray(last_labels)
    if last_edges.shape != last_labels.shape:
        raise MeasurementError("edges and labels differ in shape")
    starts = np.full(len(captures), -1, dtype=int)
    for j, capture in enumerate(captures):
        near = np.nonzero(np.abs(capture - latency - last_edges) < tolerance)[0]
        if len(near) > 1:
            raise MeasurementError(f"two deciding edges for the word captured at {capture:.4g} s")
        if len(near) == 1:
            starts[j] = last_labels[near[0]] - 19
    return starts


def compare_words(rows, starts, sent, first, count):
    """Bit errors over the window [first, first + count), each word bit at its timed place.

    Fails unless every bit of the window is read exactly once.
    Returns (errors, checked).
    """
    rows, starts, sent = np.asarray(rows), np.asarray(starts), np.asarray(sent)
    if rows.ndim != 2 or rows.shape[0] != len(starts) or rows.size == 0:
        raise MeasurementError("words and their starts differ in count")
    if not np.isin(rows, (0, 1)).all() or not np.isin(sent, (0, 1)).all():
        raise MeasurementError("bits are not 0/1")
    if first < 0 or count <= 0 or first + count > len(sent):
        raise MeasurementError("the window lies outside the sent bits")
    width = rows.shape[1]
    timed = starts >= 0
    labels = (starts[timed, None] + np.arange(width)).reshape(-1)
    bits = rows[timed].reshape(-1)
    check_coverage(labels, first, count)
    keep = (labels >= first) & (labels < first + count)
    errors = int(np.count_nonzero(bits[keep] != sent[labels[keep]]))
    return errors, int(np.count_nonzero(keep))


def timed_words(time, word_waves, wclk, sck3, trk3, level, origin, delay, ui):
    """Words and the serial index of each word's bit 0, from timing alone.

    Returns (rows, starts); a start is -1 where no labelled decision matches.
    """
    captures, rows = words(time, word_waves, wclk, level)
    edges, labels = labelled_edges(time, sck3, trk3, level, origin, delay, ui)
    return rows, word_labels(captures, edges, labels)


# EYE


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


def window_times(origin, first, count, ui):
    """Start and end of the window's bits at the source."""
    if count <= 0 or ui <= 0:
        raise MeasurementError("count and ui must be positive")
    start = origin + first * ui
    return start, start + count * ui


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


def open_range(delays, heights):
    """Edges of the open range around the highest eye, interpolated to where the height crosses zero.

    A range that runs to either end of the sweep, or an eye that never opens, fails.
    """
    delays = np.asarray(delays, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if delays.ndim != 1 or delays.shape != heights.shape or len(delays) < 3 or np.any(np.diff(delays) <= 0):
        raise MeasurementError("delays must rise, one height each")
    if np.isnan(heights).any():
        raise MeasurementError("an eye height is not a number")
    best = int(np.argmax(heights))
    if not heights[best] > 0:
        raise MeasurementError("the equalised eye never opens")
    lo = best
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < len(heights) - 1 and heights[hi + 1] > 0:
        hi += 1
    if lo == 0 or hi == len(heights) - 1 or not np.isfinite(heights[[lo - 1, hi + 1]]).all():
        raise MeasurementError("the open eye runs to the end of the delay sweep")
    left = delays[lo - 1] + (delays[lo] - delays[lo - 1]) * -heights[lo - 1] / (heights[lo] - heights[lo - 1])
    right = delays[hi] + (delays[hi + 1] - delays[hi]) * heights[hi] / (heights[hi] - heights[hi + 1])
    return float(left), float(right)


def mean_delay(instants, labels, origin, ui):
    """Mean of each sampling instant less the due time of its bit, origin + label ui."""
    instants = np.asarray(instants, dtype=float)
    labels = np.asarray(labels)
    if instants.size == 0 or instants.shape != labels.shape:
        raise MeasurementError("no labelled sampling instants")
    return float(np.mean(instants - origin - labels * ui))


# HELD-SAMPLE EYE


def aperture_fit(time, wave, instants, held, span=200e-12, step=1e-12):
    """Gain, delay and offset that map the T/H input onto the held samples, held = gain wave(t - delay) + offset.

    The delay is searched over +-span and refined by a parabola through the best three points; a best
    delay at the end of the search fails. Returns (gain, delay, offset, rms residual).
    """
    time, wave = _checked(time, wave)
    instants, held = _checked(instants, held)
    if instants.ndim != 1 or instants.size < 8:
        raise MeasurementError("an aperture fit needs at least eight held samples")
    if instants.min() - span < time[0] or instants.max() + span > time[-1]:
        raise MeasurementError("a held sample lies too near the end of the record")
    delays = np.arange(-span, span + step / 2, step)
    errors = []
    for delay in delays:
        x = np.interp(instants - delay, time, wave)
        design = np.stack([x, np.ones_like(x)], axis=1)
        coefficients, *_ = np.linalg.lstsq(design, held, rcond=None)
        errors.append(float(np.sum((design @ coefficients - held) ** 2)))
    errors = np.array(errors)
    best = int(np.argmin(errors))
    if best in (0, len(delays) - 1):
        raise MeasurementError("the held samples follow the input from beyond the delay search")
    e0, e1, e2 = errors[best - 1:best + 2]
    curvature = e0 - 2 * e1 + e2
    delay = delays[best] + (0.5 * step * (e0 - e2) / curvature if curvature > 0 else 0.0)
    x = np.interp(instants - delay, time, wave)
    design = np.stack([x, np.ones_like(x)], axis=1)
    (gain, offset), *_ = np.linalg.lstsq(design, held, rcond=None)
    if not gain > 0:
        raise MeasurementError("the held samples do not follow the input with a positive gain")
    residual = float(np.sqrt(np.mean((design @ (gain, offset) - held) ** 2)))
    return float(gain), float(delay), float(offset), residual


def held_eye(time, wave, instants, labels, fit, summer, sent, first, count, shifts, groups=None):
    """Eye height at the summer output against a shift of every sampling instant, from the held samples.

    Bit n, sampled at the instant labelled n, is held as gain wave(t + shift - delay) + offset from the
    aperture fit, and summer(pre, main, post) gives its output from the held bits n + 1, n and n - 1.
    With groups (one per instant, the slicer that decides it) the height is the worst group's. Returns the
    height at each shift.
    """
    time, wave = _checked(time, wave)
    instants = np.asarray(instants, dtype=float)
    labels = np.asarray(labels)
    sent = np.asarray(sent)
    if instants.shape != labels.shape or instants.ndim != 1:
        raise MeasurementError("instants and labels differ in shape")
    if first < 1 or count <= 0 or first + count + 1 > len(sent):
        raise MeasurementError("the window and its neighbours lie outside the sent bits")
    gain, delay, offset = fit[:3]
    wanted = np.arange(first - 1, first + count + 1)
    order = np.full(wanted.size, -1)
    for index, label in enumerate(labels):
        if first - 1 <= label < first + count + 1:
            if order[label - first + 1] >= 0:
                raise MeasurementError(f"bit {label} is sampled twice")
            order[label - first + 1] = index
    if np.any(order < 0):
        raise MeasurementError(f"{int(np.count_nonzero(order < 0))} bits of the window are not sampled")
    sampled = instants[order]
    bits = sent[first:first + count]
    if groups is None:
        members = [np.arange(count)]
    else:
        groups = np.asarray(groups)
        if groups.shape != labels.shape:
            raise MeasurementError("groups and labels differ in shape")
        decided = groups[order][1:-1]
        members = [np.nonzero(decided == group)[0] for group in np.unique(decided)]
    heights = []
    for shift in np.asarray(shifts, dtype=float):
        points = sampled + shift - delay
        if points[0] < time[0] or points[-1] > time[-1]:
            raise MeasurementError("a shifted instant lies outside the record")
        x = gain * np.interp(points, time, wave) + offset
        y = np.asarray(summer(x[2:], x[1:-1], x[:-2]), dtype=float)
        heights.append(min(eye_height(y[member], bits[member]) for member in members))
    return np.array(heights)


def edge_errors(model_edges, lane_edges):
    """Signed distance of the model's left and right eye edges from the lane's, and the larger magnitude."""
    model_edges = np.asarray(model_edges, dtype=float)
    lane_edges = np.asarray(lane_edges, dtype=float)
    if model_edges.shape != (2,) or lane_edges.shape != (2,) or not np.all(np.isfinite(model_edges)) \
            or not np.all(np.isfinite(lane_edges)):
        raise MeasurementError("eye edges are a finite left and right")
    if model_edges[0] >= model_edges[1] or lane_edges[0] >= lane_edges[1]:
        raise MeasurementError("a left eye edge does not lie before its right edge")
    errors = model_edges - lane_edges
    return float(errors[0]), float(errors[1]), float(np.max(np.abs(errors)))


def instant_errors(measured, predicted, period):
    """Mean signed distance of each slice's predicted sampling instants from its measured ones.

    Each measured instant is paired with the predicted one nearest it, which must lie within a quarter
    of the period. Returns (per-slice means, index of the slice with the largest magnitude).
    """
    if len(measured) == 0 or len(measured) != len(predicted):
        raise MeasurementError("measured and predicted instants differ in slices")
    means = []
    for k, (seen, expected) in enumerate(zip(measured, predicted)):
        (seen,) = _checked(seen)
        (expected,) = _checked(expected)
        if np.any(np.diff(expected) <= 0):
            raise MeasurementError(f"predicted instants of slice {k} do not rise")
        index = np.clip(np.searchsorted(expected, seen), 1, len(expected) - 1)
        nearer = np.where(np.abs(expected[index - 1] - seen) <= np.abs(expected[index] - seen), index - 1, index)
        difference = expected[nearer] - seen
        if np.any(np.abs(difference) > period / 4):
            raise MeasurementError(f"slice {k} sampled more than a quarter period from every predicted instant")
        means.append(float(np.mean(difference)))
    worst = int(np.argmax(np.abs(means)))
    return means, worst
