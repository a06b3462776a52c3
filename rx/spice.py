import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# CORNERS
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
}

LEAVES = ["rx_term", "bias", "ctle_stage", "sampler", "ring", "ring_dac", "clkbuf", "retime_ff"]
DRAWN = ["ring"]


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supply():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner_name()]["vdd"]


def temperature():
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return CORNERS[corner_name()]["temp"]


def header_text(corner=None):
    """Model header of the corner: signoff's own when it runs us, else the same files."""
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = corner or corner_name()
    c = CORNERS[corner]
    level = {"typical": "nom", "high": "high", "low": "low"}
    parts = ["parameters_fet_" + c["process"], "parameters_res_" + level[c["res"]],
             "parameters_cap_" + level[c["cap"]],
             "models_global", "models_fet", "models_bjt", "models_diodes",
             "models_resistors", "models_capacitors"]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/{p}.spice" for p in parts]
    lines.append(f".include {COMBINED}/corners/{c['process']}.spice")
    lines.append(f".include {COMBINED}/corners/{c['process']}/specialized_cells.spice")
    rescap = f"res_{c['res']}__cap_{c['cap']}"
    lines.append(f".include {COMBINED}/rescap/{rescap}.spice")
    lines.append(f".include {COMBINED}/rescap/{rescap}__lin.spice")
    lines += [".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def leaf_path(cell):
    """A drawn cell's extraction once make extract has written it, else its schematic netlist."""
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if cell in DRAWN and extracted.exists():
        return extracted
    return ROOT / "build" / "netlist" / f"{cell}.spice"


def netlist_text():
    """Leaf cells: signoff's netlist when it runs us, else the ones make netlisted or extracted."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = []
    for cell in LEAVES:
        path = leaf_path(cell)
        if path.exists():
            text.append(path.read_text())
    return "\n".join(text)


def say(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def run_folder(bench):
    """signoff's run folder when it runs us, else one of our own for the bench and corner."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / bench / corner_name()


def keep_report(path, text):
    """Write a command's report, or its failure, to path when one is given."""
    if path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text + "\n")


def check_leaves(netlist):
    missing = [cell for cell in LEAVES if f".subckt {cell} " not in netlist.lower()]
    if missing:
        raise SimulationError("leaf netlists missing: " + ", ".join(missing) + " (run make netlist)")


def run(deck, folder, name="run", timeout=1800, hspice=True):
    """Run one ngspice deck in batch mode in its own folder; return the log text.

    hspice=False leaves out HSPICE compatibility, which costs operating-point sweeps of many
    codes about 28 Newton steps a point instead of 17."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    (folder / ".spiceinit").write_text(init + ("set ngbehavior=hsa\n" if hspice else ""))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    fatal = [line for line in text.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
             or "could not find a valid modelname" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"{path}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(fatal[:3]) + f" (log {log})")
    return text


def read_table(path, columns):
    """Read a wrdata file written with 'set wr_singlescale': time then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: waveform file missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled waveform file") from error
    if data.shape[0] < 2 or data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected time and {columns} columns, got shape {data.shape}")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def measures(log):
    """Values of .meas lines in an ngspice log, as name -> float."""
    values = {}
    for line in log.splitlines():
        if "=" in line and not line.lstrip().startswith(("*", ".")):
            name, _, rest = line.partition("=")
            name = name.strip().lower()
            token = rest.split()[0] if rest.split() else ""
            if name and " " not in name:
                try:
                    values[name] = float(token)
                except ValueError:
                    pass
    return values
