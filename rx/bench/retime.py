import argparse
import sys
from pathlib import Path

import numpy as np

from rx import spice
from rx.measure.waveform import MeasureError, crossings, energy_pj_per_bit

PERIOD = 2e-9
RAMP = 50e-12
SOURCE_OHMS = 100
WIRE_F = 5e-15
PUSH_OUT = 1.1
T_RES_PS = 300
MARGIN_PS = 150
CLK_TO_Q_MAX_PS = 250
TEST_EDGE = 5e-9
STOP = 6.9e-9
REFERENCE_PS = 900
SETUP_PS = np.arange(-100, 251, 10)
HOLD_PS = np.arange(-250, 151, 10)
PATTERN = [0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1]


class BenchError(RuntimeError):
    pass


# STIMULUS
def pwl(levels, edges):
    """PWL text from a start level and (centre time, level) steps with RAMP edges."""
    points = [(0.0, levels)]
    for time, level in edges:
        points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, level)]
    return "PWL(" + " ".join(f"{time:.4e} {level:.4f}" for time, level in points) + ")"


def clock_edges(vdd, stop):
    edges = []
    for rise in np.arange(PERIOD / 2, stop, PERIOD):
        edges += [(rise, vdd), (rise + PERIOD / 2, 0.0)]
    return edges


