import argparse
import os
import re
import sys

from rx import spice
from rx.bench import lane as one_lane
from rx.bench import lanes as two_lanes
from rx.bench import reference
from rx.measure import supply, waveform
from rx.model import tx

say = spice.say
LaneError = one_lane.LaneError

# CODES
# The ring bench's 500 MHz code at each corner, extracted ring with both lanes' buffers, measured
# before the power-down pull-downs, which slow the ring about 0.8 % (496.0 MHz at tt). The logic
# keeps band, fine and every trim through pd, so the codes stay driven while the IP is down.
CODE_500 = {"tt": (9, 16), "ss": (10, 62), "ff": (7, 181)}
TRIM = 32
# The share is read at the 500 MHz code, so a ring further off than this means the table moved.
RING_TOLERANCE_MHZ = 25.0

# LANE B SWITCHED OFF
# Both lanes run with data from the ring's start until LANE_B_OFF, then lane a alone. Each current
# is averaged over whole periods of clk_r, the first window from BOTH_FROM and the second from
# ALONE_FROM, after lane b's tails and buffers have stopped.
BOTH_FROM = 8e-9
LANE_B_OFF = 22e-9
ALONE_FROM = 25e-9
SHARE_STOP = 40e-9
PERIODS = 6
# Lane b's share is a figure beside the row, so only the typical corner pays for its transient.
SHARE_CORNERS = ("tt",)

# POWER-DOWN
# The current in pd is read from the two-lane IP held in pd with the codes and trims kept, not from
# a transient into pd: the termination and the 100 nF couplings settle over milliseconds. The run
# starts at the operating point in pd with each latch held by .ic in one of its states, since an
# operating point otherwise leaves a latch at its balanced point, and then runs PD_HOLD with the
# latches free. Currents are averaged over the second half of the run, because a 100 nF coupling
# turns the solver's smallest voltage steps into tenths of a microampere at any one time point. The
# bench fails unless every latch is still resolved at the end and the supply current's averages
# over the two quarters of that half agree.
PD_HOLD = 20e-9
PD_STEP = 10e-12
PD_TRAN_MAX = 1e-9
# KLU's operating point in pd failed both gmin and source stepping at tt, the sparse solver's did not
PD_OPTIONS = ".option vntol=1e-5"
TIMEOUT = 1800
# The probes and the source must agree within this, in uA and as a part of the total
BALANCE_UA = 0.02
BALANCE_PART = 0.01
# A latch is resolved when its two nodes differ by this part of vdd
RESOLVED_PART = 0.8
# Each lane's block probes in rx_datapath and the clock's in rx_clock, by the names the table prints
CLOCK_PROBES = (("bias", "xclock.vprobe_bias"), ("ring_dac", "xclock.vprobe_dac"),
                ("ring", "xclock.vprobe_ring"))
LANE_PROBES = (("term", "vprobe_term"), ("ctle", "vprobe_ctle"), ("clock_buffers", "vprobe_clock"),
               ("samplers", "vprobe_sampler"), ("retimer", "vprobe_retime"))
# SUPPLY PROBES
# The parents carry no probes. This bench puts a zero-volt source in each block's supply in its own
# copy of the parents' text, because the same sources in the lane's transients doubled their CPU at
# ff and stopped the run at tt on a time step too small. Instance names, as patterns, to probe nets.
PROBED = {
    "rx_clock": ((r"xbias", "bias"), (r"xdac", "dac"), (r"xpark", "ring"), (r"xring", "ring")),
    "rx_datapath": ((r"xterm", "term"), (r"xctle", "ctle"), (r"xsample_clock\d+", "clock"),
                    (r"xretime_clock\d+", "clock"), (r"xsampler\d+", "sampler"), (r"xgroup_[ab]\d+", "retime"),
                    (r"xalign\d+", "retime")),
}
LANES = (("", "xlane"), ("_b", "xlane_b"))
SAMPLERS = 10


def run_folder():
    return spice.run_folder("powerdown")


