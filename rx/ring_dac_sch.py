from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DESIGN
# The starving DAC, every current a mirror of the 10 uA reference on port iref (vbp_dac, the bias
# cell's pfet diode):
#
# - Band: 36 nfet units of 278 nA in the diode nr. Band current I_B = base(s) + j x step(s) with
#   s = band[3:2] and j = band[1:0], a four-slope ladder that tracks a geometric one:
#   base = 168, 210, 260, 323 units and step = 10, 12, 15, 19 units, so I_B runs 46.7 to 105.6 uA
#   (2.26:1, 120.6 uA with fine 511) with every band step at most 6.1 % of current (5.5 % of
#   frequency where the ring is most linear, ff at the lowest codes).
#   Product terms (band[0] with band[2], ...) are series switches.
# - Fine: proportional to I_B. The pfet diode pb (28 units) copies I_B to the output and I_B/14 to
#   the fine reference nf (32 nfet units), so a fine unit carries I_B/448. The fine units sum into the
#   pfet diode pf (8 units), one unit of which adds 1/8 of that to the output: the LSB is I_B/3584,
#   279 ppm of current (fine 511 adds 14.3 %). fine[4:0] are binary (1 to 16 units); fine[8:5] are
#   unary, 15 segments of 32 units decoded by series-parallel switches (rows fine[8:7], columns
#   fine[6:5]), so a carry of fine[4:0] changes 63 units at most and the upper carries are single
#   segments.
# - Steering: every unit conducts all the time through a cascode. At the cascode's drain an nfet
#   network gated by the code bits sends the current to the summing diode (pb or pf) while the unit is
#   on, and a pfet network gated by the same bits sends it to a dump diode of the summing diode's size
#   while it is off. A code change then moves no gate or source node that a unit hangs on, and the
#   cascode drain moves only between two nodes near one level.
# - The switches are low-threshold devices, and the pfet network decodes the complement, so no
#   inverter is needed. The nfets conduct above about 1.15 V of gate and the pfets below about 0.3 V,
#   so both paths are off for a few tens of ps of each 100 ps edge: the path breaks before the new
#   one is made, and the cascode drain carries the unit's current meanwhile. Inverters would give
#   make-before-break, but they made the operating-point sweep ten times slower.
# - Output: the nfet diode vbn (one ring starve nfet) takes I_B + I_F, and a mirror of it loads the
#   pfet diode vbp (one ring starve pfet).

SYMBOLS = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"

# UNITS
BAND_UNIT = (0.5, 4.0)       # W, L of the band ladder unit and of the diode nr
FINE_UNIT = (0.42, 16.0)     # W, L of a fine unit and of the reference nf
CASCODE_L = 0.5
MIRROR = (2, 0.5)            # W, L a unit of pb, pf and their dumps: short, so that pb and pf settle in about 1 ns
COPY = (2.03, 0.5)           # W, L a unit of their copies, a little wider for the cascode's drop
COPY_CASCODE = (2, 0.35)     # lvt pfet, its shortest
VBN_CAPS = 20                # 16 pF on vbn, about 30 ns with the diode
STEER_ON = (0.42, 0.18)      # W, L of a steering nfet (L=0.15 stalls operating points at ff, -40 C)
STEER_OFF = (0.42, 0.35)     # W, L of a steering pfet, the lvt pfet's shortest
# 36 units put 500 MHz in band 9 or 10 at ss with both lanes' clock buffers on the drawn ring
NR_UNITS = 36
BAND_UNIT_UA = 10 / NR_UNITS
BASE = [168, 210, 260, 323]
STEP = [10, 12, 15, 19]
PB_UNITS = 28
NF_FEED = 8
NF_UNITS = 128
PF_UNITS = 32
PF_COPY = 4
SEGMENT = 32


def cascode_width(units, unit_ua):
    """A cascode about 0.1 V over threshold at its current, no narrower than the kit allows."""
    return max(0.42, round(units * unit_ua * 0.25, 2))


