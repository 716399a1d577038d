import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from training_pins import Bench, Pin
from kayem import register_map

TOPLEVEL = "sequencer_bench"
PARAMETERS = {"PINS": 8}

CLOSED = {-1: 20.0, 0: 50.0, 1: 30.0, 2: 25.0}


def every_address():
    for name, entry in register_map.REGISTERS.items():
        for pin in range(entry["count"]):
            yield name, pin


def mask(name, access):
    fields = register_map.REGISTERS[name]["fields"].values()
    return sum(((1 << field["width"]) - 1) << field["lsb"] for field in fields if field["access"] == access)


@cocotb.test()
async def reset_values_follow_the_map(dut):
    """Every register reads its generated reset value, and unused addresses read 0."""
    bench = Bench(dut, [Pin() for _ in range(8)])
    await bench.begin()
    for name, pin in every_address():
        value = await bench.read_register(name, pin)
        assert value == register_map.word(name) & ~mask(name, "pulse"), f"{name} {pin} reads {value:#x}"
    for address in (0x07, 0x0C, 0x0F, 0x20, 0xFF):
        assert await bench.read_register("ones_band") != 0
        await FallingEdge(bench.clock)
        dut.reg_address.value = address
        dut.reg_read.value = 1
        await FallingEdge(bench.clock)
        dut.reg_read.value = 0
        await FallingEdge(bench.clock)
        assert int(dut.reg_read_data.value) == 0, f"address {address:#04x} reads a value"


@cocotb.test()
async def writable_fields_read_back(dut):
    """rw fields take ones and zeros, pulse fields read 0, and ro fields ignore writes."""
    bench = Bench(dut, [Pin() for _ in range(8)])
    await bench.begin()
    for name, pin in every_address():
        if name == "control":
            continue
        before = await bench.read_register(name, pin)
        for pattern in (0xFFFFFFFF, 0):
            await bench.write_register(name, pattern, pin)
            value = await bench.read_register(name, pin)
            writable = mask(name, "rw")
            if writable:
                assert value == pattern & writable, f"{name} {pin} reads {value:#x}"
            else:
                assert value == before, f"{name} {pin} took a write"
    await bench.write_register("control", register_map.word("control", low_energy=1, drive=1, write_prbs=1))
    control = await bench.read_register("control")
    assert control == register_map.word("control", low_energy=1, drive=1, write_prbs=1)


@cocotb.test()
async def codes_held_while_training(dut):
    """Writes to a pin's codes during a training are dropped, so a time-out restores the codes
    the training started from."""
    bench = Bench(dut, [Pin(taps_mv=CLOSED) for _ in range(8)])
    await bench.begin()
    for pin in range(8):
        await bench.set_codes(pin, data_phase=10 * pin, vref=3 * pin, monitor_threshold=20)
    await bench.write_register("control", register_map.word("control", start=1))
    await RisingEdge(dut.busy)
    for pin in range(8):
        await bench.set_codes(pin, data_phase=99, vref=31, monitor_threshold=1)
    found = await bench.results()
    assert found["busy"]
    while int(dut.busy.value):
        await RisingEdge(bench.clock)
    found = await bench.results()
    assert found["done"]
    for pin, result in enumerate(found["pins"]):
        assert result["time_out"]
        assert (result["data_phase"], result["vref"], result["monitor_threshold"]) == (10 * pin, 3 * pin, 20)


@cocotb.test()
async def read_in_the_cycle_after_a_write(dut):
    """The port registers writes and reads alike, so a read strobed in the cycle right after a
    write already returns the written word, two cycles after its own strobe and not one."""
    bench = Bench(dut, [Pin() for _ in range(8)])
    await bench.begin()
    address = register_map.address("marker")
    for word in (0x1234, 0xBEEF):
        await FallingEdge(bench.clock)
        dut.reg_address.value = address
        dut.reg_write_data.value = word
        dut.reg_write.value = 1
        await FallingEdge(bench.clock)
        dut.reg_write.value = 0
        dut.reg_read.value = 1
        await FallingEdge(bench.clock)
        dut.reg_read.value = 0
        early = int(dut.reg_read_data.value)
        await FallingEdge(bench.clock)
        assert int(dut.reg_read_data.value) == word, f"reads {int(dut.reg_read_data.value):#x}"
        assert early != word, f"{word:#x} was already there one cycle after the read strobe"
