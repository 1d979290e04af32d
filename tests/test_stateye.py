import math

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from lane import measure
from model import blocks, replay, sources, stateye
from model.blocks import UI
from model.plant import pi_code_for
from model.stateye import EyeError

STEP = 0.5e-12
SPAN = 16e-9
CENTRE = 4e-9
Q = -ndtri(1e-12)  # 7.034
QUIET = 1e-7  # V rms, the smallest noise a record may hold
CODES = {"tap_pre": 0, "tap_main": 127, "tap_post": 0}


def triangle(time, centre, amplitude, left, right):
    rise = np.clip(1 - (centre - time) / left, 0, 1)
    fall = np.clip(1 - (time - centre) / right, 0, 1)
    return amplitude * np.where(time < centre, rise, fall)


def record(channel, slicer_noise=QUIET, **changes):
    """Pulse straight to the hold capacitor, unit main tap, and only the slicer's noise."""
    time = np.arange(0, SPAN, STEP)
    figures = dict(time=time, channel=channel(time), fext=np.zeros(time.size), ctle_step=[1.0, 1.0],
                   th_gain=1.0, th_bandwidth=1e13, taps=blocks.linear_taps(gains=(1.0, 1.0, 1.0)),
                   th_noise=QUIET, ctle_noise=QUIET, summer_noise=QUIET, slicer_noise=slicer_noise)
    figures.update(changes)
    return blocks.synthetic(**figures)


def eye(figures, codes=CODES, **options):
    options = {"input_noise": 0.0, "jitter": 0.0, "near_bits": 5, **options}
    return stateye.StatEye(figures, codes, 0, **options)


# CURSORS


def test_single_pole_cursors():
    tau, amplitude = 300e-12, 0.2
    time = np.arange(0, 40e-9, 1e-12)
    start = 1e-9
    pulse = blocks.single_pole(time, start, tau, amplitude)
    k, p = stateye.cursors(time, pulse, start + UI)
    after = k >= 0
    expected = amplitude * (1 - math.exp(-UI / tau)) * np.exp(-k[after] * UI / tau)
    assert np.max(np.abs(p[after] - expected)) < 1e-6
    assert np.all(p[k < 0] == 0)
    assert p[k == 1][0] == pytest.approx(p[k == 0][0] * math.exp(-UI / tau), abs=1e-9)


def test_track_and_hold_bandwidth_adds_its_pole():
    tau, bandwidth = 300e-12, 1.5e9
    track = 1 / (2 * math.pi * bandwidth)
    start = sources.offset()
    figures = blocks.synthetic(tau=tau, amplitude=0.2, step=0.1e-12, span=20e-9, th_gain=0.9, th_bandwidth=bandwidth)

    def step(t):
        t = np.maximum(t, 0)
        return 1 - (tau * np.exp(-t / tau) - track * np.exp(-t / track)) / (tau - track)

    t = figures.time - start
    expected = 0.9 * 0.2 * (step(t) - step(t - UI)) * (t > 0)
    assert np.max(np.abs(figures.held_pulses[0] - expected)) < 1e-6
    assert np.max(np.abs(figures.held_pulses[0] - 0.9 * figures.channel)) > 1e-2


# GAUSSIAN EYE


def test_gaussian_eye_contour_at_known_q():
    amplitude, sigma = 0.1, 0.1 / Q
    figures = record(lambda t: triangle(t, CENTRE, amplitude, UI / 2, UI / 2), slicer_noise=sigma)
    statistical = eye(figures)
    assert statistical.noise == pytest.approx(sigma, rel=1e-6)
    assert statistical.ber(CENTRE) == pytest.approx(1e-12, rel=1e-3)
    # at the edge of a 1e-6 eye the far level adds nothing, so the contour lies at Phi^-1(2e-6)
    assert statistical.height(CENTRE, 1e-6) == pytest.approx(2 * (amplitude + sigma * ndtri(2e-6)), abs=3e-5)
    assert statistical.height(CENTRE - 50e-12, 1e-6) == pytest.approx(
        2 * (amplitude * (1 - 100e-12 / UI) + sigma * ndtri(2e-6)), abs=3e-5)
    assert eye(record(lambda t: triangle(t, CENTRE, amplitude, UI / 2, UI / 2), slicer_noise=sigma / 2)).height(
        CENTRE, 1e-6) == pytest.approx(2 * (amplitude + sigma / 2 * ndtri(2e-6)), abs=3e-5)


