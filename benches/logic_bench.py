import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import cost  # noqa: E402

CASES = ("registers", "trim", "trim_fails", "lock_plus_100ppm", "lock_minus_100ppm", "taps", "idle_resume",
         "dr4_acquire", "dr5_adapt", "dr15_centre", "r1_idle_pair", "dr2_word_map")


class LogicBenchError(RuntimeError):
    pass


def tally(lines, expected=CASES):
    """Failed checks and cases run from the results file; a case that left no result counts as a failure."""
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, checks = entry["case"], entry["checks"]
            if not isinstance(checks, list) or any(not isinstance(c["passed"], bool) for c in checks):
                raise TypeError("checks")
        except (ValueError, KeyError, TypeError) as error:
            raise LogicBenchError(f"garbled result line {number}: {error}") from None
        if name not in expected or name in found:
            raise LogicBenchError(f"unexpected or repeated case {name!r}")
        found[name] = entry
    failures = 0
    report = []
    for name in expected:
        entry = found.get(name)
        if entry is None:
            failures += 1
            report.append(f"# MISS {name}: no result (the case crashed or did not run)")
            continue
        if not entry["checks"]:
            failures += 1
            report.append(f"# MISS {name}: the case made no check")
        for check in entry["checks"]:
            failures += not check["passed"]
            mark = "pass" if check["passed"] else "MISS"
            report.append(f"# {mark} {name}: {check['label']}: {check['figure']}")
        report.extend(f"#   {name}: {note}" for note in entry.get("notes", []))
    return failures, len(found), report


def simulate(folder, results):
    from cocotb_tools.runner import get_runner

    if shutil.which("verilator") is None:
        raise LogicBenchError("verilator is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicBenchError("no SystemVerilog sources under rtl/")
    # The runner exports this interpreter's home, so Verilator's own Python helpers must be this one too.
    os.environ["PATH"] = str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")
    runner = get_runner("verilator")
    build = folder / "build"
    runner.build(sources=sources, hdl_toplevel="rx_logic", build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-j", "2", "-Wno-fatal"], log_file=folder / "build.log")
    # The runner hands the simulator this interpreter's sys.path, which must hold the project for model/.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    only = [name for name in os.environ.get("LOGIC_BENCH_ONLY", "").split(",") if name]
    runner.test(hdl_toplevel="rx_logic", test_module="bench_cases", build_dir=build, testcase=only or None,
                test_dir=ROOT / "tests" / "logic", results_xml=str(folder / "results.xml"),
                extra_env={"LOGIC_BENCH_RESULTS": str(results)},
                log_file=folder / "test.log")


def main():
    cost.print_at_exit()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    stopped = None
    try:
        simulate(folder, results)
    except Exception as error:  # the cases that did report are still printed below
        stopped = error
    try:
        lines = results.read_text().splitlines() if results.exists() else []
        failures, cases, report = tally(lines)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    record = os.environ.get("LOGIC_BENCH_RECORD")
    print(f"# plant on the block record {record}" if record else
          "# plant on the synthetic single-pole record of model.blocks, not on a corner's block simulations")
    for line in report:
        print(line)
    print(f"# CPU time {cost.process_cpu_seconds():.0f} s")
    if stopped is not None:
        print(f"logic: simulation stopped: {stopped}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
