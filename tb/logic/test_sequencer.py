import cocotb
import numpy as np

from training_pins import Bench, Pin, circular_codes, trained_error
from kayem import model

TOPLEVEL = "sequencer_bench"
PARAMETERS = {"PINS": 1}

HELD = {"data_phase": 37, "vref": 12, "monitor_threshold": 19}
STEP_BOOTSTRAP, STEP_FIRST_MAP = 2, 3


async def train(dut, pin, held=HELD, watch=False):
    bench = Bench(dut, [pin])
    await bench.begin()
    await bench.set_codes(0, held["data_phase"], held["vref"], held["monitor_threshold"])
    bench.watch_points = watch
    found = await bench.train()
    dut._log.info(f"result {found['pins'][0]}")
    assert found["done"] and not found["busy"]
    return bench, found["pins"][0]


def assert_unchanged(dut, result, held=HELD):
    """A time-out keeps the pin's registers and drives its held codes."""
    assert result["time_out"], "the pin trained"
    for name, value in held.items():
        assert result[name] == value, f"{name} moved to {result[name]}"
    assert int(dut.data_phase.value) == held["data_phase"]
    assert int(dut.monitor_phase.value) == held["data_phase"]
    assert int(dut.vref_code.value) == held["vref"]
    assert int(dut.threshold_code.value) == held["monitor_threshold"]
    assert int(dut.cal.value) == 0


def assert_trained(dut, pin, result, steps=2):
    assert not result["time_out"], "the pin timed out"
    phase_error, threshold_error = trained_error(pin, result)
    dut._log.info(f"centre {pin.eye_centre()}, errors {phase_error} codes, {threshold_error:.2f} steps")
    assert phase_error <= steps and threshold_error <= steps
    assert int(dut.data_phase.value) == result["data_phase"]
    assert int(dut.vref_code.value) == result["vref"]


@cocotb.test()
async def closed_eye(dut):
    """ISI from four bits closes the eye at every phase: time_out with every code kept."""
    pin = Pin(centre_code=40, taps_mv={-1: 20.0, 0: 50.0, 1: 30.0, 2: 25.0})
    assert pin.eye_centre() is None
    bench, result = await train(dut, pin, watch=True)
    assert_unchanged(dut, result)
    starts = [point for point in bench.points if point["step"] == STEP_BOOTSTRAP]
    assert starts and all(point["recurrence"] > 0 for point in starts)


@cocotb.test()
async def majority_of_three(dut):
    """80 mV x b[n] + 55 mV x (b[n-1] + b[n+1]): sampler 0 puts out the majority of three bits,
    whose ones count passes ones_band, so only the PRBS7 recurrence rejects every start."""
    pin = Pin(centre_code=40, taps_mv={-1: 55.0, 0: 80.0, 1: 55.0}, edge_ui=0.5)
    assert pin.eye_centre() is None
    held = dict(HELD, data_phase=40, vref=15)
    bench, result = await train(dut, pin, held, watch=True)
    assert_unchanged(dut, result, held)
    starts = [point for point in bench.points if point["step"] == STEP_BOOTSTRAP]
    assert len(starts) == 24, "a start was skipped or scanned"
    assert all(point["recurrence"] > 0 for point in starts)
    assert any(1000 <= point["data_ones"] <= 1060 for point in starts)


@cocotb.test()
async def counts_tie_past_the_edge(dut):
    """A 120 mV by 0.44 UI eye seen by a monitor whose clock is one UI late, so that every point
    lies past the eye's edge. At this window position the next bit's ones count equals sampler
    0's, but every point disagrees, so no point is inside and the pin times out."""
    pin = Pin(centre_code=40, taps_mv={0: 120.0}, edge_ui=0.1, jitter_ui=0.275, monitor_lag_ui=1.0,
              first_cycle=26)
    held = dict(HELD, data_phase=40, vref=15)
    bench, result = await train(dut, pin, held, watch=True)
    assert_unchanged(dut, result, held)
    maps = [point for point in bench.points if point["step"] == STEP_FIRST_MAP]
    assert len(maps) == 1024
    assert not any(point["disagreements"] == 0 for point in maps)

    # the same map judged by equal counts alone would have trained
    ties = np.zeros((32, 32), dtype=bool)
    for point in maps:
        ties[point["threshold"], point["column"]] = (point["monitor_ones"] == point["data_ones"]
                                                     and 1000 <= point["data_ones"] <= 1060)
    dut._log.info(f"{ties.sum()} of the map's points tie")
    assert not model.map_centre(ties, result["trimmed_zero"])["time_out"]


@cocotb.test()
async def pin_held_at_one(dut):
    """A silent DRAM leaves the pad at 0.70 V: every sampler counts 2048, outside ones_band."""
    pin = Pin(held_mv=175.0)
    bench, result = await train(dut, pin, watch=True)
    assert_unchanged(dut, result)
    starts = [point for point in bench.points if point["step"] == STEP_BOOTSTRAP]
    assert starts and all(point["data_ones"] == 2048 for point in starts)


@cocotb.test()
async def pin_held_above_vref(dut):
    """A pad held at 0.60 V never crosses Vref at any bootstrap start."""
    pin = Pin(held_mv=75.0)
    bench, result = await train(dut, pin, watch=True)
    assert_unchanged(dut, result)
    starts = [point for point in bench.points if point["step"] == STEP_BOOTSTRAP]
    assert starts and all(point["data_ones"] == 2048 for point in starts)


@cocotb.test()
async def small_eye_at_slow_corner(dut):
    """An 80 mV by 0.45 UI eye, its middle 30 mV below Vref, sampler 0 10 mV high and the held
    phase at the eye's edge: sampler 0 is outside at the nominal Vref, and training still
    lands within 2 steps."""
    pin = Pin(centre_code=72, offset_mv=-30.0, taps_mv={0: 80.0}, edge_ui=0.1, jitter_ui=0.27,
              sampler_offset_mv=10.0, monitor_offset_mv=3.0)
    centre = pin.eye_centre()
    assert abs(centre["height_mv"] - 80) < 1 and abs(centre["width_ui"] - 0.45) < 0.01
    bench, result = await train(dut, pin, dict(HELD, data_phase=72 - 7, vref=15))
    assert_trained(dut, pin, result)


@cocotb.test()
async def centre_near_code_zero(dut):
    """An eye centred 5 codes past interpolator code 0: the phase window wraps the turn."""
    pin = Pin(centre_code=5, offset_mv=12.0, taps_mv={0: 100.0, 1: 20.0}, edge_ui=0.6,
              monitor_offset_mv=-2.0)
    bench, result = await train(dut, pin, dict(HELD, data_phase=126, vref=15), watch=True)
    assert_trained(dut, pin, result)
    phases = {point["phase"] for point in bench.points if point["step"] >= STEP_FIRST_MAP}
    assert {127, 0} <= phases, "the window did not wrap"
    assert circular_codes(result["data_phase"], 5) <= 2
