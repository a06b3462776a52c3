import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rx import spice
from rx.model import fll
from rx.measure import clock
from rx.measure.clock import MeasurementError

BANDS = 16
FINE_BITS = 9
FINES = 1 << FINE_BITS
FINE_MID = 256
PHASES = 10
LOAD_FF = 15
TARGET_MHZ = 500.0
GAP_LOW_MHZ, GAP_HIGH_MHZ = 450.0, 550.0

# The ring's control current is that of the DAC's output nfet diode on vbn, one ring starve unit
CONTROL_DEVICE = "xm22"
CONTROL_SAVE = f"@m.xdac.{CONTROL_DEVICE}.msky130_fd_pr__nfet_01v8[id]"

# Codes whose transients give the current-to-frequency curve, lowest to highest current.
CURVE_CODES = [(0, 0), (3, 256), (6, 256), (9, 256), (12, 256), (15, 511)]

# Fixed-seed mismatch samples of ring_dac for the fine step.
MISMATCH_SEEDS = list(range(101, 109))

# Crossed corners the specification's ranges allow, outside CI: process, vdd, temp, res, cap.
CROSSED = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ss_rc_low": ("ss", 1.71, 125, "low", "low"),
    "ff_rc_high": ("ff", 1.89, -40, "high", "high"),
}

# TRANSIENT
T_ENABLE = 1e-9
T_SETTLE = clock.T_SETTLE
# Long enough for four periods of the slowest code with the wire estimate
T_STOP = 24e-9
T_STEP = 10e-12
# KLU reads the same frequency as Sparse to 1e-11 and leaves every figure of this bench unchanged
# at tt, for about 28 % less CPU a transient. The DAC's operating-point sweep keeps Sparse, since
# KLU slowed it and moved its currents by up to 300 ppm.
TRAN_OPTIONS = ".option klu"
# The two halves of the ring pull into antiphase slowly at ss and -40 C (an alternating spacing
# error of 27 ps at 10 ns, 8 ps at 22 ns), so the spacing runs twice as long and reads the end.
T_SPACING_STOP = 48e-9


def _vdd(corner, vdd=None):
    if vdd is not None:
        return float(vdd)
    if corner in CROSSED:
        return CROSSED[corner][1]
    return spice.CORNERS[corner]["vdd"] if corner else spice.supply()


def _has_cell(cells, name):
    return re.search(rf"^\.subckt\s+{name}\s", cells, re.MULTILINE | re.IGNORECASE) is not None


def _codes(band, fine):
    if not 0 <= band < BANDS or not 0 <= fine < FINES:
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    bits = [band >> j & 1 for j in range(3, -1, -1)] + [fine >> j & 1 for j in range(FINE_BITS - 1, -1, -1)]
    return " ".join("vdd" if bit else "0" for bit in bits)


