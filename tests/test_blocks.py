import json
import math

import numpy as np
import pytest

from model import blocks, channel, sources
from model.blocks import UI, BlockError


@pytest.fixture(scope="module")
def record():
    return blocks.synthetic()


@pytest.fixture(scope="module")
def figures(record):
    return record.to_dict()


def changed(figures, **changes):
    return blocks.Blocks.from_dict({**figures, **changes})


# LOADING


def test_round_trip(record, tmp_path):
    path = tmp_path / "tt.json"
    blocks.save(record, path)
    again = blocks.load(path)
    assert np.array_equal(again.channel, record.channel)
    assert np.array_equal(again.taps["main"].outputs, record.taps["main"].outputs)
    assert again.trim_step == record.trim_step


@pytest.mark.parametrize("name", blocks.Blocks.FIELDS)
def test_missing_figure_fails(figures, name):
    broken = dict(figures)
    del broken[name]
    with pytest.raises(BlockError, match=name):
        blocks.Blocks.from_dict(broken)


def test_missing_front_end_fails(figures):
    with pytest.raises(BlockError, match="ctle_step or front_end"):
        changed(figures, ctle_step=None)
    with pytest.raises(BlockError, match="together"):
        changed(figures, front_end=figures["channel"])


def garble(values, where, value):
    values = np.array(values, dtype=float)
    values.flat[where] = value
    return values.tolist()


@pytest.mark.parametrize("name, make", [
    ("channel", lambda f: garble(f["channel"], 900, math.nan)),
    ("channel", lambda f: (1e3 * np.array(f["channel"])).tolist()),
    ("channel", lambda f: f["channel"][:-1]),
    ("time", lambda f: (1e12 * np.array(f["time"])).tolist()),
    ("time", lambda f: garble(f["time"], 10, f["time"][12])),
    ("fext", lambda f: (100 * np.array(f["fext"])).tolist()),
    ("th_noise", lambda f: 0.3),
    ("th_noise", lambda f: math.nan),
    ("th_noise", lambda f: "0.3m"),
    ("th_gain", lambda f: 877),
    ("th_bandwidth", lambda f: 1.84),
    ("th_feedthrough", lambda f: -51.6),
    ("slicer_noise", lambda f: 0.8),
    ("trim_step", lambda f: 2.4),
    ("summer_noise", lambda f: 0.92),
    ("ctle_noise", lambda f: 181.0),
    ("slicer_offset", lambda f: [0.0] * 4),
    ("slicer_offset", lambda f: [60.0] * 5),
    ("pi_phase", lambda f: f["pi_phase"][:127]),
    ("pi_phase", lambda f: garble(f["pi_phase"], 40, f["pi_phase"][38])),
    ("pi_phase", lambda f: (1e12 * np.array(f["pi_phase"])).tolist()),
    ("pi_phase", lambda f: (1e-3 * np.array(f["pi_phase"])).tolist()),
    ("clock_delay", lambda f: [f["clock_delay"][k] for k in (0, 2, 1, 3)]),
    ("clock_delay", lambda f: f["clock_delay"][:3]),
    ("threshold_volts", lambda f: [0.0, 131.0, 225.0]),
    ("threshold_volts", lambda f: [0.0, 0.225, 0.131]),
    ("kick_offset", lambda f: -260.0),
    ("ctle_step", lambda f: [1000.0, 1000.0]),
])
def test_garbled_figure_fails(figures, name, make):
    with pytest.raises(BlockError):
        changed(figures, **{name: make(figures)})


@pytest.mark.parametrize("make", [
    lambda t: {**t, "inputs": (1e3 * np.array(t["inputs"])).tolist()},
    lambda t: {**t, "inputs": (0.5 * np.array(t["inputs"])).tolist()},
    lambda t: {**t, "outputs": (np.array(t["outputs"])[:, ::-1]).tolist()},
    lambda t: {**t, "outputs": (np.array(t["outputs"])[::-1]).tolist()},
    lambda t: {**t, "outputs": garble(t["outputs"], 100, math.nan)},
    lambda t: {**t, "outputs": np.array(t["outputs"])[:, :-1].tolist()},
    lambda t: {**t, "codes": [0, 16, 32, 64, 96, 128]},
    lambda t: {key: value for key, value in t.items() if key != "codes"},
])
def test_garbled_tap_table_fails(figures, make):
    taps = dict(figures["taps"])
    taps["main"] = make(taps["main"])
    with pytest.raises(BlockError):
        changed(figures, taps=taps)


def test_garbled_files_fail(tmp_path):
    with pytest.raises(BlockError, match="no block record"):
        blocks.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", "time": [0, 1')
    with pytest.raises(BlockError, match="not JSON"):
        blocks.load(broken)
    broken.write_text(json.dumps(["tt"]))
    with pytest.raises(BlockError):
        blocks.load(broken)


# TAP TRANSFER


def test_linear_tap_transfer_and_sign(figures):
    record = changed(figures, taps=blocks.linear_taps(gains=(0.4, 1.64, 0.8)))
    main = record.taps["main"]
    assert main(127, 0.1) == pytest.approx(0.164, abs=1e-12)
    assert main(64, 0.1) == pytest.approx(1.64 * 64 / 127 * 0.1, abs=1e-12)
    assert main(0x80 | 127, 0.1) == pytest.approx(-0.164, abs=1e-12)
    assert main(0x80 | 127, -0.1) == pytest.approx(0.164, abs=1e-12)
    assert record.taps["post"](127, 0.1) == pytest.approx(0.08, abs=1e-12)


