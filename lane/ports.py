import numpy as np

TAPS = ("pre", "main", "post")
SLICERS = ("0", "1", "2", "3", "e")
TRIM_MID = 32


class PortError(ValueError):
    pass


# PORT ORDER OF RX_LANE

LANE_PORTS = (("pad_p", "pad_n", "iref", "ci_p", "ci_n", "cq_p", "cq_n")
              + tuple(f"pi_c{k}" for k in range(7))
              + tuple(f"{tap}_b{k}" for tap in TAPS for k in range(7))
              + ("sp", "sm", "so")
              + tuple(f"trim{n}_{k}" for n in SLICERS for k in range(6))
              + tuple(f"thr{k}" for k in range(6)) + ("thr_sign", "cal")
              + tuple(f"word{k}" for k in range(20))
              + tuple(f"err{k}" for k in range(5)) + ("wclk", "vdd_lane", "0"))

CODE_PORTS = (tuple(f"pi_c{k}" for k in range(7))
              + tuple(f"{tap}_b{k}" for tap in TAPS for k in range(7))
              + ("sp", "sm", "so")
              + tuple(f"trim{n}_{k}" for n in SLICERS for k in range(6))
              + tuple(f"thr{k}" for k in range(6)) + ("thr_sign", "cal"))


def bits_of(value, count):
    """Bits of value, least significant first."""
    if int(value) != value or not 0 <= value < (1 << count):
        raise PortError(f"{value} does not fit in {count} bits")
    return [(int(value) >> k) & 1 for k in range(count)]


def value_of(bits):
    """Inverse of bits_of."""
    if any(b not in (0, 1) for b in bits):
        raise PortError(f"{bits} are not all 0 or 1")
    return sum(b << k for k, b in enumerate(bits))


def gray(value):
    return value ^ (value >> 1)


def lane_codes(settings):
    """(port, bit) for every static code port of rx_lane."""
    for key in ("pi", "pre", "main", "post", "sp", "sm", "so", "thr"):
        if key not in settings:
            raise PortError(f"setting {key} is missing")
    if settings.get("thr_sign", 0) not in (0, 1):
        raise PortError("thr_sign must be 0 or 1")
    values = [("cal", 0), ("thr_sign", settings.get("thr_sign", 0))]
    values += [(f"pi_c{k}", b) for k, b in enumerate(bits_of(gray(settings["pi"]), 7))]
    for tap in TAPS:
        values += [(f"{tap}_b{k}", b) for k, b in enumerate(bits_of(settings[tap], 7))]
    for sign in ("sp", "sm", "so"):
        if settings[sign] not in (0, 1):
            raise PortError(f"sign {sign} must be 0 or 1")
        values.append((sign, settings[sign]))
    for n in SLICERS:
        values += [(f"trim{n}_{k}", b) for k, b in enumerate(bits_of(settings.get(f"trim{n}", TRIM_MID), 6))]
    values += [(f"thr{k}", b) for k, b in enumerate(bits_of(settings["thr"], 6))]
    check_codes(values)
    return values


def settings_from_codes(codes):
    """Lane settings from the logic's codes: sign-and-magnitude tap bytes, binary pi_code, trims and thr."""
    try:
        settings = {"pi": int(codes["pi_code"]), "thr": int(codes["thr"]), "thr_sign": int(codes["thr_sign"])}
        for tap, sign in (("pre", "sp"), ("main", "sm"), ("post", "so")):
            byte = int(codes[f"tap_{tap}"])
            if not 0 <= byte <= 255:
                raise PortError(f"tap_{tap} = {byte} is not a byte")
            settings[tap], settings[sign] = byte & 0x7F, byte >> 7
        for n in SLICERS:
            settings[f"trim{n}"] = int(codes["trim_e" if n == "e" else f"trim_d{n}"])
    except KeyError as missing:
        raise PortError(f"the logic's codes lack {missing}") from None
    lane_codes(settings)
    return settings


def check_codes(values):
    """Every code port of rx_lane driven exactly once."""
    names = [name for name, _ in values]
    missing = sorted(set(CODE_PORTS) - set(names))
    extra = sorted(set(names) - set(CODE_PORTS))
    twice = sorted({name for name in names if names.count(name) > 1})
    if missing or extra or twice:
        raise PortError(f"code ports missing {missing}, unknown {extra}, driven twice {twice}")


def read_codes(values):
    """Settings back from (port, bit) pairs, the inverse of lane_codes."""
    check_codes(values)
    bit = dict(values)
    settings = {"pi": _from_gray(value_of([bit[f"pi_c{k}"] for k in range(7)]))}
    for tap in TAPS:
        settings[tap] = value_of([bit[f"{tap}_b{k}"] for k in range(7)])
    settings.update({sign: bit[sign] for sign in ("sp", "sm", "so")})
    settings["thr"] = value_of([bit[f"thr{k}"] for k in range(6)])
    settings["thr_sign"] = bit["thr_sign"]
    for n in SLICERS:
        settings[f"trim{n}"] = value_of([bit[f"trim{n}_{k}"] for k in range(6)])
    return settings


