import json
import math
import re
from collections import defaultdict

# OUTPUT PINS OF THE STANDARD CELLS
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}


class PowerError(Exception):
    pass


# VALUE CHANGE DUMP

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def timescale_seconds(text):
    match = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise PowerError("VCD: no timescale")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def declarations(header, scope):
    """Each identifier's bits below scope, as (name, index of the bit in the value string, width)."""
    stack, bits = [], defaultdict(list)
    tokens = header.split()
    position = 0
    while position < len(tokens):
        token = tokens[position]
        end = tokens.index("$end", position)
        words = tokens[position + 1:end]
        if token == "$scope":
            stack.append(words[1])
        elif token == "$upscope":
            if not stack:
                raise PowerError("VCD: $upscope without a scope")
            stack.pop()
        elif token == "$var":
            if len(words) < 4 or not words[1].isdigit():
                raise PowerError(f"VCD: unparsed declaration {' '.join(words)}")
            width, code, name = int(words[1]), words[2], words[3]
            if stack[:len(scope)] == scope and len(stack) >= len(scope):
                path = ".".join(stack[len(scope):] + [name])
                bounds = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", words[4]) if len(words) > 4 else None
                if bounds and bounds.group(2) is not None:
                    msb, lsb = int(bounds.group(1)), int(bounds.group(2))
                    step = -1 if msb >= lsb else 1
                    indices = list(range(msb, lsb + step, step))
                    if len(indices) != width:
                        raise PowerError(f"VCD: {name} declared {width} bits over {words[4]}")
                    for offset, index in enumerate(indices):
                        bits[code].append((f"{path}[{index}]", offset, width))
                elif width == 1:
                    bits[code].append((path, 0, 1))
        position = end + 1
    if stack:
        raise PowerError("VCD: a scope is not closed")
    return bits


def parse_vcd(text, scope):
    """Toggles and the fraction of time high of every bit below scope, from the first time stamp
    to $dumpoff or the last time stamp, and that window in seconds."""
    if "$enddefinitions" not in text:
        raise PowerError("VCD: no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    body = body.split("$end", 1)[1] if "$end" in body else ""
    unit = timescale_seconds(header)
    bits = declarations(header, scope)
    if not bits:
        raise PowerError(f"VCD: nothing below scope {'/'.join(scope)}")
    value = {}
    toggles = defaultdict(int)
    high = defaultdict(int)
    changed = {}
    start = now = None

    def set_bit(name, new):
        old = value.get(name)
        if now is not None and old is not None:
            if old == "1":
                high[name] += now - changed[name]
            if old in "01" and new in "01" and old != new:
                toggles[name] += 1
        value[name] = new
        changed[name] = now if now is not None else 0

    def change(code, string):
        for name, offset, width in bits.get(code, ()):
            padded = string.rjust(width, string[0] if string[0] in "xz" else "0")[-width:]
            set_bit(name, padded[offset])

    ended = False
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith(("$dumpvars", "$dumpall", "$end", "$comment", "$dumpon")):
            continue
        if line.startswith("$dumpoff"):
            ended = True
            break
        if line[0] == "#":
            try:
                stamp = int(line[1:])
            except ValueError:
                raise PowerError(f"VCD: unparsed time {line!r}") from None
            if start is None:
                start = stamp
                for name in changed:
                    changed[name] = stamp
            elif stamp < now:
                raise PowerError(f"VCD: time goes back at {line!r}")
            now = stamp
        elif line[0] in "01xzXZ":
            change(line[1:], line[0].lower())
        elif line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2 or set(parts[0].lower()) - set("01xz"):
                raise PowerError(f"VCD: unparsed vector change {line!r}")
            change(parts[1], parts[0].lower())
        elif line[0] in "rR":
            continue
        else:
            raise PowerError(f"VCD: unparsed line {line!r}")
    if start is None or now == start:
        raise PowerError("VCD: no time passes in the dump")
    for name in value:
        if value[name] == "1":
            high[name] += now - changed[name]
    window = now - start
    activity = {name: (toggles[name], high[name] / window) for name in value}
    return activity, window * unit, ended


# REGISTERS
# Nets that synthesis made and named by number
ANONYMOUS_NET = re.compile(r"^_\d+_$")


def register_key(instance, q_net=None):
    """The RTL bit that a flip-flop of the flattened netlist holds: its name before the
    $_ suffix that synthesis appends, or, for a library flip-flop that the RTL places itself,
    the named net on its Q."""
    if "$_" in instance:
        return instance.rsplit("$_", 1)[0]
    if q_net and not ANONYMOUS_NET.match(q_net):
        return q_net
    return None


def activity_tcl(activity, window_s):
    """A Tcl array of each bit's density in transitions a nanosecond and its duty."""
    lines = ["array set rx_activity {"]
    for name in sorted(activity):
        toggles, duty = activity[name]
        if any(c in name for c in "{}\\ "):
            raise PowerError(f"activity: name {name!r} cannot be written as a Tcl word")
        lines.append(f"  {{{name}}} {{{toggles / (window_s * 1e9):.6g} {duty:.6g}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# NETLIST
STATEMENT = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w$]+(?:\[\d+\])?)\s*\)")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*$")


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def parse_netlist(text):
    """Cells of a flat Verilog netlist as {name: (cell type, {pin: net})}, and its ports."""
    cells, ports = {}, {}
    body = re.sub(r"\(\*.*?\*\)", "", re.sub(r"//[^\n]*", "", text), flags=re.S)
    if not re.search(r"^\s*module\s", body, re.M):
        raise PowerError("netlist: no module")
    for statement in body.split(";"):
        port = PORT.match(statement)
        if port:
            direction, msb, lsb, name = port.groups()
            if msb is None:
                ports[name] = direction
            else:
                for index in range(min(int(msb), int(lsb)), max(int(msb), int(lsb)) + 1):
                    ports[f"{name}[{index}]"] = direction
            continue
        match = STATEMENT.match(statement)
        if not match:
            continue
        cell_type, name, pins = match.groups()
        connections = {pin: unescape(net) for pin, net in CONNECTION.findall(pins)}
        cells[unescape(name)] = (cell_type, connections)
    if not cells:
        raise PowerError("netlist: no standard cells")
    return cells, ports


