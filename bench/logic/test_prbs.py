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
    # The checker's clock gate opens on the edge after enable
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)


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


async def injected_errors(dut, bits, first, spacing):
    """Sends a clean start, then the rest with every spacing-th bit flipped. Returns the bits
    flipped and the errors counted."""
    assert await send(dut, to_words(bits[:1600])) == 0
    # Flip bits far enough apart that each one is seen at itself and at its two taps
    flipped = list(bits[1600:])
    positions = range(first, len(flipped) - 100, spacing)
    for position in positions:
        flipped[position] ^= 1
    return len(positions), await send(dut, to_words(flipped))


async def counted_errors(dut, select):
    await setup(dut, select)
    bits = prbs_bits(select, 16 * 400, seed=0x5A5A5A5A)
    flips, count = await injected_errors(dut, bits, 100, 457)
    dut._log.info(f"{flips} bit errors injected, {count} counted")
    assert count == 3 * flips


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
    cycle after the checker has started, with the first PRBS31 word already checked on PRBS7's
    taps, and the clean stream must still count no error."""
    await setup(dut, 0)
    words = to_words(prbs_bits(1, 16 * 60, seed=0x5A5A5A5A))
    dut.word.value, dut.valid.value = words[0], 1

    async def late_select():
        await FallingEdge(dut.clk)
        dut.select.value = 1

    cocotb.start_soon(late_select())
    assert await send(dut, words[1:], gaps=False) == 0


async def gated_edges(dut, cycles):
    """Rising edges of the checker's gated clock over the next cycles of clk."""
    edges = 0

    async def count():
        nonlocal edges
        while True:
            await RisingEdge(dut.check_clk)
            edges += 1

    counter = cocotb.start_soon(count())
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    counter.cancel()
    return edges


@cocotb.test()
async def counts_after_clock_held_off(dut):
    """Disabled for 500 cycles with the clock held off but for the edges that clear the count,
    then for those that follow select: enabled again on PRBS31, a clean stream counts nothing and
    each injected error three times."""
    await setup(dut, 0)
    assert await send(dut, [0xAAAA, 0x1234] * 10) > 0
    dut.enable.value = 0
    assert 1 <= await gated_edges(dut, 500) <= 2
    assert int(dut.error_count.value) == 0
    dut.select.value = 1
    assert 1 <= await gated_edges(dut, 100) <= 2
    assert int(dut.error_count.value) == 0 and int(dut.selected.value) == 1

    dut.enable.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    bits = prbs_bits(1, 16 * 300, seed=0x1234567)
    flips, count = await injected_errors(dut, bits, 150, 613)
    dut._log.info(f"{flips} bit errors injected after the clock was held off, {count} counted")
    assert count == 3 * flips
