import math

import numpy as np

from lane import measure
from model.blocks import PERIOD, UI
from model.plant import exact_sum
from model.stateye import INPUT_NOISE


class ReplayError(ValueError):
    pass


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ReplayError(f"{name} bits are empty or not 0/1")
    return 2.0 * bits - 1


def instants_for(blocks, pi_code, count):
    """Sampling instants of each slice at a static interpolator code, over count bits from the bench origin."""
    if not 0 <= int(pi_code) < blocks.pi_phase.size:
        raise ReplayError(f"pi_code {pi_code} is not a code")
    periods = np.arange(-1, int(math.ceil(count / 4)) + 2)
    return [blocks.pi_phase[int(pi_code)] + blocks.clock_delay[k] + periods * PERIOD for k in range(4)]


def _nearest(instants, target, tolerance=0.25 * UI):
    """Index into instants of the one nearest each target, -1 where none lies within tolerance."""
    index = np.clip(np.searchsorted(instants, target), 1, len(instants) - 1)
    before, after = instants[index - 1], instants[index]
    index = np.where(np.abs(target - before) <= np.abs(after - target), index - 1, index)
    return np.where(np.abs(instants[index] - target) <= tolerance, index, -1)


def summer_outputs(blocks, codes, victim, aggressor, instants, first=0, count=None, noise=False, seed=0,
                   input_noise=INPUT_NOISE, labels=False, shift=0.0):
    """Each data slicer's summer output at its decisions, and the victim bit decided there (its index with labels).

    instants[k] holds slice k's sampling instants from the bench origin. Bit j of each source sends s_j
    from j UI after the origin's bit 0, and the sources rest at their mean outside the given bits. Without
    noise the outputs carry no noise or jitter. With it they carry the receiver's noise and the input noise.
    """
    victim = _bits("victim", victim)
    aggressor = _bits("aggressor", aggressor)
    count = victim.size - first if count is None else count
    if first < 0 or count <= 0 or first + count > victim.size:
        raise ReplayError("the compared window lies outside the victim bits")
    if len(instants) != 4:
        raise ReplayError("instants must hold the four slices' sampling instants")
    instants = [np.asarray(t, dtype=float) for t in instants]
    for k, t in enumerate(instants):
        if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
            raise ReplayError(f"slice {k} instants are garbled or not rising")
    if not math.isfinite(shift) or abs(shift) > UI:
        raise ReplayError("the shift of the instants is not finite or exceeds a UI")
    for name in ("tap_pre", "tap_main", "tap_post"):
        if name not in codes:
            raise ReplayError(f"codes lack {name}")

    rng = np.random.default_rng(seed)
    gain = blocks.th_gain * blocks.ctle_gain
    held_noise = math.hypot(gain * input_noise, gain * blocks.ctle_noise, blocks.th_noise) if noise else 0.0
    summer_noise = blocks.summer_noise if noise else 0.0

    # HELD SAMPLES AND INPUTS
    held_pulses = blocks.held_pulses
    input_pulses = blocks.front_end_pulses
    held, fresh = [], []
    for t in instants:
        moved = t + shift
        held.append(exact_sum(blocks.time, held_pulses[0], moved, victim)
                    + exact_sum(blocks.time, held_pulses[1], moved, aggressor)
                    + blocks.th_pedestal + held_noise * rng.standard_normal(t.size))
        fresh.append(exact_sum(blocks.time, input_pulses[0], moved, victim)
                     + exact_sum(blocks.time, input_pulses[1], moved, aggressor))

    # SUMMERS
    peak = blocks.time[int(np.argmax(held_pulses[0]))]
    out = []
    for k in range(4):
        t = instants[k]
        pre = _nearest(instants[(k + 1) % 4], t + UI)
        post = _nearest(instants[(k - 1) % 4], t - UI)
        read = _nearest(instants[(k + 2) % 4], t + 2 * UI)
        bit = np.round((t - peak) / UI).astype(np.int64)
        keep = (pre >= 0) & (post >= 0) & (read >= 0) & (bit >= first) & (bit < first + count)
        if not keep.any():
            raise ReplayError(f"slice {k} makes no decision inside the window")
        inputs = fresh[(k + 2) % 4][read[keep]]
        x = {}
        for tap, age, source, index in (("pre", 1, (k + 1) % 4, pre), ("main", 2, k, np.arange(t.size)),
                                         ("post", 3, (k - 1) % 4, post)):
            weight_held, weight_input = blocks.read_weights(age)
            x[tap] = weight_held * held[source][index[keep]] + weight_input * inputs
        y = blocks.summer(codes, x["pre"], x["main"], x["post"]) + summer_noise * rng.standard_normal(keep.sum())
        out.append((y, bit[keep] if labels else ((victim[bit[keep]] + 1) / 2).astype(int)))
    return out


def eye_height(per_slicer):
    """Worst eye over the slicers, through the lane's own measurement."""
    return measure.worst_eye(per_slicer)


def agreement_pct(model, transistors):
    """|model - transistors| over transistors, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise ReplayError("agreement needs a finite model eye and an open transistor eye")
    return 100 * abs(model - transistors) / transistors
