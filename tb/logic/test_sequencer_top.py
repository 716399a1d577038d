import cocotb
from cocotb.triggers import ClockCycles

from training_pins import Pin, TopBench, ZqReplica, trained_error
from kayem import register_map

TOPLEVEL = "training_top_bench"
PARAMETERS = {"PINS": 1}



def slice_codes(dut, pins=1):
    data, monitor = int(dut.data_phase.value), int(dut.monitor_phase.value)
    vref, threshold = int(dut.vref_code.value), int(dut.threshold_code.value)
    return [((data >> 7 * p) & 127, (monitor >> 7 * p) & 127, (vref >> 5 * p) & 31, (threshold >> 5 * p) & 31)
            for p in range(pins)]


async def start_bench(dut, pins, rzq_ohm=50.0):
    bench = TopBench(dut, pins)
    await bench.begin()
    replica = ZqReplica(dut, rzq_ohm, offset_mv=8.0)
    cocotb.start_soon(replica.run())
    return bench, replica


@cocotb.test()
async def training_through_the_top(dut):
    """A small eye through the read FIFO, with the chopped ZQ search on a 50 ohm reference first:
    the pin lands within 2 steps, and the pull-up legs take the ZQ code while it trains."""
    pins = [Pin(centre_code=33, offset_mv=-20.0, taps_mv={0: 80.0}, edge_ui=0.1, jitter_ui=0.27,
                sampler_offset_mv=-5.0, monitor_offset_mv=6.0, first_cycle=40)]
    bench, replica = await start_bench(dut, pins)
    await bench.set_codes(0, data_phase=40, vref=15)

    legs_in_training = []

    async def watch_legs():
        await ClockCycles(bench.clock, 20000)
        legs_in_training.append(int(dut.pull_up_legs.value))

    cocotb.start_soon(watch_legs())
    found = await bench.train()
    status = await bench.read_register("status")
    zq = await bench.read_register("zq_codes")
    pull_up = register_map.field(zq, "zq_codes", "pull_up")
    pull_down = register_map.field(zq, "zq_codes", "pull_down")
    dut._log.info(f"zq {pull_up}/{pull_down} after {replica.compares} compares, {found}")
    assert not register_map.field(status, "status", "zq_fail")
    assert pull_up == 32 and pull_down in (32, 33)
    assert legs_in_training == [pull_up], "the termination was off while training"

    for index, (pin, result) in enumerate(zip(pins, found["pins"])):
        assert not result["time_out"], "the pin timed out"
        phase_error, threshold_error = trained_error(pin, result)
        dut._log.info(f"pin {index}: {phase_error} codes, {threshold_error:.2f} steps from the centre")
        assert phase_error <= 2 and threshold_error <= 2
        assert slice_codes(dut)[index] == (result["data_phase"], result["data_phase"], result["vref"],
                                           result["monitor_threshold"])
    assert int(dut.pull_up_legs.value) == 0 and int(dut.monitor_enable.value) == 1


