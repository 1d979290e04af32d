import numpy as np
import pytest

from model import codes
from model.codes import CodeSearchError


def pulse_from_cursors(values, ui, peak):
    time = np.arange(0, 80 * ui, ui / 16)
    pulse = np.zeros_like(time)
    for k, value in values.items():
        pulse += value * np.clip(1 - np.abs(time - peak - k * ui) / ui, 0, None)
    return time, pulse


def test_settling_bits():
    assert codes.settling_bits([0.5, 0.01, 0.004, 0.0005, 0.0002], 0.001) == 3
    with pytest.raises(CodeSearchError):
        codes.settling_bits([0.5, 0.01, 0.004], 0.001)


def single_pole_pulse(ui, tau, amplitude, bits=400, per=40):
    time = np.arange(bits * per) * (ui / per)

    def rise(t):
        return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)

    return time, amplitude * (rise(time) - rise(time - ui))


def test_history_settling_bits_single_pole_known_answer():
    # All ones before bit 0: the sum telescopes to h(t) = A exp(-t / tau), t from the pulse's start,
    # with the peak at one UI. Under 1e-3 from bit n when A exp(-(n + 1/2) ui / tau) < 1e-3,
    # n > tau / ui ln(1000) - 1/2: 13.3 for tau = 2 ui.
    ui = 800e-12
    time, pulse = single_pole_pulse(ui, 2 * ui, 1.0)
    peak = ui
    assert codes.history_settling_bits(time, pulse, peak, ui, [1], 1e-3) == 14
    # A factor of 2 in the time constant: 4 * 6.9078 - 0.5 = 27.1.
    time, pulse = single_pole_pulse(ui, 4 * ui, 1.0)
    assert codes.history_settling_bits(time, pulse, peak, ui, [1], 1e-3) == 28
    # Alternating bits cancel most of the history, so the lane settles sooner.
    assert codes.history_settling_bits(time, pulse, peak, ui, [1, 0], 1e-3) < 28
    # A bound of half the limit: 4 * ln(2000) - 0.5 = 29.9.
    assert codes.history_settling_bits(time, pulse, peak, ui, [1], 1e-3, bound=5e-4) == 30


def test_history_settling_bits_rejects_garbled_inputs():
    ui = 800e-12
    time, pulse = single_pole_pulse(ui, 2 * ui, 1.0)
    with pytest.raises(CodeSearchError):
        codes.history_settling_bits(time, pulse, ui, ui, [1, 2], 1e-3)
    with pytest.raises(CodeSearchError):
        codes.history_settling_bits(time, pulse, ui, ui, [], 1e-3)
    garbled = pulse.copy()
    garbled[100] = np.nan
    with pytest.raises(CodeSearchError):
        codes.history_settling_bits(time, garbled, ui, ui, [1], 1e-3)
    # A record that ends before the tail dies away.
    time, pulse = single_pole_pulse(ui, 60 * ui, 1.0, bits=100)
    with pytest.raises(CodeSearchError):
        codes.history_settling_bits(time, pulse, ui, ui, [1], 1e-3)
    with pytest.raises(CodeSearchError):
        codes.history_settling_bits(time[::3], pulse[::3], ui, ui, [1], 1e-3)


def test_gray_code_steps_change_one_bit():
    for value in range(127):
        assert bin(codes.gray(value) ^ codes.gray(value + 1)).count("1") == 1
    assert codes.gray(64) == 0b1100000


def test_cursors_sample_the_pulse_a_ui_apart():
    ui = 800e-12
    time, pulse = pulse_from_cursors({-1: 0.1, 0: 1.0, 1: 0.5, 2: -0.2}, ui, 10 * ui)
    k, samples = codes.cursors(time, pulse, 10 * ui, ui, before=2, after=3)
    assert list(k) == [-2, -1, 0, 1, 2, 3]
    assert samples == pytest.approx([0.0, 0.1, 1.0, 0.5, -0.2, 0.0])
    with pytest.raises(CodeSearchError):
        codes.cursors(time, pulse, 0.5 * ui, ui, before=3)
