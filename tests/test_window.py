import itertools
import shutil

import numpy as np
import pytest

from rx import rtl
from rx.model import window

SAMPLES_PER_GROUP = 40


@pytest.fixture(scope="module")
def bench():
    with rtl.Bench() as compiled:
        yield compiled


def model_until(samples, result):
    """Model windows over the groups the RTL read wholly."""
    return [w for w in window.windows(samples) if w.start < SAMPLES_PER_GROUP * result.real_groups]


def assert_same(samples, result):
    expected = model_until(samples, result)
    bits = [w.bit for w in expected]
    assert len(result.bits) == len(bits)
    mismatch = next((i for i, (a, b) in enumerate(zip(result.bits, bits)) if a != b), None)
    assert mismatch is None, f"RTL departs from the model at bit {mismatch}"
    assert result.errors == sum(w.error for w in expected)
    return expected


assert_sent = window.sent_bits_followed


def pad_words(samples, level=0, multiple=SAMPLES_PER_GROUP):
    return list(samples) + [level] * (-len(samples) % multiple)


def text(bits):
    return "".join(map(str, bits))


# TABLE ROWS BY HAND
# prev, w0..w4, edges, bit, move, error
ROWS = [
    (0, (0, 0, 0, 0, 0), (), 0, 5, False),
    (1, (1, 1, 1, 1, 1), (), 1, 5, False),
    (0, (1, 1, 1, 1, 1), (0,), 1, 5, False),
    (1, (0, 0, 0, 0, 0), (0,), 0, 5, False),
    (0, (0, 1, 1, 1, 1), (1,), 1, 6, False),
    (1, (1, 0, 0, 0, 0), (1,), 0, 6, False),
    (1, (1, 1, 1, 1, 0), (4,), 1, 4, False),
    (0, (0, 0, 0, 0, 1), (4,), 0, 4, False),
    (0, (1, 1, 1, 1, 0), (0, 4), 1, 4, False),
    (1, (0, 0, 0, 0, 1), (0, 4), 0, 4, False),
    (0, (1, 1, 0, 0, 0), (0, 2), 1, 2, True),
    (1, (0, 0, 1, 1, 1), (0, 2), 0, 2, True),
    # Any other, last edge e1 or e2
    (0, (1, 0, 0, 0, 0), (0, 1), 0, 6, True),
    (0, (0, 1, 0, 0, 0), (1, 2), 0, 6, True),
    (0, (0, 0, 1, 1, 1), (2,), 1, 6, True),
    (1, (1, 0, 1, 1, 1), (1, 2), 1, 6, True),
    # Any other, last edge e3 or e4
    (0, (0, 0, 0, 1, 1), (3,), 0, 4, True),
    (0, (1, 1, 1, 0, 0), (0, 3), 1, 4, True),
    (1, (1, 1, 0, 1, 1), (2, 3), 0, 4, True),
    # Any other, last edge e4 after another edge
    (0, (0, 1, 1, 1, 0), (1, 4), 1, 5, True),
    (0, (0, 0, 1, 1, 0), (2, 4), 1, 5, True),
    (1, (1, 1, 0, 1, 0), (2, 3, 4), 0, 5, True),
    (0, (1, 0, 1, 0, 1), (0, 1, 2, 3, 4), 1, 5, True),
]


@pytest.mark.parametrize("prev, w, edges, bit, move, error", ROWS)
def test_row(prev, w, edges, bit, move, error):
    assert window.edges(prev, w) == edges
    assert window.decide(prev, w) == (bit, move, error)


def test_rows_cover_table():
    listed = {edges for _, _, edges, _, _, _ in ROWS}
    assert set(window.ROWS) <= listed
    others = [(e, m) for _, _, e, _, m, _ in ROWS if e not in window.ROWS]
    assert {m for _, m in others} == {4, 5, 6}


