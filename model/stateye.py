import itertools
import math

import numpy as np
from scipy.special import ndtr

from model.blocks import UI

JITTER = 5e-12  # s rms, random, every sampling instant
INPUT_NOISE = 1e-3  # V rms at the pads
BER = 1e-12
TAP_AGE = {"pre": 1, "main": 2, "post": 3}  # UI from sampling to the slicer's decision


class EyeError(ValueError):
    pass


# CURSORS


def cursors(time, pulse, instant, ui=UI):
    """p_k = pulse(instant + k ui) for every k that lands in the record; bit n - k adds s p_k to sample n."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or time.size < 2 or not np.all(np.isfinite(pulse)):
        raise EyeError("garbled pulse record")
    k = np.arange(math.ceil((time[0] - instant) / ui - 1e-9), math.floor((time[-1] - instant) / ui + 1e-9) + 1)
    return k, np.interp(instant + k * ui, time, pulse)


def summer_inputs(blocks, phase, slicer, k):
    """Coefficients of bit n - k in the held pre, main and post inputs of a summer, victim and aggressor.

    phase is slice 0's sampling instant against bit 0's pulse; each slice adds its own skew.
    """
    skew = blocks.skew
    instants = {"pre": phase + UI + skew[(slicer + 1) % 4], "main": phase + skew[slicer],
                "post": phase - UI + skew[(slicer - 1) % 4]}
    read = phase + 2 * UI + skew[(slicer + 2) % 4]
    victim, aggressor = [], []
    for tap in ("pre", "main", "post"):
        held, fresh = blocks.read_weights(TAP_AGE[tap])
        rows = []
        for held_pulse, input_pulse in zip(blocks.held_pulses, blocks.front_end_pulses):
            rows.append(held * np.interp(instants[tap] + k * UI, blocks.time, held_pulse, left=0, right=0)
                        + fresh * np.interp(read + k * UI, blocks.time, input_pulse, left=0, right=0))
        victim.append(rows[0])
        aggressor.append(rows[1])
    constant = blocks.th_pedestal * np.array([blocks.read_weights(TAP_AGE[t])[0] for t in ("pre", "main", "post")])
    return np.array(victim), np.array(aggressor), constant


# DISTRIBUTIONS


def two_point_sum(coefficients, resolution):
    """Values and masses of sum(s_i c_i) over independent equiprobable s_i = +-1, on a grid."""
    c = np.abs(np.asarray(coefficients, dtype=float))
    c = c[c > resolution * 1e-3]
    half = int(math.ceil(c.sum() / resolution)) + 2
    mass = np.zeros(2 * half + 1)
    mass[half] = 1.0
    for value in c:
        shift = value / resolution
        whole = int(shift)
        part = shift - whole
        up = (1 - part) * np.roll(mass, whole) + part * np.roll(mass, whole + 1)
        down = (1 - part) * np.roll(mass, -whole) + part * np.roll(mass, -whole - 1)
        mass = 0.5 * (up + down)
    keep = mass > 1e-22
    return (np.arange(-half, half + 1) * resolution)[keep], mass[keep]


class StatEye:
    """Statistical eye of one data slicer: the nearest bits in full, the rest and FEXT as a distribution."""

    def __init__(self, blocks, codes, slicer=0, input_noise=INPUT_NOISE, jitter=JITTER, aggressor=True,
                 near_bits=9, resolution=20e-6):
        if slicer not in range(4):
            raise EyeError("data slicers are 0 .. 3")
        for name in ("tap_pre", "tap_main", "tap_post"):
            if name not in codes or not 0 <= int(codes[name]) <= 255:
                raise EyeError(f"codes lack a tap byte {name}")
        if input_noise < 0 or jitter < 0:
            raise EyeError("noise and jitter are rms values, never negative")
        self.blocks = blocks
        self.codes = {**blocks.ideal_trims(codes), **codes}
        self.slicer = slicer
        self.jitter = jitter
        self.aggressor = aggressor
        self.near_bits = near_bits
        self.resolution = resolution
        name = f"trim_d{slicer}"
        self.threshold = -(blocks.slicer_offset[slicer] + blocks.trim_volts(self.codes[name]))

        slopes = np.array([float(blocks.taps[t].slope(self.codes[f"tap_{t}"], 0.0)) for t in ("pre", "main", "post")])
        held_gain = blocks.th_gain * blocks.ctle_gain
        held_noise = math.sqrt((held_gain * input_noise) ** 2 + (held_gain * blocks.ctle_noise) ** 2
                               + blocks.th_noise ** 2)
        self.noise = math.sqrt(np.sum((slopes * held_noise) ** 2) + blocks.summer_noise ** 2
                               + blocks.slicer_noise ** 2)
        span = (blocks.time[-1] - blocks.time[0]) / UI
        self.k = np.arange(-int(span) - 4, int(span) + 4)

    def _outputs(self, x):
        return self.blocks.summer(self.codes, x[0], x[1], x[2])

    def terms(self, phase):
        """Near-pattern outputs and rms, split by the decided bit, and the far distribution."""
        victim, aggressor, constant = summer_inputs(self.blocks, phase, self.slicer, self.k)
        weight = np.abs(victim).sum(axis=0)
        weight[self.k == 0] = np.inf
        near = np.sort(np.argsort(weight)[::-1][:self.near_bits])
        far = np.setdiff1d(np.arange(self.k.size), near)
        patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=near.size))).T
        decided = patterns[np.nonzero(near == np.nonzero(self.k == 0)[0][0])[0][0]]

        x = victim[:, near] @ patterns + constant[:, None]
        y = self._outputs(x)

        # jitter through the slope of each pattern
        h = 0.5e-12
        slope = []
        for sign in (1, -1):
            v_shift, _, _ = summer_inputs(self.blocks, phase + sign * h, self.slicer, self.k[near])
            slope.append(self._outputs(v_shift @ patterns + constant[:, None]))
        slope = (slope[0] - slope[1]) / (2 * h)
        sigma = np.sqrt(self.noise ** 2 + (self.jitter * slope) ** 2)

        # far bits and FEXT, linear through the mean slope of each tap
        gains = np.array([np.mean(self.blocks.taps[t].slope(self.codes[f"tap_{t}"], x[i]))
                          for i, t in enumerate(("pre", "main", "post"))])
        coefficients = gains @ victim[:, far]
        if self.aggressor:
            coefficients = np.concatenate([coefficients, gains @ aggressor])
        values, masses = two_point_sum(coefficients, self.resolution)
        one = decided > 0
        return (y[one], sigma[one]), (y[~one], sigma[~one]), (values, masses)

    def ber(self, phase, threshold=None, terms=None):
        """BER = (P(y < v | 1) + P(y > v | 0)) / 2."""
        v = self.threshold if threshold is None else threshold
        (y1, s1), (y0, s0), (u, m) = self.terms(phase) if terms is None else terms
        miss_one = np.mean(ndtr((v - y1[:, None] - u[None, :]) / s1[:, None]) @ m)
        miss_zero = np.mean(ndtr((y0[:, None] + u[None, :] - v) / s0[:, None]) @ m)
        return 0.5 * (miss_one + miss_zero)

    def height(self, phase, ber=BER, tolerance=1e-6):
        """Vertical opening of the BER contour around the data threshold at this phase, 0 when closed there."""
        terms = self.terms(phase)
        (y1, _), (y0, _), (u, _) = terms
        centre = self.threshold
        low, high = min(y0.min() + u.min(), centre - 1e-3), max(y1.max() + u.max(), centre + 1e-3)
        if self.ber(phase, centre, terms) > ber:
            return 0.0
        edges = []
        for outer in (high, low):
            inside, outside = centre, outer
            while self.ber(phase, outside, terms) <= ber:
                outside += outer - centre
            while abs(outside - inside) > tolerance:
                middle = 0.5 * (inside + outside)
                if self.ber(phase, middle, terms) <= ber:
                    inside = middle
                else:
                    outside = middle
            edges.append(inside)
        return float(edges[0] - edges[1])

    def peak(self):
        """Phase of the held pulse's peak in slice 0's frame."""
        pulse = self.blocks.held_pulses[0]
        return float(self.blocks.time[int(np.argmax(pulse))] - self.blocks.skew[self.slicer])


# HORIZONTAL MARGIN


def histogram_checked(histogram):
    phases, counts = (np.asarray(a, dtype=float) for a in histogram)
    if phases.ndim != 1 or phases.shape != counts.shape or phases.size == 0:
        raise EyeError("locked-phase histogram needs phases and counts of one shape")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(counts)) or np.any(counts < 0) or counts.sum() <= 0:
        raise EyeError("locked-phase histogram is garbled")
    if np.ptp(phases) > UI:
        raise EyeError("locked-phase histogram spans more than a UI; check its unit")
    return phases, counts / counts.sum()


def ber_curve(eye, phases, threshold=None):
    return np.array([eye.ber(phase, threshold) for phase in phases])


def crossing(phases, log_ber, start, direction, target):
    """First phase from start along direction where log10 BER rises through target."""
    order = np.arange(start, phases.size) if direction > 0 else np.arange(start, -1, -1)
    for a, b in zip(order[:-1], order[1:]):
        if log_ber[b] > target >= log_ber[a]:
            return phases[a] + (target - log_ber[a]) / (log_ber[b] - log_ber[a]) * (phases[b] - phases[a])
    raise EyeError("the BER contour does not close inside the phase sweep; widen it")


def margins(eye, histogram, ber=BER, step=2e-12, reach=0.75 * UI):
    """Left and right distance from the mean locked phase to the contour at the slicer's threshold, in s.

    The BER at each phase is averaged over the histogram's spread about its mean.
    """
    phases, weights = histogram_checked(histogram)
    mean = float(np.sum(weights * phases))
    spread = phases - mean
    grid = mean + np.arange(-reach + spread.min(), reach + spread.max() + step / 2, step)
    log_ber = np.log10(np.maximum(ber_curve(eye, grid), 1e-300))
    sweep = mean + np.arange(-reach, reach + step / 2, step)
    averaged = np.array([np.sum(weights * 10 ** np.interp(p + spread, grid, log_ber)) for p in sweep])
    log_averaged = np.log10(np.maximum(averaged, 1e-300))
    centre = int(np.argmin(np.abs(sweep - mean)))
    target = math.log10(ber)
    if log_averaged[centre] > target:
        return 0.0, 0.0
    left = mean - crossing(sweep, log_averaged, centre, -1, target)
    right = crossing(sweep, log_averaged, centre, 1, target) - mean
    return float(left), float(right)


def worst(per_slicer):
    """Smallest of the left and right margins over slicers: (value, slicer, side)."""
    if len(per_slicer) == 0:
        raise EyeError("no margins to pick from")
    best = None
    for slicer, pair in enumerate(per_slicer):
        if len(pair) != 2 or not all(np.isfinite(pair)):
            raise EyeError(f"slicer {slicer} margins are garbled")
        for side, value in zip(("left", "right"), pair):
            if best is None or value < best[0]:
                best = (float(value), slicer, side)
    return best


def hmargin(blocks, codes, histogram, slicers=range(4), ber=BER, step=2e-12, **options):
    """Worst horizontal margin in UI over the data slicers, with the slicer and side that set it."""
    found = [margins(StatEye(blocks, codes, slicer, **options), histogram, ber, step) for slicer in slicers]
    value, index, side = worst(found)
    return value / UI, list(slicers)[index], side, found


def heights(blocks, codes, phases, slicer=0, ber=BER, **options):
    eye = StatEye(blocks, codes, slicer, **options)
    return np.array([eye.height(phase, ber) for phase in phases])


def assumptions(input_noise=INPUT_NOISE, jitter=JITTER, ppm=None):
    text = f"model assumes {input_noise * 1e3:g} mV rms input noise, {jitter * 1e12:g} ps rms random jitter"
    return text + (f", {ppm:+g} ppm" if ppm is not None else ", +-100 ppm")


# BATHTUB


def bathtub(blocks, codes, phases, slicers=range(4), **options):
    """BER at the data threshold against slice 0's phase for each data slicer, and the worst of them."""
    curves = np.array([ber_curve(StatEye(blocks, codes, slicer, **options), phases) for slicer in slicers])
    return curves, worst_ber(curves)


def worst_ber(curves):
    """The highest BER over slicers at each phase."""
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] == 0 or not np.all(np.isfinite(curves)) or np.any(curves < 0) \
            or np.any(curves > 1):
        raise EyeError("BER curves are garbled")
    return curves.max(axis=0)