def test_compressive_tap_is_not_a_gain(record):
    main = record.taps["main"]
    small = main.slope(127, 0.0)
    large = (main(127, 0.3) - main(127, -0.3)) / 0.6
    assert small == pytest.approx(1.64, rel=2e-3)
    assert 0.64 < large / small < 0.70
    assert main(127, 0.3) == pytest.approx(1.64 * 0.24 * np.tanh(0.3 / 0.24), abs=1e-4)


def test_summer_sums_pre_main_post_in_order(figures):
    record = changed(figures, taps=blocks.linear_taps(gains=(0.4, 1.6, 0.8)))
    codes = {"tap_pre": 127, "tap_main": 127, "tap_post": 0x80 | 127}
    assert record.summer(codes, 0.1, 0.0, 0.0) == pytest.approx(0.04)
    assert record.summer(codes, 0.0, 0.1, 0.0) == pytest.approx(0.16)
    assert record.summer(codes, 0.0, 0.0, 0.1) == pytest.approx(-0.08)


# FRONT END AND TRACK-AND-HOLD


def test_ctle_step_convolves(figures):
    record = changed(figures, ctle_step=[0.5, 1.0])
    t = record.time
    expected = 0.5 * np.array(figures["channel"]) + 0.5 * np.concatenate([[0.0], figures["channel"][:-1]])
    assert np.allclose(record.front_end_pulses[0], expected, atol=1e-12)
    assert record.ctle_gain == pytest.approx(expected.max() / np.max(figures["channel"]))
    assert t.size == record.front_end_pulses[0].size


def test_kick_sits_at_its_offset(figures):
    plain = changed(figures, th_bandwidth=1e13, th_gain=1.0)
    kicked = changed(figures, th_bandwidth=1e13, th_gain=1.0, kick_gain=0.1, kick_offset=-260e-12)
    t = plain.time
    probe = 2.0e-9
    difference = np.interp(probe, t, kicked.held_pulses[0]) - np.interp(probe, t, plain.held_pulses[0])
    assert difference == pytest.approx(0.1 * np.interp(probe - 260e-12, t, plain.front_end_pulses[0]), abs=2e-6)


def test_read_weights_droop_and_feedthrough(figures):
    record = changed(figures, th_droop=0.004, th_feedthrough=0.01, th_gain=0.9)
    held, fresh = record.read_weights(3)
    assert held == pytest.approx(1 - 0.01)
    assert fresh == pytest.approx(0.9 * (0.01 + 0.01))
    held, fresh = record.read_weights(1)
    assert held == pytest.approx(1 - 0.01 / 3)


# NOISE AT THE PADS


def test_pad_noise_known_answer(figures):
    record = changed(figures, taps=blocks.linear_taps(gains=(0.4, 1.6, 0.8)), th_gain=0.8, ctle_step=[0.5, 0.5],
                     ctle_noise=0.2e-3, th_noise=0.4e-3, summer_noise=0.9e-3, slicer_noise=0.8e-3)
    at_summer, at_pad, gain = record.noise(127, 1e-3)
    assert gain == pytest.approx(1.6 * 0.8 * 0.5)
    assert at_pad["ctle"] == pytest.approx(0.2e-3)
    assert at_pad["th"] == pytest.approx(0.4e-3 / 0.4)
    assert at_pad["summer"] == pytest.approx(0.9e-3 / 0.64)
    assert at_pad["slicer"] == pytest.approx(0.8e-3 / 0.64)
    assert at_pad["input"] == pytest.approx(1e-3)
    report = "\n".join(record.noise_report(127, 1e-3))
    own = math.sqrt(0.2 ** 2 + 1.0 ** 2 + (0.9 / 0.64) ** 2 + (0.8 / 0.64) ** 2) * 1e3
    assert f"referred to the pads {own:.0f} uV rms" in report
    assert "1 mV rms input noise" in report


def test_pad_noise_follows_the_summer_noise(figures):
    base = changed(figures, summer_noise=0.5e-3).noise()[1]["summer"]
    double = changed(figures, summer_noise=1e-3).noise()[1]["summer"]
    assert double == pytest.approx(2 * base)


# PULSES FROM A CHANNEL FIT


def test_pulses_from_a_single_pole_fit():
    tau, delay = 300e-12, 2e-9
    fit = channel.Fit(delay, np.array([-1 / tau + 0j]), np.array([1 / tau + 0j]), 0.0)
    time, (victim, crosstalk) = blocks.from_fits(fit, fit, step=1e-12, span=30e-9)
    start = sources.offset() + delay
    ramp = sources.ramp()
    x = ramp / (2 * tau)
    late = time > start + UI + ramp
    expected = 0.2 * (1 - np.exp(-UI / tau)) * np.exp(-(time[late] - start - UI) / tau) * np.sinh(x) / x
    assert np.max(np.abs(victim[late] - expected)) < 1e-9
    assert np.all(victim[time < start - ramp / 2] == 0)
    assert np.array_equal(victim, crosstalk)
