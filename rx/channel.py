import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

from rx import spice

DECK = spice.ROOT / "bench" / "channel.spice"

# PER-UNIT-LENGTH LINE
# Each line of the pair is a 50 ohm line over ground (odd mode of a loosely coupled pair),
# so the 100 ohm differential S21 equals the S21 of one line between 50 ohm ports.
LENGTH = 0.20  # m
SECTIONS = 56
INDUCTANCE = 330e-9  # H/m, external, at high frequency
CAPACITANCE = 132e-12  # F/m at 1 GHz
RESISTANCE_DC = 20.0  # ohm/m
LOSS_TANGENT = 0.02
PAD = 200e-15  # F on each line at each end
PORT = 50.0  # ohm, single-ended
TARGET_FREQUENCY = 500e6
TARGET_LOSS = 14.0  # dB

# Corner frequencies of the skin cells (parallel R-L) and dielectric branches (series R-C)
SKIN_CORNERS = (4e6, 30e6, 200e6, 1.4e9, 10e9, 70e9)
DIELECTRIC_CORNERS = (25e6, 200e6, 1.6e9, 13e9)
FIT_BAND = (5e6, 6e9)


class ChannelError(RuntimeError):
    pass


@dataclass
class Section:
    """Element values of one ladder section of one line."""
    resistance: float
    inductance: float
    skin_resistance: tuple
    skin_inductance: tuple
    capacitance: float
    dielectric_resistance: tuple
    dielectric_capacitance: tuple

    def series(self, frequency):
        """Z = R + jwL + sum over cells of jwLk Rk / (Rk + jwLk)."""
        jw = 2j * np.pi * np.asarray(frequency, dtype=float)
        z = self.resistance + jw * self.inductance
        for r, l in zip(self.skin_resistance, self.skin_inductance):
            z = z + jw * l * r / (r + jw * l)
        return z

    def shunt(self, frequency):
        """Y = jwC + sum over branches of jwCj / (1 + jwRjCj)."""
        jw = 2j * np.pi * np.asarray(frequency, dtype=float)
        y = jw * self.capacitance
        for r, c in zip(self.dielectric_resistance, self.dielectric_capacitance):
            y = y + jw * c / (1 + jw * r * c)
        return y


# FIT OF THE LOSS BRANCHES
def _fit_frequencies():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def skin_weights():
    """Cell resistances (per unit of the skin coefficient) fitting sqrt(f) (1 + j)."""
    frequency = _fit_frequencies()
    cells = np.array([(1j * frequency / corner) / (1 + 1j * frequency / corner)
                      for corner in SKIN_CORNERS]).T
    scale = np.sqrt(2 * frequency)
    target = np.sqrt(frequency) * (1 + 1j) / scale
    matrix = cells / scale[:, None]
    weights, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]))
    return weights


def dielectric_weights():
    """Branch conductances (per unit of 2 pi C tan d) fitting G = w C tan d."""
    frequency = _fit_frequencies()
    branches = np.array([(frequency / corner) ** 2 / (1 + (frequency / corner) ** 2)
                         for corner in DIELECTRIC_CORNERS]).T
    weights, _ = nnls(branches / frequency[:, None], np.ones_like(frequency))
    return weights


def _round(value):
    return float(f"{value:.6g}")


def section(skin_coefficient):
    """One section from the per-unit-length values; skin_coefficient in ohm/m/sqrt(Hz)."""
    dx = LENGTH / SECTIONS
    skin_r = [skin_coefficient * w for w in skin_weights()]
    skin_l = [r / (2 * np.pi * corner) for r, corner in zip(skin_r, SKIN_CORNERS)]
    g = [2 * np.pi * CAPACITANCE * LOSS_TANGENT * w for w in dielectric_weights()]
    diel_c = [gj / (2 * np.pi * corner) for gj, corner in zip(g, DIELECTRIC_CORNERS)]
    # The branches add capacitance below their corners, so the plain C is set for 132 pF/m at 1 GHz.
    extra = sum(c / (1 + (1e9 / corner) ** 2) for c, corner in zip(diel_c, DIELECTRIC_CORNERS))
    return Section(
        resistance=_round(RESISTANCE_DC * dx),
        inductance=_round(INDUCTANCE * dx),
        skin_resistance=tuple(_round(r * dx) for r in skin_r),
        skin_inductance=tuple(_round(l * dx) for l in skin_l),
        capacitance=_round((CAPACITANCE - extra) * dx),
        dielectric_resistance=tuple(_round(1 / (gj * dx)) for gj in g),
        dielectric_capacitance=tuple(_round(c * dx) for c in diel_c),
    )


# ABCD CASCADE
def _chain(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)


def _series(z):
    return (np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))


