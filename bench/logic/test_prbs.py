import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

TOPLEVEL = "prbs_check"
TAPS = {0: (7, 6), 1: (31, 28)}      # select: (length, tap)


def prbs_bits(select, count, seed=1):
    length, tap = TAPS[select]
    state = [(seed >> k) & 1 for k in range(length)] or [1]
    if not any(state):
        state[0] = 1
    bits = []
    for _ in range(count):
        value = state[length - 1] ^ state[tap - 1]
        bits.append(value)
        state = [value] + state[:-1]
    return bits


def to_words(bits):
    return [sum(bit << k for k, bit in enumerate(bits[i:i + 16])) for i in range(0, len(bits) - 15, 16)]


async def setup(dut, select):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.rst.value, dut.enable.value, dut.select.value, dut.valid.value, dut.word.value = 1, 0, select, 0, 0
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    dut.rst.value = 0
    await FallingEdge(dut.clk)
    dut.enable.value = 1


async def send(dut, words, gaps=True):
    for index, word in enumerate(words):
        await FallingEdge(dut.clk)
        dut.word.value, dut.valid.value = word, 1
        if gaps and index % 5 == 4:
            # valid low for a cycle, as the packer leaves it
            await FallingEdge(dut.clk)
            dut.valid.value = 0
    await FallingEdge(dut.clk)
    dut.valid.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.error_count.value)


async def counted_errors(dut, select):
    await setup(dut, select)
    bits = prbs_bits(select, 16 * 400, seed=0x5A5A5A5A)
    assert await send(dut, to_words(bits[:1600])) == 0
    # Flip bits far enough apart that each one is seen at itself and at its two taps
    flipped = list(bits[1600:])
    positions = range(100, len(flipped) - 100, 457)
    for position in positions:
        flipped[position] ^= 1
    count = await send(dut, to_words(flipped))
    dut._log.info(f"{len(positions)} bit errors injected, {count} counted")
    assert count == 3 * len(positions)


@cocotb.test()
async def prbs7_counts_injected_errors(dut):
    await counted_errors(dut, 0)


@cocotb.test()
async def prbs31_counts_injected_errors(dut):
    await counted_errors(dut, 1)


@cocotb.test()
async def prbs31_stream_fails_prbs7_check(dut):
    await setup(dut, 0)
    assert await send(dut, to_words(prbs_bits(1, 16 * 50))) > 100


@cocotb.test()
async def count_saturates(dut):
    """Inverted alternate words give many errors each: the count stops at 65535."""
    await setup(dut, 0)
    bits = prbs_bits(0, 16 * 20)
    words = to_words(bits)
    await send(dut, words)
    garbage = [0xAAAA, 0x5555] * 4200
    assert await send(dut, garbage, gaps=False) == 0xFFFF


@cocotb.test()
async def disable_clears_count(dut):
    await setup(dut, 0)
    assert await send(dut, [0xAAAA, 0x1234] * 10) > 0
    dut.enable.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert int(dut.error_count.value) == 0


@cocotb.test()
async def select_one_word_late(dut):
    """Enable and select written together cross as separate bits. Here select arrives one word
    cycle after enable, with the first PRBS31 word already checked on PRBS7's taps, and the clean
    stream must still count no error."""
    await setup(dut, 0)
    words = to_words(prbs_bits(1, 16 * 60, seed=0x5A5A5A5A))
    dut.word.value, dut.valid.value = words[0], 1

    async def late_select():
        await FallingEdge(dut.clk)
        dut.select.value = 1

    cocotb.start_soon(late_select())
    assert await send(dut, words[1:], gaps=False) == 0
