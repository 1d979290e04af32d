from pathlib import Path

import numpy as np
import pytest

from lane import ports
from lane.ports import PortError

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = {"pi": 37, "pre": 5, "main": 127, "post": 96, "sp": 1, "sm": 0, "so": 1, "thr": 9}


def test_bits_least_significant_first():
    assert ports.bits_of(6, 7) == [0, 1, 1, 0, 0, 0, 0]
    assert ports.bits_of(64, 7) == [0, 0, 0, 0, 0, 0, 1]
    assert ports.value_of(ports.bits_of(93, 7)) == 93
    with pytest.raises(PortError):
        ports.bits_of(128, 7)
    with pytest.raises(PortError):
        ports.bits_of(-1, 7)


def test_lane_codes_known_answer():
    values = dict(ports.lane_codes(SETTINGS))
    assert [values[f"pre_b{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert [values[f"post_b{k}"] for k in range(7)] == [0, 0, 0, 0, 0, 1, 1]
    # pi takes the Gray code: 37 is 0b0100101, its Gray code 0b0110111
    assert [values[f"pi_c{k}"] for k in range(7)] == [1, 1, 1, 0, 1, 1, 0]
    assert [values[f"thr{k}"] for k in range(6)] == [1, 0, 0, 1, 0, 0]
    assert [values[f"trim2_{k}"] for k in range(6)] == [0, 0, 0, 0, 0, 1]
    assert values["sp"] == 1 and values["sm"] == 0 and values["so"] == 1


def test_codes_read_back():
    settings = ports.read_codes(ports.lane_codes(SETTINGS))
    for key, value in SETTINGS.items():
        assert settings[key] == value
    assert settings["trime"] == 32


def test_reversed_or_swapped_bits_are_caught():
    values = ports.lane_codes(SETTINGS)
    reversed_pre = [(f"pre_b{6 - int(name[-1])}", bit) if name.startswith("pre_b") else (name, bit)
                    for name, bit in values]
    assert ports.read_codes(reversed_pre)["pre"] != SETTINGS["pre"]
    swapped = [(name.replace("pre_", "tmp_").replace("post_", "pre_").replace("tmp_", "post_"), bit)
               for name, bit in values]
    read = ports.read_codes(swapped)
    assert (read["pre"], read["post"]) == (SETTINGS["post"], SETTINGS["pre"])


def test_missing_or_doubled_port_fails():
    values = ports.lane_codes(SETTINGS)
    with pytest.raises(PortError):
        ports.check_codes([v for v in values if v[0] != "so"])
    with pytest.raises(PortError):
        ports.check_codes(values + [("main_b3", 1)])
    with pytest.raises(PortError):
        ports.check_codes(values + [("main_b7", 1)])
    with pytest.raises(PortError):
        ports.lane_codes({k: v for k, v in SETTINGS.items() if k != "post"})
    with pytest.raises(PortError):
        ports.lane_codes({**SETTINGS, "sp": 2})


def test_port_order_matches_rx_lane():
    lane = ports.subckt_ports((ROOT / "blocks" / "rx_lane.sp").read_text(), "rx_lane")
    assert tuple(p.lower() for p in lane[:-2]) == ports.LANE_PORTS[:-2]
    assert len(lane) == len(ports.LANE_PORTS)
    ports.check_instance("Xlane " + " ".join(ports.LANE_PORTS) + " rx_lane")
    swapped = list(ports.LANE_PORTS)
    swapped[7], swapped[8] = swapped[8], swapped[7]
    with pytest.raises(PortError):
        ports.check_instance("Xlane " + " ".join(swapped) + " rx_lane")
    with pytest.raises(PortError):
        ports.check_instance("Xlane " + " ".join(ports.LANE_PORTS[:-3] + ports.LANE_PORTS[-2:]) + " rx_lane")


def test_subckt_ports_joins_continuations():
    text = ".subckt cell a b\n+ c d\nR1 a b 1k\n.ends\n"
    assert ports.subckt_ports(text, "cell") == ("a", "b", "c", "d")
    with pytest.raises(PortError):
        ports.subckt_ports(text, "other")


def _rows(gains, held, bend=0.0):
    rows = {}
    for tap, gain in gains.items():
        for code in (0, 64, 127):
            for level in held:
                x = gain * code / 127 * level
                rows[(tap, code, level)] = x - bend * x ** 3
    return rows


def test_tap_tables_known_answer():
    held = (-0.3, -0.05, 0.05, 0.3)
    gains, curves = ports.tap_tables(_rows({"pre": 0.5, "main": 2.0, "post": -1.0}, held), (0, 64, 127), held, 0.05)
    assert gains["main"][1] == pytest.approx([0, 2.0 * 64 / 127, 2.0], rel=1e-9)
    assert gains["post"][1][-1] == pytest.approx(-1.0)
    assert gains["pre"][1][-1] == pytest.approx(0.5)
    codes, levels, table = curves["main"]
    assert table.shape == (3, 4) and table[2, 3] == pytest.approx(0.6)


def test_tap_tables_missing_point_fails():
    held = (-0.3, -0.05, 0.05, 0.3)
    rows = _rows({"pre": 0.5, "main": 2.0, "post": 1.0}, held)
    del rows[("post", 64, 0.3)]
    with pytest.raises(PortError):
        ports.tap_tables(rows, (0, 64, 127), held, 0.05)
    with pytest.raises(PortError):
        ports.tap_tables(rows, (0, 64, 127), (-0.3, 0.3), 0.05)


VDD = 1.8
CODES = (0, 64, 127)
HELD = (-0.3, -0.05, 0.05, 0.3)


def _sweep(points):
    """Saved nodes of a sweep through points of (tap, code, held input, summer output)."""
    data = {name: [] for name in ("v(out_p)", "v(out_n)")}
    for tap in ports.TAPS:
        data.update({f"v({tap}_p)": [], f"v({tap}_n)": []})
        data.update({f"v({tap}_b{k})": [] for k in range(7)})
    for swept, code, level, output in points:
        data["v(out_p)"].append(1.3 + output / 2)
        data["v(out_n)"].append(1.3 - output / 2)
        for tap in ports.TAPS:
            held = level if tap == swept else 0.0
            data[f"v({tap}_p)"].append(1.1 + held / 2)
            data[f"v({tap}_n)"].append(1.1 - held / 2)
            for k, bit in enumerate(ports.bits_of(code if tap == swept else 0, 7)):
                data[f"v({tap}_b{k})"].append(VDD * bit)
    return {name: np.array(values) for name, values in data.items()}


def _transfer(tap, code, level):
    gain = {"pre": 0.5, "main": 2.0, "post": -1.0}[tap]
    return gain * code / 127 * level + 0.01 * level ** 2


def _staircase():
    """Every row once, with a wrong output before it and a point half-way to the next level."""
    points = []
    for tap in ports.TAPS:
        for code in CODES:
            for first, second in zip(HELD, HELD[1:] + (0.0,)):
                points += [(tap, code, first, 9.0), (tap, code, first, _transfer(tap, code, first)),
                           (tap, code, (first + second) / 2, 7.0)]
    return points


def test_tap_rows_known_answer():
    rows = ports.tap_rows(_sweep(_staircase()), VDD, CODES, HELD)
    assert len(rows) == 3 * len(CODES) * len(HELD)
    assert rows[("main", 64, 0.3)] == pytest.approx(2.0 * 64 / 127 * 0.3 + 0.0009)
    assert rows[("main", 64, -0.3)] == pytest.approx(-2.0 * 64 / 127 * 0.3 + 0.0009)
    assert rows[("post", 127, 0.05)] == pytest.approx(-0.05 + 0.000025)
    assert rows[("pre", 0, -0.05)] == pytest.approx(0.000025)
    gains, _ = ports.tap_tables(rows, CODES, HELD, 0.05)
    assert gains["main"][1] == pytest.approx([0, 2.0 * 64 / 127, 2.0])
    assert gains["post"][1][-1] == pytest.approx(-1.0)


def test_tap_rows_swapped_bits_or_sides_fail_or_differ():
    data = _sweep(_staircase())
    reversed_bits = dict(data)
    for tap in ports.TAPS:
        for k in range(7):
            reversed_bits[f"v({tap}_b{k})"] = data[f"v({tap}_b{6 - k})"]
    with pytest.raises(PortError):
        ports.tap_rows(reversed_bits, VDD, CODES, HELD)
    swapped_sides = dict(data, **{"v(main_p)": data["v(main_n)"], "v(main_n)": data["v(main_p)"]})
    rows = ports.tap_rows(swapped_sides, VDD, CODES, HELD)
    assert rows[("main", 64, 0.3)] == pytest.approx(-2.0 * 64 / 127 * 0.3 + 0.0009)


def test_tap_rows_garbled_or_short_sweep_fails():
    data = _sweep(_staircase())
    with pytest.raises(PortError):
        ports.tap_rows({name: wave for name, wave in data.items() if name != "v(post_b3)"}, VDD, CODES, HELD)
    with pytest.raises(PortError):
        ports.tap_rows(dict(data, **{"v(out_n)": data["v(out_n)"][:-1]}), VDD, CODES, HELD)
    not_finite = dict(data, **{"v(out_p)": data["v(out_p)"].copy()})
    not_finite["v(out_p)"][5] = np.nan
    with pytest.raises(PortError):
        ports.tap_rows(not_finite, VDD, CODES, HELD)
    mid_rail = dict(data, **{"v(pre_b6)": data["v(pre_b6)"].copy()})
    mid_rail["v(pre_b6)"][3] = VDD / 2
    with pytest.raises(PortError):
        ports.tap_rows(mid_rail, VDD, CODES, HELD)
    both = dict(data, **{"v(post_p)": data["v(post_p)"] + 0.025, "v(post_n)": data["v(post_n)"] - 0.025})
    with pytest.raises(PortError):
        ports.tap_rows(both, VDD, CODES, HELD)
    off_table = _sweep([("main", 96, 0.3, 0.1)])
    with pytest.raises(PortError):
        ports.tap_rows(off_table, VDD, CODES, HELD)
    short = [point for point in _staircase() if point[:3] != ("pre", 127, 0.3)]
    rows = ports.tap_rows(_sweep(short), VDD, CODES, HELD)
    with pytest.raises(PortError):
        ports.tap_tables(rows, CODES, HELD, 0.05)


def test_tap_rows_take_only_a_second_point_at_unchanged_inputs():
    lone = [point for point in _staircase() if point != ("main", 64, 0.05, 9.0)]
    rows = ports.tap_rows(_sweep(lone), VDD, CODES, HELD)
    assert ("main", 64, 0.05) not in rows
    with pytest.raises(PortError):
        ports.tap_tables(rows, CODES, HELD, 0.05)
    late = _staircase() + [("main", 64, 0.1, 5.0), ("main", 64, 0.05, 5.0)]
    rows = ports.tap_rows(_sweep(late), VDD, CODES, HELD)
    assert rows[("main", 64, 0.05)] == pytest.approx(_transfer("main", 64, 0.05))


def test_compression_known_answer():
    held = (-0.3, -0.05, 0.05, 0.3)
    outputs = np.array([-0.4, -0.1, 0.1, 0.4])
    assert ports.compression(held, outputs, 2.0, 0.3) == pytest.approx(1 - 0.8 / 1.2)
    assert ports.compression(held, -outputs[::-1], 2.0, 0.3) == pytest.approx(1 - 0.8 / 1.2)
    with pytest.raises(PortError):
        ports.compression(held, outputs, 2.0, 0.2)
