import argparse
import dataclasses
import functools
import json
import math
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve, lfilter, lfilter_zi

from model import sources

UI = 800e-12
PERIOD = 4 * UI
STEPS = 128  # interpolator steps per period
TAPS = ("pre", "main", "post")
SLICERS = ("d0", "d1", "d2", "d3", "e")
DROOP_SWING = 0.4  # V between held level and input level in the droop bench
NYQUIST = 625e6


class BlockError(ValueError):
    pass


# CHECKS


def _number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BlockError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    if not low <= value <= high:
        raise BlockError(f"{name} = {value:.4g} lies outside {low:.4g} .. {high:.4g}; check its unit")
    return value


def _array(name, value, shape=None, low=-np.inf, high=np.inf):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"{name} is not numeric: {error}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise BlockError(f"{name} is empty or holds values that are not finite")
    if shape is not None and array.shape != shape:
        raise BlockError(f"{name} has shape {array.shape}, not {shape}")
    if array.min() < low or array.max() > high:
        raise BlockError(f"{name} spans {array.min():.4g} .. {array.max():.4g}, outside {low:.4g} .. {high:.4g}; "
                         "check its unit")
    return array


def _rising(name, array, strict=True):
    step = np.diff(array, axis=-1)
    if np.any(step <= 0 if strict else step < 0):
        raise BlockError(f"{name} is not {'strictly ' if strict else ''}rising")


# TAP TRANSFER


@dataclasses.dataclass(frozen=True, eq=False)
class Transfer:
    """Summer output against the held differential input of one tap, at several codes, sign bit clear."""

    codes: np.ndarray  # DAC magnitude, 0 .. 127
    inputs: np.ndarray  # V, held differential input
    outputs: np.ndarray  # V, summer differential output, one row per code

    @classmethod
    def checked(cls, name, entry):
        for key in ("codes", "inputs", "outputs"):
            if key not in entry:
                raise BlockError(f"tap {name} lacks {key}")
        codes = _array(f"tap {name} codes", entry["codes"], low=0, high=127)
        inputs = _array(f"tap {name} inputs", entry["inputs"], low=-1.0, high=1.0)
        if codes.ndim != 1 or inputs.ndim != 1 or codes.size < 3 or inputs.size < 5:
            raise BlockError(f"tap {name} needs at least 3 codes and 5 inputs")
        if np.any(codes != np.round(codes)):
            raise BlockError(f"tap {name} codes are not whole numbers")
        _rising(f"tap {name} codes", codes)
        _rising(f"tap {name} inputs", inputs)
        if inputs[0] > -0.25 or inputs[-1] < 0.25:
            raise BlockError(f"tap {name} inputs cover {inputs[0]:.3g} .. {inputs[-1]:.3g} V, "
                             "not the held-sample range of +-0.3 V")
        outputs = _array(f"tap {name} outputs", entry["outputs"], shape=(codes.size, inputs.size), low=-2.0, high=2.0)
        for code, row in zip(codes, outputs):
            if code > 0:
                _rising(f"tap {name} output at code {code:.0f} against input", row)
        _rising(f"tap {name} output at the largest input against code", outputs[:, -1], strict=False)
        _rising(f"tap {name} output at the smallest input against code", -outputs[:, 0], strict=False)
        return cls(codes, inputs, outputs)

    @functools.lru_cache(maxsize=512)
    def curve(self, byte):
        """Output against self.inputs for a tap byte (bit 7 sign, bits 6:0 magnitude)."""
        magnitude = byte & 0x7F
        sign = -1.0 if byte & 0x80 else 1.0
        upper = int(np.searchsorted(self.codes, magnitude))
        if upper == 0:
            row = self.outputs[0] * (magnitude / self.codes[0] if self.codes[0] > 0 else 1.0)
        elif upper == self.codes.size:
            row = self.outputs[-1]
        else:
            lower = upper - 1
            weight = (magnitude - self.codes[lower]) / (self.codes[upper] - self.codes[lower])
            row = (1 - weight) * self.outputs[lower] + weight * self.outputs[upper]
        return sign * row

    def __call__(self, byte, x):
        return np.interp(x, self.inputs, self.curve(int(byte)))

    def slope(self, byte, x, step=1e-3):
        return (self(byte, np.asarray(x) + step) - self(byte, np.asarray(x) - step)) / (2 * step)


