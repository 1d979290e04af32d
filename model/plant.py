import argparse
import collections
import math
import time as clock

import numpy as np

from model import blocks as block_figures
from model import sources
from model.blocks import PERIOD, SLICERS, STEPS, UI
from model.stateye import INPUT_NOISE, JITTER, assumptions

WORD = 20
LATENCY = 2  # words from the call that sets a code to the word it first acts on
LEVELS = 512  # phase levels per UI of the cursor tables
IDLE = (0, 0, 1, 1, 1, 1, 1, 0, 1, 0,  # K28.5, running disparity negative
        1, 0, 0, 1, 0, 0, 0, 1, 0, 1)  # D16.2, running disparity positive
WEIGHTS = 1 << np.arange(WORD, dtype=np.int64)
CODE_RANGES = {"pi_code": 127, "tap_pre": 255, "tap_main": 255, "tap_post": 255, "trim_d0": 63, "trim_d1": 63,
               "trim_d2": 63, "trim_d3": 63, "trim_e": 63, "thr": 63, "thr_sign": 1, "cal": 1}


class PlantError(ValueError):
    pass


def checked_codes(codes):
    if not isinstance(codes, dict):
        raise PlantError("codes must be a mapping")
    missing = [name for name in CODE_RANGES if name not in codes]
    if missing:
        raise PlantError(f"codes lack {', '.join(missing)}")
    out = {}
    for name, top in CODE_RANGES.items():
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise PlantError(f"{name} = {value!r} is not a code in 0 .. {top}")
        out[name] = int(value)
    return out


# SIGNAL AT THE SAMPLING INSTANTS


def exact_sum(time, pulse, instants, symbols):
    """sum_j s_j p(t - j UI) at each instant, with s_j = symbols[j] and no symbol outside the array."""
    instants = np.asarray(instants, dtype=float)
    first = np.floor((instants - time[-1]) / UI).astype(np.int64)
    count = int(math.ceil((time[-1] - time[0]) / UI)) + 2
    j = first[:, None] + np.arange(count)[None, :]
    inside = (j >= 0) & (j < len(symbols))
    s = np.where(inside, np.asarray(symbols, dtype=float)[np.clip(j, 0, len(symbols) - 1)], 0.0)
    return np.sum(s * np.interp(instants[:, None] - j * UI, time, pulse, left=0.0, right=0.0), axis=1)


class Cursors:
    """Held and input values of victim and aggressor at the 20 new slots of a word.

    The tables hold the exact cursors at LEVELS phases per UI, with the held pulses' slopes, and a sample
    between levels or off by jitter is corrected through that slope.
    """

    def __init__(self, time, victim, aggressor, offsets, periods):
        self.time = time
        self.step = time[1] - time[0]
        self.pulses = []
        self.columns = []
        for held, fresh in (victim, aggressor):
            self.pulses.append((held, fresh, np.gradient(held, self.step), np.gradient(fresh, self.step)))
            size = np.maximum(np.abs(held), np.abs(fresh))
            used = np.nonzero(size > 1e-7)[0]
            if used.size == 0:
                self.columns.append(np.arange(1))
                continue
            low = int(math.floor((time[used[0]] - time[0]) / UI)) - 1
            high = int(math.ceil((time[used[-1]] - time[0]) / UI)) + 1
            self.columns.append(np.arange(low, high + 1))
        self.start = float(time[0])
        self.offsets = np.asarray(offsets) / UI  # slot instants from the word's phase, in UI
        self.margin = max(int(np.abs(np.concatenate(self.columns)).max()) + int(self.offsets.max()) + 4, 8)
        self.extended = [np.tile(p, math.ceil((2 * self.margin + 16) / p.size) + 1) for p in periods]
        self.periods = [p.size for p in periods]
        self.symbols = np.concatenate(self.extended)
        self.aggressor_start = self.extended[0].size
        self.cache = {}

    def _entry(self, level):
        fraction = level / LEVELS + self.offsets
        carry = np.floor(fraction)
        tau = self.start + (fraction - carry)[:, None] * UI
        tables, offsets = [], []
        for pulses, k in zip(self.pulses, self.columns):
            instants = tau + k[None, :] * UI
            tables.append(np.stack([np.interp(instants, self.time, pulse, left=0.0, right=0.0)
                                    for pulse in pulses], axis=1))
            offsets.append((carry[:, None] - k[None, :]).astype(np.int64) + self.margin)
        aggressor = np.zeros((offsets[0].shape[0], offsets[0].shape[1] + offsets[1].shape[1]), dtype=np.int64)
        aggressor[:, offsets[0].shape[1]:] = 1
        return np.concatenate(tables, axis=2), np.concatenate(offsets, axis=1), aggressor

    def at(self, phase, extra, flips=None):
        """held, input at the slots phase + offsets + extra; flips inverts victim bits of those indices."""
        u = (phase - self.start) / UI
        whole = math.floor(u)
        level = int((u - whole) * LEVELS)
        residual = (u - whole - level / LEVELS) * UI
        if level not in self.cache:
            self.cache[level] = self._entry(level)
        table, offsets, aggressor = self.cache[level]
        base = whole - self.margin
        victim_base = base % self.periods[0]
        aggressor_base = self.aggressor_start + base % self.periods[1]
        index = offsets + (victim_base + (aggressor_base - victim_base) * aggressor)
        symbols = self.symbols[index]
        if flips is not None and flips.size:
            flipped = np.isin(base + offsets, flips) & (aggressor == 0)
            symbols = np.where(flipped, -symbols, symbols)
        held, fresh, held_slope, fresh_slope = (table @ symbols[:, :, None])[:, :, 0].T
        shift = residual + extra
        return held + shift * held_slope, fresh + shift * fresh_slope


