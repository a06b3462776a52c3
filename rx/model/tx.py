import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 1e-9
SEED = 0x7F

# PREAMBLE AND POSTAMBLE
# Sixteen alternating bits settle the CTLE and give the window rule an edge every UI. The run of
# five ones that follows marks the end of the preamble on a waveform. The alternating postamble
# keeps the last PRBS7 bits inside traffic while the receiver pipeline flushes them.
PREAMBLE = (1, 0) * 8 + (1,) * 5
POSTAMBLE = (1, 0) * 4


def prbs7(count=127, seed=SEED):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form; each new bit is the output."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def period(ppm):
    """Bit period; positive ppm means data faster than nominal."""
    return UI / (1 + ppm * 1e-6)


@dataclass
class Transmission:
    text: str
    bits: list
    starts: list
    period: float
    block: tuple  # first index and end index of the PRBS7 block in bits

    @property
    def prbs_start(self):
        return self.starts[self.block[0]]

    @property
    def prbs_stop(self):
        return self.starts[self.block[1] - 1] + self.period

    def __iter__(self):
        """Unpacks as text, sent (this record), PRBS7 start and stop times."""
        return iter((self.text, self, self.prbs_start, self.prbs_stop))

    def save(self, path):
        Path(path).write_text(json.dumps({"bits": self.bits, "starts": self.starts, "period": self.period,
                                          "block": list(self.block)}))


def load(path):
    data = json.loads(Path(path).read_text())
    return Transmission("", data["bits"], data["starts"], data["period"], tuple(data["block"]))


# PWL WAVEFORM
def _edge_shape(points):
    """Raised-cosine ramp from 0 to 1; its 20-80% time is 0.41 of its length."""
    phase = np.linspace(0, 1, points)
    return phase, (1 - np.cos(np.pi * phase)) / 2


def levels(bits, start, bit_period, edge, points=9):
    """Normalised differential level (-1..1) as PWL time and value; 0 until the first bit."""
    ramp = edge / 0.4097
    if ramp >= bit_period:
        raise ValueError(f"edge {edge:g} s is too slow for a {bit_period:g} s bit")
    phase, shape = _edge_shape(points)
    times = [0.0]
    values = [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        level = 1.0 if bit else -1.0
        if level != previous:
            centre = start + index * bit_period
            times += list(centre - ramp / 2 + phase * ramp)
            values += list(previous + (level - previous) * shape)
            previous = level
    end = start + len(bits) * bit_period
    times.append(end + ramp)
    values.append(previous)
    return np.array(times), np.array(values)


def transmitter(ppm=1000.0, outp="txp", outn="txn", pads=("padp", "padn"), start=2e-9, swing=0.8,
                common=0.9, edge=50e-12, preamble=PREAMBLE, postamble=POSTAMBLE, seed=SEED, ui=None,
                tail_bits=None):
    """Deck text of the bench transmitter and the bits it sends.

    swing is the peak-to-peak differential EMF of the two sources, so a matched 100 ohm load sees
    half of it. The sources sit at zero differential until the first edge at start, so the
    coupling capacitors charge to the common-mode difference only. With pads, the text ends with
    the channel from outp/outn to the pads. ui overrides the period from ppm, and tail_bits sets
    the length of the alternating postamble.
    """
    if tail_bits is not None:
        postamble = tuple((index + 1) % 2 for index in range(tail_bits))
    block_bits = prbs7(127, seed)
    bits = list(preamble) + block_bits + list(postamble)
    block = (len(preamble), len(preamble) + len(block_bits))
    bit_period = period(ppm) if ui is None else ui
    times, values = levels(bits, start, bit_period, edge)
    lines = [f"* TRANSMITTER: PRBS7, bit period {bit_period * 1e12:.4f} ps"]
    for name, sign in (("p", 1), ("n", -1)):
        pairs = [f"{t:.6e} {common + sign * swing / 4 * v:.6f}" for t, v in zip(times, values)]
        lines.append(f"Vtx{name} tx{name}_source 0 PWL(")
        lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines.append("+ )")
        lines.append(f"Rtx{name} tx{name}_source tx{name}_drive 50")
    # AC coupling at the transmitter
    lines.append(f"Ctxp txp_drive {outp} 100n")
    lines.append(f"Ctxn txn_drive {outn} 100n")
    if pads:
        lines.append(f"Xchannel {outp} {outn} {pads[0]} {pads[1]} channel")
    starts = [start + index * bit_period for index in range(len(bits))]
    return Transmission("\n".join(lines) + "\n", bits, starts, bit_period, block)
