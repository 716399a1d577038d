import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from kayem import measure

TOPLEVEL = "prbs"
PARAMETERS = {"WIDTH": 16}


async def reset(dut):
    dut.enable.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 1250, unit="ps").start())
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def words(dut, count, pause_every=0):
    found = []
    cycle = 0
    while len(found) < count:
        enable = 0 if pause_every and cycle % pause_every == pause_every - 1 else 1
        dut.enable.value = enable
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        if enable:
            found.append(int(dut.bits.value))
        cycle += 1
    return found


def unpack(words_found, width=16):
    return [(word >> k) & 1 for word in words_found for k in range(width)]


@cocotb.test()
async def matches_the_model_from_the_all_ones_seed(dut):
    await reset(dut)
    found = await words(dut, 24)
    expected = [int(bit) for bit in measure.prbs7(16 * 24, seed=0x7F)]
    assert unpack(found) == expected


@cocotb.test()
async def holds_while_enable_is_low(dut):
    await reset(dut)
    found = await words(dut, 24, pause_every=5)
    expected = [int(bit) for bit in measure.prbs7(16 * 24, seed=0x7F)]
    assert unpack(found) == expected


@cocotb.test()
async def obeys_the_recurrence_over_two_periods(dut):
    await reset(dut)
    found = await words(dut, 16)
    assert measure.prbs7_check(unpack(found)) == 0
