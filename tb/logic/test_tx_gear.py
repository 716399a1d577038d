import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TOPLEVEL = "tx_gear"
PARAMETERS = {"PINS": 8}

PINS = 8
TX_PERIOD_PS = 625                   # 1.6 GHz, high for 313 ps on a 1 ps grid
WORDS = 48


def sent_word(index, pin):
    return (index * 0x9E37 + pin * 0x1234 + 0x0055) & 0xFFFF


async def divider(dut, start_level, delay_ps):
    """The word clock divider, which toggles a clock-to-q after each TX clock edge."""
    level = start_level
    dut.wclk.value = level
    while True:
        await RisingEdge(dut.tx_clk)
        await Timer(delay_ps, unit="ps")
        level = 1 - level
        dut.wclk.value = level


async def word_source(dut, sent):
    """Words launched by word-clock flip-flops, 30 ps after each wclk edge."""
    while True:
        await RisingEdge(dut.wclk)
        await Timer(30, unit="ps")
        index = len(sent)
        sent.append([sent_word(index, pin) for pin in range(PINS)])
        dut.word.value = sum(word << (16 * pin) for pin, word in enumerate(sent[-1]))


async def skewed_word_source(dut, sent, skew_ps):
    """Words from flip-flops whose clock may lead or trail wclk at the gear by up to skew_ps:
    the bus holds no word (all bits inverted from the one before) from skew_ps before each wclk
    rising edge to skew_ps after it, and the new word from then on."""
    await FallingEdge(dut.wclk)          # the divider's first rising edge, not the start level
    await RisingEdge(dut.wclk)
    word_period_ps = 2 * TX_PERIOD_PS
    await Timer(skew_ps, unit="ps")
    while True:
        index = len(sent)
        sent.append([sent_word(index, pin) for pin in range(PINS)])
        value = sum(word << (16 * pin) for pin, word in enumerate(sent[-1]))
        dut.word.value = value
        await Timer(word_period_ps - 2 * skew_ps, unit="ps")
        dut.word.value = value ^ ((1 << (16 * PINS)) - 1)
        await Timer(2 * skew_ps, unit="ps")


@cocotb.test()
@cocotb.parametrize(start_level=[0, 1], release_edge=[4, 5], delay_ps=[8, 60])
async def words_intact_at_each_divider_phase(dut, start_level, release_edge, delay_ps):
    await gear_carries_words(dut, start_level, release_edge, delay_ps, word_source)


@cocotb.test()
@cocotb.parametrize(start_level=[0, 1], delay_ps=[8, 60])
async def words_intact_with_skewed_launch(dut, start_level, delay_ps):
    """The gear must take each word half a word clock from its change, so words that settle
    within 200 ps either side of wclk's rising edge still reach the line whole."""
    async def source(dut, sent):
        await skewed_word_source(dut, sent, 200)
    await gear_carries_words(dut, start_level, 4, delay_ps, source)


async def gear_carries_words(dut, start_level, release_edge, delay_ps, source):
    dut.rst_n.value = 0
    dut.word_rst_n.value = 0
    dut.word.value = 0
    cocotb.start_soon(Clock(dut.tx_clk, TX_PERIOD_PS, period_high=313, unit="ps").start())
    cocotb.start_soon(divider(dut, start_level, delay_ps))
    sent = []
    cocotb.start_soon(source(dut, sent))

    # reset released in step with tx_clk, on an even or an odd edge
    for _ in range(release_edge):
        await RisingEdge(dut.tx_clk)
    await Timer(100, unit="ps")
    dut.rst_n.value = 1
    dut.word_rst_n.value = 1

    # what the serialiser registers take on the next tx_clk edge
    lines = [[] for _ in range(PINS)]
    for _ in range(2 * WORDS):
        await FallingEdge(dut.tx_clk)
        bits = int(dut.bits.value)
        for pin in range(PINS):
            lines[pin].append((bits >> (8 * pin)) & 0xFF)

    # the line must carry whole words in order, from either byte of the first one seen
    for pin in range(PINS):
        halves = [(word[pin] & 0xFF, word[pin] >> 8) for word in sent]
        assert any(carries_words(lines[pin][offset:], halves) for offset in (6, 7)), \
            f"pin {pin}: a word is split or lost"


def carries_words(stream, halves):
    received = [tuple(stream[k:k + 2]) for k in range(0, len(stream) - 1, 2)]
    if received[0] not in halves:
        return False
    first = halves.index(received[0])
    return received == halves[first:first + len(received)]
