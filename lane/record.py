import math
import re

import numpy as np
from scipy.fft import next_fast_len
from scipy.interpolate import CubicSpline

from model import blocks as block_figures
from model import channel, sources
from model.blocks import PERIOD, STEPS, UI

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    pass


# PRINTED FIGURES


def figures(text, deck):
    """name = number lines of a block deck's log; a deck that reported an error or printed a non-number fails."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise RecordError(f"{deck}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise RecordError(f"{deck}: {name} is not finite")
        found[name] = number
    return found


def pick(found, deck, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# TAPS


def tap_entries(curves):
    """Record taps from the summer's output against each tap's held input.

    curves maps a tap to (codes, held inputs, outputs), each measured with the other two taps at code
    0 and zero input. Every table therefore carries the summer's own output at code 0, so it is taken
    out of pre and post and kept in main, where the model counts it once.
    """
    base = []
    for tap in ("pre", "main", "post"):
        codes, held, table = curves[tap]
        codes = list(codes)
        if 0 not in codes:
            raise RecordError(f"tap {tap} was not measured at code 0")
        base.append(float(np.interp(0.0, held, table[codes.index(0)])))
    if np.ptp(base) > 1e-3:
        raise RecordError(f"the summer's output at code 0 differs by {np.ptp(base) * 1e3:.2f} mV between tap tables")
    entries = {}
    for tap in ("pre", "main", "post"):
        codes, held, table = curves[tap]
        outputs = np.array(table) - (0.0 if tap == "main" else np.mean(base))
        entries[tap] = {"codes": [int(c) for c in codes], "inputs": [float(x) for x in held],
                        "outputs": outputs.tolist()}
    return entries


# CLOCKS


def pi_table(codes, instants, steps=STEPS, period=PERIOD):
    """Slice 0's sampling instant at every code, interpolated between measured codes across the wrap.

    instants are taken modulo the period; the table rises with the code and wraps after the last. From a
    single code it is the line of one period over the steps through that code.
    """
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if codes.ndim != 1 or codes.shape != instants.shape or codes.size < 1 or not np.all(np.isfinite(instants)):
        raise RecordError("interpolator table needs codes with their instants")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= steps or np.any(codes != np.round(codes)):
        raise RecordError("interpolator codes must be whole and rise within one period")
    unwrapped = np.unwrap(instants % period * 2 * math.pi / period) * period / (2 * math.pi)

    # each end of the table meets the measured code on the other side of the wrap
    x = np.concatenate([[codes[-1] - steps], codes, [codes[0] + steps]])
    y = np.concatenate([[unwrapped[-1] - period], unwrapped, [unwrapped[0] + period]])
    step = np.diff(y) / np.diff(x)
    if np.any(step < 0.2 * period / steps) or np.any(step > 2.4 * period / steps):
        raise RecordError(f"interpolator steps of {step.min() * 1e12:.1f} to {step.max() * 1e12:.1f} ps between "
                          "measured codes are not a monotonic table over one period")
    return np.interp(np.arange(steps), x, y)


def clock_delays(p0_rises, slice_instants):
    """P0 rise to each slice's sampling instant, the median over the measured codes."""
    p0_rises = np.asarray(p0_rises, dtype=float)
    slice_instants = np.asarray(slice_instants, dtype=float)
    if slice_instants.ndim != 2 or slice_instants.shape[1] != 4 or slice_instants.shape[0] != p0_rises.size:
        raise RecordError("clock delays need four slices' instants at every measured code")
    delay = slice_instants - p0_rises[:, None]
    if np.any(delay <= 0) or np.any(delay > PERIOD + 4 * UI):
        raise RecordError("a sampling instant does not follow its P0 rise")
    return np.median(delay, axis=0)


# FRONT END


def on_record_axis(time, grid, pulse):
    """A pulse measured from its bit's edge centre, placed on the record's bench-origin axis."""
    return np.interp(np.asarray(time) - sources.offset(), grid, pulse, left=0.0, right=0.0)


