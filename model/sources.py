import math
from pathlib import Path

import numpy as np

UI = 800e-12
SWING = 0.8  # V peak to peak, differential EMF
EDGE = 35e-12  # 20-80 %

# PRBS POLYNOMIALS
TAPS = {7: (7, 6), 15: (15, 14)}
AGGRESSOR_SEED = 0x2A55


def prbs(order, count, seed=None):
    """Fibonacci LFSR bits b[n] = b[n - a] ^ b[n - b]; the first bit is the feedback of the seed."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}, only {sorted(TAPS)}")
    if int(count) != count or count < 1:
        raise ValueError("count must be a positive whole number")
    full = (1 << order) - 1
    seed = full if seed is None else seed
    if not 0 < seed <= full:
        raise ValueError(f"seed must be a nonzero {order}-bit value")
    first, second = TAPS[order]
    state = [(seed >> k) & 1 for k in range(order)]  # state[k] is b[n - 1 - k]
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(int(count)):
        bit = state[first - 1] ^ state[second - 1]
        bits[n] = bit
        state = [bit] + state[:-1]
    return bits


def prbs7(count):
    return prbs(7, count)


def prbs15(count, seed=AGGRESSOR_SEED):
    return prbs(15, count, seed)


# PWL SOURCES


def ramp(edge=EDGE):
    """Full duration of a linear edge with the given 20-80 % time."""
    return edge / 0.6


def offset(ui=UI, edge=EDGE, delay=0.0):
    """Centre of bit 0's edge, after one UI and delay held at the mean."""
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError("delay must be finite and not negative")
    return ui + ramp(edge) / 2 + delay


def waveform(bits, ui=UI, swing=SWING, edge=EDGE, delay=0.0):
    """Corner points (time, differential EMF) of the data waveform."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not (ui > 0 and swing > 0 and edge > 0) or not all(map(math.isfinite, (ui, swing, edge))):
        raise ValueError("ui, swing and edge must be positive")
    width = ramp(edge)
    if width >= ui:
        raise ValueError("the edge is longer than a UI")
    start = offset(ui, edge, delay)
    points = [(0.0, 0.0)]
    level = 0.0
    for n, bit in enumerate(bits):
        target = swing / 2 if bit else -swing / 2
        if target != level:
            centre = start + n * ui
            points += [(centre - width / 2, level), (centre + width / 2, target)]
            level = target
    return points


HOLD_UNTIL = 1.0  # s, far past any run


def pwl_lines(name, node, times, volts, behavioural=False):
    if not behavioural:
        lines = [f"V{name} {node} 0 pwl("]
        for t, v in zip(times, volts):
            lines.append(f"+ {t * 1e12:.3f}p {v:.6f}")
        return lines + ["+ )"]
    # pwl() in a B source sets no breakpoints, so the time step follows the circuit rather than every
    # data edge. It runs on along its last segment, so a last point far past the run holds the level.
    points = list(zip(times, volts)) + [(HOLD_UNTIL, volts[-1])]
    lines = [f"B{name} {node} 0 V = pwl(time,"]
    for index, (t, v) in enumerate(points):
        lines.append(f"+ {t:.6e}, {v:.6f}" + ("," if index < len(points) - 1 else ")"))
    return lines


def write_pair(path, name, bits, common_mode, ui=UI, swing=SWING, edge=EDGE, delay=0.0, behavioural=False):
    """Write subcircuit NAME with ports p and n, two PWL sources around common_mode. Returns bit 0's edge time."""
    if not math.isfinite(common_mode):
        raise ValueError("common_mode must be finite")
    if not name.isidentifier():
        raise ValueError(f"{name!r} is not a usable subcircuit name")
    points = waveform(bits, ui, swing, edge, delay)
    times = [t for t, _ in points]
    differential = np.array([v for _, v in points])
    lines = [f".subckt {name} p n"]
    lines += pwl_lines("p", "p", times, common_mode + differential / 2, behavioural)
    lines += pwl_lines("n", "n", times, common_mode - differential / 2, behavioural)
    lines.append(".ends")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return offset(ui, edge, delay)


def victim(path, count, common_mode, name="victim_source"):
    """PRBS7 from the all-ones seed. Returns (bits, offset)."""
    bits = prbs7(count)
    return bits, write_pair(path, name, bits, common_mode)


def aggressor(path, count, common_mode, name="aggressor_source"):
    """PRBS15 from its own seed. Returns (bits, offset)."""
    bits = prbs15(count)
    return bits, write_pair(path, name, bits, common_mode)


def read_pair(path):
    """The (times, volts) of the p and n sources in a file written by write_pair, either form."""
    sides, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(",", " ").replace(")", " ").split()
        if words and words[0].lower() in ("vp", "vn", "bp", "bn"):
            current = sides.setdefault(words[0][1].lower(), [])
        elif current is not None and len(words) == 3 and words[0] == "+":
            time = float(words[1][:-1]) * 1e-12 if words[1].endswith("p") else float(words[1])
            current.append((time, float(words[2])))
    if set(sides) != {"p", "n"}:
        raise ValueError(f"{path} does not hold both sides of a pair")
    return {side: tuple(np.array(column) for column in zip(*values)) for side, values in sides.items()}
