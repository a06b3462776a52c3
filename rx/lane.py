import os
import sys
from pathlib import Path

import numpy as np

from rx import spice

ROOT = spice.ROOT
UI_NOMINAL = 1e-9
PPM = 1000.0
PREAMBLE_START = 6e-9
TAIL_BITS = 24
# 0.8 Vppd launched into the matched channel, so the sources swing twice that
SWING = 1.6


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "lane" / spice.corner_name()


def check_cells(netlist):
    missing = [cell for cell in spice.LEAVES if f".subckt {cell} " not in netlist.lower()]
    if missing:
        raise spice.SimulationError("leaf netlists missing: " + ", ".join(missing)
                                    + " (run make netlist)")


def parents():
    return "\n".join((ROOT / path).read_text() for path in
                     ("spice/ctle.spice", "spice/rx_lane.spice", "bench/channel.spice"))


# CODES
def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(name, value, width, vdd_node):
    """The codes are static in this bench, so each bit is tied to the supply or to ground."""
    lines = []
    for k, bit in enumerate(bits_of(value, width)):
        lines.append(f"r{name}{k} {name}{k} {vdd_node if bit else 0} 1")
    return lines


# LANE DECK
def lane_deck(codes, transmitter, stop, vdd):
    band, fine, trims = codes["band"], codes["fine"], codes["trims"]
    lines = ["rx lane at one corner", spice.header_text(), spice.netlist_text(), parents()]
    lines += ["* SUPPLIES",
              f"vsupply vdd 0 {vdd}",
              f"vcodes code_high 0 {vdd}",
              "* 20 uA from outside the IP",
              "iref code_high iref 20u",
              "* ring enable through a real edge",
              f"ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})",
              "ren en_source en 100",
              "rcal cal_en 0 1",
              "* the bias wait of bring-up has passed",
              "rbias_en bias_en code_high 1"]
    lines += code_sources("band", band, 4, "code_high")
    lines += code_sources("fine", fine, 9, "code_high")
    for k, trim in enumerate(trims):
        for j, bit in enumerate(bits_of(trim, 6)):
            lines.append(f"rtrim{6 * k + j} trim{6 * k + j} {'code_high' if bit else 0} 1")
    lines.append(transmitter)
    # Control commands reject bracketed names, so the bench's own nodes have none.
    band_nodes = " ".join(f"band{k}" for k in range(3, -1, -1))
    fine_nodes = " ".join(f"fine{k}" for k in range(8, -1, -1))
    trim_nodes = " ".join(f"trim{k}" for k in range(59, -1, -1))
    d_nodes = " ".join(f"d{k}" for k in range(9, -1, -1))
    lines += ["* LANE",
              f"xlane padp padn iref {band_nodes} {fine_nodes}\n+ {trim_nodes}\n+ cal_en bias_en en {d_nodes} clk_r vdd 0 rx_lane",
              "* the RTL's clock input",
              "cclk_load clk_r 0 10f"]
    d_vectors = " ".join(f"v(d{k})" for k in range(10))
    lines += [".control",
              "set wr_singlescale",
              f"tran 20p {stop:.4g} 0 20p",
              f"wrdata lane.txt v(clk_r) {d_vectors} v(xlane.outp) v(xlane.outn) i(vsupply) i(vcodes)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# CALIBRATION COMMON MODE
def calibration_common_mode(folder, vdd):
    """CTLE output common mode with cal_en high, where offset calibration runs the samplers."""
    lines = ["front end in calibration mode", spice.header_text(), spice.netlist_text(),
             (ROOT / "spice/ctle.spice").read_text(),
             f"vsupply vdd 0 {vdd}", "iref vdd iref 20u",
             "xterm padp padn vcm vdd 0 rx_term",
             "xbias iref vbn vbp_dac vdd vdd 0 bias",
             "xctle padp padn outp outn vbn vdd vdd 0 ctle",
             "* ten sampler inputs at rest",
             "cloadp outp 0 150f", "cloadn outn 0 150f",
             ".control", "op", "print v(outp) v(outn)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "calibration", timeout=300)
    values = spice.measures(log)
    if "v(outp)" not in values or "v(outn)" not in values:
        raise spice.SimulationError(f"{folder}: no CTLE output levels in the log")
    return (values["v(outp)"] + values["v(outn)"]) / 2


# BEHAVIOURAL LANE
def behavioural(folder, ppm=PPM, ring_mhz=500.0, phase=0.0):
    """Channel, stand-in CTLE, ideal samplers on ideal phases, then the RTL and the comparison."""
    from rx import compare, rtl, tx

    ui = UI_NOMINAL / (1 + ppm * 1e-6)
    transmitter, sent, prbs_start, prbs_stop = tx.transmitter(start=PREAMBLE_START, ui=ui,
                                                              swing=SWING, tail_bits=TAIL_BITS)
    stop = prbs_stop + TAIL_BITS * ui
    lines = ["behavioural rx lane", transmitter, (ROOT / "bench/channel.spice").read_text(),
             (ROOT / "bench/ctle_behavioural.spice").read_text(),
             "vterm vcm 0 1.25", "rtermp padp vcm 50", "rtermn padn vcm 50",
             "xctle padp padn outp outn ctle_behavioural",
             ".control", "set wr_singlescale", f"tran 20p {stop:.4g} 0 20p",
             "wrdata behavioural.txt v(outp) v(outn)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "behavioural", timeout=600)
    t, (outp, outn) = spice.read_table(Path(folder) / "behavioural.txt", 2)

    period = 1e-6 / ring_mhz
    times = np.arange(phase * period / 10, stop - period, period / 10)
    samples = (np.interp(times, t, outp - outn) > 0).astype(int)
    words = [int(sum(int(b) << k for k, b in enumerate(samples[n:n + 10])))
             for n in range(0, len(samples) - 9, 10)]
    bits, flags = rtl.recover(words)
    return compare.compare(bits, sent), flags


# MAIN
def main(bench):
    from rx import compare, measure, ring, rtl, sampler, tx

    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    netlist = spice.netlist_text()
    check_cells(netlist)

    band, fine, ring_mhz = ring.find_codes(folder / "ring", target_mhz=500.0)
    say("band", band)
    say("fine", fine)
    say("ring_search_mhz", ring_mhz)
    common_mode = calibration_common_mode(folder / "calibration", vdd)
    say("calibration_common_mode_v", common_mode)
    trim = sampler.find_trim(folder / "sampler", vcm=common_mode)
    say("trim_code", trim)
    if bench == "model":
        return 0

    codes = {"band": band, "fine": fine, "trims": [trim] * 10}
    ui = UI_NOMINAL / (1 + PPM * 1e-6)
    transmitter, sent, prbs_start, prbs_stop = tx.transmitter(start=PREAMBLE_START, ui=ui,
                                                              swing=SWING, tail_bits=TAIL_BITS)
    stop = prbs_stop + TAIL_BITS * ui
    before = os.times()
    spice.run(lane_deck(codes, transmitter, stop, vdd), folder, "lane", timeout=3600)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    t, columns = spice.read_table(folder / "lane.txt", 15)
    clock, d, outp, outn, i_supply, i_codes = columns[0], columns[1:11], columns[11], columns[12], columns[13], columns[14]

    ring_hz = measure.frequency_mhz(t, clock, vdd / 2, t_start=PREAMBLE_START) * 1e6
    words = measure.sample_at_edges(t, clock, d, vdd / 2)
    bits, window_errors = rtl.recover(words)
    result = compare.compare(bits, sent)

    eye, crossings = measure.eye_width_ui(t, outp - outn, ui, prbs_start, prbs_stop)
    energy = measure.energy_pj_per_bit(t, i_supply + i_codes, vdd, prbs_start, prbs_stop, 1 / ui)

    say("errors", result.errors)
    say("bits_checked", result.bits_checked)
    say("window_flags", window_errors)
    say("eye_width_ui", eye)
    say("eye_crossings", crossings)
    say("energy_pj_per_bit", energy)
    say("ring_mhz", ring_hz / 1e6)
    # positive when the data runs faster than two bits a ring period
    say("offset_ppm", measure.ppm(1 / ui, 2 * ring_hz))
    say("simulated_bits", (stop - PREAMBLE_START) / ui)
    say("cpu_s_per_bit", cpu / ((stop - PREAMBLE_START) / ui))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        sys.exit("usage: python3 -m rx.lane model|lane")
    try:
        sys.exit(main(sys.argv[1]))
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"lane: {type(error).__name__}: {error}")
