import argparse
import sys
from pathlib import Path

import numpy as np

from rx import spice
from rx.measure import waveform
from rx.measure.waveform import MeasureError
from rx.model.tx import prbs7

UI = 1e-9
SAMPLERS = 10
SAMPLER_INPUT = 15e-15
# same run along the sampler row as lane_wires in spice/rx_lane.spice
ROW_WIRE = 30e-15
IREF = 20e-6
CHANNEL = spice.ROOT / "bench" / "channel.spice"
CTLE = spice.ROOT / "spice" / "ctle.spice"


# MEASUREMENTS
def response_figures(freq, gain, corner_hz=500e6):
    """DC gain, gain at corner_hz, boost and peak of a magnitude response (linear)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("response needs matching frequency and gain vectors of 3 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(gain <= 0):
        raise MeasureError("gain magnitude must be positive")
    if freq[0] > 1e6 or freq[-1] < corner_hz:
        raise MeasureError(f"response must span 1 MHz or less to {corner_hz:g} Hz")
    decibels = 20 * np.log10(gain)
    at_corner = float(np.interp(np.log10(corner_hz), np.log10(freq), decibels))
    peak = int(np.argmax(decibels))
    return {
        "dc_gain_db": float(decibels[0]),
        "gain_500m_db": at_corner,
        "boost_db": at_corner - float(decibels[0]),
        "peak_db": float(decibels[peak]),
        "peak_hz": float(freq[peak]),
    }


def eye_figures(time, diff, ui=UI, start=0.0):
    """Width, crossing spread, height, centre and swing of a differential NRZ eye from start on."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    stop = float(time[-1]) if time.size else start
    opening = waveform.eye_opening(time, diff, ui, start, stop)
    after = diff[time >= start]
    return {
        "eye_width_ui": opening["width_ui"],
        "crossing_spread_ui": 1.0 - opening["width_ui"],
        "eye_height": opening["height"],
        "swing_ppd": float(after.max() - after.min()),
        "eye_centre_ui": opening["centre_ui"],
    }


