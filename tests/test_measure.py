import numpy as np
import pytest

from lane import measure
from lane.measure import MeasurementError


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


# EDGES
def test_rising_edge_of_a_ramp():
    time = np.linspace(0, 2e-9, 201)
    ramp = time / 1e-9
    assert measure.rising_edges(time, ramp, 1.0) == pytest.approx([1e-9])
    assert len(measure.rising_edges(time, 2.0 - ramp, 1.0)) == 0


def test_rising_edges_reject_garbled_input():
    with pytest.raises(MeasurementError):
        measure.rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.rising_edges([], [], 0.5)


# WORDS
def square_bits(time, values, period, delay):
    index = np.clip(((time - delay) // period).astype(int), 0, len(values) - 1)
    return np.asarray(values, dtype=float)[index] * 1.8


def test_words_read_between_clock_edges():
    time = np.arange(0, 80e-9, 10e-12)
    clock = 1.8 * ((time % 16e-9) >= 8e-9)
    first, second, third = [1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 0, 0]
    waves = [square_bits(time, [0, a, b, c], 16e-9, 8.5e-9)
             for a, b, c in zip(first, second, third)]
    _, rows = measure.words(time, waves, clock, 0.9)
    assert rows[1:4].tolist() == [first, second, third]


def test_the_last_word_is_read_half_a_period_after_its_edge():
    # Edges at 8, 24, 40 and 56 ns; the word captured at 56 ns is read at 64 ns.
    clock_period, values = 16e-9, [0, 1, 0, 1, 1]
    for stop, read in ((64.5e-9, 4), (63.5e-9, 3)):
        time = np.arange(0, stop, 10e-12)
        clock = 1.8 * ((time % clock_period) >= 8e-9)
        captures, rows = measure.words(time, [square_bits(time, values, clock_period, 8.5e-9)], clock, 0.9)
        assert len(rows) == read
        assert captures[-1] == pytest.approx(8e-9 + (read - 1) * clock_period, abs=20e-12)
        assert rows[:, 0].tolist() == values[:read]


def test_words_need_a_clock():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasurementError):
        measure.words(time, [np.zeros_like(time)], np.zeros_like(time), 0.9)
    with pytest.raises(MeasurementError):
        measure.words(time, [np.zeros(3)], 1.8 * ((time % 2e-9) > 1e-9), 0.9)


# SYNTHETIC LANE
UI = 800e-12
ORIGIN = 858e-12
DELAY = 3.05e-9
LEVEL = 0.9
FIRST, COUNT = 133, 127


def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def held(time, edges, values, before):
    """Each value held from before ahead of its edge until before ahead of the next one."""
    index = np.searchsorted(np.asarray(edges) - before, time, side="right") - 1
    out = np.zeros_like(time)
    inside = index >= 0
    out[inside] = np.asarray(values)[index[inside]]
    return out


class Lane:
    """Track pulses, slicer clocks, summer outputs and words of an ideal lane.

    Slice k takes the bits n with n - k = residue mod 4, samples bit n at
    ORIGIN + DELAY + n UI, and its slicer fires 2 UI later. Word j holds bits
    start + 20 j .. start + 20 j + 19 and is captured WORD_LATENCY after the
    decision of its bit 19.
    """

    def __init__(self, sent, residue=1, start=9, bits=330, word_errors=(), levels=None, capture_shift=0.0):
        self.time = np.arange(0, (bits + 12) * UI, 10e-12)
        self.sent = np.asarray(sent)
        instants = ORIGIN + DELAY + np.arange(bits) * UI
        self.trk, self.sck, self.summer = [], [], []
        for k in range(4):
            mine = np.arange(bits)[(np.arange(bits) - k) % 4 == residue]
            self.trk.append(square(self.time, instants[mine] - UI, UI))
            edges = instants[mine] + 2 * UI - 20e-12
            self.sck.append(square(self.time, edges, 2 * UI))
            values = levels[mine] if levels is not None else 0.1 * (2.0 * self.sent[mine] - 1.0)
            self.summer.append(held(self.time, edges, values, 0.4 * UI))
        starts = np.arange(start, bits - 20, 20)
        captures = instants[starts + 19] + 2 * UI - 20e-12 + measure.WORD_LATENCY + capture_shift
        self.wclk = square(self.time, captures, 9.6e-9)
        received = self.sent.copy()
        received[list(word_errors)] ^= 1
        rows = np.array([received[s:s + 20] for s in starts])
        self.words = [held(self.time, captures, 1.8 * rows[:, i], -0.3e-9) for i in range(20)]

    def slicer(self, k, clock=None):
        clock = k if clock is None else clock
        return measure.slicer_samples(self.time, self.summer[k], self.sck[clock], self.trk[k], LEVEL,
                                      ORIGIN, DELAY, UI)

    def compare(self, first=FIRST, count=COUNT):
        rows, starts = measure.timed_words(self.time, self.words, self.wclk, self.sck[3], self.trk[3], LEVEL,
                                           ORIGIN, DELAY, UI)
        return measure.compare_words(rows, starts, self.sent, first, count)


# BIT COMPARE
def test_falling_edge_of_a_ramp():
    time = np.linspace(0, 2e-9, 201)
    assert measure.falling_edges(time, 2.0 - time / 1e-9, 1.0) == pytest.approx([1e-9])
    assert len(measure.falling_edges(time, time / 1e-9, 1.0)) == 0


def test_bit_labels_round_to_the_due_bit():
    instants = ORIGIN + DELAY + np.array([0, 5, 9]) * UI + np.array([0.3, -0.3, 0.0]) * UI
    assert measure.bit_labels(instants, ORIGIN, DELAY, UI).tolist() == [0, 5, 9]
    assert measure.bit_labels(instants + UI, ORIGIN, DELAY, UI).tolist() == [1, 6, 10]


def test_compare_counts_errors_inside_the_window():
    sent = prbs7(340)
    window = np.arange(FIRST, FIRST + COUNT)
    flipped = window[::4][:32]
    lane = Lane(sent, word_errors=flipped)
    assert lane.compare() == (32, COUNT)


def test_compare_ignores_errors_outside_the_window():
    sent = prbs7(340)
    lane = Lane(sent, word_errors=[FIRST - 1, FIRST + COUNT])
    assert lane.compare() == (0, COUNT)


def test_compare_fails_on_a_record_one_word_short():
    sent = prbs7(340)
    lane = Lane(sent, bits=FIRST + COUNT + 20)
    with pytest.raises(MeasurementError):
        lane.compare()


def test_compare_counts_a_word_clock_one_period_late():
    sent = prbs7(340)
    errors, checked = Lane(sent, capture_shift=4 * UI).compare()
    assert checked == COUNT and errors > 40


def test_compare_rejects_garbled_input():
    sent = prbs7(340)
    with pytest.raises(MeasurementError):
        measure.compare_words(np.array([[0, 2, 1]]), np.array([0]), sent, 0, 3)
    with pytest.raises(MeasurementError):
        measure.compare_words(np.zeros((2, 20), dtype=int), np.array([0]), sent, 0, 20)
    with pytest.raises(MeasurementError):
        measure.compare_words(np.zeros((1, 20), dtype=int), np.array([0]), sent, 330, 20)


# SLICER SAMPLES
def test_eye_over_the_window_only_for_every_slicer():
    sent = prbs7(340)
    inside = (np.arange(340) >= FIRST) & (np.arange(340) < FIRST + COUNT)
    levels = np.where(inside, 0.02, 0.13) * (2.0 * sent - 1.0)
    lane = Lane(sent, levels=levels)
    per_slicer = [lane.slicer(k) for k in range(4)]
    height, _, heights = measure.lane_eye(per_slicer, sent, FIRST, COUNT)
    assert height == pytest.approx(0.04)
    assert heights == pytest.approx([0.04] * 4)


def test_lane_eye_names_the_worst_slicer_in_both_orders():
    sent = prbs7(340)
    for narrow in (0, 3):
        bits = np.arange(340)
        levels = np.where((bits - narrow) % 4 == 1, 0.02, 0.13) * (2.0 * sent - 1.0)
        lane = Lane(sent, levels=levels)
        height, worst, _ = measure.lane_eye([lane.slicer(k) for k in range(4)], sent, FIRST, COUNT)
        assert (height, worst) == (pytest.approx(0.04), narrow)


def test_eye_on_the_next_slicers_clock_fails():
    sent = prbs7(340)
    lane = Lane(sent)
    per_slicer = [lane.slicer(k, clock=(k + 1) % 4) for k in range(4)]
    with pytest.raises(MeasurementError):
        measure.lane_eye(per_slicer, sent, FIRST, COUNT)


def test_eye_on_the_opening_edge_of_the_track_pulse_fails():
    sent = prbs7(340)
    lane = Lane(sent)
    per_slicer = [measure.slicer_samples(lane.time, lane.summer[k], lane.sck[k], 1.8 - lane.trk[k], LEVEL,
                                         ORIGIN, DELAY, UI) for k in range(4)]
    with pytest.raises(MeasurementError):
        measure.lane_eye(per_slicer, sent, FIRST, COUNT)


def test_eye_with_swapped_slicers_fails():
    sent = prbs7(340)
    lane = Lane(sent)
    per_slicer = [lane.slicer(k) for k in (1, 0, 2, 3)]
    with pytest.raises(MeasurementError):
        measure.lane_eye(per_slicer, sent, FIRST, COUNT)


def test_eye_of_a_short_record_fails():
    sent = prbs7(340)
    lane = Lane(sent, bits=FIRST + COUNT - 2)
    with pytest.raises(MeasurementError):
        measure.lane_eye([lane.slicer(k) for k in range(4)], sent, FIRST, COUNT)


def test_labels_follow_a_late_sampling_delay():
    sent = prbs7(340)
    lane = Lane(sent)
    _, labels = lane.slicer(2)
    _, early = measure.slicer_samples(lane.time, lane.summer[2], lane.sck[2], lane.trk[2], LEVEL,
                                      ORIGIN, DELAY + UI, UI)
    assert (early == labels - 1).all()


# EYE HEIGHT
def test_eye_height_known_answer():
    values = [0.05, -0.04, 0.06, -0.03]
    bits = [1, 0, 1, 0]
    assert measure.eye_height(values, bits) == pytest.approx(0.08)
    assert measure.eye_height(values, [0, 1, 0, 1]) == pytest.approx(-0.1)


def test_worst_eye_in_both_orders():
    narrow = ([0.02, -0.01], [1, 0])
    wide = ([0.05, -0.05], [1, 0])
    assert measure.worst_eye([narrow, wide]) == (pytest.approx(0.03), 0)
    assert measure.worst_eye([wide, narrow]) == (pytest.approx(0.03), 1)


def test_eye_height_rejects_missing_levels():
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, np.nan], [1, 0])
    with pytest.raises(MeasurementError):
        measure.worst_eye([])


