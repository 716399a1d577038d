import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, Lock, ReadOnly, Timer

from kayem import model, register_map

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tb" / "model" / "model_harness.sv"
TOPLEVEL = "model_harness"
# The loop runs on Verilator, because Icarus took 14 to 16 CPU seconds a 100,000 word clocks of
# the harness and logic, over 200 s a sequence. Warnings from the logic are logged, not fatal.
SIMULATOR = "verilator"
# The generated C++ is compiled at -O2 in place of Verilator's -Os, which ran a case 15% slower.
BUILD_ARGS = {"verilator": ["--timing", "-O3", "-Wno-fatal", "-CFLAGS", "-O2"], "icarus": []}

PINS = register_map.PINS
WORD_PS = 1250                      # 800 MHz word clock
WORDS = model.STREAM_CYCLES // 2    # rclk cycles in a stream, two 3.2 GHz cycles each
ZQ_OFFSET_MV = 8.0                  # comparator offset referred to its inp, about 2 sigma of a 24-fin pair
RESET_PS = 40_000                   # reset released at 20 ns, then the synchronisers
POLL_WORDS = 4096
MAP_READ_DELAY_WORDS = 64           # the read port shows the last point counted, a few words after it ends
MAX_WORD_CLOCKS = 3_000_000         # about twice the whole sequence
MAP_SIZE = 32
MAP_POINTS = MAP_SIZE * MAP_SIZE
MAP_STEPS = ("second_map", "first_map")   # the last map taken first

CODE_FIELDS = (                     # the harness's codes vector, least significant first
    ("zq_chop", 1, 1), ("zq_select_pull_down", 1, 1), ("zq_pull_down", 6, 1), ("zq_pull_up", 6, 1),
    ("pull_up_legs", 6, 1), ("monitor_enable", 1, PINS), ("cal", 1, PINS), ("threshold_code", 5, PINS),
    ("vref_code", 5, PINS), ("monitor_phase", 7, PINS), ("data_phase", 7, PINS),
)
STEPS = register_map.REGISTERS["map_index"]["fields"]["step"]["values"]
PIN_FIELDS = ("data_phase", "monitor_phase", "vref_code", "threshold_code", "cal", "monitor_enable")


class TrainingError(RuntimeError):
    pass


# CODES

def decode(value):
    """The harness's codes vector as a dict; per-pin fields are lists, pin 0 first."""
    codes = {}
    for name, width, count in CODE_FIELDS:
        mask = (1 << width) - 1
        fields = [(value >> (width * pin)) & mask for pin in range(count)]
        codes[name] = fields if count > 1 else fields[0]
        value >>= width * count
    return codes


def pack(bits):
    """A 0/1 array as an integer, element 0 in bit 0."""
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


# ONE PIN OF THE MODEL

class Lane:
    """A model pin as the logic sees it: its streams at the codes the logic holds now.

    The pin is rebuilt for each termination code that the pull-up legs take, while its noise
    generator runs on, so every stream draws fresh noise."""

    def __init__(self, params, spec, seed, transfer=None):
        self.params = params
        self.spec = spec
        self.transfer = transfer
        self.random = np.random.default_rng(seed)
        self.streams = {}
        self.data_key = None
        self.monitor_key = None

    def at(self, termination_code):
        """The pin's streams with its pad terminated by the given pull-up code."""
        if termination_code not in self.streams:
            pin = model.Pin(self.params, termination_code, skew_ps=self.spec.get("skew_ps", 0.0),
                            vref_offset_mv=self.spec.get("vref_offset_mv", 0.0),
                            pole_ghz=self.spec.get("pole_ghz"), transfer=self.transfer)
            self.streams[termination_code] = model.Streams(pin, self.random)
        return self.streams[termination_code]

    def data(self, termination_code, phase, vref, cal):
        """New data stream bits when the codes that shape them moved, else None."""
        key = (termination_code, phase, vref, cal)
        if key == self.data_key:
            return None
        self.data_key = key
        return self.at(termination_code).data(phase, vref, bool(cal)).reshape(-1)

    def monitor(self, termination_code, phase, monitor_phase, vref, threshold, cal, enable):
        key = (termination_code, phase, monitor_phase, vref, threshold, cal, enable)
        if key == self.monitor_key:
            return None
        self.monitor_key = key
        if not enable:
            return np.zeros(model.STREAM_CYCLES, dtype=np.int8)
        return self.at(termination_code).monitor(phase, monitor_phase, vref, threshold, bool(cal))


