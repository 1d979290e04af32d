"""CPU minutes of a sign-off run, item by item of the CI budget, from each run's own CPU line."""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# Each deck ends by printing its ngspice process's CPU, and each command bench prints its own and its
# children's when it exits.
RUN_LINES = {"run.log.cmd": re.compile(r"^deck_cpu_s = ([0-9.]+)$", re.M),
             "command.log.cmd": re.compile(r"^process_cpu_s = ([0-9.]+)$", re.M)}

RECORD_DECK_BENCHES = ("th_quad_tran", "th_quad_noise", "ctle_noise", "summer_tap", "slicer_dc", "slicer_eslicer",
                       "slicer_noise")

# ITEM, CEILING IN CPU MINUTES OVER THE THREE CORNERS, RUNS
BUDGET = (
    ("model bench", 24, ("model",)),
    ("lane bench", 33, ("lane",)),
    ("hmargin fault", 24, ("fault ctle_degeneration_res",)),
    ("the record's block decks in their own benches", 12, RECORD_DECK_BENCHES),
    ("pi_phase", 15, ("pi_phase",)),
    ("pi_step", 9, ("pi_step",)),
    ("thskew", 9, ("thskew",)),
    ("wordmap", 6, ("wordmap",)),
    ("slicer and tapdac mismatch runs", 12, ("slicer", "tapdac")),
    ("every other block bench", 15, None),
    ("logic bench and the logic fault", 12, ("logic", "fault logic_mm_sign")),
    ("reset bench and the ctle fault", 1, ("reset", "fault ctle_degeneration_cap")),
)
NOT_BUILT = (("flow and the quad's configuration, counted at their ceiling", 21),)
TOTAL_LIMIT = 200
COMMAND_BENCHES = ("model", "lane", "logic", "reset")


class RunTimeError(ValueError):
    pass


def run_seconds(build_folder):
    """CPU seconds of every run under a configuration's build folder, summed per run name.

    A bench's runs are named by the bench, a fault's by "fault NAME" and the faults' clean runs by
    "clean BENCH". A run without its CPU line fails, because its cost would go uncounted.
    """
    build_folder = Path(build_folder)
    if not build_folder.is_dir():
        raise FileNotFoundError(f"no run folder {build_folder}")
    seconds = defaultdict(float)
    missing = []
    for folder, _, files in os.walk(build_folder):
        for start, pattern in RUN_LINES.items():
            if start not in files:
                continue
            folder = Path(folder)
            if is_fault_call(folder.relative_to(build_folder).parts):
                continue
            log = folder / start[:-len(".cmd")]
            found = pattern.findall(log.read_text(errors="replace")) if log.exists() else []
            if not found:
                missing.append(str(folder.relative_to(build_folder)))
                continue
            seconds[run_name(folder.relative_to(build_folder).parts)] += float(found[-1])
    if missing:
        raise RunTimeError("no CPU line in " + ", ".join(sorted(missing)))
    if not seconds:
        raise RunTimeError(f"no run under {build_folder}")
    return dict(seconds)


def is_fault_call(parts):
    """The folder of a fault's own signoff call, whose runs lie below it and whose CPU the total holds."""
    return len(parts) == 2 and parts[0] == "faults"


def run_name(parts):
    if parts[0] == "spec" and len(parts) > 1:
        return parts[1]
    if parts[0] == "faults" and len(parts) > 4 and parts[2:4] == ("run", "spec"):
        return f"clean {parts[4]}" if parts[1] == "clean-spec" else f"fault {parts[1]}"
    raise RunTimeError(f"a run folder in an unknown place: {'/'.join(parts)}")


def budget(seconds, total_seconds):
    """Rows of (item, CPU minutes, ceiling) and the total with the unbuilt items at their ceilings.

    Every run falls in exactly one item; what the runs' own lines do not hold (signoff itself, the posts)
    is a row of its own, from the total CPU of all sign-off processes.
    """
    named = {run for _, _, runs in BUDGET if runs for run in runs}
    rows, counted = [], 0.0
    for item, ceiling, runs in BUDGET:
        if runs is None:
            runs = [run for run in seconds if run not in named and run not in COMMAND_BENCHES
                    and not run.startswith(("fault ", "clean "))]
        value = sum(seconds.get(run, 0.0) for run in runs) / 60
        counted += value
        rows.append((item, value, ceiling))
    clean = sum(value for run, value in seconds.items() if run.startswith("clean ")) / 60
    rows.append(("the faults' clean runs", clean, None))
    counted += clean
    unknown = [run for run in seconds if run.startswith("fault ") and run not in named]
    if unknown:
        raise RunTimeError(f"a fault with no item: {', '.join(unknown)}")
    rest = total_seconds / 60 - counted
    if rest < -0.05:
        raise RunTimeError(f"the runs' own CPU ({counted:.1f} min) exceeds the total ({total_seconds / 60:.1f} min)")
    rows.append(("signoff's own processes and the posts", max(rest, 0.0), None))
    rows += [(item, float(ceiling), ceiling) for item, ceiling in NOT_BUILT]
    return rows, sum(value for _, value, _ in rows)


def main(build_folder, total_seconds):
    seconds = run_seconds(build_folder)
    rows, total = budget(seconds, total_seconds)
    print(f"{'item':62s} {'CPU min':>8s} {'ceiling':>8s}")
    for item, value, ceiling in rows:
        mark = "" if ceiling is None or value <= ceiling else "  over its ceiling"
        print(f"{item:62s} {value:8.1f} {'' if ceiling is None else ceiling:>8}{mark}")
    mark = "" if total < TOTAL_LIMIT else "  over the limit"
    print(f"{'total, with the unbuilt items at their ceilings':62s} {total:8.1f} {TOTAL_LIMIT:>8}{mark}")
    print("== CPU minutes of each bench's runs, all corners")
    for run, value in sorted(seconds.items(), key=lambda item: -item[1]):
        print(f"{run:40s} {value / 60:7.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: run_times.py BUILD_FOLDER TOTAL_CPU_SECONDS")
    try:
        main(sys.argv[1], float(sys.argv[2]))
    except (OSError, RunTimeError) as error:
        raise SystemExit(f"run_times: {error}")