def drop_repeated_points(time, *columns):
    """Drop rows that repeat the previous time with the same values, to within 1 uV.

    ngspice writes a time point again after cutting its step there. A repeated time with
    other values is garbled and fails.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    repeated = np.concatenate([[False], np.diff(time) == 0])
    for column in columns:
        if np.any(np.abs(column[repeated] - column[np.nonzero(repeated)[0] - 1]) > 1e-6):
            raise MeasureError("a repeated time point carries other values")
    keep = ~repeated
    return (time[keep], *[column[keep] for column in columns])


# DECKS
def sampler_load(load="auto", clocked=False):
    """Ten sampler inputs on outp and outn.

    load "auto" takes the drawn sampler when it is netlisted and 15 fF a side otherwise.
    Clocked samplers fire on ten phases 200 ps apart, as in the lane; otherwise half the
    bank sits in reset and half in evaluation.
    """
    netlist = spice.netlist_text()
    row = f"crowp outp vss {ROW_WIRE:g}\ncrown outn vss {ROW_WIRE:g}\n"
    drawn = ".subckt sampler " in netlist.lower()
    if load == "sampler" and not drawn:
        raise spice.SimulationError("sampler load asked for, but build/netlist holds no sampler")
    if load == "capacitors" or not drawn:
        lines = [f"cloadp{k} outp vss {SAMPLER_INPUT:g}\ncloadn{k} outn vss {SAMPLER_INPUT:g}" for k in range(SAMPLERS)]
        return row + "\n".join(lines) + "\n", "capacitors"
    lines = ["vtrimhi trimhi 0 {vdd}", "vtrimlo trimlo 0 0"]
    for k in range(SAMPLERS):
        if clocked:
            lines.append(f"vclk{k} clk{k} 0 pulse(0 {{vdd}} {k * UI / 5:.4e} 50p 50p 950p 2n)")
            clock = f"clk{k}"
        else:
            clock = "clkhi" if k % 2 else "clklo"
        # trim at mid-code 32
        lines.append(f"xsampler{k} outp outn {clock} trimhi trimlo trimlo trimlo trimlo trimlo q{k} qb{k} vdd_sampler vss sampler")
    if not clocked:
        lines += ["vclkhi clkhi 0 {vdd}", "vclklo clklo 0 0"]
    return row + "\n".join(lines) + "\n", "sampler, clocked" if clocked else "sampler, static clocks"


def front_end(corner, extra, load="auto", clocked=False, calibration=False):
    """The front end with extra appended. corner None takes signoff's header when it runs us.

    load None leaves the sampler inputs to the caller."""
    load, kind = ("", "none") if load is None else sampler_load(load, clocked)
    lines = [f"* rx front end, {corner or spice.corner_name()}", spice.header_text(corner), spice.netlist_text(),
             CTLE.read_text(),
             "* SUPPLIES AND BIAS",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vctle vdd vdd_ctle 0", "vsampler vdd vdd_sampler 0",
             "* 20 uA from outside the IP",
             "iref vdd iref 20u",
             "* enables held by 1k to the rails, as a logic output holds them",
             "ren vdd en 1k", f"rcal cal_en {'vdd' if calibration else 'vss'} 1k",
             "* FRONT END",
             "xterm padp padn vcm en vdd vss rx_term",
             "xbias iref vbn vbp_dac en vdd vss bias",
             "xctle padp padn outp outn vbn cal_en en vdd_ctle vss ctle"]
    return "\n".join(lines) + "\n" + load + extra, kind


AC_POINTS = ["v(outp)", "v(outn)", "v(xctle.midp)", "v(vcm)", "v(vbn)", "i(vctle)", "i(vsampler)", "i(vdd)"]


CAL_POINTS = ["v(outp)-v(outn)", "(v(outp)+v(outn))/2", "i(vctle)"]


AC_SOURCE = ("vsrc src 0 dc 0 ac 1\n"
             "esrcp srcp 0 src 0 0.5\nesrcn srcn 0 src 0 -0.5\n"
             "rsrcp srcp acp 50\nrsrcn srcn acn 50\n"
             "ccplp acp padp 1u\nccpln acn padn 1u\n")


def ac_deck(corner, load="auto"):
    control = (".control\nset wr_singlescale\nset wr_vecnames=0\n"
               "op\n"
               + "".join(f"print {name}\n" for name in AC_POINTS) +
               "ac dec 40 1e5 10e9\n"
               "let gain = mag((v(outp)-v(outn))/(v(padp)-v(padn)))\n"
               "wrdata ac_gain.txt gain\n"
               ".endc\n.end\n")
    return front_end(corner, AC_SOURCE + control, load)


def calibration_deck(corner, load="auto"):
    """The AC deck's circuit with cal_en high, at its operating point."""
    control = ".control\nop\n" + "".join(f"print {name}\n" for name in CAL_POINTS) + ".endc\n.end\n"
    return front_end(corner, AC_SOURCE + control, load, calibration=True)


def term_deck(corner):
    deck = (f"* rx termination, {corner}\n" + spice.header_text(corner) + spice.netlist_text() + "\n"
            + "vdd vdd 0 {vdd}\nvss vss 0 0\n"
            + "xterm padp padn vcm vdd vdd vss rx_term\n"
            + "vpad padp padn dc 10m ac 1\nrfloat padn 0 1g\n"
            + ".control\nop\nprint -0.01/i(vpad)\nprint v(vcm)\n"
            # each pad carries twice the capacitance seen across the pair
            + "ac lin 1 500e6 500e6\nprint -2*imag(i(vpad))/(2*pi*500e6)\n.endc\n.end\n")
    return deck


def fet_line(name, kind, drain, gate, source, width, length):
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{kind}_01v8 L={length} W={width} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n")


BIAS_POINTS = ["i(vunitn)", "i(vunitp)", "v(vbn)", "v(vbp_dac)"]


