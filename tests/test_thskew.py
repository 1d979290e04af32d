import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "thskew.sp"
PERIOD = 3.2e-9
UI = 0.8e-9
VDD = 1.8
EDGE = 40e-12  # full swing, so the half-supply crossing is the edge's midpoint
HIGH = 600e-12  # trk high time before its fall
FIRST_FALL = 2.1e-9  # trk0 falls at this instant plus whole periods
END = 80e-9
TOLERANCE = 0.03  # ps; meas keeps seven digits, 0.01 ps at 70 ns, for each of three instants

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def _control():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def _window_starts():
    found = re.findall(r"^let start\[(\d)\] = ([\d.]+)n$", _control(), re.M)
    return [float(value) * 1e-9 for _, value in sorted(found)]


def _falls(deviations, starts, before=None, stop=None):
    """Fall instants of trk0 to trk3. deviations[w] holds slices 1 to 3 in ps for window w, from
    the period before that window opens; before replaces them in the period before window 0.
    stop maps a slice to the instant after which it no longer falls."""
    falls = [[] for _ in range(4)]
    instant = FIRST_FALL
    while instant + 3 * UI + EDGE < END:
        window = max([0] + [w for w, start in enumerate(starts) if instant >= start - PERIOD])
        shifts = [0.0] + list(deviations[window])
        if before is not None and starts[0] - PERIOD <= instant < starts[0]:
            shifts = [0.0] + list(before)
        for slice_ in range(4):
            fall = instant + slice_ * UI + shifts[slice_] * 1e-12
            if stop and slice_ in stop and fall > stop[slice_]:
                continue
            falls[slice_].append(fall)
        instant += PERIOD
    return falls


def _pwl(falls):
    points = [(0.0, 0.0)]
    for fall in falls:
        points += [(fall - HIGH - EDGE / 2, 0.0), (fall - HIGH + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((END, 0.0))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def _run(tmp_path, falls):
    lines = ["thskew arithmetic on known sampling instants", f"vdd_bench vddb 0 {VDD}", "xth trk_stub",
             ".subckt trk_stub"]
    lines += [f"vtrk{k} trk{k} 0 pwl({_pwl(falls[k])})" for k in range(4)]
    lines += [f"rtrk{k} trk{k} 0 1k" for k in range(4)]
    lines += [".ends trk_stub", _control(), ".end"]
    deck = tmp_path / "skew.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def _skew(log):
    found = re.findall(r"^skew_ps = (\S+)$", log, re.M)
    return float(found[0]) if found else None


def _windows(log):
    found = re.findall(r"^code window (\d): slices 1 to 3 at (\S+) (\S+) (\S+) ps", log, re.M)
    return {int(window): [float(value) for value in values] for window, *values in found}


def _errors(log):
    return re.findall(r"^error: .*$", log, re.M)


# Slice 0 is the reference, so it counts as zero. Window 0 has its extremes on slices 1 and 3,
# window 1 on slice 0 and slice 2, window 2 on slices 3 and 1, window 3 on slices 2 and 0.
KNOWN = [(1.25, -0.40, 2.10), (0.35, 1.60, 0.90), (-0.70, 0.20, 2.60), (-1.15, 0.00, -0.30)]
KNOWN_SKEW = [2.10 - 0.00, 1.60 - 0.00, 2.60 + 0.70, 0.00 + 1.15]


@needs_ngspice
@pytest.mark.parametrize("order", [1, -1], ids=["worst_in_window_2", "worst_reversed"])
def test_known_skew(tmp_path, order):
    starts = _window_starts()
    assert len(starts) == 4
    known = KNOWN[::order]
    log = _run(tmp_path, _falls(known, starts))
    assert _errors(log) == []
    windows = _windows(log)
    assert sorted(windows) == [0, 1, 2, 3]
    for window, expected in enumerate(known):
        assert windows[window] == pytest.approx(expected, abs=TOLERANCE)
    assert _skew(log) == pytest.approx(max(KNOWN_SKEW), abs=TOLERANCE)


@needs_ngspice
def test_worst_window_first_and_last(tmp_path):
    # The worst window has slice 0 as one extreme, so a spread over slices 1 to 3 alone reads 2.0 ps.
    starts = _window_starts()
    small = (0.10, 0.20, 0.30)
    first = _skew(_run(tmp_path, _falls([(0.50, 1.50, 2.50), small, small, small], starts)))
    last = _skew(_run(tmp_path, _falls([small, small, small, (-2.50, -1.50, -0.50)], starts)))
    assert first == pytest.approx(2.50, abs=TOLERANCE)
    assert last == pytest.approx(2.50, abs=TOLERANCE)


@needs_ngspice
def test_no_skew_reads_zero(tmp_path):
    log = _run(tmp_path, _falls([(0.0, 0.0, 0.0)] * 4, _window_starts()))
    assert _errors(log) == []
    assert _skew(log) == pytest.approx(0.0, abs=TOLERANCE)


@needs_ngspice
def test_missing_slice_fails(tmp_path):
    starts = _window_starts()
    log = _run(tmp_path, _falls(KNOWN, starts, stop={2: starts[2] - PERIOD}))
    assert _errors(log)
    assert _skew(log) is None


@needs_ngspice
def test_swapped_slices_fail(tmp_path):
    starts = _window_starts()
    falls = _falls(KNOWN, starts)
    falls[1], falls[3] = falls[3], falls[1]
    log = _run(tmp_path, falls)
    assert _errors(log)
    assert _skew(log) is None


@needs_ngspice
def test_period_off_after_window_fails(tmp_path):
    starts = _window_starts()
    falls = _falls(KNOWN, starts)
    late = starts[1] + PERIOD
    falls[0] = [fall + 20e-12 if fall > late else fall for fall in falls[0]]
    log = _run(tmp_path, falls)
    assert any("off its period" in error for error in _errors(log))
    assert _skew(log) is None


@needs_ngspice
def test_unsettled_start_up_fails(tmp_path):
    starts = _window_starts()
    moved = (KNOWN[0][0], KNOWN[0][1] + 0.40, KNOWN[0][2])
    log = _run(tmp_path, _falls(KNOWN, starts, before=moved))
    assert any("start-up" in error for error in _errors(log))
    assert _skew(log) is None
    settled = (KNOWN[0][0], KNOWN[0][1] + 0.15, KNOWN[0][2])
    assert _skew(_run(tmp_path, _falls(KNOWN, starts, before=settled))) == pytest.approx(max(KNOWN_SKEW), abs=TOLERANCE)
