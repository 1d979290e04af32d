"""Reset test of rx_logic in Icarus: unknown output bits during and after reset."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import cost  # noqa: E402

TESTBENCH = ROOT / "benches" / "reset_tb.sv"
RESET_SAMPLES = 5  # one before the first clock edge, then four edges
RUN_SAMPLES = 128

SAMPLE = re.compile(r"reset_tb: sample (reset|run) (\d+) (\d+)")
END = re.compile(r"reset_tb: end (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class ResetLogError(Exception):
    pass


def parse_log(text):
    """Unknown output bits summed over every sample of a complete log."""
    counts = {"reset": [], "run": []}
    ended = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if ended is not None:
            raise ResetLogError(f"line after the end of the log: {line!r}")
        sample = SAMPLE.fullmatch(line)
        end = END.fullmatch(line)
        if sample:
            phase, index, unknown = sample.group(1), int(sample.group(2)), int(sample.group(3))
            if index != len(counts[phase]):
                raise ResetLogError(f"{phase} sample {index} out of order")
            if phase == "reset" and counts["run"]:
                raise ResetLogError("reset sample after release")
            counts[phase].append(unknown)
        elif end:
            ended = int(end.group(1))
        else:
            raise ResetLogError(f"unparsed line: {line!r}")
    if ended is None:
        raise ResetLogError("the log has no end line")
    if len(counts["reset"]) != RESET_SAMPLES or len(counts["run"]) != RUN_SAMPLES:
        raise ResetLogError(f"expected {RESET_SAMPLES} reset and {RUN_SAMPLES} run samples, "
                            f"found {len(counts['reset'])} and {len(counts['run'])}")
    if ended != RESET_SAMPLES + RUN_SAMPLES:
        raise ResetLogError(f"end line counts {ended} samples")
    return sum(counts["reset"]) + sum(counts["run"])


def run_bench(folder, sources):
    """Compile and run the testbench in folder; unknown output bits, or ResetLogError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetLogError(f"{tool} is not on PATH")
    if not sources:
        raise ResetLogError("no SystemVerilog sources")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                               *map(str, sources), str(TESTBENCH)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise ResetLogError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = folder / "reset_tb.log"
    log.write_text(run.stdout)
    if run.returncode != 0 or run.stderr.strip():
        raise ResetLogError(f"vvp exited with {run.returncode}: {run.stderr.strip()}")
    return parse_log(log.read_text())


def main():
    cost.print_at_exit()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        unknown = run_bench(folder, sorted((ROOT / "rtl").glob("*.sv")))
    except ResetLogError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_output_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
