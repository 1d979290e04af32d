import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

STEP = 2.4e-3  # trim step of the behavioural comparator, volts a code
LATENCY = 2    # words from a code to the decisions it acts on


def expected_code(offset):
    """Largest code whose output stays low: (code - 32) * STEP + offset <= 0."""
    return int(np.clip(np.floor(32 - offset / STEP), 0, 63))


async def run_trim(dut, offsets, noise=0.0, seed=3):
    rng = np.random.default_rng(seed)
    cocotb.start_soon(Clock(dut.wclk, 16, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.word.value = 0
    dut.err.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.wclk)
    dut.rst_n.value = 1
    dut.start.value = 1
    await FallingEdge(dut.wclk)
    dut.start.value = 0
    history = []
    for _ in range(400):
        packed = int(dut.code.value)
        history.append([(packed >> (6 * s)) & 63 for s in range(5)])
        codes = history[max(0, len(history) - 1 - LATENCY)]
        level = [(codes[s] - 32) * STEP + offsets[s] for s in range(5)]
        word = 0
        for bit in range(20):
            if level[bit % 4] + noise * rng.standard_normal() > 0:
                word |= 1 << bit
        err = 0
        for bit in range(5):
            if level[4] + noise * rng.standard_normal() > 0:
                err |= 1 << bit
        dut.word.value = word
        dut.err.value = err
        await FallingEdge(dut.wclk)
        if int(dut.done.value):
            break
    assert int(dut.done.value) == 1
    packed = int(dut.code.value)
    return [(packed >> (6 * s)) & 63 for s in range(5)], int(dut.failed.value)


@cocotb.test()
async def search_matches_comparator(dut):
    offsets = [-0.030, 0.011, 0.0005, 0.045, -0.062]
    codes, failed = await run_trim(dut, offsets)
    assert codes == [expected_code(v) for v in offsets]
    assert codes == [44, 27, 31, 13, 57]
    assert failed == 0


@cocotb.test()
async def noisy_comparator_within_one_code(dut):
    offsets = [-0.030, 0.011, 0.0005, 0.045, -0.062]
    codes, failed = await run_trim(dut, offsets, noise=0.5e-3)
    assert all(abs(c - expected_code(v)) <= 1 for c, v in zip(codes, offsets))
    assert failed == 0


@cocotb.test()
async def offset_beyond_range_fails(dut):
    # Slicer 1 is high at every code and the error slicer low at every code.
    offsets = [0.0, 0.100, -0.010, 0.010, -0.100]
    codes, failed = await run_trim(dut, offsets)
    assert failed == 0b10010
    assert codes[1] == 0 and codes[4] == 63
    assert codes[0] == expected_code(0.0)
