import numbers
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

RTL_DIR = Path(__file__).resolve().parent.parent / "rtl"
SOURCES = ("deser.sv", "dsw.sv", "packer.sv", "rx_digital_path.sv")
MAX_WORDS = 1 << 20
WORDS_PER_GROUP = 4
# Zero words after the last sample word, enough to push the last real bits out of the packer
FLUSH_WORDS = 96

# Reset is released after a falling edge of clk_r and the synchroniser lets the logic go
# at the second rising edge after it, so the first sample word is driven for the third.
BENCH = """`timescale 1ps/1ps
module bench;
  localparam int MAX_WORDS = %(max_words)d;
  logic        clk_r = 1'b0;
  logic        reset = 1'b1;
  logic [9:0]  d = '0;
  logic [9:0]  samples [0:MAX_WORDS-1];
  logic        clk_word;
  logic [15:0] word;
  logic        valid;
  logic [15:0] err_count;
  int          words;
  int          unknown;

  rx_digital_path dut (.clk_r, .reset, .d, .clk_word, .word, .valid, .err_count);

  always #1000 clk_r = ~clk_r;

  initial begin
    if (!$value$plusargs("words=%%d", words)) $fatal(1, "no +words");
    if (!$value$plusargs("unknown=%%d", unknown)) unknown = 0;
    $readmemh("samples.hex", samples, 0, words - 1);
    repeat (8) @(negedge clk_r);
    reset = 1'b0;
    repeat (2) @(negedge clk_r);
    for (int i = 0; i < words; i++) begin
      d = (i < unknown) ? 'x : samples[i];
      @(negedge clk_r);
    end
    d = '0;
    repeat (%(flush)d) @(negedge clk_r);
    $display("END %%h", err_count);
    $finish;
  end

  always @(negedge clk_word)
    if (!reset)
      $display("W %%b %%h %%b %%h %%h", valid, word, dut.u_dsw.valid, dut.u_dsw.count, dut.u_dsw.errors);
endmodule
"""


class RtlError(RuntimeError):
    pass


@dataclass
class Run:
    bits: list        # bits of the groups read wholly from the given samples, word[0] first,
                      # None for a bit of a word with an unknown bit when unknown words were driven
    errors: int       # flagged windows in those groups
    words: list       # every valid word, flush included
    groups: list      # (bit count, error count) of every group the window logic finished
    err_count: int    # err_count port at the end, flush included
    real_groups: int


def check_words(samples):
    words = list(samples)
    for i, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word < 1 << 10:
            raise ValueError(f"sample word {i} is not a 10-bit integer: {word!r}")
    words = [int(word) for word in words]
    if len(words) < WORDS_PER_GROUP + 1:
        raise ValueError(f"need at least {WORDS_PER_GROUP + 1} sample words, got {len(words)}")
    if len(words) > MAX_WORDS:
        raise ValueError(f"at most {MAX_WORDS} sample words, got {len(words)}")
    return words


def compile_bench(folder, rtl_dir=RTL_DIR):
    folder = Path(folder)
    sources = [Path(rtl_dir) / name for name in SOURCES]
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise RtlError(f"missing RTL source: {', '.join(missing)}")
    bench = folder / "bench.sv"
    bench.write_text(BENCH % {"max_words": MAX_WORDS, "flush": FLUSH_WORDS})
    image = folder / "bench.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "bench", "-o", str(image), str(bench), *map(str, sources)],
        capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RtlError(f"iverilog failed ({result.returncode}):\n{result.stderr}{result.stdout}")
    return image


LINE = re.compile(r"^W ([01xzXZ]) (\S{4}) ([01xzXZ]) (\S{2}) (\S{2})$")


def _hex(field, what):
    if not re.fullmatch(r"[0-9a-fA-F]+", field):
        raise RtlError(f"unknown value on {what}: {field}")
    return int(field, 16)


