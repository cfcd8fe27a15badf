#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh   search bench and reset test in Icarus
# ==============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build}/logic
mkdir -p "$WORK"
cd "$ROOT"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "run_logic: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -o "$WORK/reset.vvp" rtl/mt_search.sv tb/mt_search_reset_tb.sv
iverilog -g2012 -o "$WORK/bench.vvp" rtl/mt_search.sv tb/mt_frontend.sv tb/mt_search_tb.sv

# vvp returns 0 after $finish, so a bench that stops early leaves its
# figure unprinted and the row fails
vvp -n "$WORK/reset.vvp" | tee "$WORK/reset.log"
vvp -n "$WORK/bench.vvp" +tables=tests/cases | tee "$WORK/bench.log"
