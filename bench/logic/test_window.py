import itertools
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import LogicArray

from rx.model import window

ROOT = Path(__file__).resolve().parents[2]
TOPLEVEL = "rx_digital_path"
SOURCES = [ROOT / "rtl" / name for name in ("deser.sv", "dsw.sv", "packer.sv", "rx_digital_path.sv")]
TIMESCALE = ("1ps", "1ps")
CLK_R_PS = 2000
SAMPLES_PER_GROUP = 40
# Zero words after the last sample word: the path's latency is under 12 word cycles (48 words)
# and a held part-word needs up to two cycles more.
FLUSH_WORDS = 128


def text(bits):
    return "".join(map(str, bits))


# BENCH
class Bench:
    """Drives sample words on the falling edge of clk_r, as the retimer does, and collects
    the words and err_count at every falling edge of clk_word."""

    def __init__(self, dut):
        self.dut = dut
        self.words = []
        self.unknown_valid = 0
        self.unknown_err_count = 0
        self.unknown_words = 0
        self.err_count = 0

    async def reset(self):
        dut = self.dut
        dut.reset.value = 1
        dut.d.value = 0
        cocotb.start_soon(Clock(dut.clk_r, CLK_R_PS, unit="ps").start())
        for _ in range(8):
            await FallingEdge(dut.clk_r)
        dut.reset.value = 0
        for _ in range(2):
            await FallingEdge(dut.clk_r)
        cocotb.start_soon(self.collect())

    async def collect(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_word)
            valid = str(dut.valid.value)
            count = str(dut.err_count.value)
            if valid not in ("0", "1"):
                self.unknown_valid += 1
                continue
            if set(count) - {"0", "1"}:
                self.unknown_err_count += 1
            else:
                self.err_count = int(count, 2)
            if valid == "1":
                word = str(dut.word.value)
                if set(word) - {"0", "1"}:
                    self.unknown_words += 1
                    self.words.append(None)
                else:
                    self.words.append(int(word, 2))

    async def run(self, sample_words, unknown=0, upsets=()):
        """upsets maps a word index to a value written into dsw's carry register there, or
        to a function of the register's present value."""
        dut = self.dut
        upsets = dict(upsets)
        for index, word in enumerate(sample_words):
            dut.d.value = LogicArray("X" * 10) if index < unknown else int(word)
            if index in upsets:
                value = upsets[index]
                if callable(value):
                    value = value(int(dut.u_dsw.carry_q.value))
                dut.u_dsw.carry_q.value = value
            await FallingEdge(dut.clk_r)
        dut.d.value = 0
        for _ in range(FLUSH_WORDS):
            await FallingEdge(dut.clk_r)
        assert self.unknown_valid == 0, f"valid unknown in {self.unknown_valid} cycles"
        assert self.unknown_err_count == 0, f"err_count unknown in {self.unknown_err_count} cycles"

    def bits(self):
        return [None if word is None else (word >> k) & 1 for word in self.words for k in range(16)]


# CHECKS
check_sent = window.sent_bits_followed


def check_model(samples, got):
    """The RTL's bits are the model's, bit for bit, but for the windows at the very end."""
    expected, _ = window.recover(samples)
    length = min(len(got), len(expected) - 2)
    mismatch = next((i for i in range(length) if got[i] != expected[i]), None)
    assert mismatch is None, f"RTL departs from the model at bit {mismatch}"
    assert length > len(expected) - 40, f"RTL gave {len(got)} bits, the model {len(expected)}"


def check_pieces(pieces, got):
    have, at = text(got), 0
    for index, piece in enumerate(pieces):
        at = have.find(piece, at)
        assert at >= 0, f"piece {index} of the sent bits is not in the recovered bits"
        at += len(piece)


def whole_groups(samples, level):
    return list(samples) + [level] * (-len(samples) % SAMPLES_PER_GROUP)


async def recover(dut, samples, unknown=0, upsets=()):
    bench = Bench(dut)
    await bench.reset()
    await bench.run(window.to_words(samples), unknown, upsets)
    return bench


# STREAMS
def random_stream(ppm, seed, count=4000):
    bits = window.random_bits(count, seed)
    return bits, window.sample_stream(bits, ppm=ppm, jitter_ui=0.03, seed=seed + 100)


def run_stream(length, ppm, count=3000):
    rng = np.random.default_rng(length)
    bits = []
    while len(bits) < count:
        level = int(rng.integers(0, 2))
        bits += [level] * length + [1 - level] + [int(b) for b in rng.integers(0, 2, 6)]
    return bits, window.sample_stream(bits, ppm=ppm, jitter_ui=0.03, seed=length + 3)


SECOND_HEAD = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0]
SECOND_TAIL = [1, 1, 0, 0, 1, 0, 1, 1]


