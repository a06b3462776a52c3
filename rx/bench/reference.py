import argparse
import os
import sys
from pathlib import Path

from rx import spice
from rx.bench import ring
from rx.measure import clock

say = spice.say

# THE USER'S REFERENCE
# The 20 uA reaches iref from a pfet mirror whose master takes the board's reference current. Its
# output pfet sits on the IP's own supply, so the pin can rise no higher than that supply less the
# pfet's saturation voltage, and it stops conducting when the bias opens the reference's path.
REFERENCE_UA = 20.0
GEOMETRY = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def source_lines(supply_node, master_supply):
    """The user's 20 uA reference into iref, its output pfet on supply_node."""
    return ["* REFERENCE",
            "* W=32 L=2 holds the pin's current within 0.6 % of the master's at every crossing",
            f"xreference_master reference_gate reference_gate {master_supply} {master_supply} "
            f"sky130_fd_pr__pfet_01v8 L=2 W=32 {GEOMETRY}",
            f"ireference_master reference_gate 0 {REFERENCE_UA:g}u",
            f"xreference_out reference_out reference_gate {supply_node} {supply_node} "
            f"sky130_fd_pr__pfet_01v8 L=2 W=32 {GEOMETRY}",
            "vreference reference_out iref 0"]


# PIN
def pin_deck(vdd):
    """The bias on, fed by the user's reference from its own supply, at the corner's operating point."""
    lines = ["rx reference input", spice.header_text(), spice.netlist_text(),
             f"vdd vdd 0 {vdd}", *source_lines("vdd", "vdd"),
             "xbias iref vbn vbp_dac vdd vdd 0 bias",
             ".control", "op", "print v(iref) i(vreference)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_figures(log):
    """delivered_ua and pin_v from the operating point's printed values."""
    values = spice.measures(log)
    missing = [name for name in ("v(iref)", "i(vreference)") if name not in values]
    if missing:
        raise spice.SimulationError(f"the operating point lacks {', '.join(missing)}")
    pin, current = values["v(iref)"], values["i(vreference)"]
    if not (0 < pin < 10) or not (0 < current < 1e-3):
        raise spice.SimulationError(f"the reference's operating point is out of range: {pin} V, {current} A")
    return {"delivered_ua": current * 1e6, "pin_v": pin}


def pin(folder, vdd):
    return pin_figures(spice.run(pin_deck(vdd), Path(folder) / "pin", "pin"))


# RING
def ring_figures(folder, workers):
    """The top code's frequency, then the range, the 500 MHz code and its spacing from the ring
    bench's short sweep and curve.

    The top code is printed first, since a ring starved of its reference runs its lowest codes too
    slowly for the curve's transients and the table then cannot be read."""
    top = ring.code_frequency(folder, ring.BANDS - 1, ring.FINES - 1, options=ring.TRAN_OPTIONS)
    say("top_code_mhz", top)
    table = ring.frequency_table(folder, workers=workers, short=True, options=ring.TRAN_OPTIONS)
    band, fine = ring.find_code(table)
    time_s, plus, minus, outputs, _, _ = ring.simulate(folder, band, fine, t_stop=ring.T_SPACING_STOP,
                                                       options=ring.TRAN_OPTIONS)
    low, high = clock.spacing(time_s, outputs, spice.supply() / 2, clock.late_start(time_s, plus, minus))
    return {"tune_low_mhz": float(table.min()), "tune_high_mhz": float(table.max()),
            "code_500_band": band, "code_500_fine": fine, "code_500_mhz": float(table[band, fine]),
            "spacing_min_ps": low * 1e12, "spacing_max_ps": high * 1e12}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["pin", "ring"], help="the pin alone, or the pin and the ring")
    arguments = parser.parse_args(arguments)
    folder = spice.run_folder(f"reference_{arguments.part}")
    print(f"# {spice.corner_name()} at {spice.supply():g} V and {spice.temperature():g} C")
    figures = pin(folder, spice.supply())
    for name, value in figures.items():
        say(name, value)
    if arguments.part == "ring":
        workers = int(os.environ.get("RING_WORKERS") or ring.inner_workers())
        for name, value in ring_figures(folder, workers).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, clock.MeasurementError, ValueError) as error:
        print(f"reference bench failed: {error}", file=sys.stderr)
        sys.exit(1)
