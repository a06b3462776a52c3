from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DESIGN
# The starving DAC, every current a mirror of the 10 uA reference on port iref (vbp_dac, the bias
# cell's pfet diode):
#
# - Band: 45 nfet units of 222 nA in the diode nr. Band current I_B = base(s) + j x step(s) with
#   s = band[3:2] and j = band[1:0], a four-slope ladder that tracks a geometric one:
#   base = 168, 210, 260, 323 units and step = 10, 12, 15, 19 units, so I_B runs 37.3 to 84.4 uA
#   (2.26:1, 96.5 uA with fine 511) with every band step at most 6.1 % of current (5.5 % of
#   frequency where the ring is most linear, ff at the lowest codes).
#   Product terms (band[0] with band[2], ...) are series source switches.
# - Fine: proportional to I_B. The pfet diode pb (28 units) copies I_B to the output and I_B/14 to
#   the fine reference nf (32 nfet units), so a fine unit carries I_B/448. The fine units sum into the
#   pfet diode pf (8 units), one unit of which adds 1/8 of that to the output: the LSB is I_B/3584,
#   279 ppm of current (fine 511 adds 14.3 %). fine[4:0] are binary (1 to 16 units); fine[8:5] are unary, 15 segments of
#   32 units, decoded by series-parallel source switches (rows fine[8:7], columns fine[6:5]), so a
#   carry of fine[4:0] changes 63 units at most and the upper carries are single segments.
# - Every switch is an nfet at the source of its units with its gate at a full-swing code bit, so
#   it never limits the unit current. Switches scale with the units they carry (W=1.2 L=0.18 a
#   unit; at L=0.15 the kit's ff model at -40 C sent every operating point of the sweep into gmin
#   stepping, 40 times slower).
# - Output: the nfet diode vbn (one ring starve nfet) takes I_B + I_F, and a mirror of it loads the
#   pfet diode vbp (one ring starve pfet).

NFET = "sky130_fd_pr/nfet_01v8.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"

# UNITS
BAND_UNIT = (0.5, 4.0)       # W, L of the band ladder unit and of the diode nr
FINE_UNIT = (0.42, 16.0)     # W, L of a fine unit and of the reference nf
SWITCH = (1.2, 0.18)         # W, L of a switch, one a unit it carries (L=0.15 stalls the sweep at -40 C)
NR_UNITS = 45
BASE = [168, 210, 260, 323]
STEP = [10, 12, 15, 19]
PB_UNITS = 28
NF_FEED = 2
NF_UNITS = 32
PF_UNITS = 8
SEGMENT = 32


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
    """Units of 125 nA in the band current at one band code, from the terms."""
    bits = {f"band[{k}]": band >> k & 1 for k in range(4)}
    return sum(units for units, need in band_terms() if all(bits[b] for b in need))


def segments():
    """Each unary segment k = 4 r + c: its switch network as a list of parallel branches to a node.

    rows r = fine[8:7], columns c = fine[6:5]. Segment (r, c) is on when row > r, or row == r and
    column >= c. Row node pr{r} reaches vss when row >= r; a segment joins pr{r} through
    [column >= c] in parallel with [row > r]."""
    column = {1: [["fine[6]"], ["fine[5]"]], 2: [["fine[6]"]], 3: [["fine[6]", "fine[5]"]]}
    row_at_least = {1: [["fine[8]"], ["fine[7]"]], 2: [["fine[8]"]], 3: [["fine[8]", "fine[7]"]]}
    result = []
    for r in range(4):
        for c in range(4):
            if r == 0 and c == 0:
                continue
            branches = [] if c == 0 else list(column[c])
            if c and r < 3:
                branches += row_at_least[r + 1]
            result.append((r, c, branches))
    return result


