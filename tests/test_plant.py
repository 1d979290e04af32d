import math

import numpy as np
import pytest
from scipy.special import ndtr

from model import blocks, plant, replay, sources, stateye
from model.blocks import PERIOD, UI
from model.plant import PlantError

STEP = 0.5e-12
SPAN = 16e-9
CENTRE = 4e-9
QUIET = 1e-7
WIDTH = UI / 2


def triangle(time, centre, amplitude, width=WIDTH):
    return amplitude * np.clip(1 - np.abs(time - centre) / width, 0, 1)


def record(amplitude=0.1, post=0.03, slicer_noise=QUIET, **changes):
    """A clean pulse with one post-cursor straight to the hold capacitor, unit taps, and quiet blocks."""
    time = np.arange(0, SPAN, STEP)
    figures = dict(time=time, channel=triangle(time, CENTRE, amplitude) + triangle(time, CENTRE + UI, post),
                   fext=np.zeros(time.size), ctle_step=[1.0, 1.0], th_gain=1.0, th_bandwidth=1e13,
                   taps=blocks.linear_taps(gains=(1.0, 1.0, 1.0)), th_noise=QUIET, ctle_noise=QUIET,
                   summer_noise=QUIET, slicer_noise=slicer_noise)
    figures.update(changes)
    return blocks.synthetic(**figures)


def codes_for(figures, **changes):
    codes = {"pi_code": plant.pi_code_for(figures, CENTRE), "tap_pre": 0, "tap_main": 127, "tap_post": 0,
             "trim_d0": 32, "trim_d1": 32, "trim_d2": 32, "trim_d3": 32, "trim_e": 32, "thr": 20, "thr_sign": 0,
             "cal": 0}
    codes.update(changes)
    return codes


@pytest.fixture(scope="module")
def clean():
    return record()


# DATA PATH


def test_clean_words_are_error_free_and_in_order(clean):
    run = plant.Plant(clean, 0, 0, noise=False)
    codes = codes_for(clean)
    previous = None
    for _ in range(40):
        word, _ = run.word(codes)
        index, bits = run.last_bits
        assert np.array_equal(np.diff(index), np.ones(19))
        assert np.array_equal(bits, sources.prbs7(127)[index % 127])
        assert word == plant.pack(bits)
        assert np.array_equal(plant.unpack(word), bits)
        if previous is not None:
            assert index[0] == previous + 20
        previous = index[0]


def test_one_flipped_channel_bit_is_one_word_error(clean):
    codes = codes_for(clean)
    flipped, twin = plant.Plant(clean, 0, 0, noise=False), plant.Plant(clean, 0, 0, noise=False)
    for _ in range(10):
        assert flipped.word(codes) == twin.word(codes)
    index, _ = twin.last_bits
    flipped.flip(index[0] + 20 + 7)
    words = [(flipped.word(codes)[0], twin.word(codes)[0]) for _ in range(6)]
    assert words[0][0] ^ words[0][1] == 1 << 7
    assert all(a == b for a, b in words[1:])


def test_error_slicer_sits_beside_every_fourth_bit(clean):
    run = plant.Plant(clean, 0, 0, noise=False)
    for _ in range(12):
        word, err = run.word(codes_for(clean, thr=10))
        assert err == plant.pack(plant.unpack(word)[::4])
    # a code acts LATENCY words after the call that sets it
    errors = [run.word(codes_for(clean, thr=40))[1] for _ in range(6)]
    assert errors[plant.LATENCY:] == [0] * (6 - plant.LATENCY)
    errors = [run.word(codes_for(clean, thr=40, thr_sign=1))[1] for _ in range(6)]
    assert errors[plant.LATENCY:] == [0b11111] * (6 - plant.LATENCY)


def test_idle_pair(clean):
    run = plant.Plant(clean, 0, 0, data="idle", noise=False)
    pattern = np.array(plant.IDLE)
    for _ in range(10):
        word, _ = run.word(codes_for(clean))
        index, _ = run.last_bits
        assert np.array_equal(plant.unpack(word), pattern[index % 20])
    assert sum(plant.IDLE[:10]) == 6 and sum(plant.IDLE[10:]) == 4


def test_fast_path_matches_direct_summation():
    figures = blocks.synthetic(tau=1e-9, span=60e-9)
    run = plant.Plant(figures, 0, 37, noise=False)
    for code in (3, 77):
        run.unwrapped = code
        run.words = 1234
        phase = run._word_phase()
        for shift in (0.0, 0.3e-12, 4e-12):
            held, fresh = run.cursors.at(phase, np.full(20, shift))
            held_exact, fresh_exact = run.exact(phase + run.offsets + shift)
            assert np.max(np.abs(held - held_exact)) < 2e-5 * (1 + shift / 1e-12)
            assert np.max(np.abs(fresh - fresh_exact)) < 2e-5 * (1 + shift / 1e-12)


