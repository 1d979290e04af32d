import numpy as np


class CodeSearchError(ValueError):
    pass


def cursors(time, pulse, delay, ui, before=3, after=60):
    """Pulse samples p[k] at delay + k * ui for k = -before .. after."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.size < 2 or time.shape != pulse.shape or not np.all(np.isfinite(pulse)):
        raise CodeSearchError("garbled pulse")
    k = np.arange(-before, after + 1)
    instants = delay + k * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise CodeSearchError("cursor instants fall outside the pulse record")
    return k, np.interp(instants, time, pulse)


def settling_bits(samples_after_main, limit):
    """First bit after which the tail |p[k]| sums to under limit."""
    tail = np.abs(np.asarray(samples_after_main, dtype=float))
    if tail.size == 0 or not np.all(np.isfinite(tail)):
        raise CodeSearchError("garbled tail")
    remaining = np.cumsum(tail[::-1])[::-1]
    below = np.nonzero(remaining < limit)[0]
    if below.size == 0:
        raise CodeSearchError("the pulse record ends before its tail settles")
    return int(below[0])


def history_settling_bits(time, pulse, peak, ui, pattern, limit, bound=0.0):
    """First bit n from which a lane that starts from rest carries its periodic pattern within limit.

    The source holds its mid level before bit 0, where a steady lane would have had the pattern's
    earlier periods. At time t after bit 0's pulse starts, the difference is
    h(t) = sum over m >= 1 of s[-m] p(t + m ui), with s = +-1 the pattern taken periodically
    backwards, worked out exactly from the pulse record over the record's first half. Terms past the
    record's end are bounded by the sum of |p| over its second half at one sample a UI, and bound
    (another pulse's tail, say) is added. Bit n counts when |h| stays under limit from half a UI
    before its peak, peak + (n - 1/2) ui, to the half's end.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    pattern = np.asarray(pattern)
    if time.size < 2 or time.shape != pulse.shape or not np.all(np.isfinite(pulse)):
        raise CodeSearchError("garbled pulse")
    if pattern.ndim != 1 or pattern.size == 0 or not np.isin(pattern, (0, 1)).all():
        raise CodeSearchError("the pattern must be a non-empty sequence of 0 and 1")
    step = time[1] - time[0]
    per = int(round(ui / step))
    if per < 2 or abs(per * step - ui) > 1e-6 * ui or not np.allclose(np.diff(time), step, rtol=1e-6):
        raise CodeSearchError("the pulse needs a uniform grid with a whole number of samples a UI")
    if not limit > 0 or not bound >= 0:
        raise CodeSearchError("limit must be positive and bound not negative")
    half = time.size // 2
    tail = float(np.sum(np.abs(pulse[half::per])))
    if tail >= limit:
        raise CodeSearchError("the pulse record is too short for its tail to settle")
    signs = 2.0 * pattern - 1.0
    history = np.zeros(half)
    for m in range(1, (time.size - 1) // per + 1):
        shift = m * per
        piece = pulse[shift:shift + half]
        history[:piece.size] += signs[(-m) % pattern.size] * piece
    later_max = np.maximum.accumulate(np.abs(history)[::-1])[::-1] + tail + bound
    start = time[0]
    for n in range(1, int((time[half - 1] - peak) / ui)):
        index = int(np.ceil((peak + (n - 0.5) * ui - start) / step - 1e-9))
        if 0 <= index < half and later_max[index] < limit:
            return n
    raise CodeSearchError("the pattern's history does not settle within the pulse record's first half")


def gray(code):
    return code ^ (code >> 1)
