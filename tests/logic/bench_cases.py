import cocotb
import numpy as np

from closed_loop import (HELD, TRIMS, WORD_PERIOD, BenchError, Case, Loop, best_phase_margin, circular_mean,
                         line_record, main_code, phase_difference, record, sign_sign_fixed_point, signed16,
                         start_clock, tap_value)
from model import stateye
from model.blocks import STEPS, UI
from model.plant import Plant
from register_cases import RESET_VALUES, WRITABLE

TRIM_WORDS = 64 + 512 + 8
ACQUIRE_WORDS = 16384
ADAPT_WORDS = 2048
CENTRE_WORDS = 3000
STEP_TIME = 4 * UI / STEPS
FREQUENCY_UNIT = 1 / 16384  # step a word
TRIM_OFFSETS = (0.031, -0.046, 0.012, -0.021, 0.040)  # V, d0 d1 d2 d3 e
SEED = 11

# The statistical eye at its full settings costs about 0.3 CPU s a phase on a line fit, so the bench
# takes 7 near bits, a 100 uV grid and an 8 ps phase step to stay within its CPU budget.
EYE_NEAR_BITS = 7
EYE_RESOLUTION = 100e-6
EYE_STEP = 8e-12


def status_code(status):
    return status & 0xF


def expected_frequency(ppm):
    """Steps a word the code must turn to follow a reference ppm above the transmitter."""
    return ppm * 1e-6 * WORD_PERIOD / STEP_TIME


async def bring_up(loop, figures, seed, ppm, start_code=0, writes=(), data="prbs7", swap=None):
    plant = Plant(figures, seed, ppm, data=data)
    await loop.reset(plant, start_code, swap, (("MAIN", main_code(figures)), *writes))
    return plant


async def until_status(loop, codes, words):
    """Words run until the status code is one of codes, or None at the limit."""
    count = await loop.run(words, lambda status, _: status_code(status) in codes)
    return count if status_code(int(loop.dut.rdata.value)) in codes else None


async def locked_phases(loop, words):
    phases = []
    for _ in range(words):
        await loop.step()
        phases.append(loop.plant.locked_phase())
    return np.array(phases)


# REGISTERS


@cocotb.test()
async def registers(dut):
    start_clock(dut)
    case = Case("registers", "reset values of all 64 addresses, and two patterns written to every writable register")
    loop = Loop(dut)
    await loop.reset(Plant(record(), SEED, 0), writes=(("CTRL", 0x0000),))
    dut.addr.value = 0
    # CTRL is cleared first, so the sequencer stays in reset while the registers are read.
    wrong = []
    for address in range(64):
        dut.addr.value = address
        await loop.step()
        await loop.step()
        expected = RESET_VALUES.get(address, 0)
        if address == 0x01:
            expected = 0x0000
        if int(dut.rdata.value) != expected:
            wrong.append(f"0x{address:02X} reads 0x{int(dut.rdata.value):04X}")
    case.check("reset values", not wrong, "; ".join(wrong) or "64 addresses as listed")
    wrong = []
    for address, mask in WRITABLE.items():
        for pattern in (0xA5A5 & mask, 0x5A5A & mask):
            dut.addr.value = address
            dut.wdata.value = pattern
            dut.we.value = 1
            await loop.step()
            dut.we.value = 0
            await loop.step()
            if int(dut.rdata.value) != pattern:
                wrong.append(f"0x{address:02X} wrote 0x{pattern:04X} read 0x{int(dut.rdata.value):04X}")
    dut.addr.value = 0x00
    dut.wdata.value = 0x1234
    dut.we.value = 1
    await loop.step()
    dut.we.value = 0
    await loop.step()
    if int(dut.rdata.value) != 0x4B01:
        wrong.append("ID was overwritten")
    case.check("written values read back", not wrong, "; ".join(wrong) or "10 registers, 2 patterns each")
    case.save()


# OFFSET TRIM


