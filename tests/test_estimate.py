import os
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "estimate.sh"

# Two registers and an inverter, clocked by clk like dsw
TINY = """module tiny (input logic clk, input logic rst, input logic d, output logic q);
  logic middle;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin middle <= 1'b0; q <= 1'b0; end
    else     begin middle <= d;    q <= ~middle; end
endmodule
"""


def estimate(tmp_path, period, source=None, **env):
    if source is None:
        source = tmp_path / "tiny.sv"
        source.write_text(TINY)
    environment = dict(os.environ, SOURCES=str(source), PERIOD=str(period), **env)
    return subprocess.run([str(SCRIPT), "tiny", str(tmp_path / f"out{period}")],
                          capture_output=True, text=True, env=environment, timeout=120)


def slack(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^worst slack (-?[0-9.]+) ns$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_slack_follows_the_period(tmp_path):
    # The worst path starts at an input, which arrives a fifth of the period late, so the
    # slack moves by 0.8 of the period's change
    fast, slow = slack(estimate(tmp_path, 4.0)), slack(estimate(tmp_path, 8.0))
    assert 2.6 < fast < 3.2
    assert slow - fast == pytest.approx(3.2, abs=0.05)


def test_missing_liberty_fails(tmp_path):
    result = estimate(tmp_path, 8.0, LIBERTY=str(tmp_path / "nokit.lib"))
    assert result.returncode != 0
    assert "Liberty" in result.stderr


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text(TINY.replace("endmodule", ""))
    result = estimate(tmp_path, 8.0, source=source)
    assert result.returncode != 0
    assert "worst slack" not in result.stdout
