import cocotb


@cocotb.test()
async def has_no_toplevel(dut):
    pass