# BENCH, INSIDE THE SIMULATOR

class Bench:
    def __init__(self, dut, job):
        self.dut = dut
        self.job = job
        self.params = model.check_params(job["figures"])
        self.lanes = [Lane(self.params, spec, (job["seed"], pin)) for pin, spec in enumerate(job["pins"])]
        if len(self.lanes) != PINS:
            raise TrainingError(f"the logic has {PINS} pins, the job {len(self.lanes)}")
        self.lock = Lock()
        self.point_ended = Event()
        self.trace = []
        self.points = []
        self.changes = 0

    # REGISTER PORT

    async def write(self, register, pin=0, **fields):
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.wclk)
            dut.reg_address.value = register_map.address(register, pin)
            dut.reg_write_data.value = register_map.word(register, **fields)
            dut.reg_write.value = 1
            await FallingEdge(dut.wclk)
            dut.reg_write.value = 0

    async def read(self, register, pin=0):
        """The register's word; read data is valid two cycles after the read strobe."""
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.wclk)
            dut.reg_address.value = register_map.address(register, pin)
            dut.reg_read.value = 1
            await FallingEdge(dut.wclk)
            dut.reg_read.value = 0
            await FallingEdge(dut.wclk)
            return int(dut.reg_read_data.value)

    def fields(self, register, word):
        return {name: register_map.field(word, register, name) for name in register_map.REGISTERS[register]["fields"]}

    # MODEL STREAMS

    async def follow_codes(self):
        """Rewrite the streams and the ZQ decision whenever a code moves."""
        dut = self.dut
        map_pin = self.job["map_pin"]
        last = None
        while True:
            await dut.codes.value_change
            await ReadOnly()
            value = dut.codes.value
            if not value.is_resolvable:
                continue
            value = int(value)
            cycle = int(dut.cycle.value)
            codes = decode(value)
            self.trace.append((cycle, value))
            self.changes += 1

            level = model.zq_decision(self.params, codes["zq_select_pull_down"], codes["zq_pull_up"],
                                      codes["zq_pull_down"], codes["zq_chop"], self.job["zq_offset_mv"],
                                      self.job["rzq_ohm"])
            streams = []
            for pin, lane in enumerate(self.lanes):
                termination = codes["pull_up_legs"]
                data = lane.data(termination, codes["data_phase"][pin], codes["vref_code"][pin], codes["cal"][pin])
                monitor = lane.monitor(termination, codes["data_phase"][pin], codes["monitor_phase"][pin],
                                       codes["vref_code"][pin], codes["threshold_code"][pin], codes["cal"][pin],
                                       codes["monitor_enable"][pin])
                streams.append((pin, data, monitor))
            if last is not None and any(codes[name][map_pin] != last[name][map_pin]
                                        for name in ("monitor_phase", "threshold_code", "data_phase", "vref_code", "cal")):
                self.point_ended.set()
            last = codes

            await Timer(1, "ps")
            dut.zq_level.value = level
            for pin, data, monitor in streams:
                if data is not None:
                    dut.lane[pin].data_stream.value = pack(data)
                if monitor is not None:
                    dut.lane[pin].monitor_stream.value = pack(monitor)

    async def read_points(self):
        """Each point of the chosen pin from the map read port, once its count has ended."""
        while True:
            await self.point_ended.wait()
            self.point_ended.clear()
            await Timer(MAP_READ_DELAY_WORDS * WORD_PS, "ps")
            index = self.fields("map_index", await self.read("map_index"))
            ones = self.fields("map_ones", await self.read("map_ones"))
            errors = self.fields("map_errors", await self.read("map_errors"))
            point = {**index, **{f"{name}_ones": value for name, value in ones.items()}, **errors,
                     "cycle": int(self.dut.cycle.value)}
            if not self.points or any(point[key] != self.points[-1][key] for key in index):
                self.points.append(point)

    # SEQUENCE

    async def run(self):
        dut = self.dut
        followers = [cocotb.start_soon(self.follow_codes()), cocotb.start_soon(self.read_points())]
        await Timer(RESET_PS, "ps")
        await self.write("map_select", pin=self.job["map_pin"])
        await self.write("control", start=1)
        started = int(dut.cycle.value)
        while True:
            await Timer(POLL_WORDS * WORD_PS, "ps")
            status = self.fields("status", await self.read("status"))
            if status["done"]:
                break
            if int(dut.cycle.value) - started > self.job["max_word_clocks"]:
                raise TrainingError(f"training not done after {self.job['max_word_clocks']} word clocks")
        ended = int(dut.cycle.value)
        for follower in followers:
            follower.cancel()

        zq = self.fields("zq_codes", await self.read("zq_codes"))
        pins = []
        for pin in range(PINS):
            codes = self.fields("pin_codes", await self.read("pin_codes", pin))
            found = self.fields("pin_results", await self.read("pin_results", pin))
            pins.append({
                "time_out": bool((status["time_out"] >> pin) & 1),
                "data_phase": codes["data_phase"], "vref_code": codes["vref"],
                "monitor_threshold": codes["monitor_threshold"], "trimmed_zero_half": found["trimmed_zero"],
                "eye_height": found["eye_height"], "eye_width": found["eye_width"],
            })
        return {
            "pins": pins, "pull_up": zq["pull_up"], "pull_down": zq["pull_down"],
            "zq_fail": bool(status["zq_fail"]), "word_clocks": ended - started, "start_cycle": started,
            "code_changes": self.changes, "trace": trace_table(self.trace), "points": self.points,
        }


