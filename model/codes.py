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


def gray(code):
    return code ^ (code >> 1)
