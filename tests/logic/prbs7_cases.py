import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import sources

WORD = 20


def words_of(bits):
    bits = np.asarray(bits, dtype=np.int64)
    return [int(bits[k:k + WORD] @ (1 << np.arange(WORD))) for k in range(0, len(bits) - WORD + 1, WORD)]


async def start(dut):
    cocotb.start_soon(Clock(dut.wclk, 16, unit="ns").start())
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.word.value = 0
    dut.clear.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.wclk)
    dut.rst_n.value = 1


async def send(dut, words, clear_at=None):
    """One word a clock, with the counters cleared on the word at index clear_at."""
    for index, value in enumerate(words):
        dut.word.value = value
        dut.clear.value = int(index == clear_at)
        await FallingEdge(dut.wclk)
    dut.clear.value = 0


@cocotb.test()
async def known_errors_counted_exactly(dut):
    """Seven wrong bits in four words, one of them at a word's first and last bit."""
    await start(dut)
    words = words_of(np.tile(sources.prbs7(127), 40))[:80]
    flips = {22: [0], 30: [19], 43: [5, 6, 7], 60: [3, 11]}
    for index, bits in flips.items():
        for bit in bits:
            words[index] ^= 1 << bit
    await send(dut, words[:10])
    assert int(dut.synchronised.value) == 1
    await send(dut, words[10:], clear_at=0)
    assert int(dut.synchronised.value) == 1
    assert int(dut.errors.value) == 7
    assert int(dut.words.value) == len(words) - 11


@cocotb.test()
async def burst_drops_sync_and_recovers(dut):
    await start(dut)
    words = words_of(np.tile(sources.prbs7(127), 40))[:80]
    words[20] ^= 0xFF00F
    await send(dut, words[:20], clear_at=10)
    assert int(dut.synchronised.value) == 1
    await send(dut, words[20:21])
    assert int(dut.synchronised.value) == 0
    assert int(dut.errors.value) == 12
    await send(dut, words[21:30])
    assert int(dut.synchronised.value) == 1
    await send(dut, words[30:80], clear_at=0)
    assert int(dut.synchronised.value) == 1
    assert int(dut.errors.value) == 0


@cocotb.test()
async def reversed_bit_order_never_syncs(dut):
    await start(dut)
    bits = np.tile(sources.prbs7(127), 40)
    reversed_words = [int(f"{value:020b}"[::-1], 2) for value in words_of(bits)]
    await send(dut, reversed_words[:60])
    assert int(dut.synchronised.value) == 0
    assert int(dut.words.value) == 0