def parse_output(text, unknown_words=False):
    """Words, groups and the final error count from the bench's lines.

    With unknown_words, a valid word with an unknown bit is kept as None.
    """
    words, groups, end = [], [], None
    for line in text.splitlines():
        if line.startswith("W "):
            match = LINE.match(line)
            if not match:
                raise RtlError(f"unparsed line: {line!r}")
            valid, word, group_valid, count, errors = match.groups()
            if valid not in "01" or group_valid not in "01":
                raise RtlError(f"unknown valid: {line!r}")
            if valid == "1":
                if unknown_words and re.search(r"[xXzZ]", word):
                    words.append(None)
                else:
                    words.append(_hex(word, "word"))
            if group_valid == "1":
                groups.append((_hex(count, "bit count"), _hex(errors, "error count")))
        elif line.startswith("END"):
            fields = line.split()
            if len(fields) != 2:
                raise RtlError(f"unparsed line: {line!r}")
            end = _hex(fields[1], "err_count")
        elif line.strip() and not line.startswith(("VCD", "$finish")) and "$finish" not in line:
            raise RtlError(f"unexpected simulator output: {line!r}")
    if end is None:
        raise RtlError("simulation ended without its END line")
    return words, groups, end


class Bench:
    """The Icarus bench compiled once into a temporary folder, run on many sample lists."""

    def __init__(self, rtl_dir=RTL_DIR):
        self._folder = tempfile.TemporaryDirectory(prefix="rx_rtl_")
        try:
            self.image = compile_bench(self._folder.name, rtl_dir)
        except BaseException:
            self._folder.cleanup()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        self._folder.cleanup()

    def run(self, samples, unknown=0):
        """Run the RTL top on sample words (bit k is sample k, sample 0 the earliest).

        The first `unknown` words are driven unknown instead of their samples.
        """
        words_in = check_words(samples)
        if isinstance(unknown, bool) or not isinstance(unknown, numbers.Integral) \
                or not 0 <= unknown <= len(words_in):
            raise ValueError(f"unknown word count {unknown!r} is not 0 to {len(words_in)}")
        folder = Path(self._folder.name)
        (folder / "samples.hex").write_text("".join(f"{w:03x}\n" for w in words_in))
        result = subprocess.run(
            ["vvp", "-n", str(self.image), f"+words={len(words_in)}", f"+unknown={int(unknown)}"],
            cwd=folder, capture_output=True, text=True, timeout=120 + len(words_in) // 100)
        if result.returncode != 0:
            raise RtlError(f"vvp failed ({result.returncode}):\n{result.stderr}{result.stdout}")
        if result.stderr.strip():
            raise RtlError(f"vvp wrote to stderr:\n{result.stderr}")
        return collect(words_in, result.stdout, unknown_words=unknown > 0)


def collect(words_in, text, unknown_words=False):
    words_out, groups, err_count = parse_output(text, unknown_words)
    # A group is read wholly from the given samples when the next group's first word exists.
    real_groups = (len(words_in) - 1) // WORDS_PER_GROUP
    if len(groups) < real_groups:
        raise RtlError(f"window logic finished {len(groups)} groups, expected {real_groups}")
    if any(count > 16 for count, _ in groups):
        raise RtlError("bit count over 16 in a cycle")
    if err_count != min(sum(e for _, e in groups), 0xffff):
        raise RtlError(f"err_count {err_count} disagrees with the groups' errors")
    total = sum(count for count, _ in groups)
    stream = [None if word is None else (word >> k) & 1 for word in words_out for k in range(16)]
    wanted = sum(count for count, _ in groups[:real_groups])
    if len(stream) < wanted or len(stream) > total:
        raise RtlError(f"words carry {len(stream)} bits, groups gave {total}, {wanted} needed")
    return Run(bits=stream[:wanted], errors=sum(e for _, e in groups[:real_groups]),
               words=words_out, groups=groups, err_count=err_count, real_groups=real_groups)


def run(samples, rtl_dir=RTL_DIR):
    check_words(samples)
    with Bench(rtl_dir) as bench:
        return bench.run(samples)


def recover(samples, rtl_dir=RTL_DIR):
    """Recovered bits and flagged windows of the RTL top for a list of 10-bit sample words.

    The first window starts at sample 0 of samples[0] with the sample before it taken as 0.
    Only groups of four words whose next word is also given count, so up to seven trailing
    words give no bits.
    """
    result = run(samples, rtl_dir)
    return result.bits, result.errors