# Table 1 of the method's article, section 3: edges -> (sample read, next start). Case 4
# reads D1[1] as the article's text gives it.
ARTICLE = {
    (0,): (2, 5),       # case 1
    (1,): (3, 6),       # case 2
    (4,): (1, 4),       # case 3
    (0, 4): (1, 4),     # case 4
    (): (2, 5),         # case 5
}


def test_every_pattern_against_the_article():
    for x in itertools.product((0, 1), repeat=6):
        prev, w = x[0], x[1:]
        found = window.edges(prev, w)
        bit, move, error = window.decide(prev, w)
        if found in ARTICLE:
            read, expected_move = ARTICLE[found]
            assert (bit, move, error) == (w[read], expected_move, False), x
        elif found == (0, 2):
            assert (bit, move, error) == (w[1], 2, True), x
        else:
            assert error and bit == w[2], x
            assert move == {1: 6, 2: 6, 3: 4, 4: 5}[found[-1]], x


def test_sequence_by_hand():
    # Move 4 onto slot phase 4, where e1 only moves 6 and the next slot holds no start
    samples = [1, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    found = list(window.windows(samples))
    assert [w.start for w in found] == [0, 4, 10, 15]
    assert [w.bit for w in found] == [1, 1, 1, 0]
    assert window.recover(samples) == ([1, 1, 1, 0], 1)


def test_two_sample_bit_by_hand():
    samples = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    found = list(window.windows(samples))
    assert [w.start for w in found] == [0, 5, 7, 12]
    assert [w.bit for w in found] == [0, 1, 0, 0]
    assert [w.error for w in found] == [False, True, False, False]


def test_prev_before_first_sample():
    assert window.recover([1] * 10, prev=0) == ([1, 1], 0)
    assert window.recover([1] * 10, prev=1) == ([1, 1], 0)
    assert [w.edges for w in window.windows([1] * 10, prev=0)] == [(0,), ()]


def test_moves_and_starts_per_slot():
    for x in itertools.product((0, 1), repeat=6):
        assert window.decide(x[0], x[1:])[1] in (2, 4, 5, 6)
    # After a move of 2 the next window moves by 4 or more, so a slot holds at most two starts
    for x in itertools.product((0, 1), repeat=8):
        if window.edges(x[0], x[1:6]) == (0, 2):
            assert window.decide(x[2], x[3:8])[1] >= 4


def test_at_most_two_starts_per_slot():
    # Every sample pattern long enough for three windows, from every slot phase
    most = 0
    for phase in range(5):
        for x in itertools.product((0, 1), repeat=10):
            starts = [w.start for w in window.windows(x, start=phase + 1, prev=0) if w.start < 6]
            most = max(most, len(starts))
    assert most == 2


# STREAM GENERATOR
def test_stream_nominal():
    samples = window.sample_stream([0, 1, 1, 0, 1, 0], phase=0.5)
    assert samples == [0] * 6 + [1] * 10 + [0] * 5 + [1] * 5 + [0] * 4
    assert window.to_words([1] + [0] * 9) == [1]
    assert window.to_words([0] * 9 + [1]) == [512]
    assert window.from_words(window.to_words(samples)) == samples


def test_stream_ppm_sign():
    bits = window.random_bits(2000, 1)
    fast = window.sample_stream(bits, ppm=2000)
    slow = window.sample_stream(bits, ppm=-2000)
    # 10000 samples at nominal, 20 fewer when the data is faster
    assert 9970 <= len(fast) <= 9990
    assert 10010 <= len(slow) <= 10030


def test_stream_seeded():
    bits = window.random_bits(500, 2)
    first = window.sample_stream(bits, jitter_ui=0.03, seed=4)
    assert first == window.sample_stream(bits, jitter_ui=0.03, seed=4)
    assert first != window.sample_stream(bits, jitter_ui=0.03, seed=5)
    assert window.random_bits(500, 2) == bits


def test_stream_lone_width():
    bits = [0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0]
    for k in range(10):
        samples = window.sample_stream(bits, phase=k / 10, lone_width=2.8)
        lone = samples[15:30]
        assert sum(lone) in (2, 3)
    with pytest.raises(ValueError):
        window.sample_stream([1])


# RTL AGAINST THE MODEL
@pytest.mark.parametrize("ppm, seed", [(2000, 11), (-2000, 12)])
def test_rtl_random(bench, ppm, seed):
    bits = window.random_bits(6000, seed)
    samples = window.sample_stream(bits, ppm=ppm, jitter_ui=0.03, seed=seed + 100)
    result = bench.run(window.to_words(samples))
    expected = assert_same(samples, result)
    assert len(result.bits) > 5900
    # The sent bits, without a slip or a flag
    assert result.bits == bits[:len(result.bits)]
    assert result.errors == 0
    if ppm < 0:
        # Finding 4 in the wild: windows at slot phase 4 seeing e1 only
        assert sum(w.start % 5 == 4 and w.edges == (1,) for w in expected) > 20


@pytest.mark.parametrize("name", ["noise", "stress_plus", "stress_minus"])
def test_rtl_every_row(bench, name):
    if name == "noise":
        samples = [int(v) for v in np.random.default_rng(3).integers(0, 2, 20000)]
    else:
        ppm = 2000 if name == "stress_plus" else -2000
        bits = window.random_bits(4000, 2)
        samples = window.sample_stream(bits, ppm=ppm, jitter_ui=0.12, seed=9, lone_width=2.2)
    result = bench.run(window.to_words(samples))
    expected = assert_same(samples, result)
    rows = {w.edges if w.edges in window.ROWS else ("other", w.move) for w in expected}
    assert rows >= set(window.ROWS) | {("other", 4), ("other", 6)}
    slots = [w.start // 5 for w in expected]
    assert any(b == a for a, b in zip(slots, slots[1:]))       # two starts in a slot
    assert any(b == a + 2 for a, b in zip(slots, slots[1:]))   # a slot with none
    assert result.err_count == min(sum(e for _, e in result.groups), 0xffff)


# FINDING 1: LONE BIT 2.8 SAMPLES WIDE AFTER A RUN OF FOUR
PREAMBLE = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1]
TAIL = [1, 1, 0, 0, 1, 0, 1, 1]


def test_lone_bit_aligned(bench):
    # Grid set by the preamble's edges, the bit swept over every slot phase and slot of a
    # group (40 shifts) and over a sample (10 phases), both polarities
    pieces, wanted = [], []
    for lone, shift, step in itertools.product((1, 0), range(SAMPLES_PER_GROUP), range(10)):
        body = [1 - lone] * 4 + [lone] + [1 - lone] * 4
        bits = PREAMBLE + body + TAIL
        samples = window.sample_stream(bits, phase=shift + step / 10, lone_width=2.8)
        got, _ = window.recover(samples)
        wanted.append(text(PREAMBLE[-4:] + body + TAIL[:4]))
        assert wanted[-1] in text(got), (lone, shift, step)
        pieces += pad_words(samples, samples[-1])
    # A group and a word more, so that the RTL reads the last piece whole
    pieces += [pieces[-1]] * (SAMPLES_PER_GROUP + 10)
    result = bench.run(window.to_words(pieces))
    assert_same(pieces, result)
    # The RTL's own bits hold every piece's sent bits in order
    have, at = text(result.bits), 0
    for index, piece in enumerate(wanted):
        at = have.find(piece, at)
        assert at >= 0, f"piece {index} not in the RTL's bits"
        at += len(piece)


def lone_start_cases():
    for shift, step in itertools.product(range(5), range(10)):
        bits = [0] * 4 + [1] + [0] * 4 + TAIL
        samples = pad_words(window.sample_stream(bits, phase=shift + step / 10, lone_width=2.8))
        # A group and a word more, so that the RTL reads the whole case
        yield shift, step, bits, samples + [samples[-1]] * (SAMPLES_PER_GROUP + 10)


def test_lone_bit_start_phase(bench):
    # No edge before the bit, so the start phase after reset sets the grid
    landings, rows = set(), set()
    for shift, step, bits, samples in lone_start_cases():
        landing = samples.index(1) % 5
        landings.add(landing)
        rows |= {w.edges for w in window.windows(samples)}
        result = bench.run(window.to_words(samples))
        assert_same(samples, result)
        if landing != 3:
            assert text(bits[:13]) in text(result.bits), (shift, step)
    assert landings == {0, 1, 2, 3, 4}
    assert (0, 2) in rows


@pytest.mark.xfail(strict=True, reason="a lone bit that is the first edge after reset and lands "
                   "at e3 is read as any other (w2, before the bit) and lost")
def test_lone_bit_first_edge_at_e3():
    lost = [(shift, step) for shift, step, bits, samples in lone_start_cases()
            if samples.index(1) % 5 == 3 and text(bits[:13]) not in text(window.recover(samples)[0])]
    assert not lost, lost


@pytest.mark.parametrize("ppm", [2000, -2000])
def test_lone_bits_drifting(bench, ppm):
    bits, samples = window.lone_bit_stream(ppm)
    result = bench.run(window.to_words(samples))
    assert_same(samples, result)
    assert assert_sent(bits, result.bits, tail=24) > 2900


# SECOND LONE BIT AFTER AN EARLY CLOSING EDGE
# Two lone 1s 2.8 samples wide, runs of 4 to 6 between them, 20 phases over a UI
SECOND_HEAD = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0]
SECOND_TAIL = [1, 1, 0, 0, 1, 0, 1, 1]


