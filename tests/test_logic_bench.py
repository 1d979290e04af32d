import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))

import closed_loop  # noqa: E402
import logic_bench  # noqa: E402
from closed_loop import BenchError  # noqa: E402
from model import blocks  # noqa: E402
from model.blocks import UI  # noqa: E402


# CODES AND WORDS


def test_gray_decode_every_code():
    for value in range(128):
        assert closed_loop.gray_to_binary(value ^ (value >> 1)) == value
    assert closed_loop.gray_to_binary(0b1000000) == 127
    with pytest.raises(BenchError):
        closed_loop.gray_to_binary(128)


def test_swap_exchanges_only_two_deserialisers():
    word = 0b0010_0010_0010_0010_0010  # deserialiser 1 high in every group
    swapped = closed_loop.swap_deserialisers(word, 1, 2)
    assert swapped == 0b0100_0100_0100_0100_0100
    assert closed_loop.swap_deserialisers(swapped, 2, 1) == word
    assert closed_loop.swap_deserialisers(0b1001_1001_1001_1001_1001, 1, 2) == 0b1001_1001_1001_1001_1001
    with pytest.raises(BenchError):
        closed_loop.swap_deserialisers(word, 1, 1)


def test_sign_magnitude_and_register_values():
    assert closed_loop.tap_value(0x85) == -5 and closed_loop.tap_value(0x05) == 5
    assert closed_loop.signed16(0xFBE7) == -1049 and closed_loop.signed16(0x0419) == 1049


# PHASE STATISTICS


def test_circular_mean_across_the_wrap():
    phases = np.array([0.49, -0.49, 0.47, -0.47]) * UI
    mean = closed_loop.circular_mean(phases)
    assert abs(closed_loop.phase_difference(mean, 0.5 * UI)) < 1e-15
    assert closed_loop.circular_mean(np.array([10e-12, 30e-12])) == pytest.approx(20e-12, abs=1e-16)
    assert closed_loop.phase_difference(0.1 * UI, 0.9 * UI) == pytest.approx(0.2 * UI)
    with pytest.raises(BenchError):
        closed_loop.circular_mean([])


def test_best_phase_balances_worst_left_and_right():
    settled, best = closed_loop.best_phase_margin([100e-12, 80e-12], [200e-12, 260e-12])
    assert settled == pytest.approx(80e-12) and best == pytest.approx(140e-12)
    # the same in the other order, and with the sides mirrored
    assert closed_loop.best_phase_margin([80e-12, 100e-12], [260e-12, 200e-12]) == (settled, best)
    assert closed_loop.best_phase_margin([200e-12, 260e-12], [100e-12, 80e-12]) == (settled, best)
    with pytest.raises(BenchError):
        closed_loop.best_phase_margin([1e-12], [float("nan")])
    with pytest.raises(BenchError):
        closed_loop.best_phase_margin([], [])


# MODEL TAPS


def test_fixed_point_nulls_a_known_post_cursor():
    # A triangle pulse of 100 mV with 30 mV one UI later and unit linear taps: post must reach -0.3 of main.
    step = 0.5e-12
    time = np.arange(0, 16e-9, step)
    centre = 4e-9

    def triangle(at, height):
        return height * np.clip(1 - np.abs(time - at) / (UI / 2), 0, 1)

    quiet = 1e-7
    figures = blocks.synthetic(time=time, channel=triangle(centre, 0.1) + triangle(centre + UI, 0.03),
                               fext=np.zeros(time.size), ctle_step=[1.0, 1.0], th_gain=1.0, th_bandwidth=1e13,
                               taps=blocks.linear_taps(gains=(1.0, 1.0, 1.0)), th_noise=quiet, ctle_noise=quiet,
                               summer_noise=quiet, slicer_noise=0.5e-3)
    codes = {"tap_pre": 0, "tap_main": 127, "tap_post": 0}
    pre, post = closed_loop.sign_sign_fixed_point(figures, codes, centre)
    assert abs(pre) <= 1
    assert abs(post + 38) <= 1
    # a pre-cursor instead is nulled by pre, not by post
    figures = blocks.synthetic(time=time, channel=triangle(centre, 0.1) + triangle(centre - UI, 0.03),
                               fext=np.zeros(time.size), ctle_step=[1.0, 1.0], th_gain=1.0, th_bandwidth=1e13,
                               taps=blocks.linear_taps(gains=(1.0, 1.0, 1.0)), th_noise=quiet, ctle_noise=quiet,
                               summer_noise=quiet, slicer_noise=0.5e-3)
    pre, post = closed_loop.sign_sign_fixed_point(figures, codes, centre)
    assert abs(pre + 38) <= 1 and abs(post) <= 1


def test_line_loss_at_nyquist():
    for share in (1.0, 0.5):
        response = closed_loop.line_response(np.array([625e6]), share)
        assert 20 * np.log10(abs(response[0])) == pytest.approx(-16.0, abs=1e-9)
    step = closed_loop.ctle_step(np.array([0.0, 1e-6]))
    assert step[0] == pytest.approx(0.0, abs=1e-12) and step[1] == pytest.approx(1.0)


# TALLY


def lines(*entries):
    return [json.dumps(entry) for entry in entries]


def test_tally_counts_failed_checks_and_missing_cases():
    expected = ("one", "two", "three")
    results = lines({"case": "one", "checks": [{"label": "a", "passed": True, "figure": "1"},
                                                {"label": "b", "passed": False, "figure": "2"}]},
                    {"case": "two", "checks": [{"label": "c", "passed": True, "figure": "3"}]})
    failures, cases, report = logic_bench.tally(results, expected)
    assert (failures, cases) == (2, 2)
    assert any("MISS three" in line for line in report) and any("MISS one: b" in line for line in report)
    failures, cases, _ = logic_bench.tally(list(reversed(results)), expected)
    assert (failures, cases) == (2, 2)


def test_tally_refuses_garbled_or_empty_results():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(["{not json"], ("one",))
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(lines({"case": "one", "checks": [{"label": "a", "passed": "yes", "figure": ""}]}), ("one",))
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tally(lines({"case": "four", "checks": []}), ("one",))
    failures, cases, _ = logic_bench.tally(lines({"case": "one", "checks": []}), ("one",))
    assert (failures, cases) == (1, 1)
    assert logic_bench.tally([], ("one", "two"))[:2] == (2, 0)