def _shunt(y):
    return (np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def _s21(abcd, port=PORT):
    a, b, c, d = abcd
    return 2 / (a + b / port + c * port + d)


def ladder_abcd(frequency, values):
    """Pad, half shunt, then (series, shunt) sections, the last shunt halved, pad."""
    frequency = np.asarray(frequency, dtype=float)
    z = values.series(frequency)
    y = values.shunt(frequency)
    jw = 2j * np.pi * frequency
    abcd = _shunt(jw * PAD + y / 2)
    for index in range(SECTIONS):
        abcd = _chain(abcd, _series(z))
        tail = y / 2 + jw * PAD if index == SECTIONS - 1 else y
        abcd = _chain(abcd, _shunt(tail))
    return abcd


def line_abcd(frequency, values):
    """Distributed line with the same per-unit-length Z and Y, for the ladder's accuracy."""
    frequency = np.asarray(frequency, dtype=float)
    z = values.series(frequency) * SECTIONS
    y = values.shunt(frequency) * SECTIONS
    gamma = np.sqrt(z * y)
    impedance = np.sqrt(z / y)
    line = (np.cosh(gamma), impedance * np.sinh(gamma), np.sinh(gamma) / impedance, np.cosh(gamma))
    jw = 2j * np.pi * frequency
    return _chain(_chain(_shunt(jw * PAD), line), _shunt(jw * PAD))


def s21_model(frequency, values=None):
    return _s21(ladder_abcd(frequency, values or design()))


def s21_line(frequency, values=None):
    return _s21(line_abcd(frequency, values or design()))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def skin_coefficient():
    """Skin coefficient that gives the target loss at 500 MHz."""
    def error(k):
        return loss_db(_s21(ladder_abcd(TARGET_FREQUENCY, section(k)))) - TARGET_LOSS
    return _round(brentq(error, 1e-4, 0.2, xtol=1e-9))


def design():
    return section(skin_coefficient())


# DECK
def deck_text(values=None):
    values = values or design()
    k = skin_coefficient()
    z0 = np.sqrt(INDUCTANCE / CAPACITANCE)
    delay = np.sqrt(INDUCTANCE * CAPACITANCE) * LENGTH
    lines = [
        "* channel: differential board trace, RLGC ladder",
        "* Written by python3 -m rx.channel --write bench/channel.spice; edit rx/channel.py, not this file.",
        "*",
        f"* Each line: {LENGTH * 100:g} cm, {SECTIONS} sections, 50 ohm over ground, {PAD * 1e15:g} fF pad at each end.",
        "* Per unit length:",
        f"*   L = {INDUCTANCE * 1e9:g} nH/m external, C = {CAPACITANCE * 1e12:g} pF/m at 1 GHz"
        f" (Z0 {z0:.1f} ohm, delay {delay * 1e9:.2f} ns)",
        f"*   R = {RESISTANCE_DC:g} ohm/m + {k:g} ohm/m/sqrt(Hz) x sqrt(f) (1 + j)",
        f"*   G = 2 pi f C tan d, tan d = {LOSS_TANGENT:g}",
        f"*   loss {TARGET_LOSS:g} dB at {TARGET_FREQUENCY / 1e6:g} MHz between 50 ohm ports (100 ohm differential)",
        "* The series loss is far above that of a plain FR4 stripline of this length. The 14 dB of a",
        "* longer trace is put into 20 cm so that the ladder stays short; the dielectric keeps FR4's tan d.",
        "* Skin cells (parallel R-L) at " + ", ".join(f"{c / 1e6:g}" for c in SKIN_CORNERS) + " MHz.",
        "* Dielectric branches (series R-C) at " + ", ".join(f"{c / 1e6:g}" for c in DIELECTRIC_CORNERS)
        + " MHz.",
        "",
        ".subckt channel inp inn outp outn",
    ]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append(f"* LINE {side.upper()}")
        lines.append(f"Cpad{side}1 {start} 0 {PAD:g}")
        lines.append(f"X{side}h0 {start} channel_shunt_half")
        for index in range(SECTIONS):
            left = start if index == 0 else f"{side}{index}"
            right = end if index == SECTIONS - 1 else f"{side}{index + 1}"
            lines.append(f"X{side}s{index + 1} {left} {right} channel_series")
            if index < SECTIONS - 1:
                lines.append(f"X{side}y{index + 1} {right} channel_shunt")
        lines.append(f"X{side}h1 {end} channel_shunt_half")
        lines.append(f"Cpad{side}2 {end} 0 {PAD:g}")
    lines += [".ends channel", "", "* SECTION", ".subckt channel_series a b",
              f"Rdc a m0 {values.resistance:g}", f"Lext m0 m1 {values.inductance:g}"]
    cells = len(values.skin_resistance)
    for index, (r, l) in enumerate(zip(values.skin_resistance, values.skin_inductance)):
        right = "b" if index == cells - 1 else f"m{index + 2}"
        lines += [f"Rskin{index + 1} m{index + 1} {right} {r:g}", f"Lskin{index + 1} m{index + 1} {right} {l:g}"]
    lines.append(".ends channel_series")
    for name, share in (("channel_shunt", 1.0), ("channel_shunt_half", 0.5)):
        lines += ["", f".subckt {name} a", f"Cline a 0 {_round(values.capacitance * share):g}"]
        for index, (r, c) in enumerate(zip(values.dielectric_resistance, values.dielectric_capacitance)):
            lines += [f"Rdiel{index + 1} a d{index + 1} {_round(r / share):g}",
                      f"Cdiel{index + 1} d{index + 1} 0 {_round(c * share):g}"]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# NGSPICE BENCHES
def _ports_text(source_p, source_n):
    return "\n".join([
        f".include {DECK}",
        source_p,
        source_n,
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xchannel inp inn outp outn channel",
        "Rlp outp 0 50",
        "Rln outn 0 50",
    ])


def s21_ngspice(folder, step=10e6, stop=20e9):
    """Differential S21 from an ngspice .ac run, on a linear grid from 0 (the .op point) to stop."""
    count = int(round(stop / step))
    deck = "\n".join([
        "channel s21",
        _ports_text("Vp sp 0 dc 0.5 ac 0.5", "Vn sn 0 dc -0.5 ac -0.5"),
        ".control",
        "set wr_singlescale",
        "op",
        "let s21dc = 2*(v(outp)-v(outn))",
        "print s21dc",
        f"ac lin {count} {step:g} {stop:g}",
        "let s21 = 2*(v(outp)-v(outn))",
        "wrdata s21.txt s21",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "s21", timeout=600)
    values = spice.measures(log)
    if "s21dc" not in values:
        raise ChannelError(f"{folder}: no DC point in the s21 log")
    frequency, (real, imag) = spice.read_table(Path(folder) / "s21.txt", 2)
    expected = step * np.arange(1, count + 1)
    if len(frequency) != count or not np.allclose(frequency, expected, rtol=1e-6):
        raise ChannelError(f"{folder}: s21.txt holds {len(frequency)} points, expected {count}")
    return np.concatenate([[0.0], frequency]), np.concatenate([[values["s21dc"]], real + 1j * imag])


def pulse_spectrum(frequency, width=1e-9, edge=20e-12, start=1e-9):
    """Spectrum of the PULSE source below: width at 50%, linear edges."""
    centre = start + (edge + width) / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_s21(frequency, s21, time, width=1e-9, edge=20e-12, start=1e-9, oversample=8):
    """Pulse response by inverse FFT of S21, normalised to the incident wave."""
    frequency = np.asarray(frequency)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step):
        raise ChannelError("S21 must be on a linear grid starting at 0 Hz")
    spectrum = s21 * pulse_spectrum(frequency, width, edge, start)
    points = 2 * (len(frequency) - 1) * oversample
    wave = np.fft.irfft(spectrum, n=points) * points * step
    grid = np.arange(points) / (points * step)
    return np.interp(time, grid, wave)


def pulse_ngspice(folder, width=1e-9, edge=20e-12, start=1e-9, stop=40e-9, step=2e-12):
    """Pulse response from an ngspice transient, normalised to the incident wave.

    The sources give 2 V of differential EMF, a 1 V incident wave into the 100 ohm load.
    """
    plateau = width - edge
    deck = "\n".join([
        "channel pulse",
        _ports_text(f"Vp sp 0 PULSE(0 1 {start:g} {edge:g} {edge:g} {plateau:g} 1)",
                    f"Vn sn 0 PULSE(0 -1 {start:g} {edge:g} {edge:g} {plateau:g} 1)"),
        ".control",
        "set wr_singlescale",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let out = v(outp)-v(outn)",
        "wrdata pulse.txt out",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "pulse", timeout=600)
    time, (out,) = spice.read_table(Path(folder) / "pulse.txt", 1)
    if time[-1] < stop * 0.999:
        raise ChannelError(f"{folder}: transient stopped at {time[-1]:g} s of {stop:g} s")
    return time, out


# PLOT
def plot(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, s21 = s21_ngspice(folder, step=10e6, stop=3e9)
    model = s21_model(frequency[1:])
    at = np.argmin(np.abs(frequency - TARGET_FREQUENCY))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e9, -loss_db(s21[1:]), label="ngspice .ac")
    axes.semilogx(frequency[1:] / 1e9, -loss_db(model), "--", label="ABCD cascade")
    axes.plot(frequency[at] / 1e9, -loss_db(s21[at]), "o", color="black")
    axes.annotate(f"{-loss_db(s21[at]):.2f} dB at 500 MHz", (frequency[at] / 1e9, -loss_db(s21[at])),
                  textcoords="offset points", xytext=(-150, -8))
    axes.set_xlim(0.01, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    return -loss_db(s21[at])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rx.channel")
    parser.add_argument("--write", metavar="DECK", help="write the channel subcircuit")
    parser.add_argument("--plot", metavar="PNG", help="plot |S21| from an ngspice .ac run")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "channel"), help="run folder")
    args = parser.parse_args(argv)
    if not args.write and not args.plot:
        parser.error("nothing to do: give --write or --plot")
    try:
        if args.write:
            Path(args.write).write_text(deck_text())
        if args.plot:
            value = plot(args.plot, args.folder)
            print(f"s21_500mhz = {value:.3f}")
    except (spice.SimulationError, ChannelError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