def is_register(cell_type, pins):
    return "CLK" in pins and ("Q" in pins or "Q_N" in pins)


def is_clock_gate(cell_type, pins):
    """An integrated clock gate (dlclkp, sdlclkp): GCLK follows CLK while GATE is latched high."""
    return "CLK" in pins and "GCLK" in pins


# Lane b's data path, whose parts take its suffix
LANE_B_PATH = "u_path_b"


def name_block(key):
    """The module below rx_digital (below a data path for its parts) that a flat name lies in.
    Lane b's data path parts take the suffix _b, as its other blocks do by instance name."""
    parts = key.split(".")
    if len(parts) == 1:
        return "rx_digital"
    path = parts[0] in ("u_path", LANE_B_PATH) and len(parts) > 2
    block = parts[1] if path else parts[0]
    block = block[2:] if block.startswith("u_") else block
    block = block.split("[")[0]
    if path and parts[0] == LANE_B_PATH:
        block += "_b"
    return block


def attribute(cells, clock_roots):
    """Block and clock domain of every cell. A register's block is its name's module below
    rx_digital (below the data path for its parts) and its domain the root of its clock net.
    A clock gate passes its CLK's domain to GCLK and counts with the block whose registers it
    clocks. Other clock tree cells go to the tree of their root. Any other cell goes to the
    register or gate it feeds nearest, found backwards from all of them at once, or to the ports."""
    drivers, loads = {}, defaultdict(list)
    for name, (cell_type, pins) in cells.items():
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = name
            else:
                loads[net].append((name, pin))

    def clock_inputs(name):
        cell_type, pins = cells[name]
        if is_clock_gate(cell_type, pins):
            return [pins["CLK"]]
        return [n for p, n in pins.items() if p not in OUTPUT_PINS]

    def clock_root(net):
        seen = set()
        while net not in clock_roots:
            if net in seen or net not in drivers:
                raise PowerError(f"netlist: clock net {net} reaches no clock root")
            seen.add(net)
            cell_type, pins = cells[drivers[net]]
            if is_register(cell_type, pins):
                key = register_key(drivers[net], pins.get("Q"))
                if key in clock_roots:
                    return clock_roots[key]
                raise PowerError(f"netlist: clock net {net} comes from register {drivers[net]}")
            inputs = clock_inputs(drivers[net])
            if len(inputs) != 1:
                raise PowerError(f"netlist: clock net {net} passes {drivers[net]} of {len(inputs)} inputs")
            net = inputs[0]
        return clock_roots[net]

    where = {}
    tree = set()
    gates = set(clock_gates(cells))
    for name, (cell_type, pins) in sorted(cells.items()):
        if is_register(cell_type, pins):
            key = register_key(name, pins.get("Q"))
            if key is None:
                raise PowerError(f"netlist: register {name} has no RTL name")
            where[name] = (name_block(key), clock_root(pins["CLK"]))
            tree.add(pins["CLK"])
        elif name in gates:
            tree.add(pins["CLK"])
    # Clock tree: every net from a root to a register's or a gate's clock pin
    frontier = sorted(tree)
    while frontier:
        net = frontier.pop()
        name = drivers.get(net)
        if name is None or name in where or name in gates:
            continue
        where[name] = ("clock tree", clock_root(net))
        inputs = clock_inputs(name)
        tree.update(inputs)
        frontier.extend(inputs)
    # Gates, each with the block of most registers behind it
    for name in sorted(gates):
        where[name] = (gated_block(name, cells, loads, where), clock_root(cells[name][1]["GCLK"]))
    # Loads that the tree builder hangs on its nets to balance it
    for name, (cell_type, pins) in sorted(cells.items()):
        if name not in where and not any(p in OUTPUT_PINS for p in pins):
            on_tree = sorted(n for n in pins.values() if n in tree)
            if on_tree:
                where[name] = ("clock tree", clock_root(on_tree[0]))
    # Data cells: multi-source search backwards from the registers' and gates' inputs
    queue = []
    for name in sorted(where):
        for pin, net in sorted(cells[name][1].items()):
            if pin not in OUTPUT_PINS and pin != "CLK":
                queue.append((net, where[name]))
    position = 0
    while position < len(queue):
        net, label = queue[position]
        position += 1
        name = drivers.get(net)
        if name is None or name in where:
            continue
        where[name] = label
        for pin, source in sorted(cells[name][1].items()):
            if pin not in OUTPUT_PINS:
                queue.append((source, label))
    for name, (cell_type, pins) in cells.items():
        if name not in where:
            outputs = [n for p, n in pins.items() if p in OUTPUT_PINS]
            where[name] = ("ports", "none") if outputs else ("physical", "none")
    return where


