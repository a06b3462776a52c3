import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar, nnls

from rx import spice

DECK = spice.ROOT / "bench" / "channel.spice"

# TRACE
# Each line of the pair is a 50 ohm stripline over its planes (odd mode of a loosely coupled
# pair), so the 100 ohm differential S21 equals the S21 of one line between 50 ohm ports.
IMPEDANCE = 50.0  # ohm at 1 GHz, lossless part
PERMITTIVITY = 4.0  # relative, at 1 GHz
LOSS_TANGENT = 0.02  # at 1 GHz
# Wideband Debye dielectric between 10^4 and 10^12 rad/s, so that loss and delay are causal
DEBYE_LOW = 4.0
DEBYE_HIGH = 12.0
WIDTH = 0.1e-3  # m
THICKNESS = 18e-6  # m, half-ounce copper
CONDUCTIVITY = 5.8e7  # S/m
PAD = 200e-15  # F on each line at each end
PORT = 50.0  # ohm, single-ended
TARGET_FREQUENCY = 500e6
TARGET_LOSS = 14.0  # dB
LIGHT = 299792458.0
MU0 = 4e-7 * np.pi

# FITTED LOSS
# Constant-resistance bridged-T sections carry the loss with the delay taken out, and an ideal
# T line behind them carries a short delay. Each section is two 50 ohm resistors in series, a
# bridge Z across them and its dual R0^2 / Z from their midpoint to ground, so it is 50 ohm at
# both ports at every frequency and passes 1 / (1 + Z / R0).
SECTIONS = 3
CELL_CORNERS = tuple(float(f"{c:.3g}") for c in np.logspace(5, 10, 10))
FIT_BAND = (1e5, 4e9)
FIT_POINTS = 600
INDUCTANCE_UNIT = 1e-9
# The line's own delay (about 21 ns) is not simulated: a pure delay changes nothing that a blind
# receiver sees, and each simulated ns costs the transistor lane about 5 CPU seconds.
DELAY = 1.0e-9


class ChannelError(RuntimeError):
    pass


# REFERENCE LINE
def permittivity(frequency):
    """Complex relative permittivity (eps' - j eps''), eps' and tan d as given at 1 GHz."""
    def shape(w):
        return np.log10((10 ** DEBYE_HIGH + 1j * w) / (10 ** DEBYE_LOW + 1j * w)) / (DEBYE_HIGH - DEBYE_LOW)
    at_1ghz = shape(2 * np.pi * 1e9)
    spread = -LOSS_TANGENT * PERMITTIVITY / at_1ghz.imag
    high = PERMITTIVITY - spread * at_1ghz.real
    return high + spread * shape(2 * np.pi * np.asarray(frequency, dtype=float))


def internal_impedance(frequency):
    """Strip carrying current on both faces: R_dc at low frequency, skin effect above."""
    frequency = np.asarray(frequency, dtype=float)
    depth = 1 / np.sqrt(np.pi * frequency * MU0 * CONDUCTIVITY)
    x = (1 + 1j) * THICKNESS / (2 * depth)
    return (1 + 1j) / (2 * WIDTH * CONDUCTIVITY * depth) / np.tanh(x)


def resistance_dc():
    return 1 / (CONDUCTIVITY * WIDTH * THICKNESS)


def per_metre(frequency):
    """Series Z and shunt Y per metre of the reference line."""
    frequency = np.asarray(frequency, dtype=float)
    jw = 2j * np.pi * frequency
    delay = np.sqrt(PERMITTIVITY) / LIGHT
    inductance = IMPEDANCE * delay
    capacitance = delay / IMPEDANCE
    return internal_impedance(frequency) + jw * inductance, jw * capacitance * permittivity(frequency) / PERMITTIVITY


def characteristic_impedance(frequency):
    z, y = per_metre(frequency)
    return np.sqrt(z / y)


def propagation(frequency):
    z, y = per_metre(frequency)
    return np.sqrt(z * y)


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