def test_eye_height_uses_the_measured_transfer():
    amplitude = 0.3
    figures = record(lambda t: triangle(t, CENTRE, amplitude, UI / 2, UI / 2), taps=blocks.compressive_taps())
    height = eye(figures).height(CENTRE)
    assert height == pytest.approx(2 * 1.64 * 0.24 * math.tanh(amplitude / 0.24), abs=1e-4)
    assert height < 0.75 * 2 * 1.64 * amplitude


def test_crosstalk_closes_the_eye_by_its_cursor():
    amplitude, crosstalk = 0.1, 0.01
    figures = record(lambda t: triangle(t, CENTRE, amplitude, UI / 2, UI / 2),
                     fext=triangle(np.arange(0, SPAN, STEP), CENTRE, crosstalk, UI / 2, UI / 2))
    assert eye(figures).height(CENTRE) == pytest.approx(2 * (amplitude - crosstalk), abs=3e-5)
    assert eye(figures, aggressor=False).height(CENTRE) == pytest.approx(2 * amplitude, abs=3e-5)


def two_cursors(offset, main=0.1, other=0.04):
    return lambda t: triangle(t, CENTRE, main, UI / 2, UI / 2) + triangle(t, CENTRE + offset, other, UI / 2, UI / 2)


def test_post_tap_takes_the_post_cursor():
    # a pulse p(t) with p(phase + UI) = B is bit n-1's share of sample n
    figures = record(two_cursors(UI))
    weight = round(127 * 0.4)
    post = {"tap_pre": 0, "tap_main": 127, "tap_post": 0x80 | weight}
    residue = 0.04 - weight / 127 * 0.1
    expected = 2 * (0.1 - abs(residue) - weight / 127 * 0.04)
    assert eye(figures, post).height(CENTRE) == pytest.approx(expected, abs=3e-5)
    assert eye(figures).height(CENTRE) == pytest.approx(2 * (0.1 - 0.04), abs=3e-5)
    wrong = {"tap_pre": 0x80 | weight, "tap_main": 127, "tap_post": 0}
    assert eye(figures, wrong).height(CENTRE) < expected - 0.05


def test_pre_tap_takes_the_pre_cursor():
    figures = record(two_cursors(-UI))
    weight = round(127 * 0.4)
    pre = {"tap_pre": 0x80 | weight, "tap_main": 127, "tap_post": 0}
    expected = 2 * (0.1 - abs(0.04 - weight / 127 * 0.1) - weight / 127 * 0.04)
    assert eye(figures, pre).height(CENTRE) == pytest.approx(expected, abs=3e-5)


# HORIZONTAL MARGIN


def symmetric(sigma, **changes):
    return record(lambda t: triangle(t, CENTRE, 0.1, UI / 2, UI / 2), slicer_noise=sigma, **changes)


def test_horizontal_margin_known_answer_and_noise_doubling():
    sigma = 2e-3
    single = stateye.margins(eye(symmetric(sigma)), ([CENTRE], [1]))
    double = stateye.margins(eye(symmetric(2 * sigma)), ([CENTRE], [1]))
    expected = UI / 2 * (1 - Q * sigma / 0.1)
    assert single == pytest.approx((expected, expected), abs=0.5e-12)
    loss = UI / 2 * Q * sigma / 0.1
    assert double[0] == pytest.approx(expected - loss, abs=0.5e-12)
    assert double[1] == pytest.approx(expected - loss, abs=0.5e-12)


