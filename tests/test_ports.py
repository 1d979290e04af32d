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


def test_compression_known_answer():
    held = (-0.3, -0.05, 0.05, 0.3)
    outputs = np.array([-0.4, -0.1, 0.1, 0.4])
    assert ports.compression(held, outputs, 2.0, 0.3) == pytest.approx(1 - 0.8 / 1.2)
    assert ports.compression(held, -outputs[::-1], 2.0, 0.3) == pytest.approx(1 - 0.8 / 1.2)
    with pytest.raises(PortError):
        ports.compression(held, outputs, 2.0, 0.2)