# ENERGY
def test_energy_known_answer():
    time = np.linspace(0, 200e-9, 2001)
    current = np.full_like(time, 10e-3)
    energy = measure.energy_pj_per_bit(time, current, 1.8, 50e-9, 150e-9, 125)
    assert energy == pytest.approx(14.4)


def test_energy_catches_a_window_shifted_by_one_word():
    # 10 mA for the 125 bits of the window and 20 mA outside it: a window one 20-bit word early or late
    # takes 20 bits at 20 mA and reads 16 % high.
    time = np.linspace(0, 200e-9, 20001)
    start, stop = 50e-9, 150e-9
    current = np.where((time >= start) & (time <= stop), 10e-3, 20e-3)
    word = 20 * 0.8e-9
    assert measure.energy_pj_per_bit(time, current, 1.8, start, stop, 125) == pytest.approx(14.4, rel=1e-3)
    for shift in (-word, word):
        shifted = measure.energy_pj_per_bit(time, current, 1.8, start + shift, stop + shift, 125)
        assert shifted == pytest.approx(14.4 * (105 + 2 * 20) / 125, rel=1e-3)


def test_window_times_span_the_whole_window():
    start, stop = measure.window_times(ORIGIN, FIRST, COUNT, UI)
    assert start == pytest.approx(ORIGIN + FIRST * UI)
    assert stop - start == pytest.approx(COUNT * UI)
    with pytest.raises(MeasurementError):
        measure.window_times(ORIGIN, FIRST, 0, UI)