def second_lone_cases():
    for gap, ppm, phase in itertools.product((4, 5, 6), (0, 2000, -2000), range(20)):
        bits = SECOND_HEAD + [0] * gap + [1] + [0] * gap + [1] + [0] * gap + SECOND_TAIL
        yield (gap, ppm, phase), bits, window.sample_stream(bits, ppm=ppm, phase=phase / 4,
                                                            lone_width=2.8)


def test_second_lone_bit_by_hand():
    # Window at 80 sees e2 and e4 and reads the first lone bit. Its closing edge came about
    # 1.1 samples early, so the next start goes one past it and the window at 105 reads
    # the second lone bit.
    bits = SECOND_HEAD + [0] * 4 + [1] + [0] * 4 + [1] + [0] * 4 + SECOND_TAIL
    samples = window.sample_stream(bits, lone_width=2.8)
    found = {w.start: w for w in window.windows(samples)}
    assert found[80].edges == (2, 4) and found[80].bit == 1 and found[80].move == 5
    assert found[105].bit == 1
    assert text(bits) in text(window.recover(samples)[0])


def test_second_lone_bit_model():
    lost = [case for case, bits, samples in second_lone_cases()
            if text(bits[2:-3]) not in text(window.recover(samples)[0])]
    assert not lost, f"{len(lost)} of 180 cases lose a bit: {lost[:5]}"