def band_terms():
    """(units, switch bits) of the band ladder: base and step split into product terms."""
    f0, f1, f2 = BASE[0], BASE[1] - BASE[0], BASE[2] - BASE[0]
    f3 = BASE[3] - BASE[2] - BASE[1] + BASE[0]
    s0, s1, s2 = STEP[0], STEP[1] - STEP[0], STEP[2] - STEP[0]
    s3 = STEP[3] - STEP[2] - STEP[1] + STEP[0]
    terms = [(f0, []), (f1, ["band[2]"]), (f2, ["band[3]"]), (f3, ["band[2]", "band[3]"])]
    for bit, weight in (("band[0]", 1), ("band[1]", 2)):
        terms += [(weight * s0, [bit]), (weight * s1, [bit, "band[2]"]), (weight * s2, [bit, "band[3]"]),
                  (weight * s3, [bit, "band[2]", "band[3]"])]
    return [(units, bits) for units, bits in terms if units > 0]


def band_units(band):
    """Units of 278 nA in the band current at one band code, from the terms."""
    bits = {f"band[{k}]": band >> k & 1 for k in range(4)}
    return sum(units for units, need in band_terms() if all(bits[b] for b in need))


def segment_on(r, c, code):
    """Segment (r, c) of the unary part at fine[8:5] = code: on when row > r, or row == r and column >= c."""
    row, column = code >> 2, code & 3
    return row > r or (row == r and column >= c)


SEGMENT_BITS = ["fine[5]", "fine[6]", "fine[7]", "fine[8]"]


def segment_networks(r, c):
    """(summing branches, dump branches) of segment (r, c): each branch a list of bits in series.

    A summing branch conducts when all its bits are set, a dump branch when all its bits are clear.
    Both are the prime implicants of the decode, so exactly one side conducts at every code."""
    def minimal(value):
        found = []
        for size in range(0, 5):
            for mask in range(16):
                if bin(mask).count("1") != size or any(m & mask == m for m in found):
                    continue
                codes = [code for code in range(16)
                         if all((code >> k & 1) == value for k in range(4) if mask >> k & 1)]
                if all(segment_on(r, c, code) == bool(value) for code in codes):
                    found.append(mask)
        return [[SEGMENT_BITS[k] for k in range(3, -1, -1) if mask >> k & 1] for mask in found]
    return minimal(1), minimal(0)


def segments():
    """(r, c) of the 15 unary segments, k = 4 r + c."""
    return [(r, c) for r in range(4) for c in range(4) if (r, c) != (0, 0)]