def pi_code_for(blocks, phase):
    """Interpolator code whose slice 0 instant falls nearest phase, modulo one UI."""
    instants = blocks.pi_phase + blocks.clock_delay[0]
    error = (instants - phase + UI / 2) % UI - UI / 2
    return int(np.argmin(np.abs(error)))


# PLANT


class Plant:
    """Bit-level receiver on the block figures: one call of word() per word clock."""

    def __init__(self, params, seed, ppm, data="prbs7", latency=LATENCY, noise=True, input_noise=INPUT_NOISE,
                 jitter=JITTER, aggressor=True):
        if not isinstance(params, block_figures.Blocks):
            raise PlantError("params must be a checked block record")
        if not isinstance(ppm, (int, float)) or not math.isfinite(ppm) or abs(ppm) > 1000:
            raise PlantError(f"ppm = {ppm!r} is not a frequency offset of a reference clock")
        if int(latency) != latency or latency < 1:
            raise PlantError("latency is a whole number of words, at least 1")
        self.blocks = params
        self.ppm = float(ppm)
        self.rng = np.random.default_rng(seed)
        self.latency = int(latency)
        self.jitter = jitter if noise else 0.0
        self.period = PERIOD / (1 + self.ppm * 1e-6)

        # DATA
        if data == "prbs7":
            self.victim_bits = sources.prbs7(127)
        elif data == "idle":
            self.victim_bits = np.array(IDLE, dtype=np.uint8)
        else:
            raise PlantError(f"data is prbs7 or idle, not {data!r}")
        aggressor_symbols = 2.0 * sources.prbs15(2 ** 15 - 1) - 1 if aggressor else np.zeros(1)
        self.flips = np.zeros(0, dtype=np.int64)

        # SLOTS AND PULSES
        # Each word samples slots 20w+2 .. 20w+21: summer n reads slots n-1, n and n+1, and the input
        # at slot n+2, whose sampling edge is its slicer's clock.
        slots = np.arange(2, WORD + 2)
        self.offsets = (slots // 4) * self.period + params.clock_delay[slots % 4]
        held_victim, held_aggressor = params.held_pulses
        input_victim, input_aggressor = params.front_end_pulses
        self.cursors = Cursors(params.time, (held_victim, input_victim), (held_aggressor, input_aggressor),
                               self.offsets, (2.0 * self.victim_bits - 1, aggressor_symbols))
        self.peak = float(params.time[int(np.argmax(held_victim))])

        # NOISE
        gain = params.th_gain * params.ctle_gain
        self.held_noise = math.hypot(gain * input_noise, gain * params.ctle_noise, params.th_noise) if noise else 0.0
        self.cal_noise = math.hypot(gain * params.ctle_noise, params.th_noise) if noise else 0.0
        self.summer_noise = params.summer_noise if noise else 0.0
        self.slicer_noise = params.slicer_noise if noise else 0.0
        read = np.array([params.read_weights(age) for age in (3, 2, 1)])  # post, main, pre
        self.read_held = read[:, :1]
        self.read_fresh = read[:, 1:]
        self.lanes = 10.0 * np.arange(3)[:, None]
        self.windows = np.arange(3)[:, None] + np.arange(WORD)[None, :]

        self.code_cache = {}
        self.words = 0
        self.queue = None
        self.unwrapped = None
        self.previous_code = None
        self.held = None
        self.nominal = None
        self.previous_nominal = None
        self.outputs = None
        self.phase = None

    # DATA

    def flip(self, index):
        """Invert the victim's channel bit of this index from now on."""
        self.flips = np.append(self.flips, int(index))

    def bits(self, index):
        index = np.asarray(index)
        bits = self.victim_bits[index % self.victim_bits.size].astype(int)
        if self.flips.size:
            bits = np.where(np.isin(index, self.flips), 1 - bits, bits)
        return bits

    def exact(self, instants):
        """Held and input values at any instants by direct summation, without noise."""
        count = int((np.max(instants) - self.blocks.time[0]) / UI) + 4
        first = int(math.floor((np.min(instants) - self.blocks.time[-1]) / UI)) - 2
        index = np.arange(first, count)
        victim = 2.0 * self.bits(index) - 1
        aggressor = self.cursors.extended[1][index % self.cursors.periods[1]]
        values = []
        for channel in (0, 1):
            total = sum(exact_sum(self.blocks.time, pulses[channel], np.asarray(instants) - first * UI, symbols)
                        for pulses, symbols in zip(self.cursors.pulses, (victim, aggressor)))
            values.append(total)
        return values

    # SAMPLING

    def _advance_code(self, code):
        if self.unwrapped is None:
            self.unwrapped = code
        else:
            self.unwrapped += (code - self.previous_code + STEPS // 2) % STEPS - STEPS // 2
        self.previous_code = code

    def _word_phase(self):
        return self.blocks.pi_instant(self.unwrapped) + (self.words * WORD // 4) * self.period

    def _prime(self, cal):
        """Slots 20w-1 .. 20w+1 of the first word."""
        slots = np.arange(-1, 2)
        nominal = self._word_phase() + (slots // 4) * self.period + self.blocks.clock_delay[slots % 4]
        if cal:
            held = np.zeros(3)
        else:
            held, _ = self.exact(nominal + self.jitter * self.rng.standard_normal(3))
        held = held + self.blocks.th_pedestal + (self.cal_noise if cal else self.held_noise) * \
            self.rng.standard_normal(3)
        return nominal, held

    def _slicers(self, codes):
        """Offset of each slot's slicer through its trim, and the error threshold less the error slicer's offset."""
        trims = [codes[f"trim_{name}"] for name in SLICERS]
        offset = [self.blocks.slicer_offset[k] + self.blocks.trim_volts(trims[k]) for k in range(5)]
        threshold = self.blocks.threshold(codes["thr"], codes["thr_sign"]) - offset[4]
        return np.tile(offset[:4], WORD // 4), threshold

    def _summer(self, codes):
        """One interpolation for all three taps: their curves laid end to end, 10 V apart, flat beyond the table."""
        xs, ys = [], []
        for k, tap in enumerate(("post", "main", "pre")):
            transfer = self.blocks.taps[tap]
            curve = transfer.curve(codes[f"tap_{tap}"])
            xs.append(np.concatenate([[transfer.inputs[0] - 4], transfer.inputs, [transfer.inputs[-1] + 4]]) + 10 * k)
            ys.append(np.concatenate([[curve[0]], curve, [curve[-1]]]))
        return np.concatenate(xs), np.concatenate(ys)

    # WORD

    def word(self, codes):
        key = tuple(map(codes.get, CODE_RANGES)) if isinstance(codes, dict) else None
        if key not in self.code_cache:
            checked = checked_codes(codes)
            self.code_cache[key] = (checked, self._summer(checked), *self._slicers(checked))
        codes = self.code_cache[key]
        if self.queue is None:
            self.queue = collections.deque([codes] * self.latency)
        self.queue.append(codes)
        active, summer, offset, threshold = self.queue.popleft()
        self._advance_code(active["pi_code"])
        cal = active["cal"]
        if self.held is None:
            nominal, held = self._prime(cal)
            self.nominal = np.concatenate([np.zeros(WORD - 3), nominal])
            self.held = np.empty(WORD + 3)
            self.held[WORD:] = held

        # SAMPLES
        phase = self._word_phase()
        draw = self.rng.standard_normal(4 * WORD + WORD // 4)
        self.held[:3] = self.held[WORD:]
        if cal:
            self.held[3:] = self.blocks.th_pedestal + self.cal_noise * draw[:WORD]
            fresh = 0.0
        else:
            held, fresh = self.cursors.at(phase, self.jitter * draw[WORD:2 * WORD], self.flips)
            self.held[3:] = held + self.blocks.th_pedestal + self.held_noise * draw[:WORD]
        self.previous_nominal = self.nominal
        self.nominal = phase + self.offsets

        # SUMMERS
        # rows are post, main and pre: summer n reads slots n-1, n and n+1
        inputs = self.read_held * self.held[self.windows] + self.read_fresh * fresh + self.lanes
        y = np.interp(inputs, *summer).sum(axis=0) + self.summer_noise * draw[2 * WORD:3 * WORD]
        self.outputs = y

        # SLICERS
        decided = y + offset + self.slicer_noise * draw[3 * WORD:4 * WORD] > 0
        errors = y[::4] + self.slicer_noise * draw[4 * WORD:] > threshold

        self.phase = float(self.previous_nominal[-2]) - self.words * WORD * UI
        self.words += 1
        return int(decided @ WEIGHTS), int(errors @ WEIGHTS[:WORD // 4])

    def slot_instants(self):
        """Sampling instants of the last word's decisions, without jitter."""
        return np.concatenate([self.previous_nominal[-2:], self.nominal[:WORD - 2]])

    @property
    def last_bits(self):
        """Index and value of the victim bit at the main cursor of each decision of the last word."""
        if self.phase is None:
            raise PlantError("no word has been run yet")
        index = np.round((self.slot_instants() - self.peak) / UI).astype(np.int64)
        return index, self.bits(index)

    def locked_phase(self):
        """Slice 0's sampling instant in the frame of its bit's pulse, within half a UI of the pulse peak."""
        if self.phase is None:
            raise PlantError("no word has been run yet")
        return self.peak + (self.phase - self.peak + UI / 2) % UI - UI / 2


def pack(bits):
    return int(np.asarray(bits, dtype=np.int64) @ WEIGHTS[:len(bits)])


def unpack(value, count=WORD):
    return (int(value) >> np.arange(count)) & 1


# BENCH


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.plant")
    parser.add_argument("--record", help="JSON block record; the single-pole known-answer record without it")
    parser.add_argument("--words", type=int, default=20000)
    parser.add_argument("--ppm", type=float, default=100.0)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)

    blocks = block_figures.load(options.record) if options.record else block_figures.synthetic()
    plant = Plant(blocks, options.seed, options.ppm)
    codes = {"pi_code": pi_code_for(blocks, plant.peak), "tap_pre": 0, "tap_main": 127, "tap_post": 0x80 | 40,
             "thr": 20, "thr_sign": 0, "cal": 0}
    codes.update(blocks.ideal_trims(codes))
    start = clock.process_time()
    for _ in range(options.words):
        plant.word(codes)
    spent = clock.process_time() - start
    for line in blocks.noise_report(codes["tap_main"]):
        print(line)
    print(f"# record {blocks.corner}, {options.words} words with the codes held, one core, "
          f"{assumptions(INPUT_NOISE, JITTER, options.ppm)}")
    print(f"plant_bits_per_second = {options.words * WORD / spent:.4g}")


if __name__ == "__main__":
    main()
