import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rx.spice import ROOT

RTL_DIR = ROOT / "rtl"
UNKNOWN_CYCLES = 200      # clk_r cycles of unknown d after reset is released
SETTLE_US = 2             # from the release of reset to the first check
OBSERVE_US = 20           # outputs checked on every edge of ref_clk and clk_r for this long
CLK_R_NS = 2
# clk_word's edges are printed from WATCH_NS before enable is written low to STOP_NS after it, and
# every whole high and low pulse among them must last two clk_r periods.
WATCH_NS = 100
STOP_NS = 400
MIN_PULSE_NS = 2 * CLK_R_NS
# The data path alone then takes its reset, as en's fall asserts it, at every PHASE_STEP_PS of a
# word cycle. Each round runs RUN_CYCLES clk_r cycles and holds the reset for HELD_CYCLES.
PHASE_STEP_PS = 500
PHASES = 4 * CLK_R_NS * 1000 // PHASE_STEP_PS
RUN_CYCLES = 40
HELD_CYCLES = 20

# Outputs of rx_digital, most significant first in the checked vector
OUTPUTS = (("prdata", 32), ("pready", 1), ("pslverr", 1), ("band", 4), ("fine", 9), ("trim", 60),
           ("trim_b", 60), ("cal_en", 1), ("bias_en", 1), ("en", 1), ("lane_on", 1), ("lane_on_b", 1),
           ("clk_word", 1), ("word", 16), ("valid", 1), ("word_b", 16), ("valid_b", 1))

BENCH = """`timescale 1ps/1ps
module reset_bench;
  logic        ref_clk = 1'b0, clk_r = 1'b0, reset = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [9:0]  d = 'x;
  logic [9:0]  d_b = 'x;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic [8:0]  fine;
  logic [59:0] trim, trim_b;
  logic        cal_en, bias_en, en, lane_on, lane_on_b, clk_word, valid, valid_b;
  logic [15:0] word, word_b;
  logic [%(width)d:0] outputs, unknown;
  logic [30:0] lfsr = 31'h1234567;
  logic        checking = 1'b0;

  rx_digital dut (.*);

  always #4000 ref_clk = ~ref_clk;
  always #(%(clk_r_ns)d * 500) clk_r = ~clk_r;

  assign outputs = {%(names)s};

  // d and d_b unknown for a while after reset, then pseudo-random streams
  int released = 0;
  always @(negedge clk_r)
    if (!reset) begin
      released = released + 1;
      if (released > %(unknown_cycles)d) begin
        lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
        d   <= {{5{lfsr[1]}}, {5{lfsr[0]}}};
        d_b <= {{5{lfsr[3]}}, {5{lfsr[2]}}};
      end
    end

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    psel = 1'b1; pwrite = write; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // The reduction is unknown only when some bit is, and then each bit is looked at.
  always @(ref_clk or clk_r)
    if (checking && ^outputs === 1'bx)
      for (int i = 0; i <= %(width)d; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

  // clk_word around en falling
  logic watching = 1'b0;

  always @(clk_word)
    if (watching) $display("CLK_WORD %%0t %%b", $time, clk_word);

  always @(negedge en)
    if (watching) $display("EN_FALL %%0t", $time);

  initial begin
    unknown = '0;
    #10000 reset = 1'b1;
    #50000 reset = 1'b0;
    #50000 apb(1'b1, 8'h00, 32'h51);
    #(%(settle_us)d * 1000000);
    checking = 1'b1;
    repeat (%(observe_us)d * 10) begin
      #100000;
      apb(1'b0, 8'h04, 32'h0);
    end
    watching = 1'b1;
    #(%(watch_ns)d * 1000);
    apb(1'b1, 8'h00, 32'h10);
    #(%(stop_ns)d * 1000);
    watching = 1'b0;
    checking = 1'b0;
    $display("UNKNOWN %%b", unknown);
    $finish;
  end
endmodule
"""


PATH_BENCH = """`timescale 1ps/1ps
module path_bench;
  logic        clk_r = 1'b0, reset = 1'b1;
  logic [9:0]  d = '0;
  logic        clk_word, clk_half, load_pair, load_word_early, valid;
  logic [15:0] word, err_count;
  logic [9:0]  last_samples;
  logic        watching = 1'b0;

  rx_digital_path dut (.*);

  always #(%(clk_r_ns)d * 500) clk_r = ~clk_r;

  always @(clk_word)
    if (watching) $display("CLK_WORD %%0t %%b", $time, clk_word);

  // reset as en's fall asserts it
  always @(posedge reset)
    if (watching) $display("EN_FALL %%0t", $time);

  // Every round releases the reset on the same clk_r phase and asserts it a phase step later.
  initial begin
    #(%(held_cycles)d * %(clk_r_ns)d * 1000);
    for (int phase = 0; phase < %(phases)d; phase++) begin
      reset = 1'b0;
      watching = 1'b1;
      #(%(run_cycles)d * %(clk_r_ns)d * 1000 + phase * %(step_ps)d);
      reset = 1'b1;
      #(%(held_cycles)d * %(clk_r_ns)d * 1000 - phase * %(step_ps)d);
    end
    $finish;
  end
endmodule
"""