def devices():
    """(name, kind, W, L, mult, drain, gate, source, body, note) of every device.

    kind is n, p, nl or pl (low threshold) or c (a MIM capacitor: W and L its sides, drain and source
    its plates, mult its count)."""
    rows = []

    def add(kind, size, mult, d, g, s, note=""):
        w, l = size
        body = {"n": "vss", "nl": "vss", "p": "vdd", "pl": "vdd", "c": ""}[kind]
        prefix = "C" if kind == "c" else "M"
        rows.append((f"{prefix}{len(rows) + 1}", kind, w, l, mult, d, g, s, body, note))

    def branch(kind, size, bits, top, bottom, tag):
        """Series switches, one a bit, from top to bottom, gated by the bits."""
        for j, bit in enumerate(bits):
            upper = top if j == 0 else f"{tag}_{j}"
            lower = bottom if j + 1 == len(bits) else f"{tag}_{j + 1}"
            add(kind, size, 1, upper if kind == "nl" else lower, bit, lower if kind == "nl" else upper)

    def steer(node, on_branches, off_branches, summing, units, unit_ua, tag):
        """nfet branches to the summing diode while on, pfet branches to its dump while off."""
        for k, bits in enumerate(on_branches):
            branch("nl", STEER_ON, bits, summing, node, f"{tag}s{k}")
        for k, bits in enumerate(off_branches):
            width = max(STEER_OFF[0], round(units * unit_ua * len(bits), 2))
            branch("pl", (width, STEER_OFF[1]), bits, summing + "_dump", node, f"{tag}d{k}")

    # REFERENCE
    add("p", (4.35, 0.5), 1, "nr_top", "iref", "vdd", "copies the bias unit, 10 uA, a little wider for its cascode's drop")
    add("pl", (8, 0.5), 1, "nr", "iref", "nr_top", "lvt cascode on the same gate holds M1's drain off vdd")
    add("n", BAND_UNIT, NR_UNITS, "nr_low", "nr", "vss", f"{NR_UNITS} units of {10000 / NR_UNITS:.0f} nA")
    add("n", (cascode_width(NR_UNITS, BAND_UNIT_UA), CASCODE_L), 1, "nr", "vcas_band", "nr_low", "cascoded as the units are, so their drains match")
    add("c", (20, 20), 2, "nr", "", "vss", "1.6 pF holds the band units' gates")
    add("p", (4, 0.5), 1, "vcas_band", "iref", "vdd", "10 uA for the band cascode bias")
    add("n", (1, 2), 1, "vcas_band", "vcas_band", "vss", "about 1 V, the band units' drains near 0.35 V")
    add("c", (20, 20), 1, "vcas_band", "", "vss", "0.8 pF holds the cascode gates")
    add("p", (4, 0.5), 1, "vcas_fine", "iref", "vdd", "10 uA for the fine cascode bias")
    add("n", (0.42, 2), 1, "vcas_fine", "vcas_fine", "vss", "about 1.2 V: the fine units run 0.3 to 0.45 V over threshold")
    add("c", (20, 20), 1, "vcas_fine", "", "vss")
    # BAND
    for index, (units, bits) in enumerate(band_terms()):
        unit, node = f"bu{index}", f"bc{index}"
        add("n", BAND_UNIT, units, unit, "nr", "vss",
            f"band term {units} units" + (" when " + " and ".join(bits) if bits else ", always on"))
        add("n", (cascode_width(units, BAND_UNIT_UA), CASCODE_L), 1, "pb" if not bits else node, "vcas_band", unit)
        if bits:
            steer(node, [bits], [[bit] for bit in bits], "pb", units, BAND_UNIT_UA, f"b{index}")
    add("p", MIRROR, PB_UNITS, "pb", "pb", "vdd", f"band diode, {PB_UNITS} units")
    add("p", MIRROR, PB_UNITS, "pb_dump", "pb_dump", "vdd", "band dump, pb's size, so near pb's level")
    add("p", COPY, PB_UNITS, "pb_copy", "pb", "vdd", "I_B to the output")
    add("pl", COPY_CASCODE, PB_UNITS, "vbn", "pb", "pb_copy", "lvt cascode on pb keeps the copy's drain off vbn")
    add("p", MIRROR, NF_FEED, "nf", "pb", "vdd", f"I_B/{PB_UNITS * NF_UNITS // NF_FEED // NF_UNITS} to the fine reference")
    add("n", FINE_UNIT, NF_UNITS, "nf_low", "nf", "vss", f"fine reference, a unit carries I_B/{PB_UNITS // NF_FEED * NF_UNITS}")
    add("n", (cascode_width(NF_UNITS, 0.15), CASCODE_L), 1, "nf", "vcas_fine", "nf_low")
    # FINE, BINARY
    for k in range(5):
        units = 1 << k
        add("n", FINE_UNIT, units, f"fu{k}", "nf", "vss", f"fine[{k}], {units} units")
        add("n", (cascode_width(units, 0.15), CASCODE_L), 1, f"fc{k}", "vcas_fine", f"fu{k}")
        steer(f"fc{k}", [[f"fine[{k}]"]], [[f"fine[{k}]"]], "pf", units, 0.15, f"f{k}")
    # FINE, UNARY
    for r, c in segments():
        unit, node = f"su{r}{c}", f"sc{r}{c}"
        add("n", FINE_UNIT, SEGMENT, unit, "nf", "vss", f"segment {4 * r + c}, {SEGMENT} units")
        add("n", (cascode_width(SEGMENT, 0.15), CASCODE_L), 1, node, "vcas_fine", unit)
        on, off = segment_networks(r, c)
        steer(node, on, off, "pf", SEGMENT, 0.15, f"s{r}{c}")
    add("p", MIRROR, PF_UNITS, "pf", "pf", "vdd", f"fine sum, {PF_UNITS} units")
    add("p", MIRROR, PF_UNITS, "pf_dump", "pf_dump", "vdd", "fine dump, pf's size, so near pf's level")
    add("p", COPY, PF_COPY, "pf_copy", "pf", "vdd", f"1/{PF_UNITS // PF_COPY} of the fine sum to the output")
    add("pl", COPY_CASCODE, PF_COPY, "vbn", "pf", "pf_copy", "lvt cascode, as on the band copy")
    add("c", (20, 20), VBN_CAPS, "vbn", "", "vss", "16 pF: pb and pf settle at different speeds after a band move")
    # OUTPUT
    add("n", (4, 0.35), 1, "vbn", "vbn", "vss", "one ring starve nfet; the control current")
    add("n", (4.6, 0.35), 1, "vbp_copy", "vbn", "vss", "a little wider for its cascode's drop")
    add("nl", (16, 0.35), 1, "vbp", "vbn", "vbp_copy", "lvt cascode on vbn keeps the copy's drain off vbp")
    add("p", (8, 0.35), 1, "vbp", "vbp", "vdd", "one ring starve pfet")
    return rows


