import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

TOPLEVEL = "zq_control"
PARAMETERS = {"SETTLE": 16}

VDDQ = 0.7
PULL_UP_UNIT = 1600.0              # one pull-up leg unit, ohm
PULL_DOWN_UNIT = 1632.0            # pull-down a little weaker, so its crossing is not on a code
WINDOW = {"pull_up_min": 22, "pull_up_max": 45, "pull_down_min": 22, "pull_down_max": 44}
HELD = (30, 31)
SETTLE = 16
LIMIT = 6000                       # word clocks a calibration may take


def pull_up_ohm(code):
    return PULL_UP_UNIT / code if code else float("inf")


def pull_down_ohm(code):
    return PULL_DOWN_UNIT / code if code else float("inf")


class Replica:
    """The zq_replica's comparator from the legs' table: with chop low its inp is the selected
    node and inn is VDDQ/2, chop high swaps them, and q is high when inp - inn passes the offset."""

    def __init__(self, dut, rzq_ohm, offset_mv):
        self.dut = dut
        self.rzq_ohm = rzq_ohm
        self.offset = offset_mv * 1e-3
        self.compares = 0

    def node(self):
        pull_up = pull_up_ohm(int(self.dut.replica_pull_up.value))
        if self.dut.select_pull_down.value == 0:
            return VDDQ * self.rzq_ohm / (self.rzq_ohm + pull_up)
        pull_down = pull_down_ohm(int(self.dut.replica_pull_down.value))
        if pull_down == float("inf"):
            return VDDQ
        return VDDQ * pull_down / (pull_up + pull_down)

    async def run(self):
        last = None
        steady = 0
        clock_was = 0
        while True:
            await FallingEdge(self.dut.clk)
            state = (int(self.dut.replica_pull_up.value), int(self.dut.replica_pull_down.value),
                     int(self.dut.select_pull_down.value), int(self.dut.chop.value))
            steady = steady + 1 if state == last else 0
            last = state
            clock = int(self.dut.compare_clock.value)
            if clock and not clock_was:
                assert steady >= SETTLE, f"compared {steady} word clocks after a code change"
                inputs = (self.node(), VDDQ / 2)
                if self.dut.chop.value == 1:
                    inputs = inputs[::-1]
                self.dut.decision.value = int(inputs[0] - inputs[1] > self.offset)
                self.compares += 1
            clock_was = clock


async def setup(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.decision.value = 0
    for name, code in WINDOW.items():
        getattr(dut, name).value = code
    dut.pull_up_held.value = HELD[0]
    dut.pull_down_held.value = HELD[1]
    cocotb.start_soon(Clock(dut.clk, 1250, unit="ps").start())
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def calibrate(dut, rzq_ohm, offset_mv):
    replica = Replica(dut, rzq_ohm, offset_mv)
    task = cocotb.start_soon(replica.run())
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    assert dut.busy.value == 1
    done = 0
    for _ in range(LIMIT):
        await FallingEdge(dut.clk)
        if dut.done.value == 1:
            done += 1
            break
    assert done == 1, "done never pulsed"
    await FallingEdge(dut.clk)
    assert dut.done.value == 0, "done lasted more than one word clock"
    assert dut.busy.value == 0
    task.cancel()
    return {"pull_up": int(dut.pull_up_code.value), "pull_down": int(dut.pull_down_code.value),
            "fail": int(dut.fail.value), "compares": replica.compares}


@cocotb.test()
@cocotb.parametrize(offset_mv=[-15, 15])
async def fifty_ohm_lands_within_half_a_step(dut, offset_mv):
    await setup(dut)
    result = await calibrate(dut, 50.0, offset_mv)
    assert result["fail"] == 0

    # conductance is linear in code, so the crossings are exact in code units
    pull_up_crossing = PULL_UP_UNIT / 50.0
    pull_down_crossing = PULL_DOWN_UNIT / pull_up_ohm(result["pull_up"])
    dut._log.info(f"pull-up {result['pull_up']} for {pull_up_crossing:.2f}, "
                  f"pull-down {result['pull_down']} for {pull_down_crossing:.2f}, {result['compares']} compares")
    assert abs(result["pull_up"] - pull_up_crossing) <= 0.5
    assert abs(result["pull_down"] - pull_down_crossing) <= 0.5


@cocotb.test()
@cocotb.parametrize(rzq_ohm=[25.0, 100.0], offset_mv=[-15, 15])
async def wrong_reference_fails_and_keeps_the_old_codes(dut, rzq_ohm, offset_mv):
    await setup(dut)
    result = await calibrate(dut, rzq_ohm, offset_mv)
    assert result["fail"] == 1
    assert (result["pull_up"], result["pull_down"]) == HELD


@cocotb.test()
async def a_good_run_clears_an_earlier_fail(dut):
    await setup(dut)
    first = await calibrate(dut, 100.0, 15)
    assert first["fail"] == 1
    second = await calibrate(dut, 50.0, 15)
    assert second["fail"] == 0 and second["pull_up"] == 32


@cocotb.test()
async def the_replica_idles_with_no_leg_on(dut):
    await setup(dut)
    await calibrate(dut, 50.0, -15)
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert int(dut.replica_pull_up.value) == 0 and int(dut.replica_pull_down.value) == 0
        assert dut.compare_clock.value == 0