def gated_block(gate, cells, loads, where):
    """Block of most registers on a gate's GCLK, through tree buffers and further gates. Equal
    counts go to the first block by name, and a gate with no register behind it to its own name's."""
    counts = defaultdict(int)
    seen = set()
    frontier = [cells[gate][1]["GCLK"]]
    while frontier:
        net = frontier.pop()
        if net in seen:
            continue
        seen.add(net)
        for name, pin in loads.get(net, ()):
            cell_type, pins = cells[name]
            if is_register(cell_type, pins) and pin == "CLK":
                counts[where[name][0]] += 1
            elif is_clock_gate(cell_type, pins) and pin == "CLK":
                frontier.append(pins["GCLK"])
            elif where.get(name, ("",))[0] == "clock tree":
                frontier.extend(n for p, n in pins.items() if p in OUTPUT_PINS)
    if not counts:
        return name_block(gate)
    return min(counts, key=lambda block: (-counts[block], block))


def flip_flops(cells, where):
    """Flip-flops of each block."""
    counts = defaultdict(int)
    for name, (cell_type, pins) in cells.items():
        if is_register(cell_type, pins):
            counts[where[name][0]] += 1
    return dict(counts)


def clock_gates(cells):
    """Names of the integrated clock gates."""
    return sorted(name for name, (cell_type, pins) in cells.items() if is_clock_gate(cell_type, pins))


# POWER REPORTS
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0+%\s*$", re.M)
COUNT_LINE = re.compile(r"^rx (registers|registers_annotated) (\S+)\s*$", re.M)


GROUP_LINE = re.compile(r"^(Sequential|Combinational|Clock)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+[0-9.]+%\s*$", re.M)