def header(corner=None, temp=None, seed=None):
    """The corner's model header; temp overrides .temp, seed turns mismatch on with that seed."""
    text = crossed_header(corner) if corner in CROSSED else spice.header_text(corner)
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
        if count == 0:
            text += f".temp {temp}\n"
    if seed is not None:
        text, switches = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text,
                                 flags=re.MULTILINE | re.IGNORECASE)
        text, seeds = re.subn(r"^\.option\s+seed\s*=\s*\S+", f".option seed={int(seed)}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if switches == 0:
            raise spice.SimulationError("model header has no MC_MM_SWITCH parameter to turn mismatch on")
        if seeds == 0:
            text += f".option seed={int(seed)}\n"
    return text


def crossed_header(name):
    """A header built from rx.spice's pieces for a crossed corner of CROSSED."""
    process, vdd, temp, res, cap = CROSSED[name]
    level = {"typical": "nom", "high": "high", "low": "low"}
    base = spice.CORNERS[process]
    text = spice.header_text(process)
    replacements = [(f"parameters_res_{level[base['res']]}", f"parameters_res_{level[res]}"),
                    (f"parameters_cap_{level[base['cap']]}", f"parameters_cap_{level[cap]}"),
                    (f"res_{base['res']}__cap_{base['cap']}", f"res_{res}__cap_{cap}")]
    for old, new in replacements:
        if old not in text:
            raise spice.SimulationError(f"header of {process} has no {old}")
        text = text.replace(old, new)
    text = re.sub(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.MULTILINE)
    return text.replace(f"* {process}\n", f"* {name}: {process} {vdd} V {temp} C res {res} cap {cap}\n", 1)


def bias_text(cells):
    """vbp_dac from the bias leaf, fed by the user's reference, when it is netlisted, else from one
    diode unit at 10 uA."""
    if _has_cell(cells, "bias"):
        from rx.bench import reference  # reference imports this module
        return ("vbias vbias 0 {vsup}\n" + "\n".join(reference.source_lines("vbias", "vbias")) + "\n"
                "xbias iref vbn_bias vbp_dac vbias vbias 0 bias\n")
    return ("vbias vbias 0 {vsup}\n"
            "iunit vbp_dac 0 10u\n"
            "xunit vbp_dac vbp_dac vbias vbias sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0\n")


# Outside CI, RING_WIRE_FF replaces both lanes' port wire estimate (fF a phase) to size the range.
WIRE_OVERRIDE = "RING_WIRE_FF"


def ring_floor_text():
    """The ring's power-down pull-downs, one nfet a phase, from spice/rx_clock.spice."""
    text = (spice.ROOT / "spice" / "rx_clock.spice").read_text()
    start = text.find(".subckt ring_floor")
    end = text.find(".ends ring_floor", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("spice/rx_clock.spice has no ring_floor subcircuit")
    return text[start:end + len(".ends ring_floor")]


def ring_wires_text():
    """The wires from the ring's ports to both lanes' clock buffers, from spice/rx_clock.spice."""
    if os.environ.get(WIRE_OVERRIDE):
        value = float(os.environ[WIRE_OVERRIDE])
        nodes = " ".join(f"ph[{k}]" for k in range(PHASES - 1, -1, -1))
        caps = "\n".join(f"cwire{k} ph[{k}] vss {value}f" for k in range(PHASES))
        return f".subckt ring_wires {nodes} vss\n{caps}\n.ends ring_wires"
    text = (spice.ROOT / "spice" / "rx_clock.spice").read_text()
    start = text.find(".subckt ring_wires")
    end = text.find(".ends ring_wires", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("spice/rx_clock.spice has no ring_wires subcircuit")
    return text[start:end + len(".ends ring_wires")]


def _cells(*names):
    cells = spice.netlist_text()
    for cell in names:
        if not _has_cell(cells, cell):
            raise spice.SimulationError(f"netlist has no {cell} cell")
    return cells


def run(deck_text, folder, name):
    """The DAC's sweep converges in about 17 Newton steps a point without HSPICE compatibility,
    against 28 with it, and the results agree to 4 ppm."""
    return spice.run(deck_text, folder, name, hspice=False)


# DAC OPERATING POINTS
# Every deck of this bench that holds ring_dac lowers gmin from 1 pS to 1 fS. The inner node of a
# switch chain with both ends off is held only by leakage, and at 1 pS to the bulk the operating
# point left such nodes where the transient then pulled them, so a transient at ff started 1,400
# ppm off and drifted back over 100 ns. At 1 fS the off devices' own leakage sets them, near their
# neighbours, as in silicon. A shunt of 10 Gohm to ground did the same for the operating point but
# held the nodes at 0 V, which a code change then charged from pf.
DAC_OPTIONS = ".option gmin=1e-15"
def gray(index):
    return index ^ (index >> 1)


def dac_deck(band_low, band_count, corner=None, vdd=None, temp=None, seed=None, fines=None):
    """One dc sweep over the fine codes (Gray order) of bands band_low .. band_low + band_count - 1.

    fines, a list of fine codes, sweeps only those, in that order, in every band."""
    cells = _cells("ring_dac")

    def bit(expression, k):
        return f"(floor(({expression})/{2 ** k}) - 2*floor(({expression})/{2 ** (k + 1)}))"

    index = "v(code)"
    count = FINES if fines is None else len(fines)
    band = f"(floor({index}/{count}) + {band_low})"
    sources = []
    for k in range(4):
        sources.append(f"bb{k} band[{k}] 0 v = {{vsup}} * {bit(band, k)}")
    if fines is None:
        fine = f"({index} - {FINES}*floor({index}/{FINES}))"
        for k in range(FINE_BITS):
            value = bit(fine, k) if k == FINE_BITS - 1 else f"abs({bit(fine, k)} - {bit(fine, k + 1)})"
            sources.append(f"bf{k} fine[{k}] 0 v = {{vsup}} * {value}")
    else:
        if not fines or any(not 0 <= f < FINES for f in fines) or len(set(fines)) != len(fines):
            raise ValueError(f"fine codes must be distinct and in 0 to {FINES - 1}: {fines}")
        # the sweep point lands exactly on a breakpoint, so the code is an exact integer
        position = f"({index} - {count}*floor({index}/{count}))"
        pairs = ", ".join(f"{k + 0.5:g}, {f}" for k, f in enumerate(fines))
        sources.append(f"bfine fine_code 0 v = pwl({position}, {pairs})")
        for k in range(FINE_BITS):
            sources.append(f"bf{k} fine[{k}] 0 v = {{vsup}} * {bit('v(fine_code)', k)}")
    ports = " ".join([f"band[{k}]" for k in range(3, -1, -1)] + [f"fine[{k}]" for k in range(FINE_BITS - 1, -1, -1)])
    points = band_count * count
    lines = [f"* ring_dac operating points, bands {band_low} to {band_low + band_count - 1}",
             header(corner, temp, seed), cells, f".param vsup={_vdd(corner, vdd)}",
             "vdd vdd 0 {vsup}", "vcode code 0 0.5", bias_text(cells), *sources,
             f"xdac {ports} vbp_dac vbp vbn vdd 0 ring_dac", DAC_OPTIONS,
             ".control", f"save {CONTROL_SAVE}", f"dc vcode 0.5 {points - 0.5} 1",
             "set wr_singlescale", f"wrdata current.txt {CONTROL_SAVE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path, band_count, fines=None):
    """Currents of a Gray-order sweep file as (band_count, 512), fine in binary order.

    fines gives the codes of a short sweep in its order, and the codes it skipped are NaN."""
    order = np.array([gray(i) for i in range(FINES)] if fines is None else fines)
    index, (current,) = spice.read_table(path, 1)
    if len(current) != band_count * len(order):
        raise spice.SimulationError(f"{path}: {len(current)} points, expected {band_count * len(order)}")
    if not np.allclose(index, np.arange(len(current)) + 0.5):
        raise spice.SimulationError(f"{path}: sweep points out of order")
    if np.any(current <= 0):
        raise spice.SimulationError(f"{path}: control current not positive")
    table = np.full((band_count, FINES), np.nan)
    for b in range(band_count):
        table[b, order] = current[b * len(order):(b + 1) * len(order)]
    return table


# SHORT DAC SWEEP
# fine[4:0] are binary units and fine[8:5] select segments of 32 units, so every segment but the
# first adds the same binary pattern on top of its own units.
SEGMENT = 32


def short_fines():
    """Fine codes of the short sweep: segments 0 and 1 whole in Gray order, then both ends of the others."""
    whole = [gray(i) for i in range(2 * SEGMENT)]
    ends = [code for s in range(2, FINES // SEGMENT) for code in (s * SEGMENT, s * SEGMENT + SEGMENT - 1)]
    return whole + ends


def fill_segments(table):
    """Every fine code from a short sweep's table (NaN where skipped), shape (bands, 512).

    Segment 0 runs with no segment unit on and its binary part bows by up to 8 ppm against the
    others, so it is measured whole. Each later segment takes segment 1's shape between its own
    ends. Against the whole sweep this is within 2 ppm of current at tt, ss and ff."""
    table = np.array(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != FINES:
        raise MeasurementError(f"DAC table must have {FINES} fine codes a band, got shape {table.shape}")
    needed = np.zeros(FINES, dtype=bool)
    needed[:2 * SEGMENT] = True
    needed[2 * SEGMENT::SEGMENT] = True
    needed[3 * SEGMENT - 1::SEGMENT] = True
    if not np.all(np.isfinite(table[:, needed])) or np.any(table[:, needed] <= 0):
        raise MeasurementError("DAC table lacks a code that the short sweep measures")
    shape = table[:, SEGMENT:2 * SEGMENT] - table[:, [SEGMENT]]
    span = shape[:, -1:]
    if np.any(span <= 0):
        raise MeasurementError("segment 1 of the DAC does not rise")
    for s in range(2, FINES // SEGMENT):
        low, high = table[:, [s * SEGMENT]], table[:, [s * SEGMENT + SEGMENT - 1]]
        table[:, s * SEGMENT:(s + 1) * SEGMENT] = low + shape * (high - low) / span
    return table


def dac_currents(folder, corner=None, vdd=None, temp=None, seed=None, bands=None, short=False):
    """The ring's control current in amps at every band and fine code, shape (16, 512).

    corner None is signoff's corner ($SIGNOFF_HEADER) or rx.spice's default; vdd and temp override
    supply and temperature; seed runs a mismatch sample. bands (low, count) limits the sweep.
    short sweeps 92 fine codes a band and fills the rest by fill_segments, in a quarter to a third
    of the time."""
    band_low, band_count = bands if bands is not None else (0, BANDS)
    if not (0 <= band_low and band_count > 0 and band_low + band_count <= BANDS):
        raise ValueError(f"bands out of range: {bands}")
    name = f"dac_{corner or 'signoff'}_v{vdd}_t{temp}_s{seed}_b{band_low}_{band_count}" + ("_short" if short else "")
    run_folder = Path(folder) / name
    fines = short_fines() if short else None
    run(dac_deck(band_low, band_count, corner, vdd, temp, seed, fines), run_folder, "dac")
    table = read_currents(run_folder / "current.txt", band_count, fines)
    return fill_segments(table) if short else table


# TRANSIENTS
# Name suffixes of lane a's and lane b's buffers
LANES = ("", "_b")


def clock_loads(enable="vbuf", enable_b="vbuf"):
    """Two clock buffers a lane on phase k and its complement k + 5, each into LOAD_FF.

    Buffer c is the sampler's clock and buffer d stands for the retimer. enable and enable_b are
    the nodes on the on pins of lane a and lane b."""
    lines = []
    for lane, on in zip(LANES, (enable, enable_b)):
        for k in range(PHASES):
            for name in ("c", "d"):
                out = f"{name}{k}{lane}"
                lines.append(f"x{out} p{k} p{(k + 5) % PHASES} {on} {out} vbuf 0 clkbuf")
                lines.append(f"cl{out} {out} 0 {LOAD_FF}f")
    return lines


def deck(band, fine, corner=None, t_stop=T_STOP, step=T_STEP, vdd=None, temp=None, options=""):
    """bias, ring_dac and ring, each phase loaded by both lanes' clkbufs and their wire estimate.

    options is a line of simulator options, such as the lane's."""
    cells = _cells("ring", "ring_dac", "clkbuf")
    vsup = _vdd(corner, vdd)
    phases = " ".join(f"p{k}" for k in range(PHASES - 1, -1, -1))
    lines = [f"* ring bench band {band} fine {fine}", header(corner, temp), cells,
             f".param vsup={vsup}",
             "vdd vdd 0 {vsup}", "vbuf vbuf 0 {vsup}",
             f"ven en 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} {{vsup}})",
             bias_text(cells),
             f"xdac {_codes(band, fine)} vbp_dac vbp vbn vdd 0 ring_dac",
             f"xring vbp vbn en {phases} vdd 0 ring",
             ring_wires_text(),
             f"xring_wires {phases} 0 ring_wires",
             ring_floor_text(),
             f"xring_floor 0 {phases} 0 ring_floor"]
    lines += clock_loads()
    lines.append(DAC_OPTIONS)
    if options:
        lines.append(options)
    outputs = " ".join(f"v(c{k})" for k in range(PHASES))
    vectors = f"v(p0) v(p5) {outputs} i(vdd) i(vbuf)"
    # Only the written vectors are kept: the same waveform to the bit, for about 5 % less CPU
    lines += [".control", "set wr_singlescale", f"save {vectors}", f"tran {step} {t_stop}",
              f"wrdata wave.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, band, fine, corner=None, vdd=None, temp=None, t_stop=T_STOP, options=""):
    """Run the bench; return time, ring pair (p0, p5), ten clkbuf outputs, supply currents."""
    name = f"ring_{corner or 'signoff'}_v{vdd}_t{temp}_b{band}_f{fine}" + ("" if t_stop == T_STOP else f"_{t_stop * 1e9:g}ns")
    run_folder = Path(folder) / name
    spice.run(deck(band, fine, corner, t_stop=t_stop, vdd=vdd, temp=temp, options=options), run_folder, "ring")
    return read_wave(run_folder / "wave.txt")


def read_wave(path):
    time, columns = spice.read_table(path, PHASES + 4)
    return time, columns[0], columns[1], columns[2:2 + PHASES], -columns[-2], -columns[-1]


# SUPPLY CURRENT
def average_current(time, current, t_start):
    keep = time >= t_start
    return float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# FIGURES FROM TABLES (pure functions)
def log_interp(x, xs, ys):
    """Interpolate y(x) linearly in log x and log y, extending the end segments."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2 or np.any(np.diff(xs) <= 0) or np.any(ys <= 0):
        raise MeasurementError("curve must be two increasing positive arrays of equal length")
    lx, ly, q = np.log(xs), np.log(ys), np.log(np.asarray(x, float))
    inside = np.interp(q, lx, ly)
    low = ly[0] + (q - lx[0]) * (ly[1] - ly[0]) / (lx[1] - lx[0])
    high = ly[-1] + (q - lx[-1]) * (ly[-1] - ly[-2]) / (lx[-1] - lx[-2])
    return np.exp(np.where(q < lx[0], low, np.where(q > lx[-1], high, inside)))


def find_code(table, target_mhz=TARGET_MHZ):
    """(band, fine) whose frequency in table (16 x 512, MHz) is nearest the target."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != FINES or not np.all(np.isfinite(table)):
        raise ValueError(f"table must be finite with {FINES} fine codes a band, got shape {table.shape}")
    band, fine = np.unravel_index(int(np.argmin(np.abs(table - target_mhz))), table.shape)
    return int(band), int(fine)


def fine_steps_ppm(table):
    """Relative step between adjacent fine codes in ppm, shape (bands, 511); negative is a reversal."""
    table = np.asarray(table, float)
    return (table[:, 1:] / table[:, :-1] - 1) * 1e6


def fine_step_ppm(table):
    """Largest step magnitude between adjacent fine codes, every band and code."""
    return float(np.abs(fine_steps_ppm(table)).max())


def reversals(table):
    """Number of adjacent fine codes where the value falls."""
    return int(np.count_nonzero(np.diff(np.asarray(table, float), axis=1) < 0))


def tune_gap_ppm(table, low=GAP_LOW_MHZ, high=GAP_HIGH_MHZ):
    """Largest gap between neighbouring reachable frequencies from low to high, in ppm.

    An edge of the window that no code reaches counts as a reachable point, so a range that
    stops short of the window shows the whole missing part as a gap."""
    values = np.sort(np.asarray(table, float).ravel())
    points = list(values[(values > low) & (values < high)])
    below, above = values[values <= low], values[values >= high]
    points = [below[-1] if below.size else low] + points + [above[0] if above.size else high]
    points = np.array(points)
    return float((points[1:] / points[:-1] - 1).max() * 1e6)


def band_spacing_pct(table, fine=FINE_MID):
    """Largest relative step between neighbouring bands at one fine code, in percent."""
    column = np.asarray(table, float)[:, fine]
    return float((column[1:] / column[:-1] - 1).max() * 100)


def fine_reach_pct(table, fine=FINE_MID):
    """How far fine's ends pass the neighbouring bands' mid-codes, the worst band, in percent.

    Positive means that from any band's mid-code fine reaches the next band's mid-code up and the
    previous one's down, so one band step is always covered."""
    table = np.asarray(table, float)
    up = table[:-1, -1] / table[1:, fine] - 1
    down = table[:-1, fine] / table[1:, 0] - 1
    return float(min(up.min(), down.min()) * 100)


def bands_covering(table, target_mhz=TARGET_MHZ):
    """Bands whose fine range reaches the target."""
    table = np.asarray(table, float)
    return [b for b in range(table.shape[0]) if table[b].min() <= target_mhz <= table[b].max()]


# BENCH FUNCTIONS
_CACHE = {}


def _cached_currents(folder, corner, vdd, temp, short=False):
    key = (str(folder), corner, vdd, temp, short)
    if key not in _CACHE:
        _CACHE[key] = dac_currents(folder, corner, vdd, temp, short=short)
    return _CACHE[key]


def code_frequency(folder, band, fine, corner=None, vdd=None, temp=None, options=""):
    """Ring frequency in MHz at one code, from a transient of T_STOP."""
    time_s, plus, minus, _, _, _ = simulate(folder, band, fine, corner, vdd, temp, options=options)
    return 1e-6 / clock.period(time_s, plus, minus, T_SETTLE)


def _frequency(args):
    return code_frequency(*args)


def current_to_frequency(folder, corner=None, vdd=None, temp=None, workers=3, short=False, options=""):
    """(current_a, mhz): the control current and ring frequency at CURVE_CODES, both increasing.

    The DAC's sweep runs beside the transients. short and options are dac_currents' and deck's."""
    with ThreadPoolExecutor(workers) as pool:
        currents_job = pool.submit(_cached_currents, folder, corner, vdd, temp, short)
        jobs = [pool.submit(code_frequency, folder, b, f, corner, vdd, temp, options) for b, f in CURVE_CODES]
        currents = currents_job.result()
        mhz = np.array([job.result() for job in jobs])
    current = np.array([currents[b, f] for b, f in CURVE_CODES])
    if np.any(np.diff(current) <= 0) or np.any(np.diff(mhz) <= 0):
        raise MeasurementError(f"current-to-frequency curve not increasing: {current} A, {mhz} MHz")
    return current, mhz


def frequency_table(folder, corner=None, vdd=None, temp=None, workers=3, short=False, options=""):
    """Ring frequency in MHz at every band and fine code, shape (16, 512)."""
    current, mhz = current_to_frequency(folder, corner, vdd, temp, workers, short, options)
    return log_interp(_cached_currents(folder, corner, vdd, temp, short), current, mhz)


def phase_offsets_ps(folder, band, fine, corner=None, t_stop=T_SPACING_STOP, options=""):
    """Rising-edge times of the ten sampling clocks in ps after phase 0's, in phase order."""
    time_s, plus, minus, outputs, _, _ = simulate(folder, band, fine, corner, t_stop=t_stop, options=options)
    return clock.rising_offsets(time_s, outputs, _vdd(corner) / 2, clock.late_start(time_s, plus, minus)) * 1e12


def phase_spacing(folder, band, fine, corner=None):
    """Smallest and largest adjacent phase spacing in ps at the clkbuf outputs."""
    time_s, plus, minus, outputs, _, _ = simulate(folder, band, fine, corner, t_stop=T_SPACING_STOP)
    low, high = clock.spacing(time_s, outputs, _vdd(corner) / 2, clock.late_start(time_s, plus, minus))
    return low * 1e12, high * 1e12


# CODE STEPS
# The code changes once the ring has settled, through real edges, every bit at once as from one
# register. The ring runs with its clock-buffer loads for T_OBSERVE after the change; the DAC alone
# carries the change on to the end of the 500 ns that the row reads.
T_CODE = 16e-9
T_OBSERVE = 30e-9
T_TAIL = 500e-9
CODE_EDGE = 100e-12
EXCURSION_WINDOW = 10e-9
STEP_OPTIONS = TRAN_OPTIONS


def step_codes(band):
    """(name, old code, new code) of the changes the loop makes near band: a fine step at each kind of
    segment boundary, and a band move from the fine rail of the band below to the code of equal current."""
    below = max(band - 1, 0)
    above = below + 1
    return [("fine_31", (band, 31), (band, 32)),
            ("fine_223", (band, 223), (band, 224)),
            ("fine_255", (band, 255), (band, 256)),
            ("band_up", (below, FINES - 1), (above, fll.moved_fine(below, FINES - 1, True)))]


def code_schedule(old, new, t_change=T_CODE, edge=CODE_EDGE):
    """PWL sources for the thirteen code bits, in the DAC's port order, named cb0 ... cb12."""
    lines, nodes = [], []
    for k, (before, after) in enumerate(zip(_codes(*old).split(), _codes(*new).split())):
        low, high = ("{vsup}" if before == "vdd" else "0"), ("{vsup}" if after == "vdd" else "0")
        nodes.append(f"cb{k}")
        lines.append(f"vcb{k} cb{k} 0 pwl(0 {low} {t_change:.6g} {low} {t_change + edge:.6g} {high})")
    return lines, " ".join(nodes)


def step_deck(old, new, corner=None, t_stop=T_CODE + T_OBSERVE, step=T_STEP, options=STEP_OPTIONS):
    """The ring bench's deck with its code changing from old to new at T_CODE."""
    text = deck(old[0], old[1], corner, t_stop=t_stop, step=step, options=options)
    sources, nodes = code_schedule(old, new)
    line = f"xdac {_codes(*old)} vbp_dac vbp vbn vdd 0 ring_dac"
    if line not in text:
        raise spice.SimulationError("ring deck has no DAC line to drive")
    text = text.replace(line, "\n".join(sources) + f"\nxdac {nodes} vbp_dac vbp vbn vdd 0 ring_dac")
    return text


def tail_deck(old, new, corner=None, t_stop=T_CODE + T_TAIL):
    """Bias and DAC through the same change, the ring held stopped as the DAC's load."""
    cells = _cells("ring", "ring_dac")
    phases = " ".join(f"p{k}" for k in range(PHASES - 1, -1, -1))
    sources, nodes = code_schedule(old, new)
    lines = [f"* DAC tail {old} to {new}", header(corner), cells, f".param vsup={_vdd(corner)}",
             "vdd vdd 0 {vsup}", "ven en 0 0", bias_text(cells), *sources,
             f"xdac {nodes} vbp_dac vbp vbn vdd 0 ring_dac", f"xring vbp vbn en {phases} vdd 0 ring",
             DAC_OPTIONS, STEP_OPTIONS, ".control", f"save {CONTROL_SAVE}", "set wr_singlescale",
             f"tran 0.1n {t_stop:.6g} 0 1n", f"wrdata tail.txt {CONTROL_SAVE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def windowed_ppm(time, value, t_start, t_stop, settled, window=EXCURSION_WINDOW):
    """Largest |mean of value over any window inside [t_start, t_stop] / settled - 1| in ppm."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if (time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(time))
            or np.any(np.diff(time) <= 0)):
        raise MeasurementError("waveform must be one increasing time axis and one value a point")
    if not np.all(np.isfinite(value)) or not (np.isfinite(settled) and settled > 0):
        raise MeasurementError("waveform or settled value not finite and positive")
    if t_start < time[0] or t_stop > time[-1] + 1e-15 or t_stop - t_start < window:
        raise MeasurementError(f"waveform does not cover {t_start * 1e9:.1f} to {t_stop * 1e9:.1f} ns")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    starts = np.linspace(t_start, t_stop - window, max(2, int(round((t_stop - window - t_start) / 0.1e-9)) + 1))
    means = (np.interp(starts + window, time, area) - np.interp(starts, time, area)) / window
    return float(np.abs(means / settled - 1).max() * 1e6)


def log_slope(current, curve_current, curve_mhz):
    """d ln f / d ln I of the current-to-frequency curve at current."""
    low, high = log_interp([current / 1.01, current * 1.01], curve_current, curve_mhz)
    return float(np.log(high / low) / np.log(1.01 ** 2))


def code_step(folder, name, old, new, curve_current, curve_mhz, corner=None):
    """Excursion of one code change in ppm: the ring's own edges over T_OBSERVE, then the DAC's
    control current over the rest of T_TAIL turned into frequency by the curve's local slope.

    The new code's settled frequency is the old one, read from the ring before the change, times
    the curve's ratio between the two codes' settled control currents."""
    folder = Path(folder) / f"step_{corner or 'signoff'}_{name}"
    spice.run(step_deck(old, new, corner), folder / "ring", "step")
    spice.run(tail_deck(old, new, corner), folder / "tail", "tail")
    time_s, plus, minus, _, _, _ = read_wave(folder / "ring" / "wave.txt")
    edges = clock.rising(time_s, plus - minus, 0.0)
    before = edges[(edges >= T_SETTLE) & (edges <= T_CODE)]
    if len(before) < 3:
        raise MeasurementError(f"{name}: only {len(before)} ring edges before the code change")
    f_old = (len(before) - 1) / (before[-1] - before[0])
    tail_time, (tail_current,) = spice.read_table(folder / "tail" / "tail.txt", 1)
    i_old = float(np.interp(T_CODE - 1e-9, tail_time, tail_current))
    i_new = float(tail_current[-1])
    if i_old <= 0 or i_new <= 0:
        raise MeasurementError(f"{name}: control current not positive")
    f_new = f_old * float(log_interp(i_new, curve_current, curve_mhz) / log_interp(i_old, curve_current, curve_mhz))
    ring_ppm, _ = clock.excursion_ppm(edges, T_CODE, f_new, EXCURSION_WINDOW, T_TAIL)
    slope = log_slope(i_new, curve_current, curve_mhz)
    t_end = T_CODE + T_TAIL
    tail_ppm = slope * windowed_ppm(tail_time, tail_current, T_CODE + T_OBSERVE - EXCURSION_WINDOW, t_end, i_new)
    early_ppm = slope * windowed_ppm(tail_time, tail_current, T_CODE, T_CODE + T_OBSERVE, i_new)
    settle_ppm = slope * windowed_ppm(tail_time, tail_current, t_end - EXCURSION_WINDOW, t_end, i_new)
    phase_ps = clock.phase_error_s(edges, T_CODE, f_new) * 1e12
    return {"excursion_ppm": max(ring_ppm, tail_ppm), "ring_ppm": ring_ppm, "tail_ppm": tail_ppm,
            "dac_early_ppm": early_ppm, "end_ppm": settle_ppm, "phase_ps": phase_ps,
            "nominal_ppm": (f_new / f_old - 1) * 1e6}


# CHARACTERISATION
def inner_workers(limit=3):
    """ngspice runs at once inside one bench: half the cores that the process may use, at most limit.

    signoff runs as many benches at once as there are cores, so a bench's share is one core. On two
    cores three runs at once only shared that core and its caches: the bench at tt took 554 CPU s
    beside the model bench against 397 s with one run at a time, the same figures to the digit."""
    return max(1, min(limit, len(os.sched_getaffinity(0)) // 2))


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(folder, corner=None, seeds=MISMATCH_SEEDS, workers=3):
    """Print the ring's figures at one corner as `name = number`."""
    folder = Path(folder)
    start = _cpu_seconds()
    with ThreadPoolExecutor(workers) as pool:
        table_job = pool.submit(dac_currents, folder, corner, short=True)
        curve_jobs = [pool.submit(_frequency, (folder, b, f, corner, None, None, TRAN_OPTIONS))
                      for b, f in CURVE_CODES]
        currents = table_job.result()
        mhz = np.array([job.result() for job in curve_jobs])
    curve_current = np.array([currents[b, f] for b, f in CURVE_CODES])
    if np.any(np.diff(curve_current) <= 0) or np.any(np.diff(mhz) <= 0):
        raise MeasurementError(f"current-to-frequency curve not increasing: {curve_current} A, {mhz} MHz")
    for (b, f), i, m in zip(CURVE_CODES, curve_current, mhz):
        print(f"# curve band {b} fine {f}: {i * 1e6:.3f} uA, {m:.2f} MHz")
    table = log_interp(currents, curve_current, mhz)
    band, fine = find_code(table)
    covering = bands_covering(table) or [band]
    low_band, count = min(covering), max(covering) - min(covering) + 1

    def sample(seed):
        return dac_currents(folder, corner, seed=seed, bands=(low_band, count), short=True)

    from rx.bench import supply  # supply imports this module
    supplies = supply.supplies(corner)
    with ThreadPoolExecutor(workers) as pool:
        spacing_job = pool.submit(simulate, folder, band, fine, corner, t_stop=T_SPACING_STOP, options=TRAN_OPTIONS)
        supply_jobs = [pool.submit(code_frequency, folder, band, fine, corner, vdd, None, TRAN_OPTIONS)
                       for vdd in supplies]
        step_jobs = {name: pool.submit(code_step, folder, name, old, new, curve_current, mhz, corner)
                     for name, old, new in step_codes(band)}
        samples = list(pool.map(sample, seeds))
        time_s, plus, minus, outputs, ring_current, buffer_current = spacing_job.result()
        supply_mhz = [job.result() for job in supply_jobs]
        steps = {name: job.result() for name, job in step_jobs.items()}
    slope = supply.ppm_per_mv(supply_mhz[0], supply_mhz[1], (supplies[1] - supplies[0]) * 1e3)
    print(f"# supply: {supply_mhz[0]:.4f} MHz at {supplies[0]:g} V, {supply_mhz[1]:.4f} MHz at {supplies[1]:g} V, "
          f"{slope:+.1f} ppm/mV")
    for name, old, new in step_codes(band):
        step = steps[name]
        print(f"# step {name}: band {old[0]} fine {old[1]} to band {new[0]} fine {new[1]}, nominal "
              f"{step['nominal_ppm']:+.0f} ppm, ring over {T_OBSERVE * 1e9:g} ns {step['ring_ppm']:.0f} ppm, "
              f"DAC current to {T_TAIL * 1e9:g} ns {step['tail_ppm']:.0f} ppm, last 10 ns {step['end_ppm']:.0f} ppm")
    low, high = clock.spacing(time_s, outputs, _vdd(corner) / 2, clock.late_start(time_s, plus, minus))
    worst = fine_step_ppm(table)
    sample_reversals = 0
    for currents_sample in samples:
        worst = max(worst, fine_step_ppm(log_interp(currents_sample, curve_current, mhz)))
        sample_reversals += reversals(currents_sample)
    fine_steps = fine_steps_ppm(table)
    figures = {
        "tune_low_mhz": table.min(), "tune_high_mhz": table.max(),
        "tune_gap_ppm": tune_gap_ppm(table),
        "fine_step_ppm": worst, "fine_step_nominal_ppm": fine_step_ppm(table),
        "fine_step_mean_ppm": fine_steps.mean(),
        "fine_step_samples": len(seeds),
        "fine_step_seed_first": min(seeds) if seeds else 0, "fine_step_seed_last": max(seeds) if seeds else 0,
        "fine_step_band_low": low_band, "fine_step_band_high": low_band + count - 1,
        "fine_reversals": reversals(currents), "fine_reversals_top_band": reversals(currents[-1:]),
        "fine_reversals_samples": sample_reversals,
        "band_spacing_max_pct": band_spacing_pct(table),
        "fine_range_min_pct": float(((table[:, -1] / table[:, 0]) - 1).min() * 100),
        "fine_reach_min_pct": fine_reach_pct(table),
        "code_500_band": band, "code_500_fine": fine, "code_500_mhz": table[band, fine],
        "spacing_min_ps": low * 1e12, "spacing_max_ps": high * 1e12,
        "ring_dac_current_ua": average_current(time_s, ring_current, T_SETTLE) * 1e6,
        "clkbuf_current_ua": average_current(time_s, buffer_current, T_SETTLE) * 1e6 / (2 * PHASES * len(LANES)),
        "dac_current_min_ua": currents.min() * 1e6, "dac_current_max_ua": currents.max() * 1e6,
        "supply_ppm_per_mv": abs(slope),
        "step_excursion_ppm": max(step["excursion_ppm"] for step in steps.values()),
        **{f"step_{name}_ppm": step["excursion_ppm"] for name, step in steps.items()},
        "step_phase_ps": max(step["phase_ps"] for step in steps.values()),
        "cpu_seconds": _cpu_seconds() - start,
    }
    print(f"# mismatch samples of ring_dac: seeds {', '.join(map(str, seeds))}, "
          f"bands {low_band} to {low_band + count - 1}, short sweeps filled by segment shape")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return figures


def short(folder, corner=None, vdd=None, temp=None, workers=3):
    """Code range and the 500 MHz code's spacing only (crossed corners)."""
    table = frequency_table(folder, corner, vdd, temp, workers)
    band, fine = find_code(table)
    time_s, plus, minus, outputs, _, _ = simulate(folder, band, fine, corner, vdd, temp, T_SPACING_STOP)
    low, high = clock.spacing(time_s, outputs, _vdd(corner, vdd) / 2, clock.late_start(time_s, plus, minus))
    return {"tune_low_mhz": table.min(), "tune_high_mhz": table.max(), "tune_gap_ppm": tune_gap_ppm(table),
            "code_500_band": band, "code_500_fine": fine, "spacing_min_ps": low * 1e12, "spacing_max_ps": high * 1e12}


def plot(path, folder, corners=("tt", "ss", "ff")):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with ThreadPoolExecutor(3) as pool:
        tables = dict(zip(corners, pool.map(lambda c: frequency_table(Path(folder) / c, c), corners)))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    codes = np.arange(BANDS * FINES) / FINES
    for corner, table in tables.items():
        axis.plot(codes, table.ravel(), lw=1, label=corner)
    axis.axhspan(GAP_LOW_MHZ, GAP_HIGH_MHZ, color="0.9", zorder=0)
    axis.axhline(TARGET_MHZ, color="k", lw=0.5)
    axis.set_xlabel("band + fine / 512")
    axis.set_ylabel("ring frequency (MHz)")
    view = "extracted" if spice.leaf_path("ring").parent.name == "extracted" else "schematic"
    axis.set_title(f"ring frequency against code, {view} ring with both lanes' loads", fontsize=9)
    axis.set_xticks(range(0, BANDS + 1, 2))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    for corner, table in tables.items():
        print(f"{corner}: {table.min():.1f} to {table.max():.1f} MHz, 500 MHz at {find_code(table)}")


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.CORNERS) + sorted(CROSSED), help="default: signoff's corner")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR or /tmp/rx_work/clock/bench")
    parser.add_argument("--plot", metavar="PNG", help="draw frequency against code at tt, ss and ff")
    parser.add_argument("--short", action="store_true", help="code range and the 500 MHz spacing only")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "/tmp/rx_work/clock/bench")
    # Outside CI, RING_WORKERS sets the ngspice runs at once on a shared machine
    workers = int(os.environ.get("RING_WORKERS") or inner_workers())
    if arguments.plot:
        plot(arguments.plot, folder)
    elif arguments.short:
        for name, value in short(folder, arguments.corner, arguments.vdd, arguments.temp, workers).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    else:
        characterise(folder, arguments.corner, workers=workers)
