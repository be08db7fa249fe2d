#!/usr/bin/env bash
# ============================================================================
# flow.sh  OpenROAD flow and timing of the trim register
# ============================================================================
set -euo pipefail

fail() {
  echo "flow.sh: $*" >&2
  exit 1
}

root=$PWD
work="${SIGNOFF_DIR:-build/ctrl_flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
rcx_rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
for file in "$FLOW_HOME/Makefile" "$rcx_rules" \
            "$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
            "$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [ -f "$file" ] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# ORFS, synthesis to the final database
# ----------------------------------------------------------------------------
rm -rf "$work/orfs" "$work/timing" "$work/home" "$work/flow.log"
cp logic/flow/config.mk logic/flow/mfe_ctrl.sdc "$work/"
export MFE_ROOT=$root MFE_WORK=$work

# KLayout and the Qt of OpenROAD write settings into HOME and the runtime
# folder. Both are moved into the run folder to keep a clone clean.
mkdir -p -m 700 "$work/home" "$work/home/runtime"
export HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work/orfs" \
     finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi
flow_seconds=$((SECONDS - start))

results=$work/orfs/results/ihp-sg13g2/mfe_ctrl/base
reports=$work/orfs/reports/ihp-sg13g2/mfe_ctrl/base
for file in "$results/6_final.odb" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "ORFS left no $file"
done

# ----------------------------------------------------------------------------
# Timing, one corner per session
# ----------------------------------------------------------------------------
mkdir -p "$work/timing"
start=$SECONDS
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.1 ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.9 ;;
  esac
  if ! MFE_CORNER=$corner MFE_LIB=$lib MFE_RC_SCALE=$scale \
       MFE_ODB=$results/6_final.odb MFE_SDC=$work/mfe_ctrl.sdc \
       MFE_RCX=$rcx_rules MFE_OUT=$work/timing \
       openroad -threads 1 -no_init -no_splash -exit logic/flow/timing.tcl \
       > "$work/timing/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing/timing_$corner.log" >&2
    fail "timing at $corner failed, see $work/timing/timing_$corner.log"
  fi
done
timing_seconds=$((SECONDS - start))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "flow.sh: ORFS took $flow_seconds s, timing $timing_seconds s" >&2
python3 -m mfe.ctrl_reports "$reports/5_route_drc.rpt" \
  "$work/timing/timing_slow.log" "$work/timing/timing_fast.log" \
  || fail "the reports could not be read"
