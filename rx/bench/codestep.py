import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rx import rtl, spice
from rx.bench import lane
from rx.bench import model as model_bench
from rx.bench import ring
from rx.measure import compare, waveform
from rx.model import fll

LaneError = lane.LaneError
TARGET_MHZ = lane.RING_NOMINAL_MHZ
# One register drives every code bit, so all bits switch together through this edge
EDGE = 100e-12
# Lanes at a time
WORKERS = 2
# A change lands this many bits into the 127-bit PRBS7 block, which leaves about twice as long
# after it as before it to watch the ring and the errors.
CHANGE_BIT = 40
# Changes sit in the middle of a bit. On a bit's start the code edge met the transmitter's edge
# breakpoints and ngspice stopped with its timestep too small.
# The fine step at the trained tt code's band, whose two codes lie within about 0.3 % of it
FINE_STEP = (8, 255, 256)
FINE_TOP = (1 << lane.FINE_BITS) - 1


# SCHEDULE
@dataclass(frozen=True)
class Schedule:
    """Band and fine from time 0, then (time_s, band, fine) changes; a change's edge starts at its time."""
    band: int
    fine: int
    changes: tuple


def schedule(band, fine, changes=()):
    """A checked Schedule: codes in range, changes in time order and each one changing a code."""
    band = lane._code(band, lane.BAND_BITS, "band")
    fine = lane._code(fine, lane.FINE_BITS, "fine")
    checked, last, codes = [], 0.0, (band, fine)
    for number, change in enumerate(changes, 1):
        if not isinstance(change, (tuple, list)) or len(change) != 3:
            raise LaneError(f"change {number} must be (time_s, band, fine), got {change!r}")
        time, new_band, new_fine = change
        if isinstance(time, bool) or not isinstance(time, (int, float, np.integer, np.floating)) \
                or not math.isfinite(time):
            raise LaneError(f"change {number} has no finite time: {time!r}")
        if time < last + EDGE:
            raise LaneError(f"change {number} at {time:g} s comes before the previous edge ends ({last + EDGE:g} s)")
        new = (lane._code(new_band, lane.BAND_BITS, f"change {number} band"),
               lane._code(new_fine, lane.FINE_BITS, f"change {number} fine"))
        if new == codes:
            raise LaneError(f"change {number} sets band {new[0]} fine {new[1]}, which the ring already has")
        checked.append((float(time), *new))
        last, codes = float(time), new
    return Schedule(band, fine, tuple(checked))


def _number(value):
    return f"{value:.9g}"


