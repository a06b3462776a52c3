#!/bin/sh
set -eu

# Arguments: ORFS targets, finish by default
ROOT=$(cd "$(dirname "$0")/.." && pwd)
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 2; }
for tool in yosys openroad make; do
  command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done

WORK=${WORK_HOME:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
# abc and klayout write scratch files under TMPDIR
export TMPDIR=${TMPDIR:-/tmp}

# Run from the work folder: the flow writes scratch files where it runs, and FLOW_HOME stays as installed
cd "$WORK"
# Two threads by hand. The flow bench sets NUM_CORES to the machine's core count.
make --file="$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" \
  RX_ROOT="$ROOT" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
