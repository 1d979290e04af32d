"""Minutes each bench of a sign-off run took, from the start and end stamps of its run folders."""
import os
import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def run_minutes(spec_folder):
    """Wall minutes of every run under spec_folder, summed per bench.

    A run folder holds the command line it was started with and the log it
    wrote, so the log's last change less the command line's is the run's
    length. Each ngspice run has one thread, so this is near its CPU time.
    """
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"no run folder {spec_folder}")
    minutes = defaultdict(float)
    for folder, _, files in os.walk(spec_folder):
        for start in STARTS:
            if start in files:
                log = Path(folder) / start[:-len(".cmd")]
                if not log.exists():
                    raise FileNotFoundError(f"{log} is missing")
                length = log.stat().st_mtime - (Path(folder) / start).stat().st_mtime
                if length < 0:
                    raise ValueError(f"{log} is older than its command line")
                bench = Path(folder).relative_to(spec_folder).parts[0]
                minutes[bench] += length / 60
    if not minutes:
        raise ValueError(f"no run under {spec_folder}")
    return dict(minutes)


def main(folder):
    minutes = run_minutes(folder)
    for bench, value in sorted(minutes.items(), key=lambda item: -item[1]):
        print(f"{bench:20s} {value:7.1f}")
    print(f"{'all benches':20s} {sum(minutes.values()):7.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rx/spec")
