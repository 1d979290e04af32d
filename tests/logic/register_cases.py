import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

RESET_VALUES = {
    0x00: 0x4B01, 0x01: 0x0001, 0x02: 0x0000, 0x03: 0x007F, 0x04: 0x0000, 0x05: 0x0000, 0x06: 0x0018,
    0x07: 0x0044, 0x08: 0x0024, 0x09: 0x0145, 0x0A: 0x0030, 0x0B: 0x0040, 0x0C: 0x0000, 0x0D: 0x0000,
    0x0E: 0x0000, 0x0F: 0x0000, 0x10: 0x0000, 0x11: 0x0018, 0x12: 0x2020, 0x13: 0x2020, 0x14: 0x0020,
    0x15: 0x0000, 0x16: 0x0000, 0x17: 0x0000,
}
WRITABLE = {0x01: 0x0007, 0x03: 0x00FF, 0x04: 0x00FF, 0x05: 0x00FF, 0x06: 0x003F, 0x07: 0x01FF,
            0x08: 0x003F, 0x09: 0xFFFF, 0x0A: 0x00FF, 0x0B: 0x00FF}


async def start(dut):
    cocotb.start_soon(Clock(dut.wclk, 16, unit="ns").start())
    dut.rst_n.value = 0
    dut.word.value = 0
    dut.err.value = 0
    dut.idle_req.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.wclk)
    dut.rst_n.value = 1


async def read(dut, address):
    dut.addr.value = address
    await FallingEdge(dut.wclk)
    return int(dut.rdata.value)


async def write(dut, address, value):
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.wclk)
    dut.we.value = 0


@cocotb.test()
async def reset_values(dut):
    # Read within the 64 words of the reset state, while nothing has moved yet.
    await start(dut)
    for address in range(64):
        assert await read(dut, address) == RESET_VALUES.get(address, 0), hex(address)
    assert int(dut.tap_main.value) == 0x7F
    assert int(dut.cal.value) == 0


@cocotb.test()
async def written_values_read_back(dut):
    await start(dut)
    await write(dut, 0x01, 0x0000)  # hold the sequencer in reset
    for address, mask in WRITABLE.items():
        for value in (0xA5A5 & mask, 0x5A5A & mask):
            await write(dut, address, value)
            assert await read(dut, address) == value, hex(address)
    await write(dut, 0x00, 0x1234)
    assert await read(dut, 0x00) == 0x4B01
    await write(dut, 0x03, 0x0085)
    await FallingEdge(dut.wclk)
    assert int(dut.tap_main.value) == 0x85


@cocotb.test()
async def trim_starts_after_reset_state(dut):
    # cal rises after the 64 words of reset, with pre and post at their seeds (R3).
    await start(dut)
    await write(dut, 0x04, 0x0083)
    await write(dut, 0x05, 0x0005)
    for _ in range(70):
        await FallingEdge(dut.wclk)
    assert int(dut.cal.value) == 1
    assert int(dut.tap_pre.value) == 0x83
    assert int(dut.tap_post.value) == 0x05
    assert int(dut.thr.value) == 0
    assert await read(dut, 0x02) & 0xF == 1
