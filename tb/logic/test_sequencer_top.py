import cocotb
from cocotb.triggers import ClockCycles

from training_pins import Pin, TopBench, ZqReplica, trained_error
from kayem import register_map

TOPLEVEL = "training_top_bench"
PARAMETERS = {"PINS": 2}

CLOSED = {-1: 20.0, 0: 50.0, 1: 30.0, 2: 25.0}


def slice_codes(dut, pins=2):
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
    """Two pins through the read FIFOs at different rclk phases, with the chopped ZQ search on
    a 50 ohm reference first: both pins land within 2 steps and the legs take the ZQ codes."""
    pins = [Pin(centre_code=50, offset_mv=15.0, taps_mv={0: 100.0, 1: 20.0}, edge_ui=0.5,
                sampler_offset_mv=4.0, monitor_offset_mv=-3.0),
            Pin(centre_code=33, offset_mv=-20.0, taps_mv={0: 80.0}, edge_ui=0.1, jitter_ui=0.27,
                sampler_offset_mv=-5.0, monitor_offset_mv=6.0, first_cycle=40)]
    bench, replica = await start_bench(dut, pins)
    for pin in range(2):
        await bench.set_codes(pin, data_phase=40, vref=15)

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
        assert not result["time_out"], f"pin {index} timed out"
        phase_error, threshold_error = trained_error(pin, result)
        dut._log.info(f"pin {index}: {phase_error} codes, {threshold_error:.2f} steps from the centre")
        assert phase_error <= 2 and threshold_error <= 2
        assert slice_codes(dut)[index] == (result["data_phase"], result["data_phase"], result["vref"],
                                           result["monitor_threshold"])
    assert int(dut.pull_up_legs.value) == 0 and int(dut.monitor_enable.value) == 3


@cocotb.test()
async def zq_fail_keeps_codes(dut):
    """A 100 ohm reference fails ZQ: the old codes stay, and the training goes on to trim and
    bootstrap both pins, whose closed eyes then time out."""
    pins = [Pin(centre_code=40, taps_mv=CLOSED), Pin(centre_code=20, taps_mv=CLOSED)]
    bench, _ = await start_bench(dut, pins, rzq_ohm=100.0)
    await bench.write_register("zq_codes", register_map.word("zq_codes", pull_up=30, pull_down=31))
    found = await bench.train()
    status = await bench.read_register("status")
    zq = await bench.read_register("zq_codes")
    dut._log.info(f"status {status:#x}, {found}")
    assert register_map.field(status, "status", "zq_fail")
    assert register_map.field(zq, "zq_codes", "pull_up") == 30
    assert register_map.field(zq, "zq_codes", "pull_down") == 31
    for result in found["pins"]:
        assert result["time_out"] and result["trimmed_zero"] != 0


@cocotb.test()
async def low_energy_holds_every_code(dut):
    """low_energy powers the monitor down on every pin while every slice and leg code holds."""
    bench, _ = await start_bench(dut, [Pin(), Pin()])
    await bench.set_codes(0, data_phase=71, vref=9, monitor_threshold=21)
    await bench.set_codes(1, data_phase=5, vref=27, monitor_threshold=12)
    await bench.write_register("control", register_map.word("control", terminate=1))
    await ClockCycles(bench.clock, 4)
    held = (slice_codes(dut), int(dut.pull_up_legs.value), int(dut.pull_down_legs.value))
    assert held[0] == [(71, 71, 9, 21), (5, 5, 27, 12)] and held[1] == 32 and held[2] == 0
    assert int(dut.monitor_enable.value) == 3

    await bench.write_register("control", register_map.word("control", terminate=1, low_energy=1))
    await ClockCycles(bench.clock, 4)
    for _ in range(50):
        assert int(dut.monitor_enable.value) == 0
        assert (slice_codes(dut), int(dut.pull_up_legs.value), int(dut.pull_down_legs.value)) == held
        await ClockCycles(bench.clock, 40)
    control = await bench.read_register("control")
    assert register_map.field(control, "control", "low_energy") == 1

    await bench.write_register("control", register_map.word("control", terminate=1))
    await ClockCycles(bench.clock, 4)
    assert int(dut.monitor_enable.value) == 3
    assert (slice_codes(dut), int(dut.pull_up_legs.value), int(dut.pull_down_legs.value)) == held
