from pathlib import Path

import pytest

from rx.bench import power
from rx.bench.power import (PowerError, activity_tcl, attribute, breakdown, clock_gates, flip_flops,
                            gates_off, parse_clock_gates, parse_instance_power,
                            parse_netlist, parse_power_groups, parse_power_report, parse_vcd,
                            register_key)

CASES = Path(__file__).resolve().parent / "cases"
SCOPE = ["lane_bench", "u_rx"]
ROOTS = {"clk_r": "clk_r", "u_path.u_deser.clk_half": "clk_half"}


# A short value-change dump: clk_r, a constant vector, and deser's count and clk_half
# under lane_bench/u_rx, with record outside the scope
ACTIVITY_DUMP = """$date
	today
$end
$timescale
	1ps
$end
$scope module lane_bench $end
$var reg 1 ! record $end
$scope module u_rx $end
$var wire 1 " clk_r $end
$var wire 2 # state [1:0] $end
$scope module u_path $end
$scope module u_deser $end
$var reg 1 $ clk_half $end
$var reg 2 % count [1:0] $end
$upscope $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
#1000
$dumpvars
0"
b10 #
1$
b0 %
$end
#2000
1"
b1 %
#3000
0"
0$
#4000
1"
b11 %
#5000
0"
1$
#6000
1"
b10 %
#7000
0"
0$
#9000
1"
#10000
$dumpoff
x"
bx #
x$
bx %
$end
#12000
0"
"""


def case(name):
    return (CASES / name).read_text()


# VALUE CHANGE DUMP

def test_vcd_toggles_and_duty():
    activity, window, ended = parse_vcd(ACTIVITY_DUMP, SCOPE)
    assert window == pytest.approx(9e-9)
    assert ended
    assert activity["clk_r"] == (7, pytest.approx(4 / 9))
    assert activity["u_path.u_deser.clk_half"] == (3, pytest.approx(4 / 9))
    assert activity["state[1]"] == (0, 1.0) and activity["state[0]"] == (0, 0.0)


def test_vcd_vector_bits_in_order():
    # count steps 00 01 11 10: bit 0 rises first and falls last
    activity, _, _ = parse_vcd(ACTIVITY_DUMP, SCOPE)
    assert activity["u_path.u_deser.count[0]"] == (2, pytest.approx(4 / 9))
    assert activity["u_path.u_deser.count[1]"] == (1, pytest.approx(6 / 9))


def test_vcd_keeps_to_the_scope_and_stops_at_dumpoff():
    activity, _, _ = parse_vcd(ACTIVITY_DUMP, SCOPE)
    assert "record" not in activity
    # The unknowns of $dumpoff and the edge after it count for nothing
    assert activity["clk_r"][0] == 7


def test_vcd_without_dumpoff_runs_to_the_last_stamp():
    text = ACTIVITY_DUMP.split("#10000")[0]
    activity, window, ended = parse_vcd(text, SCOPE)
    assert not ended
    assert window == pytest.approx(8e-9)
    assert activity["clk_r"][0] == 7


@pytest.mark.parametrize("old, new", [("#4000", "#4x00"), ("b11 %", "b1q %"), ("#6000", "#500")])
def test_vcd_garbled_fails(old, new):
    with pytest.raises(PowerError):
        parse_vcd(ACTIVITY_DUMP.replace(old, new), SCOPE)


def test_vcd_truncated_fails():
    with pytest.raises(PowerError):
        parse_vcd(ACTIVITY_DUMP.split("$enddefinitions")[0], SCOPE)


def test_vcd_wrong_scope_fails():
    with pytest.raises(PowerError, match="scope"):
        parse_vcd(ACTIVITY_DUMP, ["lane_bench", "u_other"])


# REGISTERS

def test_register_key():
    assert register_key("u_path.u_deser.count[0]$_DFF_P_") == "u_path.u_deser.count[0]"
    assert register_key("u_fll.lost$_DFFE_PP0P_") == "u_fll.lost"
    assert register_key("_12345_") is None


def test_register_placed_by_hand_takes_its_q_net():
    assert register_key("u_path.count_hold_flop", "u_path.count_hold") == "u_path.count_hold"
    assert register_key("u_path.count_hold$_DFF_P_", "u_path.other") == "u_path.count_hold"
    assert register_key("u_path.count_hold_flop", "_04711_") is None
    assert register_key("u_path.count_hold_flop") is None


def test_activity_tcl_density_per_nanosecond():
    text = activity_tcl({"u_path.u_deser.count[0]": (2, 0.25)}, 4e-9)
    assert "{u_path.u_deser.count[0]} {0.5 0.25}" in text


def test_block_of_each_lane():
    assert power.name_block("u_path.u_dsw.carry_q[2]") == "dsw"
    assert power.name_block("u_path_b.u_dsw.carry_q[2]") == "dsw_b"
    assert power.name_block("u_path_b.u_deser.pair[3]") == "deser_b"
    assert power.name_block("u_path_b.err_count[1]") == "path_b"
    assert power.name_block("u_path.err_count[1]") == "path"
    assert power.name_block("u_offset_cal_b.code[4][0]") == "offset_cal_b"
    assert power.name_block("u_prbs_check_b.history[3]") == "prbs_check_b"
    assert power.name_block("valid_enable") == "rx_digital"