async def run_trim(loop, case, offsets, seed):
    figures = record(slicer_offset=offsets, th_pedestal=0.004)
    plant = await bring_up(loop, figures, seed, 0, writes=(("PRE_SEED", 0x83), ("POST_SEED", 0x05)))
    seen = []
    await loop.run(TRIM_WORDS, lambda status, codes: seen.append((status_code(status), codes)) or
                   status_code(status) not in (0, 1))
    during = [codes for status, codes in seen if status == 1]
    if not during:
        raise BenchError("the sequencer never entered trim")
    held = all(c["cal"] == 1 and c["thr"] == 0 and c["tap_pre"] == 0x83 and c["tap_post"] == 0x05
               and c["pi_code"] == during[0]["pi_code"] for c in during[2:])
    case.check("cal high, thr 0, seeds on pre and post and pi held during trim (R3)", held,
               f"{len(during)} trim words")
    expected = figures.ideal_trims({"tap_pre": 0x83, "tap_main": main_code(figures), "tap_post": 0x05})
    return figures, plant, seen[-1], expected


@cocotb.test()
async def trim(dut):
    start_clock(dut)
    case = Case("trim", "binary search of the five trims against the whole path's offset")
    loop = Loop(dut)
    _, _, (status, codes), expected = await run_trim(loop, case, TRIM_OFFSETS, SEED)
    case.check("trim ends in acquire", status == 2, f"status {status:X}")
    errors = [codes[name] - expected[name] for name in TRIMS]
    case.check("every trim within 1 code of the offset-nulling code", max(map(abs, errors)) <= 1,
               f"codes {[codes[n] for n in TRIMS]}, nulling codes {[expected[n] for n in TRIMS]}")
    case.save()


@cocotb.test()
async def trim_fails(dut):
    start_clock(dut)
    case = Case("trim_fails", "d1 offset of +100 mV, beyond the trim range: status 9 with the codes held")
    loop = Loop(dut)
    offsets = (0.010, 0.100, -0.005, 0.0, 0.0)
    _, _, (status, codes), _ = await run_trim(loop, case, offsets, SEED)
    case.check("status 9, failed in trim", status == 9, f"status {status:X}")
    loop.keep = True
    await loop.run(1000)
    after = loop.history
    loop.keep = ()
    moved = [name for name in (*HELD, "pi_code") if any(c[name] != after[0][1][name] for _, c, _ in after)]
    case.check("every code held and cal low for 1000 words", not moved and after[0][1]["cal"] == 0,
               f"moved: {', '.join(moved) or 'none'}, cal {after[0][1]['cal']}")
    mask = (after[-1][0] >> 4) & 0x1F
    case.check("failed-trim mask shows d1 alone", mask == 0b00010 and status_code(after[-1][0]) == 9,
               f"mask 0b{mask:05b}")
    case.save()


# ACQUIRE AND LOCK


def centre_phase(history):
    """Mean phase of words 4 to 19 of re-adapt, where the sweep has just put the code at its centre.

    Re-adapt starts where thr leaves the sweep's lowered level, the first rise of half or more in centre.
    The first words are skipped for the plant's latency, and pre and post move little in 20 words.
    """
    centre = [(codes["thr"], phase) for status, codes, phase in history if status_code(status) == 4]
    for index in range(1, len(centre) - 20):
        if centre[index][0] >= 1.5 * centre[index - 1][0] > 0:
            return circular_mean([phase for _, phase in centre[index + 4:index + 20]])
    return None