def _input_impedance(abcd, load=PORT):
    a, b, c, d = abcd
    return (a * load + b) / (c * load + d)


def _ideal_line(frequency, delay):
    angle = 2 * np.pi * np.asarray(frequency, dtype=float) * delay
    return (np.cos(angle) + 0j, 1j * IMPEDANCE * np.sin(angle), 1j * np.sin(angle) / IMPEDANCE, np.cos(angle) + 0j)


def reference_abcd(frequency, length, pads=True):
    """Pad, distributed line, pad."""
    frequency = np.asarray(frequency, dtype=float)
    gamma = propagation(frequency) * length
    z0 = characteristic_impedance(frequency)
    line = (np.cosh(gamma), z0 * np.sinh(gamma), np.sinh(gamma) / z0, np.cosh(gamma))
    pad = _shunt(2j * np.pi * frequency * PAD * pads)
    return _chain(_chain(pad, line), pad)


def s21_reference(frequency, length=None):
    return _s21(reference_abcd(frequency, length or design().length))


# SECTIONS
@dataclass
class Section:
    """Element values of one bridged-T section."""
    length: float  # m of reference line that the sections stand for
    delay_removed: float  # s
    inductance: float  # in the bridge, H
    cell_resistance: tuple  # parallel R-L cells in series in the bridge, ohm
    cell_inductance: tuple  # H
    cell_corner: tuple  # Hz

    def bridge(self, frequency):
        """Z = jwL + sum over cells of jwLk Rk / (Rk + jwLk)."""
        jw = 2j * np.pi * np.asarray(frequency, dtype=float)
        z = jw * self.inductance + 0j * jw
        for r, l in zip(self.cell_resistance, self.cell_inductance):
            z = z + jw * l * r / (r + jw * l)
        return z

    def shunt(self, frequency):
        """Admittance of the dual arm, Z / R0^2: a capacitor and series R-C branches."""
        return self.bridge(frequency) / PORT ** 2

    @property
    def capacitance(self):
        return self.inductance / PORT ** 2

    @property
    def branch_resistance(self):
        return tuple(PORT ** 2 / r for r in self.cell_resistance)

    @property
    def branch_capacitance(self):
        return tuple(l / PORT ** 2 for l in self.cell_inductance)


def section_abcd(frequency, values):
    """Bridged T from its Y parameters: the T of two R0 and the shunt arm, plus the bridge."""
    bridge = values.bridge(frequency)
    arm = 1 / values.shunt(frequency)
    z11, z12 = PORT + arm, arm
    det = z11 * z11 - z12 * z12
    y11 = z11 / det + 1 / bridge
    y12 = -z12 / det - 1 / bridge
    a = -y11 / y12
    return (a, -1 / y12, -(y11 * y11 - y12 * y12) / y12, a)


def channel_abcd(frequency, values=None, delay=DELAY, pads=True):
    """Pad, SECTIONS bridged-T sections, T line, pad."""
    values = values or design()
    frequency = np.asarray(frequency, dtype=float)
    pad = _shunt(2j * np.pi * frequency * PAD * pads + 0j)
    abcd = pad
    section = section_abcd(frequency, values)
    for _ in range(SECTIONS):
        abcd = _chain(abcd, section)
    return _chain(_chain(abcd, _ideal_line(frequency, delay)), pad)


def s21_model(frequency, values=None):
    return _s21(channel_abcd(frequency, values))


def port_impedances(frequency, values=None, pads=True):
    """Impedance looking into each end with the other end on 50 ohm."""
    a, b, c, d = channel_abcd(frequency, values, pads=pads)
    return (a * PORT + b) / (c * PORT + d), (d * PORT + b) / (c * PORT + a)


def _round(value):
    return float(f"{value:.6g}")


def _cells(frequency):
    jw = 2j * np.pi * frequency
    columns = [jw * INDUCTANCE_UNIT] + [(1j * frequency / c) / (1 + 1j * frequency / c) for c in CELL_CORNERS]
    return np.array(columns).T