def test_plant_summer_matches_the_record():
    figures = blocks.synthetic()
    run = plant.Plant(figures, 0, 0)
    codes = codes_for(figures, tap_pre=0x80 | 20, tap_main=100, tap_post=0x80 | 45)
    x = np.linspace(-0.35, 0.35, 60).reshape(3, 20)
    fast = np.interp(x + run.lanes, *run._summer(codes)).sum(axis=0)
    assert np.allclose(fast, figures.summer(codes, x[2], x[1], x[0]), atol=1e-12)


# CLOCKS


@pytest.mark.parametrize("ppm", [100, -100])
def test_ppm_drift_in_steps(clean, ppm):
    run = plant.Plant(clean, 0, ppm, noise=False)
    codes = codes_for(clean)
    run.word(codes)
    start = run.phase
    words = 1000
    for _ in range(words):
        run.word(codes)
    step = PERIOD / 128
    expected = words * 20 * UI * (1 / (1 + ppm * 1e-6) - 1) / step
    assert (run.phase - start) / step == pytest.approx(expected, rel=1e-9)
    assert expected / words == pytest.approx(-0.064 * np.sign(ppm), abs=1e-4)


def test_code_latency(clean):
    run = plant.Plant(clean, 0, 0, noise=False)
    code = codes_for(clean)["pi_code"]
    phases = []
    for call in range(12):
        run.word(codes_for(clean, pi_code=code + (call >= 5)))
        phases.append(run.phase)
    jumps = np.nonzero(np.abs(np.diff(phases)) > 1e-12)[0] + 1
    assert list(jumps) == [5 + plant.LATENCY + 1]
    assert phases[-1] - phases[0] == pytest.approx(PERIOD / 128, abs=1e-15)


def test_interpolator_table_with_inl(clean):
    figures = clean.to_dict()
    bumped = np.array(figures["pi_phase"])
    bumped[40] += 10e-12
    shifted = blocks.Blocks.from_dict({**figures, "pi_phase": bumped})
    phases = []
    for figures in (clean, shifted):
        run = plant.Plant(figures, 0, 0, noise=False)
        run.word(codes_for(figures, pi_code=40))
        phases.append(run.phase)
    assert phases[0] == pytest.approx(clean.pi_phase[40] + clean.clock_delay[0], abs=1e-18)
    assert phases[1] - phases[0] == pytest.approx(10e-12, abs=1e-18)


def test_code_wraps_forward(clean):
    run = plant.Plant(clean, 0, 0, noise=False)
    phases = []
    for code in (126, 127, 0, 1, 1, 1, 1):
        run.word(codes_for(clean, pi_code=code))
        phases.append(run.phase)
    steps = np.diff(phases)
    assert np.all(steps >= 0)
    assert np.sum(steps) == pytest.approx(3 * PERIOD / 128, abs=1e-15)


# OFFSETS, NOISE AND JITTER


def test_offset_trim_in_cal_sees_the_whole_path():
    figures = record(slicer_offset=[0.01, -0.01, 0.004, 0.0, 0.02], th_pedestal=-0.002)
    for data in ("prbs7", "idle"):
        run = plant.Plant(figures, 0, 0, data=data, noise=False)
        for _ in range(4):
            word, err = run.word(codes_for(figures, cal=1, thr=0))
        assert plant.unpack(word)[:4].tolist() == [1, 0, 1, 0]
        assert err == 0b11111
    trims = figures.ideal_trims(codes_for(figures))
    assert trims["trim_d0"] == 32 - round((0.01 - 0.002) / 0.0024)
    run = plant.Plant(figures, 0, 0, noise=False)
    for _ in range(4):
        word, _ = run.word(codes_for(figures, cal=1, trim_d0=trims["trim_d0"] - 1, trim_d1=trims["trim_d1"] + 1))
    assert plant.unpack(word)[:2].tolist() == [0, 1]


def test_slicer_noise_in_cal_has_its_rms():
    sigma = 4e-3
    figures = record(slicer_noise=sigma, slicer_offset=[sigma, 0.5 * sigma, 0.0, -sigma, 0.0])
    run = plant.Plant(figures, 5, 0)
    ones = np.zeros(4)
    words = 2000
    for _ in range(words):
        word, _ = run.word(codes_for(figures, cal=1))
        ones += plant.unpack(word).reshape(5, 4).sum(axis=0)
    assert ones / (5 * words) == pytest.approx(ndtr(np.array([1.0, 0.5, 0.0, -1.0])), abs=0.012)