def transfer_pulse(frequency, response, grid, period, amplitude=sources.SWING / 2, ui=UI, edge=None):
    """Pulse for one +1 symbol of the bench source from a transfer sampled at rising frequencies (an .ac
    sweep), on grid (uniform, from the symbol's edge centre).

    The transfer is laid on a uniform grid of 1 / period from zero frequency, as a cubic spline between the
    swept points, a straight line from the lowest one to zero and nothing above the highest. The FFT then
    gives the response repeated every period, so period must outlast the slowest tail.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    grid = np.asarray(grid, dtype=float)
    edge = sources.ramp() if edge is None else edge
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise RecordError("a transfer needs at least eight frequencies, each with its response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise RecordError("the transfer holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("the transfer's frequencies must be positive and rising")
    if grid.ndim != 1 or grid.size < 2 or grid[0] != 0:
        raise RecordError("the pulse grid must start at zero")
    step = float(grid[1])
    if step <= 0 or not np.allclose(np.diff(grid), step, rtol=1e-6, atol=0):
        raise RecordError("the pulse grid must be uniform")
    if frequency[-1] >= 0.5 / step:
        raise RecordError(f"a {step * 1e12:.3g} ps grid cannot carry the transfer up to {frequency[-1] * 1e-9:.3g} GHz")
    # A length with a large prime factor slows the FFT tenfold.
    count = 2 * next_fast_len(math.ceil(period / step / 2 - 1e-6))
    if count * step < 2 * grid[-1]:
        raise RecordError("the period must be at least twice the pulse grid")

    # uniform spectrum from zero
    fine = np.arange(int(frequency[-1] * count * step) + 1) / (count * step)
    values = np.zeros(fine.size, complex)
    below = fine < frequency[0]
    slope = (response[1] - response[0]) / (frequency[1] - frequency[0])
    values[below] = response[0] + slope * (fine[below] - frequency[0])
    values[~below] = (CubicSpline(frequency, response.real)(fine[~below])
                      + 1j * CubicSpline(frequency, response.imag)(fine[~below]))
    _, pulse = channel.fft_pulse(fine, values, ui, edge, amplitude, count)
    return pulse[:grid.size]


def kick_terms(grid, kick):
    """The T/H kick as the record takes it: a term at the opening edge, one UI before the sampling
    instant, sized by the kick left on the CTLE output at the sampling edge per volt of step."""
    grid = np.asarray(grid, dtype=float)
    kick = np.asarray(kick, dtype=float)
    if grid.shape != kick.shape or grid.size < 3 or not grid[0] <= 0 <= grid[-1] or not np.all(np.isfinite(kick)):
        raise RecordError("the kick trace does not span the sampling edge")
    return -UI, float(np.interp(0.0, grid, kick))


def first_order(time, wave, tau):
    """wave through a single pole of time constant tau, as the model's T/H tracks."""
    return block_figures.first_order(float(time[1] - time[0]), wave, tau)


