import shlex
from pathlib import Path

import numpy as np
import pytest

from rx import spice
from rx.bench import ring
from rx.model import dac


# FILES AND CODES
def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0.2\n1e-12 nonsense\n")
    with pytest.raises(spice.SimulationError):
        ring.read_wave(path)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring.read_wave(tmp_path / "wave.txt")


def test_wave_file_columns(tmp_path):
    path = tmp_path / "wave.txt"
    rows = np.arange(3 * (ring.PHASES + 5), dtype=float).reshape(3, ring.PHASES + 5)
    np.savetxt(path, rows)
    time, plus, minus, outputs, ring_current, buffer_current = ring.read_wave(path)
    assert plus[0] == 1 and minus[0] == 2 and outputs[0][0] == 3 and outputs[-1][0] == 12
    assert ring_current[0] == -13 and buffer_current[0] == -14


def test_code_bits_in_port_order():
    bits = ring._codes(9, 256).split()
    assert bits[:4] == ["vdd", "0", "0", "vdd"]
    assert bits[4:] == ["vdd"] + ["0"] * 8
    with pytest.raises(ValueError):
        ring._codes(16, 0)
    with pytest.raises(ValueError):
        ring._codes(0, 512)


# TABLES
def test_log_interp_follows_a_power_law_and_extends_it():
    xs, ys = np.array([1.0, 2.0, 4.0]), np.array([1.0, 2 ** 0.5, 2.0])
    assert ring.log_interp(3.0, xs, ys) == pytest.approx(3 ** 0.5, rel=1e-9)
    assert ring.log_interp(8.0, xs, ys) == pytest.approx(8 ** 0.5, rel=1e-9)
    assert ring.log_interp(0.5, xs, ys) == pytest.approx(0.5 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("xs, ys", [([1, 1, 2], [1, 2, 3]), ([1, 2], [1, -1]), ([1, 2, 3], [1, 2])])
def test_log_interp_rejects_bad_curves(xs, ys):
    with pytest.raises(ring.MeasurementError):
        ring.log_interp(1.5, xs, ys)


def table_of(steps_ppm, start=400.0, bands=2):
    """A table whose fine steps in ppm are given; band b starts 5 % above band b - 1."""
    steps = np.ones(ring.FINES - 1) * 250e-6
    for index, value in steps_ppm.items():
        steps[index] = value * 1e-6
    row = start * np.concatenate([[1.0], np.cumprod(1 + steps)])
    return np.array([row * 1.05 ** b for b in range(bands)])


def test_fine_step_picks_the_largest_in_either_order():
    assert ring.fine_step_ppm(table_of({255: 500, 15: 300})) == pytest.approx(500, abs=1e-3)
    assert ring.fine_step_ppm(table_of({255: 300, 15: 500})) == pytest.approx(500, abs=1e-3)
    assert ring.fine_step_ppm(table_of({})) == pytest.approx(250, abs=1e-3)


def test_a_reversal_counts_by_magnitude_and_as_a_reversal():
    table = table_of({100: -600})
    assert ring.fine_step_ppm(table) == pytest.approx(600, abs=1e-3)
    assert ring.reversals(table) == 2
    assert ring.reversals(table_of({})) == 0


def test_find_code_nearest_either_side():
    table = table_of({}, start=480.0)
    band, fine = ring.find_code(table, 500.0)
    assert abs(table[band, fine] - 500) == pytest.approx(np.abs(table - 500).min())
    assert ring.find_code(np.full((2, ring.FINES), 600.0) - np.arange(ring.FINES) * 0.1, 560.0) == (0, 400)
    with pytest.raises(ValueError):
        ring.find_code(np.ones((2, 10)))


def test_tune_gap_even_and_with_a_hole():
    values = 440.0 * 1.0003 ** np.arange(1000)
    assert ring.tune_gap_ppm(values[None, :]) == pytest.approx(300, abs=1)
    holed = values[(values < 480) | (values > 490)]
    assert ring.tune_gap_ppm(holed[None, :]) == pytest.approx((values[values > 490][0] / values[values < 480][-1] - 1) * 1e6, rel=1e-6)


def test_tune_gap_counts_an_uncovered_edge():
    values = np.linspace(440.0, 500.0, 5000)
    assert ring.tune_gap_ppm(values[None, :]) == pytest.approx((550 / 500 - 1) * 1e6, rel=1e-6)
    values = np.linspace(520.0, 600.0, 5000)
    assert ring.tune_gap_ppm(values[None, :]) == pytest.approx((520 / 450 - 1) * 1e6, rel=1e-6)


def test_band_spacing_and_bands_covering():
    table = table_of({}, start=470.0, bands=3)
    assert ring.band_spacing_pct(table) == pytest.approx(5.0, abs=1e-6)
    table[2] *= 1.02
    assert ring.band_spacing_pct(table) == pytest.approx(7.1, abs=1e-6)
    assert ring.bands_covering(table, 500.0) == [0, 1]


# DAC SWEEP
def test_gray_order_changes_one_bit():
    codes = [ring.gray(i) for i in range(ring.FINES)]
    assert sorted(codes) == list(range(ring.FINES))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def write_sweep(path, currents):
    index = np.arange(currents.size) + 0.5
    np.savetxt(path, np.column_stack([index, currents]))


def test_read_currents_reorders_gray(tmp_path):
    truth = 20e-6 * (1 + np.arange(2 * ring.FINES).reshape(2, ring.FINES) * 1e-4)
    order = np.array([ring.gray(i) for i in range(ring.FINES)])
    write_sweep(tmp_path / "c.txt", np.concatenate([truth[b, order] for b in range(2)]))
    assert np.allclose(ring.read_currents(tmp_path / "c.txt", 2), truth)


def test_read_currents_rejects_bad_files(tmp_path):
    write_sweep(tmp_path / "short.txt", np.ones(100) * 1e-5)
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "short.txt", 1)
    write_sweep(tmp_path / "negative.txt", -np.ones(ring.FINES) * 1e-5)
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "negative.txt", 1)
    (tmp_path / "garbled.txt").write_text("0.5 1e-5\n1.5 oops\n")
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "garbled.txt", 1)
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "missing.txt", 1)