def _control_device():
    for row in devices():
        if row[5] == "vbn" and row[6] == "vbn":
            return row[0]
    raise RuntimeError("no vbn diode")


# The output nfet diode (vbn), whose drain current is the ring's control current.
CONTROL_DEVICE = _control_device()

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
ATTRS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}')


def schematic():
    lines = [HEADER.rstrip("\n")]
    pin = 0
    for index, (name, kind, w, l, mult, d, g, s, body, note) in enumerate(devices()):
        x, y = 400 * (index % 12), 300 * (index // 12)
        if kind == "c":
            lines.append(f"C {{{MIM}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w:g} L={l:g} MF={mult} spiceprefix=X}}")
            for py, label in ((y - 30, d), (y + 30, s)):
                pin += 1
                lines.append(f"C {{lab_pin.sym}} {x} {py} 0 0 {{name=l{pin} lab={label}}}")
        else:
            model = SYMBOLS[kind]
            sym = f"sky130_fd_pr/{model}.sym"
            top, bottom = (d, s) if kind.startswith("n") else (s, d)
            lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} L={l:g} W={w:g} nf=1 mult={mult}")
            lines.append(ATTRS.format(model=model))
            for px, py, flip, label in ((x - 20, y, 0, g), (x + 20, y - 30, 1, top), (x + 20, y + 30, 1, bottom),
                                        (x + 20, y, 1, body)):
                pin += 1
                lines.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{pin} lab={label}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.15 0.15 {{}}")
    ports = [("ipin", "band[3:0]"), ("ipin", "fine[8:0]"), ("ipin", "iref"), ("opin", "vbp"), ("opin", "vbn"),
             ("iopin", "vdd"), ("iopin", "vss")]
    for k, (kind, label) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {20 + 20 * k} 0 0 {{name=p{k + 1} lab={label}}}")
    lines.append("T {iref is the gate of the bias cell's pfet diode (vbp_dac). Generated by python3 -m rx.ring_dac_sch, which holds the reasons for the sizes: edit that, not this file.} "
                 "-400 -60 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = ROOT / "xschem" / "ring_dac.sch"
    path.write_text(schematic())
    rows = devices()
    print(f"{path}: {len(rows)} devices, control current in {CONTROL_DEVICE}")
    for band in range(16):
        print(band, band_units(band), f"{band_units(band) * 10 / NR_UNITS:.2f} uA")