def first_order(step, wave, tau):
    """wave on a uniform step through a single pole of time constant tau, starting settled at its first value,
    exact for a wave linear between samples."""
    a = math.exp(-step / tau)
    b1 = tau / step * (1 - a) - a
    b0 = 1 - tau / step * (1 - a)
    wave = np.asarray(wave, dtype=float)
    out, _ = lfilter([b0, b1], [1.0, -a], wave, zi=lfilter_zi([b0, b1], [1.0, -a]) * wave[0])
    return out


# RECORD


@dataclasses.dataclass(frozen=True, eq=False)
class Blocks:
    """The block figures of one corner, in SI units."""

    corner: str
    time: np.ndarray  # s from the bench origin, uniform; bit 0's edge centre lies at sources.offset()
    channel: np.ndarray  # V at the pads for one +1 symbol of the victim
    fext: np.ndarray  # V at the victim pads for one +1 symbol of the aggressor
    ctle_step: np.ndarray | None  # V/V, CTLE step response on the same step from t = 0
    front_end: np.ndarray | None  # V at the T/H input for one victim symbol, T/H not clocked
    front_end_fext: np.ndarray | None
    kick_offset: float  # s, place of the T/H kick against the sampling instant
    kick_gain: float  # V/V of the front-end signal at that place
    th_gain: float
    th_bandwidth: float  # Hz, tracking
    th_droop: float  # V over 3 UI, held and input levels 0.4 V apart
    th_noise: float  # V rms, held, differential
    th_feedthrough: float  # V/V of the input during hold, over the T/H gain
    th_pedestal: float  # V, differential, at the held output
    taps: dict  # name -> Transfer
    slicer_offset: np.ndarray  # V added to each slicer's input at trim code 32, d0 d1 d2 d3 e: its threshold's negative
    slicer_noise: float  # V rms
    trim_step: float  # V per trim code
    threshold_codes: np.ndarray
    threshold_volts: np.ndarray  # V, error-slicer threshold magnitude against code
    ctle_noise: float  # V rms, referred to the CTLE input
    summer_noise: float  # V rms at the summer output
    pi_phase: np.ndarray  # s, P0 rise against the bench origin, codes 0 .. 127
    clock_delay: np.ndarray  # s, P0 rise to the sampling instant of slices 0 .. 3

    FIELDS = ("corner", "time", "channel", "fext", "kick_offset", "kick_gain", "th_gain", "th_bandwidth", "th_droop",
              "th_noise", "th_feedthrough", "th_pedestal", "taps", "slicer_offset", "slicer_noise", "trim_step",
              "threshold_codes", "threshold_volts", "ctle_noise", "summer_noise", "pi_phase", "clock_delay")

    @classmethod
    def from_dict(cls, record):
        if not isinstance(record, dict):
            raise BlockError("a block record is a mapping of figures")
        missing = [name for name in cls.FIELDS if name not in record]
        if missing:
            raise BlockError(f"block record lacks {', '.join(missing)}")
        if not isinstance(record["corner"], str) or not record["corner"]:
            raise BlockError("corner must be a name")

        # PULSES
        time = _array("time", record["time"], low=-1e-6, high=1e-6)
        if time.ndim != 1 or time.size < 100:
            raise BlockError("time must be one axis of at least 100 points")
        step = np.diff(time)
        if not (0.05e-12 <= step[0] <= 10e-12) or np.any(np.abs(step - step[0]) > 1e-6 * step[0]):
            raise BlockError(f"time must be uniform with a step of 0.05 to 10 ps (first step {step[0]:.3g} s)")
        if time[-1] - time[0] < 20 * UI:
            raise BlockError("the pulse record is shorter than 20 UI")
        channel = _array("channel", record["channel"], shape=time.shape, low=-1.0, high=1.0)
        if not 1e-3 <= channel.max() <= 0.5:
            raise BlockError(f"channel pulse peak {channel.max():.4g} V lies outside 1 mV .. 0.5 V; check its unit")
        fext = _array("fext", record["fext"], shape=time.shape)
        if np.abs(fext).max() >= 0.5 * channel.max():
            raise BlockError("fext pulse is not far below the channel pulse; check its unit")
        ctle_step = record.get("ctle_step")
        front_end = record.get("front_end")
        front_end_fext = record.get("front_end_fext")
        if front_end is None and ctle_step is None:
            raise BlockError("block record needs ctle_step or front_end")
        if (front_end is None) != (front_end_fext is None):
            raise BlockError("front_end and front_end_fext come together")
        if ctle_step is not None:
            ctle_step = _array("ctle_step", ctle_step, low=-10, high=10)
            if ctle_step.ndim != 1 or ctle_step.size > time.size or ctle_step.size < 2:
                raise BlockError("ctle_step must be one axis no longer than time")
            if not 0.1 <= ctle_step[-1] <= 10:
                raise BlockError(f"ctle_step settles at {ctle_step[-1]:.4g} V/V, not 0.1 .. 10")
        if front_end is not None:
            front_end = _array("front_end", front_end, shape=time.shape, low=-1.5, high=1.5)
            if not 1e-3 <= front_end.max():
                raise BlockError("front_end pulse peak is under 1 mV; check its unit")
            front_end_fext = _array("front_end_fext", front_end_fext, shape=time.shape)
            if np.abs(front_end_fext).max() >= 0.5 * front_end.max():
                raise BlockError("front_end_fext is not far below front_end; check its unit")

        # TAPS
        taps = record["taps"]
        if not isinstance(taps, dict) or set(taps) != set(TAPS):
            raise BlockError(f"taps must hold exactly {', '.join(TAPS)}")
        taps = {name: entry if isinstance(entry, Transfer) else Transfer.checked(name, entry)
                for name, entry in taps.items()}

        # THRESHOLD AND INTERPOLATOR
        threshold_codes = _array("threshold_codes", record["threshold_codes"], low=0, high=63)
        threshold_volts = _array("threshold_volts", record["threshold_volts"], shape=threshold_codes.shape,
                                 low=0, high=0.5)
        if threshold_codes.ndim != 1 or threshold_codes.size < 2:
            raise BlockError("threshold table needs at least two codes")
        _rising("threshold_codes", threshold_codes)
        _rising("threshold_volts", threshold_volts)
        pi_phase = _array("pi_phase", record["pi_phase"], shape=(STEPS,), low=-20e-9, high=20e-9)
        steps = np.diff(np.append(pi_phase, pi_phase[0] + PERIOD))
        if np.any(steps < 0.2 * PERIOD / STEPS) or np.any(steps > 2.4 * PERIOD / STEPS):
            raise BlockError(f"pi_phase steps span {steps.min() * 1e12:.3g} .. {steps.max() * 1e12:.3g} ps, "
                             "not a monotonic table of 128 steps over one period")
        clock_delay = _array("clock_delay", record["clock_delay"], shape=(4,), low=0, high=10e-9)
        skew = clock_delay - clock_delay[0] - UI * np.arange(4)
        if np.abs(skew).max() > 100e-12:
            raise BlockError(f"clock_delay is {np.abs(skew).max() * 1e12:.3g} ps from 1 UI spacing")

        return cls(
            corner=record["corner"], time=time, channel=channel, fext=fext, ctle_step=ctle_step, front_end=front_end,
            front_end_fext=front_end_fext,
            kick_offset=_number("kick_offset", record["kick_offset"], -3 * UI, UI),
            kick_gain=_number("kick_gain", record["kick_gain"], -0.5, 0.5),
            th_gain=_number("th_gain", record["th_gain"], 0.3, 1.5),
            th_bandwidth=_number("th_bandwidth", record["th_bandwidth"], 1e8, 1e13),
            th_droop=_number("th_droop", record["th_droop"], 0, 0.05),
            th_noise=_number("th_noise", record["th_noise"], 1e-7, 0.03),
            th_feedthrough=_number("th_feedthrough", record["th_feedthrough"], 0, 0.3),
            th_pedestal=_number("th_pedestal", record["th_pedestal"], -0.1, 0.1),
            taps=taps,
            slicer_offset=_array("slicer_offset", record["slicer_offset"], shape=(5,), low=-0.1, high=0.1),
            slicer_noise=_number("slicer_noise", record["slicer_noise"], 1e-7, 0.03),
            trim_step=_number("trim_step", record["trim_step"], 0.5e-3, 10e-3),
            threshold_codes=threshold_codes, threshold_volts=threshold_volts,
            ctle_noise=_number("ctle_noise", record["ctle_noise"], 1e-7, 0.03),
            summer_noise=_number("summer_noise", record["summer_noise"], 1e-7, 0.03),
            pi_phase=pi_phase, clock_delay=clock_delay)

    def to_dict(self):
        record = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "taps":
                value = {name: {"codes": t.codes.tolist(), "inputs": t.inputs.tolist(), "outputs": t.outputs.tolist()}
                         for name, t in value.items()}
            elif isinstance(value, np.ndarray):
                value = value.tolist()
            record[field.name] = value
        return record

    # FRONT END

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @functools.cached_property
    def front_end_pulses(self):
        """Victim and aggressor pulses at the T/H input."""
        if self.front_end is not None:
            return self.front_end, self.front_end_fext
        impulse = np.diff(self.ctle_step, prepend=0.0)
        return tuple(fftconvolve(pulse, impulse)[:self.time.size] for pulse in (self.channel, self.fext))

    @functools.cached_property
    def ctle_gain(self):
        """Pad to T/H input gain of the data pulse, peak over peak."""
        return float(self.front_end_pulses[0].max() / self.channel.max())

    def tracked(self, pulse):
        """First-order tracking of the T/H, exact for a pulse linear between samples."""
        return first_order(self.step, pulse, 1 / (2 * math.pi * self.th_bandwidth))

    @functools.cached_property
    def held_pulses(self):
        """Victim and aggressor pulses on the hold capacitor at the sampling instant, kick included."""
        out = []
        for pulse in self.front_end_pulses:
            kick = np.interp(self.time + self.kick_offset, self.time, pulse, left=0.0, right=0.0)
            out.append(self.th_gain * (self.tracked(pulse) + self.kick_gain * kick))
        return tuple(out)

    def read_weights(self, age):
        """Weights of the held sample and of the input at the reading instant, age UI after sampling."""
        leak = self.th_droop / DROOP_SWING * age / 3
        return 1 - leak, self.th_gain * (leak + self.th_feedthrough)

    # SUMMER AND SLICERS

    def summer(self, codes, x_pre, x_main, x_post):
        """y[n] = T_pre(x[n+1]) + T_main(x[n]) + T_post(x[n-1]) through the measured transfers."""
        return (self.taps["pre"](codes["tap_pre"], x_pre) + self.taps["main"](codes["tap_main"], x_main)
                + self.taps["post"](codes["tap_post"], x_post))

    def path_offset(self, codes):
        """Summer output with the input isolated and tied, so the held samples carry only the pedestal."""
        held = self.th_pedestal * self.read_weights(2)[0]
        return float(self.summer(codes, held, held, held))

    def trim_volts(self, code):
        return (int(code) - 32) * self.trim_step

    def ideal_trims(self, codes):
        """Trim codes that null each slicer's whole path, as a perfect binary search would find them."""
        path = self.path_offset(codes)
        return {f"trim_{name}": int(np.clip(32 - round((path + offset) / self.trim_step), 0, 63))
                for name, offset in zip(SLICERS, self.slicer_offset)}

    def threshold(self, code, sign):
        volts = float(np.interp(code, self.threshold_codes, self.threshold_volts))
        return -volts if sign else volts

    # CLOCKS

    def pi_instant(self, unwrapped):
        """P0 rise for an unwrapped interpolator code; code 128 is code 0 one period later."""
        turns, code = divmod(int(unwrapped), STEPS)
        return float(self.pi_phase[code] + turns * PERIOD)

    @property
    def skew(self):
        """Sampling instant of each slice against slice 0 plus k UI."""
        return self.clock_delay - self.clock_delay[0] - UI * np.arange(4)

    # NOISE

    def noise(self, main_byte=127, input_noise=0.0):
        """Noise at the summer output (V rms) from each source, and the same referred to the pads."""
        slope = float(self.taps["main"].slope(main_byte, 0.0))
        held_gain = self.th_gain * self.ctle_gain
        pad_gain = abs(slope) * held_gain
        at_summer = {
            "input": input_noise * pad_gain,
            "ctle": self.ctle_noise * pad_gain,
            "th": self.th_noise * abs(slope),
            "summer": self.summer_noise,
            "slicer": self.slicer_noise,
        }
        at_pad = {name: value / pad_gain for name, value in at_summer.items()}
        return at_summer, at_pad, pad_gain

    def noise_report(self, main_byte=127, input_noise=1e-3):
        at_summer, at_pad, gain = self.noise(main_byte, input_noise)
        own = math.sqrt(sum(v ** 2 for k, v in at_pad.items() if k != "input"))
        total = math.hypot(own, at_pad["input"])
        parts = ", ".join(f"{k} {v * 1e6:.0f}" for k, v in at_pad.items() if k != "input")
        return [f"# {self.corner}: pad to summer gain {gain:.3f} at main byte {main_byte}",
                f"# receiver noise referred to the pads {own * 1e6:.0f} uV rms ({parts} uV)",
                f"# with the specification's {input_noise * 1e3:g} mV rms input noise {total * 1e6:.0f} uV rms"]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no block record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{path} is not JSON: {error}") from None
    return Blocks.from_dict(record)