FAKE_HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n"


@pytest.fixture
def fake_kit(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: FAKE_HEADER)
    monkeypatch.setattr(spice, "netlist_text", lambda: ".subckt ring_dac a b\n.ends\n.subckt bias a\n.ends\n")


def test_header_mismatch_and_temperature(fake_kit):
    text = ring.header("tt", temp=85, seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and ".temp 85" in text
    assert "MC_MM_SWITCH=0" not in text and ".temp 27" not in text
    assert ring.header("tt") == FAKE_HEADER


def test_header_without_mismatch_switch_fails(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: "* bare\n.temp 27\n")
    with pytest.raises(spice.SimulationError):
        ring.header("tt", seed=3)


def _evaluate_sources(deck_text, index):
    """Evaluate the code sources of a DAC deck at one sweep index: {node: 0 or 1}."""
    import re
    values = {}
    for line in deck_text.splitlines():
        match = re.match(r"b[bf]\d+ (\S+) 0 v = \{vsup\} \* (.*)$", line)
        if match:
            expression = match.group(2).replace("v(code)", repr(index + 0.5))
            values[match.group(1)] = eval(expression, {"floor": np.floor, "abs": abs})
    return values


@pytest.mark.parametrize("index", [0, 1, 2, 3, 255, 256, 511, 512, 700, 1023])
def test_dac_deck_drives_gray_fine_and_binary_band(fake_kit, index):
    deck = ring.dac_deck(5, 2, "tt")
    bits = _evaluate_sources(deck, index)
    fine = ring.gray(index % ring.FINES)
    band = 5 + index // ring.FINES
    assert [bits[f"fine[{k}]"] for k in range(9)] == [fine >> k & 1 for k in range(9)]
    assert [bits[f"band[{k}]"] for k in range(4)] == [band >> k & 1 for k in range(4)]
    assert "dc vcode 0.5 1023.5 1" in deck


# SHORT DAC SWEEP
def test_short_fines_cover_two_segments_and_every_end():
    fines = ring.short_fines()
    assert len(fines) == len(set(fines)) == 64 + 2 * 14
    assert sorted(fines[:64]) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(fines[:64], fines[1:64]))
    for segment in range(2, 16):
        assert 32 * segment in fines and 32 * segment + 31 in fines
        assert not any(32 * segment < code < 32 * segment + 31 for code in fines)


