#!/usr/bin/env bash
set -euo pipefail

# sequencer sources, from the project root
SEQ_SOURCES="rtl/beatank_seq.sv rtl/osc_counter.sv"

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/beatank_seq
start=$(date +%s)

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -d "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*|"$FLOW_HOME"/*) fail "$work is inside the source tree or the flow" ;;
esac

sources=""
for file in $SEQ_SOURCES; do
  [ -f "$root/$file" ] || fail "missing source $file"
  sources="$sources $root/$file"
done

# Yosys's abc hangs on a long TMPDIR, which a sign-off run folder can give.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-3}
export SEQ_VERILOG_FILES=${sources# }

# corners, each with the kit's RC rules for its extreme
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
export SEQ_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SEQ_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
slow_rules=$rules/rules.openrcx.sky130A.max.calibre
fast_rules=$rules/rules.openrcx.sky130A.min.calibre

# stock flow, from a clean work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
}

results=$work/results/sky130hd/beatank_seq/base
reports=$work/reports/sky130hd/beatank_seq/base
export SEQ_ODB=$results/6_final.odb
[ -s "$SEQ_ODB" ] || fail "no final database"

# reads a figure printed as 'PREFIX NAME = NUMBER' from a log
figure() {
  local value
  value=$(awk -v key="$2 $3" '$0 ~ "^" key " = " {print $NF}' "$1" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $3 in $1"
  echo "$value"
}

# violations and size on the final database
export SEQ_ROUTE_DRC_REPORT=$reports/5_route_drc.rpt
export SEQ_DRC_REPORT=$reports/final_drc.rpt
export SEQ_ANTENNA_REPORT=$reports/final_antenna.log
openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$design/check.tcl" > "$work/check.log" 2>&1 ||
  fail "check failed, see $work/check.log"
drc=$(figure "$work/check.log" check drc)
recheck=$(figure "$work/check.log" check drc_recheck)
antenna=$(figure "$work/check.log" check antenna)
unrouted=$(figure "$work/check.log" check unrouted)
cells=$(figure "$work/check.log" check cells)
core_area=$(figure "$work/check.log" check core_area_um2)

# Each corner is timed alone in its own session, on parasitics extracted
# again from the routed wires with that corner's RC rules.
export SEQ_SDC=$design/constraint.sdc
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) export SEQ_LIB=$SEQ_SLOW_LIB SEQ_RC_RULES=$slow_rules ;;
    fast) export SEQ_LIB=$SEQ_FAST_LIB SEQ_RC_RULES=$fast_rules ;;
  esac
  export SEQ_SPEF=$results/6_final_$corner.spef
  log=$work/timing_$corner.log
  openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$design/timing.tcl" > "$log" 2>&1 ||
    fail "timing at $corner failed, see $log"
  corner_setup=$(figure "$log" timing setup)
  corner_hold=$(figure "$log" timing hold)
  echo "setup_slack_${corner}_ns = $corner_setup"
  echo "hold_slack_${corner}_ns = $corner_hold"
  setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN {print (b == "" || a < b) ? a : b}')
  hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN {print (b == "" || a < b) ? a : b}')
done

echo "drc_violations = $drc"
echo "drc_recheck_markers = $recheck"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + antenna + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "cells = $cells"
echo "core_area_um2 = $core_area"
echo "wall_time_s = $(( $(date +%s) - start ))"