def save(blocks, path):
    Path(path).write_text(json.dumps(blocks.to_dict()))


# PULSES FROM CHANNEL FITS


def from_fits(victim_fit, fext_fit, step=1e-12, span=100e-9, ui=UI):
    """Bench-origin pulses at the pads from the channel's S21 and FEXT fits (delay already put back)."""
    time = np.arange(0, span, step)
    start = sources.offset(ui)
    edge = sources.ramp()
    amplitude = sources.SWING / 4  # one symbol of the 0.8 Vppd EMF into a matched load
    return time, tuple(amplitude * fit.pulse(time - start, ui, edge) for fit in (victim_fit, fext_fit))


# KNOWN-ANSWER RECORD


def single_pole(time, start, tau, amplitude, ui=UI):
    """A(1 - e^(-t/tau)) over one UI, then its decay."""
    t = np.asarray(time) - start
    inside = (t >= 0) & (t < ui)
    after = t >= ui
    pulse = np.zeros_like(t)
    pulse[inside] = amplitude * (1 - np.exp(-t[inside] / tau))
    pulse[after] = amplitude * (1 - np.exp(-ui / tau)) * np.exp(-(t[after] - ui) / tau)
    return pulse


def compressive_taps(gains=(0.4, 1.64, 0.8), knee=0.24, codes=(0, 16, 32, 64, 96, 127)):
    """Tap tables of tanh shape, compressing about a third at +-300 mV, for the known-answer record."""
    inputs = np.linspace(-0.4, 0.4, 81)
    taps = {}
    for name, gain in zip(TAPS, gains):
        outputs = [gain * code / 127 * knee * np.tanh(inputs / knee) for code in codes]
        taps[name] = {"codes": list(codes), "inputs": inputs.tolist(), "outputs": np.array(outputs).tolist()}
    return taps