def _fit(length, delay_removed):
    """Least-squares bridge values for the reference line's S21 with the delay out.

    The exponent A comes from the line's S21 between 50 ohm ports, not from gamma l, because
    below 10 MHz its |Z0| leaves 50 ohm and the mismatch adds loss. SECTIONS sections of
    1 / (1 + Z / R0) give exp(-A) for Z = R0 (exp(A / SECTIONS) - 1). The error is weighted by
    its effect on S21, so frequencies that the line has already lost weigh little.
    """
    frequency = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), FIT_POINTS)
    s21 = _s21(reference_abcd(frequency, length, pads=False)) * np.exp(2j * np.pi * frequency * delay_removed)
    exponent = -np.log(np.abs(s21)) - 1j * np.unwrap(np.angle(s21))
    target = PORT * (np.exp(exponent / SECTIONS) - 1)
    weight = np.abs(s21) / np.abs(PORT * np.exp(exponent / SECTIONS))
    matrix = _cells(frequency) * weight[:, None]
    goal = target * weight
    values, residual = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return values, residual


def _section(length):
    """Fit at the delay that leaves the smallest residual."""
    tau = length * np.sqrt(np.real(permittivity(1e12))) / LIGHT
    best = minimize_scalar(lambda extra: _fit(length, tau + extra * 1e-9)[1], bounds=(0.0, 1.5),
                           method="bounded", options={"xatol": 1e-3})
    delay_removed = tau + best.x * 1e-9
    values, _ = _fit(length, delay_removed)
    resistance = [_round(r) for r in values[1:]]
    return Section(
        length=length,
        delay_removed=delay_removed,
        inductance=_round(values[0] * INDUCTANCE_UNIT),
        cell_resistance=tuple(r for r in resistance if r > 0),
        cell_inductance=tuple(_round(r / (2 * np.pi * c)) for r, c in zip(resistance, CELL_CORNERS) if r > 0),
        cell_corner=tuple(c for r, c in zip(resistance, CELL_CORNERS) if r > 0),
    )


@functools.lru_cache(maxsize=1)
def design():
    """Sections whose loss is TARGET_LOSS at TARGET_FREQUENCY, for the length of line that gives it."""
    def error(length):
        return loss_db(s21_model(TARGET_FREQUENCY, _section(length))) - TARGET_LOSS
    length = brentq(error, 0.5, 10.0, xtol=1e-4)
    return _section(length)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# DECK
