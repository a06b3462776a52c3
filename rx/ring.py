import re
from pathlib import Path

import numpy as np

from rx import spice

BANDS = 16
FINE_BITS = 9
FINE_MID = 256
PHASES = 10
LOAD_FF = 15

# TRANSIENT
T_ENABLE = 1e-9
T_SETTLE = 8e-9
# Long enough for four periods of the slowest code with the wire estimate (about 290 MHz at ff)
T_STOP = 24e-9
T_STEP = 10e-12


class MeasurementError(RuntimeError):
    pass


def _vdd(corner):
    return spice.CORNERS[corner]["vdd"] if corner else spice.supply()


def _has_cell(cells, name):
    return re.search(rf"^\.subckt\s+{name}\s", cells, re.MULTILINE | re.IGNORECASE) is not None


def _codes(band, fine):
    if not 0 <= band < BANDS or not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    bits = [band >> j & 1 for j in range(3, -1, -1)] + [fine >> j & 1 for j in range(FINE_BITS - 1, -1, -1)]
    return " ".join("vdd" if bit else "0" for bit in bits)


def bias_text(cells):
    """vbp_dac from the bias leaf when it is netlisted, else from one diode unit at 10 uA."""
    if _has_cell(cells, "bias"):
        return ("vbias vbias 0 {vsup}\n"
                "iref vbias iref 20u\n"
                "xbias iref vbn_bias vbp_dac vbias vbias 0 bias\n")
    return ("vbias vbias 0 {vsup}\n"
            "iunit vbp_dac 0 10u\n"
            "xunit vbp_dac vbp_dac vbias vbias sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0\n")