def codes_at(corner):
    if corner not in CODE_500:
        raise LaneError(f"no 500 MHz code for corner {corner!r}")
    band, fine = CODE_500[corner]
    return one_lane.check_codes({"band": band, "fine": fine, "trims": [TRIM] * one_lane.SAMPLERS})


# TRANSMITTERS
def transmitter(ppm, start, seed, suffix, until):
    """One lane's transmitter and channel as in the lanes bench, its data cut at until so that the
    pads are quiet after it."""
    ui = one_lane.UI_NOMINAL / (1 + ppm * 1e-6)
    count = int((until - start) / ui)
    if count < 1:
        raise LaneError(f"no bit fits between {start} and {until}")
    bits = (list(one_lane.PREAMBLE) + tx.prbs7(127, seed))[:count]
    times, levels = tx.levels(bits, start, ui, 50e-12)
    lines = [f"* TRANSMITTER{suffix.upper()}: {count} bits, bit period {ui * 1e12:.4f} ps"]
    for name, sign in (("p", 1), ("n", -1)):
        pairs = [f"{t:.6e} {0.9 + sign * one_lane.SWING / 4 * v:.6f}" for t, v in zip(times, levels)]
        lines.append(f"vtx{name}{suffix} tx{name}_source{suffix} 0 pwl(")
        lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines.append("+ )")
        lines.append(f"rtx{name}{suffix} tx{name}_source{suffix} tx{name}_drive{suffix} 50")
        lines.append(f"ctx{name}{suffix} tx{name}_drive{suffix} tx{name}{suffix} 100n")
    lines.append(f"xchannel{suffix} txp{suffix} txn{suffix} padp{suffix} padn{suffix} channel")
    return "\n".join(lines) + "\n"


# DECKS
def transmitters(until):
    return [transmitter(two_lanes.PPM_A, two_lanes.START_A, two_lanes.SEED_A, "", until),
            transmitter(two_lanes.PPM_B, two_lanes.START_B, two_lanes.SEED_B, "_b", until)]


def step(name, vdd, at, rising_at=None):
    """A logic output from vdd (or from 0 with a rise at rising_at) that falls at at."""
    down = at * 1e9
    if rising_at is None:
        wave = f"pwl(0 {vdd} {down:g}n {vdd} {down + 0.1:g}n 0)"
    else:
        up = rising_at * 1e9
        wave = f"pwl(0 0 {up:g}n 0 {up + 0.1:g}n {vdd} {down:g}n {vdd} {down + 0.1:g}n 0)"
    return [f"v{name} {name}_source 0 {wave}", f"r{name} {name} {name}_source {100 if name == 'en' else 1}"]


