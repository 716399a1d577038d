import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kayem import measure, register_map  # noqa: E402

PERIOD = measure.PRBS7_PERIOD
WORDS = 127                          # replay length, four 3.2 GHz cycles a word
CYCLES = 4 * WORDS
CODES_PER_UI = 32
CODES_PER_TURN = 128
VREF_NOMINAL = 15
VREF_STEP_MV = 5.0
THRESHOLD_STEP_MV = 10.0
THRESHOLD_ZERO = 16
WORD_CLOCK_PS = 1250
LINE = measure.prbs7(PERIOD).astype(int)


# PIN

@dataclass
class Pin:
    """One pin as the samplers see it, in mV at the sampler input and in interpolator codes.

    Bit n of the line is centred at t = n UI. Between two bit centres the level moves from one
    centre value to the next over edge_ui, around the bit boundary. The boundary moves by
    jitter_ui, later after two equal bits and earlier after a change. A centre value is the sum
    of taps_mv[j] * b[n - j], placed so that its middle lies offset_mv above Vref at code 15."""

    centre_code: float = 0.0             # data interpolator code at the middle of the eye
    offset_mv: float = 0.0               # signal middle above Vref at code 15
    taps_mv: dict = field(default_factory=lambda: {0: 120.0})
    edge_ui: float = 0.5
    jitter_ui: float = 0.0
    sampler_offset_mv: float = 0.0       # data sampler 0's own offset
    monitor_offset_mv: float = 0.0       # the monitor's own offset
    preamp_offset_mv: float = 0.0        # seen by every sampler, and by the trim
    monitor_lag_ui: float = 0.0          # monitor clock late against the data clock
    held_mv: float | None = None         # a pad held at one level, above Vref at code 15
    first_cycle: int = 0                 # line cycle at word 0 of the replay

    def centres(self):
        taps = self.taps_mv
        base = self.offset_mv - sum(taps.values()) / 2
        return base + sum(level * np.roll(LINE, lag) for lag, level in taps.items())

    def level(self, t_ui):
        """Sampler input before Vref, at line times t_ui."""
        t_ui = np.asarray(t_ui, dtype=float)
        if self.held_mv is not None:
            return np.full(t_ui.shape, float(self.held_mv))
        centres = self.centres()
        n = np.floor(t_ui).astype(int)
        u = t_ui - n
        edge = max(self.edge_ui, 1e-9)
        late = np.where(LINE[n % PERIOD] == LINE[(n - 1) % PERIOD], 1.0, -1.0)
        boundary = 0.5 + self.jitter_ui * late
        weight = np.clip((u - (boundary - edge / 2)) / edge, 0.0, 1.0)
        here, there = centres[n % PERIOD], centres[(n + 1) % PERIOD]
        return here + (there - here) * weight

    def data_offset_ui(self, data_code):
        return (((data_code - self.centre_code + 64) % CODES_PER_TURN) - 64) / CODES_PER_UI

    def streams(self, data_code, monitor_code, vref_code, threshold_code, cal):
        """Sampler 0 and monitor decisions over the replay, cycle by cycle."""
        cycles = np.arange(CYCLES) + self.first_cycle
        data_time = 4 * cycles + self.data_offset_ui(data_code)
        shift = (((monitor_code - data_code + 64) % CODES_PER_TURN) - 64) / CODES_PER_UI
        monitor_time = data_time + shift + self.monitor_lag_ui
        vref_mv = (vref_code - VREF_NOMINAL) * VREF_STEP_MV
        if cal:
            data_in = np.full(CYCLES, self.preamp_offset_mv)
            monitor_in = data_in.copy()
        else:
            data_in = self.level(data_time) - vref_mv + self.preamp_offset_mv
            monitor_in = self.level(monitor_time) - vref_mv + self.preamp_offset_mv
        trip = (threshold_code - THRESHOLD_ZERO) * THRESHOLD_STEP_MV + self.monitor_offset_mv
        data = decide(data_in, self.sampler_offset_mv)
        monitor = decide(monitor_in, trip)
        return data, monitor

    def eye_centre(self):
        """Centre of the sampler 0 eye on a fine grid: phase code and level above Vref at code 15.

        The phase is the middle of the widest run of open phases at the best threshold (the
        middle one of equally good thresholds), and the level is the vertical middle there."""
        step = 0.25
        offsets = np.arange(-16, 16 + step, step)
        bits = np.arange(PERIOD)
        lows, highs = [], []
        for offset in offsets:
            values = self.level(bits + offset / CODES_PER_UI)
            lows.append(values[LINE == 0].max())
            highs.append(values[LINE == 1].min())
        lows, highs = np.array(lows), np.array(highs)
        runs = []
        for threshold in np.arange(np.floor(lows.min()), np.ceil(highs.max()) + 1):
            flags = list((lows < threshold) & (highs > threshold)) + [False]
            best, run = (0, 0), 0
            for k, is_open in enumerate(flags):
                if is_open:
                    run += 1
                else:
                    if run > best[0]:
                        best = (run, k - run)
                    run = 0
            runs.append(best)
        widest = max((width for width, _ in runs), default=0)
        if widest == 0:
            return None
        chosen = [run for run in runs if run[0] == widest]
        width, first = chosen[len(chosen) // 2]
        k = first + (width - 1) // 2
        return {"phase_code": self.centre_code + offsets[first] + (width - 1) / 2 * step,
                "level_mv": (lows[k] + highs[k]) / 2,
                "height_mv": highs[k] - lows[k], "width_ui": (width - 1) * step / CODES_PER_UI}


def decide(value, trip):
    """A comparator, with a level exactly at its trip deciding 1 and 0 on alternate cycles."""
    ones = (value > trip).astype(int)
    tie = np.isclose(value, trip, rtol=0.0, atol=1e-9)
    ones[tie] = (np.arange(value.size)[tie] + 1) % 2
    return ones


def pack(bits_by_pin):
    value = 0
    for pin, bits in enumerate(bits_by_pin):
        value |= int("".join(str(int(bit)) for bit in bits[::-1]), 2) << (CYCLES * pin)
    return value


def circular_codes(a, b):
    return abs(((a - b + 64) % CODES_PER_TURN) - 64)


# BENCH

class Bench:
    """Drives sequencer_bench: clock, reset, register port, and a stream per pin at its codes."""

    def __init__(self, dut, pins, clock=None):
        self.dut = dut
        self.clock = dut.clk if clock is None else clock
        self.pins = list(pins)
        self.count = len(self.pins)
        self.cache = {}
        self.points = []
        self.watch_points = False
        self.code_changes = 0

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        self.drive_inputs()
        self.write_streams()
        await Timer(5 * WORD_CLOCK_PS, unit="ps")
        await RisingEdge(self.clock)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(self.clock)
        cocotb.start_soon(self.feed())
        cocotb.start_soon(self.watch())

    def codes(self):
        dut = self.dut
        data = int(dut.data_phase.value)
        monitor = int(dut.monitor_phase.value)
        vref = int(dut.vref_code.value)
        threshold = int(dut.threshold_code.value)
        cal = int(dut.cal.value)
        return [((data >> 7 * p) & 127, (monitor >> 7 * p) & 127, (vref >> 5 * p) & 31,
                 (threshold >> 5 * p) & 31, (cal >> p) & 1) for p in range(self.count)]

    def drive_inputs(self):
        self.dut.stream_valid.value = (1 << self.count) - 1

    def pin_streams(self):
        """Each pin's sampler 0 and monitor streams at its present codes."""
        found = []
        for p, codes in enumerate(self.codes() if self.dut.rst_n.value == 1 else [(0, 0, 15, 16, 0)] * self.count):
            key = (p, codes)
            if key not in self.cache:
                self.cache[key] = self.pins[p].streams(*codes)
            found.append(self.cache[key])
        return found

    def write_streams(self):
        streams = self.pin_streams()
        self.dut.sampler_stream.value = pack([data for data, _ in streams])
        self.dut.monitor_stream.value = pack([monitor for _, monitor in streams])

    async def feed(self):
        while True:
            await ValueChange(self.dut.codes)
            self.code_changes += 1
            self.write_streams()

    async def watch(self):
        """With watch_points set, read the map port after every point."""
        while True:
            await RisingEdge(self.dut.point_counted)
            if not self.watch_points:
                continue
            await RisingEdge(self.clock)
            await RisingEdge(self.clock)
            index = await self.read_register("map_index")
            ones = await self.read_register("map_ones")
            errors = await self.read_register("map_errors")
            point = {name: register_map.field(index, "map_index", name)
                     for name in ("threshold", "column", "phase", "start", "step")}
            point.update(monitor_ones=register_map.field(ones, "map_ones", "monitor"),
                         data_ones=register_map.field(ones, "map_ones", "data"),
                         disagreements=register_map.field(errors, "map_errors", "disagreements"),
                         recurrence=register_map.field(errors, "map_errors", "recurrence"))
            self.points.append(point)

    # register port; the watcher and the test share it, one access a cycle
    async def write_register(self, name, value, pin=0):
        dut = self.dut
        await FallingEdge(self.clock)
        dut.reg_address.value = register_map.address(name, pin)
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(self.clock)
        dut.reg_write.value = 0

    async def read_register(self, name, pin=0):
        dut = self.dut
        await FallingEdge(self.clock)
        dut.reg_address.value = register_map.address(name, pin)
        dut.reg_read.value = 1
        await FallingEdge(self.clock)
        dut.reg_read.value = 0
        await FallingEdge(self.clock)            # read data is valid two cycles after the strobe
        return int(dut.reg_read_data.value)

    async def set_codes(self, pin, data_phase, vref, monitor_threshold=16):
        await self.write_register("pin_codes", register_map.word(
            "pin_codes", data_phase=data_phase % CODES_PER_TURN, vref=vref,
            monitor_threshold=monitor_threshold), pin)

    async def train(self, limit_cycles=2_000_000):
        """Start a training, wait for its end and return every pin's codes and results."""
        dut = self.dut
        await self.write_register("control", register_map.word("control", start=1))
        await RisingEdge(dut.busy)
        cycles = 0
        while int(dut.busy.value):
            await Timer(1000 * WORD_CLOCK_PS, unit="ps")
            cycles += 1000
            assert cycles < limit_cycles, "training did not end"
        return await self.results()

    async def results(self):
        status = await self.read_register("status")
        found = {"done": register_map.field(status, "status", "done"),
                 "busy": register_map.field(status, "status", "busy"), "pins": []}
        time_out = register_map.field(status, "status", "time_out")
        for p in range(self.count):
            codes = await self.read_register("pin_codes", p)
            results = await self.read_register("pin_results", p)
            entry = {"time_out": bool(time_out >> p & 1)}
            entry.update({name: register_map.field(codes, "pin_codes", name)
                          for name in ("data_phase", "vref", "monitor_threshold")})
            entry.update({name: register_map.field(results, "pin_results", name)
                          for name in ("trimmed_zero", "eye_height", "eye_width")})
            found["pins"].append(entry)
        return found


class TopBench(Bench):
    """Drives training_top_bench: the same pins as deserialiser entries on each pin's rclk."""

    ENTRIES = CYCLES // 2

    def __init__(self, dut, pins):
        super().__init__(dut, pins, clock=dut.u_logic.wclk)

    def drive_inputs(self):
        self.dut.zq_decision.value = 0

    def write_streams(self):
        value = 0
        for p, (data, monitor) in enumerate(self.pin_streams()):
            value |= self.entries(self.pins[p], data, monitor) << (10 * self.ENTRIES * p)
        self.dut.entry_stream.value = value

    @classmethod
    def entries(cls, pin, data, monitor):
        """r0..r7, rm0 and rm1 of each rclk cycle: two 3.2 GHz cycles, sampler 0 in r0 and r4.
        Samplers 1 to 3 take the line's bits, which training does not look at."""
        cycles = np.arange(CYCLES) + pin.first_cycle
        line = np.array([LINE[(4 * cycles + k) % PERIOD] for k in range(4)])
        line[0] = data
        first, second = line[:, 0::2], line[:, 1::2]
        table = np.vstack((first, second, monitor[0::2], monitor[1::2])).T
        bits = table.reshape(-1)
        return int("".join(str(int(bit)) for bit in bits[::-1]), 2)


class ZqReplica:
    """The ZQ replica's comparator from leg tables of 1600 and 1632 ohm a unit: with chop low
    its inp is the selected node and inn is VDDQ/2, chop high swaps them, and q is high when
    inp - inn passes the offset."""

    VDDQ = 0.7

    def __init__(self, dut, rzq_ohm=50.0, offset_mv=8.0):
        self.dut = dut
        self.rzq_ohm = rzq_ohm
        self.offset = offset_mv * 1e-3
        self.compares = 0

    def node(self):
        dut = self.dut
        pull_up_code, pull_down_code = int(dut.zq_pull_up.value), int(dut.zq_pull_down.value)
        pull_up = 1600.0 / pull_up_code if pull_up_code else float("inf")
        if int(dut.zq_select_pull_down.value) == 0:
            return self.VDDQ * self.rzq_ohm / (self.rzq_ohm + pull_up)
        if not pull_down_code:
            return self.VDDQ
        pull_down = 1632.0 / pull_down_code
        return self.VDDQ * pull_down / (pull_up + pull_down)

    async def run(self):
        while True:
            await RisingEdge(self.dut.zq_clock)
            inputs = (self.node(), self.VDDQ / 2)
            if int(self.dut.zq_chop.value):
                inputs = inputs[::-1]
            self.dut.zq_decision.value = int(inputs[0] - inputs[1] > self.offset)
            self.compares += 1


def trained_error(pin, result):
    """Phase error in codes and threshold error in monitor steps, against the pin's eye centre.

    Every bit has the same eye, so the phase error is taken to the nearest of the four centres
    in a turn; the marker alignment absorbs the bit that sampler 0 then takes. The trained level
    is where data sampler 0 decides at the trained Vref code."""
    centre = pin.eye_centre()
    level = ((result["vref"] - VREF_NOMINAL) * VREF_STEP_MV - pin.preamp_offset_mv + pin.sampler_offset_mv)
    phase_error = min(circular_codes(result["data_phase"], centre["phase_code"] + CODES_PER_UI * k)
                      for k in range(4))
    return (phase_error,
            abs(level - centre["level_mv"]) / THRESHOLD_STEP_MV)
