import cocotb
from cocotb.triggers import Timer

from training_pins import THRESHOLD_STEP_MV, THRESHOLD_ZERO, WORD_CLOCK_PS, Bench, Pin

TOPLEVEL = "sequencer_bench"
PARAMETERS = {"PINS": 1}

STEP_TRIM = 1
HALF_STEP_MV = THRESHOLD_STEP_MV / 2


async def trimmed_zero(dut, pin):
    """Run the trim alone and return the trimmed zero in half codes, or None on a time-out."""
    bench = Bench(dut, [pin])
    await bench.begin()
    await bench.write_register("control", 1)
    seen_trim = False
    for _ in range(200):
        await Timer(100 * WORD_CLOCK_PS, unit="ps")
        step = int(dut.u_sequencer.step.value)
        seen_trim |= step == STEP_TRIM
        if (seen_trim and step != STEP_TRIM) or not int(dut.busy.value):
            break
    assert seen_trim, "the trim never ran"
    results = await bench.read_register("pin_results")
    status = await bench.read_register("status")
    if status >> 8 & 1:
        return None
    return results & 63


def residual_mv(pin, zero_half):
    """Monitor trip at the trimmed half code, less what the monitor sees with cal set."""
    trip = (zero_half / 2 - THRESHOLD_ZERO) * THRESHOLD_STEP_MV + pin.monitor_offset_mv
    return trip - pin.preamp_offset_mv


async def check_trim(dut, pin, expected_half):
    zero = await trimmed_zero(dut, pin)
    assert zero is not None, "the trim timed out"
    residual = residual_mv(pin, zero)
    dut._log.info(f"trimmed zero {zero} half codes, residual {residual:+.2f} mV")
    assert zero == expected_half
    assert abs(residual) <= HALF_STEP_MV + 1e-9


@cocotb.test()
async def trim_at_half_a_step(dut):
    """The input sits exactly on code 16's trip and the monitor counts exactly 1024 there, which
    is not below half, so code 17 is the first below and the zero is 16.5: half a step off."""
    pin = Pin(monitor_offset_mv=0.0)
    await check_trim(dut, pin, 2 * 17 - 1)
    assert residual_mv(pin, 33) == HALF_STEP_MV


@cocotb.test()
async def trim_plus_4mv(dut):
    """A monitor 4 mV high first counts below half at code 16: zero 15.5, 1 mV off."""
    await check_trim(dut, Pin(monitor_offset_mv=4.0), 2 * 16 - 1)


@cocotb.test()
async def trim_minus_37mv(dut):
    """A monitor 37 mV low still counts ones up to code 19: zero 19.5, 2 mV off."""
    await check_trim(dut, Pin(monitor_offset_mv=-37.0), 2 * 20 - 1)


@cocotb.test()
async def trim_preamp_offset(dut):
    """A preamp 12 mV high and a monitor 6 mV low put the trip 18 mV below the input: zero 17.5."""
    await check_trim(dut, Pin(preamp_offset_mv=12.0, monitor_offset_mv=-6.0), 2 * 18 - 1)


@cocotb.test()
async def trim_below_half_at_code_zero(dut):
    """A monitor 200 mV high counts below half already at code 0, so there is no code below."""
    assert await trimmed_zero(dut, Pin(monitor_offset_mv=200.0)) is None


@cocotb.test()
async def trim_never_falls(dut):
    """A monitor 200 mV low counts ones at every code, so the count never falls below half."""
    assert await trimmed_zero(dut, Pin(monitor_offset_mv=-200.0)) is None
