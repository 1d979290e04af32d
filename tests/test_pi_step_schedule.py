import os
import re

import pytest

DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "pi_step.sp")
PERIOD = 3.2
CASES = [3, 7, 15, 31, 63, 95, 127]


def gray_to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def read_bits():
    text = open(DECK).read()
    bits = {}
    for match in re.finditer(r"^vg(\d) sg\d 0 pwl\((.*)\)$", text, re.M):
        points = [(float(time), level.strip("{}")) for time, level in re.findall(r"([0-9.]+)n (\{[^}]*\})", match.group(2))]
        bits[int(match.group(1))] = points
    assert sorted(bits) == list(range(7))
    return bits


def code_events():
    # Each ramp is 100 ps, and its middle is the instant of the bit move.
    moves = []
    start = 0
    for bit, points in read_bits().items():
        high = points[0][1] == "vdd"
        start |= high << bit
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                moves.append(((t0 + t1) / 2, bit))
    moves.sort()
    events = []
    gray = start
    for time, bit in moves:
        gray ^= 1 << bit
        if events and time - events[-1][0] < 0.5:
            events[-1] = (events[-1][0], gray_to_binary(gray), events[-1][2])
        else:
            events.append((time, gray_to_binary(gray), bit))
    return gray_to_binary(start), events


def deck_up(case):
    # the up instant as the deck's control block computes it
    return 24 + case * 38 + case * PERIOD / 7 - PERIOD * (2 * case - (case > 4) * (case - 4))


def test_codes_run_through_every_case_in_order():
    first, events = code_events()
    assert first == CASES[0]
    codes = [code for _, code, _ in events]
    expected = []
    for case, code in enumerate(CASES):
        if case:
            expected.append(code)
        expected += [(code + 1) % 128, code]
    assert codes == expected


def test_steps_keep_their_place_against_the_clocks():
    # The cases were first 38 ns plus a seventh of a period apart from 30.4 ns on, and the
    # schedule may only move them by whole periods.
    _, events = code_events()
    steps = [event for event in events if event[1] in [(code + 1) % 128 for code in CASES]]
    assert len(steps) == len(CASES)
    for case, (time, _, bit) in enumerate(steps):
        first_place = 30.4 + case * 38 + case * PERIOD / 7 + bit * 0.05 + 0.05
        shift = first_place - time
        # the deck gives its instants to 1 ps
        assert shift == pytest.approx(PERIOD * round(shift / PERIOD), abs=1e-3)
        assert time == pytest.approx(deck_up(case) + bit * 0.05 + 0.05, abs=1e-3)


def test_every_load_lands_between_the_windows():
    # A load may come just before a window closes, since the cells take it two periods later.
    _, events = code_events()
    loads = [time for time, code, _ in events[2:] if code in CASES[1:]][::2]
    for case, load in enumerate(loads):
        close = deck_up(case) + 8 + case * 0.29 + 9.6
        opening = deck_up(case + 1) - 1.6
        assert close - 0.5 < load < opening - 10
