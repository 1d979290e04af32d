import json
import math
import os

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import blocks as block_figures
from model import channel as channel_model
from model import stateye
from model.blocks import STEPS, UI
from model.plant import Plant

WORD_PERIOD = 16e-9
REGISTERS = {"ID": 0x00, "CTRL": 0x01, "STATUS": 0x02, "MAIN": 0x03, "PRE_SEED": 0x04, "POST_SEED": 0x05,
             "THR_SEED": 0x06, "PHASE": 0x0C, "FREQUENCY": 0x0D, "OFFSET": 0x0E, "TAP_PRE": 0x0F,
             "TAP_POST": 0x10, "THRESHOLD": 0x11, "PRBS_ERRORS": 0x15, "PRBS_WORDS": 0x16}
TRIMS = ("trim_d0", "trim_d1", "trim_d2", "trim_d3", "trim_e")
HELD = ("tap_pre", "tap_main", "tap_post", *TRIMS, "thr", "cal")


class BenchError(RuntimeError):
    pass


# CODES AND WORDS


def gray_to_binary(code):
    if not 0 <= int(code) < STEPS:
        raise BenchError(f"pi_code {code!r} is not a 7-bit code")
    value = int(code)
    shift = value >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def swap_deserialisers(word, first, second):
    """The word with deserialiser outputs first and second exchanged (bits i = first, second mod 4)."""
    if first == second or not {first, second} <= set(range(4)):
        raise BenchError("two different deserialisers of 0 .. 3")
    out = int(word)
    for i in range(0, 20, 4):
        a, b = (int(word) >> (i + first)) & 1, (int(word) >> (i + second)) & 1
        out &= ~((1 << (i + first)) | (1 << (i + second)))
        out |= (b << (i + first)) | (a << (i + second))
    return out


def signed16(value):
    value = int(value) & 0xFFFF
    return value - 0x10000 if value & 0x8000 else value


def tap_value(byte):
    """Signed weight of a sign-and-magnitude tap byte."""
    return -(byte & 0x7F) if byte & 0x80 else byte & 0x7F


# PHASE STATISTICS


def circular_mean(phases, period=UI):
    """Mean of phases that may wrap by whole periods."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise BenchError("no phases to average")
    angle = 2 * math.pi * phases / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * period / (2 * math.pi)
    reference = phases[0]
    return reference + ((mean - reference + period / 2) % period - period / 2)


def phase_difference(a, b, period=UI):
    return (a - b + period / 2) % period - period / 2


def best_phase_margin(lefts, rights):
    """Worst margin at the settled phase, and the best over phase shifts, from each slicer's left and right.

    Moving the phase by d gives every slicer left + d and right - d, so the best shift balances the
    smallest left against the smallest right.
    """
    lefts, rights = np.asarray(lefts, dtype=float), np.asarray(rights, dtype=float)
    if lefts.size == 0 or lefts.shape != rights.shape or not np.all(np.isfinite(lefts)) \
            or not np.all(np.isfinite(rights)):
        raise BenchError("margins are missing or garbled")
    settled = float(min(lefts.min(), rights.min()))
    best = float((lefts.min() + rights.min()) / 2)
    return settled, best


def sign_sign_fixed_point(figures, codes, phase, count=4000, seed=5):
    """Pre and post bytes at which the sign-sign LMS of pre and post stands still, at this phase.

    Samples are drawn with the plant's noise through the measured transfers, thr at the median of the
    main cursor's output as its own LMS leaves it, and each tap is bisected on its own vote in turn.
    """
    rng = np.random.default_rng(seed)
    k = np.arange(-60, 61)
    victim, _, constant = stateye.summer_inputs(figures, phase, 0, k)
    bits = rng.choice((-1.0, 1.0), size=(count, k.size))
    x = bits @ victim.T + constant
    plant = Plant(figures, 0, 0)
    x = x + plant.held_noise * rng.standard_normal(x.shape)
    d0 = bits[:, k == 0][:, 0]
    pre_bit, post_bit = bits[:, k == -1][:, 0], bits[:, k == 1][:, 0]
    noise = math.hypot(plant.summer_noise, plant.slicer_noise) * rng.standard_normal(count)

    def votes(pre, post):
        trial = dict(codes, tap_pre=(0x80 | -pre) if pre < 0 else pre, tap_post=(0x80 | -post) if post < 0 else post)
        y = figures.summer(trial, x[:, 0], x[:, 1], x[:, 2]) + noise
        level = np.median(y * d0)
        e = np.sign(y - level * d0)
        return np.mean(e * pre_bit), np.mean(e * post_bit)

    def solve(index, fixed):
        low, high = -127, 127
        while high - low > 1:
            middle = (low + high) // 2
            pair = (middle, fixed) if index == 0 else (fixed, middle)
            if votes(*pair)[index] > 0:
                high = middle
            else:
                low = middle
        return low

    pre, post = 0, 0
    for _ in range(6):
        pre = solve(0, post)
        post = solve(1, pre)
    return pre, post


# RECORDS


def record(slicer_offset=(0.0,) * 5, th_pedestal=0.0, **changes):
    """The plant's block record; the known-answer record until a corner's record is given."""
    path = os.environ.get("LOGIC_BENCH_RECORD")
    if path:
        base = block_figures.load(path).to_dict()
        base.update(slicer_offset=list(slicer_offset), th_pedestal=th_pedestal, **changes)
        return block_figures.Blocks.from_dict(base)
    return block_figures.synthetic(slicer_offset=list(slicer_offset), th_pedestal=th_pedestal, **changes)


def record_name():
    path = os.environ.get("LOGIC_BENCH_RECORD")
    return f"block record {path}" if path else "synthetic single-pole record (no corner's figures)"


def main_code(figures):
    """Main tap byte whose output at the held main cursor is the threshold DAC's mid-range value."""
    held = float(np.max(figures.held_pulses[0]))
    target = float(np.interp(32, figures.threshold_codes, figures.threshold_volts))
    outputs = np.array([figures.taps["main"](code, held) for code in range(128)])
    return int(np.argmin(np.abs(outputs - target)))


