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

from rx.bench import power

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


def report_lines(text, names, what):
    """The named values of an OpenSTA log's rx lines, each given once."""
    if re.search(r"^rx error", text, re.M):
        raise FlowError(f"{what}: {re.search(r'^rx error.*$', text, re.M).group(0)}")
    values = {}
    for name, value in TIMING_LINE.findall(text):
        if name in values:
            raise FlowError(f"{what}: {name} given twice")
        values[name] = value
    for name in names:
        if name not in values:
            raise FlowError(f"{what}: no {name} line")
    return values


def slack_value(values, name, what):
    try:
        slack = float(values[name])
    except ValueError:
        raise FlowError(f"{what}: unparsed {name} {values[name]!r}") from None
    if not math.isfinite(slack) or abs(slack) >= NO_PATH:
        raise FlowError(f"{what}: {name} {values[name]} means no constrained path")
    return slack


def parse_timing(text):
    """Slacks, cell count, area and utilisation of one corner's OpenSTA log."""
    values = report_lines(text, ("corner", "setup_slack_ns", "hold_slack_ns", "cells"),
                          "timing report")
    figures = {"corner": values["corner"]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        figures[name] = slack_value(values, name, "timing report")
    if not values["cells"].isdigit() or int(values["cells"]) == 0:
        raise FlowError(f"timing report: unparsed cell count {values['cells']!r}")
    figures["cells"] = int(values["cells"])
    area = AREA_LINE.findall(text)
    if len(area) != 1:
        raise FlowError(f"timing report: expected one design area line, found {len(area)}")
    figures["area_um2"] = float(area[0][0])
    figures["utilisation_pct"] = float(area[0][1])
    return figures


# THE RING'S TOP CODE
# The ring bench's highest frequency over all codes is 626.7 MHz at ss and 762.1 MHz at ff on
# the extracted ring with both lanes' clock buffers. Its ss corner runs at 1.71 V, and at 1.89 V
# the ring is about 2.7 % faster (150 ppm/mV), so the slow library is timed at 667 MHz and the
# fast one at 769 MHz.
TOP_PERIOD_NS = {"slow": 1.50, "fast": 1.30}


def parse_top_code(text, period_ns):
    """Slacks into the divider and the fll's word count at the top code's period."""
    names = ("corner", "top_period_ns", "top_endpoints", "top_setup_slack_ns", "top_hold_slack_ns")
    values = report_lines(text, names, "top-code timing")
    try:
        period = float(values["top_period_ns"])
    except ValueError:
        raise FlowError(f"top-code timing: unparsed period {values['top_period_ns']!r}") from None
    if abs(period - period_ns) > 1e-4:
        raise FlowError(f"top-code timing: clk_r period {period} ns, expected {period_ns}")
    if not values["top_endpoints"].isdigit() or int(values["top_endpoints"]) == 0:
        raise FlowError(f"top-code timing: unparsed endpoint count {values['top_endpoints']!r}")
    return {"corner": values["corner"], "top_period_ns": period,
            "top_setup_slack_ns": slack_value(values, "top_setup_slack_ns", "top-code timing"),
            "top_hold_slack_ns": slack_value(values, "top_hold_slack_ns", "top-code timing")}


def combine_top_code(corners):
    """Worst top-code slack over the corners, setup and hold, and each corner's own."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"top-code timing: corners {sorted(corners)}, expected {sorted(CORNERS)}")
    figures = {"top_code_slack_ns": min(min(c["top_setup_slack_ns"], c["top_hold_slack_ns"])
                                        for c in corners.values())}
    for corner, values in corners.items():
        figures[f"top_period_{corner}_ns"] = values["top_period_ns"]
        figures[f"top_setup_slack_{corner}_ns"] = values["top_setup_slack_ns"]
        figures[f"top_hold_slack_{corner}_ns"] = values["top_hold_slack_ns"]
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


def machine_cores():
    """Cores this process may run on, as nproc counts them."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # Every core: the flow is listed first and takes what the other benches leave idle
    cores = machine_cores()
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES=str(cores))
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(FLOW_DIR / "run.sh")], stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh failed with code {result.returncode}, see {work / 'flow.log'}")
    return cores


def run_sta(work, corner, library, script, folder_name, **settings):
    """One OpenSTA session on the routed database at a corner. Returns its log."""
    folder = work / folder_name / corner
    folder.mkdir(parents=True, exist_ok=True)
    results = work / RESULTS
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library
    inputs = {"LIBERTY": liberty, "ODB": results / "6_final.odb", "SPEF": results / "6_final.spef",
              "SDC": FLOW_DIR / "constraint.sdc"}
    for name, path in inputs.items():
        if not path.is_file():
            raise FlowError(f"{folder_name} at {corner}: no {name} file {path}")
    environment = dict(os.environ, CORNER=corner, **{name: str(path) for name, path in inputs.items()},
                       **{name: str(value) for name, value in settings.items()})
    with open(folder / "sta.log", "w") as log:
        result = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(FLOW_DIR / script)],
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = read(folder / "sta.log")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{folder_name} at {corner} failed, see {folder / 'sta.log'}")
    return text


def run_timing(work, corner, library):
    applied = work / "timing" / corner / "applied.sdc"
    applied.parent.mkdir(parents=True, exist_ok=True)
    applied.unlink(missing_ok=True)
    text = run_sta(work, corner, library, "timing.tcl", "timing", APPLIED_SDC=applied)
    figures = parse_timing(text)
    if figures["corner"] != corner:
        raise FlowError(f"timing at {corner}: the log names corner {figures['corner']}")
    figures["derate_pct"] = parse_derates(read(applied))
    return figures