def second_lone_pieces():
    # Two lone 1s 2.8 samples wide, runs of 4 to 6 between, 20 phases over a UI, 0 and +-2000 ppm
    samples, pieces = [], []
    for gap, ppm, phase in itertools.product((4, 5, 6), (0, 2000, -2000), range(20)):
        bits = SECOND_HEAD + [0] * gap + [1] + [0] * gap + [1] + [0] * gap + SECOND_TAIL
        case = window.sample_stream(bits, ppm=ppm, phase=phase / 4, lone_width=2.8)
        samples += whole_groups(case, case[-1])
        pieces.append(text(bits[2:-3]))
    return pieces, samples


# TESTS
async def drifting(dut, ppm, seed):
    bits, samples = random_stream(ppm, seed)
    bench = await recover(dut, samples)
    got = bench.bits()
    check_model(samples, got)
    assert check_sent(bits, got) > 3990
    assert bench.err_count == 0, f"{bench.err_count} windows flagged"


@cocotb.test()
async def window_plus_2000_ppm(dut):
    await drifting(dut, 2000, 11)


@cocotb.test()
async def window_minus_2000_ppm(dut):
    await drifting(dut, -2000, 12)


@cocotb.test()
async def lone_bits_plus_2000_ppm(dut):
    bits, samples = window.lone_bit_stream(2000)
    bench = await recover(dut, samples)
    check_model(samples, bench.bits())
    assert check_sent(bits, bench.bits()) > 2990


@cocotb.test()
async def lone_bits_minus_2000_ppm(dut):
    bits, samples = window.lone_bit_stream(-2000)
    bench = await recover(dut, samples)
    check_model(samples, bench.bits())
    assert check_sent(bits, bench.bits()) > 2990


@cocotb.test()
async def second_lone_bit(dut):
    pieces, samples = second_lone_pieces()
    bench = await recover(dut, samples)
    check_model(samples, bench.bits())
    check_pieces(pieces, bench.bits())


@cocotb.test()
async def runs_of_7(dut):
    for ppm in (2000, -2000):
        bits, samples = run_stream(7, ppm)
        bench = await recover(dut, samples)
        check_model(samples, bench.bits())
        assert check_sent(bits, bench.bits()) > 2990


@cocotb.test()
async def runs_of_31(dut):
    for ppm in (2000, -2000):
        bits, samples = run_stream(31, ppm)
        bench = await recover(dut, samples)
        check_model(samples, bench.bits())
        assert check_sent(bits, bench.bits()) > 2990


@cocotb.test()
async def unknown_samples_after_reset(dut):
    # Six words of unknown samples after reset, then 400 clean words
    bits, samples = random_stream(-2000, 21, count=900)
    samples = samples[:10 * 406]
    bench = await recover(dut, samples, unknown=6)
    got = bench.bits()
    clean = 16 * 8
    assert None not in got[clean:], "an unknown bit after the first eight words"
    tail = got[clean:clean + 600]
    assert len(tail) == 600
    start = text(bits).find(text(tail[:32]))
    assert start >= 0, "clean words do not follow the sent bits"
    check_sent(bits[start:start + 600], tail, head=0, tail=0)
    assert bench.err_count < 20, f"{bench.err_count} windows flagged"


def two_phases_on(carry):
    # A legal one-hot carry, moved two phases on
    return ((carry << 2) | (carry >> 4)) & 0x3f


@cocotb.test()
async def illegal_and_unknown_carry(dut):
    # All ones at word 300, a legal carry two phases on at word 500, unknown at word 700
    bits, samples = random_stream(2000, 23, count=2000)
    upsets = {300: 0x3f, 500: two_phases_on, 700: LogicArray("X" * 6)}
    bench = await recover(dut, samples, upsets=upsets)
    got = bench.bits()
    assert None not in got, "an unknown bit after an upset carry"
    assert bench.err_count > 0, "the upsets left no trace, so they were not applied"
    # Each upset costs at most the bits of its group and the next; the rest are the sent bits
    for first, last in ((2, 500), (660, 900), (1060, 1300), (1460, 1990)):
        piece = text(bits[first:last])
        assert piece in text(got), f"sent bits {first} to {last} are not in the recovered bits"


# RUNNER
def run(build_dir=None, testcase=None):
    """Build and run this module under Icarus; returns the results file."""
    from cocotb_tools.runner import get_runner

    # The runner hands sys.path to the simulator's Python as PYTHONPATH
    for entry in (str(ROOT), str(Path(__file__).resolve().parent)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    build = Path(build_dir) if build_dir else ROOT / "build" / "logic" / "window"
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build, timescale=TIMESCALE,
                 always=True)
    return runner.test(test_module="test_window", hdl_toplevel=TOPLEVEL, build_dir=build,
                       test_dir=build, testcase=testcase, timescale=TIMESCALE)


if __name__ == "__main__":
    from cocotb_tools.runner import get_results

    tests, failed = get_results(run())
    print(f"{tests} tests, {failed} failed")
    sys.exit(1 if failed or not tests else 0)