def trace_table(trace):
    """The codes of every pin against word-clock cycles, one row per change."""
    table = {"cycle": [cycle for cycle, _ in trace]}
    decoded = [decode(value) for _, value in trace]
    for name in PIN_FIELDS:
        table[name] = [codes[name] for codes in decoded]
    for name in ("pull_up_legs", "zq_pull_up", "zq_pull_down", "zq_select_pull_down", "zq_chop"):
        table[name] = [codes[name] for codes in decoded]
    return table


@cocotb.test()
async def training(dut):
    """The logic trains every pin of the model from start to done."""
    job = json.loads(Path(os.environ["KAYEM_TRAINING_JOB"]).read_text())
    result = await Bench(dut, job).run()
    Path(job["result"]).write_text(json.dumps(result))


# RESULTS

def map_word_clocks(points):
    """Word clocks of one whole map, from the read port's points of the last map taken."""
    for step in MAP_STEPS:
        cycles = sorted(point["cycle"] for point in points if point["step"] == STEPS[step])
        if len(cycles) == MAP_POINTS:
            return (cycles[-1] - cycles[0]) * MAP_POINTS / (MAP_POINTS - 1)
    return None


def plot_trace(path, result, title):
    """The codes of every pin against word-clock cycles."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = result["trace"]
    thousands = (np.array(trace["cycle"]) - result["start_cycle"]) / 1e3
    panels = (("data_phase", "data phase"), ("vref_code", "Vref code"),
              ("monitor_phase", "monitor phase"), ("threshold_code", "threshold code"))
    figure, axes = plt.subplots(len(panels), 1, figsize=(7.0, 6.6), dpi=72, sharex=True)
    for axis, (name, label) in zip(axes, panels):
        values = np.array(trace[name])
        for pin in range(values.shape[1]):
            axis.step(thousands, values[:, pin], where="post", linewidth=0.6, label=f"pin {pin}")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("thousands of word clocks from start", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=8, loc="upper center", bbox_to_anchor=(0.5, 0.955), frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(path)
    plt.close(figure)


def final_map(points):
    """The last map taken on the read port's pin: monitor ones and disagreements, threshold rows."""
    for step in MAP_STEPS:
        chosen = [point for point in points if point["step"] == STEPS[step]]
        if len(chosen) == MAP_POINTS:
            ones = np.zeros((32, 32), dtype=int)
            disagreements = np.zeros((32, 32), dtype=int)
            phases = np.zeros(32, dtype=int)
            for point in chosen:
                ones[point["threshold"], point["column"]] = point["monitor_ones"]
                disagreements[point["threshold"], point["column"]] = point["disagreements"]
                phases[point["column"]] = point["phase"]
            return {"step": step, "monitor_ones": ones, "disagreements": disagreements, "phases": phases}
    return None


