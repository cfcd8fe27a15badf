#!/usr/bin/env bash
# ==============================================================================
# sweep_timing.sh   search bench with each timing parameter moved
# ==============================================================================
# Runs the whole bench with one parameter of rtl/mt_search.sv at its value
# plus and minus STEP clocks, two runs at a time, and prints the failures of
# each run with the cases that failed. Outside CI.

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/sweep}
STEP=${STEP:-1}
JOBS=${JOBS:-2}
TABLES=${TABLES:-tests/cases}
LIST=${LIST:-}                     # +unlisted for tables of other circuits
PARAMS=${PARAMS:-"AZ_CLOCKS SETTLE_CLOCKS WATCH_CLOCKS OSC_CLOCKS THR_CLOCKS IV_CLOCKS CHECK_CLOCKS
  CONFIRM_CLOCKS REFRESH_CLOCKS LIMIT_CLOCKS GAP_CLOCKS INTERVAL_CLOCKS PROBE_CLOCKS"}
mkdir -p "$WORK"
cd "$ROOT"

# one run: NAME VALUE
run_one() {
  local name=$1 value=$2 tag=$1_$2
  printf 'module sweep_override;\n  defparam mt_search_tb.dut.%s = %s;\nendmodule\n' "$name" "$value" \
    > "$WORK/$tag.sv"
  iverilog -g2012 -o "$WORK/$tag.vvp" rtl/mt_search.sv tb/mt_frontend.sv tb/mt_search_tb.sv \
    "$WORK/$tag.sv"
  vvp -n "$WORK/$tag.vvp" +tables="$TABLES" $LIST > "$WORK/$tag.log"
}
export -f run_one
export WORK TABLES LIST

jobs_list=()
for name in $PARAMS; do
  kept=$(sed -n "s/^ *parameter int $name *= *\([0-9]*\).*/\1/p" rtl/mt_search.sv)
  [ -n "$kept" ] || { echo "sweep_timing: no parameter $name" >&2; exit 1; }
  for value in $((kept - STEP)) "$kept" $((kept + STEP)); do
    [ "$value" = "$kept" ] && [ "$name" != "${PARAMS%% *}" ] && continue
    jobs_list+=("$name $value")
  done
done
printf '%s\n' "${jobs_list[@]}" | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"'

# table: parameter, value, failures and the failed cases
for entry in "${jobs_list[@]}"; do
  set -- $entry
  log="$WORK/$1_$2.log"
  failures=$(sed -n 's/^failures = //p' "$log")
  [ -n "$failures" ] || failures="no figure"
  misses=$(sed -n 's/^listed_misses = //p' "$log")
  cases=$(grep '^FAIL' "$log" | sed 's/^FAIL  //; s/  .*//' | paste -sd ';' - || true)
  printf '%-16s %5s  failures %s  listed misses %s  %s\n' "$1" "$2" "$failures" "$misses" "$cases"
done