def track_bandwidth(time, pulse_in, pulse_hold):
    """Tracking bandwidth of the T/H from the pulse at its input and on its hold capacitor, both taken with the
    slice held in track: the single pole that best maps one onto the other, by least squares with a free gain."""
    time, pulse_in, pulse_hold = (np.asarray(a, dtype=float) for a in (time, pulse_in, pulse_hold))
    if time.ndim != 1 or time.shape != pulse_in.shape or time.shape != pulse_hold.shape or time.size < 10:
        raise RecordError("track bandwidth needs two pulses on one axis")
    if not np.all(np.isfinite(pulse_in)) or not np.all(np.isfinite(pulse_hold)) or np.ptp(pulse_in) <= 0:
        raise RecordError("track bandwidth needs finite, moving pulses")
    step = float(time[1] - time[0])

    def residual(tau):
        tracked = first_order(time, pulse_in, tau)
        gain = float(tracked @ pulse_hold / (tracked @ tracked))
        return float(np.sum((pulse_hold - gain * tracked) ** 2)), gain

    taus = np.geomspace(step / 4, 400e-12, 60)
    errors = [residual(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise RecordError("the tracking pole lies outside 0.25 step to 400 ps")
    low, high = taus[best - 1], taus[best + 1]
    for _ in range(30):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    tau = 0.5 * (low + high)
    gain = residual(tau)[1]
    if not 0.8 <= gain <= 1.2:
        raise RecordError(f"the hold capacitor follows its input with a gain of {gain:.3f}")
    return 1 / (2 * math.pi * tau)


# NOISE AND THRESHOLDS


def slicer_entries(offset_mv, e_offset_mv, trim_step_mv, noise_mv):
    """The model's slicer figures from slicer_dc_record and slicer_noise_record.

    Those decks print each slicer's threshold at trim code 32: the differential input at
    which its decision turns. The model adds its slicer offset to the slicer's input
    (decided = y + offset + trim > 0), so a threshold enters it with the opposite sign.
    """
    return {"slicer_offset": [-offset_mv * 1e-3] * 4 + [-e_offset_mv * 1e-3],
            "trim_step": trim_step_mv * 1e-3, "slicer_noise": noise_mv * 1e-3}


def threshold_table(found, deck="slicer_eslicer", sign=0):
    """Error-slicer threshold against code for one sign, from zero at code 0."""
    pattern = re.compile(rf"^thr_{sign}_(\d+)_mv$")
    points = sorted((int(m.group(1)), value) for name, value in found.items() if (m := pattern.match(name)))
    if len(points) < 2 or points[0][0] != 0:
        raise RecordError(f"{deck} printed no threshold table from code 0 for sign {sign}")
    codes = np.array([c for c, _ in points], dtype=float)
    volts = np.array([v for _, v in points]) * 1e-3
    volts = volts - volts[0]
    if np.any(np.diff(volts) <= 0):
        raise RecordError(f"{deck} threshold does not rise with the code")
    return codes, volts


def build(corner, time, channel, fext, front_end, front_end_fext, kick, th, taps, slicers, thresholds, noise,
          pi_phase, clock_delay):
    """The corner's block record, checked by the model."""
    kick_offset, kick_gain = kick
    record = {
        "corner": corner, "time": time, "channel": channel, "fext": fext,
        "front_end": front_end, "front_end_fext": front_end_fext,
        "kick_offset": kick_offset, "kick_gain": kick_gain, **th, "taps": taps, **slicers,
        "threshold_codes": thresholds[0], "threshold_volts": thresholds[1], **noise,
        "pi_phase": pi_phase, "clock_delay": clock_delay,
    }
    try:
        return block_figures.Blocks.from_dict(record)
    except block_figures.BlockError as error:
        raise RecordError(f"block record of {corner}: {error}") from None


# LOCKED PHASE


def phase_histogram(phases, bin_width=1e-12):
    """Locked phases as (bin centres, counts), empty bins left out."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise RecordError("no locked phases")
    edges = np.arange(phases.min(), phases.max() + 2 * bin_width, bin_width)
    counts, edges = np.histogram(phases, edges)
    keep = counts > 0
    return 0.5 * (edges[:-1] + edges[1:])[keep], counts[keep]


def locked_margins(statuses, margins, track):
    """Margin per frequency offset, 0 where the logic never reached track: such a lane carries no data."""
    if not statuses:
        raise RecordError("no training results")
    result = {}
    for key, status in statuses.items():
        if status != track:
            result[key] = 0.0
        elif key not in margins or not math.isfinite(margins[key]):
            raise RecordError(f"the logic tracked at {key} but its margin is missing or not finite")
        else:
            result[key] = float(margins[key])
    return result


def worst_margin(margins):
    """The smallest of the margins given per frequency offset: (value, offset)."""
    if not margins:
        raise RecordError("no margins to pick from")
    for key, value in margins.items():
        if not math.isfinite(value):
            raise RecordError(f"margin at {key} is not finite")
    key = min(margins, key=lambda k: margins[k])
    return float(margins[key]), key
