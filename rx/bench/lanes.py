import functools
import os
import re
import sys
from pathlib import Path

from rx import rtl, spice
from rx.bench import lane as one_lane
from rx.bench import model as model_bench
from rx.bench import reference
from rx.bench import train as training
from rx.measure import compare, supply, waveform
from rx.model import tx

ROOT = spice.ROOT
LaneError = one_lane.LaneError
say = spice.say

# STIMULUS
# Lane a runs fast and lane b slow against the ring, each PRBS7 from its own seed, and lane b's
# bits start 430 ps later so that the two lanes' edges do not line up.
PPM_A, PPM_B = 1000.0, -1000.0
START_A = one_lane.PREAMBLE_START
START_B = one_lane.PREAMBLE_START + 0.43e-9
SEED_A, SEED_B = tx.SEED, 0x35

# SUPPLY
# One board supply feeds both lanes and the clock through the package and grid, so each lane's
# switching reaches the other lane and the ring through the IP's own decoupling.
PACKAGE_OHM = 0.5
PACKAGE_NH = 1.0

# The two-lane transient costs about twice the lane's, so its limit is twice the lane bench's.
LANES_TIMEOUT = 2 * one_lane.LANE_TIMEOUT
# With iref fed by the user's mirror the two-lane deck's operating point failed every stepping
# under KLU at tt, and the transient start that followed left the input couplings uncharged. A
# 1 Tohm shunt on every node lets dynamic gmin stepping finish, and carries under 20 nA in all.
OPTIONS = one_lane.OPTIONS + " rshunt=1e12"
TRAIN_FIGURES = one_lane.TRAIN_FIGURES + ("trims_b", "cal_fail_b")
TRIM_BITS = one_lane.TRIM_BITS


def run_folder():
    return spice.run_folder("lanes")


def parents():
    return "\n".join((ROOT / path).read_text() for path in
                     ("spice/ctle.spice", "spice/rx_clock.spice", "spice/rx_datapath.spice", "spice/rx_lane2.spice",
                      "bench/channel.spice"))


# TRANSMITTERS
def transmission(ppm, start, seed, suffix):
    """One lane's transmitter and channel into padp{suffix} and padn{suffix}, and its stop time."""
    ui = one_lane.UI_NOMINAL / (1 + ppm * 1e-6)
    sent = tx.transmitter(outp=f"txp{suffix}", outn=f"txn{suffix}", pads=(f"padp{suffix}", f"padn{suffix}"),
                          start=start, ui=ui, swing=one_lane.SWING, preamble=one_lane.PREAMBLE,
                          tail_bits=one_lane.TAIL_BITS, seed=seed)
    if suffix:
        # The transmitter names its own sources and nodes, so lane b's copy gets the suffix.
        pattern = r"\b(Vtx[pn]|Rtx[pn]|Ctx[pn]|tx[pn]_source|tx[pn]_drive|Xchannel)\b"
        sent.text = re.sub(pattern, lambda match: match.group(1) + suffix, sent.text)
    return sent, sent.prbs_stop + one_lane.TAIL_BITS * ui


def transmissions():
    return (transmission(PPM_A, START_A, SEED_A, ""), transmission(PPM_B, START_B, SEED_B, "_b"))


# DECK
def ip_lines(codes_a, codes_b):
    """rx_lane2 on the bench's nodes, with the codes held by the logic."""
    lines = []
    lines += one_lane.code_sources("band", codes_a["band"], one_lane.BAND_BITS, "code_high")
    lines += one_lane.code_sources("fine", codes_a["fine"], one_lane.FINE_BITS, "code_high")
    for name, codes in (("trim", codes_a), ("trim_b", codes_b)):
        for k, trim in enumerate(codes["trims"]):
            for j, bit in enumerate(one_lane.bits_of(trim, TRIM_BITS)):
                index = TRIM_BITS * k + j
                lines.append(f"r{name}{index} {name}{index} {'code_high' if bit else 0} 1")
    band = " ".join(f"band{k}" for k in range(3, -1, -1))
    fine = " ".join(f"fine{k}" for k in range(8, -1, -1))
    trims = " ".join(f"trim{k}" for k in range(59, -1, -1))
    trims_b = " ".join(f"trim_b{k}" for k in range(59, -1, -1))
    d = " ".join(f"d{k}" for k in range(9, -1, -1))
    d_b = " ".join(f"d_b{k}" for k in range(9, -1, -1))
    lines += ["* IP",
              f"xip padp padn padp_b padn_b iref {band} {fine}\n+ {trims}\n+ {trims_b}\n"
              f"+ cal_en bias_en en lane_on lane_on_b {d}\n+ {d_b} clk_r vdd_ip 0 rx_lane2",
              "* the RTL's clock input",
              "cclk_load clk_r 0 10f"]
    return lines