def bias_deck(corner):
    """Unit mirrors from vbn and vbp_dac into mid-rail, then the same with en low."""
    vdd = spice.CORNERS[corner]["vdd"]
    # The bias opens the reference's path when off, so the ideal 20 uA source stops with it.
    deck = (f"* rx bias, {corner}\n" + spice.header_text(corner) + spice.netlist_text() + "\n"
            + "vdd vdd 0 {vdd}\nvss vss 0 0\n"
            + f"iref vdd iref {IREF:g}\nven en 0 {{vdd}}\n"
            + "xbias iref vbn vbp_dac en vdd vss bias\n"
            + fet_line("xunitn", "nfet", "dn", "vbn", "vss", 2, 0.5)
            + fet_line("xunitp", "pfet", "dp", "vbp_dac", "vdd", 4, 0.5)
            + f"vunitn mid dn 0\nvunitp dp mid 0\nvmid mid 0 {vdd / 2:g}\n"
            + ".control\nop\n" + "".join(f"print {name}\n" for name in BIAS_POINTS)
            + "alter ven dc = 0\nalter iref dc = 0\necho BIAS OFF\nop\n" + "".join(f"print {name}\n" for name in BIAS_POINTS)
            + ".endc\n.end\n")
    return deck


def run_bias(corner, folder):
    log = spice.run(bias_deck(corner), folder, f"bias_{corner}", timeout=300)
    if log.count("BIAS OFF") != 1:
        raise spice.SimulationError("bias-off operating point missing from the log")
    on, off = (op_values(part, BIAS_POINTS) for part in log.split("BIAS OFF"))
    vdd = spice.CORNERS[corner]["vdd"]
    return {
        "bias_unit_n_ua": on["i(vunitn)"] * 1e6,
        "bias_unit_p_ua": on["i(vunitp)"] * 1e6,
        "bias_off_vbn": off["v(vbn)"],
        "bias_off_vbp_dac_below_vdd": vdd - off["v(vbp_dac)"],
        "bias_off_unit_n_ua": off["i(vunitn)"] * 1e6,
        "bias_off_unit_p_ua": off["i(vunitp)"] * 1e6,
    }


def op_values(log, names):
    values = {}
    for line in log.splitlines():
        name, _, rest = line.partition("=")
        name = name.strip().lower()
        if name in names and rest.split():
            values[name] = float(rest.split()[0])
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"operating point lacks {', '.join(missing)}")
    return values


def run_ac(corner, folder, load="auto"):
    deck, kind = ac_deck(corner, load)
    point = op_values(spice.run(deck, folder, f"ac_{corner}", timeout=600), AC_POINTS)
    deck, _ = calibration_deck(corner, load)
    cal = op_values(spice.run(deck, folder, f"calibration_{corner}", timeout=300), CAL_POINTS)
    freq, (gain,) = spice.read_table(Path(folder) / "ac_gain.txt", 1)
    figures = response_figures(freq, gain)
    figures.update({
        "output_cm": (point["v(outp)"] + point["v(outn)"]) / 2,
        "stage1_cm": point["v(xctle.midp)"],
        "vcm": point["v(vcm)"],
        "vbn": point["v(vbn)"],
        "ctle_current_ma": point["i(vctle)"] * 1e3,
        # the rest of the supply, the 20 uA reference included, is bias and vcm
        "bias_vcm_current_ma": (-point["i(vdd)"] - point["i(vctle)"] - point["i(vsampler)"]) * 1e3,
        "cal_output_diff": cal["v(outp)-v(outn)"],
        "cal_output_cm": cal["(v(outp)+v(outn))/2"],
        "cal_ctle_current_ma": cal["i(vctle)"] * 1e3,
    })
    return figures, kind


def calibration_common_mode(folder, corner=None):
    """Common mode at the sampler inputs with cal_en high, where offset calibration runs."""
    netlist = spice.netlist_text().lower()
    missing = [cell for cell in ("rx_term", "bias", "ctle_stage") if f".subckt {cell} " not in netlist]
    if missing:
        raise spice.SimulationError(f"the cells lack {', '.join(missing)}, so the calibration common mode cannot run")
    deck, _ = front_end(corner, ".control\nop\nprint v(outp) v(outn)\n.endc\n.end\n", load="capacitors",
                        calibration=True)
    log = spice.run(deck, folder, "calibration", timeout=300)
    point = op_values(log, ["v(outp)", "v(outn)"])
    return (point["v(outp)"] + point["v(outn)"]) / 2