def test_mean_delay_of_labelled_instants():
    labels = np.array([4, 5, 6])
    instants = ORIGIN + labels * UI + np.array([3.0e-9, 3.1e-9, 3.2e-9])
    assert measure.mean_delay(instants, labels, ORIGIN, UI) == pytest.approx(3.1e-9)
    with pytest.raises(MeasurementError):
        measure.mean_delay([], [], ORIGIN, UI)


def test_energy_rejects_sign_and_window():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, -np.full_like(time, 1e-3), 1.8, 0, 100e-9, 125)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, np.full_like(time, 1e-3), 1.8, 0, 300e-9, 125)


# NRZ WAVE
def nrz(bits, ui, edge, shift, time):
    levels = 2.0 * np.asarray(bits) - 1.0
    index = np.floor((time - shift) / ui).astype(int)
    wave = np.empty_like(time)
    for k, t in enumerate(time):
        n = index[k]
        into = t - shift - n * ui
        current = levels[min(max(n, 0), len(bits) - 1)]
        previous = levels[min(max(n - 1, 0), len(bits) - 1)]
        if into < edge / 2:
            ramp = 0.5 + into / edge
            wave[k] = previous + (current - previous) * ramp
        elif into > ui - edge / 2:
            following = levels[min(max(n + 1, 0), len(bits) - 1)]
            ramp = (into - (ui - edge / 2)) / edge
            wave[k] = current + (following - current) * ramp
        else:
            wave[k] = current
    return wave


