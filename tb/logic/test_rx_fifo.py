import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TOPLEVEL = "rx_fifo"

WORD_PS = 1250
RCLK_PS = 625
PHASES = [k * RCLK_PS // 16 for k in range(16)]
WORDS = 100
DEPTH = 8
MARGIN_PS = 1000                   # least time between an entry's write and its read, and its read and overwrite


class Deserialiser:
    """The pin's deserialiser, with rclk rising three quarters of a period after the first
    half's flip-flops: r0..r3 and rm0 change 156 ps after rclk rises, r4..r7 and rm1 468 ps
    after. Entry n carries n in its data bits and n >> 8 in its monitor bits."""

    def __init__(self, dut):
        self.dut = dut
        self.entry = 0
        self.written = {}                     # rclk edge that wrote each entry, by entry number
        self.reads = []                       # word clock edge and the two entries it read
        self.stretch_ps = 0                   # added once to a low phase, to move rclk
        self.running = True

    async def clock(self, start_ps):
        if start_ps:
            await Timer(start_ps, unit="ps")
        while True:
            if self.running:
                self.dut.rclk.value = 1
                self.written[self.entry - 1] = get_sim_time("ps")
                cocotb.start_soon(self.halves())
            await Timer(313, unit="ps")
            self.dut.rclk.value = 0
            await Timer(312 + self.stretch_ps, unit="ps")
            self.stretch_ps = 0

    async def halves(self):
        value = self.entry % 1024
        self.entry += 1
        await Timer(156, unit="ps")
        self.dut.bits.value = (int(self.dut.bits.value) & 0xF0) | (value & 0x0F)
        self.dut.monitor.value = (int(self.dut.monitor.value) & 0b10) | ((value >> 8) & 1)
        await Timer(312, unit="ps")
        self.dut.bits.value = (int(self.dut.bits.value) & 0x0F) | (value & 0xF0)
        self.dut.monitor.value = (int(self.dut.monitor.value) & 0b01) | (((value >> 9) & 1) << 1)

    def number(self, value):
        """The latest entry number with these ten bits."""
        return self.entry - 1 - ((self.entry - 1 - value) % 1024)


async def start(dut, phase_ps, release_ps=5000):
    dut.rst_n.value = 0
    dut.bits.value = 0
    dut.monitor.value = 0
    dut.rclk.value = 0
    deserialiser = Deserialiser(dut)
    cocotb.start_soon(Clock(dut.wclk, WORD_PS, unit="ps").start())
    cocotb.start_soon(deserialiser.clock(phase_ps))
    await Timer(release_ps, unit="ps")
    dut.rst_n.value = 1
    return deserialiser


async def read(dut, deserialiser, count):
    """Entry numbers in the order read, None for a word clock without valid. Each word is
    checked against the times its entries were written and overwritten."""
    found = []
    for _ in range(count):
        await RisingEdge(dut.wclk)
        edge = get_sim_time("ps")
        await FallingEdge(dut.wclk)
        if dut.valid.value != 1:
            found.append(None)
            continue
        word = int(dut.word.value)
        monitor = int(dut.monitor_word.value)
        first = deserialiser.number((word & 0xFF) | ((monitor & 0b11) << 8))
        second = deserialiser.number((word >> 8) | ((monitor >> 2) << 8))
        found += [first, second]
        deserialiser.reads.append((edge, first, second))
    return found


async def check_margins(dut, deserialiser):
    # the last few overwrites come after the last read
    for _ in range(DEPTH):
        await RisingEdge(dut.wclk)
    after_write = min(edge - deserialiser.written[second] for edge, _, second in deserialiser.reads)
    before_overwrite = min(deserialiser.written[first + DEPTH] - edge for edge, first, _ in deserialiser.reads)
    dut._log.info(f"entries read {after_write} ps after their write and {before_overwrite} ps before their overwrite")
    assert after_write >= MARGIN_PS, "an entry was read too soon after its write"
    assert before_overwrite >= MARGIN_PS, "an entry was read too near its overwrite"


def consecutive(entries):
    return all(later - earlier == 1 for earlier, later in zip(entries, entries[1:]))


async def wait_valid(dut, limit):
    for count in range(limit):
        await FallingEdge(dut.wclk)
        if dut.valid.value == 1:
            return count
    raise AssertionError(f"valid did not rise within {limit} word clocks")


@cocotb.test()
@cocotb.parametrize(phase_ps=PHASES)
async def words_intact_at_each_write_clock_phase(dut, phase_ps):
    deserialiser = await start(dut, phase_ps)
    await wait_valid(dut, 16)
    entries = await read(dut, deserialiser, WORDS)
    assert None not in entries, "valid fell while both clocks ran"
    assert consecutive(entries), "an entry was lost, repeated or split"
    await check_margins(dut, deserialiser)


@cocotb.test()
async def waits_for_a_write_clock_that_starts_late(dut):
    deserialiser = await start(dut, 20000, release_ps=2000)
    await wait_valid(dut, 40)
    entries = await read(dut, deserialiser, WORDS)
    assert None not in entries and consecutive(entries)
    await check_margins(dut, deserialiser)


@cocotb.test()
@cocotb.parametrize(step_ps=[-156, -78, 78, 156])
async def keeps_reading_across_a_phase_step(dut, step_ps):
    deserialiser = await start(dut, 200)
    await wait_valid(dut, 16)
    before = await read(dut, deserialiser, 20)
    deserialiser.stretch_ps = step_ps
    after = await read(dut, deserialiser, WORDS)
    assert None not in before + after, "a phase step made the FIFO start again"
    assert consecutive(before + after)
    await check_margins(dut, deserialiser)


@cocotb.test()
async def starts_again_after_the_write_clock_stops(dut):
    deserialiser = await start(dut, 300)
    await wait_valid(dut, 16)
    await read(dut, deserialiser, 10)
    deserialiser.running = False
    stopped = await read(dut, deserialiser, 8)
    assert None in stopped, "valid stayed high with rclk stopped"
    deserialiser.running = True
    await wait_valid(dut, 16)
    entries = await read(dut, deserialiser, WORDS)
    assert None not in entries and consecutive(entries)
    await check_margins(dut, deserialiser)