def plot_map(path, found, trained, title):
    """Monitor ones over the map with the inside points outlined and the trained codes marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.2, 4.2), dpi=80)
    image = axes.imshow(found["monitor_ones"], origin="lower", cmap="viridis", aspect="auto")
    axes.contour((found["disagreements"] == 0).astype(float), levels=[0.5], colors="white", linewidths=1.0)
    if trained is not None:
        column = int(np.argmin([model.phase_distance(phase, trained["data_phase"]) for phase in found["phases"]]))
        axes.plot([column], [trained["monitor_threshold"]], "r+", markersize=12)
    axes.set_xlabel("phase column (16 is the data phase)", fontsize=8)
    axes.set_ylabel("threshold code", fontsize=8)
    axes.set_title(title, fontsize=8, loc="left")
    figure.colorbar(image, ax=axes, label="monitor ones over 2048 cycles")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# RUNS, OUTSIDE THE SIMULATOR

def sources():
    package = ROOT / "rtl" / "kayem_registers_pkg.sv"
    return [package, *sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package), HARNESS]


def _builder(simulator):
    """cocotb's runner, for Verilator without the --public-flat-rw that cocotb adds. With the
    flag every signal may be written through VPI, so Verilator evaluates the whole logic again
    on every time step, and a case took two and a half times the CPU time for the same result
    to the bit. The harness marks the signals that Python reaches itself.

    The runner's command is private to cocotb, so pyproject.toml holds cocotb to the minor
    release this was built on, and a command without the flag stops the build."""
    from cocotb_tools.runner import Verilator, get_runner
    if simulator != "verilator":
        return get_runner(simulator)

    class Builder(Verilator):
        def _build_command(self):
            commands = super()._build_command()
            if not commands or "--public-flat-rw" not in commands[0]:
                raise RuntimeError("cocotb's Verilator build command no longer carries --public-flat-rw; "
                                   "the harness build needs its flags read again")
            commands[0].remove("--public-flat-rw")
            return commands

    return Builder()


def build(folder, simulator=SIMULATOR):
    """Compile the logic and the harness once for every case."""
    folder = Path(folder)
    runner = _builder(simulator)
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder, timescale=("1ps", "1ps"),
                 build_args=BUILD_ARGS[simulator], always=True, log_file=folder / "build.log")
    return folder


def train(figures, pins, folder, build_dir, seed=1, map_pin=0, zq_offset_mv=ZQ_OFFSET_MV,
          rzq_ohm=model.RZQ_OHM, max_word_clocks=MAX_WORD_CLOCKS, simulator=SIMULATOR):
    """Run the logic's training on eight model pins and return what it found.

    pins holds one dict a pin with skew_ps, vref_offset_mv and optionally pole_ghz. The seed
    and the pin's index seed that pin's noise."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if len(pins) != PINS:
        raise ValueError(f"{PINS} pins are needed, not {len(pins)}")
    job_path, result_path = folder / "job.json", folder / "result.json"
    result_path.unlink(missing_ok=True)
    figures = {key: np.asarray(value).tolist() if np.ndim(value) else float(value) for key, value in figures.items()}
    job_path.write_text(json.dumps({
        "figures": figures, "pins": pins, "seed": int(seed), "map_pin": int(map_pin),
        "zq_offset_mv": float(zq_offset_mv), "rzq_ohm": float(rzq_ohm),
        "max_word_clocks": int(max_word_clocks), "result": str(result_path),
    }))

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner(simulator)
    try:
        results = runner.test(test_module="kayem.training", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog", build_dir=build_dir,
                              test_dir=folder, extra_env={"KAYEM_TRAINING_JOB": str(job_path)},
                              log_file=folder / "simulation.log", timescale=("1ps", "1ps"))
    except SystemExit as error:
        raise TrainingError(f"the simulator failed (see {folder / 'simulation.log'})") from error
    tests, failed = get_results(results)
    if tests != 1 or failed or not result_path.exists():
        raise TrainingError(f"the training test failed (see {folder / 'simulation.log'})")
    result = json.loads(result_path.read_text())
    checked = model.check_params(figures)
    result.update(seed=int(seed), zq_offset_mv=float(zq_offset_mv), rzq_ohm=float(rzq_ohm),
                  noise_mv_rms=checked["noise_mv_rms"], jitter_ps_rms=checked["jitter_ps_rms"])
    return result