async def lock_case(dut, name, ppm):
    start_clock(dut)
    case = Case(name, f"acquire and lock at {ppm:+d} ppm, then adapt, centre and track")
    loop = Loop(dut)
    figures = record()
    plant = await bring_up(loop, figures, SEED, ppm)
    words = await until_status(loop, (3, 0xA), TRIM_WORDS + ACQUIRE_WORDS + 16)
    status = int(dut.rdata.value)
    case.check("lock within acquire's time-out", status_code(status) == 3 and status & 0x400,
               f"status {status_code(status):X} after {words} words")
    loop.keep = True
    track = await until_status(loop, (5, 0xC), ADAPT_WORDS + CENTRE_WORDS)
    history, loop.keep, loop.history = loop.history, (), []
    case.check("adapt and centre end in track", track is not None, f"status {status_code(int(dut.rdata.value)):X}")
    centre = centre_phase(history)
    frequency = np.mean([signed16(v) for v in await loop.read("FREQUENCY", 512)]) * FREQUENCY_UNIT
    target = expected_frequency(ppm)
    case.check("learned frequency within 10 %", abs(frequency - target) <= 0.1 * abs(target),
               f"{frequency:+.4f} step a word, expected {target:+.4f}")
    await loop.write("PRBS_ERRORS", 0)
    await loop.write("PRBS_WORDS", 0)
    phases = await locked_phases(loop, 2048)
    errors = (await loop.read("PRBS_ERRORS"))[0]
    compared = (await loop.read("PRBS_WORDS"))[0]
    case.check("PRBS7 error-free over 2048 words of track", errors == 0 and compared >= 2000,
               f"{errors} errors in {compared} words")
    case.note(f"track phase {(circular_mean(phases) - plant.peak) * 1e12:+.0f} ps from the held pulse peak, "
              f"span {np.ptp(phases) * 1e12:.0f} ps")
    if centre is None:
        case.check("R4: track phase within 2 steps of the centre the sweep chose", False, "no re-adapt seen in centre")
    else:
        move = phase_difference(circular_mean(phases), centre) / STEP_TIME
        case.check("R4: track phase within 2 steps of the centre the sweep chose", abs(move) < 2,
                   f"{move:+.2f} steps over re-adapt, offset load and 2,600 words of track")
    case.save()


@cocotb.test()
async def lock_plus_100ppm(dut):
    await lock_case(dut, "lock_plus_100ppm", 100)


@cocotb.test()
async def lock_minus_100ppm(dut):
    await lock_case(dut, "lock_minus_100ppm", -100)


# TAPS


@cocotb.test()
async def taps(dut):
    start_clock(dut)
    case = Case("taps", "pre and post after centring against the sign-sign LMS fixed point of the model, +100 ppm")
    loop = Loop(dut)
    figures = record()
    await bring_up(loop, figures, SEED + 1, 100)
    track = await until_status(loop, (5, 0xA, 0xC), TRIM_WORDS + ACQUIRE_WORDS + ADAPT_WORDS + CENTRE_WORDS)
    case.check("bring-up reaches track", track is not None, f"status {status_code(int(dut.rdata.value)):X}")
    phases = await locked_phases(loop, 256)
    codes = loop.codes()
    phase = circular_mean(phases)
    pre, post = sign_sign_fixed_point(figures, codes, phase)
    found = tap_value(codes["tap_pre"]), tap_value(codes["tap_post"])
    case.check("pre and post within 4 codes of the model's fixed point",
               abs(found[0] - pre) <= 4 and abs(found[1] - post) <= 4,
               f"logic pre {found[0]}, post {found[1]}; model pre {pre}, post {post} at "
               f"{(phase - loop.plant.peak) * 1e12:+.0f} ps from the peak")
    case.save()


# IDLE AND RESUME