# NETLIST

def test_netlist_cells_and_ports():
    cells, ports = parse_netlist(case("power_netlist.v"))
    assert ports == {"clk_r": "input", "d[0]": "input", "d[1]": "input", "word": "output"}
    assert cells["u_path.u_deser.count[0]$_DFF_P_"] == (
        "sky130_fd_sc_hd__dfxtp_1", {"D": "_01_", "Q": "u_path.u_deser.count[0]", "CLK": "root"})
    assert len(cells) == 9


def test_attribution_by_block_and_domain():
    cells, ports = parse_netlist(case("power_netlist.v"))
    where = attribute(cells, ROOTS)
    assert where["u_path.u_deser.count[0]$_DFF_P_"] == ("deser", "clk_r")
    assert where["u_fll.word_lower[0]$_DFF_PP0_"] == ("fll", "clk_half")
    assert where["clkbuf_0_clk_r"] == ("clock tree", "clk_r")
    assert where["clkload0"] == ("clock tree", "clk_r")
    assert where["rx_clock_half_buffer"] == ("clock tree", "clk_half")
    assert where["_11_"] == ("fll", "clk_half")
    assert where["_10_"] == ("deser", "clk_r")
    assert where["_12_"] == ("ports", "none")


def test_clock_without_root_fails():
    cells, ports = parse_netlist(case("power_netlist.v"))
    with pytest.raises(PowerError, match="clock"):
        attribute(cells, {"clk_r": "clk_r"})


def test_netlist_without_cells_fails():
    with pytest.raises(PowerError):
        parse_netlist("module rx_digital (a);\n input a;\nendmodule\n")


# POWER REPORTS

def test_power_report():
    assert parse_power_report(case("power_report.log")) == (pytest.approx(0.03361), 2152, 2084)


@pytest.mark.parametrize("old, new", [("3.3610e-02 100.0%", "nan 100.0%"), ("rx registers 2152\n", ""),
                                      ("Total ", "Sum "), ("rx registers_annotated 2084", "rx registers_annotated 3000")])
def test_power_report_garbled_fails(old, new):
    with pytest.raises(PowerError):
        parse_power_report(case("power_report.log").replace(old, new))


def test_instance_power_with_escaped_names():
    power = parse_instance_power(case("power_instances.json"))
    assert power["u_path.u_deser.count[0]$_DFF_P_"] == pytest.approx(4e-3)
    assert len(power) == 4


def test_instance_power_garbled_fails():
    with pytest.raises(PowerError):
        parse_instance_power(case("power_instances.json").replace('"total": 1.0e-3', '"total": "lots"'))
    with pytest.raises(PowerError):
        parse_instance_power(case("power_instances.json")[:-40])


@pytest.mark.parametrize("reverse", [False, True])
def test_breakdown_adds_up(reverse):
    where = {"clkbuf_0_clk_r": ("clock tree", "clk_r"), "u_path.u_deser.count[0]$_DFF_P_": ("deser", "clk_r"),
             "_11_": ("fll", "clk_half")}
    power = parse_instance_power(case("power_instances.json"))
    if reverse:
        power = dict(reversed(list(power.items())))
    blocks, domains, table = breakdown(power, where, 7e-3)
    assert blocks["deser"] == pytest.approx(4e-3) and blocks["clock tree"] == pytest.approx(2e-3)
    assert domains["clk_r"] == pytest.approx(6e-3) and domains["clk_half"] == pytest.approx(1e-3)
    assert table[("physical", "none")] == pytest.approx(1e-11)


def test_breakdown_short_of_the_total_fails():
    power = parse_instance_power(case("power_instances.json"))
    with pytest.raises(PowerError, match="adds up"):
        breakdown(power, {}, 14e-3)


def test_power_groups():
    groups = parse_power_groups(case("power_report.log"))
    assert groups == {"Sequential": pytest.approx(1.374e-2), "Combinational": pytest.approx(7.23e-3),
                      "Clock": pytest.approx(1.264e-2)}


def test_power_groups_missing_fails():
    with pytest.raises(PowerError, match="groups"):
        parse_power_groups(case("power_report.log").replace("Clock ", "Clocks "))


# CLOCK GATES
GATED = {"clk_r": "clk_r", "ref_clk": "ref_clk"}


def gated_netlist(text=None):
    cells, _ = parse_netlist(text if text is not None else case("power_netlist_gated.v"))
    return cells


def test_gate_counts_with_the_block_it_clocks():
    where = attribute(gated_netlist(), GATED)
    # Two offset_cal registers and one of regs behind it, and prbs_check's behind its own gate
    assert where["u_offset_cal.u_gate.u_cell"] == ("offset_cal", "clk_r")
    assert where["u_prbs_check.u_gate.u_cell"] == ("prbs_check", "clk_r")


