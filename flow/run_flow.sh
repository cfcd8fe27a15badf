#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh   mt_search through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build}/flow
THREADS=${FLOW_THREADS:-2}

# yosys's abc hangs without a terminal type or with a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
export FLOW_DIR=$ROOT/flow

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Synthesis to routed and filled layout, then the KLayout deck
# ------------------------------------------------------------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="$THREADS" "$@"
}
flow_make finish > "$WORK/flow.log" 2>&1 || { tail -40 "$WORK/flow.log"; exit 1; }

RESULTS=$WORK/results/ihp-sg13g2/mt_search/base
REPORTS=$WORK/reports/ihp-sg13g2/mt_search/base

# The stock deck is run twice. Its density and fill rules judge a whole chip
# and always fail on a bare block, so they are counted apart and left to the
# chip's own fill.
DECK=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
for rules in false true; do
  klayout -b -rd in_gds="$RESULTS/6_final.gds" -rd report_file="$WORK/drc_density_$rules.lyrdb" \
    -rd densityRules=$rules -r "$DECK" > "$WORK/drc_density_$rules.log" 2>&1 \
    || { tail -20 "$WORK/drc_density_$rules.log"; exit 1; }
done

# ------------------------------------------------------------------------------
# Timing at each Liberty corner alone, 5 % derate
# ------------------------------------------------------------------------------
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$lib STA_ODB=$RESULTS/6_final.odb STA_SDC=$RESULTS/6_final.sdc \
  STA_SPEF=$RESULTS/6_final.spef STA_CORNER=$corner \
    openroad -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.log" 2>&1 \
    || { tail -20 "$WORK/sta_$corner.log"; exit 1; }
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
cd "$ROOT"
python3 -m miktune.flowreport \
  --sta "$WORK/sta_slow.log" "$WORK/sta_fast.log" \
  --route "$REPORTS/5_route_drc.rpt" \
  --drc "$WORK/drc_density_false.lyrdb" \
  --density "$WORK/drc_density_true.lyrdb"
