import math
import re
import sys
from pathlib import Path

import numpy as np

from rx import spice
from rx.bench import ring
from rx.measure import clock

PHASES = 10
TARGET_MHZ = 500.0
SPACING_PS = 1e6 / TARGET_MHZ / PHASES

# SEARCH
# The reference current starts near the drawn ring's tt current for 500 MHz and moves by a
# power law fitted to the last two runs. Frequency goes about as current to the 0.9.
START_UA = 77.0
EXPONENT = 0.9
TOLERANCE = 1e-3
MAX_RUNS = 7

# TRANSIENT
T_ENABLE = 1e-9
T_SEARCH_STOP = 24e-9
T_STEP = 10e-12
# KLU as in the ring bench
OPTIONS = ring.TRAN_OPTIONS
# A search run that moves the current by less than this from the run before is expected to land
# within TOLERANCE, so it runs as long as the spacing run and becomes it when it does. Its first
# T_SEARCH_STOP is the search run's own waveform, since both runs step at T_STEP throughout.
LAST_STEP = 0.02

# BENCH MIRROR
# A pfet mirror of DAC-sized units feeds the vbn diode, so vbn sees a transistor current source
# as in ring_dac rather than an ideal one.
MIRROR_UNITS = 16


class SearchError(RuntimeError):
    pass


# MEASUREMENTS
def spacing_error_ps(low_ps, high_ps, target_ps=SPACING_PS):
    """Largest deviation of an adjacent phase spacing from target_ps."""
    if not (0 < low_ps <= high_ps) or not all(map(math.isfinite, (low_ps, high_ps))):
        raise ValueError(f"spacing out of order or not positive: {low_ps}, {high_ps}")
    return max(target_ps - low_ps, high_ps - target_ps, 0.0)


def next_current(history, target_mhz=TARGET_MHZ, exponent=EXPONENT):
    """Next reference current from (current, MHz) pairs: a power law through the last two runs,
    or the assumed exponent after one run or where the last two do not rise together."""
    if not history:
        raise ValueError("no run to start from")
    current, mhz = history[-1]
    if current <= 0 or mhz <= 0:
        raise ValueError(f"current and frequency must be positive: {current}, {mhz}")
    if len(history) >= 2:
        previous_current, previous_mhz = history[-2]
        if previous_current > 0 and previous_mhz > 0 and previous_current != current:
            slope = math.log(mhz / previous_mhz) / math.log(current / previous_current)
            if 0.3 < slope < 3:
                exponent = slope
    return current * (target_mhz / mhz) ** (1 / exponent)


_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def _farads(token):
    match = _VALUE.match(token.strip())
    suffix = match.group(2).lower() if match else ""
    prefix = "meg" if suffix.startswith("meg") else suffix[:1]
    if not match or prefix not in _SCALE:
        raise ValueError(f"capacitor value not read: {token}")
    return float(match.group(1)) * _SCALE[prefix]