def test_jitter_acts_through_the_slope_of_each_edge():
    sigma, jitter = 2e-3, 5e-12
    left_width, right_width = 0.3 * UI, 0.5 * UI
    figures = record(lambda t: triangle(t, CENTRE, 0.1, left_width, right_width), slicer_noise=sigma)

    def expected(width, jitter):
        total = math.hypot(sigma, jitter * 0.1 / width)
        return width * (1 - Q * total / 0.1)

    left, right = stateye.margins(eye(figures, jitter=jitter), ([CENTRE], [1]))
    assert left == pytest.approx(expected(left_width, jitter), abs=0.5e-12)
    assert right == pytest.approx(expected(right_width, jitter), abs=0.5e-12)
    left2, right2 = stateye.margins(eye(figures, jitter=2 * jitter), ([CENTRE], [1]))
    assert left2 == pytest.approx(expected(left_width, 2 * jitter), abs=0.5e-12)
    assert right2 == pytest.approx(expected(right_width, 2 * jitter), abs=0.5e-12)

    mirrored = record(lambda t: triangle(t, CENTRE, 0.1, right_width, left_width), slicer_noise=sigma)
    assert stateye.margins(eye(mirrored, jitter=jitter), ([CENTRE], [1])) == pytest.approx((right, left), abs=0.5e-12)


def test_locked_phase_histogram_moves_and_widens():
    sigma = 2e-3
    statistical = eye(symmetric(sigma))
    base = UI / 2 * (1 - Q * sigma / 0.1)
    late = stateye.margins(statistical, ([CENTRE + 10e-12], [1]))
    early = stateye.margins(statistical, ([CENTRE - 10e-12], [1]))
    assert late == pytest.approx((base + 10e-12, base - 10e-12), abs=0.5e-12)
    assert early == pytest.approx((base - 10e-12, base + 10e-12), abs=0.5e-12)

    spread = 20e-12
    wide = stateye.margins(statistical, ([CENTRE - spread, CENTRE + spread], [3, 3]))
    edge = UI / 2 * (1 + sigma * ndtri(2e-12) / 0.1) - spread
    assert wide == pytest.approx((edge, edge), abs=0.5e-12)


def test_hmargin_reports_the_worst_slicer_and_side():
    sigma = 2e-3
    figures = symmetric(sigma, clock_delay=UI * np.arange(1, 5) + np.array([0, 0, 12e-12, 0]))
    value, slicer, side, found = stateye.hmargin(figures, CODES, ([CENTRE], [1]), slicers=(0, 2),
                                                 input_noise=0.0, jitter=0.0, near_bits=5)
    base = UI / 2 * (1 - Q * sigma / 0.1)
    assert found[0] == pytest.approx((base, base), abs=0.5e-12)
    assert found[1] == pytest.approx((base + 12e-12, base - 12e-12), abs=0.5e-12)
    assert (slicer, side) == (2, "right")
    assert value == pytest.approx((base - 12e-12) / UI, abs=1e-3)


@pytest.mark.parametrize("margins, expected", [
    ([(3.0, 5.0), (4.0, 2.0)], (2.0, 1, "right")),
    ([(4.0, 2.0), (3.0, 5.0)], (2.0, 0, "right")),
    ([(2.0, 4.0), (5.0, 3.0)], (2.0, 0, "left")),
    ([(5.0, 3.0), (2.0, 4.0)], (2.0, 1, "left")),
])
def test_worst_pick_in_both_orders(margins, expected):
    assert stateye.worst(margins) == expected


def test_worst_pick_refuses_garbled_margins():
    with pytest.raises(EyeError):
        stateye.worst([])
    with pytest.raises(EyeError):
        stateye.worst([(1.0, math.nan)])


@pytest.mark.parametrize("histogram", [
    ([], []),
    ([CENTRE], [0]),
    ([CENTRE, CENTRE + 1e-12], [1]),
    ([CENTRE, math.nan], [1, 1]),
    ([CENTRE, CENTRE + 5e-9], [1, 1]),
    ([CENTRE], [-1]),
])
def test_garbled_histogram_fails(histogram):
    with pytest.raises(EyeError):
        stateye.margins(eye(symmetric(2e-3)), histogram)


def test_closed_eye_has_no_margin():
    statistical = eye(symmetric(0.1 / 5))
    assert statistical.height(CENTRE) == 0.0
    assert stateye.margins(statistical, ([CENTRE], [1])) == (0.0, 0.0)


def test_receiver_noise_adds_to_the_input_noise():
    figures = symmetric(0.8e-3, th_noise=0.4e-3, summer_noise=0.9e-3, ctle_noise=0.2e-3)
    statistical = eye(figures, input_noise=1e-3)
    assert statistical.noise == pytest.approx(math.sqrt(1e-6 + 0.04e-6 + 0.16e-6 + 0.81e-6 + 0.64e-6), rel=1e-6)
    assert ndtr(-Q) == pytest.approx(1e-12, rel=1e-3)


