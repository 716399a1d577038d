import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TOPLEVEL = "kayem_logic"
PARAMETERS = {"PINS": 8}

PINS = 8
INPUTS = ["reg_write", "reg_read", "reg_address", "reg_write_data", "write_word", "rx_bits",
          "rx_monitor", "zq_decision"]
OUTPUTS = ["reg_read_data", "read_word", "read_valid", "tx_bits", "data_phase", "monitor_phase",
           "vref_code", "threshold_code", "cal", "monitor_enable", "pull_up_legs", "pull_down_legs",
           "zq_pull_up", "zq_pull_down", "zq_select_pull_down", "zq_chop", "zq_clock"]
RESET_WORDS = 20
AFTER_WORDS = 64


def unknown(handle):
    return not handle.value.is_resolvable


async def word_clock(dut):
    """tx_clk divided by two, 20 ps after each tx_clk edge as the divider gives it."""
    level = 0
    dut.wclk.value = level
    while True:
        await RisingEdge(dut.tx_clk)
        await Timer(20, unit="ps")
        level = 1 - level
        dut.wclk.value = level


async def read_clocks(dut):
    """Each pin's rclk at 1.6 GHz, pin p 39 ps after pin p - 1."""
    edges = sorted([(39 * pin, pin) for pin in range(PINS)] + [(39 * pin + 313, pin) for pin in range(PINS)])
    levels = 0
    dut.rclk.value = levels
    now = 0
    while True:
        for time, pin in edges + [(625, None)]:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if pin is not None:
                levels ^= 1 << pin
                dut.rclk.value = levels
        now = 0


@cocotb.test()
async def no_output_unknown_after_reset(dut):
    """Every input starts unknown, clocks and reset too. Reset is asserted, the clocks start
    under it with the other inputs still unknown, and it is released with the clocks running.
    The other inputs then go quiet (no register access, zero words and bits), so that any
    output still unknown after 64 word clocks comes from a register that reset missed."""
    for name in ["wclk", "tx_clk", "rclk", "rst_n"] + INPUTS:
        handle = getattr(dut, name)
        handle.value = "x" * len(handle)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")

    cocotb.start_soon(Clock(dut.tx_clk, 625, period_high=313, unit="ps").start())
    cocotb.start_soon(word_clock(dut))
    cocotb.start_soon(read_clocks(dut))
    for _ in range(RESET_WORDS):
        await RisingEdge(dut.wclk)
    in_reset = [name for name in OUTPUTS if unknown(getattr(dut, name))]
    dut._log.info(f"unknown under reset with unknown inputs: {', '.join(in_reset) or 'none'}")

    await FallingEdge(dut.wclk)
    dut.rst_n.value = 1
    for name in INPUTS:
        getattr(dut, name).value = 0
    for _ in range(AFTER_WORDS):
        await RisingEdge(dut.wclk)
    await FallingEdge(dut.wclk)

    still = [name for name in OUTPUTS if unknown(getattr(dut, name))]
    dut._log.info(f"unknown after reset: {', '.join(still) or 'none'}")
    if "KAYEM_LOGIC_FIGURES" in os.environ:
        with open(os.environ["KAYEM_LOGIC_FIGURES"], "a") as figures:
            figures.write(f"unknown_outputs = {len(still)}\n")
    assert not still, f"outputs unknown after reset: {', '.join(still)}"
