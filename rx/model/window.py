from dataclasses import dataclass

import numpy as np

# WINDOW RULE
# Edges present -> (sample read, move, error). Edge j means x[s+j-1] != x[s+j].
ROWS = {
    (): (2, 5, False),
    (0,): (2, 5, False),
    (1,): (3, 6, False),
    (4,): (1, 4, False),
    (0, 4): (1, 4, False),
    (0, 2): (1, 2, True),
}
# Any other row, by its last edge. A last edge at e4 after another edge is most often the
# closing edge of a lone bit that ISI pulled early, so the next start goes one sample past it.
OTHER_MOVE = {1: 6, 2: 6, 3: 4, 4: 5}

SAMPLES_PER_UI = 5
SAMPLES_PER_WORD = 10


@dataclass(frozen=True)
class Window:
    start: int
    prev: int
    w: tuple
    edges: tuple
    bit: int
    move: int
    error: bool


def edges(prev, w):
    x = (prev,) + tuple(w)
    return tuple(j for j in range(5) if x[j] != x[j + 1])


def decide(prev, w):
    found = edges(prev, w)
    if found in ROWS:
        read, move, error = ROWS[found]
    else:
        # Any other: w2, flagged, moved by the last edge
        read, error = 2, True
        move = OTHER_MOVE[found[-1]]
    return w[read], move, error


def windows(samples, start=0, prev=0):
    """Windows in order from `start`; `prev` stands for the sample before sample 0."""
    samples = list(samples)
    s = start
    while s + 4 < len(samples):
        before = samples[s - 1] if s > 0 else prev
        w = tuple(samples[s:s + 5])
        bit, move, error = decide(before, w)
        yield Window(s, before, w, edges(before, w), bit, move, error)
        s += move


def recover(samples, start=0, prev=0, end=None):
    """Bits and error count of the windows that start before `end`."""
    bits, errors = [], 0
    for window in windows(samples, start, prev):
        if end is not None and window.start >= end:
            break
        bits.append(window.bit)
        errors += window.error
    return bits, errors


class LostBitsError(ValueError):
    pass


def bits_text(bits):
    return "".join(map(str, bits))


def sent_bits_followed(sent, got, head=2, tail=3):
    """Sent bits found in order in the recovered ones, from head on and but for the last tail.

    Any bit lost, added or wrong raises LostBitsError."""
    want, have = bits_text(sent[head:]), bits_text(got)
    offset = have.find(want[:32])
    if offset < 0:
        raise LostBitsError("the first sent bits are not in the recovered bits")
    checked = min(len(want), len(have) - offset)
    if checked < len(want) - tail:
        raise LostBitsError(f"recovered bits end {len(want) - checked} bits early")
    mismatch = next((i for i in range(checked) if have[offset + i] != want[i]), None)
    if mismatch is not None:
        raise LostBitsError(f"recovered bits depart from the sent bits at sent bit {head + mismatch}")
    return checked


# STREAM GENERATOR
def random_bits(count, seed):
    return [int(b) for b in np.random.default_rng(seed).integers(0, 2, count)]


def edge_times(bits, ppm=0.0, jitter_ui=0.0, seed=1, phase=0.0, lone_width=None):
    """Start time of each bit and the end of the last, in sample periods (200 ps).

    Positive ppm means data faster than nominal. A lone bit after a run of at least
    four gets lone_width samples, both of its edges moved in by the same amount.
    """
    ui = SAMPLES_PER_UI / (1.0 + ppm * 1e-6)
    count = len(bits)
    times = phase + ui * np.arange(count + 1, dtype=float)
    if lone_width is not None:
        squeeze = (ui - lone_width) / 2.0
        for i in range(4, count - 1):
            run = bits[i - 4:i]
            if len(set(run)) == 1 and bits[i] != run[0] and bits[i + 1] != bits[i]:
                times[i] += squeeze
                times[i + 1] -= squeeze
    if jitter_ui:
        rng = np.random.default_rng(seed)
        times += rng.normal(0.0, jitter_ui * ui, count + 1)
    return np.maximum.accumulate(times)


def sample_stream(bits, ppm=0.0, jitter_ui=0.0, seed=1, phase=0.0, lone_width=None):
    """Samples at five a UI in whole words of ten, the level before the first edge being bits[0]."""
    if len(bits) < 2:
        raise ValueError("need at least two bits")
    times = edge_times(bits, ppm, jitter_ui, seed, phase, lone_width)
    count = int(np.floor(times[-1])) + 1
    count -= count % SAMPLES_PER_WORD
    if count <= 0:
        raise ValueError("stream shorter than one word")
    index = np.searchsorted(times, np.arange(count), side="right") - 1
    index = np.clip(index, 0, len(bits) - 1)
    return [int(v) for v in np.asarray(bits)[index]]



def lone_bit_stream(ppm, seed=17, count=3000):
    """Bits and samples of lone bits 2.8 samples wide after runs of four, in random data.

    The lone bits drift over every sampling phase."""
    rng = np.random.default_rng(seed)
    bits = []
    while len(bits) < count:
        level = int(rng.integers(0, 2))
        bits += [level] * 4 + [1 - level] + [level] * 5 + [int(b) for b in rng.integers(0, 2, 4)]
    return bits, sample_stream(bits, ppm=ppm, jitter_ui=0.03, seed=ppm & 0xff, lone_width=2.8)

def to_words(samples):
    if len(samples) % SAMPLES_PER_WORD:
        raise ValueError("sample count is not a whole number of words")
    return [sum(int(b) << k for k, b in enumerate(samples[i:i + SAMPLES_PER_WORD]))
            for i in range(0, len(samples), SAMPLES_PER_WORD)]


def from_words(words):
    return [(w >> k) & 1 for w in words for k in range(SAMPLES_PER_WORD)]
