import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import op_check  # noqa: E402
from raw_files import write_point  # noqa: E402
from lane.spice import SimulationError  # noqa: E402


def test_nodes_inside_the_margin_pass():
    point = {"v(vdd)": 1.8, "v(a)": 2.09, "v(b)": -0.29, "i(vdd)": -5.0}
    assert op_check.check_point(point) == []


@pytest.mark.parametrize("value", [2.11, -0.31, -185.0])
def test_a_node_beyond_the_margin_fails(value):
    faults = op_check.check_point({"v(vdd)": 1.8, "v(x.bias)": value})
    assert len(faults) == 1 and "v(x.bias)" in faults[0]


def test_vcm_is_held_to_its_divider_value():
    vdd = 1.71
    assert op_check.check_point({"v(vdd)": vdd, "v(vcm)": vdd * 2 / 7 + 0.009}) == []
    assert len(op_check.check_point({"v(vdd)": vdd, "v(vcm)": vdd * 2 / 7 - 0.011})) == 1
    # a vcm at vdd/3 is off by 41 mV
    assert len(op_check.check_point({"v(vdd)": vdd, "v(vcm)": vdd / 3})) == 1


def test_a_point_without_vdd_cannot_be_checked():
    with pytest.raises(SimulationError):
        op_check.check_point({"v(a)": 0.5})
    with pytest.raises(SimulationError):
        op_check.check_point({"i(vdd)": 0.5}, 1.8)


def test_the_given_supply_sets_the_upper_rail():
    assert op_check.check_point({"v(a)": 2.05}, 1.8) == []
    assert len(op_check.check_point({"v(a)": 2.05}, 1.71)) == 1


def test_main_reads_the_folder(tmp_path, capsys):
    write_point(tmp_path / "op_check.raw", {"v(vdd)": 1.8, "v(vcm)": 1.8 * 2 / 7, "v(a)": 1.2})
    assert op_check.main(str(tmp_path)) == 0
    assert "op_nodes_checked = 3" in capsys.readouterr().out
    write_point(tmp_path / "op_check_cal.raw", {"v(vdd)": 1.8, "v(a)": 2.2})
    assert op_check.main(str(tmp_path)) == 1


def test_a_missing_or_garbled_file_fails(tmp_path):
    assert op_check.main(str(tmp_path)) == 1
    (tmp_path / "op_check.raw").write_bytes(b"Title: op\nNo. Variables: 2\n")
    with pytest.raises(SimulationError):
        op_check.main(str(tmp_path))