def segmented_table(bands=3):
    """A DAC whose segments above 0 share one bowed binary shape and segment 0 has another."""
    position = np.arange(32)
    shape = position + 0.02 * position * (31 - position)
    first = position - 0.05 * position * (31 - position)
    table = np.empty((bands, ring.FINES))
    for b in range(bands):
        base = 40e-6 * 1.06 ** b
        table[b, :32] = base * (1 + 280e-6 * first)
        for segment in range(1, 16):
            low = base * (1 + 280e-6 * 32 * segment) * (1 + 1e-5 * segment)
            high = low * (1 + 280e-6 * 31 * (1 + 0.01 * segment))
            table[b, 32 * segment:32 * segment + 32] = low + (high - low) * shape / shape[-1]
    return table


def blank_skipped(table):
    blanked = np.full_like(table, np.nan)
    fines = ring.short_fines()
    blanked[:, fines] = table[:, fines]
    return blanked


def test_fill_segments_rebuilds_a_segmented_dac():
    truth = segmented_table()
    filled = ring.fill_segments(blank_skipped(truth))
    assert np.allclose(filled, truth, rtol=1e-12, atol=0)
    # segment 0's own bow must not be used for the others
    wrong = truth.copy()
    wrong[:, 32:64] = truth[:, 32:33] + (truth[:, 63:64] - truth[:, 32:33]) * (truth[:, :32] - truth[:, :1]) / (truth[:, 31:32] - truth[:, :1])
    assert not np.allclose(ring.fill_segments(blank_skipped(wrong))[:, 64:], truth[:, 64:], rtol=1e-6, atol=0)


@pytest.mark.parametrize("code", [0, 40, 95, 480, 511])
def test_fill_segments_refuses_a_missing_code(code):
    table = blank_skipped(segmented_table())
    table[1, code] = np.nan
    with pytest.raises(ring.MeasurementError):
        ring.fill_segments(table)


def test_fill_segments_refuses_a_falling_segment_and_a_bad_shape():
    table = blank_skipped(segmented_table())
    table[0, 63] = table[0, 32] * 0.999
    with pytest.raises(ring.MeasurementError):
        ring.fill_segments(table)
    with pytest.raises(ring.MeasurementError):
        ring.fill_segments(segmented_table()[:, :256])


def test_read_currents_of_a_short_sweep(tmp_path):
    truth = segmented_table(2)
    fines = ring.short_fines()
    write_sweep(tmp_path / "c.txt", np.concatenate([truth[b, fines] for b in range(2)]))
    table = ring.read_currents(tmp_path / "c.txt", 2, fines)
    assert np.array_equal(table[:, fines], truth[:, fines])
    assert np.isnan(table[:, 70]).all() and np.count_nonzero(np.isfinite(table)) == 2 * len(fines)
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "c.txt", 2)
    with pytest.raises(spice.SimulationError):
        ring.read_currents(tmp_path / "c.txt", 3, fines)


def _pwl(x, *pairs):
    xs, ys = np.array(pairs[0::2]), np.array(pairs[1::2])
    return float(np.interp(x, xs, ys))


def _evaluate_short_sources(deck_text, index):
    """Evaluate a short sweep's code sources at one sweep index: {node: 0 or 1}."""
    import re
    names = {"floor": np.floor, "abs": abs, "pwl": _pwl}
    code = repr(index + 0.5)
    fine = None
    for line in deck_text.splitlines():
        match = re.match(r"bfine fine_code 0 v = (.*)$", line)
        if match:
            fine = eval(match.group(1).replace("v(code)", code), names)
    values = {}
    for line in deck_text.splitlines():
        match = re.match(r"b[bf]\d+ (\S+) 0 v = \{vsup\} \* (.*)$", line)
        if match:
            expression = match.group(2).replace("v(code)", code).replace("v(fine_code)", repr(fine))
            values[match.group(1)] = eval(expression, names)
    return values


