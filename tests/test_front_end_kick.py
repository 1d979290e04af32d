import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane_bench  # noqa: E402
from lane import spice  # noqa: E402

UI = lane_bench.UI
EDGE = lane_bench.sources.offset() + lane_bench.KICK_QUIET * UI
LEVEL = 0.2
MARKS = (1e-3, 2e-3, 3e-3, 4e-3, 5e-3)  # V at each opening slice's sampling edge, naming its trace


def openings():
    times = [lane_bench.PERIOD + k * UI + n * lane_bench.PERIOD for n in range(20) for k in range(4)]
    return sorted(t for t in times if EDGE + UI < t < EDGE + 6 * UI)


def runs(kicks, level=LEVEL, span=lane_bench.KICK_SPAN + 0.5):
    """A held step and the clocked run on top of it, with a kick 0.3 UI after each opening and a mark at its
    sampling edge."""
    time = np.arange(0, EDGE + span * UI, 1e-12)
    held = np.where(time > EDGE, level, 0.0)
    clocked = held.copy()
    for opening, size, mark in zip(openings(), kicks, MARKS):
        clocked -= size * np.exp(-0.5 * ((time - opening - 0.3 * UI) / 30e-12) ** 2)
        clocked += mark * np.exp(-0.5 * ((time - opening - UI) / 20e-12) ** 2)
    return time, held, time, clocked


def test_the_openings_after_the_step_are_five():
    assert len(openings()) == len(MARKS)


def test_the_largest_kick_is_read_at_the_first_trace_that_holds_it():
    # A kick shows in the trace of its own opening and in the three before it.
    for kicks, trace in (((60e-3, 10e-3, 10e-3, 10e-3, 10e-3), 0), ((10e-3, 10e-3, 10e-3, 10e-3, 60e-3), 1)):
        grid, kick, peak = lane_bench.front_end_kick(*runs(kicks), EDGE)
        assert peak == pytest.approx(60e-3, rel=0.01)
        assert np.interp(0.0, grid, kick) == pytest.approx(MARKS[trace] / LEVEL, rel=1e-3)


def test_equal_kicks_are_read_at_the_earliest_trace_whatever_the_rounding():
    kicks = (40e-3, 40e-3, 40e-3, 40e-3, 40e-3 * (1 + 1e-9))
    grid, kick, _ = lane_bench.front_end_kick(*runs(kicks), EDGE)
    assert np.interp(0.0, grid, kick) == pytest.approx(MARKS[0] / LEVEL, rel=1e-3)


def test_a_missing_step_or_a_short_run_fails():
    with pytest.raises(spice.SimulationError, match="did not reach"):
        lane_bench.front_end_kick(*runs((10e-3,) * 5, level=0.0), EDGE)
    with pytest.raises(spice.SimulationError, match="end before"):
        lane_bench.front_end_kick(*runs((10e-3,) * 5, span=lane_bench.KICK_SPAN - 0.5), EDGE)