def linear_taps(gains=(0.4, 1.64, 0.8), codes=(0, 32, 64, 127)):
    inputs = np.linspace(-0.4, 0.4, 9)
    return {name: {"codes": list(codes), "inputs": inputs.tolist(),
                   "outputs": [(gain * code / 127 * inputs).tolist() for code in codes]}
            for name, gain in zip(TAPS, gains)}


def synthetic(tau=300e-12, amplitude=0.2, step=1e-12, span=40e-9, **changes):
    """A record with a single-pole channel and clean blocks. It has no corner's figures in it."""
    time = np.arange(0, span, step)
    start = sources.offset()
    channel = single_pole(time, start, tau, amplitude)
    fext = 0.03 * np.gradient(channel, step) * 50e-12
    record = {
        "corner": "synthetic", "time": time, "channel": channel, "fext": fext,
        "ctle_step": np.ones(2), "kick_offset": -260e-12, "kick_gain": 0.0,
        "th_gain": 0.88, "th_bandwidth": 1e12, "th_droop": 0.0, "th_noise": 0.3e-3, "th_feedthrough": 0.0,
        "th_pedestal": 0.0, "taps": compressive_taps(),
        "slicer_offset": [0.0] * 5, "slicer_noise": 0.8e-3, "trim_step": 2.4e-3,
        "threshold_codes": [0, 32, 63], "threshold_volts": [0.0, 0.131, 0.225],
        "ctle_noise": 0.18e-3, "summer_noise": 0.9e-3,
        "pi_phase": 1.5e-9 + PERIOD / STEPS * np.arange(STEPS), "clock_delay": UI * np.arange(1, 5),
    }
    record.update(changes)
    return Blocks.from_dict(record)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.blocks")
    parser.add_argument("record", help="JSON block record of one corner")
    parser.add_argument("--main", type=int, default=127, help="main tap byte")
    options = parser.parse_args(arguments)
    for line in load(options.record).noise_report(options.main):
        print(line)


if __name__ == "__main__":
    main()