@pytest.mark.parametrize("index", [0, 1, 63, 64, 65, 91, 92, 93, 183])
def test_short_dac_deck_drives_the_listed_codes(fake_kit, index):
    fines = ring.short_fines()
    deck = ring.dac_deck(5, 2, "tt", fines=fines)
    bits = _evaluate_short_sources(deck, index)
    fine = fines[index % len(fines)]
    band = 5 + index // len(fines)
    assert [bits[f"fine[{k}]"] for k in range(9)] == [fine >> k & 1 for k in range(9)]
    assert [bits[f"band[{k}]"] for k in range(4)] == [band >> k & 1 for k in range(4)]
    assert f"dc vcode 0.5 {2 * len(fines) - 0.5:g} 1" in deck


@pytest.mark.parametrize("fines", [[0, 0, 1], [0, 512], [-1, 3], []])
def test_short_dac_deck_refuses_bad_codes(fake_kit, fines):
    with pytest.raises(ValueError):
        ring.dac_deck(0, 1, "tt", fines=fines)


def test_short_sweep_in_dac_currents(monkeypatch, tmp_path):
    truth = segmented_table(16)
    decks = []

    def fake_run(deck_text, folder, name):
        decks.append(deck_text)
        fines = ring.short_fines()
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_sweep(Path(folder) / "current.txt", np.concatenate([truth[b, fines] for b in range(16)]))
        return ""

    monkeypatch.setattr(ring, "run", fake_run)
    monkeypatch.setattr(ring, "dac_deck", lambda *args: "fines" if args[-1] is not None else "whole")
    assert np.allclose(ring.dac_currents(tmp_path, "tt", short=True), truth, rtol=1e-12, atol=0)
    assert decks == ["fines"]


# TRANSIENT DECK
def test_deck_options_come_before_the_control_block(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: FAKE_HEADER)
    monkeypatch.setattr(spice, "netlist_text",
                        lambda: "".join(f".subckt {cell} a\n.ends\n" for cell in ("ring", "ring_dac", "clkbuf")))
    lines = ring.deck(9, 34, "tt", options=".option klu vntol=1e-5").splitlines()
    assert lines.index(".option klu vntol=1e-5") < lines.index(".control")
    assert not any(line.startswith(".option klu") for line in ring.deck(9, 34, "tt").splitlines())


def test_deck_keeps_only_what_it_writes(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: FAKE_HEADER)
    monkeypatch.setattr(spice, "netlist_text",
                        lambda: "".join(f".subckt {cell} a\n.ends\n" for cell in ("ring", "ring_dac", "clkbuf")))
    for text in (ring.deck(9, 34, "tt"), ring.step_deck((9, 34), (9, 35), "tt")):
        lines = text.splitlines()
        saved = [line.split()[1:] for line in lines if line.startswith("save ")]
        written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
        assert saved == written and len(saved) == 1 and "v(c9)" in saved[0]
        assert lines.index("save " + " ".join(saved[0])) < next(k for k, line in enumerate(lines)
                                                                if line.startswith("tran "))


def test_curve_passes_the_short_sweep_and_options(monkeypatch, tmp_path):
    calls = {"dac": [], "tran": []}
    currents = segmented_table(16)

    def fake_dac(folder, corner, vdd, temp, short=False):
        calls["dac"].append(short)
        return currents

    def fake_simulate(folder, band, fine, corner=None, vdd=None, temp=None, t_stop=ring.T_STOP, options=""):
        calls["tran"].append(options)
        mhz = 500.0 * (currents[band, fine] / currents[9, 256]) ** 0.8
        time = np.arange(0, ring.T_STOP, 10e-12)
        plus = np.sin(2 * np.pi * mhz * 1e6 * time)
        return time, plus, -plus, None, None, None

    monkeypatch.setattr(ring, "dac_currents", fake_dac)
    monkeypatch.setattr(ring, "simulate", fake_simulate)
    table = ring.frequency_table(tmp_path, "tt", workers=2, short=True, options=".option klu")
    assert calls["dac"] == [True] and calls["tran"] == [".option klu"] * len(ring.CURVE_CODES)
    assert table[9, 256] == pytest.approx(500.0, rel=2e-4)
    assert table[15, 511] > table[0, 0]


