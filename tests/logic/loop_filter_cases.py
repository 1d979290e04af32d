import cocotb
from cocotb.triggers import FallingEdge

from unit_start import start_unit

STEP = 1 << 20  # accumulator units a step


def gray(code):
    return code ^ (code >> 1)


async def start(dut, **inputs):
    values = dict(enable=1, vote=0, offset=0, invert=0, kp=0, ki=0, hold_proportional=0, hold_integral=0,
                  turn=1, full_step=0, default_direction=0, command=0, half_step=0, clear=0, freeze=0)
    values.update(inputs)
    await start_unit(dut, values)


async def steps_over(dut, words):
    """Net steps over a number of words, checking the Gray code and one step a word."""
    total = 0
    last = int(dut.phase.value)
    for _ in range(words):
        await FallingEdge(dut.wclk)
        phase = int(dut.phase.value)
        move = (phase - last + 64) % 128 - 64
        assert abs(move) <= 1
        assert int(dut.pi_code.value) == gray(phase)
        total += move
        last = phase
    return total


@cocotb.test()
async def proportional_fraction_accumulates(dut):
    # A sixteenth of a step a vote: 160 words of one vote make 10 steps, and none if the fraction were dropped.
    await start(dut, kp=4, vote=1, hold_integral=1)
    assert await steps_over(dut, 160) in (9, 10)
    dut.vote.value = -1
    assert await steps_over(dut, 160) in (-9, -10)


@cocotb.test()
async def proportional_clipped_at_quarter_step(dut):
    await start(dut, kp=16, vote=5, hold_integral=1)
    assert await steps_over(dut, 80) in (19, 20)


@cocotb.test()
async def inverted_sense_moves_down(dut):
    await start(dut, kp=4, vote=1, hold_integral=1, invert=1)
    assert await steps_over(dut, 160) in (-9, -10)


@cocotb.test()
async def clipped_remainder_is_carried(dut):
    # Learn about 0.3 step a word, then add ten commanded steps: the three steps beyond one a word
    # must come out later, so the total is 10 + 0.3 * words.
    await start(dut, ki=15, vote=1, hold_proportional=1)
    while int(dut.frequency.value.to_signed()) < int(0.3 * STEP):
        await FallingEdge(dut.wclk)
    dut.enable.value = 0
    frequency = int(dut.frequency.value.to_signed()) / STEP
    await FallingEdge(dut.wclk)
    dut.command.value = 1
    moved = await steps_over(dut, 10)
    assert moved == 10
    dut.command.value = 0
    moved += await steps_over(dut, 190)
    expected = 10 + frequency * 200
    assert abs(moved - expected) <= 1.0, (moved, expected)


@cocotb.test()
async def full_step_follows_votes_then_default(dut):
    await start(dut, full_step=1, vote=-2)
    assert await steps_over(dut, 8) in (-7, -8)
    dut.vote.value = 0
    assert await steps_over(dut, 8) in (7, 8)
    dut.default_direction.value = 1
    assert await steps_over(dut, 8) in (-7, -8)


@cocotb.test()
async def half_steps_carry(dut):
    # A half step moves the code at once and leaves minus a half step behind, so two make one step.
    await start(dut, hold_integral=1, hold_proportional=1)
    dut.half_step.value = 1
    assert await steps_over(dut, 1) == 1
    assert await steps_over(dut, 1) == 0
    dut.half_step.value = 0
    assert await steps_over(dut, 20) == 0


@cocotb.test()
async def freeze_holds_the_code(dut):
    await start(dut, kp=16, vote=5, hold_integral=1, freeze=1)
    assert await steps_over(dut, 40) == 0