def count_elements(text, name="channel"):
    """Devices in subcircuit name with every instance expanded."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current].append(words)
    if name not in bodies:
        raise ChannelError(f"no subcircuit {name}")

    def count(cell):
        return sum(count(words[-1]) if words[0][0].lower() == "x" else 1 for words in bodies[cell])
    return count(name)


ELEMENTS_BEFORE = 2598  # the 56-section ladder this one replaced


def deck_text(values=None):
    values = values or design()
    body = [".subckt channel inp inn outp outn"]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        body.append(f"* LINE {side.upper()}")
        body.append(f"Cpad{side}1 {start} 0 {PAD:g}")
        for index in range(SECTIONS):
            left = start if index == 0 else f"{side}{index}"
            body.append(f"X{side}{index + 1} {left} {side}{index + 1} channel_section")
        body.append(f"T{side} {side}{SECTIONS} 0 {end} 0 z0={IMPEDANCE:g} td={DELAY:g} rel=10")
        body.append(f"Cpad{side}2 {end} 0 {PAD:g}")
    body += [".ends channel", "", "* SECTION", ".subckt channel_section a b",
             f"Rleft a m {PORT:g}", f"Rright m b {PORT:g}", "* bridge",
             f"Lbridge a c1 {values.inductance:g}"]
    cells = len(values.cell_resistance)
    for index, (r, l) in enumerate(zip(values.cell_resistance, values.cell_inductance)):
        right = "b" if index == cells - 1 else f"c{index + 2}"
        body += [f"Rcell{index + 1} c{index + 1} {right} {r:g}", f"Lcell{index + 1} c{index + 1} {right} {l:g}"]
    body += ["* dual arm", f"Carm m 0 {_round(values.capacitance):g}"]
    for index, (r, c) in enumerate(zip(values.branch_resistance, values.branch_capacitance)):
        body += [f"Rarm{index + 1} m d{index + 1} {_round(r):g}", f"Carm{index + 1} d{index + 1} 0 {_round(c):g}"]
    body.append(".ends channel_section")
    count = count_elements("\n".join(body))
    z0 = np.abs(characteristic_impedance(np.array([10e6, 2e9])))
    header = [
        "* channel: differential board trace, fitted loss and a T line",
        "* Written by python3 -m rx.model.channel --write bench/channel.spice; edit rx/model/channel.py, not this file.",
        "*",
        f"* Each line stands for {values.length:.3f} m of {IMPEDANCE:g} ohm stripline, {WIDTH * 1e3:g} mm wide"
        f" in {THICKNESS * 1e6:g} um copper,",
        f"* eps {PERMITTIVITY:g} and tan d {LOSS_TANGENT:g} at 1 GHz (wideband Debye), |Z0| {z0[0]:.1f} ohm"
        f" at 10 MHz and {z0[1]:.1f} ohm at 2 GHz,",
        f"* {PAD * 1e15:g} fF of pad at each end: {TARGET_LOSS:g} dB at {TARGET_FREQUENCY / 1e6:g} MHz"
        " between 50 ohm ports (100 ohm differential).",
        f"* The line's delay of {values.delay_removed * 1e9:.2f} ns is taken out. {SECTIONS} constant-resistance"
        " bridged-T sections carry the loss,",
        "* their bridges parallel R-L cells at " + ", ".join(f"{c / 1e6:.3g}" for c in values.cell_corner)
        + f" MHz, and a T line of {DELAY * 1e9:g} ns follows.",
        f"* The sections have no DC resistance (the trace has {resistance_dc() * values.length:.1f} ohm) and no DC"
        " path to ground.",
        f"* {count} elements; the 56-section ladder before had {ELEMENTS_BEFORE}.",
        "",
    ]
    return "\n".join(header + body) + "\n"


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


def s21_ngspice(folder, step=10e6, stop=20e9, impedance=False):
    """Differential S21 from an ngspice .ac run, on a linear grid from 0 (the .op point) to stop.

    With impedance, also the differential input impedance at inp, inn (pads included)."""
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
        # half the differential input impedance, one line's
        "let zin = 50*(v(inp)-v(inn))/(v(sp)-v(inp)-v(sn)+v(inn))",
        "wrdata s21.txt s21 zin",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "s21", timeout=600)
    values = spice.measures(log)
    if "s21dc" not in values:
        raise ChannelError(f"{folder}: no DC point in the s21 log")
    frequency, (real, imag, zin_real, zin_imag) = spice.read_table(Path(folder) / "s21.txt", 4)
    expected = step * np.arange(1, count + 1)
    if len(frequency) != count or not np.allclose(frequency, expected, rtol=1e-6):
        raise ChannelError(f"{folder}: s21.txt holds {len(frequency)} points, expected {count}")
    frequency = np.concatenate([[0.0], frequency])
    s21 = np.concatenate([[values["s21dc"]], real + 1j * imag])
    if impedance:
        return frequency, s21, np.concatenate([[np.nan], zin_real + 1j * zin_imag])
    return frequency, s21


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
    reference = s21_reference(frequency[1:])
    at = np.argmin(np.abs(frequency - TARGET_FREQUENCY))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e9, -loss_db(s21[1:]), label="fitted deck, ngspice .ac")
    axes.semilogx(frequency[1:] / 1e9, -loss_db(reference), "--", label=f"{design().length:.2f} m line")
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
    parser = argparse.ArgumentParser(prog="python3 -m rx.model.channel")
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