@cocotb.test()
async def idle_resume(dut):
    start_clock(dut)
    case = Case("idle_resume", "100 us of idle at +100 ppm, then resume: codes held, error-free from 2 us after release")
    loop = Loop(dut)
    figures = record()
    plant = await bring_up(loop, figures, SEED + 2, 100)
    track = await until_status(loop, (5, 0xA, 0xC), TRIM_WORDS + ACQUIRE_WORDS + ADAPT_WORDS + CENTRE_WORDS)
    case.check("bring-up reaches track", track is not None, f"status {status_code(int(dut.rdata.value)):X}")
    await loop.run(512)
    before = loop.plant.locked_phase()
    dut.idle_req.value = 1
    await loop.run(4)
    loop.keep = True
    await loop.run(6250)
    history, loop.keep, loop.history = loop.history, (), []
    moved = [name for name in HELD if any(c[name] != history[0][1][name] for _, c, _ in history)]
    case.check("status 6 and every code but pi held through idle",
               not moved and all(status_code(s) == 6 for s, _, _ in history),
               f"moved: {', '.join(moved) or 'none'}")
    drift = phase_difference(loop.plant.locked_phase(), before)
    case.note(f"phase moved {drift * 1e12:+.0f} ps over 100 us of idle")
    dut.idle_req.value = 0
    await loop.write("PRBS_ERRORS", 0)
    await loop.run(125 - 4)
    await loop.write("PRBS_ERRORS", 0)
    await loop.write("PRBS_WORDS", 0)
    await loop.run(2000)
    status = int(dut.rdata.value)
    errors = (await loop.read("PRBS_ERRORS"))[0]
    compared = (await loop.read("PRBS_WORDS"))[0]
    case.check("back in track, PRBS7 error-free from 2 us after release over 2000 words",
               status_code(status) == 5 and errors == 0 and compared >= 1900,
               f"status {status_code(status):X}, {errors} errors in {compared} words")
    case.save()


# DR4


@cocotb.test()
async def dr4_acquire(dut):
    start_clock(dut)
    case = Case("dr4_acquire", "lock within acquire's time-out from thr 0 and 63, codes 0 to 96, +-100 ppm")
    loop = Loop(dut)
    figures = record()
    for ppm in (100, -100):
        for thr in (0, 63):
            for start in (0, 32, 64, 96):
                await bring_up(loop, figures, SEED + start + thr, ppm, start, (("THR_SEED", thr),))
                await until_status(loop, (2,), TRIM_WORDS)
                words = await until_status(loop, (3, 0xA), ACQUIRE_WORDS + 16)
                status = status_code(int(dut.rdata.value))
                case.check(f"{ppm:+d} ppm, thr seed {thr}, code {start}", status == 3,
                           f"status {status:X}" + (f" after {words} words of acquire" if words else ""))
    case.save()


# DR5


@cocotb.test()
async def dr5_adapt(dut):
    start_clock(dut)
    case = Case("dr5_adapt", "adapt over 20 seeds at +-100 ppm: lock phase moves under 2 steps, no tap at a rail")
    loop = Loop(dut)
    figures = record()
    moves = []
    for ppm in (100, -100):
        for seed in range(1, 21):
            plant = await bring_up(loop, figures, 100 + seed, ppm)
            locked = await until_status(loop, (3, 0xA), TRIM_WORDS + ACQUIRE_WORDS + 16)
            if locked is None or status_code(int(dut.rdata.value)) != 3:
                case.check(f"{ppm:+d} ppm seed {seed}: lock", False, f"status {status_code(int(dut.rdata.value)):X}")
                continue
            loop.keep = True
            await until_status(loop, (4,), ADAPT_WORDS)
            history, loop.keep, loop.history = loop.history, (), []
            codes = history[-2][1]
            start = circular_mean([phase for _, _, phase in history[:64]])
            end = circular_mean([phase for _, _, phase in history[-64:]])
            move = phase_difference(end, start) / STEP_TIME
            moves.append(move)
            rails = [name for name in ("tap_pre", "tap_post") if codes[name] & 0x7F == 127]
            rails += ["thr"] if codes["thr"] in (0, 63) else []
            passed = abs(move) < 2 and not rails
            if not passed:
                case.check(f"{ppm:+d} ppm seed {seed}", False,
                           f"moved {move:+.2f} steps, at a rail: {', '.join(rails) or 'none'}")
    case.check("all 40 runs: lock phase moves under 2 steps and no tap at a rail",
               len(moves) == 40 and all(abs(m) < 2 for m in moves) and len(case.checks) == 0,
               f"largest move {max(map(abs, moves), default=float('nan')):.2f} steps over {len(moves)} runs")
    case.save()


# DR15