def deck(corner, vdd, data, stop):
    """One flip-flop a data waveform, each loaded by a second flip-flop and wire."""
    lines = ["* retime_ff bench", spice.header_text(corner), spice.netlist_text(),
             f"Vdd vdd 0 {vdd}", f"Vdut vdd_dut 0 {vdd}",
             f"Vclk clk_src 0 {pwl(0.0, clock_edges(vdd, stop))}"]
    for k, (start, edges) in enumerate(data):
        lines += [f"Vd{k} d_src{k} 0 {pwl(start, edges)}",
                  f"Rd{k} d_src{k} d{k} {SOURCE_OHMS}",
                  f"Rc{k} clk_src clk{k} {SOURCE_OHMS}",
                  f"Xdut{k} d{k} clk{k} q{k} vdd_dut 0 retime_ff",
                  f"Xload{k} q{k} clk{k} load{k} vdd 0 retime_ff",
                  f"Cw{k} q{k} 0 {WIRE_F}"]
    lines += [".control", "set wr_singlescale",
              f"tran 1p {stop:.4e} 0 5p"]
    # Short wrdata lines, one file per group of instances
    for group in range(0, len(data), 10):
        vectors = " ".join(f"v(clk{k}) v(d{k}) v(q{k})" for k in range(group, min(group + 10, len(data))))
        lines.append(f"wrdata wave{group // 10}.txt {vectors}")
    lines += ["wrdata supply.txt i(Vdut)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, vdd, data, stop, folder, name):
    folder = Path(folder) / name
    spice.run(deck(corner, vdd, data, stop), folder, name, timeout=1200)
    waves = []
    for group in range(0, len(data), 10):
        count = min(10, len(data) - group)
        t, columns = spice.read_table(folder / f"wave{group // 10}.txt", 3 * count)
        waves += [columns[3 * k:3 * k + 3] for k in range(count)]
    t_supply, (current,) = spice.read_table(folder / "supply.txt", 1)
    if not np.array_equal(t, t_supply):
        raise BenchError(f"{folder}: supply and waveform files disagree on time")
    return t, waves, current


# EDGE TIMING
def edge_near(t, v, vdd, time, direction=1):
    times = crossings(t, v, vdd / 2, direction)
    if times.size == 0 or np.min(np.abs(times - time)) > 300e-12:
        raise BenchError(f"no edge near {time * 1e9:.3f} ns")
    return times[np.argmin(np.abs(times - time))]


def capture(t, wave, vdd, edge):
    """Clock-to-q of the flip-flop's move at the clock edge near 'edge', or inf if it misses."""
    clock, _, q = wave
    clock_time = edge_near(t, clock, vdd, edge)
    before = q[np.searchsorted(t, edge - 0.2e-9)] > vdd / 2
    after = crossings(t, q, vdd / 2)
    after = after[after > clock_time - 0.1e-9]
    final = np.interp(STOP, t, q)
    settled = final > 0.9 * vdd if not before else final < 0.1 * vdd
    if after.size != 1 or not settled:
        return np.inf
    return after[0] - clock_time


def boundary(offsets_ps, delays, nominal):
    """Smallest offset above which every delay is within the push-out, interpolated."""
    limit = PUSH_OUT * nominal
    passing = delays <= limit
    if not passing[-1] or passing[0]:
        raise BenchError("the push-out limit lies outside the sweep")
    last_fail = np.nonzero(~passing)[0][-1]
    low, high = last_fail, last_fail + 1
    if not np.isfinite(delays[low]):
        return float(offsets_ps[high])
    fraction = (limit - delays[low]) / (delays[high] - delays[low])
    return float(offsets_ps[low] + fraction * (offsets_ps[high] - offsets_ps[low]))


# PATTERN RUN
def pattern_run(corner, vdd, folder):
    """Clock-to-q both ways, hold over runs of equal bits, glitch size and energy."""
    edges = [(PERIOD * (k + 1), vdd * bit) for k, bit in enumerate(PATTERN[1:])]
    stop = PERIOD * len(PATTERN) + 0.4e-9
    t, (wave,), current = simulate(corner, vdd, [(vdd * PATTERN[0], edges)], stop, folder, "pattern")
    clock, _, q = wave
    rise, fall, glitch, worst_level = [], [], 0.0, 0.0
    for n, bit in enumerate(PATTERN[:-1]):
        edge = PERIOD * n + PERIOD / 2
        clock_time = edge_near(t, clock, vdd, edge)
        previous = PATTERN[n - 1] if n else None
        early = (t > clock_time) & (t < clock_time + 0.3e-9)
        late = (t >= clock_time + 0.3e-9) & (t < clock_time + PERIOD - 0.05e-9)
        target = vdd * bit
        worst_level = max(worst_level, np.max(np.abs(q[late] - target)))
        if previous is None:
            continue
        if bit != previous:
            (rise if bit else fall).append(edge_near(t, q, vdd, clock_time + 0.15e-9, 1 if bit else -1)
                                           - clock_time)
        else:
            glitch = max(glitch, np.max(np.abs(q[early] - target)))
    if worst_level > 0.1 * vdd:
        raise BenchError(f"q leaves its rail by {worst_level:.3f} V within a period")
    start = 2.25 * PERIOD
    energy = energy_pj_per_bit(t, current, vdd, start, start + 13 * PERIOD, 1 / PERIOD)
    return {"clk_to_q_rise_ps": max(rise) * 1e12, "clk_to_q_fall_ps": max(fall) * 1e12,
            "clk_to_q_min_ps": min(rise + fall) * 1e12, "q_droop_mv": worst_level * 1e3,
            "glitch_mv": glitch * 1e3, "energy_fj_per_cycle": energy * 1e3}


# SETUP AND HOLD
def setup_hold(corner, vdd, folder):
    data = []
    for new in (1, 0):
        for offset in [REFERENCE_PS, *SETUP_PS]:
            data.append((vdd * (1 - new), [(TEST_EDGE - offset * 1e-12, vdd * new)]))
    for value in (1, 0):
        for offset in HOLD_PS:
            data.append((vdd * (1 - value), [(TEST_EDGE - 1.5e-9, vdd * value),
                                             (TEST_EDGE + offset * 1e-12, vdd * (1 - value))]))
    t, waves, _ = simulate(corner, vdd, data, STOP, folder, "setup_hold")
    delays = np.array([capture(t, wave, vdd, TEST_EDGE) for wave in waves])
    count = len(SETUP_PS) + 1
    figures = {}
    for index, name in enumerate(("rise", "fall")):
        setup = delays[index * count:(index + 1) * count]
        hold = delays[2 * count + index * len(HOLD_PS):2 * count + (index + 1) * len(HOLD_PS)]
        nominal = setup[0]
        if not np.isfinite(nominal):
            raise BenchError(f"reference capture ({name}) failed")
        figures[f"setup_{name}_ps"] = boundary(SETUP_PS, setup[1:], nominal)
        figures[f"hold_{name}_ps"] = boundary(HOLD_PS, hold, nominal)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="retime_ff clock-to-q, setup and hold")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default="/tmp/rx_work/retime")
    args = parser.parse_args(argv)
    vdd = spice.CORNERS[args.corner]["vdd"]
    folder = Path(args.folder) / args.corner
    try:
        figures = pattern_run(args.corner, vdd, folder)
        figures.update(setup_hold(args.corner, vdd, folder))
    except (spice.SimulationError, MeasureError, BenchError) as error:
        print(f"retime bench failed at {args.corner}: {error}", file=sys.stderr)
        return 1
    t_cq = max(figures["clk_to_q_rise_ps"], figures["clk_to_q_fall_ps"])
    t_su = max(figures["setup_rise_ps"], figures["setup_fall_ps"])
    t_h = max(figures["hold_rise_ps"], figures["hold_fall_ps"])
    figures.update({
        "clk_to_q_ps": t_cq, "setup_ps": t_su, "hold_ps": t_h,
        "step1_setup_margin_ps": 1400 - (800 + T_RES_PS) - t_su,
        "step1_hold_margin_ps": (2000 + T_RES_PS) - 1400 - t_h,
        "step2_setup_margin_ps": 600 - t_cq - t_su,
        "step2_hold_margin_ps": 400 + figures["clk_to_q_min_ps"] - t_h,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    failures = [name for name, value in figures.items() if name.endswith("margin_ps") and value < MARGIN_PS]
    if t_cq > CLK_TO_Q_MAX_PS:
        failures.append("clk_to_q_ps")
    if failures:
        print(f"retime bench at {args.corner}: over budget: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
