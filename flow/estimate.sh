#!/bin/sh
set -eu

# Arguments: top module (its clock port is clk), output folder
TOP=${1:-dsw}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${2:-$ROOT/build/estimate/$TOP}
LIBERTY=${LIBERTY:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib}
# Word clock, 125 MHz
PERIOD=${PERIOD:-8.0}
SOURCES=${SOURCES:-"$ROOT/rtl/deser.sv $ROOT/rtl/dsw.sv $ROOT/rtl/packer.sv $ROOT/rtl/rx_digital_path.sv"}

for tool in yosys sta; do
  command -v $tool >/dev/null || { echo "estimate: $tool not found" >&2; exit 2; }
done
[ -f "$LIBERTY" ] || { echo "estimate: no Liberty file $LIBERTY" >&2; exit 2; }

mkdir -p "$OUT"
# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

yosys -q -l "$OUT/yosys.log" -p "
  read_slang $SOURCES --top $TOP
  synth -top $TOP -flatten
  dfflibmap -liberty $LIBERTY
  abc -liberty $LIBERTY
  setundef -zero
  splitnets -ports
  opt_clean -purge
  stat -liberty $LIBERTY
  write_verilog -noattr -noexpr $OUT/$TOP.v
"

TOP=$TOP LIBERTY=$LIBERTY NETLIST=$OUT/$TOP.v PERIOD=$PERIOD \
  sta -no_init -no_splash -exit "$ROOT/flow/estimate.tcl" > "$OUT/sta.log" 2>&1 || {
  cat "$OUT/sta.log" >&2; echo "estimate: OpenSTA failed" >&2; exit 1; }

grep -q "^worst slack" "$OUT/sta.log" || { cat "$OUT/sta.log" >&2; echo "estimate: no slack in the report" >&2; exit 1; }
cat "$OUT/sta.log"
