import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer


async def start_unit(dut, values):
    """Word clock running, every input driven, and reset released on a falling edge."""
    cocotb.start_soon(Clock(dut.wclk, 16, unit="ns").start())
    for name, value in values.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.wclk)
    dut.rst_n.value = 1