def test_second_lone_bit_rtl(bench):
    pieces, wanted = [], []
    for case, bits, samples in second_lone_cases():
        pieces += pad_words(samples, samples[-1])
        wanted.append(text(bits[2:-3]))
    pieces += [pieces[-1]] * (SAMPLES_PER_GROUP + 10)
    result = bench.run(window.to_words(pieces))
    assert_same(pieces, result)
    have, at = text(result.bits), 0
    for index, piece in enumerate(wanted):
        at = have.find(piece, at)
        assert at >= 0, f"case {index} not in the RTL's bits"
        at += len(piece)


# LONG RUNS
@pytest.mark.parametrize("run, ppm", [(7, 2000), (7, -2000), (31, 2000), (31, -2000)])
def test_long_runs(bench, run, ppm):
    rng = np.random.default_rng(run)
    bits = []
    while len(bits) < 2000:
        level = int(rng.integers(0, 2))
        bits += [level] * run + [1 - level] + [int(b) for b in rng.integers(0, 2, 6)]
    samples = window.sample_stream(bits, ppm=ppm, jitter_ui=0.03, seed=run + 3)
    result = bench.run(window.to_words(samples))
    assert_same(samples, result)
    assert assert_sent(bits, result.bits, tail=24) > 1900
    assert result.errors == 0