# HELD-SAMPLE EYE
def held_lane(delay=0.0, gain=1.0, offset=0.0, lag=0):
    """T/H input, sampling instants at each bit's middle, and held samples through a known aperture."""
    ui = 800e-12
    bits = prbs7(127)
    time = np.arange(-2 * ui, 131 * ui, 5e-12)
    wave = nrz(np.concatenate([bits[:1]] * lag + [bits]), ui, 400e-12, 0.0, time)
    instants = np.arange(127) * ui + 400e-12
    held = gain * np.interp(instants - delay, time, wave) + offset
    return time, wave, bits, instants, held


@pytest.mark.parametrize("delay", [17e-12, -23e-12])
def test_aperture_fit_finds_gain_delay_and_offset(delay):
    time, wave, _, instants, _ = held_lane()
    # samples on the edges, where the delay shows
    instants = instants + 380e-12
    held = 0.88 * np.interp(instants - delay, time, wave) + 0.012
    gain, found, offset, residual = measure.aperture_fit(time, wave, instants[:-2], held[:-2])
    assert gain == pytest.approx(0.88, rel=1e-3)
    assert found == pytest.approx(delay, abs=0.3e-12)
    assert offset == pytest.approx(0.012, abs=1e-4)
    assert residual < 1e-3


def test_aperture_fit_rejects_garbled_input():
    time, wave, _, instants, held = held_lane()
    with pytest.raises(MeasurementError):
        measure.aperture_fit(time, wave, instants[:5], held[:5])
    with pytest.raises(MeasurementError):
        measure.aperture_fit(time, wave, instants[2:-2], held[2:-1])
    with pytest.raises(MeasurementError):
        measure.aperture_fit(time, wave, instants[2:-2], np.full(123, np.nan))
    with pytest.raises(MeasurementError):
        measure.aperture_fit(time, wave, instants[2:-2] + 380e-12, held[2:-2] * 0 - wave.max(), span=5e-12)


def test_aperture_fit_fails_beyond_its_search():
    time, wave, _, instants, _ = held_lane()
    instants = instants[:-2] + 380e-12
    held = np.interp(instants - 60e-12, time, wave)
    with pytest.raises(MeasurementError):
        measure.aperture_fit(time, wave, instants, held, span=30e-12)


def main_only(pre, main, post):
    return main


def test_held_eye_edges_follow_the_aperture_delay():
    time, wave, bits, instants, _ = held_lane()
    labels = np.arange(127)
    shifts = np.arange(-600e-12, 800e-12, 5e-12)
    heights = measure.held_eye(time, wave, instants, labels, (1.0, 0.0, 0.0), main_only, bits, 2, 120, shifts)
    left, right = measure.open_range(shifts, heights)
    assert left == pytest.approx(-400e-12, abs=3e-12)
    assert right == pytest.approx(400e-12, abs=3e-12)
    assert heights.max() == pytest.approx(2.0, abs=1e-6)
    heights = measure.held_eye(time, wave, instants, labels, (0.5, 100e-12, 0.0), main_only, bits, 2, 120, shifts)
    left, right = measure.open_range(shifts, heights)
    assert (left, right) == pytest.approx((-300e-12, 500e-12), abs=3e-12)
    assert heights.max() == pytest.approx(1.0, abs=1e-6)


