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


def test_zero_forcing_nulls_first_cursors():
    k = np.arange(-2, 4)
    p = np.array([0.0, 0.1, 1.0, 0.5, 0.0, 0.0])
    pre, post = codes.zero_forcing(k, p, 1.0)
    ky, y = codes.equalised_pulse(k, p, (pre, 1.0, post))
    assert y[ky == -1][0] == pytest.approx(0, abs=1e-12)
    assert y[ky == 1][0] == pytest.approx(0, abs=1e-12)
    assert pre < 0 and post < 0
    assert abs(post) > 4 * abs(pre)


def test_worst_case_eye_known_answer():
    assert codes.worst_case_eye([-1, 0, 1], [0.1, 1.0, -0.2]) == pytest.approx(1.4)
    with pytest.raises(CodeSearchError):
        codes.worst_case_eye([-1, 1], [0.1, 0.2])


def test_best_phase_lands_on_the_peak():
    ui = 800e-12
    time, pulse = pulse_from_cursors({0: 1.0, 1: 0.3, -1: 0.05}, ui, 5e-9)
    delays = np.arange(4e-9, 6e-9, 10e-12)
    delay, pre, post, eye = codes.best_phase(time, pulse, ui, 1.0, (0.5, 0.5), delays)
    assert delay == pytest.approx(5e-9, abs=20e-12)
    main = 1.0 + 0.3 * pre + 0.05 * post
    assert eye == pytest.approx(2.0 * (main - 0.3 * abs(post) - 0.05 * abs(pre)), rel=1e-3)
    assert -0.1 < pre < 0 and -0.5 <= post < -0.2


def test_settling_bits():
    assert codes.settling_bits([0.5, 0.01, 0.004, 0.0005, 0.0002], 0.001) == 3
    with pytest.raises(CodeSearchError):
        codes.settling_bits([0.5, 0.01, 0.004], 0.001)


def test_code_for_gain_and_sign():
    table = (np.array([0, 64, 127]), np.array([0.0, 0.8, 1.6]))
    assert codes.code_for_gain(-0.4, *table) == (32, 1)
    assert codes.code_for_gain(0.8, *table) == (64, 0)
    with pytest.raises(CodeSearchError):
        codes.code_for_gain(0.4, np.array([0, 64, 127]), np.array([0.0, 0.9, 0.8]))


def test_pi_code_modulo_ui():
    period = 3.2e-9
    steps = np.arange(0, 128, 16)
    instants = 1.0e-9 + steps * 25e-12
    code, error = codes.pi_code_for_delay(steps, instants % period, 1.3e-9, period)
    assert code % 32 == 12 and error == pytest.approx(0, abs=1e-15)
    code, _ = codes.pi_code_for_delay(steps, instants % period, 1.3e-9 + 800e-12 * 3, period)
    assert code % 32 == 12
    code, _ = codes.pi_code_for_delay(steps, instants % period, 1.3e-9 + 100e-12, period)
    assert code % 32 == 16
    with pytest.raises(CodeSearchError):
        codes.pi_code_for_delay(steps[::-1], instants, 1e-9, period)


def test_gray_code_steps_change_one_bit():
    for value in range(127):
        assert bin(codes.gray(value) ^ codes.gray(value + 1)).count("1") == 1
    assert codes.gray(64) == 0b1100000