# UNKNOWN SAMPLES AFTER RESET
@pytest.mark.parametrize("unknown", [1, 6, 13])
def test_unknown_samples_after_reset(bench, unknown):
    bits = window.random_bits(2200, 21)
    samples = window.sample_stream(bits, ppm=-2000, jitter_ui=0.03, seed=22)
    words = window.to_words(samples)[:406]
    result = bench.run(words, unknown=unknown)
    # Groups, counts and err_count stay defined (collect rejects anything else), and every
    # word from the fourth after the unknown samples is clean
    clean = 16 * ((10 * unknown) // 16 + 4)
    assert None not in result.bits[clean:]
    assert len(result.bits) - clean > 550
    tail = result.bits[clean:]
    start = text(bits).find(text(tail[:32]))
    assert start >= 0
    assert_sent(bits[start:], tail, head=0, tail=len(bits) - start - len(tail))
    with pytest.raises(ValueError):
        bench.run(words, unknown=407)
    with pytest.raises(ValueError):
        bench.run(words, unknown=-1)


# FINDING 4: SLOT PHASE 4 SEES E1 ONLY AND MOVES BY 6
@pytest.mark.parametrize("slot", range(8))
def test_phase_four_skips_slot(bench, slot):
    rng = np.random.default_rng(slot)
    head = [0] * (5 * slot) + [1, 1, 1, 0, 0, 1, 1, 1, 1, 1]
    tail = window.sample_stream(window.random_bits(40, slot + 30), phase=0.3)
    samples = pad_words(head + tail + [int(v) for v in rng.integers(0, 2, 20)])
    found = {w.start: w for w in window.windows(samples)}
    skip = found[5 * slot + 4]
    assert skip.edges == (1,) and skip.move == 6 and skip.bit == 1
    assert 5 * slot + 10 in found
    assert not any(5 * slot + 5 <= s < 5 * slot + 10 for s in found)
    assert_same(samples, bench.run(window.to_words(samples)))


# RTL RUNNER FAILURES
@pytest.mark.parametrize("samples", [
    [0] * 4,
    [0] * 8 + [1024],
    [0] * 8 + [-1],
    [0] * 8 + [3.5],
    [0] * 8 + ["1"],
    [0] * 8 + [True],
    [0] * 8 + [np.float64(1.0)],
    (np.zeros(8), np.zeros(8, dtype=np.int64)),
])
def test_recover_rejects_garbled_input(samples):
    with pytest.raises(ValueError):
        rtl.recover(samples)


def test_recover_takes_numpy_words():
    samples = window.sample_stream(window.random_bits(200, 5), phase=0.4)
    words = np.array(window.to_words(samples), dtype=np.int64)
    bits, errors = rtl.recover(words)
    assert (bits, errors) == window.recover(samples, end=SAMPLES_PER_GROUP * ((len(words) - 1) // 4))


def copy_rtl(tmp_path):
    target = tmp_path / "rtl"
    shutil.copytree(rtl.RTL_DIR, target)
    return target


def test_recover_compile_failure(tmp_path):
    target = copy_rtl(tmp_path)
    (target / "dsw.sv").write_text((target / "dsw.sv").read_text().replace("endmodule", "", 1))
    with pytest.raises(rtl.RtlError, match="iverilog"):
        rtl.recover([0] * 20, rtl_dir=target)


def test_recover_missing_source(tmp_path):
    target = copy_rtl(tmp_path)
    (target / "packer.sv").unlink()
    with pytest.raises(rtl.RtlError, match="missing"):
        rtl.recover([0] * 20, rtl_dir=target)


def test_recover_unknown_word(tmp_path):
    target = copy_rtl(tmp_path)
    source = (target / "packer.sv").read_text()
    (target / "packer.sv").write_text(source.replace("word  <= merged[15:0];", "word  <= 'x;"))
    with pytest.raises(rtl.RtlError, match="unknown"):
        rtl.recover([0] * 40, rtl_dir=target)


def test_recover_missing_words(tmp_path):
    target = copy_rtl(tmp_path)
    source = (target / "packer.sv").read_text()
    (target / "packer.sv").write_text(source.replace("valid <= 1'b1;", "valid <= 1'b0;"))
    with pytest.raises(rtl.RtlError, match="words carry"):
        rtl.recover([0] * 40, rtl_dir=target)


def test_parse_output_failures():
    good = "W 1 00ff 1 08 00\nW 0 0000 1 08 01\nEND 0001\n"
    assert rtl.parse_output(good) == ([0xff], [(8, 0), (8, 1)], 1)
    for garbled in [
        "W 1 00ff 1 08 00\n",                  # no END
        "W 1 00xf 1 08 00\nEND 0000\n",        # X on a valid word
        "W x 00ff 1 08 00\nEND 0000\n",        # X on valid
        "W 1 00ff 1 0z 00\nEND 0000\n",        # X on the group count
        "W 1 00ff 1 08\nEND 0000\n",           # short line
        "W 1 00ff 1 08 00\nEND 00x0\n",        # X on err_count
        "garbage\nEND 0000\n",
    ]:
        with pytest.raises(rtl.RtlError):
            rtl.parse_output(garbled)
    # An X on a word without valid is ignored
    assert rtl.parse_output("W 0 xxxx 0 00 00\nEND 0000\n") == ([], [], 0)


def test_parse_output_unknown_words():
    # Allowed only as a whole valid word; valid, counts and err_count must still be known
    text_out = "W 1 00x0 1 08 00\nW 1 00ff 1 08 00\nEND 0000\n"
    assert rtl.parse_output(text_out, unknown_words=True) == ([None, 0xff], [(8, 0), (8, 0)], 0)
    with pytest.raises(rtl.RtlError):
        rtl.parse_output(text_out)
    for garbled in ["W x 00ff 1 08 00\nEND 0000\n", "W 1 00ff 1 0x 00\nEND 0000\n",
                    "W 1 00ff 1 08 00\nEND 00x0\n"]:
        with pytest.raises(rtl.RtlError):
            rtl.parse_output(garbled, unknown_words=True)


def test_collect_checks_counts():
    words_in = [0] * 5   # one group read wholly
    ok = "W 1 ffff 1 08 00\nW 0 0000 1 08 00\nEND 0000\n"
    assert rtl.collect(words_in, ok).bits == [1] * 8
    with pytest.raises(rtl.RtlError, match="groups"):
        rtl.collect(words_in, "END 0000\n")
    with pytest.raises(rtl.RtlError, match="err_count"):
        rtl.collect(words_in, "W 1 ffff 1 08 01\nW 0 0000 1 08 00\nEND 0000\n")


# SENT BITS CHECK
def test_sent_bits_followed_counts_and_catches():
    sent = window.random_bits(80, seed=5)
    got = [1, 0, 1] + sent[2:]
    assert window.sent_bits_followed(sent, got) == 78
    assert window.sent_bits_followed(sent, got[:-3]) == 75
    with pytest.raises(window.LostBitsError, match="end 4 bits early"):
        window.sent_bits_followed(sent, got[:-4])
    lost = got[:50] + got[51:]
    with pytest.raises(window.LostBitsError, match="depart"):
        window.sent_bits_followed(sent, lost)
    wrong = list(got)
    wrong[60] ^= 1
    with pytest.raises(window.LostBitsError, match="at sent bit 59"):
        window.sent_bits_followed(sent, wrong)
    with pytest.raises(window.LostBitsError, match="first sent bits"):
        window.sent_bits_followed(sent, [0] * 80)