def test_held_eye_gives_the_summer_pre_main_post_in_order():
    time, wave, bits, instants, _ = held_lane(lag=1)
    labels = np.arange(127)
    shifts = np.arange(-300e-12, 300e-12, 20e-12)
    # the wave carries bit n one UI late, so the pre sample holds bit n
    opened = measure.held_eye(time, wave, instants, labels, (1, 0, 0), lambda pre, main, post: pre, bits, 2, 120,
                              shifts)
    assert opened.max() == pytest.approx(2.0, abs=1e-6)
    for summer in (main_only, lambda pre, main, post: post):
        closed = measure.held_eye(time, wave, instants, labels, (1, 0, 0), summer, bits, 2, 120, shifts)
        assert closed.max() < 0


def test_held_eye_needs_every_bit_of_the_window_once():
    time, wave, bits, instants, _ = held_lane()
    labels = np.arange(127)
    shifts = np.arange(-100e-12, 100e-12, 20e-12)
    with pytest.raises(MeasurementError):
        measure.held_eye(time, wave, instants[:100], labels[:100], (1, 0, 0), main_only, bits, 2, 120, shifts)
    twice = labels.copy()
    twice[50] = 49
    with pytest.raises(MeasurementError):
        measure.held_eye(time, wave, instants, twice, (1, 0, 0), main_only, bits, 2, 120, shifts)
    with pytest.raises(MeasurementError):
        measure.held_eye(time, wave, instants, labels, (1, 0, 0), main_only, bits, 0, 120, shifts)


def test_open_range_rejects_an_eye_open_at_the_sweep_end():
    with pytest.raises(MeasurementError):
        measure.open_range([0, 1, 2, 3], [1.0, 2.0, 1.0, -1.0])
    with pytest.raises(MeasurementError):
        measure.open_range([0, 1, 2, 3], [-1.0, -2.0, -1.0, -1.0])
    assert measure.open_range([0, 1, 2, 3, 4], [-1.0, 1.0, 2.0, 1.0, -1.0]) == pytest.approx((0.5, 3.5))


def test_edge_errors_worst_in_both_orders():
    assert measure.edge_errors((-300e-12, 250e-12), (-310e-12, 200e-12)) == pytest.approx((10e-12, 50e-12, 50e-12))
    assert measure.edge_errors((-340e-12, 205e-12), (-310e-12, 200e-12)) == pytest.approx((-30e-12, 5e-12, 30e-12))
    with pytest.raises(MeasurementError):
        measure.edge_errors((250e-12, -300e-12), (-310e-12, 200e-12))
    with pytest.raises(MeasurementError):
        measure.edge_errors((np.nan, 1e-12), (-310e-12, 200e-12))


def test_instant_errors_per_slice_and_worst_in_both_orders():
    period = 3.2e-9
    measured = [np.arange(10) * period + k * 800e-12 for k in range(4)]
    predicted = [m + shift for m, shift in zip(measured, (5e-12, -30e-12, 12e-12, 0.0))]
    means, worst = measure.instant_errors(measured, predicted, period)
    assert means == pytest.approx([5e-12, -30e-12, 12e-12, 0.0])
    assert worst == 1
    predicted = [m + shift for m, shift in zip(measured, (-5e-12, 3e-12, 40e-12, 0.0))]
    assert measure.instant_errors(measured, predicted, period)[1] == 2
    with pytest.raises(MeasurementError):
        measure.instant_errors(measured, [m + 900e-12 for m in measured], period)
    with pytest.raises(MeasurementError):
        measure.instant_errors(measured[:3], predicted, period)


def test_held_eye_takes_the_worst_slicer():
    time, wave, bits, instants, _ = held_lane()
    labels = np.arange(127)
    groups = labels % 4

    def summer(pre, main, post):
        # the slicer of bits 2, 6, 10 ... sits 1.5 above the others
        return main + 1.5 * (np.arange(main.size) % 4 == 0)

    shifts = np.array([0.0])
    assert measure.held_eye(time, wave, instants, labels, (1, 0, 0), summer, bits, 2, 120, shifts, groups) \
        == pytest.approx([2.0])
    assert measure.held_eye(time, wave, instants, labels, (1, 0, 0), summer, bits, 2, 120, shifts) \
        == pytest.approx([0.5])
    for late, later in ((1, 3), (3, 1)):
        skew = np.select([groups == late, groups == later], [250e-12, 300e-12], 0.0)
        heights = measure.held_eye(time, wave, instants + skew, labels, (1, 0, 0), summer, bits, 2, 120, shifts,
                                   groups)
        assert heights == pytest.approx([1.0])
    with pytest.raises(MeasurementError):
        measure.held_eye(time, wave, instants, labels, (1, 0, 0), summer, bits, 2, 120, shifts, groups[:-1])
