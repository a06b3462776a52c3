import argparse
import os
import re
import sys

import numpy as np

from rx import spice
from rx.bench import powerdown, reference
from rx.measure import waveform

ROOT = spice.ROOT
BRINGUP = ROOT / "rtl" / "bringup.sv"
CTLE = ROOT / "spice" / "ctle.spice"
REF_CLOCK_HZ = 125e6

# WAKE-UP
# The front end of one lane starts in the state that any pd leaves: its operating point with
# lane_on and bias_en low, couplings included. pd falls at WAKE_AT, which raises bias_en and lane_on
# together, and the CTLE's input common mode is read when bring-up's bias wait ends.
WAKE_AT = 100e-9
# Past the end of the wait, so that the read point lies inside the run
AFTER = 200e-9
STEP = 1e-9
TRAN_MAX = 10e-9
LIMIT_MV = 20.0
TIMEOUT = 600


class WakeError(RuntimeError):
    pass


def bias_wait(text):
    """Bring-up's bias wait in seconds, from BIAS_CYCLES of ref_clk in bringup.sv."""
    found = re.findall(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*[,;)]", text)
    if len(found) != 1:
        raise WakeError(f"BIAS_CYCLES found {len(found)} times in bringup, expected once")
    cycles = int(found[0])
    if cycles < 1:
        raise WakeError(f"BIAS_CYCLES is {cycles}")
    return cycles / REF_CLOCK_HZ


def front_end(vdd, netlist, wake):
    """rx_term, bias and CTLE of one lane behind a quiet transmitter, its couplings and the channel.

    wake is the control source's waveform, shared by bias_en and lane_on as bring-up drives them."""
    if not CTLE.exists():
        raise WakeError(f"{CTLE} is missing")
    lines = ["rx front end waking from pd", spice.header_text(), powerdown.isolate_esd(netlist), CTLE.read_text(),
             "* SUPPLIES", f"vsupply vdd 0 {vdd}"]
    lines += reference.source_lines("vdd", "vdd")
    lines += ["* CONTROLS", f"vwake wake 0 {wake}", "rcal cal_en 0 1"]
    # The channel is left out. Its RLGC sections held the solver near 8 ps steps after the wake, three
    # CPU-minutes for 0.5 us, and below 1 MHz it is a few ohms in series beside the couplings' 100 nF.
    lines += ["* TRANSMITTER, quiet, and its couplings"]
    for name in ("p", "n"):
        lines += [f"vtx{name} tx{name}_source 0 0.9", f"rtx{name} tx{name}_source tx{name}_drive 50",
                  f"ctx{name} tx{name}_drive pad{name} 100n"]
    lines += ["* FRONT END",
              "xterm padp padn vcm wake vdd 0 rx_term",
              "xbias iref vbn vbp_dac wake vdd 0 bias",
              "xctle padp padn outp outn vbn cal_en wake vdd 0 ctle",
              "* the row wire of lane_wires. The samplers and the ring DAC are left out, as they do not",
              "* load the input common mode",
              "coutp outp 0 30f", "coutn outn 0 30f"]
    return lines


def run_deck(vdd, netlist):
    lines = front_end(vdd, netlist, f"{vdd:g}")
    lines += [".control", "op", "let common = (v(padp) + v(padn)) / 2", "print common", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(vdd, netlist, stop):
    rise = WAKE_AT * 1e9
    lines = front_end(vdd, netlist, f"pwl(0 0 {rise:g}n 0 {rise + 0.1:g}n {vdd:g})")
    lines += [".control", "set wr_singlescale", "save v(padp) v(padn)",
              f"tran {STEP:g} {stop:g} 0 {TRAN_MAX:g}",
              "wrdata wake.txt (v(padp) + v(padn)) / 2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def wake_figures(t, common, run_common, wake_at, wait):
    """Common mode at the start, at the end of the bias wait and in run, and its error in mV."""
    t, (common,) = waveform._waveform(t, common)
    if not np.isfinite(run_common):
        raise waveform.MeasureError(f"run common mode is not a number: {run_common!r}")
    read_at = wake_at + wait
    if not t[0] <= read_at <= t[-1]:
        raise waveform.MeasureError(f"the wait ends at {read_at} s, outside the run {t[0]} to {t[-1]} s")
    at_wait = float(np.interp(read_at, t, common))
    return {"pd_common_v": float(common[0]),
            "wait_common_v": at_wait,
            "run_common_v": float(run_common),
            "wake_common_error_mv": abs(at_wait - run_common) * 1e3,
            "bias_wait_us": wait * 1e6}


# MAIN
def measure(folder):
    vdd = spice.supply()
    netlist = spice.netlist_text()
    missing = [cell for cell in ("rx_term", "bias", "ctle_stage") if f".subckt {cell} " not in netlist.lower()]
    if missing:
        raise WakeError(f"leaf netlists missing: {', '.join(missing)} (run make netlist)")
    wait = bias_wait(BRINGUP.read_text())
    log = spice.run(run_deck(vdd, netlist), folder, "run", timeout=TIMEOUT)
    values = spice.measures(log)
    if "common" not in values:
        raise WakeError(f"{folder}: the run common mode is missing from the log")
    spice.run(wake_deck(vdd, netlist, WAKE_AT + wait + AFTER), folder, "wake", timeout=TIMEOUT)
    t, (common,) = spice.read_table(folder / "wake.txt", 1)
    return wake_figures(t, common, values["common"], WAKE_AT, wait)


def main(argv=None):
    parser = argparse.ArgumentParser(description="front end waking from pd at one corner")
    parser.add_argument("--output", help="report file, written on failure too")
    args = parser.parse_args(argv)
    corner = spice.corner_name()
    folder = spice.run_folder("wake")
    folder.mkdir(parents=True, exist_ok=True)
    before = os.times()
    try:
        figures = measure(folder)
    except (WakeError, spice.SimulationError, waveform.MeasureError, ValueError) as error:
        text = f"wake at {corner}: FAIL, {type(error).__name__}: {error}"
        spice.keep_report(args.output, text)
        print(text, file=sys.stderr)
        return 1
    after = os.times()
    figures["cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    verdict = "met" if figures["wake_common_error_mv"] <= LIMIT_MV else "missed"
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"wake at {corner}: common mode {figures['wake_common_error_mv']:.3g} mV from run at the end of "
                 f"the bias wait, limit {LIMIT_MV:g} mV, {verdict}")
    text = "\n".join(lines)
    spice.keep_report(args.output, text)
    print(text, flush=True)
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
