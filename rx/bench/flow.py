import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FLOW_DIR = ROOT / "flow"
RESULTS = Path("results/sky130hd/rx_digital/base")
LOGS = Path("logs/sky130hd/rx_digital/base")
REPORTS = Path("reports/sky130hd/rx_digital/base")
CORNERS = ("slow", "fast")
# OpenSTA's slack when nothing is constrained
NO_PATH = 1e29


class FlowError(Exception):
    pass


# CONFIGURATION

def corner_libraries(config_text):
    """Liberty file name of each corner in flow/config.mk."""
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^export\s+{corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$",
                           config_text, re.M)
        if len(found) != 1:
            raise FlowError(f"config.mk: expected one {corner.upper()}_LIB_FILES line, found {len(found)}")
        libraries[corner] = found[0].rsplit("/", 1)[-1]
    return libraries


# TIMING REPORT

TIMING_LINE = re.compile(r"^rx (\w+) (\S+)\s*$", re.M)
AREA_LINE = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.\s*$", re.M)


def parse_timing(text):
    """Slacks, cell count, area and utilisation of one corner's OpenSTA log."""
    values = {}
    for name, value in TIMING_LINE.findall(text):
        if name in values:
            raise FlowError(f"timing report: {name} given twice")
        values[name] = value
    for name in ("corner", "setup_slack_ns", "hold_slack_ns", "cells"):
        if name not in values:
            raise FlowError(f"timing report: no {name} line")
    figures = {"corner": values["corner"]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(values[name])
        except ValueError:
            raise FlowError(f"timing report: unparsed {name} {values[name]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"timing report: {name} {values[name]} means no constrained path")
        figures[name] = slack
    if not values["cells"].isdigit() or int(values["cells"]) == 0:
        raise FlowError(f"timing report: unparsed cell count {values['cells']!r}")
    figures["cells"] = int(values["cells"])
    area = AREA_LINE.findall(text)
    if len(area) != 1:
        raise FlowError(f"timing report: expected one design area line, found {len(area)}")
    figures["area_um2"] = float(area[0][0])
    figures["utilisation_pct"] = float(area[0][1])
    return figures


# DERATES

DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("data", "clock")
DERATE_EDGES = ("rise", "fall")


def sdc_commands(text):
    """Commands of an SDC text, continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines()
            if line.strip() and not line.strip().startswith("#")]


def parse_derates(sdc_text):
    """Smallest design-wide derate in percent over early and late, cells and nets, data and
    clock, rise and fall, from the set_timing_derate commands of a written SDC. Each must
    be set, early below 1 and late above it."""
    factors = {}
    for command in sdc_commands(sdc_text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        timing = [w[1:] for w in words if w in ("-early", "-late")]
        types = [w[1:] for w in words if w in ("-cell_delay", "-net_delay", "-cell_check")]
        paths = [w[1:] for w in words if w in ("-data", "-clock")] or list(DERATE_PATHS)
        edges = [w[1:] for w in words if w in ("-rise", "-fall")] or list(DERATE_EDGES)
        rest = [w for w in words[1:] if not w.startswith("-")]
        if len(timing) != 1 or len(rest) < 1:
            raise FlowError(f"derate: unparsed command {command!r}")
        if len(rest) > 1 or "[" in command:
            # An instance's own derate does not set the design's
            continue
        try:
            factor = float(rest[0])
        except ValueError:
            raise FlowError(f"derate: unparsed factor in {command!r}") from None
        for kind in types or DERATE_TYPES:
            for path in paths:
                for edge in edges:
                    factors[(timing[0], kind, path, edge)] = factor
    percents = []
    for timing in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in DERATE_PATHS:
                for edge in DERATE_EDGES:
                    key = (timing, kind, path, edge)
                    if key not in factors:
                        raise FlowError(f"derate: no {timing} {kind} derate on {path} {edge}")
                    factor = factors[key]
                    percents.append((1 - factor if timing == "early" else factor - 1) * 100)
    return min(percents)


# DETAILED ROUTE

VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def parse_route(log_text, drc_text):
    """Violations of the final detailed route: the route log's last count, which the
    violations listed in its DRC report must match."""
    if "Complete detail routing" not in log_text:
        raise FlowError("route log: detailed routing did not complete")
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowError("route log: no violation count")
    final = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != final:
        raise FlowError(f"route: the log counts {final} violations, the DRC report lists {listed}")
    return final


def combine(corners):
    """Worst slacks and derate over the corners, and the slow corner's size."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"timing: corners {sorted(corners)}, expected {sorted(CORNERS)}")
    figures = {
        "setup_slack_ns": min(c["setup_slack_ns"] for c in corners.values()),
        "hold_slack_ns": min(c["hold_slack_ns"] for c in corners.values()),
        "derate_pct": min(c["derate_pct"] for c in corners.values()),
        "cells": corners["slow"]["cells"],
        "area_um2": corners["slow"]["area_um2"],
        "utilisation_pct": corners["slow"]["utilisation_pct"],
    }
    for corner, values in corners.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    return figures


# RUNS

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, WORK_HOME=str(work))
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(FLOW_DIR / "run.sh")], stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh failed with code {result.returncode}, see {work / 'flow.log'}")


def run_timing(work, corner, library):
    folder = work / "timing" / corner
    folder.mkdir(parents=True, exist_ok=True)
    results = work / RESULTS
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library
    inputs = {"LIBERTY": liberty, "ODB": results / "6_final.odb", "SPEF": results / "6_final.spef",
              "SDC": FLOW_DIR / "constraint.sdc"}
    for name, path in inputs.items():
        if not path.is_file():
            raise FlowError(f"timing at {corner}: no {name} file {path}")
    applied = folder / "applied.sdc"
    applied.unlink(missing_ok=True)
    environment = dict(os.environ, CORNER=corner, APPLIED_SDC=str(applied),
                       **{name: str(path) for name, path in inputs.items()})
    with open(folder / "sta.log", "w") as log:
        result = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit",
                                 str(FLOW_DIR / "timing.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = read(folder / "sta.log")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"timing at {corner} failed, see {folder / 'sta.log'}")
    figures = parse_timing(text)
    if figures["corner"] != corner:
        raise FlowError(f"timing at {corner}: the log names corner {figures['corner']}")
    figures["derate_pct"] = parse_derates(read(applied))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on rx_digital and time the routed result.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the last run in the work folder instead of running the flow")
    args = parser.parse_args()

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    try:
        libraries = corner_libraries(read(FLOW_DIR / "config.mk"))
        figures = {}
        if not args.reuse:
            start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
            start = time.monotonic()
            run_flow(work)
            end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures["flow_cpu_minutes"] = (end_cpu.ru_utime + end_cpu.ru_stime
                                           - start_cpu.ru_utime - start_cpu.ru_stime) / 60
            figures["flow_wall_minutes"] = (time.monotonic() - start) / 60
        corners = {corner: run_timing(work, corner, libraries[corner]) for corner in CORNERS}
        route = parse_route(read(work / LOGS / "5_2_route.log"),
                            read(work / REPORTS / "5_route_drc.rpt"))
        figures.update(combine(corners))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures["route_violations"] = route
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
