import numpy as np

RAIL_MARGIN = 0.3
VCM_FRACTION = 2 / 7  # rx_term centre tap, five units above and two below
VCM_TOLERANCE = 10e-3


class OperatingPointError(RuntimeError):
    pass


def _nodes(data):
    for name, wave in data.items():
        if name.startswith("v(") or not (name == "time" or "#" in name or name.startswith("i(")):
            yield name, np.asarray(wave, dtype=float)


def check_rails(data, vdd, deck, margin=RAIL_MARGIN):
    """Fail when any saved node leaves 0 .. vdd by more than margin, or is not finite."""
    if not data:
        raise OperatingPointError(f"{deck}: no node was saved")
    worst = []
    for name, wave in _nodes(data):
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise OperatingPointError(f"{deck}: {name} is empty or not finite")
        low, high = float(wave.min()), float(wave.max())
        if low < -margin or high > vdd + margin:
            worst.append((max(-low, high - vdd), name, low, high))
    if worst:
        worst.sort(reverse=True)
        listed = ", ".join(f"{name} {low:.3f} to {high:.3f} V" for _, name, low, high in worst[:5])
        raise OperatingPointError(f"{deck}: {len(worst)} nodes outside the rails: {listed}")


def check_vcm(vcm, vdd, deck, tolerance=VCM_TOLERANCE):
    """Fail when the termination's centre tap is off its divider value."""
    vcm = np.atleast_1d(np.asarray(vcm, dtype=float))
    if vcm.size == 0 or not np.all(np.isfinite(vcm)):
        raise OperatingPointError(f"{deck}: vcm is missing")
    target = VCM_FRACTION * vdd
    error = float(np.max(np.abs(vcm - target)))
    if error > tolerance:
        raise OperatingPointError(f"{deck}: vcm off its divider value {target:.3f} V by {error * 1e3:.1f} mV")


def common_mode_drift(time, pairs, start, period, count):
    """Worst change of a pair's common mode, mean of the first period of the window against its last.

    pairs is a list of (p, n) waves; the window holds count periods from start. Returns (drift in V,
    index of the worst pair); the drift keeps its sign.
    """
    time = np.asarray(time, dtype=float)
    if count < 2 or period <= 0:
        raise OperatingPointError("the window needs two periods or more")
    if time.size < 2 or start < time[0] or start + count * period > time[-1] + 1e-15:
        raise OperatingPointError("the window is not inside the record")
    if not pairs:
        raise OperatingPointError("no pair to measure")
    drifts = []
    for p, n in pairs:
        middle = 0.5 * (np.asarray(p, dtype=float) + np.asarray(n, dtype=float))
        if middle.shape != time.shape:
            raise OperatingPointError("a pair does not match the time axis")
        first = _period_mean(time, middle, start, period)
        last = _period_mean(time, middle, start + (count - 1) * period, period)
        drifts.append(last - first)
    worst = int(np.argmax(np.abs(drifts)))
    return float(drifts[worst]), worst


def _period_mean(time, wave, start, period):
    grid = np.linspace(start, start + period, 257)
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / period)


# INITIAL STATE


def initial_conditions(snapshot, prefix, keep):
    """.ic lines that carry a node state of a block deck into the lane.

    snapshot maps saved vector names (v(node) or node) to one value. A node is carried when its
    name, or its first hierarchy level, is in keep, and is renamed under prefix.
    """
    lines = []
    for name, value in sorted(snapshot.items()):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node == "time" or node.startswith("i("):
            continue
        if node in keep or node.split(".")[0] in keep:
            if not np.isfinite(value):
                raise OperatingPointError(f"{node} has no value in the snapshot")
            lines.append(f".ic v({prefix}{node})={value:.6f}")
    if not lines:
        raise OperatingPointError("the snapshot carries no node")
    return lines