# REPLAY OF A LANE WINDOW


def lane_like(figures, codes, victim, aggressor, instants, first, count):
    """Summer outputs the slow way: every held sample summed bit by bit."""
    held_victim, held_aggressor = figures.held_pulses

    def held(t):
        total = figures.th_pedestal
        for bits, pulse in ((victim, held_victim), (aggressor, held_aggressor)):
            for j, bit in enumerate(bits):
                total += (2 * int(bit) - 1) * np.interp(t - j * UI, figures.time, pulse, left=0, right=0)
        return total

    peak = figures.time[np.argmax(held_victim)]
    out = []
    for k in range(4):
        values, labels = [], []
        for t in instants[k]:
            bit = int(round((t - peak) / UI))
            if first <= bit < first + count:
                values.append(figures.summer(codes, held(t + UI), held(t), held(t - UI)))
                labels.append(int(victim[bit]))
        out.append((np.array(values), np.array(labels)))
    return out


@pytest.fixture(scope="module")
def window():
    figures = record(lambda t: triangle(t, CENTRE, 0.1, UI / 2, UI / 2) + triangle(t, CENTRE + UI, 0.03, UI / 2, UI / 2),
                     fext=triangle(np.arange(0, SPAN, STEP), CENTRE + 200e-12, 0.004, UI / 2, UI / 2),
                     slicer_noise=0.8e-3, th_noise=0.4e-3, summer_noise=0.9e-3, ctle_noise=0.2e-3,
                     taps=blocks.compressive_taps(gains=(0.5, 1.64, 0.8)))
    codes = {"tap_pre": 0x80 | 5, "tap_main": 127, "tap_post": 0x80 | 30}
    victim, aggressor = sources.prbs7(200), sources.prbs15(200)
    instants = replay.instants_for(figures, pi_code_for(figures, CENTRE + 5e-12), 200)
    return figures, codes, victim, aggressor, instants


def test_replay_reads_zero_against_the_lane(window):
    figures, codes, victim, aggressor, instants = window
    lane = lane_like(figures, codes, victim, aggressor, instants, 40, 127)
    model = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127)
    for (lane_values, lane_bits), (model_values, model_bits) in zip(lane, model):
        assert np.array_equal(lane_bits, model_bits)
        assert np.allclose(lane_values, model_values, atol=1e-12)
    lane_eye, lane_slicer = measure.worst_eye(lane)
    model_eye, model_slicer = replay.eye_height(model)
    assert replay.agreement_pct(model_eye, lane_eye) < 1e-9
    assert model_slicer == lane_slicer
    labelled = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, labels=True)
    assert measure.lane_eye(labelled, victim, 40, 127)[:2] == (model_eye, model_slicer)

    noisy = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, noise=True,
                                  seed=3)
    held = math.hypot(1e-3, 0.2e-3, 0.4e-3)
    slopes = [figures.taps["pre"].slope(codes["tap_pre"], 0.0), figures.taps["main"].slope(127, 0.1),
              figures.taps["post"].slope(codes["tap_post"], 0.0)]
    expected = math.sqrt(sum((slope * held) ** 2 for slope in slopes) + 0.9e-3 ** 2)
    spread = np.concatenate([a - b for (a, _), (b, _) in zip(noisy, model)])
    assert np.std(spread) == pytest.approx(expected, rel=0.15)
    noisy_eye, _ = replay.eye_height(noisy)
    assert noisy_eye < lane_eye - expected / 4
    assert replay.agreement_pct(noisy_eye, lane_eye) > 0.2

    swapped = {**codes, "tap_pre": codes["tap_post"], "tap_post": codes["tap_pre"]}
    wrong, _ = replay.eye_height(replay.summer_outputs(figures, swapped, victim, aggressor, instants, first=40,
                                                       count=127))
    assert replay.agreement_pct(wrong, lane_eye) > 5