def line_response(frequency, skin_share, loss_db=16.0, nyquist=625e6, length=0.4, velocity=1.5e8):
    """Matched line with skin and dielectric loss, skin_share of the loss in dB at Nyquist from skin."""
    f = np.asarray(frequency, dtype=float)
    nepers = loss_db / (20 * math.log10(math.e))
    skin = skin_share * nepers * np.sqrt(f / nyquist) * (1 + 1j)
    dielectric = (1 - skin_share) * nepers * (f / nyquist) * (1 + 2j / math.pi * np.log(np.maximum(f, 1.0) / nyquist))
    return np.exp(-skin - dielectric - 2j * math.pi * f * length / velocity)


def ctle_step(time, zero=210e6, poles=(950e6, 2.4e9)):
    """Step response of one zero and two real poles, unit gain at DC."""
    t = np.asarray(time, dtype=float)
    wz = 2 * math.pi * zero
    p1, p2 = (2 * math.pi * p for p in poles)
    # partial fractions of (1 + s/wz) p1 p2 / (s (s + p1) (s + p2))
    a = 1.0
    b = p2 * (1 - p1 / wz) / (p1 - p2)
    c = p1 * (1 - p2 / wz) / (p2 - p1)
    return a + b * np.exp(-p1 * t) + c * np.exp(-p2 * t)


def line_record(skin_share, step=1e-12, span=60e-9):
    """Known-answer blocks behind a line fit of the given skin share, with a peaking front end."""
    frequency = np.arange(5e6, 8e9 + 1, 5e6)
    victim = line_response(frequency, skin_share)
    fext = 10 ** (-30 / 20) * (1j * frequency / 625e6) * victim
    fits = [channel_model.fit(frequency, h) for h in (victim, fext)]
    time, (channel, crosstalk) = block_figures.from_fits(*fits, step=step, span=span)
    return record(time=time, channel=channel, fext=crosstalk, ctle_step=ctle_step(time))


# LOOP


class Loop:
    """rx_logic on the word clock with the plant closing its loops; one plant word per clock."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.start_code = 0
        self.swap = None
        self.history = []
        self.keep = ()
        self.handles = [(name, getattr(dut, name)) for name in (*HELD, "thr_sign")]
        self.pi_code = dut.pi_code

    async def reset(self, plant, start_code=0, swap=None, writes=(), idle=False):
        self.plant = plant
        self.start_code = int(start_code)
        self.swap = swap
        dut = self.dut
        dut.rst_n.value = 0
        dut.word.value = 0
        dut.err.value = 0
        dut.idle_req.value = int(idle)
        dut.we.value = 0
        dut.wdata.value = 0
        dut.addr.value = REGISTERS["STATUS"]
        await Timer(40, unit="ns")
        await FallingEdge(dut.wclk)
        dut.rst_n.value = 1
        dut.we.value = 1
        for name, value in writes:
            dut.addr.value = REGISTERS[name]
            dut.wdata.value = value
            await FallingEdge(dut.wclk)
        dut.we.value = 0
        dut.addr.value = REGISTERS["STATUS"]
        await FallingEdge(dut.wclk)

    def codes(self):
        codes = {name: int(handle.value) for name, handle in self.handles}
        codes["pi_code"] = (gray_to_binary(int(self.pi_code.value)) + self.start_code) % STEPS
        return codes

    async def step(self):
        codes = self.codes()
        word, err = self.plant.word(codes)
        if self.swap is not None:
            word = swap_deserialisers(word, *self.swap)
        self.dut.word.value = word
        self.dut.err.value = err
        await FallingEdge(self.dut.wclk)
        return codes

    async def run(self, words, until=None):
        """Run up to words words; stop early when until(status, codes) holds. Returns the words run."""
        for count in range(1, int(words) + 1):
            codes = await self.step()
            status = int(self.dut.rdata.value)
            if self.keep:
                self.history.append((status, codes, self.plant.locked_phase()))
            if until is not None and until(status, codes):
                return count
        return int(words)

    async def read(self, name, words=1):
        """Register value, averaged over words reads while the plant keeps running."""
        self.dut.addr.value = REGISTERS[name]
        await self.step()
        values = []
        for _ in range(words):
            await self.step()
            values.append(int(self.dut.rdata.value))
        self.dut.addr.value = REGISTERS["STATUS"]
        await self.step()
        return values

    async def write(self, name, value):
        self.dut.addr.value = REGISTERS[name]
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await self.step()
        self.dut.we.value = 0
        self.dut.addr.value = REGISTERS["STATUS"]
        await self.step()


def start_clock(dut):
    import cocotb

    cocotb.start_soon(Clock(dut.wclk, 16, unit="ns").start())


# RESULTS


class Case:
    """Checks of one bench case, appended to the results file as one JSON line."""

    def __init__(self, name, about):
        self.name = name
        self.about = about
        self.checks = []
        self.notes = []

    def check(self, label, passed, figure):
        self.checks.append({"label": label, "passed": bool(passed), "figure": str(figure)})
        return bool(passed)

    def note(self, text):
        self.notes.append(str(text))

    def save(self):
        path = os.environ.get("LOGIC_BENCH_RESULTS")
        if not path:
            raise BenchError("LOGIC_BENCH_RESULTS is not set")
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": self.name, "about": self.about, "checks": self.checks,
                                     "notes": self.notes}) + "\n")