def drive_lines(plan, vdd, stop):
    """Deck lines driving each band and fine bit from a PWL source through the bench's 1 ohm."""
    if not isinstance(plan, Schedule):
        raise LaneError(f"expected a Schedule, got {plan!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise LaneError(f"code supply must be a positive voltage, got {vdd!r}")
    if plan.changes and plan.changes[-1][0] + EDGE >= stop:
        raise LaneError(f"the last change at {plan.changes[-1][0]:g} s ends after the run stops at {stop:g} s")
    codes = [(plan.band, plan.fine)] + [change[1:] for change in plan.changes]
    lines = ["* band and fine from one register"]
    for name, width, column in (("band", lane.BAND_BITS, 0), ("fine", lane.FINE_BITS, 1)):
        for k in range(width):
            levels = [vdd * lane.bits_of(code[column], width)[k] for code in codes]
            points = [(0.0, levels[0])]
            for change, before, after in zip(plan.changes, levels, levels[1:]):
                points += [(change[0], before), (change[0] + EDGE, after)]
            text = " ".join(f"{_number(time)} {_number(level)}" for time, level in points)
            lines += [f"v{name}{k} {name}{k}_drive 0 pwl({text})", f"r{name}{k} {name}{k}_drive {name}{k} 1"]
    return lines


# CODES
def rail_moves():
    """Band moves the loop makes from a fine rail: (from code, to code), the new fine of equal current."""
    for band in range(fll.BANDS - 1):
        yield (band, FINE_TOP), (band + 1, fll.moved_fine(band, FINE_TOP, True))
    for band in range(1, fll.BANDS):
        yield (band, 0), (band - 1, fll.moved_fine(band, 0, False))


def rail_move(table, target_mhz=TARGET_MHZ):
    """The rail move whose codes both lie nearest the target, by the farther of the two."""
    table = model_bench.check_table(table)

    def distance(move):
        return max(abs(waveform.ppm(table[code], target_mhz)) for code in move)
    return min(rail_moves(), key=distance)


def change_time(sent, bit=CHANGE_BIT):
    """Middle of the block's bit, which must lie inside the PRBS7 block."""
    first, end = sent.block
    if not 0 < bit < end - first - 1:
        raise LaneError(f"bit {bit} is not inside the {end - first}-bit PRBS7 block")
    return float(sent.starts[first + bit] + sent.period / 2)


# RING FREQUENCY
def around(t, clock, threshold, change, start, stop):
    """Ring frequency in MHz before and after a change, and the one period after it furthest from before.

    Whole periods between rising crossings from start to the change, and from the change to
    stop; the period holding the change belongs to neither. The furthest period is in ppm of
    the frequency before.
    """
    if not start < change < stop:
        raise LaneError(f"change at {change:g} s lies outside {start:g} to {stop:g} s")
    rising = waveform.crossings(t, clock, threshold, direction=1)
    before = rising[(rising >= start) & (rising <= change)]
    after = rising[(rising >= change) & (rising <= stop)]
    for name, edges in (("before", before), ("after", after)):
        if edges.size < 3:
            raise LaneError(f"{edges.size} rising clock edges {name} the change at {change:g} s, need 3")
    mhz_before = (before.size - 1) / (before[-1] - before[0]) / 1e6
    mhz_after = (after.size - 1) / (after[-1] - after[0]) / 1e6
    periods = 1e-6 / np.diff(after)
    furthest = periods[int(np.argmax(np.abs(periods - mhz_before)))]
    return mhz_before, mhz_after, waveform.ppm(furthest, mhz_before)


# LANE RUN
def receive(folder, codes, plan):
    """The transistor lane through one schedule: errors through the RTL and the ring around each change."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    sent, stop = lane.transmission()
    # ring_dac's gmin from the ring bench, so that the run starts at its own operating point and no
    # drift from a loose one reads as the change's excursion
    deck = lane.lane_deck({**codes, "band": plan.band, "fine": plan.fine}, sent.text, stop, vdd,
                          code_lines=drive_lines(plan, vdd, stop) + [ring.DAC_OPTIONS])
    before = os.times()
    spice.run(deck, folder, "lane", timeout=lane.LANE_TIMEOUT)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    t, columns = spice.read_table(folder / "lane.txt", 15)
    clock, d = columns[0], columns[1:11]
    words = waveform.sample_at_edges(t, clock, d, vdd / 2)
    bits, flags = rtl.recover(words)
    found = {"cpu_s": cpu, "window_flags": flags, "stop": float(t[-1])}
    try:
        result = compare.compare(bits, sent)
    except compare.CompareError as error:
        found.update(errors=None, bits_checked=None, first_error_s=None, garbled=str(error))
    else:
        first = None if result.first_error is None else float(sent.starts[result.first_error + result.offset])
        found.update(errors=result.errors, bits_checked=result.bits_checked, first_error_s=first, garbled=None)

    edges = [lane.PREAMBLE_START] + [change[0] for change in plan.changes] + [float(t[-1])]
    found["rings"] = [around(t, clock, vdd / 2, edges[k], edges[k - 1], edges[k + 1])
                      for k in range(1, len(edges) - 1)]
    return found


def trained(folder):
    """The lane bench's trained codes, with the model's ring table."""
    codes, model = lane.train_on_model(folder)
    return codes, model_bench.check_table(model["table_mhz"])


# REPORT
def _ns(value):
    return "none" if value is None else f"{value * 1e9:.3f}"


def report(corner, codes, table, plans, results):
    lines = [f"* extracted ring in the transistor lane (spice/rx_lane.spice), corner {corner},"
             f" PRBS7 block at +{lane.PPM:.0f} ppm, trims from the fll and offset_cal RTL,"
             f" code bits through {EDGE * 1e12:.0f} ps edges, python3 -m rx.bench.codestep",
             f"* trained code band {codes['band']} fine {codes['fine']},"
             f" model table {table[codes['band'], codes['fine']]:.3f} MHz",
             "run change from_band from_fine to_band to_fine table_from_mhz table_to_mhz change_ns"
             " ring_before_mhz ring_after_mhz after_ppm furthest_ppm"]
    for name, plan in plans.items():
        found = results[name]
        codes_now = (plan.band, plan.fine)
        for number, (change, ring) in enumerate(zip(plan.changes, found["rings"]), 1):
            new = change[1:]
            lines.append(f"{name} {number} {codes_now[0]} {codes_now[1]} {new[0]} {new[1]}"
                         f" {table[codes_now]:.3f} {table[new]:.3f} {_ns(change[0])}"
                         f" {ring[0]:.3f} {ring[1]:.3f} {waveform.ppm(ring[1], ring[0]):+.0f} {ring[2]:+.0f}")
            codes_now = new
    lines.append("run errors bits_compared first_error_ns window_flags cpu_s")
    for name, found in results.items():
        errors = "garbled" if found["garbled"] else found["errors"]
        compared = "none" if found["bits_checked"] is None else found["bits_checked"]
        lines.append(f"{name} {errors} {compared} {_ns(found['first_error_s'])} {found['window_flags']}"
                     f" {found['cpu_s']:.0f}")
    for name, found in results.items():
        if found["garbled"]:
            lines.append(f"* {name}: {found['garbled']}")
    return "\n".join(lines)


def failed(results):
    return any(found["garbled"] or found["errors"] for found in results.values())


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.bench.codestep")
    parser.add_argument("--folder", type=Path, help="run folder (default build/codestep/CORNER)")
    parser.add_argument("--output", type=Path, help="write the report here as well as to stdout")
    args = parser.parse_args(argv)
    folder = args.folder or spice.run_folder("codestep")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        lane.check_cells(spice.netlist_text())
        codes, table = trained(folder)
        sent, _ = lane.transmission()
        at = change_time(sent)
        band, low, high = FINE_STEP
        start, end = rail_move(table)
        plans = {"fine_step": schedule(band, low, [(at, band, high)]),
                 "band_move": schedule(*start, [(at, *end)])}
        with ProcessPoolExecutor(WORKERS) as pool:
            jobs = {name: pool.submit(receive, folder / name, codes, plan) for name, plan in plans.items()}
            results = {name: job.result() for name, job in jobs.items()}
        text = report(spice.corner_name(), codes, table, plans, results)
    except (LaneError, spice.SimulationError, ValueError, RuntimeError, OSError) as error:
        text = f"codestep: {type(error).__name__}: {error}"
        print(text, file=sys.stderr)
        spice.keep_report(args.output, text)
        return 1
    print(text, flush=True)
    spice.keep_report(args.output, text)
    return 1 if failed(results) else 0


if __name__ == "__main__":
    sys.exit(main())
