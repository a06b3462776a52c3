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

# Outputs of rx_digital, most significant first in the checked vector
OUTPUTS = (("prdata", 32), ("pready", 1), ("pslverr", 1), ("band", 4), ("fine", 9), ("trim", 60),
           ("cal_en", 1), ("bias_en", 1), ("en", 1), ("clk_word", 1), ("word", 16), ("valid", 1))

BENCH = """`timescale 1ps/1ps
module reset_bench;
  logic        ref_clk = 1'b0, clk_r = 1'b0, reset = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [9:0]  d = 'x;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic [8:0]  fine;
  logic [59:0] trim;
  logic        cal_en, bias_en, en, clk_word, valid;
  logic [15:0] word;
  logic [%(width)d:0] outputs, unknown;
  logic [30:0] lfsr = 31'h1234567;
  logic        checking = 1'b0;

  rx_digital dut (.*);

  always #4000 ref_clk = ~ref_clk;
  always #1000 clk_r = ~clk_r;

  assign outputs = {%(names)s};

  // d unknown for a while after reset, then a pseudo-random stream
  int released = 0;
  always @(negedge clk_r)
    if (!reset) begin
      released = released + 1;
      if (released > %(unknown_cycles)d) begin
        lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
        d <= {{5{lfsr[1]}}, {5{lfsr[0]}}};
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

  initial begin
    unknown = '0;
    #10000 reset = 1'b1;
    #50000 reset = 1'b0;
    apb(1'b1, 8'h00, 32'h11);
    #(%(settle_us)d * 1000000);
    checking = 1'b1;
    repeat (%(observe_us)d * 10) begin
      #100000;
      apb(1'b0, 8'h04, 32'h0);
    end
    checking = 1'b0;
    $display("UNKNOWN %%b", unknown);
    $finish;
  end
endmodule
"""


class ResetError(RuntimeError):
    pass


def bench_text():
    width = sum(bits for _, bits in OUTPUTS)
    return BENCH % dict(width=width - 1, names=", ".join(name for name, _ in OUTPUTS),
                        unknown_cycles=UNKNOWN_CYCLES, settle_us=SETTLE_US, observe_us=OBSERVE_US)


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


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} not found")
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not any(p.name == "rx_digital.sv" for p in sources):
        raise ResetError("rtl/rx_digital.sv missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "reset_bench.sv"
    bench.write_text(bench_text())
    image = folder / "reset_bench.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(image), str(bench),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed ({build.returncode}):\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp failed ({result.returncode}):\n{result.stderr}")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Unknown outputs of rx_digital after reset, in Icarus.")
    parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        counts = run(folder)
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        if count:
            print(f"{name}: {count} unknown bits")
    print(f"unknown_d_cycles = {UNKNOWN_CYCLES}")
    print(f"settle_us = {SETTLE_US}")
    print(f"unknown_outputs = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
