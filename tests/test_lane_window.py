import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import lane_bench  # noqa: E402
from lane import measure, spice  # noqa: E402

UI = lane_bench.UI


def test_trailing_bits_cover_the_last_word_its_latency_and_its_read():
    # 3.66 ns to the held pulse's peak, 2.5 UI to the slicer, 11.7 ns and 1.6 ns to the capture and
    # 8 ns to the read come to 26.96 ns, 34 bits, after the rest of the word and two bits of margin.
    assert lane_bench.trailing_bits(3.66e-9) == 19 + 34 + 2
    assert lane_bench.trailing_bits(3.66e-9 + UI) == 19 + 35 + 2
    span = 3.66e-9 + 2.5 * UI + measure.WORD_LATENCY + measure.WORD_TOLERANCE + 10 * UI
    assert (lane_bench.trailing_bits(3.66e-9) - 21) * UI >= span


def test_the_lane_starts_on_a_slice_boundary_the_settling_time_before_the_window():
    for settle, delay in ((94, 3.66e-9), (94, 4.5e-9), (100, 3.0e-9), (97, 0.2e-9)):
        first = lane_bench.first_lane_bit(settle, delay)
        assert first % 4 == 0
        lead = (settle - first) * UI + delay
        assert lane_bench.CIRCUIT_SETTLE <= lead < lane_bench.CIRCUIT_SETTLE + 4 * UI
    assert lane_bench.first_lane_bit(10, 0.0) == 0


def test_pad_sources_replay_the_trace_from_the_first_bit():
    time = np.linspace(0, 100e-9, 1001)
    trace = {"time": time, "v(pad_p)": 0.5 + time * 1e6, "v(pad_n)": 0.5 - time * 1e6}
    lines = lane_bench.pad_sources(trace, 20)
    text = "\n".join(lines)
    assert "Bpad_p pad_p 0 V = pwl(time," in text and "Bpad_n pad_n 0 V = pwl(time," in text
    points = [line[2:].rstrip(",)").split(", ") for line in lines if line.startswith("+ ")]
    first_p = points[0]
    assert float(first_p[0]) == 0.0
    assert float(first_p[1]) == pytest.approx(0.5 + 20 * UI * 1e6, abs=2e-6)
    later = [(float(t), float(v)) for t, v in points[1:5]]
    for t, v in later:
        assert v == pytest.approx(0.5 + (t + 20 * UI) * 1e6, abs=2e-6)
    with pytest.raises(spice.SimulationError):
        lane_bench.pad_sources(trace, -1)
    with pytest.raises(spice.SimulationError):
        lane_bench.pad_sources({"time": time + 1e-6, "v(pad_p)": time, "v(pad_n)": time}, 20)
