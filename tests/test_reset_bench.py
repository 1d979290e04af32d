import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset_bench.py")
reset_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_bench)

FINISH = "/work/benches/reset_tb.sv:92: $finish called at 2112000 (1ps)"


def log(reset=None, run=None, end=True):
    reset = reset or [0] * reset_bench.RESET_SAMPLES
    run = run or [0] * reset_bench.RUN_SAMPLES
    lines = [f"reset_tb: sample reset {k} {n}" for k, n in enumerate(reset)]
    lines += [f"reset_tb: sample run {k} {n}" for k, n in enumerate(run)]
    if end:
        lines.append(f"reset_tb: end {len(reset) + len(run)}")
    lines.append(FINISH)
    return "\n".join(lines) + "\n"


def test_clean_log_reads_zero():
    assert reset_bench.parse_log(log()) == 0


def test_unknown_bits_counted_in_both_phases():
    reset = [0] * reset_bench.RESET_SAMPLES
    run = [0] * reset_bench.RUN_SAMPLES
    reset[2] = 3
    run[100] = 2
    assert reset_bench.parse_log(log(reset, run)) == 5
    assert reset_bench.parse_log(log(reset=reset)) == 3
    assert reset_bench.parse_log(log(run=run)) == 2


@pytest.mark.parametrize("text", [
    "",
    log(end=False),
    log().replace("sample run 7 0", "sample run 7 x"),
    log().replace("sample run 7 0", "sample run 8 0"),
    log().replace("reset_tb: sample run 127 0\n", ""),
    log() + "reset_tb: sample run 128 0\n",
    log().replace("reset_tb: end", "reset_tb: ending"),
    log().replace("sample reset 4 0\n", "") + "reset_tb: sample reset 4 0\n",
    "garbage\n" + log(),
])
def test_garbled_log_fails(text):
    with pytest.raises(reset_bench.ResetLogError):
        reset_bench.parse_log(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset_bench.shutil, "which", lambda tool: None)
    with pytest.raises(reset_bench.ResetLogError):
        reset_bench.run_bench(tmp_path, sorted((ROOT / "rtl").glob("*.sv")))


def test_missing_sources_fail(tmp_path):
    with pytest.raises(reset_bench.ResetLogError):
        reset_bench.run_bench(tmp_path, [])


def test_logic_resets_to_known_outputs(tmp_path):
    assert reset_bench.run_bench(tmp_path, sorted((ROOT / "rtl").glob("*.sv"))) == 0


def test_unreset_output_is_caught(tmp_path):
    # An output flop whose reset leaves it unknown: 8 bits at each of the 5 reset samples.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "rx_logic.sv"
    text = top.read_text()
    assert text.count("tap_pre  <= '0;") == 1
    top.write_text(text.replace("tap_pre  <= '0;", "tap_pre  <= 'x;"))
    assert reset_bench.run_bench(tmp_path / "run", sorted(copy.glob("*.sv"))) == 40


def test_compile_error_fails(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "rx_logic.sv").write_text("module rx_logic (\n")
    with pytest.raises(reset_bench.ResetLogError):
        reset_bench.run_bench(tmp_path / "run", sorted(copy.glob("*.sv")))
