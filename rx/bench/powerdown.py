import os
import sys

from rx import spice
from rx.bench import lane as one_lane
from rx.bench import lanes as two_lanes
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
# The IP runs from the ring's start until PD_AT, so that every latch holds a decision, and pd then
# falls on the whole IP with the pads quiet. The current is read over the second half of
# SETTLED_FROM to DOWN_STOP, and the halves of that window must agree within SETTLED_UA plus
# SETTLED_PART of the current. Nothing switches after pd, so a 10 ns largest step lets the settled
# part cost little. The ring's starving nodes drift for microseconds after pd, hence the long run.
PD_AT = 10e-9
SETTLED_FROM = 2e-6
DOWN_STOP = 3e-6
SETTLED_UA = 0.1
SETTLED_PART = 0.05
DOWN_TRAN_MAX = 10e-9
TIMEOUT = 1800


def run_folder():
    return spice.run_folder("powerdown")


def codes_at(corner):
    if corner not in CODE_500:
        raise LaneError(f"no 500 MHz code for corner {corner!r}")
    band, fine = CODE_500[corner]
    return one_lane.check_codes({"band": band, "fine": fine, "trims": [TRIM] * one_lane.SAMPLERS})


# REFERENCE
def reference_lines(supply_node, master_supply):
    """The 20 uA reference as the IP's user builds it: a pfet mirror from the board supply.

    Its output pfet stops conducting when the bias opens the reference's path, which an ideal
    current source could not do."""
    geometry = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
    return ["* REFERENCE",
            "* W=32 L=2 holds the pin's current within 0.3 % of the master's at every corner",
            f"xreference_master reference_gate reference_gate {master_supply} {master_supply} "
            f"sky130_fd_pr__pfet_01v8 L=2 W=32 {geometry}",
            "ireference_master reference_gate 0 20u",
            f"xreference_out reference_out reference_gate {supply_node} {supply_node} "
            f"sky130_fd_pr__pfet_01v8 L=2 W=32 {geometry}",
            "vreference reference_out iref 0"]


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
    lines += two_lanes.supply_lines(vdd) + reference_lines("board", "code_high")
    lines += step("lane_on_b", vdd, LANE_B_OFF)[:1] + two_lanes.control_lines(vdd, lane_on_b="lane_on_b_source")
    lines += transmitters(SHARE_STOP) + two_lanes.ip_lines(codes, codes)
    lines.append(one_lane.OPTIONS)
    vectors = "v(clk_r) i(vsupply) i(vcodes)"
    lines += [".control", "set wr_singlescale", f"save {vectors}",
              f"tran {one_lane.TRAN_STEP:.4g} {SHARE_STOP:.4g} 0 {one_lane.TRAN_MAX:.4g}",
              f"wrdata share.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def down_deck(codes, vdd):
    """The IP running, then pd as the logic drives it: bias_en, en, cal_en, lane_on and lane_on_b
    all low."""
    lines = ["rx two lanes into power-down", spice.header_text(), spice.netlist_text(), two_lanes.parents()]
    lines += two_lanes.supply_lines(vdd) + reference_lines("board", "code_high")
    lines += ["* CONTROLS", "rcal cal_en 0 1"] + step("en", vdd, PD_AT, rising_at=2e-9)
    for name in ("bias_en", "lane_on", "lane_on_b"):
        lines += step(name, vdd, PD_AT)
    lines += transmitters(PD_AT) + two_lanes.ip_lines(codes, codes)
    lines.append(one_lane.OPTIONS)
    vectors = "i(vsupply) i(vreference)"
    lines += [".control", "set wr_singlescale", f"save {vectors}",
              f"tran {one_lane.TRAN_STEP:.4g} {DOWN_STOP:.4g} 0 {DOWN_TRAN_MAX:.4g}",
              f"wrdata down.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def down_figures(t, i_supply, i_reference):
    """Settled supply current in pd. vsupply feeds the IP's vdd and the reference's output pfet,
    whose current enters the IP at iref."""
    end = float(t[-1])
    if end < DOWN_STOP * (1 - 1e-6):
        raise waveform.MeasureError(f"the run ends at {end} s, before {DOWN_STOP} s")
    total = supply.settled(t, i_supply, SETTLED_FROM, end, SETTLED_UA * 1e-6, SETTLED_PART)
    reference = supply.average(t, i_reference, (SETTLED_FROM + end) / 2, end)
    return {"supply_current_ua": total * 1e6,
            "vdd_current_ua": (total - reference) * 1e6,
            "reference_current_ua": reference * 1e6}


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
def main():
    corner = spice.corner_name()
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    spice.check_leaves(spice.netlist_text())
    codes = codes_at(corner)

    before = os.times()
    spice.run(down_deck(codes, vdd), folder, "down", timeout=TIMEOUT)
    t, (i_supply, i_reference) = spice.read_table(folder / "down.txt", 2)
    figures = down_figures(t, i_supply, i_reference)
    if corner in SHARE_CORNERS:
        spice.run(share_deck(codes, vdd), folder, "share", timeout=TIMEOUT)
        t, (clock, i_supply, i_codes) = spice.read_table(folder / "share.txt", 3)
        figures.update(share_figures(t, clock, i_supply, i_codes, vdd))
        if abs(figures["share_ring_mhz"] - one_lane.RING_NOMINAL_MHZ) > RING_TOLERANCE_MHZ:
            raise LaneError(f"ring at {figures['share_ring_mhz']:.1f} MHz on code {codes['band']}, {codes['fine']}, "
                            "not the 500 MHz code")
    after = os.times()
    figures["band"], figures["fine"] = codes["band"], codes["fine"]
    figures["cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    for name, value in figures.items():
        say(name, value)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m rx.bench.powerdown")
    try:
        sys.exit(main())
    except (LaneError, spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"powerdown: {type(error).__name__}: {error}")
