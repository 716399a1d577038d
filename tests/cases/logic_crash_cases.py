import cocotb
from cocotb.triggers import Timer

TOPLEVEL = "logic_counter"


@cocotb.test()
async def ends_the_simulator(dut):
    await Timer(10, unit="ns")
    dut._log.info("stopping the simulator under the case")
    cocotb.simulator.stop_simulator()
    await Timer(10, unit="ns")