def ring_wires_text():
    """The ring's wire estimate as the lane has it, taken from spice/rx_lane.spice."""
    text = (spice.ROOT / "spice" / "rx_lane.spice").read_text()
    start = text.find(".subckt ring_wires")
    end = text.find(".ends ring_wires", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("spice/rx_lane.spice has no ring_wires subcircuit")
    return text[start:end + len(".ends ring_wires")]


def deck(band, fine, corner=None, t_stop=T_STOP, step=T_STEP):
    """bias, ring_dac and ring, each phase loaded by two clkbufs as in the lane."""
    cells = spice.netlist_text()
    for cell in ("ring", "ring_dac", "clkbuf"):
        if not _has_cell(cells, cell):
            raise spice.SimulationError(f"netlist has no {cell} cell")
    vsup = _vdd(corner)
    phases = " ".join(f"p{k}" for k in range(PHASES - 1, -1, -1))
    lines = [f"* ring bench band {band} fine {fine}", spice.header_text(corner), cells,
             f".param vsup={vsup}",
             "vdd vdd 0 {vsup}", "vbuf vbuf 0 {vsup}",
             f"ven en 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} {{vsup}})",
             bias_text(cells),
             f"xdac {_codes(band, fine)} vbp_dac vbp vbn vdd 0 ring_dac",
             f"xring vbp vbn en {phases} vdd 0 ring",
             # The lane's wire estimate moves the ring by about 20 %, so the search carries it too.
             ring_wires_text(),
             f"xring_wires {phases} 0 ring_wires"]
    # LOADS
    # Clock buffer k takes phase k and its complement; the second buffer stands for the retimer or a dummy.
    for k in range(PHASES):
        for name in ("c", "d"):
            lines.append(f"x{name}{k} p{k} p{(k + 5) % PHASES} {name}{k} vbuf 0 clkbuf")
            lines.append(f"cl{name}{k} {name}{k} 0 {LOAD_FF}f")
    outputs = " ".join(f"v(c{k})" for k in range(PHASES))
    lines += [".control", "set wr_singlescale", f"tran {step} {t_stop}",
              f"wrdata wave.txt v(p0) v(p5) {outputs} i(vdd) i(vbuf)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, band, fine, corner=None):
    """Run the bench; return time, ring pair (p0, p5), ten clkbuf outputs, supply currents."""
    folder = Path(folder)
    name = f"ring_b{band}_f{fine}"
    run_folder = folder / name
    spice.run(deck(band, fine, corner), run_folder, name)
    return read_wave(run_folder / "wave.txt")


def read_wave(path):
    time, columns = spice.read_table(path, PHASES + 4)
    return time, columns[0], columns[1], columns[2:2 + PHASES], -columns[-2], -columns[-1]


# MEASUREMENTS
def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in the given direction."""
    above = wave - level
    if rising:
        index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.where((above[:-1] > 0) & (above[1:] <= 0))[0]
    slope = (above[index + 1] - above[index]) / (time[index + 1] - time[index])
    return time[index] - above[index] / slope


def period(time, plus, minus, t_start, min_swing=0.5, min_cycles=3):
    """Mean period from the rising crossings of plus - minus after t_start."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis empty or not increasing")
    keep = time >= t_start
    diff = (plus - minus)[keep]
    if diff.size < 2 or diff.max() - diff.min() < min_swing:
        raise MeasurementError("ring does not swing after start-up")
    edges = crossings(time[keep], diff, 0.0)
    if len(edges) < min_cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising crossings after {t_start * 1e9:.1f} ns")
    spread = np.diff(edges)
    if spread.max() > 1.05 * spread.min():
        raise MeasurementError("period not settled")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def spacing(time, outputs, level, t_start):
    """Smallest and largest spacing in seconds between rising edges of adjacent outputs.

    Edges must arrive in the order 0, 1, ... 9, 0; any other order is an error."""
    events = []
    for k, wave in enumerate(outputs):
        events += [(t, k) for t in crossings(time, wave, level) if t >= t_start]
    if len(events) < 2 * len(outputs):
        raise MeasurementError("too few clock edges for a spacing")
    events.sort()
    order = [k for _, k in events]
    for previous, current in zip(order, order[1:]):
        if current != (previous + 1) % len(outputs):
            raise MeasurementError(f"phase {current} follows phase {previous}")
    gaps = np.diff([t for t, _ in events])
    return float(gaps.min()), float(gaps.max())


def average_current(time, current, t_start):
    keep = time >= t_start
    return float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# BENCH FUNCTIONS
def frequency(folder, band, fine, corner=None):
    """Ring frequency in MHz at one code, after start-up by en."""
    time, plus, minus, _, _, _ = simulate(folder, band, fine, corner)
    return 1e-6 / period(time, plus, minus, T_SETTLE)


def phase_spacing(folder, band, fine, corner=None):
    """Smallest and largest adjacent phase spacing in ps at the clkbuf outputs."""
    time, _, _, outputs, _, _ = simulate(folder, band, fine, corner)
    low, high = spacing(time, outputs, _vdd(corner) / 2, T_SETTLE)
    return low * 1e12, high * 1e12


def currents(folder, band, fine, corner=None):
    """Average supply current in uA of ring and DAC, and of one clkbuf."""
    time, _, _, _, ring, buffers = simulate(folder, band, fine, corner)
    return (average_current(time, ring, T_SETTLE) * 1e6,
            average_current(time, buffers, T_SETTLE) * 1e6 / (2 * PHASES))


def find_codes(folder, target_mhz=500.0, corner=None):
    """Band nearest the target with fine at mid-code, then a binary search of fine."""
    seen = {}

    def measure(band, fine):
        if (band, fine) not in seen:
            seen[band, fine] = frequency(folder, band, fine, corner)
        return seen[band, fine]

    low, high = 0, BANDS - 1
    if measure(low, FINE_MID) > target_mhz:
        band = low
    else:
        # largest band at or below the target, then the nearer of it and the next
        while low < high:
            middle = (low + high + 1) // 2
            if measure(middle, FINE_MID) <= target_mhz:
                low = middle
            else:
                high = middle - 1
        band = low
        if band + 1 < BANDS and (abs(measure(band + 1, FINE_MID) - target_mhz)
                                 < abs(measure(band, FINE_MID) - target_mhz)):
            band += 1
    fine = 0
    for bit in range(FINE_BITS - 1, -1, -1):
        trial = fine | 1 << bit
        if measure(band, trial) <= target_mhz:
            fine = trial
    if measure(band, fine) < target_mhz and fine + 1 < 1 << FINE_BITS:
        if abs(measure(band, fine + 1) - target_mhz) < abs(measure(band, fine) - target_mhz):
            fine += 1
    return band, fine, measure(band, fine)


# CHARACTERISATION
def characterise(folder, corner, full=True):
    """Print the ring figures at one corner; full adds every band and the fine step."""
    folder = Path(folder) / corner
    if full:
        for band in range(BANDS):
            print(f"band {band:2d} fine {FINE_MID}: {frequency(folder, band, FINE_MID, corner):.2f} MHz", flush=True)
    ends = {(band, fine): frequency(folder, band, fine, corner) for band in (0, BANDS - 1) for fine in (0, 511)}
    for (band, fine), value in ends.items():
        print(f"band {band:2d} fine {fine}: {value:.2f} MHz", flush=True)
    print(f"range = {ends[0, 0]:.1f} to {ends[BANDS - 1, 511]:.1f} MHz")
    if full:
        for band in (0, 7, BANDS - 1):
            low, high = frequency(folder, band, FINE_MID - 16, corner), frequency(folder, band, FINE_MID + 16, corner)
            print(f"band {band:2d} fine step near mid-code = {(high / low - 1) / 32 * 1e6:.0f} ppm", flush=True)
    band, fine, value = find_codes(folder, 500.0, corner)
    print(f"500 MHz code: band {band} fine {fine} at {value:.3f} MHz", flush=True)
    low, high = phase_spacing(folder, band, fine, corner)
    print(f"spacing_min_ps = {low:.1f}\nspacing_max_ps = {high:.1f}")
    ring_ua, buffer_ua = currents(folder, band, fine, corner)
    print(f"ring and DAC current = {ring_ua:.1f} uA\none clkbuf current = {buffer_ua:.1f} uA")


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default="/tmp/rx_work/clock/bench")
    parser.add_argument("--short", action="store_true", help="ends of the range and the 500 MHz code only")
    arguments = parser.parse_args()
    characterise(arguments.folder, arguments.corner, full=not arguments.short)
