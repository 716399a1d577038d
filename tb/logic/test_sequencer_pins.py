import cocotb

from training_pins import Bench, Pin, trained_error

TOPLEVEL = "sequencer_bench"
PARAMETERS = {"PINS": 8}

# eye centre code, signal middle above nominal Vref (mV), sampler 0 and monitor offsets (mV)
SPREAD = [
    (20, 25.0, 4.0, -3.0),
    (29, -18.0, -6.0, 2.0),
    (41, 8.0, 0.0, 7.0),
    (14, -30.0, 9.0, -8.0),
    (35, 30.0, -9.0, 1.0),
    (26, 0.0, 3.0, -12.0),
    (48, -10.0, -2.0, 5.0),
]


@cocotb.test()
async def eight_pins_in_parallel(dut):
    """Seven pins with skew, Vref offset and sampler offsets spread, and one closed pin, all
    trained at once from data phase 24: the open pins land within 2 steps, the closed one times
    out with its codes kept."""
    pins = [Pin(centre_code=centre, offset_mv=offset, taps_mv={0: 110.0, 1: 15.0}, edge_ui=0.4,
                jitter_ui=0.1, sampler_offset_mv=sampler, monitor_offset_mv=monitor, first_cycle=11 * k)
            for k, (centre, offset, sampler, monitor) in enumerate(SPREAD)]
    pins.insert(5, Pin(centre_code=30, taps_mv={-1: 20.0, 0: 50.0, 1: 30.0, 2: 25.0}))
    bench = Bench(dut, pins)
    await bench.begin()
    for pin in range(8):
        await bench.set_codes(pin, data_phase=24, vref=15, monitor_threshold=16)
    found = await bench.train()
    assert found["done"]
    for index, (pin, result) in enumerate(zip(pins, found["pins"])):
        dut._log.info(f"pin {index}: {result}")
        if index == 5:
            assert result["time_out"]
            assert (result["data_phase"], result["vref"], result["monitor_threshold"]) == (24, 15, 16)
            continue
        assert not result["time_out"], f"pin {index} timed out"
        phase_error, threshold_error = trained_error(pin, result)
        dut._log.info(f"pin {index}: {phase_error} codes, {threshold_error:.2f} steps from the centre")
        assert phase_error <= 2 and threshold_error <= 2
