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


def test_words_need_a_clock():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasurementError):
        measure.words(time, [np.zeros_like(time)], np.zeros_like(time), 0.9)
    with pytest.raises(MeasurementError):
        measure.words(time, [np.zeros(3)], 1.8 * ((time % 2e-9) > 1e-9), 0.9)


# ALIGNMENT AND BIT COMPARE
def test_align_finds_lag_and_errors():
    sent = prbs7(400)
    received = sent[37:37 + 300].copy()
    received[[120, 200]] ^= 1
    errors, checked, lag = measure.align(received, sent, first=100, count=200)
    assert (errors, checked, lag) == (2, 200, 37)


def test_align_counts_an_inverted_or_swapped_stream():
    sent = prbs7(400)
    received = 1 - sent[10:310]
    errors, _, _ = measure.align(received, sent, first=50, count=254)
    assert errors > 80
    swapped = sent[10:310].copy()
    pairs = swapped.reshape(-1, 2)
    swapped = pairs[:, ::-1].reshape(-1)
    errors, _, _ = measure.align(swapped, sent, first=50, count=254)
    assert errors > 40


def test_align_rejects_bad_input():
    sent = prbs7(200)
    with pytest.raises(MeasurementError):
        measure.align([], sent)
    with pytest.raises(MeasurementError):
        measure.align([0, 2, 1], sent)
    with pytest.raises(MeasurementError):
        measure.align(sent[:50], sent, first=0, count=127)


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


def test_energy_rejects_sign_and_window():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, -np.full_like(time, 1e-3), 1.8, 0, 100e-9, 125)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, np.full_like(time, 1e-3), 1.8, 0, 300e-9, 125)


# EQUALISER AND EYE CENTRE
def test_equalised_taps_in_order():
    y = measure.equalised([0, 0, 1, 0, 0], (-0.1, 1.0, -0.2))
    assert y == pytest.approx([-0.1, 1.0, -0.2])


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


def test_eye_centre_follows_the_waveform():
    ui = 800e-12
    bits = prbs7(127)
    time = np.arange(0, 127 * ui, 5e-12)
    delays = np.arange(0, 1.5 * ui, 10e-12)
    wave = nrz(bits, ui, 400e-12, 0.0, time)
    centre, height = measure.eye_centre(time, wave, ui, bits, (0, 1, 0), delays)
    assert centre == pytest.approx(400e-12, abs=10e-12)
    assert height == pytest.approx(2.0, abs=0.05)
    late = nrz(bits, ui, 400e-12, 100e-12, time)
    centre, _ = measure.eye_centre(time, late, ui, bits, (0, 1, 0), delays)
    assert centre == pytest.approx(500e-12, abs=10e-12)


def test_eye_centre_of_a_closed_eye_fails():
    ui = 800e-12
    bits = prbs7(127)
    time = np.arange(0, 127 * ui, 5e-12)
    wave = nrz(1 - bits, ui, 400e-12, 0.0, time)
    with pytest.raises(MeasurementError):
        measure.eye_centre(time, wave, ui, bits, (0, 1, 0), np.arange(0, ui, 20e-12))