def share_deck(codes, vdd):
    """Both lanes running with data, then lane b switched off alone at LANE_B_OFF."""
    lines = ["rx two lanes, lane b switched off", spice.header_text(), spice.netlist_text(), two_lanes.parents()]
    lines += two_lanes.supply_lines(vdd) + reference.source_lines("board", "code_high")
    lines += step("lane_on_b", vdd, LANE_B_OFF)[:1] + two_lanes.control_lines(vdd, lane_on_b="lane_on_b_source")
    lines += transmitters(SHARE_STOP) + two_lanes.ip_lines(codes, codes)
    lines += [one_lane.term_nodesets(f"xip.{lane}.xterm", vdd) for lane in ("xlane", "xlane_b")]
    lines.append(two_lanes.OPTIONS)
    vectors = "v(clk_r) i(vsupply) i(vcodes)"
    lines += [".control", "set wr_singlescale", f"save {vectors}",
              f"tran {one_lane.TRAN_STEP:.4g} {SHARE_STOP:.4g} 0 {one_lane.TRAN_MAX:.4g}",
              f"wrdata share.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# OPERATING POINT IN PD
def probed(parents):
    """The parents' text with each listed block's vdd pin moved onto a probe net behind a zero-volt
    source. Fails when a listed block or its vdd pin is missing, or a block of a probed parent that
    draws from vdd is not listed."""
    logical = []
    for line in parents.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += "\n" + line
        else:
            logical.append(line)
    out, parent, found = [], None, {name: set() for name in PROBED}
    for line in logical:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            parent = words[1] if words[1] in PROBED else None
            out.append(line)
            if parent:
                nets = sorted({net for _, net in PROBED[parent]})
                out += ["* SUPPLY PROBES"] + [f"vprobe_{net} vdd vdd_{net} 0" for net in nets]
            continue
        if words[:1] == [".ends"]:
            parent = None
        elif parent and words and words[0].lower().startswith("x"):
            pins = line.replace("\n+", " ").split()
            net = next((net for pattern, net in PROBED[parent] if re.fullmatch(pattern, words[0])), None)
            if "vdd" in pins[1:] and net is None:
                raise LaneError(f"{parent}: {words[0]} draws from vdd and has no probe")
            if net is not None:
                if "vdd" not in pins[1:]:
                    raise LaneError(f"{parent}: {words[0]} has no vdd pin to probe")
                line = " ".join(f"vdd_{net}" if pin == "vdd" else pin for pin in pins)
                found[parent].add(words[0])
        out.append(line)
    for parent, blocks in PROBED.items():
        for pattern, _ in blocks:
            if not any(re.fullmatch(pattern, name) for name in found[parent]):
                raise LaneError(f"{parent}: no block {pattern} to probe")
    return "\n".join(out) + "\n"


def isolate_esd(netlist):
    """rx_term with a zero-volt source between each pad and its ESD diode.

    The kit's diodes carry rs = 600e-12 against an area given in um2, a series conductance near
    1e11 S that leaves a lightly held pad's current uncertain by microamperes in the solver, so
    that an operating point in pd put vcm anywhere from 0.2 to 0.45 V and moved with the solver.
    The source's branch current removes the uncertainty and changes no circuit."""
    lines, inside, count = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx_term"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].upper().startswith("XD") and "diode" in line:
            pads = [k for k in (1, 2) if words[k] in ("padp", "padn")]
            if len(pads) != 1:
                raise LaneError(f"rx_term diode {words[0]} is on no single pad: {line}")
            node = f"esd_{words[0].lower()}"
            lines.append(f"v{node} {words[pads[0]]} {node} 0")
            words[pads[0]] = node
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise LaneError("no ESD diode found in rx_term")
    return "\n".join(lines) + "\n"


def quiet_transmitter(suffix):
    """A transmitter at rest on its common mode, its couplings and the channel."""
    lines = [f"* TRANSMITTER{suffix.upper()}, quiet"]
    for name in ("p", "n"):
        lines += [f"vtx{name}{suffix} tx{name}_source{suffix} 0 0.9",
                  f"rtx{name}{suffix} tx{name}_source{suffix} tx{name}_drive{suffix} 50",
                  f"ctx{name}{suffix} tx{name}_drive{suffix} tx{name}{suffix} 100n"]
    lines.append(f"xchannel{suffix} txp{suffix} txn{suffix} padp{suffix} padn{suffix} channel")
    return lines


def probes():
    """Figure name and ngspice vector of every block's supply probe."""
    names = [(name, f"i(v.xip.{path})") for name, path in CLOCK_PROBES]
    for suffix, lane in LANES:
        names += [(name + suffix, f"i(v.xip.{lane}.{probe})") for name, probe in LANE_PROBES]
    return names


def latches():
    """Each latch's two nodes: the samplers' SR latches and the retimer's flip-flops."""
    pairs = []
    for suffix, lane in LANES:
        pairs += [(f"xip.{lane}.q[{k}]", f"xip.{lane}.qb[{k}]") for k in range(SAMPLERS)]
        for k in range(SAMPLERS):
            group = f"xgroup_a{k}" if k < SAMPLERS // 2 else f"xgroup_b{k}"
            pairs.append((f"xip.{lane}.early[{k}]", f"xip.{lane}.{group}.q_inv"))
            # the retimer's outputs are the IP's ports d and d_b
            pairs.append((f"d{suffix}{k}", f"xip.{lane}.xalign{k}.q_inv"))
    return pairs


def pd_deck(codes, vdd, netlist):
    """rx_lane2 in pd as the logic holds it: bias_en, en, cal_en, lane_on and lane_on_b low."""
    lines = ["rx two lanes in power-down", spice.header_text(), isolate_esd(netlist), probed(two_lanes.parents())]
    lines += two_lanes.supply_lines(vdd) + reference.source_lines("board", "code_high")
    lines += ["* CONTROLS"] + [f"r{name} {name} 0 1" for name in ("cal_en", "bias_en", "en", "lane_on", "lane_on_b")]
    lines += quiet_transmitter("") + quiet_transmitter("_b") + two_lanes.ip_lines(codes, codes)
    lines.append("* LATCHES, each held in one of its states for the operating point")
    lines += [f".ic v({low})=0 v({high})={vdd:g}" for low, high in latches()]
    lines.append(PD_OPTIONS)
    end = "[last]"
    half, quarter = PD_HOLD / 2, PD_HOLD * 3 / 4
    means = [(name, vector) for name, vector in probes()]
    means += [("supply", "i(vsupply)"), ("reference", "i(vreference)")]
    lets = [f"meas tran {name} avg {vector} from={half:g} to={PD_HOLD:g}" for name, vector in means]
    lets += [f"meas tran supply_third avg i(vsupply) from={half:g} to={quarter:g}",
             f"meas tran supply_fourth avg i(vsupply) from={quarter:g} to={PD_HOLD:g}"]
    lets += [f"let vcm{suffix} = v(xip.{lane}.vcm){end}" for suffix, lane in LANES]
    lets += [f'let latch{k} = v("{low}"){end} - v("{high}"){end}' for k, (low, high) in enumerate(latches())]
    lines += [".control", f"tran {PD_STEP:g} {PD_HOLD:g} 0 {PD_TRAN_MAX:g}", "let last = length(time) - 1"]
    lines += lets + [f"print {line.split()[1]}" for line in lets if line.startswith("let")] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def pd_figures(values, vdd):
    """Figures of the operating point in pd from the printed values (amperes and volts).

    vsupply feeds the IP's vdd and the reference's output pfet, whose current enters the IP at iref,
    so the block probes and the reference must add up to it."""
    names = [name for name, _ in probes()] + ["supply", "supply_third", "supply_fourth", "reference"]
    names += [f"vcm{suffix}" for suffix, _ in LANES]
    latch_names = [f"latch{k}" for k in range(len(latches()))]
    missing = [name for name in names + latch_names if name not in values]
    if missing:
        raise waveform.MeasureError(f"the run in pd lacks {', '.join(missing[:5])}")
    for name in names + latch_names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise waveform.MeasureError(f"{name} is not a number: {value!r}")
    total = -values["supply"]
    if total <= 0:
        raise waveform.MeasureError(f"vsupply absorbs {-total:.4g} A: current sign is not ngspice's")
    if abs(values["supply_third"] - values["supply_fourth"]) > BALANCE_UA * 1e-6 + BALANCE_PART * total:
        raise waveform.MeasureError(f"the supply current moves from {-values['supply_third']:.4g} A to "
                                    f"{-values['supply_fourth']:.4g} A while the latches are free")
    blocks = {name: values[name] for name, _ in probes()}
    added = sum(blocks.values()) + values["reference"]
    if abs(added - total) > BALANCE_UA * 1e-6 + BALANCE_PART * total:
        raise waveform.MeasureError(f"the blocks and the reference add up to {added:.4g} A, the supply gives {total:.4g} A")
    unresolved = [k for k in range(len(latch_names)) if abs(values[f"latch{k}"]) < RESOLVED_PART * vdd]
    if unresolved:
        raise waveform.MeasureError(f"{len(unresolved)} latches sit between their states, first {latches()[unresolved[0]]}")
    figures = {"supply_current_ua": total * 1e6,
               "vdd_current_ua": (total - values["reference"]) * 1e6,
               "reference_current_ua": values["reference"] * 1e6}
    figures.update({f"{name}_ua": value * 1e6 for name, value in blocks.items()})
    figures.update({f"vcm{suffix}_pd_v": values[f"vcm{suffix}"] for suffix, _ in LANES})
    return figures


def pd_table(figures):
    """The by-block table of the run log, in uA."""
    rows = [f"{'block':<16}{'lane a':>12}{'lane b':>12}"]
    rows += [f"{name:<16}{figures[name + '_ua']:>12.4g}{'':>12}" for name, _ in CLOCK_PROBES]
    rows += [f"{name:<16}{figures[name + '_ua']:>12.4g}{figures[name + '_b_ua']:>12.4g}" for name, _ in LANE_PROBES]
    rows += [f"{'reference pin':<16}{figures['reference_current_ua']:>12.4g}",
             f"{'whole IP':<16}{figures['supply_current_ua']:>12.4g}"]
    return "\n".join(rows)


def share_figures(t, clock, i_supply, i_codes, vdd):
    both_window = supply.clock_periods(t, clock, vdd / 2, BOTH_FROM, PERIODS)
    alone_window = supply.clock_periods(t, clock, vdd / 2, ALONE_FROM, PERIODS)
    if both_window[1] > LANE_B_OFF or alone_window[1] > SHARE_STOP:
        raise waveform.MeasureError(f"a window ends after its lanes stop: both to {both_window[1]}, "
                                    f"lane a alone to {alone_window[1]}")
    current = i_supply + i_codes
    both = supply.drawn_current(t, current, *both_window)
    alone = supply.drawn_current(t, current, *alone_window)
    share, percent = supply.lane_share(both, alone)
    ring_mhz = PERIODS / (both_window[1] - both_window[0]) / 1e6
    return {"running_current_ma": both * 1e3,
            "lane_a_alone_current_ma": alone * 1e3,
            "lane_b_share_ma": share * 1e3,
            "lane_b_share_pct": percent,
            "lane_b_share_pj_per_bit": share * vdd * one_lane.UI_NOMINAL * 1e12,
            "share_ring_mhz": ring_mhz,
            "both_window_ns": (both_window[1] - both_window[0]) * 1e9,
            "alone_window_ns": (alone_window[1] - alone_window[0]) * 1e9}


# MAIN
def share(corner, folder, codes, vdd):
    if corner not in SHARE_CORNERS:
        raise LaneError(f"lane b's share runs at {', '.join(SHARE_CORNERS)} only, not {corner}")
    one_lane.check_operating_point(spice.run(share_deck(codes, vdd), folder, "share", timeout=TIMEOUT))
    t, (clock, i_supply, i_codes) = spice.read_table(folder / "share.txt", 3)
    figures = share_figures(t, clock, i_supply, i_codes, vdd)
    if abs(figures["share_ring_mhz"] - one_lane.RING_NOMINAL_MHZ) > RING_TOLERANCE_MHZ:
        raise LaneError(f"ring at {figures['share_ring_mhz']:.1f} MHz on code {codes['band']}, {codes['fine']}, "
                        "not the 500 MHz code")
    return figures


def down(folder, codes, vdd, netlist):
    log = spice.run(pd_deck(codes, vdd, netlist), folder, "down", timeout=TIMEOUT)
    figures = pd_figures(spice.measures(log), vdd)
    print(pd_table(figures), flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-lane IP in power-down at one corner")
    parser.add_argument("--share", action="store_true",
                        help="lane b's share of the running current instead, a transient of about 1,000 CPU-s")
    args = parser.parse_args(argv)
    corner = spice.corner_name()
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    netlist = spice.netlist_text()
    spice.check_leaves(netlist)
    codes = codes_at(corner)

    before = os.times()
    figures = share(corner, folder, codes, vdd) if args.share else down(folder, codes, vdd, netlist)
    after = os.times()
    figures["band"], figures["fine"] = codes["band"], codes["fine"]
    figures["cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    for name, value in figures.items():
        say(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"powerdown: {type(error).__name__}: {error}")