# SCHEMATIC
DAC_NETLIST = spice.ROOT / "build" / "netlist" / "ring_dac.spice"
DAC_PORTS = ([f"band[{k}]" for k in range(3, -1, -1)] + [f"fine[{k}]" for k in range(8, -1, -1)]
             + ["iref", "vbp", "vbn", "vdd", "vss"])
KIT = "sky130_fd_pr__"


def read_subcircuits(path):
    """{cell: (ports, parameters, instances)} of a netlist, each instance (name, nodes, cell, parameters)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, current = {}, None
    for line in lines:
        words = shlex.split(line, posix=True) if line.strip() and not line.lstrip().startswith("*") else []
        if "IS MISSING" in line:
            raise ValueError(f"{path}: xschem found no symbol: {line.strip()}")
        if not words:
            continue
        keyword = words[0].lower()
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        names = [word for word in words if "=" not in word]
        if keyword == ".subckt" and current is None and len(names) >= 2:
            current = names[1]
            cells[current] = (names[2:], values, [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("x") and current is not None and len(names) >= 3:
            cells[current][2].append((names[0].lower(), names[1:-1], names[-1], values))
        else:
            raise ValueError(f"{path}: unparsed line: {line.strip()}")
    if current is not None:
        raise ValueError(f"{path}: {current} has no .ends")
    return cells


def flatten(cells, cell, nodes=None, parameters=None, prefix=""):
    """Kit devices of one cell with its subcircuits expanded, each (name, model, W, L, mult, nodes)."""
    ports, defaults, instances = cells[cell]
    nodes = dict(zip(ports, ports)) if nodes is None else nodes
    scope = {**{key: float(value) for key, value in defaults.items()}, **(parameters or {})}

    def number(text):
        try:
            return float(text)
        except ValueError:
            if text in scope:
                return scope[text]
            raise ValueError(f"{cell}: cannot evaluate {text}") from None

    def net(node):
        return nodes.get(node, prefix + node)

    devices = []
    for name, pins, child, values in instances:
        if child.startswith(KIT):
            mult = values.get("mult", values.get("mf", "1"))
            devices.append((prefix + name, child[len(KIT):], number(values.get("w", "0")), number(values.get("l", "0")),
                            number(mult), [net(pin) for pin in pins]))
        elif child in cells:
            if len(pins) != len(cells[child][0]):
                raise ValueError(f"{cell}: {name} has {len(pins)} nodes for the {len(cells[child][0])} ports of {child}")
            inner = {key: number(value) for key, value in values.items()}
            devices += flatten(cells, child, dict(zip(cells[child][0], map(net, pins))), inner, f"{prefix}{name}.")
        else:
            raise ValueError(f"{cell}: {name} instances {child}, which is neither a cell nor a kit device")
    return devices


def dac_devices(path=DAC_NETLIST):
    return flatten(read_subcircuits(path), "ring_dac")


def steered_units(devices, band, fine, dumped=False):
    """(units into pb, units into pf, faults) at one code, or into pb_dump and pf_dump when dumped.

    A unit's cascode drain must reach exactly one of the summing diode and its dump through the
    switches that conduct at the code, nfets with their bit set and pfets with it clear."""
    level = {f"band[{k}]": band >> k & 1 for k in range(4)}
    level.update({f"fine[{k}]": fine >> k & 1 for k in range(9)})
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for name, model, w, l, mult, (drain, gate, source, body) in (d for d in devices if not d[1].startswith("cap")):
        if gate in level and level[gate] == model.startswith("nfet"):
            parent[find(drain)] = find(source)
    cascode = {pins[2]: pins[0] for _, model, _, _, _, pins in devices
               if model.startswith("nfet") and pins[1].startswith("vcas")}
    counts, faults = {"pb": 0, "pf": 0}, []
    for summing in ("pb", "pf"):
        if find(summing) == find(summing + "_dump"):
            faults.append(f"{summing} joined to its dump")
    for name, model, w, l, mult, pins in devices:
        if model != "nfet_01v8" or pins[1] not in ("nr", "nf") or pins[2] != "vss":
            continue
        summing = "pb" if pins[1] == "nr" else "pf"
        drain = cascode.get(pins[0])
        if drain is None:
            faults.append(f"{name} has no cascode")
            continue
        if drain == pins[1]:
            continue
        to_sum, to_dump = find(drain) == find(summing), find(drain) == find(summing + "_dump")
        if to_sum == to_dump:
            faults.append(f"{name} reaches {'both' if to_sum else 'neither'} of {summing} and its dump")
        counts[summing] += mult if (to_dump if dumped else to_sum) else 0
    return counts["pb"], counts["pf"], faults


def decode_faults(devices):
    """Every band and fine code whose steered units or paths are wrong."""
    faults = []
    for band in range(ring.BANDS):
        units, _, problems = steered_units(devices, band, 0)
        if units != dac.band_units(band) or problems:
            faults.append(f"band {band}: {units:g} units, {problems}")
    for fine in range(ring.FINES):
        _, units, problems = steered_units(devices, 15, fine)
        if units != fine or problems:
            faults.append(f"fine {fine}: {units:g} units, {problems}")
    return faults


def test_dac_netlist_decodes_every_code():
    devices = dac_devices()
    assert decode_faults(devices) == []
    steps = [dac.band_units(band + 1) / dac.band_units(band) - 1 for band in range(ring.BANDS - 1)]
    assert min(steps) > 0 and max(steps) <= 0.061


def test_dac_on_current_passes_nfets_only_and_dump_current_pfets_only():
    devices = dac_devices()

    def without(kind):
        return [d for d in devices if not (d[1].startswith(kind) and d[5][1].startswith(("band[", "fine[")))]

    on_side, off_side = without("pfet"), without("nfet")
    band_total = sum(d[4] for d in devices if d[1] == "nfet_01v8" and d[5][1] == "nr" and d[5][0] != "nr_low")
    for band in range(ring.BANDS):
        assert steered_units(on_side, band, 0)[0] == dac.band_units(band)
        assert steered_units(off_side, band, 0, dumped=True)[0] == band_total - dac.band_units(band)
    for fine in range(ring.FINES):
        assert steered_units(on_side, 15, fine)[1] == fine
        assert steered_units(off_side, 15, fine, dumped=True)[1] == ring.FINES - 1 - fine


def test_dac_netlist_keeps_its_ports_and_control_device():
    cells = read_subcircuits(DAC_NETLIST)
    assert cells["ring_dac"][0] == DAC_PORTS
    diode = [pins for name, model, w, l, mult, pins in flatten(cells, "ring_dac") if name == ring.CONTROL_DEVICE]
    assert diode == [["vbn", "vbn", "vss", "vss"]]


def test_dac_decode_catches_a_swapped_bit_in_a_chain():
    swap = {"fine[7]": "fine[6]", "fine[6]": "fine[7]"}
    devices = [(name, model, w, l, mult, [pins[0], swap.get(pins[1], pins[1]), *pins[2:]])
               if name.startswith(("xsegment13_2.", "xsegment13_3.")) else (name, model, w, l, mult, pins)
               for name, model, w, l, mult, pins in dac_devices()]
    faults = decode_faults(devices)
    assert faults and all(fault.startswith("fine ") for fault in faults)


def test_garbled_or_missing_dac_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dac_devices(tmp_path / "ring_dac.spice")
    text = DAC_NETLIST.read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("xterm3_2 ", "term3_2 ", 1))
    with pytest.raises(ValueError, match="unparsed line"):
        dac_devices(garbled)
    missing = tmp_path / "missing.spice"
    missing.write_text(text.replace(".subckt ring_dac_steer", ".subckt ring_dac_pair", 1))
    with pytest.raises(ValueError, match="neither a cell nor a kit device"):
        dac_devices(missing)
    symbol = tmp_path / "symbol.spice"
    symbol.write_text(text.replace(".ends\n", "*  xterm1 -  ring_dac_unit  IS MISSING !!!!\n.ends\n", 1))
    with pytest.raises(ValueError, match="no symbol"):
        dac_devices(symbol)


def test_fine_reach_both_ways():
    table = table_of({}, start=470.0, bands=3)
    # fine spans about 13.6 %, band steps 5 %: the top reaches the next mid-code with room
    reach = ring.fine_reach_pct(table)
    expected = min((table[0, -1] / table[1, 256] - 1), (table[0, 256] / table[1, 0] - 1)) * 100
    assert reach == pytest.approx(expected) and reach > 0
    table[2] *= 1.10
    assert ring.fine_reach_pct(table) < 0


def test_wire_override(monkeypatch):
    monkeypatch.setenv(ring.WIRE_OVERRIDE, "10")
    text = ring.ring_wires_text()
    assert text.count(" 10.0f") == ring.PHASES and text.startswith(".subckt ring_wires ph[9]")
    monkeypatch.delenv(ring.WIRE_OVERRIDE)
    assert text != ring.ring_wires_text()


def test_wires_reach_both_lanes():
    lines = ring.ring_wires_text().splitlines()
    caps = [line.split() for line in lines if line.startswith("cwire")]
    assert sorted(fields[1] for fields in caps) == sorted(f"ph[{k}]" for k in range(ring.PHASES))
    assert all(fields[2] == "vss" and fields[3] == "4f" for fields in caps)


# CLOCK BUFFER LOADS
def _buffers(lines):
    return [line.split() for line in lines if line.startswith("x") and line.endswith(" clkbuf")]


def test_both_lanes_load_every_phase_alike():
    lines = ring.clock_loads()
    buffers = _buffers(lines)
    assert len(buffers) == 4 * ring.PHASES
    for k in range(ring.PHASES):
        node = f"p{k}"
        assert sum(fields[1] == node for fields in buffers) == 4
        assert sum(fields[2] == node for fields in buffers) == 4
    for fields in buffers:
        assert int(fields[2][1:]) == (int(fields[1][1:]) + 5) % ring.PHASES
        assert fields[3] == "vbuf" and fields[5:] == ["vbuf", "0", "clkbuf"]
    outputs = [fields[4] for fields in buffers]
    assert len(set(outputs)) == len(outputs)
    assert not any(out.startswith("cb") for out in outputs)
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cl")}
    assert loads == {out: f"{ring.LOAD_FF}f" for out in outputs}


def test_lane_b_has_its_own_enable():
    buffers = _buffers(ring.clock_loads(enable_b="off_b"))
    lane_b = [fields for fields in buffers if fields[4].endswith("_b")]
    assert len(lane_b) == 2 * ring.PHASES
    assert all(fields[3] == "off_b" for fields in lane_b)
    assert all(fields[3] == "vbuf" for fields in buffers if fields not in lane_b)
    assert {fields[1] for fields in lane_b} == {f"p{k}" for k in range(ring.PHASES)}


def test_deck_holds_forty_buffers_and_reads_lane_a(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda corner=None: FAKE_HEADER)
    monkeypatch.setattr(spice, "netlist_text",
                        lambda: "".join(f".subckt {cell} a\n.ends\n" for cell in ("ring", "ring_dac", "clkbuf")))
    lines = ring.deck(9, 34, "tt").splitlines()
    assert len(_buffers(lines)) == 4 * ring.PHASES
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert saved[2:2 + ring.PHASES] == [f"v(c{k})" for k in range(ring.PHASES)]


def test_crossed_headers_swap_rescap_temperature_and_supply():
    text = ring.crossed_header("ss_rc_low")
    assert "parameters_fet_ss" in text and "parameters_res_low" in text and "parameters_cap_low" in text
    assert "res_low__cap_low.spice" in text and "res_high" not in text
    assert ".temp 125" in text and ring._vdd("ss_rc_low") == 1.71
    text = ring.crossed_header("ff_rc_high")
    assert "corners/ff.spice" in text and "res_high__cap_high__lin" in text and ".temp -40" in text
    assert ring._vdd("ff_rc_high") == 1.89
    text = ring.crossed_header("ss_cold")
    assert "res_high__cap_high.spice" in text and ".temp -40" in text


# INNER WORKERS
@pytest.mark.parametrize("cores, limit, expected", [(1, 3, 1), (2, 3, 1), (3, 3, 1), (4, 3, 2), (8, 3, 3),
                                                    (64, 3, 3), (2, 2, 1), (8, 2, 2)])
def test_inner_workers_take_half_the_cores(monkeypatch, cores, limit, expected):
    monkeypatch.setattr(ring.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert ring.inner_workers(limit) == expected