@cocotb.test()
async def dr15_centre(dut):
    start_clock(dut)
    case = Case("dr15_centre", "hmargin at the settled phase against the best phase, skin-only and half-skin fits")
    loop = Loop(dut)
    for share, label in ((1.0, "skin only"), (0.5, "half skin")):
        figures = line_record(share)
        plant = await bring_up(loop, figures, SEED + 3, 100)
        track = await until_status(loop, (5, 0xA, 0xC), TRIM_WORDS + ACQUIRE_WORDS + ADAPT_WORDS + CENTRE_WORDS)
        if track is None or status_code(int(dut.rdata.value)) != 5:
            case.check(f"{label}: track reached", False, f"status {status_code(int(dut.rdata.value)):X}")
            continue
        phases = await locked_phases(loop, 2048)
        codes = loop.codes()
        counts, edges = np.histogram(phases, bins=np.arange(phases.min() - 1e-12, phases.max() + 3e-12, 2e-12))
        histogram = (0.5 * (edges[1:] + edges[:-1]), counts)
        found = [stateye.margins(stateye.StatEye(figures, codes, slicer, near_bits=EYE_NEAR_BITS,
                                                 resolution=EYE_RESOLUTION), histogram, step=EYE_STEP)
                 for slicer in range(4)]
        settled, best = best_phase_margin([f[0] for f in found], [f[1] for f in found])
        peak = circular_mean(phases) - plant.peak
        case.check(f"{label}: hmargin at the settled phase within 0.02 UI of the best phase",
                   best - settled <= 0.02 * UI and settled > 0,
                   f"{settled / UI:.3f} UI settled, {best / UI:.3f} UI best, phase {peak * 1e12:+.0f} ps "
                   f"from the held pulse peak, pre {tap_value(codes['tap_pre'])}, post {tap_value(codes['tap_post'])}")
    case.save()


# R1


@cocotb.test()
async def r1_idle_pair(dut):
    start_clock(dut)
    case = Case("r1_idle_pair", "K28.5 D16.2 at four alignments, +100 ppm: lock, frequency, phase inside the eye")
    loop = Loop(dut)
    figures = record()
    target = expected_frequency(100)
    for start in (0, 32, 64, 96):
        # a code offset of 32 steps is one UI, so each start puts another bit of the pair on the error slicer
        plant = await bring_up(loop, figures, SEED + start, 100, start, data="idle")
        words = await until_status(loop, (3, 0xA), TRIM_WORDS + ACQUIRE_WORDS + 16)
        status = status_code(int(dut.rdata.value))
        if status != 3:
            case.check(f"alignment {start // 32}: lock", False, f"status {status:X}")
            continue
        frequency = np.mean([signed16(v) for v in await loop.read("FREQUENCY", 256)]) * FREQUENCY_UNIT
        phases = await locked_phases(loop, 512)
        offset = phase_difference(circular_mean(phases), plant.peak)
        case.check(f"alignment {start // 32}: locked, frequency within 10 %, phase within 0.25 UI of the peak",
                   abs(frequency - target) <= 0.1 * abs(target) and abs(offset) <= 0.25 * UI,
                   f"lock after {words} words, {frequency:+.4f} step a word, phase {offset * 1e12:+.0f} ps")
    case.save()


# DR2


@cocotb.test()
async def dr2_word_map(dut):
    start_clock(dut)
    case = Case("dr2_word_map", "deserialisers 1 and 2 swapped: checker errors or no sync, and no lock declared")
    loop = Loop(dut)
    figures = record()
    await bring_up(loop, figures, SEED + 4, 100, swap=(1, 2))
    seen = set()
    await loop.run(TRIM_WORDS + ACQUIRE_WORDS + 16, lambda status, _: seen.add(status & 0xC0F) or
                   status_code(status) in (3, 0xA))
    status = int(dut.rdata.value)
    errors = (await loop.read("PRBS_ERRORS"))[0]
    synced = any(s & 0x800 for s in seen)
    case.check("checker counts errors or never syncs", errors > 0 or not synced,
               f"{errors} errors, {'in sync at times' if synced else 'never in sync'}")
    case.check("lock not declared, acquire fails", not any(s & 0x400 for s in seen) and status_code(status) == 0xA,
               f"status {status_code(status):X}")
    case.save()