def test_jitter_goes_through_the_slope():
    figures = record(post=0.0)
    run = plant.Plant(figures, 3, 0, input_noise=0.0, jitter=5e-12)
    late = plant.pi_code_for(figures, CENTRE + 100e-12)
    samples = []
    for _ in range(3000):
        run.word(codes_for(figures, pi_code=late))
        samples.append(run.held[3:].copy())
    samples = np.abs(np.concatenate(samples[2:]))
    expected = 5e-12 * 0.1 / WIDTH
    assert np.std(samples) == pytest.approx(expected, rel=0.05)


def test_seeded_noise_repeats():
    figures = record(amplitude=0.002, post=0.0, slicer_noise=5e-3)
    runs = [plant.Plant(figures, seed, 0) for seed in (7, 7, 8)]
    words = [[run.word(codes_for(figures)) for _ in range(50)] for run in runs]
    assert words[0] == words[1]
    assert words[0] != words[2]


# GARBLED INPUTS


@pytest.mark.parametrize("change", [
    {"pi_code": 128}, {"pi_code": -1}, {"tap_main": 256}, {"trim_d2": 64}, {"thr_sign": 2}, {"cal": True},
    {"thr": 1.5}, {"tap_pre": None}, {"pi_code": "3"},
])
def test_garbled_codes_fail(clean, change):
    with pytest.raises(PlantError):
        plant.Plant(clean, 0, 0).word(codes_for(clean, **change))


def test_missing_code_fails(clean):
    codes = codes_for(clean)
    del codes["trim_e"]
    with pytest.raises(PlantError, match="trim_e"):
        plant.Plant(clean, 0, 0).word(codes)


@pytest.mark.parametrize("arguments", [
    {"ppm": math.nan}, {"ppm": 1e4}, {"ppm": "100"}, {"data": "prbs9"}, {"latency": 0}, {"params": {}},
])
def test_garbled_plant_settings_fail(clean, arguments):
    settings = {"params": clean, "seed": 0, "ppm": 0, **arguments}
    with pytest.raises(PlantError):
        plant.Plant(**settings)


def test_no_phase_before_the_first_word(clean):
    with pytest.raises(PlantError):
        plant.Plant(clean, 0, 0).locked_phase()


# AGAINST THE REPLAY AND THE STATISTICAL EYE


def test_plant_agrees_with_the_replay():
    time = np.arange(0, SPAN, STEP)
    figures = blocks.synthetic(tau=200e-12, th_droop=0.004, th_feedthrough=0.02, th_pedestal=0.003,
                               kick_gain=0.05, clock_delay=UI * np.arange(1, 5) + np.array([0, 6e-12, -4e-12, 3e-12]),
                               fext=0.004 * np.sin(time / 300e-12) * np.exp(-time / 3e-9), time=time,
                               channel=blocks.single_pole(time, sources.offset(), 200e-12, 0.2),
                               ctle_step=[0.8, 1.0])
    codes = codes_for(figures, tap_pre=0x80 | 9, tap_main=110, tap_post=0x80 | 33)
    run = plant.Plant(figures, 0, 60, noise=False)
    instants, outputs = [], []
    for _ in range(30):
        run.word(codes)
        instants.append(run.slot_instants())
        outputs.append(run.outputs)
    instants, outputs = np.concatenate(instants), np.concatenate(outputs)
    count = 700
    victim, aggressor = sources.prbs7(count), sources.prbs15(count)
    replayed = replay.summer_outputs(figures, codes, victim, aggressor, [instants[k::4] for k in range(4)],
                                     first=100, count=400)
    peak = time[np.argmax(figures.held_pulses[0])]
    for k, (values, bits) in enumerate(replayed):
        index = np.round((instants[k::4] - peak) / UI).astype(int)
        keep = (index >= 100) & (index < 500)
        assert keep.sum() == values.size > 90
        assert np.max(np.abs(outputs[k::4][keep] - values)) < 3e-5
        assert np.array_equal(bits, victim[index[keep]])


def test_plant_error_rate_matches_the_statistical_eye():
    figures = record(amplitude=0.02, post=0.0, slicer_noise=0.02 / 2.3)
    codes = codes_for(figures)
    phase = figures.pi_phase[codes["pi_code"]] + figures.clock_delay[0]
    expected = stateye.StatEye(figures, codes, 0, input_noise=0.0, jitter=0.0).ber(phase)
    run = plant.Plant(figures, 11, 0, input_noise=0.0, jitter=0.0)
    errors = bits = 0
    for _ in range(2500):
        word, _ = run.word(codes)
        _, sent = run.last_bits
        errors += int(np.count_nonzero(plant.unpack(word) != sent))
        bits += 20
    assert expected == pytest.approx(ndtr(-2.3 * (1 - 2 * abs(phase - CENTRE) / UI)), rel=1e-3)
    assert errors / bits == pytest.approx(expected, rel=0.1)
