import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import sources

# PRBS7 (x^7 + x^6 + 1) from the all-ones seed
PRBS7_START = "0000001000001100001010001111001000101100"
VCM = 0.9


def _crossing(times, volts, level):
    for k in range(1, len(times)):
        low, high = sorted((volts[k - 1], volts[k]))
        if low < level <= high and volts[k] != volts[k - 1]:
            return times[k - 1] + (level - volts[k - 1]) / (volts[k] - volts[k - 1]) * (times[k] - times[k - 1])
    raise AssertionError("no crossing")


def _at(pair, side, t):
    times, volts = pair[side]
    return float(np.interp(t, times, volts))


def _swing(pair):
    differential = pair["p"][1] - pair["n"][1]
    return differential.max() - differential.min()


def _written(tmp_path, bits, name="data"):
    path = tmp_path / f"{name}.sp"
    offset = sources.write_pair(path, name, bits, VCM)
    return sources.read_pair(path), offset


# PRBS


def test_prbs7_first_bits_and_period():
    bits = sources.prbs7(3 * 127)
    assert "".join(map(str, bits[: len(PRBS7_START)])) == PRBS7_START
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


def test_prbs15_period_and_seed():
    bits = sources.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    assert not np.array_equal(bits[:200], sources.prbs(15, 200))


@pytest.mark.parametrize("arguments", [(9, 10, None), (7, 0, None), (7, 2.5, None), (7, 10, 0), (7, 10, 1 << 7)])
def test_prbs_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        sources.prbs(*arguments)


# PWL


def test_swing_is_800_mv_emf(tmp_path):
    pair, _ = _written(tmp_path, sources.prbs7(40))
    assert _swing(pair) == pytest.approx(0.8, abs=1e-6)
    doubled = {side: (times, VCM + 2 * (volts - VCM)) for side, (times, volts) in pair.items()}
    assert _swing(doubled) != pytest.approx(0.8, abs=1e-6)


def test_edge_is_35_ps(tmp_path):
    pair, offset = _written(tmp_path, [0, 1, 1, 0])
    times, volts = pair["p"]
    low, high = VCM - 0.2, VCM + 0.2
    window = (times > offset) & (times < offset + 2 * sources.UI)
    rise = [_crossing(times[window], volts[window], low + share * (high - low)) for share in (0.2, 0.8)]
    assert rise[1] - rise[0] == pytest.approx(35e-12, abs=0.01e-12)
    assert (rise[0] + rise[1]) / 2 == pytest.approx(offset + sources.UI, abs=0.01e-12)


def test_sides_follow_the_bits(tmp_path):
    bits = [1, 0, 0, 1, 0, 1, 1]
    pair, offset = _written(tmp_path, bits)
    for n, bit in enumerate(bits):
        centre = offset + (n + 0.5) * sources.UI
        difference = _at(pair, "p", centre) - _at(pair, "n", centre)
        assert difference == pytest.approx(0.4 if bit else -0.4)
        assert (_at(pair, "p", centre) > VCM) == bool(bit)


def test_first_ui_sits_at_the_mean(tmp_path):
    pair, offset = _written(tmp_path, [1, 0, 1])
    for t in np.linspace(0, sources.UI, 9):
        assert _at(pair, "p", t) == pytest.approx(VCM)
        assert _at(pair, "n", t) == pytest.approx(VCM)
    assert offset == pytest.approx(sources.UI + sources.ramp() / 2)
    assert _at(pair, "p", offset + sources.UI / 2) == pytest.approx(VCM + 0.2)


def test_victim_and_aggressor_differ(tmp_path):
    victim_bits, victim_offset = sources.victim(tmp_path / "victim.sp", 200, VCM)
    aggressor_bits, aggressor_offset = sources.aggressor(tmp_path / "aggressor.sp", 200, VCM)
    assert victim_offset == aggressor_offset
    assert np.array_equal(victim_bits, sources.prbs7(200))
    assert abs(np.corrcoef(victim_bits, aggressor_bits)[0, 1]) < 0.2


@pytest.mark.parametrize("change", [
    {"bits": [0, 2, 1]}, {"bits": []}, {"common_mode": math.nan}, {"name": "bad name"},
    {"edge": 0.0}, {"edge": 600e-12}, {"swing": -0.8},
])
def test_write_pair_rejects_bad_arguments(tmp_path, change):
    arguments = {"bits": [0, 1], "common_mode": VCM, "name": "data"} | change
    with pytest.raises(ValueError):
        sources.write_pair(tmp_path / "bad.sp", **arguments)


def _read_back(folder, include, name, stop, probes):
    """ngspice's reading of the pair at the given (side, time) probes, by name."""
    deck = folder / "read.sp"
    measures = [f"meas tran {label} find v({side}) at={t}" for label, (side, t) in probes.items()]
    deck.write_text("\n".join(["source read back", f'.include "{include}"', f"X1 p n {name}", "R1 p 0 1k",
                               "R2 n 0 1k", ".control", f"tran 5p {stop}", *measures, ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=120).stdout
    return {label: float(value) for label, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log) if label in probes}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_reads_the_pair(tmp_path):
    _, offset = sources.victim(tmp_path / "victim.sp", 20, VCM)
    middle = offset + 6.5 * sources.UI  # bit 6 is the first one of PRBS7
    values = _read_back(tmp_path, tmp_path / "victim.sp", "victim_source", offset + 20 * sources.UI,
                        {"high": ("p", middle), "low": ("n", middle)})
    assert values["high"] == pytest.approx(VCM + 0.2, abs=1e-4)
    assert values["low"] == pytest.approx(VCM - 0.2, abs=1e-4)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_reads_the_behavioural_pair_and_holds_its_last_level(tmp_path):
    bits = [0] * 6 + [1, 0, 1, 1]
    path = tmp_path / "data.sp"
    offset = sources.write_pair(path, "data", bits, VCM, behavioural=True)
    plain = sources.read_pair(path)
    assert plain["p"][0][-1] == pytest.approx(sources.HOLD_UNTIL)
    middle, late = offset + 6.5 * sources.UI, offset + 40 * sources.UI
    values = _read_back(tmp_path, path, "data", late + sources.UI,
                        {"high": ("p", middle), "low": ("n", middle), "late": ("p", late)})
    assert values["high"] == pytest.approx(VCM + 0.2, abs=1e-4)
    assert values["low"] == pytest.approx(VCM - 0.2, abs=1e-4)
    # Bit 9 is a one, and the source holds it past its last edge.
    assert values["late"] == pytest.approx(VCM + 0.2, abs=1e-4)


def test_delay_moves_every_edge(tmp_path):
    bits = [0, 1, 1, 0, 1]
    plain = sources.waveform(bits)
    late = sources.waveform(bits, delay=400e-12)
    assert late[0] == (0.0, 0.0)
    for (t0, v0), (t1, v1) in zip(plain[1:], late[1:]):
        assert t1 - t0 == pytest.approx(400e-12, abs=1e-18)
        assert v1 == v0
    offset = sources.write_pair(tmp_path / "late.sp", "late", bits, VCM, delay=400e-12)
    assert offset == pytest.approx(sources.offset() + 400e-12)
    with pytest.raises(ValueError):
        sources.offset(delay=-1e-12)