def test_gated_clock_keeps_its_domain():
    where = attribute(gated_netlist(), GATED)
    assert where["u_offset_cal.trim[0]$_DFF_P_"] == ("offset_cal", "clk_r")
    assert where["u_regs.shadow[0]$_DFF_P_"] == ("regs", "clk_r")
    # Through two gates in a row
    assert where["u_prbs_check.count[0]$_DFF_PP0_"] == ("prbs_check", "clk_r")
    # A gate on the other clock, with nothing behind it, takes its own name's block
    assert where["u_regs.u_gate.u_cell"] == ("regs", "ref_clk")


def test_gate_enable_and_tree_behind_it():
    where = attribute(gated_netlist(), GATED)
    assert where["clkbuf_1_0_gclk_cal"] == ("clock tree", "clk_r")
    assert where["clkbuf_0_clk_r"] == ("clock tree", "clk_r")
    # The enable's logic goes with the gate it drives
    assert where["_20_"] == ("offset_cal", "clk_r")
    assert where["TAP_0"] == ("physical", "none")


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_between_equal_blocks_takes_the_first_by_name(reverse):
    # Without trim[1] one register each of offset_cal, regs and prbs_check lies behind the gate
    text = case("power_netlist_gated.v")
    start = text.index(" sky130_fd_sc_hd__dfxtp_1 \\u_offset_cal.trim[1]")
    text = text[:start] + text[text.index(" sky130_fd_sc_hd__dfxtp_1 \\u_regs.shadow"):]
    head, body = text.split("\n sky130_fd_sc_hd__clkbuf_4", 1)
    statements = (" sky130_fd_sc_hd__clkbuf_4" + body.rsplit("endmodule", 1)[0]).split(";\n")
    if reverse:
        statements.reverse()
    text = head + "\n" + ";\n".join(s for s in statements if s.strip()) + ";\nendmodule\n"
    where = attribute(gated_netlist(text), GATED)
    assert where["u_offset_cal.u_gate.u_cell"] == ("offset_cal", "clk_r")
    assert "u_offset_cal.trim[1]$_DFF_P_" not in where


def test_gated_clock_without_root_fails():
    with pytest.raises(PowerError, match="clock"):
        attribute(gated_netlist(), {"clk_r": "clk_r"})


def test_flip_flops_by_block():
    cells = gated_netlist()
    counts = flip_flops(cells, attribute(cells, GATED))
    assert counts == {"offset_cal": 3, "regs": 1, "prbs_check": 1}


def test_clock_gates():
    cells = gated_netlist()
    assert clock_gates(cells) == ["u_offset_cal.u_gate.u_cell", "u_prbs_check.u_gate.u_cell",
                                  "u_regs.u_gate.u_cell"]
    assert clock_gates(parse_netlist(case("power_netlist.v"))[0]) == []


def test_gate_activity():
    gates = parse_clock_gates(case("power_gates.log"))
    assert gates["u_prbs_check.u_gate.u_cell"] == (pytest.approx(1.5625e8), pytest.approx(0.25),
                                                   pytest.approx(2.5e8))
    assert sorted(gates) == clock_gates(gated_netlist())
    assert gates_off(gates) == ["u_offset_cal.u_gate.u_cell", "u_regs.u_gate.u_cell"]


def test_gate_activity_with_escaped_names():
    text = case("power_gates.log").replace("u_regs.u_gate", "u_regs.u_gate\\[1\\]")
    assert "u_regs.u_gate[1].u_cell" in parse_clock_gates(text)


@pytest.mark.parametrize("density, off", [(2.4e6, True), (2.6e6, False)])
def test_gate_off_below_one_percent_of_its_clock(density, off):
    gates = {"a": (density, 0.01, 2.5e8), "b": (2.5e8, 0.5, 2.5e8)}
    assert gates_off(gates) == (["a"] if off else [])
    assert gates_off(dict(reversed(list(gates.items())))) == (["a"] if off else [])


@pytest.mark.parametrize("old, new", [("rx clock_gates 3", "rx clock_gates 4"), ("rx clock_gates 3\n", ""),
                                      ("0.250 2.50000e+08", "0.250 2.5x000e+08"),
                                      ("1.56250e+08 0.250", "nan 0.250"),
                                      ("1.56250e+08 0.250", "1.56250e+08 1.250"),
                                      ("u_regs.u_gate.u_cell", "u_prbs_check.u_gate.u_cell")])
def test_gate_activity_garbled_fails(old, new):
    with pytest.raises(PowerError):
        parse_clock_gates(case("power_gates.log").replace(old, new))


def test_netlist_with_synthesis_attributes():
    # Yosys writes a source attribute before each cell
    text = case("power_netlist_gated.v").replace("\n sky130_fd_sc_hd__", '\n (* src = "rtl/x.sv:1.2" *)\n sky130_fd_sc_hd__')
    assert gated_netlist(text) == gated_netlist()
