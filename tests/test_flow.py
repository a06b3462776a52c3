import os
import re
import subprocess
from pathlib import Path

import pytest

from rx.bench import flow
from rx.bench.flow import (FlowError, combine, combine_top_code, corner_libraries, machine_cores,
                           parse_derates, parse_route, parse_timing, parse_top_code, run_flow)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# CONFIGURATION

def test_corner_libraries():
    text = ("export CORNERS = slow fast\n"
            "export SLOW_LIB_FILES = $(LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
            "export FAST_LIB_FILES = $(LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")
    assert corner_libraries(text) == {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
                                      "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_corner_library_missing_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        corner_libraries("export SLOW_LIB_FILES = $(LIB)/slow.lib\n")


# TIMING

def test_timing_slow():
    figures = parse_timing(case("flow_timing_slow.log"))
    assert figures == {"corner": "slow", "setup_slack_ns": 0.263, "hold_slack_ns": 0.041,
                       "cells": 14327, "area_um2": 118234.0, "utilisation_pct": 44.0}


def test_timing_negative_hold():
    assert parse_timing(case("flow_timing_fast.log"))["hold_slack_ns"] == -0.017


@pytest.mark.parametrize("line", ["rx setup_slack_ns 0.2630", "rx hold_slack_ns 0.0410",
                                  "rx cells 14327", "rx corner slow",
                                  "Design area 118234 um^2 44% utilization."])
def test_timing_missing_line_fails(line):
    with pytest.raises(FlowError):
        parse_timing(case("flow_timing_slow.log").replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [("setup_slack_ns 0.2630", "setup_slack_ns 0.2x30"),
                                      ("hold_slack_ns 0.0410", "hold_slack_ns nan"),
                                      ("rx cells 14327", "rx cells many")])
def test_timing_garbled_value_fails(old, new):
    with pytest.raises(FlowError):
        parse_timing(case("flow_timing_slow.log").replace(old, new))


def test_timing_without_paths_fails():
    # OpenSTA gives 1e30 when no path is constrained
    text = case("flow_timing_slow.log").replace("setup_slack_ns 0.2630", "setup_slack_ns 1e+30")
    with pytest.raises(FlowError, match="no constrained path"):
        parse_timing(text)


def test_timing_repeated_line_fails():
    text = case("flow_timing_slow.log") + "rx setup_slack_ns 1.0\n"
    with pytest.raises(FlowError, match="twice"):
        parse_timing(text)


def slow_and_fast():
    slow = parse_timing(case("flow_timing_slow.log"))
    fast = parse_timing(case("flow_timing_fast.log"))
    slow["derate_pct"], fast["derate_pct"] = 5.0, 3.0
    return slow, fast


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_combine_takes_the_worst_corner(order):
    slow, fast = slow_and_fast()
    corners = {"slow": slow, "fast": fast}
    figures = combine({name: corners[name] for name in order})
    assert figures["setup_slack_ns"] == 0.263
    assert figures["hold_slack_ns"] == -0.017
    assert figures["derate_pct"] == 3.0
    assert figures["setup_slack_fast_ns"] == 3.12


def test_combine_missing_corner_fails():
    slow, _ = slow_and_fast()
    with pytest.raises(FlowError, match="corners"):
        combine({"slow": slow})


# DERATES

def test_derate_read_back():
    # The instance's own 8 % leaves the design's 5 %
    assert parse_derates(case("flow_applied.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_derate_takes_the_smallest(reverse):
    commands = case("flow_applied_split.sdc").splitlines()
    if reverse:
        commands.reverse()
    assert parse_derates("\n".join(commands)) == pytest.approx(3.0)


def test_derate_of_ten_percent():
    text = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"
    assert parse_derates(text) == pytest.approx(10.0)


def test_derate_with_the_wrong_sign():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 1.0500\n"
    assert parse_derates(text) == pytest.approx(-5.0)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "create_clock -name clk_r -period 2.0000 [get_ports {clk_r}]\n",
    "",
])
def test_derate_missing_fails(text):
    with pytest.raises(FlowError, match="no "):
        parse_derates(text)


@pytest.mark.parametrize("text", ["set_timing_derate -early 0.95x\nset_timing_derate -late 1.05\n",
                                  "set_timing_derate 0.95\nset_timing_derate -late 1.05\n"])
def test_derate_garbled_fails(text):
    with pytest.raises(FlowError, match="unparsed"):
        parse_derates(text)


# ROUTE

def test_route_final_count():
    assert parse_route(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_clean():
    log = case("flow_route.log").replace("violations = 2.", "violations = 0.")
    assert parse_route(log, "") == 0


def test_route_count_and_report_disagree_fails():
    log = case("flow_route.log").replace("violations = 2.", "violations = 0.")
    with pytest.raises(FlowError, match="DRC report lists 2"):
        parse_route(log, case("flow_route_drc.rpt"))


def test_route_incomplete_fails():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="did not complete"):
        parse_route(log, case("flow_route_drc.rpt"))


def test_route_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        parse_route("[INFO DRT-0198] Complete detail routing.\n", "")


# THE RING'S TOP CODE

def test_top_code_slow():
    figures = parse_top_code(case("flow_top_code_slow.log"), 1.5)
    assert figures == {"corner": "slow", "top_period_ns": 1.5, "top_setup_slack_ns": 0.142,
                       "top_hold_slack_ns": 0.3568}


def test_top_code_at_another_period_fails():
    # The session timed clk_r at 2 ns, not at the top code
    text = case("flow_top_code_slow.log").replace("top_period_ns 1.5000", "top_period_ns 2.0000")
    with pytest.raises(FlowError, match="period"):
        parse_top_code(text, 1.5)


@pytest.mark.parametrize("line", ["rx top_period_ns 1.5000", "rx top_endpoints 58",
                                  "rx top_setup_slack_ns 0.1420", "rx top_hold_slack_ns 0.3568"])
def test_top_code_missing_line_fails(line):
    with pytest.raises(FlowError):
        parse_top_code(case("flow_top_code_slow.log").replace(line + "\n", ""), 1.5)


@pytest.mark.parametrize("old, new", [("top_setup_slack_ns 0.1420", "top_setup_slack_ns 0.1.20"),
                                      ("top_hold_slack_ns 0.3568", "top_hold_slack_ns 1e+30"),
                                      ("top_endpoints 58", "top_endpoints 0")])
def test_top_code_garbled_value_fails(old, new):
    with pytest.raises(FlowError):
        parse_top_code(case("flow_top_code_slow.log").replace(old, new), 1.5)


def test_top_code_unmatched_cells_fail():
    text = case("flow_top_code_slow.log") + "rx error no cell matches u_fll.word_*\n"
    with pytest.raises(FlowError, match="no cell matches"):
        parse_top_code(text, 1.5)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_top_code_takes_the_worst_of_setup_and_hold(order):
    corners = {"slow": {"top_period_ns": 1.5, "top_setup_slack_ns": 0.142, "top_hold_slack_ns": 0.357},
               "fast": {"top_period_ns": 1.3, "top_setup_slack_ns": 0.61, "top_hold_slack_ns": 0.087}}
    figures = combine_top_code({name: corners[name] for name in order})
    assert figures["top_code_slack_ns"] == 0.087
    assert figures["top_setup_slack_slow_ns"] == 0.142
    assert figures["top_period_fast_ns"] == 1.3


def test_top_code_missing_corner_fails():
    with pytest.raises(FlowError, match="corners"):
        combine_top_code({"fast": {"top_period_ns": 1.3, "top_setup_slack_ns": 0.6,
                                   "top_hold_slack_ns": 0.1}})


# THREADS

def test_machine_cores_as_nproc_counts_them():
    assert machine_cores() == len(os.sched_getaffinity(0)) >= 1


@pytest.mark.parametrize("code", [0, 2])
def test_flow_runs_on_every_core(tmp_path, monkeypatch, code):
    seen = {}

    def fake_run(command, stdout, stderr, env):
        seen.update(command=command, env=env)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(flow.subprocess, "run", fake_run)
    monkeypatch.setattr(flow, "machine_cores", lambda: 6)
    monkeypatch.delenv("NUM_CORES", raising=False)
    if code:
        with pytest.raises(FlowError, match="code 2"):
            run_flow(tmp_path / "work")
    else:
        assert run_flow(tmp_path / "work") == 6
    assert seen["env"]["NUM_CORES"] == "6"
    assert seen["env"]["WORK_HOME"] == str(tmp_path / "work")
    assert seen["command"][0].endswith("flow/run.sh")


# POWER

def power_session(tmp_path, monkeypatch, gate_lines):
    """run_power on the gated case netlist, with the activity run and OpenSTA stood in by cases."""
    from test_power import ACTIVITY_DUMP

    vcd = tmp_path / "activity.vcd"
    vcd.write_text(ACTIVITY_DUMP)
    results = tmp_path / flow.RESULTS
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(case("power_netlist_gated.v"))

    def fake_sta(work, corner, library, script, folder_name, **settings):
        assert (corner, script) == ("typical", "power.tcl")
        Path(settings["INSTANCE_POWER"]).write_text(case("power_instances_gated.json"))
        return case("power_report.log") + gate_lines

    monkeypatch.setattr(flow, "run_activity", lambda work: vcd)
    monkeypatch.setattr(flow, "run_sta", fake_sta)
    return flow.run_power(tmp_path)


def gate_lines(drop=None):
    return "".join(line + "\n" for line in case("power_gates.log").splitlines()
                   if line.startswith("rx clock_gate") and (drop is None or drop not in line))


def test_power_counts_flip_flops_gates_and_cells(tmp_path, monkeypatch):
    figures = power_session(tmp_path, monkeypatch, gate_lines())
    assert figures["logic_power_mw"] == pytest.approx(33.61)
    assert figures["logic_flip_flops"] == 5
    assert figures["logic_flip_flops_block_offset_cal"] == 3
    assert figures["logic_flip_flops_block_regs"] == 1
    assert figures["logic_flip_flops_block_prbs_check"] == 1
    assert figures["logic_clock_gates"] == 3 and figures["logic_clock_gates_off"] == 2
    # The gate and its enable's logic count with offset_cal, the tree behind the gate with the tree
    assert figures["logic_power_block_offset_cal_mw"] == pytest.approx(1.0 + 5.0 + 0.61)
    assert figures["logic_power_block_clock_tree_mw"] == pytest.approx(22.0)
    assert figures["logic_power_clk_r_mw"] == pytest.approx(33.61)


def test_power_with_a_gate_missing_from_the_report_fails(tmp_path, monkeypatch):
    lines = gate_lines(drop="u_regs").replace("rx clock_gates 3", "rx clock_gates 2")
    with pytest.raises(FlowError, match="u_regs.u_gate.u_cell"):
        power_session(tmp_path, monkeypatch, lines)


def test_global_route_hook_is_there():
    text = (flow.FLOW_DIR / "config.mk").read_text()
    hooks = re.findall(r"^export\s+PRE_GLOBAL_ROUTE_TCL\s*=\s*\$\(RX_ROOT\)/(\S+)\s*$", text, re.M)
    assert len(hooks) == 1 and (flow.ROOT / hooks[0]).is_file()