def devices():
    """(name, kind, W, L, mult, drain, gate, source, body, note) of every device."""
    rows = []

    def add(kind, size, mult, d, g, s, note=""):
        w, l = size
        body = "vss" if kind == "n" else "vdd"
        rows.append((f"M{len(rows) + 1}", kind, w, l, mult, d, g, s, body, note))

    add("p", (4, 0.5), 1, "nr", "iref", "vdd", "copies the bias unit, 10 uA")
    add("n", BAND_UNIT, NR_UNITS, "nr", "nr", "vss", f"{NR_UNITS} units of {10000 / NR_UNITS:.0f} nA")
    # BAND
    for index, (units, bits) in enumerate(band_terms()):
        node = "pb" if not bits else f"bt{index}"
        add("n", BAND_UNIT, units, "pb", "nr", node if bits else "vss",
            f"band term {units} units" + (" when " + " and ".join(bits) if bits else ", always on"))
        for j, bit in enumerate(bits):
            below = f"bt{index}_{j + 1}" if j + 1 < len(bits) else "vss"
            above = f"bt{index}" if j == 0 else f"bt{index}_{j}"
            add("n", SWITCH, units, above, bit, below)
    add("p", (4, 1), PB_UNITS, "pb", "pb", "vdd", f"band diode, {PB_UNITS} units")
    add("p", (4, 1), PB_UNITS, "vbn", "pb", "vdd", "I_B to the output")
    add("p", (4, 1), NF_FEED, "nf", "pb", "vdd", f"I_B/{PB_UNITS // NF_FEED} to the fine reference")
    add("n", FINE_UNIT, NF_UNITS, "nf", "nf", "vss", f"fine reference, a unit carries I_B/{PB_UNITS // NF_FEED * NF_UNITS}")
    # FINE, BINARY
    for k in range(5):
        units = 1 << k
        add("n", FINE_UNIT, units, "pf", "nf", f"fs{k}", f"fine[{k}], {units} units")
        add("n", SWITCH, units, f"fs{k}", f"fine[{k}]", "vss")
    # FINE, UNARY
    for r in range(1, 4):
        bits = {1: [["fine[8]"], ["fine[7]"]], 2: [["fine[8]"]], 3: [["fine[8]", "fine[7]"]]}[r]
        units = SEGMENT * 4
        for branch_index, branch in enumerate(bits):
            _chain(add, branch, f"pr{r}", "vss", units, f"r{r}b{branch_index}")
    for r, c, branches in segments():
        source = f"sg{r}{c}"
        add("n", FINE_UNIT, SEGMENT, "pf", "nf", source, f"segment {4 * r + c}, 32 units")
        target = "vss" if r == 0 else f"pr{r}"
        if c == 0:
            source = target
            rows[-1] = rows[-1][:7] + (target,) + rows[-1][8:]
            continue
        for branch_index, branch in enumerate(branches):
            _chain(add, branch, source, target, SEGMENT, f"s{r}{c}b{branch_index}")
    add("p", (4, 1), PF_UNITS, "pf", "pf", "vdd", "fine sum, 8 units")
    add("p", (4, 1), 1, "vbn", "pf", "vdd", "1/8 of the fine sum to the output")
    # OUTPUT
    add("n", (4, 0.35), 1, "vbn", "vbn", "vss", "one ring starve nfet; the control current")
    add("n", (4, 0.35), 1, "vbp", "vbn", "vss")
    add("p", (8, 0.35), 1, "vbp", "vbp", "vdd", "one ring starve pfet")
    return rows


def _chain(add, bits, top, bottom, units, tag):
    """Series switches, one a bit, from top to bottom."""
    for j, bit in enumerate(bits):
        upper = top if j == 0 else f"{tag}_{j}"
        lower = bottom if j + 1 == len(bits) else f"{tag}_{j + 1}"
        add("n", SWITCH, units, upper, bit, lower)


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
        sym, model = (NFET, "nfet_01v8") if kind == "n" else (PFET, "pfet_01v8")
        top, bottom = (d, s) if kind == "n" else (s, d)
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
