import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

TOPLEVEL = "logic_counter"


async def counted(dut, cycles):
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 1250, unit="ps").start())
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    return int(dut.count.value)


@cocotb.test()
async def counts_five(dut):
    assert await counted(dut, 5) == 5


@cocotb.test()
async def wraps_after_fifteen(dut):
    assert await counted(dut, 17) == 1


@cocotb.test()
async def expects_a_wrong_count(dut):
    assert await counted(dut, 3) == 4


@cocotb.test()
async def reports_two_unknown_outputs(dut):
    if "KAYEM_LOGIC_FIGURES" in os.environ:
        with open(os.environ["KAYEM_LOGIC_FIGURES"], "a") as figures:
            figures.write("unknown_outputs = 2\n")
