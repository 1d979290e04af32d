import os
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


@pytest.mark.parametrize("top, module, count", [
    ("rx_prbs7_check", "prbs7_cases", 3),
    ("rx_trim", "trim_cases", 3),
    ("rx_loop_filter", "loop_filter_cases", 7),
    ("rx_detector", "detector_cases", 2),
    ("rx_sequencer", "sequencer_cases", 2),
    ("rx_logic", "register_cases", 3),
])
def test_logic_unit(tmp_path, top, module, count):
    runner = get_runner("icarus")
    build = tmp_path / "build"
    runner.build(sources=SOURCES, hdl_toplevel=top, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=tmp_path / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    results = runner.test(hdl_toplevel=top, test_module=module, build_dir=build,
                          test_dir=ROOT / "tests" / "logic", results_xml=str(tmp_path / "results.xml"),
                          extra_env={"PYTHONPATH": python_path}, log_file=tmp_path / "test.log")
    total, failed = get_results(Path(results))
    assert (total, failed) == (count, 0), (tmp_path / "test.log").read_text()[-4000:]