class ResetError(RuntimeError):
    pass


def bench_text():
    width = sum(bits for _, bits in OUTPUTS)
    return BENCH % dict(width=width - 1, names=", ".join(name for name, _ in OUTPUTS),
                        unknown_cycles=UNKNOWN_CYCLES, settle_us=SETTLE_US, observe_us=OBSERVE_US,
                        clk_r_ns=CLK_R_NS, watch_ns=WATCH_NS, stop_ns=STOP_NS)


def parse(text):
    """Unknown bits of each output from the bench's UNKNOWN line."""
    width = sum(bits for _, bits in OUTPUTS)
    lines = re.findall(r"^UNKNOWN ([01xz]+)$", text, re.M)
    if len(lines) != 1 or len(lines[0]) != width or set(lines[0]) - set("01"):
        raise ResetError(f"expected one UNKNOWN line of {width} known bits, got {lines}")
    mask = lines[0]
    counts, position = {}, 0
    for name, bits in OUTPUTS:
        counts[name] = mask[position:position + bits].count("1")
        position += bits
    return counts


def path_bench_text():
    return PATH_BENCH % dict(clk_r_ns=CLK_R_NS, phases=PHASES, step_ps=PHASE_STEP_PS, run_cycles=RUN_CYCLES,
                             held_cycles=HELD_CYCLES)


def pulses(text, falls=1):
    """Shortest whole high and low pulse of clk_word in ns, from the bench's CLK_WORD lines, which
    must hold an edge before the first of the falls EN_FALL lines and a whole pulse of each level."""
    times = re.findall(r"^EN_FALL (\d+)$", text, re.M)
    if len(times) != falls:
        raise ResetError(f"expected {falls} EN_FALL lines, got {len(times)}")
    fall_ps = int(times[0])
    edges = []
    for line in text.splitlines():
        if line.startswith("CLK_WORD"):
            match = re.fullmatch(r"CLK_WORD (\d+) ([01])", line.strip())
            if not match:
                raise ResetError(f"unparsed clk_word line: {line!r}")
            edges.append((int(match.group(1)), int(match.group(2))))
    for (before, level), (after, next_level) in zip(edges, edges[1:]):
        if after < before or next_level == level:
            raise ResetError(f"clk_word edges out of order at {after} ps")
    if not edges or edges[0][0] >= fall_ps:
        raise ResetError("no clk_word edge before en fell")
    widths = {0: [], 1: []}
    for (start, level), (end, _) in zip(edges, edges[1:]):
        widths[level].append((end - start) / 1000)
    if not widths[0] or not widths[1]:
        raise ResetError("no whole high and low pulse of clk_word around en falling")
    return min(widths[1]), min(widths[0])


def simulate(folder, name, text, sources):
    """Build and run one Icarus bench in folder. Returns its output."""
    bench = folder / f"{name}.sv"
    bench.write_text(text)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed on {name} ({build.returncode}):\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp failed on {name} ({result.returncode}):\n{result.stderr}")
    return result.stdout


def run(folder):
    """Unknown bits of each output, clk_word's shortest high and low pulse around en falling, and
    the same over the data path's reset at every phase of a word."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} not found")
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not any(p.name == "rx_digital.sv" for p in sources):
        raise ResetError("rtl/rx_digital.sv missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = simulate(folder, "reset_bench", bench_text(), sources)
    sweep = simulate(folder, "path_bench", path_bench_text(), sources)
    return parse(text), pulses(text), pulses(sweep, PHASES)


def main():
    parser = argparse.ArgumentParser(description="Unknown outputs of rx_digital after reset, and clk_word's "
                                                 "pulses around the data path's reset, in Icarus.")
    parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        counts, (high_ns, low_ns), (sweep_high_ns, sweep_low_ns) = run(folder)
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        if count:
            print(f"{name}: {count} unknown bits")
    print(f"unknown_d_cycles = {UNKNOWN_CYCLES}")
    print(f"settle_us = {SETTLE_US}")
    print(f"unknown_outputs = {sum(counts.values())}")
    print(f"clk_word_high_ns = {high_ns:.3f}")
    print(f"clk_word_low_ns = {low_ns:.3f}")
    print(f"reset_phases = {PHASES}")
    print(f"reset_sweep_high_ns = {sweep_high_ns:.3f}")
    print(f"reset_sweep_low_ns = {sweep_low_ns:.3f}")
    if min(high_ns, low_ns, sweep_high_ns, sweep_low_ns) < MIN_PULSE_NS:
        print(f"reset test failed: clk_word pulse under {MIN_PULSE_NS} ns around the data path's reset",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