def supply_lines(vdd):
    return ["* SUPPLIES",
            f"vsupply board 0 {vdd}",
            f"rpackage board package {PACKAGE_OHM:g}",
            f"lpackage package vdd_ip {PACKAGE_NH:g}n",
            "* the logic's supply, which holds the codes and enables",
            f"vcodes code_high 0 {vdd}"]


def control_lines(vdd, lane_on_b="code_high"):
    """bias_en after the bias wait, the ring released through a real edge, both lanes on."""
    return ["* CONTROLS",
            f"ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})",
            "ren en_source en 100",
            "rcal cal_en 0 1",
            "rbias_en bias_en code_high 1",
            "rlane_on lane_on code_high 1",
            f"rlane_on_b lane_on_b {lane_on_b} 1"]


def deck(codes_a, codes_b, sent_a, sent_b, stop, vdd):
    lines = ["rx two lanes at one corner", spice.header_text(), spice.netlist_text(), parents()]
    lines += supply_lines(vdd) + reference.source_lines("board", "code_high") + control_lines(vdd)
    lines += [sent_a.text, sent_b.text]
    lines += ip_lines(codes_a, codes_b)
    lines += [one_lane.term_nodesets(f"xip.{lane}.xterm", vdd) for lane in ("xlane", "xlane_b")]
    lines.append(OPTIONS)
    vectors = ("v(clk_r) " + " ".join(f"v(d{k})" for k in range(10)) + " " + " ".join(f"v(d_b{k})" for k in range(10))
               + " v(xip.xlane.outp) v(xip.xlane.outn) v(xip.xlane_b.outp) v(xip.xlane_b.outn)"
               + " v(vdd_ip) i(vsupply) i(vcodes)")
    lines += [".control",
              "set wr_singlescale",
              f"save {vectors}",
              f"tran {one_lane.TRAN_STEP:.4g} {stop:.4g} 0 {one_lane.TRAN_MAX:.4g}",
              f"wrdata lanes.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def both_lanes(lane_a, lane_b):
    """Errors of both lanes together and the fewer bits checked of the two."""
    for name, result in (("lane a", lane_a), ("lane b", lane_b)):
        if not isinstance(result, compare.Result):
            raise LaneError(f"{name} has no comparison result: {result!r}")
    return {"errors": lane_a.errors + lane_b.errors,
            "bits_checked_min": min(lane_a.bits_checked, lane_b.bits_checked)}


def common_window(sent_a, sent_b):
    """Where both PRBS7 blocks are on the pads."""
    start, stop = max(sent_a.prbs_start, sent_b.prbs_start), min(sent_a.prbs_stop, sent_b.prbs_stop)
    if not start < stop:
        raise LaneError(f"the two PRBS7 blocks do not overlap ({start} to {stop})")
    return start, stop


def lanes(folder, codes_a, codes_b):
    """Run both lanes on transistors and print their figures; returns them too."""
    codes_a = one_lane.check_codes(codes_a)
    codes_b = one_lane.check_codes({**codes_b, "band": codes_a["band"], "fine": codes_a["fine"]})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    one_lane.check_cells(spice.netlist_text())

    (sent_a, stop_a), (sent_b, stop_b) = transmissions()
    stop = max(stop_a, stop_b)
    before = os.times()
    log = spice.run(deck(codes_a, codes_b, sent_a, sent_b, stop, vdd), folder, "lanes", timeout=LANES_TIMEOUT)
    one_lane.check_operating_point(log)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    t, columns = spice.read_table(folder / "lanes.txt", 28)
    clock, d_a, d_b = columns[0], columns[1:11], columns[11:21]
    outp_a, outn_a, outp_b, outn_b, v_ip, i_supply, i_codes = columns[21:28]

    ring_mhz = waveform.frequency_mhz(t, clock, vdd / 2, t_start=one_lane.PREAMBLE_START)
    figures = {"band": codes_a["band"], "fine": codes_a["fine"]}
    results = {}
    for name, sent, d, outp, outn in (("a", sent_a, d_a, outp_a, outn_a), ("b", sent_b, d_b, outp_b, outn_b)):
        words = waveform.sample_at_edges(t, clock, d, vdd / 2)
        bits, flags = rtl.recover(words)
        results[name] = compare.compare(bits, sent)
        eye, crossings = waveform.eye_width_ui(t, outp - outn, sent.period, sent.prbs_start, sent.prbs_stop)
        figures.update({f"errors_{name}": results[name].errors, f"bits_checked_{name}": results[name].bits_checked,
                        f"window_flags_{name}": flags, f"eye_width_{name}_ui": eye,
                        f"eye_crossings_{name}": crossings,
                        f"offset_{name}_ppm": waveform.ppm(1 / sent.period, 2 * ring_mhz * 1e6)})
    figures.update(both_lanes(results["a"], results["b"]))

    start, end = common_window(sent_a, sent_b)
    rate = 1 / sent_a.period + 1 / sent_b.period
    ripple, mean = supply.ripple(t, v_ip, start, end)
    simulated_bits = (stop - one_lane.PREAMBLE_START) * rate
    figures.update({
        "energy_pj_per_bit": waveform.energy_pj_per_bit(t, i_supply + i_codes, vdd, start, end, rate),
        "supply_ripple_mv": ripple * 1e3,
        "supply_drop_mv": (vdd - mean) * 1e3,
        "ring_mhz": ring_mhz,
        "ring_error_ppm": abs(waveform.ppm(ring_mhz, one_lane.RING_NOMINAL_MHZ)),
        "time_points": t.size,
        "simulated_bits": simulated_bits,
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / simulated_bits,
    })
    for index, trim in enumerate(codes_b["trims"]):
        figures[f"trim_b{index}"] = trim
    for name, value in figures.items():
        say(name, value)
    return figures


# CODES FROM THE MODEL AND THE LOGIC
def train_on_model(folder):
    """The model's figures at this corner, then the RTL trained on them for both lanes."""
    model = one_lane.require(one_lane.quietly("rx.bench.model.run", folder / "model",
                                              functools.partial(model_bench.run, ramps=False, link_runs=False),
                                              folder / "model"),
                             one_lane.MODEL_FIGURES, "rx.bench.model.run")
    # Lane b is trained on lane a's offsets, which is what offsets_b_mv=None asks for.
    trained = one_lane.require(one_lane.quietly("rx.bench.train.train", folder / "train",
                                                functools.partial(training.train, offsets_b_mv=None),
                                                model["table_mhz"], model["offsets_mv"], model["trim_step_mv"],
                                                folder / "train"),
                               TRAIN_FIGURES, "rx.bench.train.train")
    for name, flags in (("lane a", trained["cal_fail"]), ("lane b", trained["cal_fail_b"])):
        failed = one_lane.failed_samplers(flags)
        if failed:
            raise LaneError(f"offset calibration of {name} failed on sampler " + ", ".join(map(str, failed))
                            + ", so bring-up would stop in its error state")
    codes_a = one_lane.check_codes(trained)
    codes_b = one_lane.check_codes({"band": trained["band"], "fine": trained["fine"], "trims": trained["trims_b"]})
    return codes_a, codes_b


# MAIN
def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    codes_a, codes_b = train_on_model(folder)
    lanes(folder, codes_a, codes_b)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m rx.bench.lanes")
    try:
        sys.exit(main())
    except (LaneError, spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"lanes: {type(error).__name__}: {error}")