def _from_gray(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def check_instance(line, ports=LANE_PORTS):
    """The rx_lane instance line against the subcircuit's port list."""
    words = line.split()
    if len(words) < 2 or words[-1].lower() != "rx_lane":
        raise PortError("not an rx_lane instance")
    nodes = tuple(words[1:-1])
    if nodes != tuple(ports):
        raise PortError(f"rx_lane has {len(nodes)} nodes, expected {len(ports)} in the port order")


def subckt_ports(text, name):
    """Port names of subcircuit name in a SPICE text, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return tuple(words[2:])
    raise PortError(f"no subcircuit {name}")


# TAP TABLES


def tap_rows(data, vdd, codes, held, tolerance=1e-6):
    """Table rows from a sweep's saved nodes, each point named by the code bits and held inputs it ran at.

    data maps v(out_p), v(out_n), v(TAP_p), v(TAP_n) and v(TAP_bK) to equal-length arrays. A point is at
    a row when exactly one tap holds a level of held (within tolerance) and the other taps sit at code 0
    with no input. A row is taken from a point whose predecessor was at the same row, so that it is a
    second solution at unchanged inputs, and the last such point counts. Points between levels are passed
    over. Returns {(tap, code, level): out_p - out_n}.
    """
    names = ["v(out_p)", "v(out_n)"] + [f"v({tap}_{side})" for tap in TAPS for side in ("p", "n")]
    names += [f"v({tap}_b{k})" for tap in TAPS for k in range(7)]
    missing = [name for name in names if name not in data]
    if missing:
        raise PortError(f"the sweep lacks {', '.join(missing[:3])}")
    waves = {name: np.asarray(data[name], dtype=float) for name in names}
    count = len(waves["v(out_p)"])
    if count == 0 or any(wave.shape != (count,) for wave in waves.values()):
        raise PortError("the sweep's vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise PortError("the sweep is not finite")

    # codes of every point
    tap_codes = {}
    for tap in TAPS:
        bits = np.array([waves[f"v({tap}_b{k})"] for k in range(7)])
        if np.any(np.minimum(np.abs(bits), np.abs(bits - vdd)) > 0.1 * vdd):
            raise PortError(f"a code bit of {tap} lies between the rails")
        tap_codes[tap] = ((bits > vdd / 2).astype(int) << np.arange(7)[:, None]).sum(axis=0)

    # one row per point at a held level
    levels = np.array(held, dtype=float)
    inputs = {tap: waves[f"v({tap}_p)"] - waves[f"v({tap}_n)"] for tap in TAPS}
    outputs = waves["v(out_p)"] - waves["v(out_n)"]
    rows, previous = {}, None
    for point in range(count):
        row = None
        active = [tap for tap in TAPS if abs(inputs[tap][point]) > tolerance]
        if len(active) > 1:
            raise PortError(f"taps {' and '.join(active)} are both driven at point {point}")
        if active:
            tap = active[0]
            if any(tap_codes[other][point] for other in TAPS if other != tap):
                raise PortError(f"another tap than {tap} carries a code at point {point}")
            nearest = int(np.argmin(np.abs(levels - inputs[tap][point])))
            if abs(levels[nearest] - inputs[tap][point]) <= tolerance:
                row = (tap, int(tap_codes[tap][point]), held[nearest])
                if row[1] not in codes:
                    raise PortError(f"{tap} ran at code {row[1]}, which is not in the table")
        if row is not None and row == previous:
            rows[row] = float(outputs[point])
        previous = row
    return rows


def tap_tables(rows, codes, held, small):
    """Per tap: small-signal gain at each code, and the summer output over the held-sample range.

    rows maps (tap, code, held differential input) to the summer's differential output. The gain
    is the slope between -small and +small.
    """
    codes = tuple(codes)
    held = tuple(held)
    if -small not in held or small not in held:
        raise PortError(f"the held inputs must include +-{small}")
    gains, curves = {}, {}
    for tap in TAPS:
        table = np.empty((len(codes), len(held)))
        for i, code in enumerate(codes):
            for j, level in enumerate(held):
                try:
                    table[i, j] = rows[(tap, code, level)]
                except KeyError:
                    raise PortError(f"tap table lacks {tap} code {code} at {level * 1e3:.0f} mV")
        if not np.all(np.isfinite(table)):
            raise PortError(f"tap table of {tap} is not finite")
        plus, minus = held.index(small), held.index(-small)
        gains[tap] = (np.array(codes), (table[:, plus] - table[:, minus]) / (2 * small))
        curves[tap] = (np.array(codes), np.array(held), table)
    return gains, curves


def compression(held, outputs, gain, level):
    """Fraction by which the summer falls short of its small-signal gain at +-level."""
    held = list(held)
    if level not in held or -level not in held:
        raise PortError(f"no held input at +-{level}")
    if gain == 0:
        raise PortError("zero small-signal gain")
    swing = outputs[held.index(level)] - outputs[held.index(-level)]
    return 1.0 - swing / (2 * level * gain)
