import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

LIMIT = 20000                       # word clocks a calibration may take


def tables_of(rows):
    return {
        0: {(chop, code): bit for chop, code, bit in rows["pull_up"]},
        1: {(chop, code): bit for chop, code, bit in rows["pull_down"]},
    }


async def calibrate(dut, rows):
    """One search fed from its tables. It stops at the first decision the tables lack."""
    tables = tables_of(rows)
    dut.rst_n.value = 0
    dut.decision.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    result = {"pull_up": None, "pull_down": None, "fail": None, "missing": None, "pull_up_found": None}
    clock_was = 0
    for _ in range(LIMIT):
        await FallingEdge(dut.clk)
        if dut.done.value == 1:
            result.update(pull_up=int(dut.pull_up_code.value), pull_down=int(dut.pull_down_code.value),
                          fail=int(dut.fail.value))
            return result
        clock = int(dut.compare_clock.value)
        if clock and not clock_was:
            select = int(dut.select_pull_down.value)
            chop = int(dut.chop.value)
            pull_up = int(dut.replica_pull_up.value)
            code = int(dut.replica_pull_down.value) if select else pull_up
            if select:
                result["pull_up_found"] = pull_up
            known = not select or rows["pull_down_at"] == pull_up
            if not known or (chop, code) not in tables[select]:
                result["missing"] = [select, chop, code]
                return result
            dut.decision.value = tables[select][(chop, code)]
        clock_was = clock
    raise AssertionError(f"a search ran {LIMIT} word clocks without done")


@cocotb.test()
async def searches_from_tables(dut):
    settings = json.loads(Path(os.environ["KAYEM_ZQ_TABLES"]).read_text())
    for name, code in settings["window"].items():
        getattr(dut, name).value = code
    dut.pull_up_held.value, dut.pull_down_held.value = settings["held"]
    dut.start.value = 0
    cocotb.start_soon(Clock(dut.clk, 1250, unit="ps").start())
    await RisingEdge(dut.clk)

    results = [await calibrate(dut, rows) for rows in settings["searches"]]
    Path(os.environ["KAYEM_ZQ_SEARCHES"]).write_text(json.dumps(results))
