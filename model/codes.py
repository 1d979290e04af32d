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


def zero_forcing(k, samples, main):
    """Pre and post weights that null the first pre- and post-cursor.

    The summer gives y[n] = pre x[n+1] + main x[n] + post x[n-1].
    """
    p = dict(zip(np.asarray(k).tolist(), np.asarray(samples, dtype=float)))
    for needed in (-2, -1, 0, 1, 2):
        if needed not in p:
            raise CodeSearchError(f"cursor {needed} missing")
    matrix = np.array([[p[0], p[-2]], [p[2], p[0]]])
    right = -main * np.array([p[-1], p[1]])
    if abs(np.linalg.det(matrix)) < 1e-12 * max(1.0, p[0] ** 2):
        raise CodeSearchError("cursor matrix is singular")
    pre, post = np.linalg.solve(matrix, right)
    return float(pre), float(post)


def equalised_pulse(k, samples, weights):
    """Equalised cursors y[k] = pre p[k+1] + main p[k] + post p[k-1]."""
    pre, main, post = weights
    p = np.asarray(samples, dtype=float)
    y = main * p
    y[:-1] += pre * p[1:]
    y[1:] += post * p[:-1]
    return np.asarray(k)[1:-1], y[1:-1]


def worst_case_eye(k, y):
    """Inner eye height for +-1 data from peak distortion: 2 (y0 - sum |y_k|)."""
    k = np.asarray(k)
    if 0 not in k:
        raise CodeSearchError("no main cursor")
    main = float(np.asarray(y)[k == 0][0])
    rest = float(np.sum(np.abs(np.asarray(y)[k != 0])))
    return 2.0 * (main - rest)


def best_phase(time, pulse, ui, main, limits, delays):
    """Sampling delay, weights and eye of the zero-forced FIR, best over delays.

    limits are the largest |pre| and |post| weights the summer can give; a
    zero-forcing solution beyond them is clipped.
    """
    best = None
    for delay in delays:
        try:
            k, p = cursors(time, pulse, delay, ui)
        except CodeSearchError:
            continue
        if p[k == 0][0] <= 0:
            continue
        try:
            pre, post = zero_forcing(k, p, main)
        except CodeSearchError:
            continue
        pre = float(np.clip(pre, -limits[0], limits[0]))
        post = float(np.clip(post, -limits[1], limits[1]))
        ky, y = equalised_pulse(k, p, (pre, main, post))
        eye = worst_case_eye(ky, y)
        if best is None or eye > best[3]:
            best = (float(delay), pre, post, eye)
    if best is None:
        raise CodeSearchError("no sampling delay gives a positive main cursor")
    return best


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


def code_for_gain(gain, codes, gains):
    """Nearest DAC code and sign bit for a signed tap gain.

    gains is the measured gain magnitude against code (rising). The sign bit is
    1 for a negative weight.
    """
    codes = np.asarray(codes)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or codes.size < 2 or np.any(np.diff(gains) <= 0):
        raise CodeSearchError("tap transfer is garbled or not rising")
    magnitude = abs(gain)
    full = np.arange(codes.min(), codes.max() + 1)
    curve = np.interp(full, codes, gains)
    code = int(full[np.argmin(np.abs(curve - magnitude))])
    return code, int(gain < 0)


def pi_code_for_delay(codes, instants, delay, period, step_count=128):
    """Interpolator code whose sampling instant falls nearest delay, modulo ui.

    instants[i] is slice 0's sampling instant at codes[i], measured from the
    bench origin. Any slice may take any bit, so the match is modulo one UI.
    """
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if codes.size < 3 or codes.shape != instants.shape or codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise CodeSearchError("interpolator table is garbled")
    ui = period / 4
    unwrapped = np.unwrap(instants / period * 2 * np.pi) * period / (2 * np.pi)
    direction = np.sign(unwrapped[-1] - unwrapped[0])
    if direction == 0:
        raise CodeSearchError("interpolator phase does not move with its code")
    codes = np.append(codes, step_count)
    unwrapped = np.append(unwrapped, unwrapped[0] + direction * period)
    full = np.arange(step_count)
    table = np.interp(full, codes, unwrapped)
    error = (table - delay + ui / 2) % ui - ui / 2
    code = int(full[np.argmin(np.abs(error))])
    return code, float(error[code])


def gray(code):
    return code ^ (code >> 1)