def test_replay_refuses_garbled_windows(window):
    figures, codes, victim, aggressor, instants = window
    with pytest.raises(replay.ReplayError):
        replay.summer_outputs(figures, codes, np.full(200, 2), aggressor, instants)
    with pytest.raises(replay.ReplayError):
        replay.summer_outputs(figures, codes, victim, aggressor, instants[:3])
    with pytest.raises(replay.ReplayError):
        replay.summer_outputs(figures, codes, victim, aggressor, instants, first=150, count=127)
    with pytest.raises(replay.ReplayError):
        replay.summer_outputs(figures, codes, victim, aggressor, [t[::-1] for t in instants])
    with pytest.raises(replay.ReplayError):
        replay.agreement_pct(0.1, 0.0)


def test_agreement_is_exact_and_catches_a_factor_of_two():
    assert replay.agreement_pct(0.21, 0.20) == pytest.approx(5.0)
    assert replay.agreement_pct(0.19, 0.20) == pytest.approx(5.0)
    assert replay.agreement_pct(0.40, 0.20) == pytest.approx(100.0)
    assert replay.agreement_pct(0.10, 0.20) == pytest.approx(50.0)
    assert replay.agreement_pct(0.20, 0.40) == pytest.approx(50.0)


def test_height_is_taken_at_the_data_threshold():
    trims = {**CODES, "trim_d0": 32, "trim_d1": 32, "trim_d2": 32, "trim_d3": 32, "trim_e": 32}
    inside = record(lambda t: triangle(t, CENTRE, 0.05, UI / 2, UI / 2), slicer_offset=[0.03, 0, 0, 0, 0])
    assert eye(inside, trims).threshold == pytest.approx(-0.03)
    assert eye(inside, trims).height(CENTRE) == pytest.approx(0.1, abs=3e-5)
    outside = record(lambda t: triangle(t, CENTRE, 0.05, UI / 2, UI / 2), slicer_offset=[0.06, 0, 0, 0, 0])
    assert eye(outside, trims).height(CENTRE) == 0.0
    assert eye(outside, trims).ber(CENTRE) == pytest.approx(0.5, abs=1e-6)
    assert eye(outside).height(CENTRE) == pytest.approx(0.1, abs=3e-5)


def test_replay_shift_moves_the_samples_and_keeps_the_labels(window):
    figures, codes, victim, aggressor, instants = window
    small = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, labels=True,
                                  shift=30e-12)
    moved = replay.summer_outputs(figures, codes, victim, aggressor, [t + 30e-12 for t in instants], first=40,
                                  count=127, labels=True)
    plain = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, labels=True)
    for (values, labels), (moved_values, moved_labels) in zip(small, moved):
        assert np.array_equal(labels, moved_labels)
        assert np.allclose(values, moved_values, atol=1e-12)
    late = replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, labels=True,
                                 shift=0.6 * UI)
    relabelled = replay.summer_outputs(figures, codes, victim, aggressor, [t + 0.6 * UI for t in instants], first=40,
                                       count=127, labels=True)
    for (values, labels), (_, plain_labels), (_, other_labels) in zip(late, plain, relabelled):
        assert np.array_equal(labels, plain_labels)
        assert not np.array_equal(labels, other_labels)
    assert not np.allclose(late[0][0], plain[0][0])
    with pytest.raises(replay.ReplayError):
        replay.summer_outputs(figures, codes, victim, aggressor, instants, first=40, count=127, shift=1.2 * UI)


def test_bathtub_worst_in_both_orders():
    low, high = np.array([1e-15, 1e-9, 0.2]), np.array([1e-12, 1e-14, 0.3])
    assert stateye.worst_ber([low, high]) == pytest.approx([1e-12, 1e-9, 0.3])
    assert stateye.worst_ber([high, low]) == pytest.approx([1e-12, 1e-9, 0.3])
    for garbled in ([], [[np.nan, 0.1]], [[0.1, 1.5]], [0.1, 0.2]):
        with pytest.raises(stateye.EyeError):
            stateye.worst_ber(garbled)


def test_bathtub_of_a_triangle_pulse():
    figures = record(lambda t: triangle(t, CENTRE, 0.05, UI / 2, UI / 2))
    phases = CENTRE + np.array([-380e-12, 0.0, 380e-12])
    curves, worst = stateye.bathtub(figures, CODES, phases, slicers=(0, 1))
    assert curves.shape == (2, 3)
    assert worst[1] < 1e-30
    assert worst[0] > 1e-12 and worst[2] > 1e-12
    assert worst == pytest.approx(curves.max(axis=0))
