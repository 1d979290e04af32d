import numpy as np
import pytest

from lane import operating
from lane.operating import OperatingPointError


def test_rails_pass_and_fail():
    good = {"time": np.array([0.0, 1.0]), "v(a)": np.array([-0.2, 1.9]), "i(vdd)": np.array([-5.0, 5.0])}
    operating.check_rails(good, 1.8, "deck")
    with pytest.raises(OperatingPointError, match="v\\(b\\)"):
        operating.check_rails({**good, "v(b)": np.array([0.9, -185.0])}, 1.8, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_rails({**good, "xck.vb": np.array([2.2, 0.9])}, 1.8, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_rails({**good, "v(c)": np.array([np.nan, 0.9])}, 1.8, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_rails({}, 1.8, "deck")


def test_vcm_against_its_divider():
    operating.check_vcm(1.89 * 2 / 7 + 0.009, 1.89, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_vcm(0.498, 1.89, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_vcm(1.8 * 2 / 7 + 0.011, 1.8, "deck")
    with pytest.raises(OperatingPointError):
        operating.check_vcm([], 1.8, "deck")


def _summers(drifts, period=1e-9, count=10):
    time = np.linspace(0, count * period, 4001)
    pairs = []
    for drift in drifts:
        middle = 1.3 + drift * time / time[-1]
        ripple = 0.2 * np.sin(2 * np.pi * time / period)
        pairs.append((middle + ripple, middle - ripple))
    return time, pairs


def test_common_mode_drift_known_answer():
    time, pairs = _summers([0.002, -0.010, 0.004])
    drift, worst = operating.common_mode_drift(time, pairs, 0.0, 1e-9, 10)
    assert worst == 1
    assert drift == pytest.approx(-0.010 * 9 / 10, rel=0.01)
    time, pairs = _summers([-0.010, 0.002, 0.004])
    assert operating.common_mode_drift(time, pairs, 0.0, 1e-9, 10)[1] == 0
    time, pairs = _summers([0.001, 0.003])
    assert operating.common_mode_drift(time, pairs, 0.0, 1e-9, 10) == (pytest.approx(0.0027, rel=0.01), 1)


def test_common_mode_drift_needs_its_window():
    time, pairs = _summers([0.001])
    with pytest.raises(OperatingPointError):
        operating.common_mode_drift(time, pairs, 2e-9, 1e-9, 10)
    with pytest.raises(OperatingPointError):
        operating.common_mode_drift(time, [], 0.0, 1e-9, 10)
    with pytest.raises(OperatingPointError):
        operating.common_mode_drift(time, [(pairs[0][0][:-1], pairs[0][1][:-1])], 0.0, 1e-9, 10)


def test_initial_conditions_carry_the_named_blocks():
    snapshot = {"v(xckbuf.xpair_i.g_p)": 0.8, "p0": 1.8, "ib_pi": 0.7, "vdd#branch": 1e-3, "time": 1e-8}
    lines = operating.initial_conditions(snapshot, "xlane.", {"xckbuf", "p0"})
    assert lines == [".ic v(xlane.p0)=1.800000", ".ic v(xlane.xckbuf.xpair_i.g_p)=0.800000"]
    with pytest.raises(OperatingPointError):
        operating.initial_conditions(snapshot, "xlane.", {"xpi"})
    with pytest.raises(OperatingPointError):
        operating.initial_conditions({"p0": float("nan")}, "xlane.", {"p0"})