def run_top_code(work, corner, library):
    period = TOP_PERIOD_NS[corner]
    text = run_sta(work, corner, library, "top_code.tcl", "top_code", TOP_PERIOD=period)
    figures = parse_top_code(text, period)
    if figures["corner"] != corner:
        raise FlowError(f"top-code timing at {corner}: the log names corner {figures['corner']}")
    return figures


# POWER
# The logic's power is read at tt with the switching of bench/logic/activity.py, a PRBS run of
# rx_digital in run with both lanes, and given per bit at the two lanes' 2 Gb/s.
TYPICAL_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
BIT_RATE = 2e9
ACTIVITY_SCOPE = ["lane_bench", "u_rx"]
# Registers whose RTL name the run dumps. Unpacked arrays are not dumped, and their registers
# keep OpenSTA's default activity.
ANNOTATED_MIN_PCT = 95
# Roots of the clock nets: the ports and deser's divider registers
CLOCK_ROOTS = {"clk_r": "clk_r", "ref_clk": "ref_clk",
               "u_path.u_deser.clk_half": "clk_half", "u_path.u_deser.clk_word": "clk_word"}


def run_activity(work):
    """The PRBS run's VCD of rx_digital, from the logic bench's activity module."""
    from rx.bench.logic import BENCH_DIR, run_module

    folder = work / "activity"
    shutil.rmtree(folder, ignore_errors=True)
    for entry in (str(ROOT), str(BENCH_DIR)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    tests, failed = run_module(BENCH_DIR / "activity.py", folder, dumps=True)
    if tests != 1 or failed:
        raise FlowError(f"activity run failed ({', '.join(failed) or 'no test'}), see {folder / 'test.log'}")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise FlowError(f"activity run wrote no {vcd}")
    return vcd


def run_power(work):
    vcd = run_activity(work)
    folder = work / "power"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        activity, window_s, ended = power.parse_vcd(read(vcd), ACTIVITY_SCOPE)
        if not ended:
            raise FlowError(f"{vcd}: the run did not stop its dump")
        (folder / "activity.tcl").write_text(power.activity_tcl(activity, window_s))
        instances = folder / "instances.json"
        instances.unlink(missing_ok=True)
        text = run_sta(work, "typical", TYPICAL_LIBRARY, "power.tcl", "power", SCOPE="/".join(ACTIVITY_SCOPE),
                       VCD=vcd, ACTIVITY=folder / "activity.tcl", INSTANCE_POWER=instances)
        total, registers, annotated = power.parse_power_report(text)
        groups = power.parse_power_groups(text)
        gate_activity = power.parse_clock_gates(text)
        cells, _ = power.parse_netlist(read(work / RESULTS / "6_final.v"))
        where = power.attribute(cells, CLOCK_ROOTS)
        blocks, domains, table = power.breakdown(power.parse_instance_power(read(instances)), where, total)
        flip_flops = power.flip_flops(cells, where)
        gates = power.clock_gates(cells)
    except power.PowerError as error:
        raise FlowError(str(error)) from None
    differ = sorted(set(gate_activity) ^ set(gates))
    if differ:
        raise FlowError(f"power: the netlist's clock gates and OpenSTA's differ in {', '.join(differ[:5])}")
    annotated_pct = 100 * annotated / registers
    if annotated_pct < ANNOTATED_MIN_PCT:
        raise FlowError(f"power: {annotated} of {registers} registers take the run's activity, "
                        f"under {ANNOTATED_MIN_PCT} %")
    lines = [f"{'block':<16}{'domain':<10}{'mW':>9}"]
    for (block, domain), watts in sorted(table.items(), key=lambda item: -item[1]):
        lines.append(f"{block:<16}{domain:<10}{watts * 1e3:9.3f}")
    (folder / "breakdown.txt").write_text("\n".join(lines) + "\n")
    figures = {"logic_power_mw": total * 1e3, "logic_energy_pj_per_bit": total / BIT_RATE * 1e12,
               "activity_window_us": window_s * 1e6, "registers_annotated_pct": annotated_pct,
               "logic_flip_flops": sum(flip_flops.values()),
               "logic_clock_gates": len(gates), "logic_clock_gates_off": len(power.gates_off(gate_activity))}
    for block, count in sorted(flip_flops.items()):
        figures[f"logic_flip_flops_block_{block.replace(' ', '_')}"] = count
    for group, watts in groups.items():
        figures[f"logic_power_{group.lower()}_mw"] = watts * 1e3
    for domain, watts in sorted(domains.items()):
        figures[f"logic_power_{domain}_mw"] = watts * 1e3
    for block, watts in sorted(blocks.items()):
        if abs(watts) < 1e-9:
            continue
        figures[f"logic_power_block_{block.replace(' ', '_')}_mw"] = watts * 1e3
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
            figures["flow_threads"] = run_flow(work)
            end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures["flow_cpu_minutes"] = (end_cpu.ru_utime + end_cpu.ru_stime
                                           - start_cpu.ru_utime - start_cpu.ru_stime) / 60
            figures["flow_wall_minutes"] = (time.monotonic() - start) / 60
        corners = {corner: run_timing(work, corner, libraries[corner]) for corner in CORNERS}
        top_code = {corner: run_top_code(work, corner, libraries[corner]) for corner in CORNERS}
        route = parse_route(read(work / LOGS / "5_2_route.log"),
                            read(work / REPORTS / "5_route_drc.rpt"))
        figures.update(combine(corners))
        figures.update(combine_top_code(top_code))
        figures.update(run_power(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures["route_violations"] = route
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