def run_term(corner, folder):
    log = spice.run(term_deck(corner), folder, f"term_{corner}", timeout=300)
    point = op_values(log, ["-0.01/i(vpad)", "v(vcm)", "-2*imag(i(vpad))/(2*pi*500e6)"])
    return {"termination_ohm": point["-0.01/i(vpad)"],
            "term_pad_cap_ff": point["-2*imag(i(vpad))/(2*pi*500e6)"] * 1e15}


# EYE
def eye_deck(corner, bits, load="auto", swing=0.8, edge=50e-12):
    """PRBS from a 50 ohm transmitter, AC-coupled, through the channel into the front end.

    swing is the differential peak-to-peak into a matched 100 ohm load, so the EMF is twice it.
    """
    if not CHANNEL.exists():
        raise spice.SimulationError(f"{CHANNEL} is missing, so the eye bench cannot run")
    points = ["0 0"]
    level = 0.0
    for index, bit in enumerate(bits):
        target = swing if bit else -swing
        if target != level:
            if index:
                points.append(f"{index * UI:.6e} {level:g}")
            points.append(f"{index * UI + edge:.6e} {target:g}")
            level = target
    stop = len(bits) * UI
    source = ("vdata data 0 pwl(" + " ".join(points) + ")\n"
              "etxp txp 0 data 0 0.5\netxn txn 0 data 0 -0.5\n"
              "rtxp txp txop 50\nrtxn txn txon 50\n"
              "ccplp txop chp 100n\nccpln txon chn 100n\n"
              + CHANNEL.read_text() + "\n"
              + "xchannel chp chn padp padn channel\n")
    control = (".control\nset wr_singlescale\nset wr_vecnames=0\n"
               f"tran 5p {stop:.4e} 0 5p\n"
               "let diff = v(outp)-v(outn)\nlet pad = v(padp)-v(padn)\n"
               "wrdata eye.txt diff pad\n.endc\n.end\n")
    deck, kind = front_end(corner, source + control, load, clocked=True)
    return deck, kind


def run_eye(corner, folder, load="auto", settle=30):
    """One whole PRBS7 period after settle bits that charge the AC coupling and fill the channel."""
    deck, kind = eye_deck(corner, prbs7(settle + 127), load)
    spice.run(deck, folder, f"eye_{corner}", timeout=3600)
    time, (diff, pad) = spice.read_table(Path(folder) / "eye.txt", 2)
    time, diff, pad = drop_repeated_points(time, diff, pad)
    figures = eye_figures(time, diff, start=settle * UI)
    figures["pad_eye_height"] = eye_figures(time, pad, start=settle * UI)["eye_height"]
    return figures, kind


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end benches at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default="/tmp/rx_work/frontend")
    parser.add_argument("--eye", action="store_true", help="also run PRBS7 through bench/channel.spice")
    parser.add_argument("--load", default="auto", choices=["auto", "sampler", "capacitors"],
                        help="sampler inputs: the drawn sampler when netlisted (auto), or 15 fF a side")
    args = parser.parse_args(argv)
    folder = Path(args.folder) / args.corner
    try:
        figures, kind = run_ac(args.corner, folder, args.load)
        figures.update(run_term(args.corner, folder))
        figures.update(run_bias(args.corner, folder))
        if args.eye:
            eye, eye_kind = run_eye(args.corner, folder, args.load)
            figures.update(eye)
            kind += f"; eye load: {eye_kind}"
    except (spice.SimulationError, MeasureError) as error:
        print(f"front-end bench failed: {error}", file=sys.stderr)
        return 1
    print(f"* schematic, corner {args.corner}, AC load: {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