def phase_wiring_ff(netlist, cell="ring", phases=PHASES):
    """Capacitance in fF on each ph[k] net of cell's netlist, coupling counted on both nets."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError(f"netlist has no {cell} cell")
    wiring = [0.0] * phases
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line not read: {line}")
        value = _farads(fields[3].split("=")[-1])
        for node in fields[1:3]:
            found = re.fullmatch(r"ph\[(\d+)\]", node)
            if found:
                wiring[int(found.group(1))] += value * 1e15
    return wiring


# DECK
def cells_text():
    """signoff's ring (extracted under signoff run) and the clock buffers' schematic."""
    cells = spice.netlist_text()
    if not re.search(r"^\.subckt\s+ring\s", cells, re.MULTILINE | re.IGNORECASE):
        raise spice.SimulationError("netlist has no ring cell")
    if not re.search(r"^\.subckt\s+clkbuf\s", cells, re.MULTILINE | re.IGNORECASE):
        path = spice.ROOT / "build" / "netlist" / "clkbuf.spice"
        if not path.exists():
            raise spice.SimulationError(f"{path} missing (run make netlist)")
        cells += "\n" + path.read_text()
    return cells


def deck(cells, reference_ua, t_stop, vdd):
    phases = " ".join(f"p{k}" for k in range(PHASES - 1, -1, -1))
    lines = [f"* spacing bench, reference {reference_ua:.4f} uA", spice.header_text(), cells,
             f".param vsup={vdd}", "vdd vdd 0 {vsup}", "vbuf vbuf 0 {vsup}",
             f"ven en 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} {{vsup}})",
             "* BENCH MIRROR",
             f"iref reference 0 {reference_ua}u",
             f"xsource reference reference vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m={MIRROR_UNITS}",
             f"xmirror vbn reference vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m={MIRROR_UNITS}",
             "xdiode_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=4",
             "xsink vbp vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=4",
             "xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=8",
             "* RING",
             f"xring vbp vbn en {phases} vdd 0 ring",
             ring.ring_wires_text(),
             f"xring_wires {phases} 0 ring_wires",
             ring.ring_floor_text(),
             f"xring_floor 0 {phases} 0 ring_floor",
             "* LOADS"]
    lines += ring.clock_loads()
    lines.append(OPTIONS)
    outputs = " ".join(f"v(c{k})" for k in range(PHASES))
    vectors = f"v(p0) v(p5) {outputs} i(vdd)"
    lines += [".control", "set wr_singlescale", f"save {vectors}", f"tran {T_STEP} {t_stop}",
              f"wrdata wave.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, cells, reference_ua, t_stop, vdd):
    run_folder = Path(folder) / f"ring_{reference_ua:.4f}ua_{t_stop * 1e9:g}ns"
    spice.run(deck(cells, reference_ua, t_stop, vdd), run_folder, "spacing")
    time, columns = spice.read_table(run_folder / "wave.txt", PHASES + 3)
    return time, columns[0], columns[1], columns[2:2 + PHASES], -columns[-1]


def search_mhz(time, plus, minus, t_stop=T_SEARCH_STOP):
    """Ring frequency over the search's window, T_SETTLE to t_stop, of a run at least that long."""
    time = np.asarray(time, float)
    if time.size < 2 or time[-1] < t_stop * (1 - 1e-9):
        raise clock.MeasurementError(f"run stops before the search window ends at {t_stop * 1e9:g} ns")
    keep = time <= t_stop * (1 + 1e-9)
    return 1e-6 / clock.period(time[keep], np.asarray(plus)[keep], np.asarray(minus)[keep], clock.T_SETTLE)


def is_last_step(history, current, last_step=LAST_STEP):
    """True when current lies within last_step of the last run's, so the run should be the spacing run."""
    return bool(history) and abs(current / history[-1][0] - 1) < last_step


def search(folder, cells, vdd):
    """Reference current in uA that sets the ring to 500 MHz, the (uA, MHz) runs, and the spacing
    run (T_SPACING_STOP) at that current."""
    history = []
    current = START_UA
    for _ in range(MAX_RUNS):
        stop = ring.T_SPACING_STOP if is_last_step(history, current) else T_SEARCH_STOP
        wave = simulate(folder, cells, current, stop, vdd)
        mhz = search_mhz(*wave[:3])
        history.append((current, mhz))
        print(f"# reference {current:.4f} uA: {mhz:.3f} MHz", flush=True)
        if abs(mhz / TARGET_MHZ - 1) < TOLERANCE:
            if stop != ring.T_SPACING_STOP:
                wave = simulate(folder, cells, current, ring.T_SPACING_STOP, vdd)
            return current, history, wave
        current = next_current(history)
    raise SearchError(f"no reference current within {TOLERANCE * 1e6:.0f} ppm of {TARGET_MHZ} MHz "
                      f"in {MAX_RUNS} runs: {history}")


def main():
    folder = spice.run_folder("spacing")
    vdd = spice.supply()
    cells = cells_text()
    current, history, (time, plus, minus, outputs, supply_current) = search(folder, cells, vdd)
    start = clock.late_start(time, plus, minus)
    low, high = clock.spacing(time, outputs, vdd / 2, start)
    period = clock.period(time, plus, minus, clock.T_SETTLE)
    wiring = phase_wiring_ff(cells)
    spice.say("error_ps", spacing_error_ps(low * 1e12, high * 1e12))
    spice.say("spacing_min_ps", low * 1e12)
    spice.say("spacing_max_ps", high * 1e12)
    spice.say("frequency_mhz", 1e-6 / period)
    spice.say("reference_ua", current)
    spice.say("search_runs", len(history))
    spice.say("wiring_min_ff", min(wiring))
    spice.say("wiring_max_ff", max(wiring))
    spice.say("supply_ua", float(supply_current[time >= start].mean()) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
