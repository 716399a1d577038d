import cocotb

TOPLEVEL = "logic_broken"


@cocotb.test()
async def never_runs(dut):
    assert dut.count.value == 0