def parse_power_groups(text):
    """Power in W of report_power's sequential, combinational and clock groups."""
    groups = {}
    for name, value in GROUP_LINE.findall(text):
        if name in groups:
            raise PowerError(f"power report: group {name} given twice")
        try:
            groups[name] = float(value)
        except ValueError:
            raise PowerError(f"power report: unparsed {name} power {value!r}") from None
    if set(groups) != {"Sequential", "Combinational", "Clock"}:
        raise PowerError(f"power report: groups {sorted(groups)}")
    return groups


def parse_power_report(text):
    """Total power in W of OpenSTA's report_power, and the registers annotated from the run."""
    totals = TOTAL_LINE.findall(text)
    if len(totals) != 1:
        raise PowerError(f"power report: expected one Total line, found {len(totals)}")
    try:
        total = float(totals[0][3])
    except ValueError:
        raise PowerError(f"power report: unparsed total {totals[0][3]!r}") from None
    if not total > 0 or total != total:
        raise PowerError(f"power report: total {totals[0][3]}")
    counts = dict(COUNT_LINE.findall(text))
    for name in ("registers", "registers_annotated"):
        if name not in counts or not counts[name].isdigit():
            raise PowerError(f"power report: no {name} count")
    registers, annotated = int(counts["registers"]), int(counts["registers_annotated"])
    if registers == 0 or annotated > registers:
        raise PowerError(f"power report: {annotated} of {registers} registers annotated")
    return total, registers, annotated


GATE_LINE = re.compile(r"^rx clock_gate (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
GATE_COUNT_LINE = re.compile(r"^rx clock_gates (\S+)\s*$", re.M)
# A gate whose clock toggles under this share of its input clock's rate is counted as off
GATE_OFF_FRACTION = 0.01


def parse_clock_gates(text):
    """Each clock gate's GCLK activity as OpenSTA propagated it, {name: (density in 1/s, duty,
    density of its CLK in 1/s)}, checked against the count that the session printed."""
    counts = GATE_COUNT_LINE.findall(text)
    if len(counts) != 1 or not counts[0].isdigit():
        raise PowerError(f"power report: expected one clock gate count, found {counts}")
    gates = {}
    for name, *values in GATE_LINE.findall(text):
        name = name.replace("\\[", "[").replace("\\]", "]")
        if name in gates:
            raise PowerError(f"power report: clock gate {name} given twice")
        try:
            density, duty, clock_density = (float(value) for value in values)
        except ValueError:
            raise PowerError(f"power report: unparsed activity of clock gate {name}: {values}") from None
        if not all(math.isfinite(v) and v >= 0 for v in (density, duty, clock_density)) or duty > 1:
            raise PowerError(f"power report: clock gate {name} has activity {values}")
        gates[name] = (density, duty, clock_density)
    if len(gates) != int(counts[0]):
        raise PowerError(f"power report: {len(gates)} clock gate lines for a count of {counts[0]}")
    return gates


def gates_off(gates):
    """Gates whose clock OpenSTA finds all but stopped in the run."""
    return sorted(name for name, (density, _, clock_density) in gates.items()
                  if density <= GATE_OFF_FRACTION * clock_density)


def parse_instance_power(text):
    """Each instance's total power in W from report_power -instances -format json. OpenSTA
    writes the brackets of names escaped, which JSON does not allow, so they are unescaped first."""
    try:
        rows = json.loads(text.replace("\\[", "[").replace("\\]", "]"))
    except json.JSONDecodeError as error:
        raise PowerError(f"instance power: unreadable JSON ({error})") from None
    power = {}
    for row in rows:
        try:
            power[row["name"]] = float(row["total"])
        except (KeyError, TypeError, ValueError):
            raise PowerError(f"instance power: unparsed row {row!r}") from None
    if not power:
        raise PowerError("instance power: no instances")
    return power


def breakdown(power, where, total):
    """Power by block, by clock domain and by both, in W. Instances that the netlist does not
    list (fill, taps) count as physical. The parts must add up to the report's total."""
    table = defaultdict(float)
    for name, watts in power.items():
        table[where.get(name, ("physical", "none"))] += watts
    summed = sum(table.values())
    if abs(summed - total) > 0.01 * total:
        raise PowerError(f"instance power adds up to {summed:.4g} W, the report's total is {total:.4g} W")
    blocks, domains = defaultdict(float), defaultdict(float)
    for (block, domain), watts in table.items():
        blocks[block] += watts
        domains[domain] += watts
    return dict(blocks), dict(domains), dict(table)
