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
