#!/usr/bin/env bash
# ============================================================================
# bench.sh  Icarus benches of the trim register
# ============================================================================
set -euo pipefail

work="${SIGNOFF_DIR:-build/ctrl_bench}"
mkdir -p "$work"

command -v iverilog > /dev/null || { echo "bench.sh: iverilog not found" >&2; exit 1; }
command -v vvp > /dev/null || { echo "bench.sh: vvp not found" >&2; exit 1; }

# The bench goes ahead of the RTL on the command line, so the RTL inherits
# its timescale.
run_bench() {
  local name=$1 figure=$2
  rm -f "$work/$name.vvp" "$work/$name.log"
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" \
    "logic/$name.sv" logic/mfe_ctrl.sv
  vvp -n "$work/$name.vvp" > "$work/$name.log"

  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
  if [ "$lines" != 1 ]; then
    echo "bench.sh: $name printed $lines lines of $figure, see $work/$name.log" >&2
    exit 1
  fi
  grep -E "^(FAIL|checks)" "$work/$name.log" | head -20 >&2 || true
  grep -E "^$figure = [0-9]+$" "$work/$name.log"
}

run_bench mfe_ctrl_tb failures
run_bench mfe_ctrl_reset_tb unknown_outputs
